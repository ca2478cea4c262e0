#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <limits>
#include <sstream>

#include "quasi3d/fringe.h"
#include "stack/calibrate.h"

using namespace xtalk;
using quasi3d::shielded_fringe;

namespace {

stack::Stack kit_stack() {
    const char* root = std::getenv("PDK_ROOT");
    if (!root) throw std::runtime_error("PDK_ROOT is not set");
    return stack::read_stack(stack::kit_paths(root, "sky130A"));
}

const double kInfinity = std::numeric_limits<double>::infinity();
const double kNan = std::nan("");

}  // namespace

// met1 over the substrate at minimum spacing: 1 + 2 x 1.3761 / 0.14 = 20.658571
TEST(Fringe, HandCalculation) {
    EXPECT_NEAR(shielded_fringe(10.0, 1.3761, 0.14), 0.4840606, 1e-7);
}

TEST(Fringe, NoNeighbourKeepsTheFringe) {
    EXPECT_DOUBLE_EQ(shielded_fringe(37.76, 2.0061, std::nullopt), 37.76);
    EXPECT_DOUBLE_EQ(shielded_fringe(0.0, 2.0061, std::nullopt), 0.0);
}

TEST(Fringe, GapJustAboveZero) {
    double tiny = shielded_fringe(40.0, 1.3761, 1e-12);
    EXPECT_TRUE(std::isfinite(tiny));
    EXPECT_GT(tiny, 0.0);
    EXPECT_LT(tiny, 1e-10);
    EXPECT_LT(tiny, shielded_fringe(40.0, 1.3761, 1e-6));
}

TEST(Fringe, GrowsWithTheGapTowardTheUnshieldedFringe) {
    double previous = 0.0;
    for (double gap : {0.01, 0.14, 0.28, 0.56, 1.0, 10.0, 1000.0}) {
        double value = shielded_fringe(40.0, 1.3761, gap);
        EXPECT_GT(value, previous) << gap;
        EXPECT_LT(value, 40.0) << gap;
        previous = value;
    }

    // a higher line is shielded more at the same gap
    EXPECT_LT(shielded_fringe(40.0, 2.7861, 0.3), shielded_fringe(40.0, 1.3761, 0.3));
}

TEST(Fringe, MissingPlaneFails) {
    EXPECT_THROW(shielded_fringe(40.0, std::nullopt, 0.14), std::invalid_argument);
    EXPECT_THROW(shielded_fringe(40.0, std::nullopt, std::nullopt), std::invalid_argument);
}

TEST(Fringe, HeightJustPastZeroFails) {
    EXPECT_NO_THROW(shielded_fringe(40.0, 1e-12, 0.14));
    EXPECT_THROW(shielded_fringe(40.0, 0.0, 0.14), std::invalid_argument);
    EXPECT_THROW(shielded_fringe(40.0, -1e-12, 0.14), std::invalid_argument);
    EXPECT_THROW(shielded_fringe(40.0, -1.3761, std::nullopt), std::invalid_argument);
    EXPECT_THROW(shielded_fringe(40.0, kNan, 0.14), std::invalid_argument);
    EXPECT_THROW(shielded_fringe(40.0, kInfinity, 0.14), std::invalid_argument);
}

TEST(Fringe, GapJustPastZeroFails) {
    EXPECT_THROW(shielded_fringe(40.0, 1.3761, 0.0), std::invalid_argument);
    EXPECT_THROW(shielded_fringe(40.0, 1.3761, -1e-12), std::invalid_argument);
    EXPECT_THROW(shielded_fringe(40.0, 1.3761, kNan), std::invalid_argument);
    EXPECT_THROW(shielded_fringe(40.0, 1.3761, kInfinity), std::invalid_argument);
}

TEST(Fringe, FringeJustBelowZeroFails) {
    EXPECT_NO_THROW(shielded_fringe(0.0, 1.3761, 0.14));
    EXPECT_THROW(shielded_fringe(-1e-12, 1.3761, 0.14), std::invalid_argument);
    EXPECT_THROW(shielded_fringe(kNan, 1.3761, 0.14), std::invalid_argument);
    EXPECT_THROW(shielded_fringe(kInfinity, 1.3761, 0.14), std::invalid_argument);
}

TEST(Fringe, CalibratedLineJustPastToleranceInBothOrders) {
    EXPECT_NO_THROW(quasi3d::require_calibrated_line("met2", 100.09, 100.0));
    EXPECT_NO_THROW(quasi3d::require_calibrated_line("met2", 99.91, 100.0));
    EXPECT_THROW(quasi3d::require_calibrated_line("met2", 100.11, 100.0), std::runtime_error);
    EXPECT_THROW(quasi3d::require_calibrated_line("met2", 99.89, 100.0), std::runtime_error);
    EXPECT_THROW(quasi3d::require_calibrated_line("met2", kNan, 100.0), std::runtime_error);
    EXPECT_THROW(quasi3d::require_calibrated_line("met2", 100.0, 0.0), std::runtime_error);
}

TEST(Fringe, EmptyReportFails) {
    EXPECT_THROW(quasi3d::fringe_report({}), std::invalid_argument);
}

// One test, because a calibration takes about 20 s.
TEST(Fringe, KitComparisonOnCalibratedStack) {
    stack::Stack stack = kit_stack();
    stack::calibrate_lateral(stack);
    auto rows = quasi3d::fringe_comparison(stack);
    ASSERT_EQ(rows.size(), 9u);

    std::string report = quasi3d::fringe_report(rows);
    for (std::size_t level = 0; level < 3; ++level) {
        const stack::Layer& layer = stack.layer(quasi3d::kFringeLevels[level]);
        for (std::size_t step = 0; step < 3; ++step) {
            const auto& row = rows[3 * level + step];
            EXPECT_EQ(row.layer, layer.name);
            EXPECT_EQ(row.spacing_factor, quasi3d::kFringeSpacingFactors[step]);
            EXPECT_DOUBLE_EQ(row.gap, row.spacing_factor * layer.min_spacing);
            EXPECT_DOUBLE_EQ(row.height, layer.bottom);
            EXPECT_NEAR(row.fringe_solver, layer.magic_perimeter, 1e-3 * layer.magic_perimeter) << row.layer;
            EXPECT_LT(row.shielded_solver, row.fringe_solver) << row.layer << " x" << row.spacing_factor;
            EXPECT_TRUE(std::isfinite(row.error_percent()));

            // shrinking the gap lowers the solver's shielded fringe
            if (step > 0)
                EXPECT_LT(rows[3 * level + step - 1].shielded_solver, row.shielded_solver)
                    << row.layer << " x" << row.spacing_factor;

            std::ostringstream start;
            start << "| " << row.layer << " | " << row.spacing_factor << " | ";
            EXPECT_NE(report.find(start.str()), std::string::npos) << start.str();
        }
    }
    EXPECT_NE(report.find("gate nothing"), std::string::npos);
}

TEST(Fringe, UncalibratedStackFails) {
    EXPECT_THROW(quasi3d::fringe_comparison(kit_stack()), std::runtime_error);
}

TEST(Fringe, MissingLevelFails) {
    stack::Stack stack = kit_stack();
    stack.layers.erase(stack.layers.begin() + stack.index("met2"));
    EXPECT_THROW(quasi3d::fringe_comparison(stack), std::runtime_error);
}

TEST(Fringe, GarbledLevelFails) {
    stack::Stack stack = kit_stack();
    stack.layers[static_cast<std::size_t>(stack.index("met3"))].min_width = kNan;
    EXPECT_THROW(quasi3d::fringe_comparison(stack), std::runtime_error);

    stack = kit_stack();
    stack.layers[static_cast<std::size_t>(stack.index("met1"))].magic_area_cap = 0.0;
    EXPECT_THROW(quasi3d::fringe_comparison(stack), std::runtime_error);
}
