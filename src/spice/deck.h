#pragma once

#include <array>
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

// Clock and data events of the victim driver at 50%, in seconds. The third
// rising clock edge launches the measured victim edge. Before it the victim
// rises and falls once for a rising launch, and rises once for a falling one,
// so that a receiver clocked by the victim has captured its tied data before
// the launch and stays quiet at it.
struct Schedule {
    double reset_release = 0.0;
    std::array<double, 3> rising{};   // CLK, the launch last
    std::array<double, 2> falling{};  // CLK
    std::array<double, 2> data{};     // D may change here, after each of the first two rising edges
    double clock_ramp = 0.0;          // 0-100% of a rising clock edge
    double launch() const { return rising[2]; }
};

Schedule driver_schedule(double clock_slew, const stack::LibertyHeader& liberty);

// the SPICE node of a SPEF node such as drv_V:Q or V:3
std::string spice_node(const std::string& spef_node);

// .lib file of the kit's models, beside libs.ref in the kit
std::string model_library(const stack::KitPaths& kit);

// PWL points of the aggressor ramp, without the brackets or parentheses
std::string aggressor_points(const AggressorEdge& edge, const stack::LibertyHeader& liberty);

// PWL points of D. Held, D keeps the value the victim has before the launch
// (low for a rising deck, high for a falling one), so the launch edge leaves
// the victim where it is and an aggressor can only disturb it.
std::string data_points(const Schedule& schedule, Edge victim_edge, bool held, double vdd);
std::string data_alter(const Schedule& schedule, Edge victim_edge, bool held, double vdd);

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
