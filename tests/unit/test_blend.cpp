#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>

#include "quasi3d/blend.h"

using namespace xtalk::quasi3d;

namespace {

double relative(double value, double expected) { return std::abs(value - expected) / std::abs(expected); }

}  // namespace

// Rows [F]'_{2,(2)} and [F]'_{2,(1)} in pF/m (equal to aF/um), eta = 0.5 and the
// 20 um line, from Step 4 to Step 6 of section 4 of "Quasi-3D Capacitance
// Extraction Methodology for the Multi-layer Interconnects". The paper's
// result is -1.56, 4.167 and -1.563 fF.
TEST(Blend, PaperWorkedExample) {
    IntermediateRows rows;
    rows.far_below_far_above = {{"left", -83.5}, {"objective", 197.0}, {"right", -83.7}};
    rows.near_below_far_above = {{"left", -72.5}, {"objective", 219.7}, {"right", -72.6}};
    // zero-weight terms carry values that would show up if their weights were not zero
    rows.near_below_near_above = {{"left", -1000.0}, {"objective", 5000.0}, {"right", -1000.0}};
    rows.far_below_near_above = {{"left", -2000.0}, {"objective", 7000.0}, {"right", -3000.0}};

    Row result = blend(blend_weights(0.5, 0.0), rows, 20.0);
    EXPECT_LT(relative(result["left"] / 1000.0, -1.56), 0.005);
    EXPECT_LT(relative(result["objective"] / 1000.0, 4.167), 0.005);
    EXPECT_LT(relative(result["right"] / 1000.0, -1.563), 0.005);
}

// Step 2 of the same section prints delta_w from its inputs, while Step 3
// needs delta_w = 0.5 um to reach eta = 0.5. The two disagree, so both are
// printed and neither is judged.
TEST(Blend, PaperDeltaWPrinted) {
    double from_inputs = printed_delta_w(1.8e-11, 4 * 1.44e-11, 1e-6, 5, 3.452e-7, 1.8e-11);
    double used_in_step3 = (20e-6 * 0.5 - 5 * 1e-6) / (2 * 5);
    std::printf("delta_w from the printed Step 2 inputs: %.3g m; delta_w that Step 3 uses: %.3g m\n",
                from_inputs, used_in_step3);
    SUCCEED();
}

TEST(Blend, WeightsSumToOneInBothOrders) {
    for (auto [below, above] : {std::pair{0.2, 0.7}, std::pair{0.7, 0.2}}) {
        BlendWeights weights = blend_weights(below, above);
        double sum = weights.far_below_far_above + weights.near_below_near_above +
                     weights.near_below_far_above + weights.far_below_near_above;
        EXPECT_NEAR(sum, 1.0, 1e-15);
        EXPECT_DOUBLE_EQ(weights.near_below_far_above, below * (1 - above));
        EXPECT_DOUBLE_EQ(weights.far_below_near_above, (1 - below) * above);
    }
}

TEST(Blend, EtaJustOutsideRangeFails) {
    EXPECT_NO_THROW(blend_weights(1.0, 0.0));
    EXPECT_NO_THROW(blend_weights(0.0, 1.0));
    EXPECT_THROW(blend_weights(1.0 + 1e-12, 0.0), std::invalid_argument);
    EXPECT_THROW(blend_weights(0.0, -1e-12), std::invalid_argument);
    EXPECT_THROW(blend_weights(std::nan(""), 0.0), std::invalid_argument);
}

TEST(Blend, WeightedTermWithoutRowFails) {
    IntermediateRows rows;
    rows.far_below_far_above = {{"objective", 100.0}};
    EXPECT_NO_THROW(blend(blend_weights(0.0, 0.0), rows, 1.0));
    EXPECT_THROW(blend(blend_weights(0.1, 0.0), rows, 1.0), std::invalid_argument);
    EXPECT_THROW(blend(blend_weights(0.0, 0.0), rows, 0.0), std::invalid_argument);
}

