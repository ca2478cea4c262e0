#include "xtalk/measure.h"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>
#include <string>

namespace xtalk::crosstalk {

namespace {

[[noreturn]] void fail(const std::string& message) { throw std::invalid_argument(message); }

void require_finite(double value, const char* name) {
    if (!std::isfinite(value)) fail(std::string(name) + " is not a finite number");
}

void require_after(double after) {
    if (std::isnan(after) || after == std::numeric_limits<double>::infinity())
        fail("the start of the search is not a usable time");
}

bool above(double value, double level) { return value >= level; }

// crossing of segment index..index+1, if it runs the way of the edge
std::optional<double> segment_crossing(const Waveform& wave, std::size_t index, double level, Edge edge) {
    double v0 = wave.value[index];
    double v1 = wave.value[index + 1];
    bool rising = !above(v0, level) && above(v1, level);
    bool falling = above(v0, level) && !above(v1, level);
    if (edge == Edge::rise ? !rising : !falling) return std::nullopt;
    double t0 = wave.time[index];
    double t1 = wave.time[index + 1];
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0);
}

struct Crossing {
    std::size_t segment = 0;
    double time = 0.0;
};

std::optional<Crossing> find_first(const Waveform& wave, double level, Edge edge, double after) {
    check_waveform(wave);
    require_finite(level, "crossing level");
    require_after(after);
    for (std::size_t index = 0; index + 1 < wave.time.size(); ++index) {
        if (wave.time[index + 1] < after) continue;
        std::optional<double> time = segment_crossing(wave, index, level, edge);
        if (time && *time >= after) return Crossing{index, *time};
    }
    return std::nullopt;
}

double percent_of(double percent, double voltage, const char* name) {
    if (!std::isfinite(percent) || percent <= 0.0 || percent >= 100.0) {
        std::ostringstream message;
        message << "Liberty threshold " << name << " is " << percent << "%, outside (0, 100)";
        fail(message.str());
    }
    return percent / 100.0 * voltage;
}

}  // namespace

Levels liberty_levels(const stack::LibertyHeader& header, Edge edge) {
    if (!std::isfinite(header.voltage) || header.voltage <= 0.0) fail("the Liberty header has no positive voltage");

    bool rise = edge == Edge::rise;
    double input = rise ? header.input_threshold_rise : header.input_threshold_fall;
    double output = rise ? header.output_threshold_rise : header.output_threshold_fall;
    if (input != output) {
        std::ostringstream message;
        message << "Liberty input threshold " << input << "% and output threshold " << output << "% differ for the "
                << (rise ? "rise" : "fall");
        fail(message.str());
    }

    Levels levels;
    levels.middle = percent_of(input, header.voltage, "input_threshold");
    levels.low = percent_of(rise ? header.slew_lower_rise : header.slew_lower_fall, header.voltage, "slew_lower");
    levels.high = percent_of(rise ? header.slew_upper_rise : header.slew_upper_fall, header.voltage, "slew_upper");
    if (!(levels.low < levels.middle && levels.middle < levels.high))
        fail("Liberty thresholds are not ordered lower slew < delay < upper slew");
    return levels;
}

void check_waveform(const Waveform& wave) {
    if (wave.time.size() != wave.value.size()) {
        std::ostringstream message;
        message << "waveform has " << wave.time.size() << " times and " << wave.value.size() << " values";
        fail(message.str());
    }
    if (wave.time.size() < 2) fail("waveform has fewer than two points");
    for (std::size_t index = 0; index < wave.time.size(); ++index) {
        if (!std::isfinite(wave.time[index]) || !std::isfinite(wave.value[index])) {
            std::ostringstream message;
            message << "waveform point " << index << " is not finite";
            fail(message.str());
        }
        if (index > 0 && !(wave.time[index] > wave.time[index - 1])) {
            std::ostringstream message;
            message << "waveform time does not increase at point " << index << " (" << wave.time[index] << ")";
            fail(message.str());
        }
    }
}

std::optional<double> first_crossing(const Waveform& wave, double level, Edge edge, double after) {
    std::optional<Crossing> crossing = find_first(wave, level, edge, after);
    if (!crossing) return std::nullopt;
    return crossing->time;
}

std::optional<double> last_crossing(const Waveform& wave, double level, Edge edge, double after) {
    check_waveform(wave);
    require_finite(level, "crossing level");
    require_after(after);
    for (std::size_t index = wave.time.size() - 1; index-- > 0;) {
        if (wave.time[index + 1] < after) break;
        std::optional<double> time = segment_crossing(wave, index, level, edge);
        if (time) {
            if (*time >= after) return time;
            break;
        }
    }
    return std::nullopt;
}

double slew(const Waveform& wave, double low, double high, Edge edge, double after) {
    require_finite(low, "low slew level");
    require_finite(high, "high slew level");
    if (!(low < high)) fail("low slew level is not below the high one");

    double near = edge == Edge::rise ? low : high;
    double far = edge == Edge::rise ? high : low;
    std::optional<Crossing> end = find_first(wave, far, edge, after);
    if (!end) fail("waveform has no edge through both slew levels");

    // a near crossing inside the far crossing's own segment always comes before it
    for (std::size_t index = end->segment + 1; index-- > 0;) {
        std::optional<double> start = segment_crossing(wave, index, near, edge);
        if (start) return end->time - *start;
    }
    fail("waveform has no edge through both slew levels");
}

double peak_excursion(const Waveform& wave, double rail, double after) {
    check_waveform(wave);
    require_finite(rail, "rail");
    require_after(after);
    if (after > wave.time.back()) fail("no waveform after the start of the peak search");

    double peak = 0.0;
    for (std::size_t index = 0; index < wave.time.size(); ++index) {
        if (wave.time[index] >= after) {
            peak = std::max(peak, std::abs(wave.value[index] - rail));
        } else if (wave.time[index + 1] > after) {
            double fraction = (after - wave.time[index]) / (wave.time[index + 1] - wave.time[index]);
            double value = wave.value[index] + fraction * (wave.value[index + 1] - wave.value[index]);
            peak = std::max(peak, std::abs(value - rail));
        }
    }
    return peak;
}

double stage_delay(const Waveform& launch, Edge launch_edge, double launch_level, const Waveform& arrival,
                   Edge arrival_edge, double arrival_level, Corner corner) {
    std::optional<double> start = first_crossing(launch, launch_level, launch_edge);
    if (!start) fail("launch waveform never crosses its level");
    std::optional<double> end = corner == Corner::min ? first_crossing(arrival, arrival_level, arrival_edge, *start)
                                                       : last_crossing(arrival, arrival_level, arrival_edge, *start);
    if (!end) fail("arrival waveform never crosses its level after launch");
    return *end - *start;
}

Window alignment_window(double victim_low_time, double victim_high_time, double aggressor_slew) {
    require_finite(victim_low_time, "victim low crossing time");
    require_finite(victim_high_time, "victim high crossing time");
    require_finite(aggressor_slew, "aggressor slew");
    if (aggressor_slew <= 0.0) fail("aggressor slew is not positive");

    double reach = 1.5 * aggressor_slew;
    Window window;
    window.first = std::min(victim_low_time, victim_high_time) - reach;
    window.last = std::max(victim_low_time, victim_high_time) + reach;
    return window;
}

}  // namespace xtalk::crosstalk
