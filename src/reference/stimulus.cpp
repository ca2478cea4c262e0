#include "reference/stimulus.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace xtalk::reference {

namespace {

// data, gate and reset ramps, 0-100%
constexpr double kEventRamp = 50e-12;
// 50% of the RESET_B release, then a gap to the start of the first clock edge
constexpr double kResetRelease = 0.2e-9;
constexpr double kRecovery = 0.3e-9;
// a half clock period is the longer clock ramp and this
constexpr double kSettle = 0.5e-9;
// rising clock edges before the launch
constexpr int kEarlyEdges = 3;

const std::map<std::string, DriverCell> kDrivers = {
    {"dfrtp_4", {DriverKind::flop, "Q", "CLK", "D", "RESET_B", {}, {}}},
    {"sdfxbp_1", {DriverKind::flop, "Q", "CLK", "D", "", {{"SCD", false}, {"SCE", false}}, {"Q_N"}}},
    {"edfxtp_1", {DriverKind::flop, "Q", "CLK", "D", "", {{"DE", true}}, {}}},
    {"dlxtp_1", {DriverKind::latch, "Q", "GATE", "D", "", {}, {}}},
    {"dlclkp_1", {DriverKind::clock_gate, "GCLK", "CLK", "GATE", "", {}, {}}},
    {"sdlclkp_4", {DriverKind::clock_gate, "GCLK", "CLK", "GATE", "", {{"SCE", false}}, {}}},
};

const std::map<std::string, std::vector<std::string>> kOutputs = {
    {"dfrtp_4", {"Q"}},     {"sdfxbp_1", {"Q", "Q_N"}}, {"edfxtp_1", {"Q"}},
    {"dlxtp_1", {"Q"}},     {"dlclkp_1", {"GCLK"}},     {"sdlclkp_4", {"GCLK"}},
};

// A data pin is received with its latch closed. A clock pin is received with
// data low, which the receiver captures on the victim's early edges. The
// dfrtp_4 receivers are held in reset besides, so their state never rests on
// the operating point.
const std::map<std::pair<std::string, std::string>, std::map<std::string, bool>> kReceiverTies = {
    {{"dfrtp_4", "D"}, {{"CLK", true}, {"RESET_B", false}}},
    {{"dfrtp_4", "CLK"}, {{"D", false}, {"RESET_B", false}}},
    {{"sdfxbp_1", "D"}, {{"CLK", true}, {"SCD", false}, {"SCE", false}}},
    {{"sdfxbp_1", "CLK"}, {{"D", false}, {"SCD", false}, {"SCE", false}}},
    {{"edfxtp_1", "D"}, {{"CLK", true}, {"DE", true}}},
    {{"edfxtp_1", "CLK"}, {{"D", false}, {"DE", true}}},
    {{"dlxtp_1", "D"}, {{"GATE", false}}},
    {{"dlxtp_1", "GATE"}, {{"D", false}}},
    {{"dlclkp_1", "GATE"}, {{"CLK", true}}},
    {{"dlclkp_1", "CLK"}, {{"GATE", false}}},
    {{"sdlclkp_4", "GATE"}, {{"CLK", true}, {"SCE", false}}},
    {{"sdlclkp_4", "CLK"}, {{"GATE", false}, {"SCE", false}}},
};

[[noreturn]] void fail(const std::string& message) { throw std::runtime_error("reference stimulus: " + message); }

std::string number(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.15g", value);
    return text;
}

struct Timing {
    double rise = 0.0;  // 0-100% clock ramps
    double fall = 0.0;
    double half = 0.0;
    double first = 0.0;  // 50% of the first rising edge
    double rising(int index) const { return first + 2 * half * index; }
    double launch() const { return rising(kEarlyEdges); }
};

Timing timing(double clock_slew, const stack::LibertyHeader& liberty) {
    if (!std::isfinite(clock_slew) || !(clock_slew > 0.0)) fail("clock slew " + number(clock_slew) + " s is not positive");
    Timing result;
    result.rise = full_ramp(clock_slew, Edge::rise, liberty);
    result.fall = full_ramp(clock_slew, Edge::fall, liberty);
    result.half = std::max(result.rise, result.fall) + kSettle;
    result.first = kResetRelease + kEventRamp / 2 + kRecovery + result.rise / 2;
    return result;
}

void add_clock_edge(Points& points, const Timing& timing, double middle, bool rising) {
    const double ramp = rising ? timing.rise : timing.fall;
    points.push_back({middle - ramp / 2, rising ? 0.0 : 1.0});
    points.push_back({middle + ramp / 2, rising ? 1.0 : 0.0});
}

void add_event(Points& points, double middle, double from, double to) {
    points.push_back({middle - kEventRamp / 2, from});
    points.push_back({middle + kEventRamp / 2, to});
}

// D captured by the rising edges, the launch last. The victim rises at the
// second edge under every launch, so a receiver clocked by the victim has
// captured its data before the launch.
std::array<double, kEarlyEdges + 1> captured(Launch launch) {
    switch (launch) {
        case Launch::rise: return {0, 1, 0, 1};
        case Launch::fall: return {0, 1, 1, 0};
        case Launch::held_low: return {0, 1, 0, 0};
        case Launch::held_high: return {0, 1, 1, 1};
    }
    fail("unknown launch");
}

}  // namespace

std::string launch_name(Launch launch) {
    switch (launch) {
        case Launch::rise: return "rising";
        case Launch::fall: return "falling";
        case Launch::held_low: return "held low";
        case Launch::held_high: return "held high";
    }
    fail("unknown launch");
}

const DriverCell& driver_cell(const std::string& cell) {
    auto found = kDrivers.find(cell);
    if (found == kDrivers.end()) fail("no launch is known for cell " + cell);
    return found->second;
}

const std::map<std::string, bool>& receiver_ties(const std::string& cell, const std::string& pin) {
    if (!kOutputs.count(cell)) fail("no receiver is known for cell " + cell);
    auto found = kReceiverTies.find({cell, pin});
    if (found == kReceiverTies.end()) fail("no held state is known for a receiver at " + cell + " pin " + pin);
    return found->second;
}

const std::vector<std::string>& cell_outputs(const std::string& cell) {
    auto found = kOutputs.find(cell);
    if (found == kOutputs.end()) fail("no outputs are known for cell " + cell);
    return found->second;
}

double full_ramp(double slew, Edge edge, const stack::LibertyHeader& liberty) {
    const bool rise = edge == Edge::rise;
    const double lower = rise ? liberty.slew_lower_rise : liberty.slew_lower_fall;
    const double upper = rise ? liberty.slew_upper_rise : liberty.slew_upper_fall;
    if (!(lower > 0.0 && lower < upper && upper < 100.0))
        fail("Liberty slew thresholds " + number(lower) + "% and " + number(upper) + "% are not inside (0, 100) in order");
    if (!std::isfinite(slew) || !(slew > 0.0)) fail("slew " + number(slew) + " s is not positive");
    return slew * 100.0 / (upper - lower);
}

double launch_time(double clock_slew, const stack::LibertyHeader& liberty) {
    return timing(clock_slew, liberty).launch();
}

Stimulus stimulus(const std::string& cell, Launch launch, double clock_slew, const stack::LibertyHeader& liberty) {
    const DriverCell& driver = driver_cell(cell);
    const Timing clock = timing(clock_slew, liberty);

    Stimulus result;
    result.launch = clock.launch();
    if (!driver.reset_pin.empty())
        result.reset = {{0.0, 0.0}, {kResetRelease - kEventRamp / 2, 0.0}, {kResetRelease + kEventRamp / 2, 1.0}};

    // clock
    result.clock = {{0.0, 0.0}};
    for (int index = 0; index < kEarlyEdges; ++index) {
        add_clock_edge(result.clock, clock, clock.rising(index), true);
        const bool last = index + 1 == kEarlyEdges;
        // a clock gate's falling or held high victim keeps CLK high from the last early edge
        const bool stays_high = driver.kind == DriverKind::clock_gate &&
                                (launch == Launch::fall || launch == Launch::held_high);
        if (!last || !stays_high) add_clock_edge(result.clock, clock, clock.rising(index) + clock.half, false);
    }
    if (driver.kind != DriverKind::clock_gate || launch == Launch::rise || launch == Launch::held_low)
        add_clock_edge(result.clock, clock, result.launch, true);
    else if (launch == Launch::fall)
        add_clock_edge(result.clock, clock, result.launch, false);

    // data
    if (driver.kind == DriverKind::clock_gate) {
        // GATE high throughout, or closed while CLK is low before a held low launch
        result.data = {{0.0, 1.0}};
        if (launch == Launch::held_low)
            add_event(result.data, clock.rising(kEarlyEdges - 1) + 1.5 * clock.half, 1.0, 0.0);
        else
            result.data.push_back({result.launch, 1.0});
        return result;
    }

    // a flop's D moves while CLK is high, the latch's D while GATE is low
    const double delay = driver.kind == DriverKind::flop ? 0.5 * clock.half : 1.5 * clock.half;
    const auto values = captured(launch);
    result.data = {{0.0, values[0]}};
    for (int index = 1; index <= kEarlyEdges; ++index)
        if (values[index] != values[index - 1])
            add_event(result.data, clock.rising(index - 1) + delay, values[index - 1], values[index]);
    return result;
}

std::string pwl_text(const Points& points) {
    std::string text;
    for (const auto& [time, value] : points) {
        if (!text.empty()) text += ' ';
        text += number(time) + ' ' + number(value);
    }
    return text;
}

}  // namespace xtalk::reference
