#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "stack/stack.h"
#include "xtalk/measure.h"

namespace xtalk::reference {

using crosstalk::Edge;

// What the launch edge does to the victim at its driver pin.
enum class Launch { rise, fall, held_low, held_high };

std::string launch_name(Launch launch);

enum class DriverKind { flop, latch, clock_gate };

// A victim driver cell. The clock pin takes the launch edge (CLK, or GATE of
// the latch) and the data pin sets the launched value (D, or GATE of a clock
// gate).
struct DriverCell {
    DriverKind kind = DriverKind::flop;
    std::string output;
    std::string clock_pin;
    std::string data_pin;
    std::string reset_pin;              // active low, empty when the cell has none
    std::map<std::string, bool> ties;   // true for VPWR
    std::vector<std::string> open;      // outputs left unconnected
};

// throws for a cell that the reference does not launch
const DriverCell& driver_cell(const std::string& cell);

// Other inputs of a receiver at this pin, true for VPWR, so that the cell
// holds its state. Throws for a cell or pin without a held state.
const std::map<std::string, bool>& receiver_ties(const std::string& cell, const std::string& pin);

// outputs of a cell, each left open at a receiver
const std::vector<std::string>& cell_outputs(const std::string& cell);

// PWL corners as (time in s, fraction of vdd)
using Points = std::vector<std::pair<double, double>>;

// Sources of one victim driver. Every cell and every launch has the same
// clock period and launch time, so one stop time serves all decks.
struct Stimulus {
    Points clock;
    Points data;
    Points reset;         // empty when the cell has no reset
    double launch = 0.0;  // 50% of the launching clock edge, s
};

// 0-100% time of a linear ramp whose 20-80% time (the Liberty slew thresholds) is slew
double full_ramp(double slew, Edge edge, const stack::LibertyHeader& liberty);

double launch_time(double clock_slew, const stack::LibertyHeader& liberty);

Stimulus stimulus(const std::string& cell, Launch launch, double clock_slew, const stack::LibertyHeader& liberty);

// "t v t v ..." for a pwl() or an alter vector
std::string pwl_text(const Points& points);

}  // namespace xtalk::reference
