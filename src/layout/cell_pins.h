#pragma once

#include <map>
#include <string>
#include <vector>

namespace xtalk::layout {

// a timing group of an output pin, as the Liberty file spells it
struct TimingArc {
    std::string related_pin;
    std::string type;   // rising_edge, combinational, clear, ...
    std::string sense;  // non_unate, positive_unate, ...
};

struct CellPin {
    std::string name;
    std::string direction;  // input, output, inout or internal, as in the Liberty file
    bool clock = false;
    std::vector<TimingArc> timing;
};

// short cell name (dfrtp_4) to its signal pins in file order, power pins left out
using CellPins = std::map<std::string, std::vector<CellPin>>;

// Reads the pins of the named sky130_fd_sc_hd cells in one pass over the
// Liberty file; throws naming the file and the first cell not found.
CellPins read_cell_pins(const std::string& liberty_path, const std::vector<std::string>& cells);

}  // namespace xtalk::layout
