#pragma once

#include <string>

#include "layout/case.h"
#include "layout/cell_pins.h"

namespace xtalk::layout {

// Gate-level netlist of a case for OpenSTA: one driver and one receiver
// instance per signal net, spare clock pins on port clk, every other spare
// input on its own port tie_INSTANCE_PIN, no power pins. Throws naming the
// case and the net on any cell, pin or name that the netlist cannot hold.
std::string verilog_text(const Case& layout_case, const CellPins& cell_pins);

void write_verilog(const Case& layout_case, const CellPins& cell_pins, const std::string& path);

}  // namespace xtalk::layout
