#include <gtest/gtest.h>

#include <cmath>
#include <limits>

#include "bench/unequal_density.h"

using namespace xtalk;

namespace {

bench::UnequalDensity sample(double ours, double window, double magic) {
    bench::UnequalDensity result;
    result.case_name = "crs_met2_unequal";
    result.victim = "V";
    result.ours_total = ours;
    result.ours_ground = ours;
    result.magic_total = magic;
    result.window.total = window;
    result.window.coupling = {{"VGND", 1.5}, {"A1", 0.25}};
    result.supplies = {"VGND"};
    return result;
}

}  // namespace

TEST(UnequalDensity, ErrorSignFollowsTheOrder) {
    EXPECT_NEAR(bench::window_error_pct(sample(4.4, 4.0, 4.0)), 10.0, 1e-9);
    EXPECT_NEAR(bench::window_error_pct(sample(4.0, 4.4, 4.0)), -100.0 * 0.4 / 4.4, 1e-9);
    EXPECT_NEAR(bench::magic_error_pct(sample(4.0, 3.0, 5.0)), -20.0, 1e-9);
    EXPECT_NEAR(bench::magic_error_pct(sample(5.0, 3.0, 4.0)), 25.0, 1e-9);
}

TEST(UnequalDensity, JustPastTheSpecificationsTenPercent) {
    EXPECT_GT(std::abs(bench::window_error_pct(sample(4.4004, 4.0, 4.0))), 10.0);
    EXPECT_LT(std::abs(bench::window_error_pct(sample(3.6004, 4.0, 4.0))), 10.0);
    EXPECT_GT(std::abs(bench::window_error_pct(sample(3.5996, 4.0, 4.0))), 10.0);
}

TEST(UnequalDensity, MissingOrGarbledTotalsFail) {
    double nan = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(bench::window_error_pct(sample(4.0, 0.0, 4.0)), std::runtime_error);
    EXPECT_THROW(bench::window_error_pct(sample(4.0, -1.0, 4.0)), std::runtime_error);
    EXPECT_THROW(bench::window_error_pct(sample(4.0, nan, 4.0)), std::runtime_error);
    EXPECT_THROW(bench::window_error_pct(sample(0.0, 4.0, 4.0)), std::runtime_error);
    EXPECT_THROW(bench::magic_error_pct(sample(4.0, 4.0, 0.0)), std::runtime_error);
}

TEST(UnequalDensity, SupplyCouplingCountsAsGround) {
    EXPECT_NEAR(bench::window_signal_coupling(sample(4.0, 4.0, 4.0)), 0.25, 1e-12);
    std::string text = bench::unequal_density_report(sample(4.4, 4.0, 3.5), "xtalk unequal-density", "abc");
    EXPECT_NE(text.find("| 3D window | 4.0000 | 3.7500 | 0.2500 | +10.00% |"), std::string::npos) << text;
    EXPECT_NE(text.find("| Magic | 3.5000 | | | +25.71% |"), std::string::npos) << text;
}

TEST(UnequalDensity, ReportFailsOnAnUnsolvedWindow) {
    EXPECT_THROW(bench::unequal_density_report(sample(4.0, 0.0, 3.5), "xtalk unequal-density", "abc"),
                 std::runtime_error);
}
