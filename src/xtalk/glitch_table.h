#pragma once

#include <vector>

namespace xtalk::crosstalk {

// Held-victim glitch against aggressor slew: slews in s, strictly
// increasing, and peaks in V from the held rail, every one positive. A table
// holds at least two slews.
struct GlitchTable {
    std::vector<double> slews;
    std::vector<double> peaks;
};

void check_glitch_table(const GlitchTable& table);

// Linear in log peak against log slew between the two neighbouring slews, so
// a slew of the table returns its own peak. Throws outside the table.
double glitch_at(const GlitchTable& table, double slew);

}  // namespace xtalk::crosstalk
