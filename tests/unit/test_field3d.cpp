#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <limits>

#include "field/cross_section.h"
#include "field/solver3d.h"
#include "stack/stack.h"
#include "kit_stack.h"

using namespace xtalk;
using namespace xtalk::field;

namespace {

Conductor3 block(const std::string& name, Box3 box) { return Conductor3{name, {box}, false}; }

// A lower line along x under an upper line along y, both centred on the
// origin, in one band. A quarter holds x and y from 0 with mirror walls at 0.
constexpr double kReach = 2.0;
constexpr double kHalfWidth = 0.1;

Section3 crossing(bool quarter) {
    double low = quarter ? 0.0 : -kReach;
    double middle = quarter ? 0.0 : -kHalfWidth;
    Section3 section;
    section.bands = {{0.0, 2.0, 4.0}};
    section.domain = {low, kReach, low, kReach};
    section.conductors = {block("lower", {low, kReach, middle, kHalfWidth, 0.5, 0.7}),
                          block("upper", {middle, kHalfWidth, low, kReach, 1.0, 1.2})};
    return section;
}

void expect_invalid(const Section3& section, const std::vector<int>& driven, const std::string& fragment) {
    try {
        solve3d(section, driven);
        ADD_FAILURE() << "no exception, expected one naming '" << fragment << "'";
    } catch (const std::invalid_argument& error) {
        EXPECT_NE(std::string(error.what()).find(fragment), std::string::npos) << error.what();
    }
}

Eigen::MatrixXd matrix(std::initializer_list<std::initializer_list<double>> rows) {
    Eigen::MatrixXd result(static_cast<Eigen::Index>(rows.size()), static_cast<Eigen::Index>(rows.begin()->size()));
    Eigen::Index i = 0;
    for (const auto& row : rows) {
        Eigen::Index j = 0;
        for (double value : row) result(i, j++) = value;
        ++i;
    }
    return result;
}

Eigen::VectorXd vector(std::initializer_list<double> values) {
    Eigen::VectorXd result(static_cast<Eigen::Index>(values.size()));
    Eigen::Index i = 0;
    for (double value : values) result(i++) = value;
    return result;
}

const double kNan = std::numeric_limits<double>::quiet_NaN();

}  // namespace

// second opinions

TEST(Field3, ParallelPlate) {
    // The plate reaches all four walls, so the field under it is uniform and
    // eps A / d is exact.
    constexpr double kHeight = 1.0;
    Section3 section;
    section.bands = {{0.0, 4.0, 3.9}};
    section.domain = {0.0, 2.0, 0.0, 1.5};
    section.conductors = {block("plate", {0.0, 2.0, 0.0, 1.5, kHeight, kHeight + 0.3})};

    Solution3 solution = solve3d(section, {0});
    double plate = kEpsilon0 * 3.9 * 2.0 * 1.5 / kHeight;
    std::printf("parallel plate: Q = %.4f aF, 2W = %.4f aF, eps A / d = %.4f aF, %ld unknowns\n",
                solution.rows(0, 0), solution.twice_energy(0), plate, solution.figures.unknowns);
    EXPECT_NEAR(solution.rows(0, 0) / plate, 1.0, 0.02);
    EXPECT_NEAR(solution.twice_energy(0) / plate, 1.0, 0.02);
}

// Crossing lines as wide as their pitch are a solid layer, so the objective's
// coupling per unit length must be the 2D solve of the line beside a plane.
// The 3D domain is the 2D one mirrored through the line's middle, and the
// layer is a box to every wall or a plane.
void expect_plane_limit(const std::string& objective_layer, const std::string& plane_layer, bool plane) {
    const stack::Stack& stack = kit_stack();
    const stack::Layer& objective = stack.layer(objective_layer);
    const stack::Layer& layer = stack.layer(plane_layer);
    constexpr double kWidth = 0.14;
    constexpr double kLength = 0.5;
    Limits limits2d;

    CrossSection section2d;
    section2d.bands = stack.bands();
    section2d.conductors = {{"objective", {{-0.5 * kWidth, 0.5 * kWidth, objective.bottom, objective.top()}}, false},
                            {"layer", {{0.0, 0.0, layer.bottom, layer.top()}}, true}};
    Solution solution2d = solve(section2d, limits2d);
    double coupling2d = -solution2d.maxwell(0, 1);

    double reach = 0.5 * kWidth + limits2d.side_margin;
    Section3 section;
    section.bands = stack.bands();
    section.domain = {0.0, kLength, 0.0, reach};
    section.conductors = {block("objective", {0.0, kLength, 0.0, 0.5 * kWidth, objective.bottom, objective.top()}),
                          {"layer", {{0.0, kLength, 0.0, reach, layer.bottom, layer.top()}}, plane}};
    Solution3 solution = solve3d(section, {0, 1});
    double coupling3d = -2.0 * solution.rows(0, 1) / kLength;

    std::printf("%s line, solid %s as a %s: 2D %.3f aF/um, 3D %.3f aF/um (%+.3f%%), %ld unknowns, %.2f s, "
                "dominance margin %.3g\n",
                objective_layer.c_str(), plane_layer.c_str(), plane ? "plane" : "box", coupling2d, coupling3d,
                100.0 * (coupling3d / coupling2d - 1.0), solution.figures.unknowns, solution.figures.seconds,
                solution.figures.worst_dominance_margin);
    EXPECT_NEAR(coupling3d / coupling2d, 1.0, 0.01);
}

TEST(Field3, SolidLayerAboveIsThePlaneSolve) { expect_plane_limit("met2", "met3", false); }

TEST(Field3, SolidLayerBelowIsThePlaneSolve) { expect_plane_limit("met2", "met1", false); }

TEST(Field3, PlaneAboveIsThePlaneSolve) { expect_plane_limit("met2", "met3", true); }

TEST(Field3, PlaneBelowIsThePlaneSolve) { expect_plane_limit("met2", "met1", true); }

TEST(Field3, QuarterWithMirrorWallsIsTheFullDomain) {
    Solution3 quarter = solve3d(crossing(true), {0, 1});
    Solution3 full = solve3d(crossing(false), {0, 1});
    for (Eigen::Index row = 0; row < 2; ++row)
        for (Eigen::Index column = 0; column < 2; ++column) {
            double ratio = 4.0 * quarter.rows(row, column) / full.rows(row, column);
            std::printf("crossing: rows(%ld, %ld) quarter x 4 %.3f aF, full %.3f aF, ratio %.5f\n", row, column,
                        4.0 * quarter.rows(row, column), full.rows(row, column), ratio);
            EXPECT_NEAR(ratio, 1.0, 0.01);
        }
    std::printf("crossing: %ld and %ld unknowns, %.2f and %.2f s\n", quarter.figures.unknowns, full.figures.unknowns,
                quarter.figures.seconds, full.figures.seconds);

    // coupling is negative and each row is dominant
    EXPECT_LT(full.rows(0, 1), 0.0);
    EXPECT_LT(full.rows(1, 0), 0.0);
    EXPECT_GT(full.figures.worst_dominance_margin, 0.0);
    EXPECT_LE(full.figures.worst_symmetry, 1e-3);
    EXPECT_LE(full.figures.worst_charge_energy, 0.01);
    ASSERT_EQ(full.figures.iterations.size(), 2u);
    ASSERT_EQ(full.figures.residuals.size(), 2u);
    EXPECT_LE(full.figures.residuals[0], Limits3{}.tolerance);
    EXPECT_GT(full.figures.megabytes, 0.0);
}

// limits

TEST(Field3, UnknownCountMatchesTheNodes) {
    // Two overlapping boxes of one conductor must count their shared nodes once.
    Section3 section = crossing(true);
    section.conductors[0].boxes.push_back({0.0, 0.3, 0.0, 0.3, 0.5, 0.7});
    Grid3 grid = build_grid3(section, Limits3{});

    long fixed = 0;
    size_t columns = grid.x.size(), rows = grid.y.size(), layers = grid.z.size();
    for (size_t k = 0; k < layers; ++k)
        for (size_t j = 0; j < rows; ++j)
            for (size_t i = 0; i < columns; ++i) {
                bool held = k == 0;
                for (const auto& box : grid.conductor_nodes)
                    held = held || (i >= box.i0 && i <= box.i1 && j >= box.j0 && j <= box.j1 && k >= box.k0 &&
                                    k <= box.k1);
                if (held) ++fixed;
            }
    EXPECT_EQ(grid.nodes, static_cast<long>(columns * rows * layers));
    EXPECT_EQ(grid.unknowns, grid.nodes - fixed);
}

TEST(Field3, UnknownLimitJustPastAndAt) {
    Section3 section = crossing(true);
    Limits3 limits;
    long count = build_grid3(section, limits).unknowns;

    limits.max_unknowns = count - 1;
    try {
        solve3d(section, {0, 1}, limits);
        ADD_FAILURE() << "a grid of " << count << " unknowns passed a limit of " << count - 1;
    } catch (const Solve3Error& error) {
        EXPECT_NE(std::string(error.what()).find(std::to_string(count)), std::string::npos) << error.what();
        EXPECT_EQ(error.figures().unknowns, count);
        EXPECT_TRUE(error.figures().iterations.empty());
    }

    limits.max_unknowns = count;
    Solution3 solution = solve3d(section, {0, 1}, limits);
    EXPECT_EQ(solution.figures.unknowns, count);
}

TEST(Field3, NoConvergenceFailsWithTheFigures) {
    Limits3 limits;
    limits.max_iterations = 2;
    try {
        solve3d(crossing(true), {0, 1}, limits);
        ADD_FAILURE() << "two iterations converged";
    } catch (const Solve3Error& error) {
        std::string message = error.what();
        EXPECT_NE(message.find("did not converge"), std::string::npos) << message;
        EXPECT_NE(message.find("'lower'"), std::string::npos) << message;
        const Figures3& figures = error.figures();
        EXPECT_GT(figures.unknowns, 0);
        ASSERT_EQ(figures.iterations.size(), 1u);
        EXPECT_EQ(figures.iterations[0], 2);
        ASSERT_EQ(figures.residuals.size(), 1u);
        EXPECT_GT(figures.residuals[0], limits.tolerance);
        EXPECT_NE(message.find(std::to_string(figures.unknowns)), std::string::npos) << message;
    }
}

TEST(Field3, FailedCheckThrowsWithTheFigures) {
    Limits3 limits;
    limits.charge_energy = 1e-6;
    try {
        solve3d(crossing(true), {0, 1}, limits);
        ADD_FAILURE() << "charge against energy passed at 1e-6";
    } catch (const Solve3Error& error) {
        EXPECT_NE(std::string(error.what()).find("charge against energy off by"), std::string::npos) << error.what();
        EXPECT_GT(error.figures().worst_charge_energy, 1e-6);
        EXPECT_EQ(error.figures().iterations.size(), 2u);
    }

    limits = Limits3{};
    limits.symmetry = 0.0;
    try {
        solve3d(crossing(true), {0, 1}, limits);
        ADD_FAILURE() << "symmetry passed at 0";
    } catch (const Solve3Error& error) {
        EXPECT_NE(std::string(error.what()).find("symmetry off by"), std::string::npos) << error.what();
        EXPECT_GT(error.figures().worst_symmetry, 0.0);
    }
}

TEST(Field3, BadLimitsFail) {
    Limits3 limits;
    limits.corner_cell = 0.0;
    EXPECT_THROW(solve3d(crossing(true), {0}, limits), std::invalid_argument);
    limits = Limits3{};
    limits.tolerance = kNan;
    EXPECT_THROW(solve3d(crossing(true), {0}, limits), std::invalid_argument);
    limits = Limits3{};
    limits.max_iterations = 0;
    EXPECT_THROW(solve3d(crossing(true), {0}, limits), std::invalid_argument);

    limits = Limits3{};
    limits.grading = 1.0;
    EXPECT_NO_THROW(build_grid3(crossing(true), limits));
    limits.grading = 1.0 + 1e-9;
    EXPECT_THROW(build_grid3(crossing(true), limits), std::invalid_argument);
    EXPECT_THROW(solve3d(crossing(true), {0}, limits), std::invalid_argument);
    limits.grading = 0.0;
    EXPECT_THROW(build_grid3(crossing(true), limits), std::invalid_argument);
}

TEST(Field3, SlowerGradingGivesMoreLines) {
    Limits3 limits;
    Grid3 coarse = build_grid3(crossing(true), limits);
    limits.grading = 0.15;
    Grid3 fine = build_grid3(crossing(true), limits);
    EXPECT_GT(fine.x.size(), coarse.x.size());
    EXPECT_GT(fine.z.size(), coarse.z.size());

    // next to the upper line's edge at x = 0.1 the cells grow by about 1 + grading
    auto edge = std::lower_bound(fine.x.begin(), fine.x.end(), kHalfWidth - 1e-9) - fine.x.begin();
    double first = fine.x[static_cast<size_t>(edge) + 1] - fine.x[static_cast<size_t>(edge)];
    double second = fine.x[static_cast<size_t>(edge) + 2] - fine.x[static_cast<size_t>(edge) + 1];
    EXPECT_NEAR(first, limits.corner_cell, 0.2 * limits.corner_cell);
    EXPECT_NEAR(second / first, 1.15, 0.1);
}

// garbled geometry

TEST(Field3, GarbledGeometryFails) {
    Section3 section = crossing(true);
    section.conductors[1].boxes[0].x1 = std::numeric_limits<double>::infinity();
    expect_invalid(section, {0}, "not finite");

    section = crossing(true);
    section.conductors[1].boxes[0].x1 = section.conductors[1].boxes[0].x0;
    expect_invalid(section, {0}, "zero or negative size");

    section = crossing(true);
    section.conductors[1].boxes[0].y1 = kReach + 0.5;
    expect_invalid(section, {0}, "outside the domain");

    section = crossing(true);
    section.conductors[0].boxes[0].z0 = -0.1;
    expect_invalid(section, {0}, "reaches the substrate");

    section = crossing(true);
    section.conductors[1].boxes[0].z1 = 2.5;
    expect_invalid(section, {0}, "above the top band");

    section = crossing(true);
    section.regions = {{{0.0, 0.5, 0.0, 0.5, 0.6, 0.9}, 3.0}};
    expect_invalid(section, {0}, "region 0 cuts into conductor 0 'lower'");

    section = crossing(true);
    section.conductors[1].boxes[0].z0 = 0.7;
    expect_invalid(section, {0}, "overlap or touch");

    section = crossing(true);
    section.conductors.push_back({"plane", {{0.0, 0.0, 0.0, 0.0, 1.1, 1.3}}, true});
    expect_invalid(section, {0}, "overlap or touch");

    section = crossing(true);
    section.domain.y1 = section.domain.y0;
    expect_invalid(section, {0}, "domain is empty");

    section = crossing(true);
    section.bands.clear();
    expect_invalid(section, {0}, "no dielectric bands");

    section = crossing(true);
    section.conductors[0].boxes.clear();
    expect_invalid(section, {0}, "has no boxes");

    expect_invalid(crossing(true), {2}, "out of range");
    expect_invalid(crossing(true), {-1}, "out of range");
    expect_invalid(crossing(true), {0, 0}, "repeated");
    expect_invalid(crossing(true), {}, "no driven conductor");
}

TEST(Field3, BoxOnAWallAndRegionPastItPass) {
    // The lower line runs into both x walls, and the region over it crosses
    // the y wall at 0, which is clipped away.
    Section3 section = crossing(true);
    section.regions = {{{0.0, kReach, -0.1, 0.3, 0.7, 0.9}, 3.0}};
    Grid3 grid = build_grid3(section, Limits3{});
    ASSERT_EQ(grid.regions.size(), 1u);
    EXPECT_EQ(grid.regions[0].j0, 0u);
    EXPECT_EQ(grid.regions[0].i1, grid.x.size() - 1);
    EXPECT_DOUBLE_EQ(grid.cell_eps_r(0, 0, grid.regions[0].k0), 3.0);
    EXPECT_DOUBLE_EQ(grid.cell_eps_r(0, 0, grid.regions[0].k1), 4.0);
}

// checks on driven rows

TEST(Field3Checks, ChargeEnergyPicksWorstInBothOrders) {
    // conductor 1 is not driven
    Eigen::MatrixXd rows = matrix({{100.0, -10.0, -20.0}, {-20.0, -10.0, 200.0}});
    CheckResult first = check_driven_charge_energy(rows, {0, 2}, vector({99.0, 199.0}), 0.01);
    EXPECT_EQ(first.row, 0);
    EXPECT_NEAR(first.worst, 0.01, 1e-12);
    EXPECT_TRUE(first.pass);

    CheckResult second = check_driven_charge_energy(rows, {0, 2}, vector({99.5, 197.0}), 0.01);
    EXPECT_EQ(second.row, 2);
    EXPECT_NEAR(second.worst, 0.015, 1e-12);
    EXPECT_FALSE(second.pass);
}

TEST(Field3Checks, ChargeEnergyJustPast) {
    Eigen::MatrixXd rows = matrix({{100.0, -10.0}});
    EXPECT_TRUE(check_driven_charge_energy(rows, {0}, vector({99.0001}), 0.01).pass);
    EXPECT_FALSE(check_driven_charge_energy(rows, {0}, vector({98.9999}), 0.01).pass);
    EXPECT_FALSE(check_driven_charge_energy(rows, {0}, vector({101.0001}), 0.01).pass);
}

TEST(Field3Checks, SymmetryPicksWorstInBothOrders) {
    // rows(k, j) is C(j, driven[k]); pair (0, 1) is off by 0.2 and pair (1, 2) by 0.1
    Eigen::MatrixXd rows = matrix({{100.0, -10.2, -5.0}, {-10.0, 100.0, -20.0}, {-5.0, -20.1, 100.0}});
    CheckResult first = check_driven_symmetry(rows, {0, 1, 2}, 1e-3);
    EXPECT_EQ(first.row, 0);
    EXPECT_EQ(first.column, 1);
    EXPECT_NEAR(first.worst, 2e-3, 1e-12);
    EXPECT_FALSE(first.pass);

    rows = matrix({{100.0, -10.1, -5.0}, {-10.0, 100.0, -20.0}, {-5.0, -20.2, 100.0}});
    CheckResult second = check_driven_symmetry(rows, {0, 1, 2}, 1e-3);
    EXPECT_EQ(second.row, 1);
    EXPECT_EQ(second.column, 2);
    EXPECT_NEAR(second.worst, 2e-3, 1e-12);

    // driven in another order maps back to the same conductors
    Eigen::MatrixXd swapped(3, 3);
    swapped << rows.row(2), rows.row(0), rows.row(1);
    CheckResult third = check_driven_symmetry(swapped, {2, 0, 1}, 1e-3);
    EXPECT_EQ(std::min(third.row, third.column), 1);
    EXPECT_EQ(std::max(third.row, third.column), 2);
    EXPECT_NEAR(third.worst, 2e-3, 1e-12);
}

TEST(Field3Checks, SymmetryJustPast) {
    Eigen::MatrixXd rows = matrix({{100.0, -10.0999}, {-10.0, 100.0}});
    EXPECT_TRUE(check_driven_symmetry(rows, {0, 1}, 1e-3).pass);
    rows(0, 1) = -10.1001;
    EXPECT_FALSE(check_driven_symmetry(rows, {0, 1}, 1e-3).pass);
    // a single driven conductor has no pair
    CheckResult single = check_driven_symmetry(matrix({{100.0, -10.0}}), {0}, 1e-3);
    EXPECT_TRUE(single.pass);
    EXPECT_EQ(single.row, -1);
}

TEST(Field3Checks, DominancePicksLeastInBothOrders) {
    // conductor 2 is a plane, so its column is ground
    std::vector<bool> plane{false, false, true};
    Eigen::MatrixXd rows = matrix({{100.0, -60.0, -40.0}, {-30.0, 100.0, -70.0}});
    CheckResult first = check_driven_dominance(rows, {0, 1}, plane);
    EXPECT_EQ(first.row, 0);
    EXPECT_NEAR(first.worst, 0.4, 1e-12);
    EXPECT_TRUE(first.pass);

    rows = matrix({{100.0, -30.0, -70.0}, {-60.0, 100.0, -40.0}});
    CheckResult second = check_driven_dominance(rows, {0, 1}, plane);
    EXPECT_EQ(second.row, 1);
    EXPECT_NEAR(second.worst, 0.4, 1e-12);

    // a driven plane row is skipped
    CheckResult planes_only = check_driven_dominance(matrix({{-10.0, -10.0, 20.0}}), {2}, plane);
    EXPECT_TRUE(planes_only.pass);
    EXPECT_EQ(planes_only.row, -1);
}

TEST(Field3Checks, DominanceIsStrict) {
    std::vector<bool> plane{false, false};
    EXPECT_FALSE(check_driven_dominance(matrix({{100.0, -100.0}}), {0}, plane).pass);
    EXPECT_TRUE(check_driven_dominance(matrix({{100.0, -99.999}}), {0}, plane).pass);
}

TEST(Field3Checks, GarbledRowsFail) {
    Eigen::MatrixXd rows = matrix({{100.0, -10.0}, {-10.0, 100.0}});
    std::vector<bool> plane{false, false};
    EXPECT_THROW(check_driven_symmetry(rows, {0}, 1e-3), std::invalid_argument);
    EXPECT_THROW(check_driven_symmetry(rows, {0, 2}, 1e-3), std::invalid_argument);
    EXPECT_THROW(check_driven_symmetry(rows, {1, 1}, 1e-3), std::invalid_argument);
    EXPECT_THROW(check_driven_charge_energy(rows, {0, 1}, vector({100.0}), 0.01), std::invalid_argument);
    EXPECT_THROW(check_driven_charge_energy(rows, {0, 1}, vector({100.0, kNan}), 0.01), std::invalid_argument);
    EXPECT_THROW(check_driven_dominance(rows, {0, 1}, {false}), std::invalid_argument);

    Eigen::MatrixXd broken = rows;
    broken(1, 0) = kNan;
    EXPECT_THROW(check_driven_dominance(broken, {0, 1}, plane), std::invalid_argument);
    broken = rows;
    broken(1, 1) = 0.0;
    EXPECT_THROW(check_driven_dominance(broken, {0, 1}, plane), std::invalid_argument);
    EXPECT_THROW(check_driven_symmetry(broken, {0, 1}, 1e-3), std::invalid_argument);
    EXPECT_THROW(check_driven_charge_energy(broken, {0, 1}, vector({100.0, 100.0}), 0.01), std::invalid_argument);
}
