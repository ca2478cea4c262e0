#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>

#include "quasi3d/planes.h"
#include "kit_stack.h"

using namespace xtalk;
using quasi3d::kOpenTop;
using quasi3d::kSubstrate;
using quasi3d::Roles;
using quasi3d::Row;
using quasi3d::SectionCache;

namespace {

int level(const std::string& name) { return kit_stack().index(name); }

// objective V and neighbour A at minimum width and spacing
field::CrossSection pair(const std::string& layer_name) {
    const stack::Layer& layer = kit_stack().layer(layer_name);
    double width = layer.min_width;
    double left = width + layer.min_spacing;
    field::CrossSection section;
    section.bands = kit_stack().bands();
    section.conductors.push_back({"V", {{0.0, width, layer.bottom, layer.top()}}, false});
    section.conductors.push_back({"A", {{left, left + width, layer.bottom, layer.top()}}, false});
    section.regions = kit_stack().shells(layer_name, {section.conductors[0].boxes[0], section.conductors[1].boxes[0]});
    return section;
}

Row row_of(const field::CrossSection& section, SectionCache& cache) {
    const field::Solution& solution = cache.solve(section);
    Row row;
    for (size_t k = 0; k < section.conductors.size(); ++k)
        row[section.conductors[k].name] = solution.maxwell(0, static_cast<Eigen::Index>(k));
    return row;
}

double sum(const Row& row) {
    double total = 0.0;
    for (const auto& entry : row) total += entry.second;
    return total;
}

Roles above_only(int near_above, double eta_above) {
    Roles roles;
    roles.near_above = near_above;
    roles.eta_above = eta_above;
    return roles;
}

}  // namespace

TEST(Planes, Name) {
    EXPECT_EQ(quasi3d::plane_name("met3"), "plane:met3");
    EXPECT_EQ(quasi3d::plane_name("li1"), "plane:li1");
}

TEST(Planes, PlaneSpansItsLevel) {
    const auto& stack = kit_stack();
    field::CrossSection lines = pair("met3");
    field::CrossSection section = quasi3d::with_planes(lines, stack, level("met1"), level("met4"));
    ASSERT_EQ(section.conductors.size(), 4u);
    EXPECT_EQ(section.regions.size(), lines.regions.size());

    const auto& below = section.conductors[2];
    EXPECT_EQ(below.name, "plane:met1");
    EXPECT_TRUE(below.plane);
    ASSERT_EQ(below.boxes.size(), 1u);
    EXPECT_DOUBLE_EQ(below.boxes[0].y0, stack.layer("met1").bottom);
    EXPECT_DOUBLE_EQ(below.boxes[0].y1, stack.layer("met1").top());

    const auto& above = section.conductors[3];
    EXPECT_EQ(above.name, "plane:met4");
    EXPECT_TRUE(above.plane);
    EXPECT_DOUBLE_EQ(above.boxes[0].y0, stack.layer("met4").bottom);
    EXPECT_DOUBLE_EQ(above.boxes[0].y1, stack.layer("met4").top());
}

TEST(Planes, SubstrateAndOpenTopAddNothing) {
    field::CrossSection lines = pair("met3");
    field::CrossSection section = quasi3d::with_planes(lines, kit_stack(), kSubstrate, kOpenTop);
    EXPECT_EQ(SectionCache::key(section), SectionCache::key(lines));
}

TEST(Planes, UnknownLayerFails) {
    const auto& stack = kit_stack();
    field::CrossSection lines = pair("met3");
    int count = static_cast<int>(stack.layers.size());
    EXPECT_NO_THROW(quasi3d::with_planes(lines, stack, kSubstrate, count - 1));
    EXPECT_THROW(quasi3d::with_planes(lines, stack, kSubstrate, count), std::invalid_argument);
    EXPECT_THROW(quasi3d::with_planes(lines, stack, -3, kOpenTop), std::invalid_argument);
    EXPECT_THROW(quasi3d::with_planes(lines, stack, kOpenTop, kOpenTop), std::invalid_argument);
    EXPECT_THROW(quasi3d::with_planes(lines, stack, kSubstrate, kSubstrate), std::invalid_argument);
}

TEST(Planes, PlaneBelowMustLieUnderPlaneAbove) {
    const auto& stack = kit_stack();
    field::CrossSection lines = pair("met1");
    EXPECT_NO_THROW(quasi3d::with_planes(lines, stack, level("met2"), level("met3")));
    EXPECT_THROW(quasi3d::with_planes(lines, stack, level("met3"), level("met2")), std::invalid_argument);
    EXPECT_THROW(quasi3d::with_planes(lines, stack, level("met3"), level("met3")), std::invalid_argument);
}

TEST(Planes, PlaneOnTheObjectiveLayerFails) {
    const auto& stack = kit_stack();
    field::CrossSection lines = pair("met3");
    EXPECT_THROW(quasi3d::with_planes(lines, stack, kSubstrate, level("met3")), std::invalid_argument);
    EXPECT_THROW(quasi3d::with_planes(lines, stack, level("met3"), kOpenTop), std::invalid_argument);

    field::CrossSection with_plane = quasi3d::with_planes(lines, stack, kSubstrate, level("met4"));
    EXPECT_THROW(quasi3d::add_plane(with_plane, stack, level("met4")), std::invalid_argument);
}

// A met1 line left in a met3 section forbids a met1 plane, so a near_below of
// met1 must fail rather than drop the line.
TEST(Planes, PlaneOnTheLayerOfAnotherLineFails) {
    const auto& stack = kit_stack();
    field::CrossSection lines = pair("met3");
    const stack::Layer& met1 = stack.layer("met1");
    lines.conductors.push_back({"B", {{3.0, 3.0 + met1.min_width, met1.bottom, met1.top()}}, false});
    Roles roles;
    roles.near_below = level("met1");
    roles.eta_below = 0.4;
    SectionCache cache;
    EXPECT_THROW(quasi3d::blended_row(lines, "V", stack, roles, cache), std::invalid_argument);
}

// R1: met1 is empty, so it takes no role and is never a plane.
TEST(Planes, EtaZeroGivesThePlainSolve) {
    const auto& stack = kit_stack();
    field::CrossSection lines = pair("met3");
    SectionCache cache;
    auto result = quasi3d::blended_row(lines, "V", stack, Roles{}, cache);
    Row plain = row_of(lines, cache);
    EXPECT_EQ(result.row, plain);
    EXPECT_EQ(result.row.count("plane:met1"), 0u);
    EXPECT_EQ(result.solves, 1);
    EXPECT_DOUBLE_EQ(result.weights.far_below_far_above, 1.0);

    // the met1 plane that R1 rules out would have raised the total
    Row with_met1 = row_of(quasi3d::with_planes(lines, stack, level("met1"), kOpenTop), cache);
    EXPECT_GT(with_met1.at("V"), 1.05 * plain.at("V"));
}

TEST(Planes, EtaOneAboveGivesThePlaneSolve) {
    const auto& stack = kit_stack();
    field::CrossSection lines = pair("met3");
    SectionCache cache;
    auto result = quasi3d::blended_row(lines, "V", stack, above_only(level("met4"), 1.0), cache);
    EXPECT_EQ(result.solves, 1);
    Row plane = row_of(quasi3d::with_planes(lines, stack, kSubstrate, level("met4")), cache);
    EXPECT_EQ(result.row, plane);
    EXPECT_LT(result.row.at("plane:met4"), 0.0);
}

TEST(Planes, EtaHalfAboveIsTheMean) {
    const auto& stack = kit_stack();
    field::CrossSection lines = pair("met3");
    SectionCache cache;
    auto result = quasi3d::blended_row(lines, "V", stack, above_only(level("met4"), 0.5), cache);
    EXPECT_EQ(result.solves, 2);
    Row plain = row_of(lines, cache);
    Row plane = row_of(quasi3d::with_planes(lines, stack, kSubstrate, level("met4")), cache);
    EXPECT_EQ(cache.solves(), 2);

    ASSERT_EQ(result.row.size(), 3u);
    for (const char* name : {"V", "A"})
        EXPECT_NEAR(result.row.at(name), 0.5 * (plain.at(name) + plane.at(name)), 1e-12 * plain.at("V")) << name;
    EXPECT_NEAR(result.row.at("plane:met4"), 0.5 * plane.at("plane:met4"), 1e-12 * plain.at("V"));
}

// F2: with met2 empty, met1 takes the near_below role and its plane sits at met1.
TEST(Planes, NearBelowPassesOverAnEmptyLayer) {
    const auto& stack = kit_stack();
    field::CrossSection lines = pair("met3");
    Roles roles;
    roles.near_below = level("met1");
    roles.eta_below = 0.4;
    SectionCache cache;
    auto result = quasi3d::blended_row(lines, "V", stack, roles, cache);
    EXPECT_EQ(result.row.count("plane:met2"), 0u);
    ASSERT_EQ(result.row.count("plane:met1"), 1u);

    Row plane = row_of(quasi3d::with_planes(lines, stack, level("met1"), kOpenTop), cache);
    EXPECT_NEAR(result.row.at("plane:met1"), 0.4 * plane.at("plane:met1"), 1e-12 * plane.at("V"));
    EXPECT_LT(result.row.at("plane:met1"), 0.0);
}

TEST(Planes, CouplingToThePlaneGrowsWithEta) {
    const auto& stack = kit_stack();
    field::CrossSection lines = pair("met3");
    SectionCache cache;
    std::vector<double> coupling;
    std::vector<double> total;
    for (double eta : {0.2, 0.6, 1.0}) {
        auto result = quasi3d::blended_row(lines, "V", stack, above_only(level("met4"), eta), cache);
        coupling.push_back(-result.row.at("plane:met4"));
        total.push_back(result.row.at("V"));
    }
    EXPECT_GT(coupling[0], 0.0);
    EXPECT_GT(coupling[1], coupling[0]);
    EXPECT_GT(coupling[2], coupling[1]);
    EXPECT_GT(total[1], total[0]);
    EXPECT_GT(total[2], total[1]);
    EXPECT_EQ(cache.solves(), 2);
}

TEST(Planes, RowSumsAreKept) {
    const auto& stack = kit_stack();
    field::CrossSection lines = pair("met3");
    SectionCache cache;

    // planes on both sides in every term: every field line ends on a conductor
    Roles shielded;
    shielded.far_below = level("met1");
    shielded.near_below = level("met2");
    shielded.eta_below = 0.3;
    shielded.near_above = level("met4");
    shielded.eta_above = 0.6;
    shielded.far_above = level("met5");
    auto closed = quasi3d::blended_row(lines, "V", stack, shielded, cache);
    EXPECT_EQ(closed.solves, 4);
    EXPECT_LT(std::abs(sum(closed.row)), 1e-9 * closed.row.at("V"));
    for (const char* name : {"plane:met1", "plane:met2", "plane:met4", "plane:met5"})
        EXPECT_LT(closed.row.at(name), 0.0) << name;

    // substrate and open top: the ground share is the weighted ground of the terms
    Roles open;
    open.near_below = level("met2");
    open.eta_below = 0.3;
    open.near_above = level("met4");
    open.eta_above = 0.6;
    auto result = quasi3d::blended_row(lines, "V", stack, open, cache);
    auto weights = result.weights;
    double ground = weights.far_below_far_above * sum(row_of(lines, cache)) +
                    weights.near_below_near_above *
                        sum(row_of(quasi3d::with_planes(lines, stack, level("met2"), level("met4")), cache)) +
                    weights.near_below_far_above *
                        sum(row_of(quasi3d::with_planes(lines, stack, level("met2"), kOpenTop), cache)) +
                    weights.far_below_near_above *
                        sum(row_of(quasi3d::with_planes(lines, stack, kSubstrate, level("met4")), cache));
    EXPECT_GT(sum(result.row), 0.0);
    EXPECT_NEAR(sum(result.row), ground, 1e-12 * result.row.at("V"));
}

TEST(Planes, CacheAnswersARepeatedRow) {
    const auto& stack = kit_stack();
    field::CrossSection lines = pair("met3");
    Roles roles;
    roles.near_below = level("met2");
    roles.eta_below = 0.5;
    roles.near_above = level("met4");
    roles.eta_above = 0.5;
    SectionCache cache;
    auto first = quasi3d::blended_row(lines, "V", stack, roles, cache);
    auto second = quasi3d::blended_row(lines, "V", stack, roles, cache);
    EXPECT_EQ(first.solves, 4);
    EXPECT_EQ(second.solves, 0);
    EXPECT_EQ(first.row, second.row);
}

TEST(Planes, GarbledRolesFail) {
    const auto& stack = kit_stack();
    field::CrossSection lines = pair("met3");
    SectionCache cache;

    Roles own_layer = above_only(level("met3"), 0.5);
    EXPECT_THROW(quasi3d::blended_row(lines, "V", stack, own_layer, cache), std::invalid_argument);

    Roles below_is_above;
    below_is_above.near_below = level("met4");
    below_is_above.eta_below = 0.5;
    EXPECT_THROW(quasi3d::blended_row(lines, "V", stack, below_is_above, cache), std::invalid_argument);

    Roles far_inside_near;
    far_inside_near.near_below = level("met1");
    far_inside_near.eta_below = 0.5;
    far_inside_near.far_below = level("met2");
    EXPECT_THROW(quasi3d::blended_row(lines, "V", stack, far_inside_near, cache), std::invalid_argument);

    Roles far_without_near;
    far_without_near.far_above = level("met5");
    EXPECT_THROW(quasi3d::blended_row(lines, "V", stack, far_without_near, cache), std::invalid_argument);

    Roles eta_without_lines;
    eta_without_lines.eta_below = 0.3;
    EXPECT_THROW(quasi3d::blended_row(lines, "V", stack, eta_without_lines, cache), std::invalid_argument);

    Roles eta_past_one = above_only(level("met4"), 1.0 + 1e-12);
    EXPECT_THROW(quasi3d::blended_row(lines, "V", stack, eta_past_one, cache), std::invalid_argument);

    Roles unknown = above_only(static_cast<int>(stack.layers.size()), 0.5);
    EXPECT_THROW(quasi3d::blended_row(lines, "V", stack, unknown, cache), std::invalid_argument);

    EXPECT_EQ(cache.solves(), 0);
}

TEST(Planes, MissingObjectiveFails) {
    const auto& stack = kit_stack();
    field::CrossSection lines = pair("met3");
    SectionCache cache;
    EXPECT_THROW(quasi3d::blended_row(lines, "W", stack, Roles{}, cache), std::invalid_argument);

    field::CrossSection with_plane = quasi3d::with_planes(lines, stack, level("met1"), kOpenTop);
    EXPECT_THROW(quasi3d::blended_row(with_plane, "plane:met1", stack, Roles{}, cache), std::invalid_argument);

    field::CrossSection twice = lines;
    twice.conductors[1].name = "V";
    EXPECT_THROW(quasi3d::blended_row(twice, "V", stack, Roles{}, cache), std::invalid_argument);
    EXPECT_EQ(cache.solves(), 0);
}
