#pragma once

#include <cstdlib>
#include <stdexcept>
#include <string>

#include "spice/cell_extraction.h"
#include "stack/stack.h"

// The six cells extracted from the kit's layout, in the tree's own cache, so
// the tests and the tool share one extraction.
inline const std::string& extracted_cells() {
    static const std::string netlist = [] {
        const char* root = std::getenv("PDK_ROOT");
        if (!root) throw std::runtime_error("PDK_ROOT is not set");
        return xtalk::spice::extracted_cells(xtalk::stack::kit_paths(root, "sky130A"),
                                             std::string(XTALK_SOURCE_DIR) + "/build/cache",
                                             std::string(XTALK_SOURCE_DIR) + "/scripts/magic_cell_extract.tcl");
    }();
    return netlist;
}
