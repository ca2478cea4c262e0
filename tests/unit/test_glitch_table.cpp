#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <stdexcept>

#include "xtalk/glitch_table.h"

using namespace xtalk::crosstalk;

namespace {

// the sweep's seven slews, peaks falling as the aggressor slows, no two alike
GlitchTable seven_slews() {
    return {{60e-12, 100e-12, 150e-12, 200e-12, 300e-12, 600e-12, 1000e-12},
            {0.5994, 0.52, 0.44, 0.38, 0.30, 0.17, 0.11}};
}

}  // namespace

TEST(GlitchTable, GridPointsReturnTheirOwnPeaks) {
    GlitchTable table = seven_slews();
    for (std::size_t index = 0; index < table.slews.size(); ++index)
        EXPECT_DOUBLE_EQ(glitch_at(table, table.slews[index]), table.peaks[index]);
}

TEST(GlitchTable, OffTheGridIsLinearInLogPeakAgainstLogSlew) {
    // 120 ps between 100 and 150 ps: fraction ln(1.2) / ln(1.5)
    GlitchTable table = seven_slews();
    double fraction = std::log(1.2) / std::log(1.5);
    double expected = std::exp(std::log(0.52) + fraction * (std::log(0.44) - std::log(0.52)));
    EXPECT_NEAR(glitch_at(table, 120e-12), expected, 1e-12);
    // the log interpolant lies below the chord of a falling convex table
    EXPECT_LT(glitch_at(table, 120e-12), 0.52 + (0.44 - 0.52) * 0.4);
}

TEST(GlitchTable, LastInterval) {
    // 800 ps between 600 and 1000 ps: 0.17 * (0.11 / 0.17) ^ (ln(4/3) / ln(5/3))
    GlitchTable table = seven_slews();
    double expected = 0.17 * std::pow(0.11 / 0.17, std::log(800.0 / 600.0) / std::log(1000.0 / 600.0));
    EXPECT_NEAR(glitch_at(table, 800e-12), expected, 1e-12);
    EXPECT_NEAR(glitch_at(table, 999e-12), 0.11, 0.001);
    EXPECT_GT(glitch_at(table, 999e-12), 0.11);
}

TEST(GlitchTable, RisingTableAndPowerLaw) {
    // a power law in slew is reproduced exactly anywhere in the table
    GlitchTable table{{1e-10, 2e-10, 8e-10}, {0.1, 0.1 * std::pow(2.0, 0.7), 0.1 * std::pow(8.0, 0.7)}};
    for (double slew : {1.3e-10, 2e-10, 5e-10, 7.9e-10})
        EXPECT_NEAR(glitch_at(table, slew), 0.1 * std::pow(slew / 1e-10, 0.7), 1e-12);
}

TEST(GlitchTable, RefusesSlewOutsideTheTable) {
    GlitchTable table = seven_slews();
    EXPECT_THROW(glitch_at(table, 59.9e-12), std::invalid_argument);
    EXPECT_THROW(glitch_at(table, 1000.1e-12), std::invalid_argument);
    EXPECT_THROW(glitch_at(table, 0.0), std::invalid_argument);
    EXPECT_THROW(glitch_at(table, std::numeric_limits<double>::quiet_NaN()), std::invalid_argument);
}

TEST(GlitchTable, RefusesNonPositivePeak) {
    GlitchTable zero = seven_slews();
    zero.peaks[3] = 0.0;
    EXPECT_THROW(glitch_at(zero, 300e-12), std::invalid_argument);
    GlitchTable negative = seven_slews();
    negative.peaks[0] = -0.01;
    EXPECT_THROW(check_glitch_table(negative), std::invalid_argument);
}

TEST(GlitchTable, RefusesUnsortedOrGarbledTable) {
    GlitchTable swapped = seven_slews();
    std::swap(swapped.slews[2], swapped.slews[3]);
    EXPECT_THROW(glitch_at(swapped, 120e-12), std::invalid_argument);

    GlitchTable repeated = seven_slews();
    repeated.slews[4] = repeated.slews[3];
    EXPECT_THROW(check_glitch_table(repeated), std::invalid_argument);

    GlitchTable short_peaks = seven_slews();
    short_peaks.peaks.pop_back();
    EXPECT_THROW(check_glitch_table(short_peaks), std::invalid_argument);

    GlitchTable nan_peak = seven_slews();
    nan_peak.peaks[5] = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(check_glitch_table(nan_peak), std::invalid_argument);

    GlitchTable negative_slew = seven_slews();
    negative_slew.slews[0] = -60e-12;
    EXPECT_THROW(check_glitch_table(negative_slew), std::invalid_argument);

    EXPECT_THROW(check_glitch_table({{60e-12}, {0.3}}), std::invalid_argument);
    EXPECT_THROW(check_glitch_table({}), std::invalid_argument);
    EXPECT_NO_THROW(check_glitch_table(seven_slews()));
}
