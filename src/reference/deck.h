#pragma once

#include <optional>
#include <string>
#include <vector>

#include "layout/case.h"
#include "reference/rc.h"
#include "reference/stimulus.h"
#include "stack/stack.h"

namespace xtalk::reference {

// Linear ramp between the rails with its 50% point at time and a 20-80%
// time (the Liberty slew thresholds) of slew, in seconds.
struct AggressorEdge {
    double time = 0.0;
    double slew = 0.0;
    Edge direction = Edge::rise;
};

enum class Rail { low, high };

struct DeckInputs {
    std::string template_path;  // decks/reference.sp
    std::string header;         // kit models at the corner, .temp and .param vdd
    std::string netlist;        // the kit's cells, one .subckt each
    layout::Case layout_case;
    RcNetwork rc;
    std::string victim;
    std::string aggressor;
    Launch launch = Launch::rise;
    double clock_slew = 0.0;  // 20-80%, s
    stack::LibertyHeader liberty;
    std::optional<AggressorEdge> aggressor_edge;  // parked at its low rail when empty
    double max_step = 0.0;  // s
    double stop = 0.0;      // s
};

struct Deck {
    std::vector<std::string> lines;
    double launch = 0.0;  // s
    // vector names
    std::string clock;
    std::string victim_driver;
    std::string victim_receiver;
    std::string aggressor_near;
};

// Fills the template. Throws on an unknown cell, a net, node, cell or pin
// missing from the case, the RC or the netlist, an RC line that is not an R
// or C element on node 0 or m_ nodes, a placeholder without a value and a
// value without a placeholder.
Deck reference_deck(const DeckInputs& inputs);

// alter commands of a loaded deck
std::string aggressor_alter(const AggressorEdge& edge, const stack::LibertyHeader& liberty);
std::string park_alter(Rail rail, double stop);
std::vector<std::string> stimulus_alters(const std::string& cell, Launch launch, double clock_slew,
                                         const stack::LibertyHeader& liberty);

}  // namespace xtalk::reference
