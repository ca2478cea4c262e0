#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

#include "xtalk/delay_table.h"

using namespace xtalk::crosstalk;

namespace {

constexpr double kNaN = std::numeric_limits<double>::quiet_NaN();

// alignments 0 to 0.2 ns in steps of 0.02 ns
std::vector<double> grid() {
    std::vector<double> alignments;
    for (int index = 0; index <= 10; ++index) alignments.push_back(0.02 * index);
    return alignments;
}

std::vector<Sample> sampled(const std::function<double(double)>& delay_at) {
    std::vector<Sample> samples;
    for (double alignment : grid()) samples.push_back({alignment, delay_at(alignment)});
    return samples;
}

// The last crossing holds near +0.3 ns until the aggressor no longer pulls
// the victim back, then drops to about zero.
std::function<double(double)> cliff(double position, double left, double right) {
    return [=](double alignment) { return alignment < position ? left + 0.1 * alignment : right + 0.05 * alignment; };
}

bool sorted(const std::vector<Sample>& samples) {
    for (std::size_t index = 1; index < samples.size(); ++index)
        if (!(samples[index].alignment > samples[index - 1].alignment)) return false;
    return true;
}

// slews 0.05 and 0.15 ns, alignments 0, 0.1 and 0.2 ns, no corner equal to another
DelayTable plain_table() {
    DelayTable table;
    table.slews = {0.05, 0.15};
    table.alignments = {0.0, 0.1, 0.2};
    table.delay = {{1.0, 2.0, 4.0}, {3.0, 7.0, 5.0}};
    return table;
}

// one slew, break at 0.15 between samples 2 and 10
DelayTable table_with_break() {
    DelayTable table;
    table.slews = {0.1};
    table.alignments = {0.0, 0.1, 0.2, 0.3};
    table.delay = {{1.0, 2.0, 10.0, 11.0}};
    table.breaks = {{0.15}};
    return table;
}

// two slews, each with the break that find_breaks locates on its own cliff
DelayTable swept_table(int& calls) {
    DelayTable table;
    table.slews = {0.05, 0.15};
    table.alignments = grid();
    std::vector<std::function<double(double)>> cliffs{cliff(0.113, 0.30, -0.015), cliff(0.133, 0.32, -0.010)};
    for (const auto& delay_at : cliffs) {
        std::vector<Sample> samples = sampled(delay_at);
        std::vector<double> row;
        for (const Sample& sample : samples) row.push_back(sample.delay);
        table.delay.push_back(row);

        auto counted = [&](double alignment) {
            ++calls;
            return delay_at(alignment);
        };
        table.breaks.push_back(find_breaks(samples, 0.025, 6, counted));

        std::vector<Sample> refined;
        for (const Sample& sample : samples)
            if (std::abs(std::round(sample.alignment / 0.02) * 0.02 - sample.alignment) > 1e-12)
                refined.push_back(sample);
        table.refined.push_back(refined);
    }
    return table;
}

}  // namespace

// break search
TEST(FindBreaks, LocatesAStepWithinTheBisectionResolution) {
    std::function<double(double)> delay_at = cliff(0.113, 0.30, -0.015);
    std::vector<Sample> samples = sampled(delay_at);
    int calls = 0;
    std::vector<double> breaks = find_breaks(samples, 0.025, 5, [&](double alignment) {
        ++calls;
        return delay_at(alignment);
    });

    ASSERT_EQ(breaks.size(), 1u);
    double bracket = 0.02 / 32;
    EXPECT_LE(std::abs(breaks[0] - 0.113), bracket / 2 + 1e-15);
    EXPECT_EQ(calls, 5);
    EXPECT_EQ(samples.size(), 11u + 5u);
    EXPECT_TRUE(sorted(samples));

    // the samples on either side of the break were both evaluated, one bracket apart
    std::size_t right = 0;
    while (samples[right].alignment < breaks[0]) ++right;
    EXPECT_NEAR(samples[right].alignment - samples[right - 1].alignment, bracket, 1e-15);
    EXPECT_LT(samples[right - 1].alignment, 0.113);
    EXPECT_GE(samples[right].alignment, 0.113);
    EXPECT_DOUBLE_EQ(samples[right - 1].delay, delay_at(samples[right - 1].alignment));
    EXPECT_DOUBLE_EQ(samples[right].delay, delay_at(samples[right].alignment));
}

TEST(FindBreaks, MoreStepsNarrowTheBreak) {
    std::function<double(double)> delay_at = cliff(0.113, 0.30, -0.015);
    for (int steps : {1, 4, 10}) {
        std::vector<Sample> samples = sampled(delay_at);
        std::vector<double> breaks = find_breaks(samples, 0.025, steps, delay_at);
        ASSERT_EQ(breaks.size(), 1u);
        EXPECT_LE(std::abs(breaks[0] - 0.113), 0.02 / std::pow(2.0, steps) / 2 + 1e-15) << steps << " steps";
    }
}

TEST(FindBreaks, RisingStepIsFoundToo) {
    std::function<double(double)> delay_at = cliff(0.071, -0.015, 0.30);
    std::vector<Sample> samples = sampled(delay_at);
    std::vector<double> breaks = find_breaks(samples, 0.025, 8, delay_at);
    ASSERT_EQ(breaks.size(), 1u);
    EXPECT_LE(std::abs(breaks[0] - 0.071), 0.02 / 256 / 2 + 1e-15);
}

TEST(FindBreaks, NoStepsLeavesTheGridInterval) {
    std::vector<Sample> samples = sampled(cliff(0.113, 0.30, -0.015));
    std::vector<double> breaks = find_breaks(samples, 0.025, 0, [](double) -> double { throw std::logic_error("called"); });
    ASSERT_EQ(breaks.size(), 1u);
    EXPECT_NEAR(breaks[0], 0.11, 1e-15);
    EXPECT_EQ(samples.size(), 11u);
}

TEST(FindBreaks, JumpAtOrUnderTheThresholdIsNoBreak) {
    // without slope the step between neighbours is exactly its height
    auto step = [](double height) {
        return [=](double alignment) { return alignment < 0.113 ? height : 0.0; };
    };
    int calls = 0;
    auto counted = [&](double height) {
        return [&calls, delay_at = step(height)](double alignment) {
            ++calls;
            return delay_at(alignment);
        };
    };

    std::vector<Sample> under = sampled(step(0.02));
    EXPECT_TRUE(find_breaks(under, 0.025, 6, counted(0.02)).empty());
    std::vector<Sample> equal = sampled(step(0.025));
    EXPECT_TRUE(find_breaks(equal, 0.025, 6, counted(0.025)).empty());
    EXPECT_EQ(calls, 0);
    EXPECT_EQ(under.size(), 11u);

    std::vector<Sample> past = sampled(step(0.0251));
    EXPECT_EQ(find_breaks(past, 0.025, 6, counted(0.0251)).size(), 1u);
    EXPECT_EQ(calls, 6);
}

TEST(FindBreaks, SteepButContinuousIsNoBreak) {
    // 40 ps over 10 ps of alignment: the grid pair differs by 40 ps and each of its halves by 20 ps
    auto steep = [](double alignment) {
        if (alignment < 0.105) return 0.2;
        if (alignment > 0.115) return 0.16;
        return 0.2 - 4.0 * (alignment - 0.105);
    };
    std::vector<Sample> samples = sampled(steep);
    EXPECT_TRUE(find_breaks(samples, 0.025, 6, steep).empty());
    // the first halving splits the change evenly, so the search stops there
    EXPECT_EQ(samples.size(), 11u + 1u);
    EXPECT_TRUE(sorted(samples));
}

TEST(FindBreaks, TwoBreaks) {
    auto two_cliffs = [](double alignment) {
        if (alignment < 0.05) return 0.1;
        if (alignment < 0.151) return 0.4;
        return 0.05;
    };
    std::vector<Sample> samples = sampled(two_cliffs);
    std::vector<double> breaks = find_breaks(samples, 0.025, 7, two_cliffs);
    ASSERT_EQ(breaks.size(), 2u);
    double half_bracket = 0.02 / 128 / 2 + 1e-15;
    EXPECT_LE(std::abs(breaks[0] - 0.05), half_bracket);
    EXPECT_LE(std::abs(breaks[1] - 0.151), half_bracket);
    EXPECT_EQ(samples.size(), 11u + 14u);
    EXPECT_TRUE(sorted(samples));
}

TEST(FindBreaks, GarbledInputFails) {
    auto flat = [](double) { return 0.1; };
    std::vector<Sample> one{{0.0, 0.1}};
    EXPECT_THROW(find_breaks(one, 0.025, 6, flat), std::invalid_argument);
    std::vector<Sample> unordered{{0.0, 0.1}, {0.04, 0.1}, {0.02, 0.1}};
    EXPECT_THROW(find_breaks(unordered, 0.025, 6, flat), std::invalid_argument);
    std::vector<Sample> repeated{{0.0, 0.1}, {0.02, 0.1}, {0.02, 0.1}};
    EXPECT_THROW(find_breaks(repeated, 0.025, 6, flat), std::invalid_argument);
    std::vector<Sample> not_a_number{{0.0, 0.1}, {0.02, kNaN}};
    EXPECT_THROW(find_breaks(not_a_number, 0.025, 6, flat), std::invalid_argument);

    std::vector<Sample> good = sampled(cliff(0.113, 0.30, -0.015));
    EXPECT_THROW(find_breaks(good, 0.0, 6, flat), std::invalid_argument);
    EXPECT_THROW(find_breaks(good, -0.025, 6, flat), std::invalid_argument);
    EXPECT_THROW(find_breaks(good, kNaN, 6, flat), std::invalid_argument);
    EXPECT_THROW(find_breaks(good, 0.025, -1, flat), std::invalid_argument);
    EXPECT_THROW(find_breaks(good, 0.025, 6, std::function<double(double)>{}), std::invalid_argument);
    EXPECT_THROW(find_breaks(good, 0.025, 6, [](double) { return kNaN; }), std::invalid_argument);
    EXPECT_EQ(good.size(), 11u);
}

TEST(FindBreaks, StepsPastTheDoubleResolutionFail) {
    std::vector<Sample> samples = sampled(cliff(0.113, 0.30, -0.015));
    EXPECT_THROW(find_breaks(samples, 0.025, 80, cliff(0.113, 0.30, -0.015)), std::invalid_argument);
    EXPECT_EQ(samples.size(), 11u);
}

// interpolation
TEST(Interpolate, CornersAreTheSamples) {
    DelayTable table = plain_table();
    EXPECT_DOUBLE_EQ(interpolate(table, 0.05, 0.0), 1.0);
    EXPECT_DOUBLE_EQ(interpolate(table, 0.05, 0.2), 4.0);
    EXPECT_DOUBLE_EQ(interpolate(table, 0.15, 0.0), 3.0);
    EXPECT_DOUBLE_EQ(interpolate(table, 0.15, 0.2), 5.0);
}

TEST(Interpolate, OffTheGridAtEachSlew) {
    DelayTable table = plain_table();
    EXPECT_NEAR(interpolate(table, 0.05, 0.05), 1.5, 1e-12);
    EXPECT_NEAR(interpolate(table, 0.15, 0.05), 5.0, 1e-12);
    EXPECT_NEAR(interpolate(table, 0.05, 0.125), 2.5, 1e-12);
}

TEST(Interpolate, LastInterval) {
    DelayTable table = plain_table();
    EXPECT_NEAR(interpolate(table, 0.05, 0.15), 3.0, 1e-12);
    EXPECT_NEAR(interpolate(table, 0.15, 0.175), 5.5, 1e-12);
}

TEST(Interpolate, NeverBetweenSlews) {
    DelayTable table = plain_table();
    EXPECT_THROW(interpolate(table, 0.1, 0.05), std::invalid_argument);
    EXPECT_THROW(interpolate(table, 0.05 + 1e-12, 0.05), std::invalid_argument);
    EXPECT_THROW(interpolate(table, 0.15 - 1e-12, 0.0), std::invalid_argument);
}

TEST(Interpolate, OutsideTheTableFails) {
    DelayTable table = plain_table();
    EXPECT_THROW(interpolate(table, 0.05 - 1e-9, 0.1), std::invalid_argument);
    EXPECT_THROW(interpolate(table, 0.15 + 1e-9, 0.1), std::invalid_argument);
    EXPECT_THROW(interpolate(table, 0.05, -1e-9), std::invalid_argument);
    EXPECT_THROW(interpolate(table, 0.15, 0.2 + 1e-9), std::invalid_argument);
    EXPECT_THROW(interpolate(table, kNaN, 0.1), std::invalid_argument);
    EXPECT_THROW(interpolate(table, 0.05, kNaN), std::invalid_argument);
}

TEST(Interpolate, NeverAcrossABreak) {
    DelayTable table = table_with_break();
    EXPECT_NEAR(interpolate(table, 0.1, 0.05), 1.5, 1e-12);
    EXPECT_DOUBLE_EQ(interpolate(table, 0.1, 0.14), 2.0);
    EXPECT_DOUBLE_EQ(interpolate(table, 0.1, 0.15 - 1e-9), 2.0);
    EXPECT_DOUBLE_EQ(interpolate(table, 0.1, 0.15), 10.0);
    EXPECT_DOUBLE_EQ(interpolate(table, 0.1, 0.16), 10.0);
    EXPECT_NEAR(interpolate(table, 0.1, 0.25), 10.5, 1e-12);
}

TEST(Interpolate, SweptBreaksAtEachSlew) {
    int calls = 0;
    DelayTable table = swept_table(calls);
    EXPECT_EQ(calls, 12);
    ASSERT_EQ(table.breaks[0].size(), 1u);
    ASSERT_EQ(table.breaks[1].size(), 1u);

    // just left of each break takes the left value, extrapolated flat from the last evaluated point
    double left_edge = table.breaks[0][0] - 0.02 / 64 / 2;
    EXPECT_NEAR(interpolate(table, 0.05, table.breaks[0][0] - 1e-9), 0.30 + 0.1 * left_edge, 1e-12);
    EXPECT_NEAR(interpolate(table, 0.05, table.breaks[0][0] + 1e-9), -0.015 + 0.05 * (left_edge + 0.02 / 64), 1e-12);

    // 0.126 lies right of the break at the fast slew and left of it at the slow one
    EXPECT_NEAR(interpolate(table, 0.05, 0.126), -0.015 + 0.05 * 0.126, 1e-12);
    EXPECT_NEAR(interpolate(table, 0.15, 0.126), 0.32 + 0.1 * 0.126, 1e-12);
    EXPECT_NEAR(interpolate(table, 0.15, 0.17), -0.010 + 0.05 * 0.17, 1e-12);
    EXPECT_THROW(interpolate(table, 0.1, 0.12), std::invalid_argument);
}

TEST(Interpolate, UnequalBreakCountsAtEachSlew) {
    DelayTable table = plain_table();
    table.breaks = {{0.15}, {}};
    EXPECT_NEAR(interpolate(table, 0.05, 0.12), 2.0, 1e-12);
    EXPECT_NEAR(interpolate(table, 0.05, 0.16), 4.0, 1e-12);
    EXPECT_NEAR(interpolate(table, 0.15, 0.15), 6.0, 1e-12);
    EXPECT_THROW(interpolate(table, 0.1, 0.1), std::invalid_argument);
}

TEST(Interpolate, DriverRowsMustMatch) {
    DelayTable table = plain_table();
    table.driver = {{0.5, 0.6, 0.7}, {0.8, 0.9, 1.0}};
    EXPECT_NO_THROW(interpolate(table, 0.05, 0.1));
    EXPECT_DOUBLE_EQ(worst_sample(table, 0.15, true).driver, 0.9);
    EXPECT_DOUBLE_EQ(worst_sample(table, 0.05, false).driver, 0.5);
    DelayTable short_driver = table;
    short_driver.driver[1].pop_back();
    EXPECT_THROW(interpolate(short_driver, 0.05, 0.1), std::invalid_argument);
    DelayTable missing_driver = table;
    missing_driver.driver.pop_back();
    EXPECT_THROW(interpolate(missing_driver, 0.05, 0.1), std::invalid_argument);
    DelayTable not_a_number = table;
    not_a_number.driver[0][1] = kNaN;
    EXPECT_THROW(worst(not_a_number, 0.05, true), std::invalid_argument);
}

TEST(Interpolate, GarbledTableFails) {
    DelayTable short_row = plain_table();
    short_row.delay[1].pop_back();
    EXPECT_THROW(interpolate(short_row, 0.1, 0.1), std::invalid_argument);

    DelayTable missing_row = plain_table();
    missing_row.delay.pop_back();
    EXPECT_THROW(interpolate(missing_row, 0.05, 0.1), std::invalid_argument);

    DelayTable not_a_number = plain_table();
    not_a_number.delay[0][2] = kNaN;
    EXPECT_THROW(interpolate(not_a_number, 0.05, 0.0), std::invalid_argument);

    DelayTable slews_reversed = plain_table();
    slews_reversed.slews = {0.15, 0.05};
    EXPECT_THROW(interpolate(slews_reversed, 0.1, 0.1), std::invalid_argument);

    DelayTable break_on_sample = table_with_break();
    break_on_sample.breaks = {{0.2}};
    EXPECT_THROW(interpolate(break_on_sample, 0.1, 0.1), std::invalid_argument);

    DelayTable break_outside = table_with_break();
    break_outside.breaks = {{-0.05}};
    EXPECT_THROW(interpolate(break_outside, 0.1, 0.1), std::invalid_argument);

    DelayTable two_breaks_in_one_gap = table_with_break();
    two_breaks_in_one_gap.breaks = {{0.12, 0.17}};
    EXPECT_THROW(interpolate(two_breaks_in_one_gap, 0.1, 0.1), std::invalid_argument);

    DelayTable break_count = table_with_break();
    break_count.breaks = {{0.15}, {0.15}};
    EXPECT_THROW(interpolate(break_count, 0.1, 0.1), std::invalid_argument);

    DelayTable refined_outside = table_with_break();
    refined_outside.refined = {{{0.35, 12.0}}};
    EXPECT_THROW(interpolate(refined_outside, 0.1, 0.1), std::invalid_argument);

    DelayTable refined_on_grid = table_with_break();
    refined_on_grid.refined = {{{0.1, 2.0}}};
    EXPECT_THROW(interpolate(refined_on_grid, 0.1, 0.1), std::invalid_argument);

    EXPECT_THROW(interpolate(DelayTable{}, 0.1, 0.1), std::invalid_argument);
}

// worst alignment
TEST(Worst, GreatestAndLeastInBothOrders) {
    DelayTable table;
    table.slews = {0.05, 0.15};
    table.alignments = {0.0, 0.1, 0.2};
    table.delay = {{0.2, 0.5, 0.3}, {0.4, 0.1, 0.6}};
    EXPECT_DOUBLE_EQ(worst(table, 0.05, true), 0.5);
    EXPECT_DOUBLE_EQ(worst(table, 0.05, false), 0.2);
    EXPECT_DOUBLE_EQ(worst(table, 0.15, true), 0.6);
    EXPECT_DOUBLE_EQ(worst(table, 0.15, false), 0.1);

    table.delay = {{0.3, 0.5, 0.2}, {0.6, 0.1, 0.4}};
    EXPECT_DOUBLE_EQ(worst(table, 0.05, true), 0.5);
    EXPECT_DOUBLE_EQ(worst(table, 0.05, false), 0.2);
    EXPECT_DOUBLE_EQ(worst(table, 0.15, true), 0.6);
    EXPECT_DOUBLE_EQ(worst(table, 0.15, false), 0.1);
    EXPECT_DOUBLE_EQ(worst_sample(table, 0.05, false).alignment, 0.2);
    EXPECT_DOUBLE_EQ(worst_sample(table, 0.15, true).alignment, 0.0);
}

TEST(Worst, RefinedPointsCount) {
    DelayTable table = table_with_break();
    table.refined = {{{0.14, 2.4}, {0.16, 0.9}}};
    EXPECT_DOUBLE_EQ(worst(table, 0.1, true), 11.0);
    EXPECT_DOUBLE_EQ(worst(table, 0.1, false), 0.9);
    EXPECT_DOUBLE_EQ(worst_sample(table, 0.1, false).alignment, 0.16);
}

TEST(Worst, TieGoesToTheLowestAlignment) {
    DelayTable table = plain_table();
    table.delay = {{4.0, 2.0, 4.0}, {3.0, 3.0, 5.0}};
    EXPECT_DOUBLE_EQ(worst_sample(table, 0.05, true).alignment, 0.0);
    EXPECT_DOUBLE_EQ(worst_sample(table, 0.15, false).alignment, 0.0);
}

TEST(Worst, SlewOffTheTableFails) {
    DelayTable table = plain_table();
    EXPECT_THROW(worst(table, 0.1, true), std::invalid_argument);
    EXPECT_THROW(worst(table, 0.05 + 1e-12, true), std::invalid_argument);
    EXPECT_THROW(worst(table, kNaN, false), std::invalid_argument);
    DelayTable garbled = plain_table();
    garbled.delay[0][1] = kNaN;
    EXPECT_THROW(worst(garbled, 0.05, true), std::invalid_argument);
}

TEST(RefineWorst, FindsASmoothMinimumBetweenSamples) {
    auto parabola = [](double x) { return (x - 130.0) * (x - 130.0) / 100.0 + 50.0; };
    std::vector<Sample> samples;
    for (double x : {0.0, 100.0, 200.0, 300.0}) samples.push_back({x, parabola(x)});
    int calls = 0;
    Sample best = refine_worst(samples, {}, false, 4, [&](double x) {
        ++calls;
        return parabola(x);
    });
    EXPECT_NEAR(best.alignment, 131.25, 1e-9);
    EXPECT_NEAR(best.delay, parabola(131.25), 1e-12);
    EXPECT_LE(calls, 8);
    EXPECT_EQ(samples.size(), 4u + static_cast<std::size_t>(calls));
    for (std::size_t k = 1; k < samples.size(); ++k) EXPECT_LT(samples[k - 1].alignment, samples[k].alignment);
}

TEST(RefineWorst, GreatestAndLeastInBothOrders) {
    auto tent = [](double x) { return 100.0 - std::abs(x - 60.0); };
    for (bool reversed : {false, true}) {
        std::vector<Sample> samples = {{0.0, tent(0.0)}, {50.0, tent(50.0)}, {100.0, tent(100.0)}};
        if (reversed) std::reverse(samples.begin(), samples.end());
        std::sort(samples.begin(), samples.end(), [](const Sample& a, const Sample& b) { return a.alignment < b.alignment; });
        Sample high = refine_worst(samples, {}, true, 3, tent);
        EXPECT_NEAR(high.alignment, 62.5, 1e-9);
        std::vector<Sample> low_samples = {{0.0, tent(0.0)}, {50.0, tent(50.0)}, {100.0, tent(100.0)}};
        Sample low = refine_worst(low_samples, {}, false, 3, tent);
        EXPECT_DOUBLE_EQ(low.alignment, 0.0);
    }
}

TEST(RefineWorst, NeverCrossesABreak) {
    // rising to a cliff at 112.5, then flat and low
    auto cliff = [](double x) { return x < 112.5 ? 400.0 + x : 390.0; };
    std::vector<Sample> samples;
    for (double x : {-100.0, 0.0, 100.0, 110.0, 115.0, 200.0}) samples.push_back({x, cliff(x)});
    std::vector<double> seen;
    Sample best = refine_worst(samples, {112.5}, true, 4, [&](double x) {
        seen.push_back(x);
        return cliff(x);
    });
    EXPECT_DOUBLE_EQ(best.alignment, 110.0);
    for (double x : seen) EXPECT_LT(x, 112.5);
}

TEST(RefineWorst, NoStepsKeepsTheSampleAndGarbledInputFails) {
    std::vector<Sample> samples = {{0.0, 3.0}, {1.0, 5.0}, {2.0, 4.0}};
    Sample best = refine_worst(samples, {}, true, 0, [](double) -> double { throw std::logic_error("no run expected"); });
    EXPECT_DOUBLE_EQ(best.alignment, 1.0);
    EXPECT_THROW(refine_worst(samples, {}, true, -1, [](double) { return 0.0; }), std::invalid_argument);
    std::vector<Sample> none;
    EXPECT_THROW(refine_worst(none, {}, true, 2, [](double) { return 0.0; }), std::invalid_argument);
    EXPECT_THROW(refine_worst(samples, {}, true, 2, [](double) { return std::nan(""); }), std::invalid_argument);
}

TEST(FindBreaks, SecondJumpInTheHalfLeftBehind) {
    // two drops inside one grid interval, 80 then 36 ps apart from 0.100 to 0.104 ns
    auto staircase = [](double alignment) {
        if (alignment < 0.1) return 0.45;
        if (alignment < 0.104) return 0.40;
        return 0.3647;
    };
    std::vector<Sample> samples = sampled(staircase);
    std::vector<double> breaks = find_breaks(samples, 0.025, 5, staircase);
    ASSERT_EQ(breaks.size(), 2u);
    EXPECT_NEAR(breaks[0], 0.1, 0.02 / 32);
    EXPECT_NEAR(breaks[1], 0.104, 0.02 / 32);
    // no neighbouring pair is left apart by more than the jump without a break between
    for (std::size_t k = 0; k + 1 < samples.size(); ++k)
        if (std::abs(samples[k + 1].delay - samples[k].delay) > 0.025)
            EXPECT_TRUE(std::any_of(breaks.begin(), breaks.end(), [&](double b) {
                return b > samples[k].alignment && b < samples[k + 1].alignment;
            }));
}

TEST(RefineCurve, StraightLineTakesNoRun) {
    auto line = [](double alignment) { return 0.3 + 0.5 * alignment; };
    std::vector<Sample> samples = sampled(line);
    int calls = 0;
    int runs = refine_curve(samples, {}, 4, [](double) { return 1e-4; }, [&](double x) {
        ++calls;
        return line(x);
    });
    EXPECT_EQ(runs, 0);
    EXPECT_EQ(calls, 0);
    EXPECT_EQ(samples.size(), 11u);
}

TEST(RefineCurve, BendIsSampledAndTheFitTightens) {
    // a knee at 0.09 ns: flat, then falling 4 ps per ps
    auto knee = [](double alignment) { return alignment < 0.09 ? 0.45 : 0.45 - 4.0 * (alignment - 0.09); };
    std::vector<Sample> samples = sampled(knee);
    int runs = refine_curve(samples, {}, 4, [](double) { return 0.002; }, knee);
    EXPECT_GT(runs, 0);
    EXPECT_LE(runs, 4 * 10);
    EXPECT_TRUE(sorted(samples));
    DelayTable table;
    table.slews = {0.06};
    table.alignments = grid();
    table.delay = {std::vector<double>{}};
    for (double alignment : grid()) table.delay[0].push_back(knee(alignment));
    std::vector<Sample> refined;
    for (const Sample& sample : samples)
        if (std::abs(std::round(sample.alignment / 0.02) * 0.02 - sample.alignment) > 1e-12) refined.push_back(sample);
    table.refined = {refined};
    // off the grid in the last refined interval before the knee and after it
    EXPECT_NEAR(interpolate(table, 0.06, 0.0893), knee(0.0893), 0.003);
    EXPECT_NEAR(interpolate(table, 0.06, 0.0951), knee(0.0951), 0.003);
}

TEST(RefineCurve, NeverAcrossABreakAndBoundedByPasses) {
    auto cliffs = cliff(0.113, 0.30, -0.015);
    std::vector<Sample> samples = sampled(cliffs);
    std::vector<double> seen;
    int runs = refine_curve(samples, {0.113}, 2, [](double) { return 1e-6; }, [&](double x) {
        seen.push_back(x);
        return cliffs(x);
    });
    for (double x : seen) EXPECT_FALSE(x > 0.10 && x < 0.12) << x;
    EXPECT_EQ(runs, static_cast<int>(seen.size()));

    // a parabola wants more than two passes; the count stops it
    auto bowl = [](double x) { return 10.0 * (x - 0.1) * (x - 0.1); };
    std::vector<Sample> curved = sampled(bowl);
    int curved_runs = refine_curve(curved, {}, 2, [](double) { return 1e-9; }, bowl);
    EXPECT_EQ(curved_runs, 10 + 20);
}

TEST(RefineCurve, GarbledInputFails) {
    auto flat = [](double) { return 0.1; };
    std::vector<Sample> one{{0.0, 0.1}};
    EXPECT_THROW(refine_curve(one, {}, 2, [](double) { return 1e-3; }, flat), std::invalid_argument);
    std::vector<Sample> good = sampled(cliff(0.113, 0.30, -0.015));
    EXPECT_THROW(refine_curve(good, {}, -1, [](double) { return 1e-3; }, flat), std::invalid_argument);
    EXPECT_THROW(refine_curve(good, {}, 2, [](double) { return 0.0; }, flat), std::invalid_argument);
    EXPECT_THROW(refine_curve(good, {}, 2, [](double) { return 1e-9; }, [](double) { return kNaN; }),
                 std::invalid_argument);
    std::vector<Sample> unordered{{0.0, 0.1}, {0.04, 0.2}, {0.02, 0.1}};
    EXPECT_THROW(refine_curve(unordered, {}, 2, [](double) { return 1e-3; }, flat), std::invalid_argument);
}

TEST(RefineSteep, PairJustPastTheToleranceIsHalvedInEitherDirection) {
    // 5% of the lesser delay: 0.020 for a pair between 0.40 and 0.42
    auto five_percent = [](double delay) { return 0.05 * delay; };
    for (bool rising : {true, false}) {
        const double low = 0.40;
        for (const auto& [high, expected] : std::vector<std::pair<double, int>>{{0.4199, 0}, {0.4201, 1}}) {
            std::vector<Sample> samples = rising ? std::vector<Sample>{{0.0, low}, {0.02, high}}
                                                 : std::vector<Sample>{{0.0, high}, {0.02, low}};
            auto line = [&](double x) { return samples[0].delay + (samples[1].delay - samples[0].delay) * x / 0.02; };
            EXPECT_EQ(refine_steep(samples, {}, 4, five_percent, line), expected) << rising << " " << high;
        }
    }
}

TEST(RefineSteep, KinkIsFoundAndTheFitTightens) {
    // falling 2 ps per ps until the aggressor stops moving the victim at 0.105 ns, flat after
    auto kink = [](double alignment) { return alignment < 0.105 ? 0.45 - 2.0 * (alignment - 0.08) : 0.40; };
    std::vector<Sample> samples = sampled(kink);
    const double tolerance = 0.004;
    int runs = refine_steep(samples, {}, 4, [&](double) { return tolerance; }, kink);
    EXPECT_GT(runs, 0);
    EXPECT_TRUE(sorted(samples));
    for (std::size_t index = 0; index + 1 < samples.size(); ++index)
        EXPECT_LE(std::abs(samples[index + 1].delay - samples[index].delay), tolerance) << samples[index].alignment;

    DelayTable table;
    table.slews = {0.06};
    table.alignments = grid();
    table.delay = {std::vector<double>{}};
    for (double alignment : grid()) table.delay[0].push_back(kink(alignment));
    std::vector<Sample> refined;
    for (const Sample& sample : samples)
        if (std::abs(std::round(sample.alignment / 0.02) * 0.02 - sample.alignment) > 1e-12) refined.push_back(sample);
    table.refined = {refined};
    // a third of the way into the grid interval that holds the kink, and in the last interval
    EXPECT_NEAR(interpolate(table, 0.06, 0.1067), kink(0.1067), tolerance);
    EXPECT_NEAR(interpolate(table, 0.06, 0.1033), kink(0.1033), tolerance);
    EXPECT_NEAR(interpolate(table, 0.06, 0.193), kink(0.193), tolerance);
}

TEST(RefineSteep, NeverAcrossABreakAndBoundedByPasses) {
    auto cliffs = cliff(0.113, 0.30, -0.015);
    std::vector<Sample> samples = sampled(cliffs);
    std::vector<double> seen;
    int runs = refine_steep(samples, {0.113}, 3, [](double) { return 1e-6; }, [&](double x) {
        seen.push_back(x);
        return cliffs(x);
    });
    for (double x : seen) EXPECT_FALSE(x > 0.10 && x < 0.12) << x;
    EXPECT_EQ(runs, static_cast<int>(seen.size()));

    // a steady slope wants more than two passes; the count stops it
    auto slope = [](double x) { return 0.3 + 0.5 * x; };
    std::vector<Sample> sloped = sampled(slope);
    EXPECT_EQ(refine_steep(sloped, {}, 2, [](double) { return 1e-9; }, slope), 10 + 20);
}

TEST(RefineSteep, GarbledInputFails) {
    auto flat = [](double) { return 0.1; };
    std::vector<Sample> one{{0.0, 0.1}};
    EXPECT_THROW(refine_steep(one, {}, 2, [](double) { return 1e-3; }, flat), std::invalid_argument);
    std::vector<Sample> good = sampled(cliff(0.113, 0.30, -0.015));
    EXPECT_THROW(refine_steep(good, {}, -1, [](double) { return 1e-3; }, flat), std::invalid_argument);
    EXPECT_THROW(refine_steep(good, {}, 2, [](double) { return 0.0; }, flat), std::invalid_argument);
    EXPECT_THROW(refine_steep(good, {}, 2, [](double) { return 1e-9; }, [](double) { return kNaN; }),
                 std::invalid_argument);
    std::vector<Sample> unordered{{0.0, 0.1}, {0.04, 0.2}, {0.02, 0.1}};
    EXPECT_THROW(refine_steep(unordered, {}, 2, [](double) { return 1e-3; }, flat), std::invalid_argument);
}

TEST(FindBreaks, SteepSlopeIsNoBreak) {
    // 100 ps of change spread evenly over 0.06 to 0.14 ns: halving splits it, so one step ends the search
    auto ramp = [](double alignment) {
        if (alignment < 0.06) return 0.40;
        if (alignment > 0.14) return 0.30;
        return 0.40 - 1.25 * (alignment - 0.06);
    };
    std::vector<Sample> samples = sampled(ramp);
    int calls = 0;
    std::vector<double> breaks = find_breaks(samples, 0.02, 5, [&](double x) {
        ++calls;
        return ramp(x);
    });
    EXPECT_TRUE(breaks.empty());
    EXPECT_LE(calls, 4);
    // a jump of the same size is still bisected to the end and found
    std::vector<Sample> cliffs = sampled(cliff(0.113, 0.30, -0.015));
    EXPECT_EQ(find_breaks(cliffs, 0.025, 6, cliff(0.113, 0.30, -0.015)).size(), 1u);
}
