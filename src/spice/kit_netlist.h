#pragma once

#include <map>
#include <string>
#include <vector>

namespace xtalk::spice {

// short names of the driver and receiver cells
inline const std::vector<std::string> kKitCells = {"dfrtp_4", "dlxtp_1", "sdfxbp_1", "edfxtp_1", "dlclkp_1", "sdlclkp_4"};

inline std::string kit_cell_name(const std::string& cell) { return "sky130_fd_sc_hd__" + cell; }

struct KitCell {
    std::string cell;                // short name, dfrtp_4
    std::string name;                // subckt name, sky130_fd_sc_hd__dfrtp_4
    std::vector<std::string> ports;  // in the order of the .subckt line
    std::vector<std::string> lines;  // .subckt to .ends as written in the kit
    int first_line = 0;              // 1-based, in the kit file
};

// Reads the .subckt blocks of the named cells from the kit's SPICE netlist.
// Throws naming the file and the cell when a cell is missing, defined twice,
// not closed by its own .ends, or has no ports.
std::map<std::string, KitCell> read_kit_cells(const std::string& path,
                                              const std::vector<std::string>& cells = kKitCells);

KitCell read_kit_cell(const std::string& path, const std::string& cell);

}  // namespace xtalk::spice
