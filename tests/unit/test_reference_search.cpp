#include <gtest/gtest.h>

#include <cmath>

#include "reference/search.h"

using xtalk::reference::Point;
using xtalk::reference::search_worst;

namespace {

std::function<Point(double)> curve(const std::function<double(double)>& delay) {
    return [delay](double x) { return Point{x, delay(x), 0.5 * delay(x)}; };
}

}  // namespace

TEST(ReferenceSearch, SmoothMinimumBetweenGridPoints) {
    auto bowl = [](double x) { return 300.0 + (x - 130.0) * (x - 130.0) / 100.0; };
    std::vector<Point> runs;
    Point best = search_worst(0.0, 1000.0, 11, 5, false, curve(bowl), &runs);
    EXPECT_NEAR(best.alignment, 130.0, 100.0 / 32);
    EXPECT_NEAR(best.delay, bowl(best.alignment), 1e-12);
    EXPECT_NEAR(best.driver, 0.5 * best.delay, 1e-12);
    EXPECT_EQ(runs.size(), 11u + 2u * 5u);
}

TEST(ReferenceSearch, GreatestJustBeforeACliff) {
    // rising to a cliff at 112.5, then low: the search closes on the cliff from the left
    auto cliff = [](double x) { return x < 112.5 ? 400.0 + x : 390.0; };
    Point best = search_worst(-500.0, 500.0, 11, 7, true, curve(cliff));
    EXPECT_LT(best.alignment, 112.5);
    EXPECT_GT(best.alignment, 112.5 - 100.0 / 64);
}

TEST(ReferenceSearch, GreatestAndLeastInBothOrders) {
    auto tent = [](double x) { return 100.0 - std::abs(x - 60.0); };
    auto valley = [](double x) { return 100.0 + std::abs(x - 60.0); };
    EXPECT_NEAR(search_worst(0.0, 100.0, 11, 4, true, curve(tent)).alignment, 60.0, 1e-9);
    EXPECT_NEAR(search_worst(0.0, 100.0, 11, 4, false, curve(valley)).alignment, 60.0, 1e-9);
    // mirrored curves
    auto mirrored = [](double x) { return 100.0 - std::abs(x - 40.0); };
    EXPECT_NEAR(search_worst(0.0, 100.0, 11, 4, true, curve(mirrored)).alignment, 40.0, 1e-9);
    // the least of a rising line is its first alignment, the greatest its last
    auto line = [](double x) { return 2.0 * x; };
    EXPECT_DOUBLE_EQ(search_worst(0.0, 100.0, 11, 4, false, curve(line)).alignment, 0.0);
    EXPECT_DOUBLE_EQ(search_worst(0.0, 100.0, 11, 4, true, curve(line)).alignment, 100.0);
}

TEST(ReferenceSearch, TieGoesToTheLowestAlignment) {
    auto flat = [](double) { return 5.0; };
    EXPECT_DOUBLE_EQ(search_worst(-10.0, 10.0, 5, 3, true, curve(flat)).alignment, -10.0);
    EXPECT_DOUBLE_EQ(search_worst(-10.0, 10.0, 5, 3, false, curve(flat)).alignment, -10.0);
}

TEST(ReferenceSearch, GarbledInputFails) {
    auto flat = [](double) { return 5.0; };
    EXPECT_THROW(search_worst(0.0, 1.0, 1, 3, true, curve(flat)), std::invalid_argument);
    EXPECT_THROW(search_worst(1.0, 1.0, 5, 3, true, curve(flat)), std::invalid_argument);
    EXPECT_THROW(search_worst(1.0, 0.0, 5, 3, true, curve(flat)), std::invalid_argument);
    EXPECT_THROW(search_worst(0.0, 1.0, 5, -1, true, curve(flat)), std::invalid_argument);
    EXPECT_THROW(search_worst(0.0, std::nan(""), 5, 3, true, curve(flat)), std::invalid_argument);
    EXPECT_THROW(search_worst(0.0, 1.0, 5, 3, true, curve([](double) { return std::nan(""); })), std::runtime_error);
}
