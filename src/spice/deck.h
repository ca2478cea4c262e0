#pragma once

#include <map>
#include <string>
#include <vector>

#include "layout/case.h"
#include "stack/stack.h"
#include "views/spef.h"

namespace xtalk::spice {

enum class Edge { rise, fall };

std::string edge_name(Edge edge);

// A net of the case as the deck sees it: the SPEF net of that name, driven
// at drv_NET:pin and received at rcv_NET:pin.
struct DeckNet {
    std::string name;
    layout::Pin driver;
    layout::Pin receiver;
};

// Linear ramp between the rails with its 50% point at time and a 20-80%
// time (the Liberty slew thresholds) of slew, in seconds.
struct AggressorEdge {
    double time = 0.0;
    double slew = 0.0;
    Edge direction = Edge::rise;
};

// Aggressor switching with or against the victim edge. The opposite
// direction loads a deck of its own, whose coupling block opens with a
// marker line, so its runs are cached under keys of their own.
enum class Direction { same, opposite };

std::string direction_name(Direction direction);

struct DeckInputs {
    std::string template_path;  // decks/driver.sp
    stack::KitPaths kit;
    std::string cells;  // netlist of the cells extracted from the kit's layout
    views::SpefDesign spef;
    DeckNet victim;
    DeckNet aggressor;
    std::vector<DeckNet> held;  // every other SPEF net, held at ground at its driver pin
    Edge victim_edge = Edge::rise;
    Direction direction = Direction::same;  // of the aggressor's swept edges
    double clock_slew = 0.0;  // 20-80% of the ramp at the driver's CLK, s
    AggressorEdge aggressor_edge;
    double stop = 0.0;      // s
    double max_step = 0.0;  // s
};

enum class DriverKind { flop, latch, clock_gate };

// The arc of the kit's Liberty that a launch runs along, at the output pin.
struct LaunchArc {
    std::string related_pin;
    std::string type;
    std::string sense;
};

// A victim driver as the deck launches it. Node clock drives the launch pin
// (CLK, or GATE of the latch) and node data the pin that sets the launched
// value (D, or GATE of a clock gate). Every other input is tied.
struct DriverCell {
    std::string cell;
    DriverKind kind = DriverKind::flop;
    std::string output;
    std::string launch_pin;
    std::string data_pin;
    std::string reset_pin;              // low, then released before the first clock edge
    std::map<std::string, bool> ties;   // true for VPWR
    std::vector<std::string> unused;    // outputs left open
    LaunchArc arc;
};

// throws for a cell that no deck launches
const DriverCell& driver_cell(const std::string& cell);

// Other inputs of a receiver pin, true for VPWR; throws when the pin has no
// held state.
const std::map<std::string, bool>& receiver_ties(const std::string& cell, const std::string& pin);

// Clock and data events of the victim driver at 50%, in seconds. The launch
// falls at the same time for every cell and victim edge, so one stop time
// serves both decks of a net. A flop or the latch is launched by the third
// rising edge at its launch pin, and before it the victim rises and falls
// once for a rising launch and rises once for a falling one, so that a
// receiver clocked by the victim has captured its tied data before the
// launch and stays quiet at it. A flop's D changes while CLK is high, the
// latch's D while GATE is low. A clock gate follows its clock with GATE high,
// so its rising victim is launched by the third rising clock edge and its
// falling one by the second falling edge of a clock that starts later.
struct Schedule {
    DriverKind kind = DriverKind::flop;
    Edge launch_edge = Edge::rise;
    double reset_release = 0.0;
    std::vector<double> rising;   // clock, in time order
    std::vector<double> falling;
    std::vector<double> data;     // the data pin may change here
    double rise_ramp = 0.0;       // 0-100% of a clock edge
    double fall_ramp = 0.0;
    double clock_ramp = 0.0;      // 0-100% of the launching clock edge
    double launch() const { return launch_edge == Edge::rise ? rising.back() : falling.back(); }
};

// from the end of a clock edge to the start of the next one
constexpr double kClockSettle = 0.5e-9;

Schedule driver_schedule(const std::string& cell, Edge victim_edge, double clock_slew,
                         const stack::LibertyHeader& liberty, double settle = kClockSettle);

// the SPICE node of a SPEF node such as drv_V:Q or V:3
std::string spice_node(const std::string& spef_node);

// .lib file of the kit's models, beside libs.ref in the kit
std::string model_library(const stack::KitPaths& kit);

// PWL points of the aggressor ramp, without the brackets or parentheses
std::string aggressor_points(const AggressorEdge& edge, const stack::LibertyHeader& liberty);

// PWL points of the data pin. A flop's or the latch's held D keeps the value
// the victim has before the launch (low for a rising deck, high for a falling
// one), so the launch edge leaves the victim where it is and an aggressor can
// only disturb it. A clock gate's GATE stays high, and falls while CLK is low
// before the launch for a held rising deck, so GCLK stays low.
std::string data_points(const Schedule& schedule, Edge victim_edge, bool held, double vdd);
std::string data_alter(const Schedule& schedule, Edge victim_edge, bool held, double vdd);

// PWL points of the launch pin. Held, the latch keeps GATE low and a clock
// gate keeps CLK where it was before the launch, so both lack the launch edge.
std::string clock_points(const Schedule& schedule, bool held, double vdd);

// Alter commands that set the stimulus of one point, launching or held. A
// flop's clock never changes, so only D is altered; the latch and the clock
// gates alter both sources, so every point fixes them.
std::vector<std::string> stimulus_alters(const Schedule& schedule, Edge victim_edge, bool held, double vdd);

// the alter command that moves the aggressor ramp of a loaded driver deck
std::string aggressor_alter(const AggressorEdge& edge, const stack::LibertyHeader& liberty);

// Fills the template with the victim driver, the aggressor's source, every
// net's receiver and the RC of every net of the SPEF, each coupling cap once.
// Throws on a missing or unnamed net, node or pin, a node that no resistor
// reaches from its driver pin, a coupling cap whose two sides differ, a
// placeholder without a value or a value without a placeholder, and two SPEF
// nodes that fall on one SPICE node.
std::vector<std::string> driver_deck(const DeckInputs& inputs);

}  // namespace xtalk::spice
