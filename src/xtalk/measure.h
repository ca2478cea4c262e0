#pragma once

#include <limits>
#include <optional>
#include <vector>

#include "stack/stack.h"

namespace xtalk::crosstalk {

constexpr double kNoLimit = -std::numeric_limits<double>::infinity();

// At least two points, time rising strictly and every value finite, else the measurements throw.
struct Waveform {
    std::vector<double> time;
    std::vector<double> value;
};

enum class Edge { rise, fall };

// absolute voltages of the Liberty thresholds for one edge
struct Levels {
    double low = 0.0;
    double middle = 0.0;
    double high = 0.0;
};

// The stage and the driver are timed on one middle level, so the header's input
// and output thresholds must agree for the edge.
Levels liberty_levels(const stack::LibertyHeader& header, Edge edge);

void check_waveform(const Waveform& wave);

// A point at or above the level counts as above, so crossings alternate between
// rise and fall. Only crossings at or after `after` are returned.
std::optional<double> first_crossing(const Waveform& wave, double level, Edge edge, double after = kNoLimit);
std::optional<double> last_crossing(const Waveform& wave, double level, Edge edge, double after = kNoLimit);

// 20-80% time of the first edge whose far level is crossed at or after `after`.
// A rise runs from the last rising crossing of low before the first rising
// crossing of high to that crossing; a fall from the last falling crossing of
// high before the first falling crossing of low to that crossing. Throws when
// the edge is absent.
double slew(const Waveform& wave, double low, double high, Edge edge, double after = kNoLimit);

// largest abs(v - rail) at or after `after`, the waveform interpolated at `after` itself
double peak_excursion(const Waveform& wave, double rail, double after = kNoLimit);

enum class Corner { min, typ, max };

// Launch is the first crossing of the launch waveform. Arrival is the first
// crossing at or after launch for min and the last one for typ and max.
double stage_delay(const Waveform& launch, Edge launch_edge, double launch_level, const Waveform& arrival,
                   Edge arrival_edge, double arrival_level, Corner corner);

// Aggressor 50% times whose 20-80% span overlaps the victim's 20-80% span at
// the driver pin, widened by one aggressor slew on each side. A ramp's 50% time
// sits half a slew from either end of its span, so the window runs from the
// victim's earlier crossing minus 1.5 slews to its later crossing plus 1.5 slews.
// The two victim times may come in either order, so a fall passes its 80%
// crossing first.
struct Window {
    double first = 0.0;
    double last = 0.0;
};

Window alignment_window(double victim_low_time, double victim_high_time, double aggressor_slew);

}  // namespace xtalk::crosstalk
