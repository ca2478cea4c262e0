#include <gtest/gtest.h>

#include <cmath>
#include <limits>

#include "bench/delay_fit.h"

using namespace xtalk;
using bench::FitPoint;
using crosstalk::DelayTable;

namespace {

constexpr double kNaN = std::numeric_limits<double>::quiet_NaN();

// one slew, alignments 0 to 0.4 ns, no delay equal to another
DelayTable table_of(const std::vector<double>& delays) {
    DelayTable table;
    table.slews = {0.06};
    table.alignments = {0.0, 0.1, 0.2, 0.3, 0.4};
    table.delay = {delays};
    return table;
}

FitPoint point(double predicted, double run) {
    FitPoint fit;
    fit.net = "case/V";
    fit.predicted = predicted;
    fit.run = run;
    return fit;
}

}  // namespace

TEST(DelayFit, UnseenPointsInTheSteepestIntervals) {
    // changes 0.5, 2.5, 0.2 and 2.2: the second and the last interval win
    auto picked = bench::unseen_alignments(table_of({1.0, 1.5, 4.0, 4.2, 2.0}), 0.06);
    ASSERT_EQ(picked.size(), 2u);
    EXPECT_NEAR(picked[0], 0.1 + 0.1 / 3.0, 1e-12);
    EXPECT_NEAR(picked[1], 0.3 + 0.1 / 3.0, 1e-12);

    // the same delays in the other order pick the mirrored intervals
    picked = bench::unseen_alignments(table_of({2.0, 4.2, 4.0, 1.5, 1.0}), 0.06);
    EXPECT_NEAR(picked[0], 0.2 + 0.1 / 3.0, 1e-12);
    EXPECT_NEAR(picked[1], 0.0 + 0.1 / 3.0, 1e-12);
}

TEST(DelayFit, UnseenPointsNeverSpanABreak) {
    DelayTable table = table_of({1.0, 1.5, 4.0, 4.2, 2.0});
    table.breaks = {{0.15}};
    auto picked = bench::unseen_alignments(table, 0.06);
    EXPECT_NEAR(picked[0], 0.3 + 0.1 / 3.0, 1e-12);
    EXPECT_NEAR(picked[1], 0.0 + 0.1 / 3.0, 1e-12);

    // refined points count as samples, so an unseen point never lands on one
    table.refined = {{{0.35, 3.9}}};
    picked = bench::unseen_alignments(table, 0.06);
    EXPECT_NEAR(picked[0], 0.35 + 0.05 / 3.0, 1e-12);
}

TEST(DelayFit, UnseenPointsNeedTwoIntervals) {
    DelayTable two;
    two.slews = {0.06};
    two.alignments = {0.0, 0.1};
    two.delay = {{1.0, 2.0}};
    EXPECT_THROW(bench::unseen_alignments(two, 0.06), std::invalid_argument);
    DelayTable table = table_of({1.0, 1.5, 4.0, 4.2, 2.0});
    table.breaks = {{0.05, 0.15, 0.25}};
    EXPECT_THROW(bench::unseen_alignments(table, 0.06), std::invalid_argument);
    EXPECT_THROW(bench::unseen_alignments(table_of({1.0, 1.5, 4.0, 4.2, 2.0}), 0.1), std::invalid_argument);
    EXPECT_THROW(bench::unseen_alignments(table_of({1.0, 1.5, kNaN, 4.2, 2.0}), 0.06), std::invalid_argument);
}

TEST(DelayFit, WorstProbesOnBothSidesAndAtTheEdges) {
    DelayTable table = table_of({3.0, 1.0, 2.0, 5.0, 4.0});
    auto least = bench::worst_probes(table, 0.06, false);
    ASSERT_EQ(least.size(), 3u);
    EXPECT_DOUBLE_EQ(least[0], 0.1);
    EXPECT_NEAR(least[1], 0.1 - 0.1 / 3.0, 1e-12);
    EXPECT_NEAR(least[2], 0.1 + 0.1 / 3.0, 1e-12);
    auto greatest = bench::worst_probes(table, 0.06, true);
    EXPECT_DOUBLE_EQ(greatest[0], 0.3);

    // a worst point on the first alignment has a right neighbour alone
    auto first = bench::worst_probes(table_of({0.5, 1.0, 2.0, 5.0, 6.0}), 0.06, false);
    ASSERT_EQ(first.size(), 2u);
    EXPECT_NEAR(first[1], 0.1 / 3.0, 1e-12);
    auto last = bench::worst_probes(table_of({0.5, 1.0, 2.0, 5.0, 6.0}), 0.06, true);
    ASSERT_EQ(last.size(), 2u);
    EXPECT_NEAR(last[1], 0.4 - 0.1 / 3.0, 1e-12);

    // no probe across a break
    table.breaks = {{0.35}};
    auto split = bench::worst_probes(table, 0.06, true);
    ASSERT_EQ(split.size(), 2u);
    EXPECT_NEAR(split[1], 0.3 - 0.1 / 3.0, 1e-12);
}

TEST(DelayFit, BoundIsFivePercentOrTwoPicoseconds) {
    EXPECT_NEAR(point(0.0, 40e-12).bound(), 2e-12, 1e-24);
    EXPECT_NEAR(point(0.0, 30e-12).bound(), 2e-12, 1e-24);
    EXPECT_NEAR(point(0.0, 400e-12).bound(), 20e-12, 1e-24);
    EXPECT_NEAR(point(0.0, -30e-12).bound(), 2e-12, 1e-24);
    // just inside and just past each limit, in both senses
    EXPECT_LT(point(419.9e-12, 400e-12).ratio(), 1.0);
    EXPECT_GT(point(420.1e-12, 400e-12).ratio(), 1.0);
    EXPECT_GT(point(379.9e-12, 400e-12).ratio(), 1.0);
    EXPECT_LT(point(31.99e-12, 30e-12).ratio(), 1.0);
    EXPECT_GT(point(32.01e-12, 30e-12).ratio(), 1.0);
    EXPECT_GT(point(27.99e-12, 30e-12).ratio(), 1.0);
}

TEST(DelayFit, WorstPointInBothOrders) {
    std::vector<FitPoint> points = {point(105e-12, 100e-12), point(33e-12, 30e-12), point(200e-12, 200e-12)};
    EXPECT_NEAR(bench::worst_point(points).ratio(), 1.5, 1e-9);
    std::reverse(points.begin(), points.end());
    EXPECT_NEAR(bench::worst_point(points).ratio(), 1.5, 1e-9);
    EXPECT_THROW(bench::worst_point({}), std::runtime_error);
    EXPECT_THROW(bench::worst_point({point(kNaN, 100e-12)}), std::runtime_error);
}

TEST(DelayFit, StatedSlewIsReadOnce) {
    views::SdfRead sdf;
    sdf.header.design = "case";
    sdf.header.notes = {"aggressor slew 60 ps, the fastest swept", "corner tt_025C_1v80"};
    EXPECT_NEAR(bench::stated_slew(sdf), 60e-12, 1e-24);
    sdf.header.notes = {"corner tt_025C_1v80"};
    EXPECT_THROW(bench::stated_slew(sdf), std::runtime_error);
    sdf.header.notes = {"aggressor slew 60 ps", "aggressor slew 300 ps"};
    EXPECT_THROW(bench::stated_slew(sdf), std::runtime_error);
    sdf.header.notes = {"aggressor slew ps"};
    EXPECT_THROW(bench::stated_slew(sdf), std::runtime_error);
}
