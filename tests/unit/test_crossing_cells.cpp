#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <limits>

#include "quasi3d/crossing_cells.h"
#include "quasi3d/planes.h"
#include "kit_stack.h"

using namespace xtalk;
using quasi3d::CellKind;
using quasi3d::CrossingCell;
using quasi3d::CrossingGeometry;

namespace {

CrossingGeometry geometry(const std::string& objective, const std::string& crossing) {
    CrossingGeometry result;
    result.objective_layer = objective;
    result.objective_width = kit_stack().layer(objective).min_width;
    result.crossing_layer = crossing;
    result.crossing_width = kit_stack().layer(crossing).min_width;
    return result;
}

CrossingCell periodic(const CrossingGeometry& geometry, double pitch) {
    CrossingCell cell;
    cell.geometry = geometry;
    cell.pitch = pitch;
    return cell;
}

CrossingCell isolated(const CrossingGeometry& geometry) {
    CrossingCell cell;
    cell.geometry = geometry;
    cell.kind = CellKind::isolated;
    return cell;
}

CrossingCell flush(const CrossingGeometry& geometry, double run_length) {
    CrossingCell cell;
    cell.geometry = geometry;
    cell.kind = CellKind::flush_end;
    cell.run_length = run_length;
    return cell;
}

void expect_box(const field::Box3& box, double x0, double x1, double y0, double y1, double z0, double z1) {
    EXPECT_NEAR(box.x0, x0, 1e-12);
    EXPECT_NEAR(box.x1, x1, 1e-12);
    EXPECT_NEAR(box.y0, y0, 1e-12);
    EXPECT_NEAR(box.y1, y1, 1e-12);
    EXPECT_NEAR(box.z0, z0, 1e-12);
    EXPECT_NEAR(box.z1, z1, 1e-12);
}

bool overlaps(double low_a, double high_a, double low_b, double high_b) {
    return std::min(high_a, high_b) - std::max(low_a, low_b) > 1e-9;
}

// shells of both lines, each of positive size, inside the domain and clear of every conductor
void expect_shells_inside(const field::Section3& section, const std::string& label) {
    const field::Domain3& domain = section.domain;
    double top = section.bands.back().top;
    ASSERT_GE(section.regions.size(), 2u) << label;
    bool objective_shell = false;
    bool crossing_shell = false;
    for (const auto& region : section.regions) {
        const field::Box3& box = region.box;
        EXPECT_GT(box.x1 - box.x0, 1e-9) << label;
        EXPECT_GT(box.y1 - box.y0, 1e-9) << label;
        EXPECT_GT(box.z1 - box.z0, 1e-9) << label;
        EXPECT_GE(box.x0, domain.x0 - 1e-12) << label;
        EXPECT_LE(box.x1, domain.x1 + 1e-12) << label;
        EXPECT_GE(box.y0, domain.y0 - 1e-12) << label;
        EXPECT_LE(box.y1, domain.y1 + 1e-12) << label;
        EXPECT_GE(box.z0, 0.0) << label;
        EXPECT_LE(box.z1, top + 1e-12) << label;
        for (const auto& conductor : section.conductors)
            for (const auto& other : conductor.boxes) {
                bool across = conductor.plane || (overlaps(box.x0, box.x1, other.x0, other.x1) &&
                                                  overlaps(box.y0, box.y1, other.y0, other.y1));
                EXPECT_FALSE(across && overlaps(box.z0, box.z1, other.z0, other.z1))
                    << label << ": a shell cuts into " << conductor.name;
            }
        const auto& objective = section.conductors[0].boxes[0];
        const auto& crossing = section.conductors[1].boxes[0];
        if (box.z0 == objective.z0 && box.y0 == objective.y1) objective_shell = true;
        if (box.z0 == crossing.z0 && (box.x0 == crossing.x1 || box.x1 == crossing.x0)) crossing_shell = true;
    }
    EXPECT_TRUE(objective_shell) << label;
    EXPECT_TRUE(crossing_shell) << label;
}

}  // namespace

TEST(CrossingCells, Names) {
    CrossingGeometry under = geometry("met2", "met3");
    EXPECT_EQ(periodic(under, 2.5).name(), "met2_under_met3_p2.5");
    EXPECT_EQ(periodic(under, 10.0).name(), "met2_under_met3_p10");
    EXPECT_EQ(isolated(under).name(), "met2_under_met3_isolated");
    EXPECT_EQ(flush(under, 5.0).name(), "met2_under_met3_flush");
    EXPECT_EQ(periodic(geometry("met2", "met1"), 3.5).name(), "met2_over_met1_p3.5");
    EXPECT_EQ(isolated(geometry("met3", "met1")).name(), "met3_over_met1_isolated");

    CrossingGeometry unknown = under;
    unknown.crossing_layer = "poly";
    EXPECT_THROW(periodic(unknown, 2.5).name(), std::invalid_argument);
}

TEST(CrossingCells, PeriodicBoxes) {
    const auto& stack = kit_stack();
    const auto& met2 = stack.layer("met2");
    const auto& met3 = stack.layer("met3");
    const auto& met4 = stack.layer("met4");
    double w_o = met2.min_width;
    double w_c = met3.min_width;
    auto section = quasi3d::cell_section(stack, periodic(geometry("met2", "met3"), 2.5), 10.0);

    EXPECT_DOUBLE_EQ(section.domain.x0, 0.0);
    EXPECT_DOUBLE_EQ(section.domain.x1, 1.25);
    EXPECT_DOUBLE_EQ(section.domain.y0, 0.0);
    EXPECT_DOUBLE_EQ(section.domain.y1, w_o / 2 + 10.0);
    ASSERT_EQ(section.conductors.size(), 2u);
    EXPECT_EQ(section.conductors[0].name, "objective");
    EXPECT_EQ(section.conductors[1].name, "crossing");
    EXPECT_FALSE(section.conductors[0].plane);
    EXPECT_FALSE(section.conductors[1].plane);
    ASSERT_EQ(section.conductors[0].boxes.size(), 1u);
    ASSERT_EQ(section.conductors[1].boxes.size(), 1u);
    expect_box(section.conductors[0].boxes[0], 0.0, 1.25, 0.0, w_o / 2, met2.bottom, met2.top());
    expect_box(section.conductors[1].boxes[0], 0.0, w_c / 2, 0.0, w_o / 2 + 10.0, met3.bottom, met3.top());

    ASSERT_EQ(section.regions.size(), 2u);
    expect_box(section.regions[0].box, 0.0, 1.25, w_o / 2, w_o / 2 + met2.min_spacing / 2, met2.bottom, met3.bottom);
    EXPECT_DOUBLE_EQ(section.regions[0].eps_r, met2.eps_between);
    expect_box(section.regions[1].box, w_c / 2, w_c / 2 + met3.min_spacing / 2, 0.0, w_o / 2 + 10.0, met3.bottom,
               met4.bottom);
    EXPECT_DOUBLE_EQ(section.regions[1].eps_r, met3.eps_between);

    auto bands = stack.bands();
    ASSERT_EQ(section.bands.size(), bands.size());
    for (size_t k = 0; k < bands.size(); ++k) {
        EXPECT_EQ(section.bands[k].bottom, bands[k].bottom);
        EXPECT_EQ(section.bands[k].top, bands[k].top);
        EXPECT_EQ(section.bands[k].eps_r, bands[k].eps_r);
    }
}

TEST(CrossingCells, IsolatedBoxes) {
    const auto& stack = kit_stack();
    const auto& met2 = stack.layer("met2");
    const auto& met3 = stack.layer("met3");
    double w_o = met2.min_width;
    double w_c = met3.min_width;
    auto section = quasi3d::cell_section(stack, isolated(geometry("met2", "met3")), 10.0);

    EXPECT_DOUBLE_EQ(section.domain.x1, w_c / 2 + 10.0);
    EXPECT_DOUBLE_EQ(section.domain.y1, w_o / 2 + 10.0);
    ASSERT_EQ(section.conductors.size(), 2u);
    expect_box(section.conductors[0].boxes[0], 0.0, w_c / 2 + 10.0, 0.0, w_o / 2, met2.bottom, met2.top());
    expect_box(section.conductors[1].boxes[0], 0.0, w_c / 2, 0.0, w_o / 2 + 10.0, met3.bottom, met3.top());
    ASSERT_EQ(section.regions.size(), 2u);
    EXPECT_DOUBLE_EQ(section.regions[0].box.x1, w_c / 2 + 10.0);
    EXPECT_DOUBLE_EQ(section.regions[1].box.x0, w_c / 2);
    EXPECT_DOUBLE_EQ(section.regions[1].box.x1, w_c / 2 + met3.min_spacing / 2);
}

TEST(CrossingCells, FlushEndBoxes) {
    const auto& stack = kit_stack();
    const auto& met2 = stack.layer("met2");
    const auto& met3 = stack.layer("met3");
    const auto& met4 = stack.layer("met4");
    double w_o = met2.min_width;
    double w_c = met3.min_width;
    double half_spacing = met3.min_spacing / 2;
    auto section = quasi3d::cell_section(stack, flush(geometry("met2", "met3"), 5.0), 10.0);

    EXPECT_DOUBLE_EQ(section.domain.x1, 15.0);
    EXPECT_DOUBLE_EQ(section.domain.y1, w_o / 2 + 10.0);
    ASSERT_EQ(section.conductors.size(), 2u);
    expect_box(section.conductors[0].boxes[0], 0.0, 5.0, 0.0, w_o / 2, met2.bottom, met2.top());
    ASSERT_EQ(section.conductors[1].boxes.size(), 1u);
    expect_box(section.conductors[1].boxes[0], 5.0 - w_c, 5.0, 0.0, w_o / 2 + 10.0, met3.bottom, met3.top());

    ASSERT_EQ(section.regions.size(), 3u);
    expect_box(section.regions[0].box, 0.0, 5.0, w_o / 2, w_o / 2 + met2.min_spacing / 2, met2.bottom, met3.bottom);
    expect_box(section.regions[1].box, 5.0 - w_c - half_spacing, 5.0 - w_c, 0.0, w_o / 2 + 10.0, met3.bottom,
               met4.bottom);
    expect_box(section.regions[2].box, 5.0, 5.0 + half_spacing, 0.0, w_o / 2 + 10.0, met3.bottom, met4.bottom);
}

// Lines closer than the minimum spacing share the gap at its middle, which
// for a periodic row is the far wall and for a flush end the mirror at x = 0.
TEST(CrossingCells, CloseLinesSplitTheGapAtTheWall) {
    const auto& stack = kit_stack();
    CrossingGeometry under = geometry("met2", "met3");
    double w_c = under.crossing_width;

    double pitch = w_c + 0.1;
    auto row = quasi3d::cell_section(stack, periodic(under, pitch), 10.0);
    ASSERT_EQ(row.regions.size(), 2u);
    EXPECT_DOUBLE_EQ(row.regions[1].box.x0, w_c / 2);
    EXPECT_DOUBLE_EQ(row.regions[1].box.x1, pitch / 2);

    double run = w_c + 0.05;
    auto end = quasi3d::cell_section(stack, flush(under, run), 10.0);
    ASSERT_EQ(end.regions.size(), 3u);
    EXPECT_NEAR(end.regions[1].box.x0, 0.0, 1e-12);
    EXPECT_NEAR(end.regions[1].box.x1, 0.05, 1e-12);
    EXPECT_NEAR(end.regions[2].box.x0, run, 1e-12);
}

TEST(CrossingCells, ShellsInsideTheDomain) {
    const auto& stack = kit_stack();
    for (const auto& pair : quasi3d::crossing_geometries(stack))
        for (const auto& cell : {periodic(pair, 2.5), isolated(pair), flush(pair, 5.0)})
            expect_shells_inside(quasi3d::cell_section(stack, cell, 10.0), cell.name());
}

TEST(CrossingCells, PitchJustUnderTheCrossingWidthFails) {
    const auto& stack = kit_stack();
    CrossingGeometry under = geometry("met2", "met3");
    double w_c = under.crossing_width;

    // a pitch equal to the width is a solid plane of crossing metal
    auto solid = quasi3d::cell_section(stack, periodic(under, w_c), 10.0);
    ASSERT_EQ(solid.conductors[1].boxes.size(), 1u);
    EXPECT_DOUBLE_EQ(solid.conductors[1].boxes[0].x0, solid.domain.x0);
    EXPECT_DOUBLE_EQ(solid.conductors[1].boxes[0].x1, solid.domain.x1);
    EXPECT_EQ(solid.regions.size(), 1u);

    EXPECT_THROW(quasi3d::cell_section(stack, periodic(under, w_c - 1e-3), 10.0), std::invalid_argument);
    EXPECT_THROW(quasi3d::cell_section(stack, periodic(under, 0.0), 10.0), std::invalid_argument);
    EXPECT_THROW(quasi3d::cell_section(stack, periodic(under, std::nan("")), 10.0), std::invalid_argument);
}

TEST(CrossingCells, FlushRunJustUnderTheCrossingWidthFails) {
    const auto& stack = kit_stack();
    CrossingGeometry under = geometry("met2", "met3");
    double w_c = under.crossing_width;

    auto shortest = quasi3d::cell_section(stack, flush(under, w_c), 10.0);
    ASSERT_EQ(shortest.conductors[1].boxes.size(), 1u);
    EXPECT_NEAR(shortest.conductors[1].boxes[0].x0, 0.0, 1e-12);
    EXPECT_NEAR(shortest.conductors[1].boxes[0].x1, w_c, 1e-12);

    EXPECT_THROW(quasi3d::cell_section(stack, flush(under, w_c - 1e-3), 10.0), std::invalid_argument);
    EXPECT_THROW(quasi3d::cell_section(stack, flush(under, std::nan("")), 10.0), std::invalid_argument);
}

TEST(CrossingCells, UnknownOrMisplacedLayerFails) {
    const auto& stack = kit_stack();
    CrossingGeometry under = geometry("met2", "met3");
    auto fails = [&](CrossingGeometry changed, const char* what) {
        EXPECT_THROW(quasi3d::cell_section(stack, isolated(changed), 10.0), std::invalid_argument) << what;
        quasi3d::SectionCache cache;
        EXPECT_THROW(quasi3d::plane_coupling(stack, changed, cache), std::invalid_argument) << what;
        EXPECT_EQ(cache.solves(), 0) << what;
    };

    CrossingGeometry changed = under;
    changed.objective_layer = "met9";
    fails(changed, "unknown objective layer");
    changed = under;
    changed.crossing_layer = "poly";
    fails(changed, "unknown crossing layer");
    changed = under;
    changed.crossing_layer = "met2";
    fails(changed, "crossing on the objective's layer");
    changed = under;
    changed.far_below = "met7";
    fails(changed, "unknown far plane");
    changed = under;
    changed.far_below = "open_top";
    fails(changed, "open top below");
    changed = under;
    changed.far_above = "substrate";
    fails(changed, "substrate above");
    changed = under;
    changed.far_above = "met3";
    fails(changed, "far plane on the crossing layer");
    changed = under;
    changed.far_below = "met2";
    fails(changed, "far plane on the objective layer");
    changed = under;
    changed.objective_width = 0.0;
    fails(changed, "zero width");
    changed = under;
    changed.crossing_width = std::numeric_limits<double>::infinity();
    fails(changed, "infinite width");

    EXPECT_THROW(quasi3d::cell_section(stack, isolated(under), 0.0), std::invalid_argument);
}

TEST(CrossingCells, FarPlanesAreSolidPlanes) {
    const auto& stack = kit_stack();
    CrossingGeometry under = geometry("met2", "met3");
    under.far_below = "met1";
    under.far_above = "met4";
    auto section = quasi3d::cell_section(stack, periodic(under, 2.5), 10.0);
    ASSERT_EQ(section.conductors.size(), 4u);
    const auto& below = section.conductors[2];
    const auto& above = section.conductors[3];
    EXPECT_EQ(below.name, "plane:met1");
    EXPECT_EQ(above.name, "plane:met4");
    EXPECT_TRUE(below.plane);
    EXPECT_TRUE(above.plane);
    const auto& met1 = stack.layer("met1");
    const auto& met4 = stack.layer("met4");
    expect_box(below.boxes[0], 0.0, 1.25, 0.0, section.domain.y1, met1.bottom, met1.top());
    expect_box(above.boxes[0], 0.0, 1.25, 0.0, section.domain.y1, met4.bottom, met4.top());
    expect_shells_inside(section, "met2 under met3 between met1 and met4");
}

TEST(CrossingCells, FiveGeometries) {
    const auto& stack = kit_stack();
    auto pairs = quasi3d::crossing_geometries(stack);
    const std::vector<std::string> names = {"met2_under_met3", "met2_over_met1", "met1_under_met2", "met3_over_met2",
                                            "met3_over_met1"};
    ASSERT_EQ(pairs.size(), names.size());
    for (size_t k = 0; k < pairs.size(); ++k) {
        EXPECT_EQ(isolated(pairs[k]).name(), names[k] + "_isolated");
        EXPECT_EQ(pairs[k].objective_width, stack.layer(pairs[k].objective_layer).min_width);
        EXPECT_EQ(pairs[k].crossing_width, stack.layer(pairs[k].crossing_layer).min_width);
        EXPECT_EQ(pairs[k].far_below, "substrate");
        EXPECT_EQ(pairs[k].far_above, "open_top");
    }
}

TEST(CrossingCells, PlaneCouplingIsPositive) {
    const auto& stack = kit_stack();
    quasi3d::SectionCache cache;
    for (const auto& pair : quasi3d::crossing_geometries(stack)) {
        double coupling = quasi3d::plane_coupling(stack, pair, cache);
        std::printf("%s: c_plane %.3f aF/um\n", isolated(pair).name().c_str(), coupling);
        EXPECT_GT(coupling, 0.0);
    }
}

field::Solution3 solved(double diagonal, double charge) {
    field::Solution3 solution;
    solution.driven = {0, 1};
    solution.rows.resize(2, 2);
    solution.rows << diagonal, charge, charge, 50.0;
    solution.figures.unknowns = 1234;
    return solution;
}

TEST(CrossingCells, SymmetryFactors) {
    CrossingGeometry under = geometry("met2", "met3");
    auto row = quasi3d::cell_result(periodic(under, 2.5), solved(30.0, -7.0));
    EXPECT_DOUBLE_EQ(row.run_length, 2.5);
    EXPECT_DOUBLE_EQ(row.total, 120.0);
    EXPECT_DOUBLE_EQ(row.crossing, 28.0);
    EXPECT_DOUBLE_EQ(row.per_crossing, 28.0);
    EXPECT_EQ(row.figures.unknowns, 1234);

    auto alone = quasi3d::cell_result(isolated(under), solved(30.0, -7.0));
    EXPECT_DOUBLE_EQ(alone.run_length, 0.0);
    EXPECT_DOUBLE_EQ(alone.total, 0.0);
    EXPECT_DOUBLE_EQ(alone.crossing, 28.0);
    EXPECT_DOUBLE_EQ(alone.per_crossing, 28.0);

    auto end = quasi3d::cell_result(flush(under, 5.0), solved(30.0, -7.0));
    EXPECT_DOUBLE_EQ(end.run_length, 5.0);
    EXPECT_DOUBLE_EQ(end.total, 60.0);
    EXPECT_DOUBLE_EQ(end.crossing, 14.0);
    EXPECT_DOUBLE_EQ(end.per_crossing, 14.0);
}

TEST(CrossingCells, GarbledSolveFails) {
    CrossingCell cell = periodic(geometry("met2", "met3"), 2.5);
    EXPECT_THROW(quasi3d::cell_result(cell, solved(30.0, 0.0)), std::runtime_error);
    EXPECT_THROW(quasi3d::cell_result(cell, solved(30.0, 1e-9)), std::runtime_error);
    EXPECT_THROW(quasi3d::cell_result(cell, solved(0.0, -7.0)), std::runtime_error);
    EXPECT_THROW(quasi3d::cell_result(cell, solved(std::nan(""), -7.0)), std::runtime_error);

    field::Solution3 crossing_first = solved(30.0, -7.0);
    crossing_first.driven = {1, 0};
    EXPECT_THROW(quasi3d::cell_result(cell, crossing_first), std::runtime_error);
    EXPECT_THROW(quasi3d::cell_result(cell, field::Solution3{}), std::runtime_error);
    field::Solution3 one_column = solved(30.0, -7.0);
    one_column.rows.conservativeResize(2, 1);
    EXPECT_THROW(quasi3d::cell_result(cell, one_column), std::runtime_error);
}

// A solid crossing plane shields whatever lies beyond it, so a far plane there
// moves the coupling by mesh noise alone, while a far plane on the objective's
// own side takes field lines from the crossing plane.
TEST(CrossingCells, PlaneCouplingWithFarPlanes) {
    const auto& stack = kit_stack();
    quasi3d::SectionCache cache;

    CrossingGeometry under = geometry("met2", "met3");
    double plain = quasi3d::plane_coupling(stack, under, cache);
    CrossingGeometry beyond = under;
    beyond.far_above = "met4";
    double shielded = quasi3d::plane_coupling(stack, beyond, cache);
    CrossingGeometry near_side = under;
    near_side.far_below = "met1";
    double shared = quasi3d::plane_coupling(stack, near_side, cache);
    std::printf("met2 under met3: c_plane %.4f, with met4 %.4f, with met1 %.4f aF/um\n", plain, shielded, shared);
    EXPECT_LT(std::abs(shielded - plain), 1e-3 * plain);
    EXPECT_LT(shared, 0.9 * plain);

    CrossingGeometry over = geometry("met2", "met1");
    double below = quasi3d::plane_coupling(stack, over, cache);
    CrossingGeometry above = over;
    above.far_above = "met3";
    double taken = quasi3d::plane_coupling(stack, above, cache);
    std::printf("met2 over met1: c_plane %.4f, with met3 %.4f aF/um\n", below, taken);
    EXPECT_LT(taken, 0.9 * below);

    // met2 over met1 under a met3 plane is the section of met2 under met3 over a met1 plane
    EXPECT_EQ(cache.solves(), 4);
    EXPECT_EQ(cache.hits(), 1);
}

// Crossing lines as wide as their pitch make a solid plane, so the periodic
// cell must give the 2D figures per unit length. Needs the 3D solver.
TEST(CrossingCells, PlaneLimitIsThePlaneSolve) {
    const auto& stack = kit_stack();
    CrossingGeometry under = geometry("met2", "met3");
    CrossingCell cell = periodic(under, under.crossing_width);
    auto result = quasi3d::solve_cell(stack, cell, field::Limits3{});

    quasi3d::SectionCache cache;
    double plane = quasi3d::plane_coupling(stack, under, cache);
    field::CrossSection section;
    section.bands = stack.bands();
    const auto& met2 = stack.layer("met2");
    field::Box box{0.0, under.objective_width, met2.bottom, met2.top()};
    section.conductors.push_back({"objective", {box}, false});
    section.regions = stack.shells("met2", {box});
    quasi3d::add_plane(section, stack, stack.index("met3"));
    double total = cache.solve(section).maxwell(0, 0);

    std::printf("plane limit: 3D crossing %.4f, 2D %.4f aF/um; 3D total %.4f, 2D %.4f aF/um\n",
                result.crossing / result.run_length, plane, result.total / result.run_length, total);
    EXPECT_DOUBLE_EQ(result.run_length, under.crossing_width);
    EXPECT_LT(std::abs(result.crossing / result.run_length - plane), 0.01 * plane);
    EXPECT_LT(std::abs(result.total / result.run_length - total), 0.01 * total);
}
