#pragma once

#include <string>
#include <vector>

namespace xtalk::spice {

// Compares the named kit cells of two extracted netlists (short names, such as
// dfrtp_4) and throws std::runtime_error at the first difference, naming the
// cell and the port list, device or capacitance that differs. Capacitances
// match when they differ by at most tolerance of the larger value. A '#' in a
// node name and a capacitor of zero value are not counted as differences.
void compare_cell_netlists(const std::string& ours, const std::string& theirs, const std::vector<std::string>& cells,
                           double tolerance = 1e-6);

}  // namespace xtalk::spice
