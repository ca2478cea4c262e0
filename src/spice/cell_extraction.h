#pragma once

#include <string>
#include <vector>

#include "spice/kit_netlist.h"
#include "stack/stack.h"

namespace xtalk::spice {

// Raise whenever the written netlist changes for the same Magic output.
constexpr int kCellExtractionFormat = 1;

// the kit's Magic layout of a cell, libs.ref/sky130_fd_sc_hd/mag/CELL.mag
std::string cell_layout(const stack::KitPaths& kit, const std::string& cell);

// Turns one cell netlist as Magic's ext2spice writes it into the subckt we
// include: '#' dropped from node names, zero-valued caps dropped and the
// others in farads. Throws naming the file and line on any other element, a
// garbled value, a second subckt, or two nodes that the spelling would merge.
std::vector<std::string> cell_subckt(const std::string& magic_netlist, const std::string& cell);

// The cells extracted from the kit's layout with capacitance only, as signoff
// extracts them for parasitics = "c", in one netlist file under
// CACHE/cells/KEY/cells.spice. The key is the SHA-256 of every layout, the
// technology file, the script, Magic's version and the format, so a new kit
// or Magic extracts afresh. Throws with the end of Magic's log on a failed run.
std::string extracted_cells(const stack::KitPaths& kit, const std::string& cache, const std::string& script,
                            const std::vector<std::string>& cells = kKitCells);

}  // namespace xtalk::spice
