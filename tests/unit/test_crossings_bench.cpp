#include <gtest/gtest.h>

#include <atomic>
#include <cmath>
#include <stdexcept>

#include "bench/crossings.h"

using namespace xtalk;

namespace {

quasi3d::CrossingGeometry met2_under_met3() {
    quasi3d::CrossingGeometry geometry;
    geometry.objective_layer = "met2";
    geometry.objective_width = 0.14;
    geometry.crossing_layer = "met3";
    geometry.crossing_width = 0.30;
    return geometry;
}

// delta_w 0.1 um at every gap and when isolated, so eta is a hand calculation
std::vector<quasi3d::CrossingPoint> flat_points(double delta_w) {
    std::vector<quasi3d::CrossingPoint> points;
    for (double pitch : {1.0, 2.5, 10.0}) {
        quasi3d::CrossingPoint point;
        point.pitch = pitch;
        point.gap = pitch - 0.30;
        point.plane_coupling = 10.0;
        point.delta_w = delta_w;
        point.coupling = (0.30 + 2.0 * delta_w) * 10.0;
        points.push_back(point);
    }
    quasi3d::CrossingPoint isolated;
    isolated.isolated = true;
    isolated.plane_coupling = 10.0;
    isolated.delta_w = delta_w;
    isolated.coupling = (0.30 + 2.0 * delta_w) * 10.0;
    points.push_back(isolated);
    return points;
}

bench::CellComparison comparison(double total_error, double coupling_error) {
    bench::CellComparison cell;
    cell.total_3d = 100.0;
    cell.total_blend = 100.0 * (1.0 + total_error / 100.0);
    cell.coupling_3d = 50.0;
    cell.coupling_blend = 50.0 * (1.0 + coupling_error / 100.0);
    return cell;
}

}  // namespace

TEST(CrossingsBench, PeriodicEtaIsWidthPlusTwoExtensionsOverPitch) {
    quasi3d::CrossingCell cell;
    cell.geometry = met2_under_met3();
    cell.pitch = 2.0;
    EXPECT_NEAR(bench::cell_eta(cell, flat_points(0.1)), (0.30 + 0.2) / 2.0, 1e-12);
}

TEST(CrossingsBench, FlushEtaCountsTheInsideExtensionOnly) {
    quasi3d::CrossingCell cell;
    cell.geometry = met2_under_met3();
    cell.kind = quasi3d::CellKind::flush_end;
    cell.run_length = 10.0;
    EXPECT_NEAR(bench::cell_eta(cell, flat_points(0.1)), (0.30 + 0.1) / 10.0, 1e-12);
}

TEST(CrossingsBench, IsolatedCellHasNoEta) {
    quasi3d::CrossingCell cell;
    cell.geometry = met2_under_met3();
    cell.kind = quasi3d::CellKind::isolated;
    EXPECT_THROW(bench::cell_eta(cell, flat_points(0.1)), std::invalid_argument);
}

TEST(CrossingsBench, CellLimitsJustPastEachEnd) {
    EXPECT_FALSE(comparison(9.99, 0.0).miss());
    EXPECT_TRUE(comparison(10.01, 0.0).miss());
    EXPECT_TRUE(comparison(-10.01, 0.0).miss());
    EXPECT_FALSE(comparison(0.0, 19.99).miss());
    EXPECT_TRUE(comparison(0.0, 20.01).miss());
    EXPECT_TRUE(comparison(0.0, -20.01).miss());
}

TEST(CrossingsBench, MedianInBothOrders) {
    std::vector<bench::CellComparison> cells = {comparison(1.0, 0.0), comparison(-7.0, 0.0), comparison(3.0, 0.0)};
    EXPECT_NEAR(bench::median_total_error(cells), 3.0, 1e-9);
    std::swap(cells[0], cells[2]);
    EXPECT_NEAR(bench::median_total_error(cells), 3.0, 1e-9);
    cells.push_back(comparison(-5.0, 0.0));
    EXPECT_NEAR(bench::median_total_error(cells), 4.0, 1e-9);
    EXPECT_THROW(bench::median_total_error({}), std::runtime_error);
}

TEST(CrossingsBench, GarbledComparisonFails) {
    bench::CellComparison cell = comparison(1.0, 1.0);
    cell.total_3d = 0.0;
    EXPECT_THROW(cell.total_error(), std::runtime_error);
    cell = comparison(1.0, 1.0);
    cell.coupling_blend = NAN;
    EXPECT_THROW(cell.coupling_error(), std::runtime_error);
}

TEST(CrossingsBench, PointErrorJustPastOnePercent) {
    quasi3d::CrossingPoint table = flat_points(0.2)[1];
    quasi3d::CrossingPoint recomputed = table;
    recomputed.delta_w = 0.2 * 1.0099;
    EXPECT_LT(bench::point_error(table, recomputed), 1.0);
    recomputed.delta_w = 0.2 * 1.0101;
    EXPECT_GT(bench::point_error(table, recomputed), 1.0);
    recomputed.delta_w = 0.2 * 0.9899;
    EXPECT_GT(bench::point_error(table, recomputed), 1.0);
    recomputed.pitch = 1.0;
    EXPECT_THROW(bench::point_error(table, recomputed), std::runtime_error);
}

TEST(CrossingsBench, TasksRunOnceAndFailuresComeBack) {
    std::atomic<int> runs{0};
    std::vector<std::function<void()>> tasks(7, [&] { ++runs; });
    bench::run_tasks(tasks, 3);
    EXPECT_EQ(runs.load(), 7);

    runs = 0;
    tasks[4] = [] { throw std::runtime_error("solve failed"); };
    EXPECT_THROW(bench::run_tasks(tasks, 2), std::runtime_error);
    EXPECT_EQ(runs.load(), 6);
    EXPECT_THROW(bench::run_tasks(tasks, 0), std::invalid_argument);
}

TEST(CrossingsBench, PredictedCellsOfAGeometry) {
    auto cells = bench::predicted_cells(met2_under_met3());
    ASSERT_EQ(cells.size(), 4u);
    EXPECT_EQ(cells[0].kind, quasi3d::CellKind::periodic);
    EXPECT_DOUBLE_EQ(cells[1].pitch, 3.5);
    EXPECT_EQ(cells[3].kind, quasi3d::CellKind::flush_end);
    EXPECT_DOUBLE_EQ(cells[3].run_length, 10.0);
}
