#include "xtalk/glitch_table.h"

#include <cmath>
#include <sstream>
#include <stdexcept>
#include <string>

namespace xtalk::crosstalk {

namespace {

[[noreturn]] void fail(const std::string& message) { throw std::invalid_argument("glitch table: " + message); }

std::string number(double value) {
    std::ostringstream text;
    text << value;
    return text.str();
}

}  // namespace

void check_glitch_table(const GlitchTable& table) {
    if (table.slews.size() != table.peaks.size())
        fail(std::to_string(table.slews.size()) + " slews against " + std::to_string(table.peaks.size()) + " peaks");
    if (table.slews.size() < 2) fail("fewer than two slews");
    for (std::size_t index = 0; index < table.slews.size(); ++index) {
        double slew = table.slews[index];
        double peak = table.peaks[index];
        if (!std::isfinite(slew) || !(slew > 0.0)) fail("slew " + number(slew) + " s is not a positive time");
        if (index > 0 && !(slew > table.slews[index - 1]))
            fail("slews do not increase strictly at " + number(slew) + " s");
        if (!std::isfinite(peak) || !(peak > 0.0))
            fail("peak " + number(peak) + " V at slew " + number(slew) + " s is not positive");
    }
}

double glitch_at(const GlitchTable& table, double slew) {
    check_glitch_table(table);
    if (!std::isfinite(slew) || slew < table.slews.front() || slew > table.slews.back())
        fail("slew " + number(slew) + " s lies outside " + number(table.slews.front()) + " to " +
             number(table.slews.back()) + " s");

    std::size_t right = 1;
    while (table.slews[right] < slew) ++right;
    if (slew == table.slews[right]) return table.peaks[right];
    if (slew == table.slews[right - 1]) return table.peaks[right - 1];
    double fraction = std::log(slew / table.slews[right - 1]) / std::log(table.slews[right] / table.slews[right - 1]);
    return table.peaks[right - 1] * std::pow(table.peaks[right] / table.peaks[right - 1], fraction);
}

}  // namespace xtalk::crosstalk
