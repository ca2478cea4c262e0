#include <gtest/gtest.h>

#include <atomic>
#include <cmath>
#include <map>
#include <string>
#include <vector>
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

// Reach study with made-up mutuals and unknown counts, one per reach

namespace {

struct FakeCell {
    std::map<double, double> mutual;  // aF by reach
    std::map<double, long> unknowns;
    std::vector<double> solved;

    bench::ReachStudy study(long limit = 1000000) {
        auto count = [this](double reach) { return unknowns.count(reach) ? unknowns.at(reach) : 400000L; };
        auto solve = [this, count](double reach) {
            solved.push_back(reach);
            bench::ReachStep step;
            step.mutual = mutual.at(reach);
            step.figures.unknowns = count(reach);
            return step;
        };
        return bench::find_reach("cell", count, solve, limit);
    }
};

std::string refusal(FakeCell& cell, long limit = 1000000) {
    try {
        cell.study(limit);
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return {};
}

}  // namespace

// 100 to 103 is 3%, 103 to 104.0 is 0.97%, so 40 um is used
TEST(ReachStudy, StopsWhenTheMoveIsUnderOnePercent) {
    FakeCell cell{{{10.0, 100.0}, {20.0, 103.0}, {40.0, 104.0}, {80.0, 104.5}}, {}, {}};
    bench::ReachStudy study = cell.study();
    ASSERT_EQ(study.steps.size(), 3u);
    EXPECT_EQ(study.used().reach, 40.0);
    EXPECT_EQ(study.used().mutual, 104.0);
    EXPECT_NEAR(study.steps[1].move, 0.03, 1e-12);
    EXPECT_NEAR(study.used().move, 1.0 / 103.0, 1e-12);
    EXPECT_EQ(cell.solved, (std::vector<double>{10.0, 20.0, 40.0}));
}

// 100 to 101.01 is 1.01% and 100 to 101 exactly 1%, so neither stops at 20 um
TEST(ReachStudy, DoesNotStopJustPastOnePercent) {
    FakeCell past{{{10.0, 100.0}, {20.0, 101.01}, {40.0, 101.5}}, {}, {}};
    EXPECT_EQ(past.study().used().reach, 40.0);
    FakeCell exactly{{{10.0, 100.0}, {20.0, 101.0}, {40.0, 101.5}}, {}, {}};
    EXPECT_EQ(exactly.study().used().reach, 40.0);
    FakeCell under{{{10.0, 100.0}, {20.0, 100.99}, {40.0, 101.5}}, {}, {}};
    EXPECT_EQ(under.study().used().reach, 20.0);
}

// a falling mutual is judged by the size of its move alike
TEST(ReachStudy, FallingMutualInBothOrders) {
    FakeCell past{{{10.0, 100.0}, {20.0, 98.99}, {40.0, 98.5}}, {}, {}};
    EXPECT_EQ(past.study().used().reach, 40.0);
    FakeCell under{{{10.0, 100.0}, {20.0, 99.01}, {40.0, 98.5}}, {}, {}};
    EXPECT_EQ(under.study().used().reach, 20.0);
}

// one step is never enough, however the first mutual looks
TEST(ReachStudy, NeedsTwoReaches) {
    FakeCell cell{{{10.0, 100.0}, {20.0, 100.5}}, {}, {}};
    bench::ReachStudy study = cell.study();
    EXPECT_EQ(study.steps.size(), 2u);
    EXPECT_EQ(study.steps[0].move, 0.0);
}

// the review's vacuum figures at 5, 10 and 20 um move 5.4% and 1.7%, and the
// next reach needs more than the limit, so nothing is used
TEST(ReachStudy, FailsWhenTheUnknownLimitComesFirst) {
    FakeCell cell{{{5.0, 55.1}, {10.0, 58.1}, {20.0, 59.1}},
                  {{5.0, 300000}, {10.0, 450000}, {20.0, 800000}, {40.0, 1000001}},
                  {}};
    std::string message;
    try {
        auto count = [&](double reach) { return cell.unknowns.at(reach); };
        auto solve = [&](double reach) {
            bench::ReachStep step;
            step.mutual = cell.mutual.at(reach);
            return step;
        };
        bench::find_reach("vacuum", count, solve, 1000000, 5.0);
    } catch (const std::runtime_error& error) {
        message = error.what();
    }
    EXPECT_NE(message.find("reach 40 um needs 1000001 unknowns, past the limit of 1000000"), std::string::npos)
        << message;
    EXPECT_NE(message.find("5 um 55.10 aF, 10 um 58.10 aF, 20 um 59.10 aF"), std::string::npos) << message;
}

// exactly at the limit the reach is still solved
TEST(ReachStudy, UnknownLimitIsInclusive) {
    FakeCell at{{{10.0, 100.0}, {20.0, 103.0}, {40.0, 103.5}}, {{40.0, 1000000}}, {}};
    EXPECT_EQ(at.study().used().reach, 40.0);
    FakeCell past{{{10.0, 100.0}, {20.0, 103.0}, {40.0, 103.5}}, {{40.0, 1000001}}, {}};
    EXPECT_NE(refusal(past).find("reach 40 um needs 1000001 unknowns"), std::string::npos);
    EXPECT_EQ(past.solved, (std::vector<double>{10.0, 20.0}));
    FakeCell first{{{10.0, 100.0}}, {{10.0, 2000000}}, {}};
    EXPECT_NE(refusal(first).find("no step solved"), std::string::npos);
}

TEST(ReachStudy, StopsAfterItsStepCount) {
    FakeCell cell;
    double mutual = 100.0;
    for (double reach = 10.0; reach < 1e5; reach *= 2.0, mutual *= 1.05) cell.mutual[reach] = mutual;
    EXPECT_NE(refusal(cell).find("still moves by 5%"), std::string::npos) << refusal(cell);
    EXPECT_EQ(cell.solved.size(), static_cast<std::size_t>(bench::kMaxReachSteps));
}

TEST(ReachStudy, GarbledMutualFails) {
    for (double bad : {0.0, -3.0, std::nan("")}) {
        FakeCell cell{{{10.0, 100.0}, {20.0, bad}}, {}, {}};
        EXPECT_NE(refusal(cell).find("is not a positive number"), std::string::npos) << bad;
    }
    FakeCell cell{{{10.0, 100.0}}, {}, {}};
    EXPECT_NE(refusal(cell).find("cell at reach 20 um"), std::string::npos) << refusal(cell);
    EXPECT_THROW(bench::find_reach("cell", [](double) { return 1L; }, [](double) { return bench::ReachStep{}; },
                                   1000000, 0.0),
                 std::invalid_argument);
}
