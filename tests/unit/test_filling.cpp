#include <gtest/gtest.h>

#include <cmath>
#include <limits>

#include "quasi3d/blend.h"
#include "quasi3d/filling.h"

using namespace xtalk::quasi3d;

namespace {

// made up: 0.1 um for a line alone, more towards close neighbours
double smooth(double gap) { return 0.1 + 0.05 / gap; }

// 0.3 um into a gap under 1.5 um, else 0.1 um
double step(double gap) { return gap < 1.5 ? 0.3 : 0.1; }

double width_of(const Filling& filling, const std::string& net) {
    double sum = 0.0;
    int found = 0;
    for (const auto& line : filling.lines)
        if (line.net == net) {
            sum += line.width;
            ++found;
        }
    EXPECT_EQ(found, 1) << net;
    return sum;
}

bool has(const Filling& filling, const std::string& net) {
    for (const auto& line : filling.lines)
        if (line.net == net) return true;
    return false;
}

// layer indices li1 = 0, met1 = 1, met2 = 2, met3 = 3, met4 = 4, met5 = 5
constexpr int kLayers = 6;

}  // namespace

// Filling factor

// w + 2 dw_iso = 0.5 + 0.2 over 10 um
TEST(Filling, SingleCrossingMidRun) {
    Filling filling = filling_factor(0.0, 10.0, {{"a", 4.0, 4.5}}, smooth);
    EXPECT_NEAR(filling.eta, 0.07, 1e-12);
    ASSERT_EQ(filling.lines.size(), 1u);
    EXPECT_NEAR(width_of(filling, "a"), 0.7, 1e-12);
}

// the gap of 1 um gives each inner side 0.15 um
TEST(Filling, TwoCrossingsShareAGap) {
    Filling filling = filling_factor(0.0, 10.0, {{"a", 4.0, 4.5}, {"b", 5.5, 6.0}}, smooth);
    EXPECT_NEAR(width_of(filling, "a"), 0.5 + 0.1 + 0.15, 1e-12);
    EXPECT_NEAR(width_of(filling, "b"), 0.5 + 0.15 + 0.1, 1e-12);
    EXPECT_NEAR(filling.eta, 0.15, 1e-12);
}

// only w + dw on the inside counts
TEST(Filling, FlushWithAnEnd) {
    Filling at_end = filling_factor(0.0, 10.0, {{"a", 9.5, 10.0}}, smooth);
    EXPECT_NEAR(width_of(at_end, "a"), 0.6, 1e-12);
    EXPECT_NEAR(at_end.eta, 0.06, 1e-12);

    Filling at_start = filling_factor(0.0, 10.0, {{"a", 0.0, 0.5}}, smooth);
    EXPECT_NEAR(width_of(at_start, "a"), 0.6, 1e-12);
}

// 0.05 um beyond the end with dw = 0.1 um leaves 0.05 um over the run
TEST(Filling, JustBeyondAnEndCountsItsOverlap) {
    Filling filling = filling_factor(0.0, 10.0, {{"a", 10.05, 10.55}}, smooth);
    EXPECT_NEAR(width_of(filling, "a"), 0.05, 1e-12);
    EXPECT_NEAR(filling.eta, 0.005, 1e-12);

    Filling before = filling_factor(0.0, 10.0, {{"a", -0.55, -0.05}}, smooth);
    EXPECT_NEAR(width_of(before, "a"), 0.05, 1e-12);

    Filling edge = filling_factor(0.0, 10.0, {{"a", 10.099, 10.599}}, smooth);
    EXPECT_NEAR(width_of(edge, "a"), 0.001, 1e-9);
}

TEST(Filling, BeyondAnEndByMoreThanDeltaWCountsNothing) {
    Filling filling = filling_factor(0.0, 10.0, {{"a", 10.1 + 1e-9, 10.6}}, smooth);
    EXPECT_EQ(filling.eta, 0.0);
    EXPECT_TRUE(filling.lines.empty());

    Filling far = filling_factor(0.0, 10.0, {{"a", 10.15, 10.65}}, smooth);
    EXPECT_EQ(far.eta, 0.0);
    EXPECT_TRUE(far.lines.empty());
}

// A line beyond the end still sets its neighbour's gap
TEST(Filling, LineBeyondAnEndShieldsItsNeighbour) {
    Filling filling = filling_factor(0.0, 10.0, {{"a", 9.0, 9.5}, {"b", 10.5, 11.0}}, step);
    EXPECT_NEAR(width_of(filling, "a"), 0.1 + 0.5 + 0.3, 1e-12);
    EXPECT_FALSE(has(filling, "b"));
}

// B has a 1 um gap on one side and 2 um on the other, and is clipped by the
// run's end on the 1 um side; the mirrored layout must give the same widths
TEST(Filling, UnequalGapsInBothOrders) {
    Filling layout = filling_factor(4.7, 10.0, {{"a", 3.0, 3.5}, {"b", 4.5, 5.0}, {"c", 7.0, 7.5}}, step);
    Filling mirror = filling_factor(0.0, 5.3, {{"c", 2.5, 3.0}, {"b", 5.0, 5.5}, {"a", 6.5, 7.0}}, step);
    for (const Filling* filling : {&layout, &mirror}) {
        EXPECT_NEAR(width_of(*filling, "b"), 0.4, 1e-12);
        EXPECT_NEAR(width_of(*filling, "c"), 0.7, 1e-12);
        EXPECT_FALSE(has(*filling, "a"));
        EXPECT_NEAR(filling->eta, 1.1 / 5.3, 1e-12);
    }
    EXPECT_EQ(layout.lines.front().net, "b");
    EXPECT_EQ(mirror.lines.front().net, "c");
}

TEST(Filling, LinesInAnyOrder) {
    Filling sorted = filling_factor(0.0, 10.0, {{"a", 3.0, 3.5}, {"b", 4.5, 5.0}, {"c", 7.0, 7.5}}, step);
    Filling unsorted = filling_factor(0.0, 10.0, {{"c", 7.0, 7.5}, {"a", 3.0, 3.5}, {"b", 4.5, 5.0}}, step);
    ASSERT_EQ(unsorted.lines.size(), 3u);
    for (std::size_t k = 0; k < 3; ++k) {
        EXPECT_EQ(unsorted.lines[k].net, sorted.lines[k].net);
        EXPECT_EQ(unsorted.lines[k].width, sorted.lines[k].width);
    }
    EXPECT_NEAR(sorted.eta, (0.9 + 0.9 + 0.7) / 10.0, 1e-12);
    EXPECT_EQ(unsorted.eta, sorted.eta);
}

TEST(Filling, NoLines) {
    Filling filling = filling_factor(0.0, 10.0, {}, smooth);
    EXPECT_EQ(filling.eta, 0.0);
    EXPECT_TRUE(filling.lines.empty());
}

// two lines each reach 1e-9 um past the middle of their gap
TEST(Filling, EtaJustPastOneIsClipped) {
    auto over = [](double gap) { return gap < 1.0 ? 0.05 + 1e-9 : 0.1; };
    Filling filling = filling_factor(0.0, 1.0, {{"a", 0.0, 0.45}, {"b", 0.55, 1.0}}, over);
    EXPECT_EQ(filling.eta, 1.0);
    EXPECT_GT(width_of(filling, "a") + width_of(filling, "b"), 1.0);

    auto under = [](double gap) { return gap < 1.0 ? 0.05 - 1e-9 : 0.1; };
    Filling below = filling_factor(0.0, 1.0, {{"a", 0.0, 0.45}, {"b", 0.55, 1.0}}, under);
    EXPECT_LT(below.eta, 1.0);
    EXPECT_NEAR(below.eta, 1.0 - 2e-9, 1e-12);
}

TEST(Filling, OverlappingLinesFail) {
    EXPECT_THROW(filling_factor(0.0, 10.0, {{"a", 4.0, 4.5}, {"b", 4.4, 5.0}}, smooth), std::invalid_argument);
    EXPECT_THROW(filling_factor(0.0, 10.0, {{"b", 4.4, 5.0}, {"a", 4.0, 4.5}}, smooth), std::invalid_argument);
    EXPECT_THROW(filling_factor(0.0, 10.0, {{"a", 4.0, 4.5}, {"b", 4.5, 5.0}}, smooth), std::invalid_argument);
    EXPECT_THROW(filling_factor(0.0, 10.0, {{"a", 4.0, 6.0}, {"b", 4.5, 5.0}}, smooth), std::invalid_argument);
    EXPECT_NO_THROW(filling_factor(0.0, 10.0, {{"a", 4.0, 4.5}, {"b", 4.5 + 1e-9, 5.0}}, smooth));
}

TEST(Filling, BadRunFails) {
    EXPECT_THROW(filling_factor(10.0, 10.0, {{"a", 4.0, 4.5}}, smooth), std::invalid_argument);
    EXPECT_THROW(filling_factor(10.0, 0.0, {{"a", 4.0, 4.5}}, smooth), std::invalid_argument);
    EXPECT_THROW(filling_factor(std::nan(""), 10.0, {}, smooth), std::invalid_argument);
    EXPECT_THROW(filling_factor(0.0, std::numeric_limits<double>::infinity(), {}, smooth), std::invalid_argument);
    EXPECT_NO_THROW(filling_factor(10.0, 10.0 + 1e-9, {}, smooth));
}

TEST(Filling, BadLineFails) {
    EXPECT_THROW(filling_factor(0.0, 10.0, {{"a", 4.5, 4.5}}, smooth), std::invalid_argument);
    EXPECT_THROW(filling_factor(0.0, 10.0, {{"a", 4.5, 4.0}}, smooth), std::invalid_argument);
    EXPECT_THROW(filling_factor(0.0, 10.0, {{"a", std::nan(""), 4.0}}, smooth), std::invalid_argument);
}

TEST(Filling, BadDeltaWFails) {
    auto negative = [](double gap) { return gap < 1.5 ? -1e-12 : 0.1; };
    EXPECT_THROW(filling_factor(0.0, 10.0, {{"a", 4.0, 4.5}, {"b", 5.5, 6.0}}, negative), std::invalid_argument);
    EXPECT_NO_THROW(filling_factor(0.0, 10.0, {{"a", 4.0, 4.5}}, negative));

    auto garbled = [](double) { return std::nan(""); };
    EXPECT_THROW(filling_factor(0.0, 10.0, {{"a", 4.0, 4.5}}, garbled), std::invalid_argument);

    auto zero = [](double) { return 0.0; };
    EXPECT_NEAR(filling_factor(0.0, 10.0, {{"a", 4.0, 4.5}}, zero).eta, 0.05, 1e-12);
}

// Plane roles

TEST(Roles, Met2UnderMet3Only) {
    Roles roles = assign_roles(2, kLayers, {{3, 0.4}});
    EXPECT_EQ(roles.near_below, kSubstrate);
    EXPECT_EQ(roles.eta_below, 0.0);
    EXPECT_EQ(roles.near_above, 3);
    EXPECT_EQ(roles.eta_above, 0.4);
    EXPECT_EQ(roles.far_below, kSubstrate);
    EXPECT_EQ(roles.far_above, kOpenTop);
}

TEST(Roles, Met2BetweenMet1AndMet3) {
    Roles roles = assign_roles(2, kLayers, {{1, 0.3}, {3, 0.6}});
    EXPECT_EQ(roles.near_below, 1);
    EXPECT_EQ(roles.eta_below, 0.3);
    EXPECT_EQ(roles.near_above, 3);
    EXPECT_EQ(roles.eta_above, 0.6);
    EXPECT_EQ(roles.far_below, kSubstrate);
    EXPECT_EQ(roles.far_above, kOpenTop);
}

// an empty met2 passes its role to met1
TEST(Roles, EmptyAdjacentLayerPassesItsRole) {
    for (const auto& eta : {std::map<int, double>{{1, 0.2}}, std::map<int, double>{{1, 0.2}, {2, 0.0}}}) {
        Roles roles = assign_roles(3, kLayers, eta);
        EXPECT_EQ(roles.near_below, 1);
        EXPECT_EQ(roles.eta_below, 0.2);
        EXPECT_EQ(roles.far_below, kSubstrate);
        EXPECT_EQ(roles.near_above, kOpenTop);
        EXPECT_EQ(roles.eta_above, 0.0);
    }
    Roles above = assign_roles(1, kLayers, {{3, 0.7}});
    EXPECT_EQ(above.near_above, 3);
    EXPECT_EQ(above.eta_above, 0.7);
    EXPECT_EQ(above.far_above, kOpenTop);
}

TEST(Roles, FarPlaneFromHalfFilling) {
    EXPECT_EQ(assign_roles(3, kLayers, {{2, 0.3}, {0, 0.5}}).far_below, 0);
    EXPECT_EQ(assign_roles(3, kLayers, {{2, 0.3}, {0, std::nextafter(0.5, 0.0)}}).far_below, kSubstrate);
    EXPECT_EQ(assign_roles(1, kLayers, {{2, 0.2}, {4, 0.5}}).far_above, 4);
    EXPECT_EQ(assign_roles(1, kLayers, {{2, 0.2}, {4, std::nextafter(0.5, 0.0)}}).far_above, kOpenTop);
}

// nearest wins, not densest, with the values in both orders
TEST(Roles, NearestLayerInBothOrders) {
    Roles first = assign_roles(3, kLayers, {{2, 0.2}, {1, 0.6}, {0, 0.9}});
    Roles second = assign_roles(3, kLayers, {{2, 0.2}, {1, 0.9}, {0, 0.6}});
    EXPECT_EQ(first.far_below, 1);
    EXPECT_EQ(second.far_below, 1);
    EXPECT_EQ(assign_roles(3, kLayers, {{2, 0.2}, {1, 0.4}, {0, 0.9}}).far_below, 0);

    Roles sparse_near = assign_roles(3, kLayers, {{2, 0.1}, {1, 0.9}});
    Roles dense_near = assign_roles(3, kLayers, {{2, 0.9}, {1, 0.1}});
    EXPECT_EQ(sparse_near.near_below, 2);
    EXPECT_EQ(sparse_near.eta_below, 0.1);
    EXPECT_EQ(sparse_near.far_below, 1);
    EXPECT_EQ(dense_near.near_below, 2);
    EXPECT_EQ(dense_near.eta_below, 0.9);
    EXPECT_EQ(dense_near.far_below, kSubstrate);

    EXPECT_EQ(assign_roles(2, kLayers, {{3, 0.2}, {4, 0.7}, {5, 0.9}}).far_above, 4);
    EXPECT_EQ(assign_roles(2, kLayers, {{3, 0.2}, {4, 0.9}, {5, 0.7}}).far_above, 4);
}

// a dense near layer is not its own far plane
TEST(Roles, NearLayerIsNotAlsoFar) {
    Roles roles = assign_roles(3, kLayers, {{2, 0.9}, {4, 1.0}});
    EXPECT_EQ(roles.near_below, 2);
    EXPECT_EQ(roles.far_below, kSubstrate);
    EXPECT_EQ(roles.near_above, 4);
    EXPECT_EQ(roles.far_above, kOpenTop);
}

TEST(Roles, NoLayersAtAll) {
    Roles roles = assign_roles(2, kLayers, {});
    EXPECT_EQ(roles.near_below, kSubstrate);
    EXPECT_EQ(roles.near_above, kOpenTop);
    EXPECT_EQ(roles.eta_below, 0.0);
    EXPECT_EQ(roles.eta_above, 0.0);
    EXPECT_EQ(roles.far_below, kSubstrate);
    EXPECT_EQ(roles.far_above, kOpenTop);

    Roles bottom = assign_roles(0, kLayers, {});
    EXPECT_EQ(bottom.near_below, kSubstrate);
    Roles top = assign_roles(kLayers - 1, kLayers, {});
    EXPECT_EQ(top.near_above, kOpenTop);
}

TEST(Roles, EtaOutsideRangeFails) {
    EXPECT_NO_THROW(assign_roles(2, kLayers, {{1, 0.0}, {3, 1.0}}));
    EXPECT_THROW(assign_roles(2, kLayers, {{3, 1.0 + 1e-12}}), std::invalid_argument);
    EXPECT_THROW(assign_roles(2, kLayers, {{1, -1e-12}}), std::invalid_argument);
    EXPECT_THROW(assign_roles(2, kLayers, {{1, std::nan("")}}), std::invalid_argument);
}

TEST(Roles, LayerOutsideStackFails) {
    EXPECT_NO_THROW(assign_roles(2, kLayers, {{0, 0.5}, {kLayers - 1, 0.5}}));
    EXPECT_THROW(assign_roles(2, kLayers, {{kLayers, 0.5}}), std::invalid_argument);
    EXPECT_THROW(assign_roles(2, kLayers, {{-1, 0.5}}), std::invalid_argument);
    EXPECT_THROW(assign_roles(kLayers, kLayers, {}), std::invalid_argument);
    EXPECT_THROW(assign_roles(-1, kLayers, {}), std::invalid_argument);
    EXPECT_THROW(assign_roles(0, 0, {}), std::invalid_argument);
    EXPECT_THROW(assign_roles(2, kLayers, {{2, 0.5}}), std::invalid_argument);
}
