#include <gtest/gtest.h>

#include <cmath>

#include "xtalk/sweep.h"

using namespace xtalk;
using crosstalk::WorkerResult;

namespace {

crosstalk::WorkerTask task() {
    crosstalk::WorkerTask task;
    task.deck = "/tmp/deck-rise.sp";
    task.liberty = "/tmp/tt.lib";
    task.cache = "/tmp/cache";
    task.driver = "dlclkp_1";
    task.edge = spice::Edge::fall;
    task.direction = crosstalk::Direction::opposite;
    task.glitch = true;
    task.clock_slew = 0.1e-9;
    task.tail = 1.5e-9;
    task.victim_driver = "n_drv_v_q";
    task.victim_receiver = "n_rcv_v_d";
    task.aggressor_near = "n_drv_a1_q";
    return task;
}

WorkerResult result(double first_glitch, double second_glitch) {
    WorkerResult result;
    result.quiet = {3.15e-9, 3.4e-9, 3.5e-9, 3.6e-9, 3.51e-9, 3.52e-9, 3.54e-9};
    crosstalk::Series series;
    series.slew = 0.06e-9;
    series.grid = {-0.2e-9, 0.0, 0.2e-9};
    series.samples = {{-0.2e-9, 390e-12, 370e-12},
                      {0.0, 450e-12, 420e-12},
                      {0.1e-9, 540e-12, 510e-12},
                      {0.11e-9, 390e-12, 371e-12},
                      {0.2e-9, 390e-12, 372e-12}};
    series.breaks = {0.105e-9};
    result.series.push_back(series);
    result.glitches = {{0.06e-9, first_glitch}, {0.3e-9, second_glitch}};
    result.runs = 9;
    return result;
}

}  // namespace

TEST(Sweep, TaskRoundTrip) {
    crosstalk::WorkerTask back = crosstalk::task_from_json(crosstalk::task_json(task()));
    EXPECT_EQ(back.deck, "/tmp/deck-rise.sp");
    EXPECT_EQ(back.driver, "dlclkp_1");
    EXPECT_EQ(back.edge, spice::Edge::fall);
    EXPECT_EQ(back.direction, crosstalk::Direction::opposite);
    EXPECT_TRUE(back.glitch);
    EXPECT_EQ(back.settings.slews, task().settings.slews);
    EXPECT_EQ(back.aggressor_near, "n_drv_a1_q");
    EXPECT_TRUE(back.probes.empty());

    crosstalk::WorkerTask probing = task();
    probing.probes = {{0.06e-9, -0.12e-9}, {0.3e-9, 0.05e-9}};
    back = crosstalk::task_from_json(crosstalk::task_json(probing));
    ASSERT_EQ(back.probes.size(), 2u);
    EXPECT_DOUBLE_EQ(back.probes[0].alignment, -0.12e-9);
    EXPECT_DOUBLE_EQ(back.probes[1].slew, 0.3e-9);
}

TEST(Sweep, GarbledTaskFails) {
    nlohmann::json json = crosstalk::task_json(task());
    json["edge"] = "sideways";
    EXPECT_THROW(crosstalk::task_from_json(json), std::runtime_error);
    json = crosstalk::task_json(task());
    json.erase("deck");
    EXPECT_ANY_THROW(crosstalk::task_from_json(json));
    json = crosstalk::task_json(task());
    json.erase("driver");
    EXPECT_ANY_THROW(crosstalk::task_from_json(json));
    json = crosstalk::task_json(task());
    json["driver"] = "nokit_1";
    EXPECT_THROW(crosstalk::task_from_json(json), std::runtime_error);
    json = crosstalk::task_json(task());
    json["alignments"] = 1;
    EXPECT_THROW(crosstalk::task_from_json(json), std::runtime_error);
    json = crosstalk::task_json(task());
    json["slews"] = std::vector<double>{};
    EXPECT_THROW(crosstalk::task_from_json(json), std::runtime_error);
    json = crosstalk::task_json(task());
    json["probes"] = nlohmann::json::array({nlohmann::json::array({0.06e-9})});
    EXPECT_THROW(crosstalk::task_from_json(json), std::runtime_error);
    json["probes"] = nlohmann::json::array({nlohmann::json::array({-0.06e-9, 0.0})});
    EXPECT_THROW(crosstalk::task_from_json(json), std::runtime_error);
    json.erase("probes");
    EXPECT_ANY_THROW(crosstalk::task_from_json(json));
}

TEST(Sweep, ResultRoundTrip) {
    WorkerResult back = crosstalk::result_from_json(crosstalk::result_json(result(0.3, 0.1)));
    EXPECT_DOUBLE_EQ(back.quiet.driver_middle, 3.5e-9);
    ASSERT_EQ(back.series.size(), 1u);
    EXPECT_EQ(back.series[0].samples.size(), 5u);
    EXPECT_EQ(back.series[0].breaks, std::vector<double>{0.105e-9});
    EXPECT_DOUBLE_EQ(back.glitches[1].peak, 0.1);
    EXPECT_EQ(back.runs, 9);
    EXPECT_DOUBLE_EQ(back.series[0].samples[2].driver, 510e-12);
    EXPECT_DOUBLE_EQ(back.quiet.driver(), 3.51e-9 - 3.15e-9);

    WorkerResult probed = result(0.3, 0.1);
    probed.probes = {{{0.06e-9, -0.05e-9}, {-0.05e-9, 400e-12, 380e-12}}};
    back = crosstalk::result_from_json(crosstalk::result_json(probed));
    ASSERT_EQ(back.probes.size(), 1u);
    EXPECT_DOUBLE_EQ(back.probes[0].probe.alignment, -0.05e-9);
    EXPECT_DOUBLE_EQ(back.probes[0].sample.delay, 400e-12);
    EXPECT_DOUBLE_EQ(back.probes[0].sample.driver, 380e-12);

    // a sample without its driver delay is refused
    nlohmann::json garbled = crosstalk::result_json(result(0.3, 0.1));
    garbled["series"][0]["samples"][1] = nlohmann::json::array({0.0, 450e-12});
    EXPECT_THROW(crosstalk::result_from_json(garbled), std::runtime_error);
}

// window from the victim's 20% and 80% times at the driver, 1.5 slews either side
TEST(Sweep, GridSpansTheWindow) {
    crosstalk::Quiet quiet{3.15e-9, 3.4e-9, 3.5e-9, 3.6e-9, 3.51e-9, 3.52e-9, 3.54e-9};
    auto grid = crosstalk::alignment_grid(quiet, 0.1e-9, 5);
    ASSERT_EQ(grid.size(), 5u);
    EXPECT_NEAR(grid.front(), -0.1e-9 - 0.15e-9, 1e-18);
    EXPECT_NEAR(grid.back(), 0.1e-9 + 0.15e-9, 1e-18);
    EXPECT_NEAR(grid[1] - grid[0], 0.125e-9, 1e-18);
    EXPECT_THROW(crosstalk::alignment_grid(quiet, 0.1e-9, 1), std::invalid_argument);
}

TEST(Sweep, NoiseFailureJustPastHalfTheSupplyInBothOrders) {
    double worst = 0.0;
    EXPECT_FALSE(crosstalk::noise_failure({result(0.8999, 0.2)}, 1.8, &worst));
    EXPECT_NEAR(worst, 0.8999, 1e-12);
    EXPECT_TRUE(crosstalk::noise_failure({result(0.2, 0.9001)}, 1.8, &worst));
    EXPECT_NEAR(worst, 0.9001, 1e-12);
    EXPECT_TRUE(crosstalk::noise_failure({result(0.9001, 0.2)}, 1.8));
    EXPECT_TRUE(crosstalk::noise_failure({result(0.1, 0.1), result(0.95, 0.1)}, 1.8));
    EXPECT_TRUE(crosstalk::noise_failure({result(0.95, 0.1), result(0.1, 0.1)}, 1.8));
    WorkerResult none = result(0.1, 0.1);
    none.glitches.clear();
    EXPECT_THROW(crosstalk::noise_failure({none}, 1.8), std::runtime_error);
}

TEST(Sweep, TableKeepsGridAndRefinedPointsApart) {
    crosstalk::DelayTable table = crosstalk::table_of(result(0.1, 0.1));
    EXPECT_EQ(table.alignments.size(), 3u);
    EXPECT_EQ(table.delay[0].size(), 3u);
    EXPECT_EQ(table.refined[0].size(), 2u);
    EXPECT_NEAR(crosstalk::worst(table, 0.06e-9, true), 540e-12, 1e-18);
    EXPECT_NEAR(crosstalk::worst(table, 0.06e-9, false), 390e-12, 1e-18);
    EXPECT_NEAR(crosstalk::worst_sample(table, 0.06e-9, true).driver, 510e-12, 1e-18);
    EXPECT_NEAR(crosstalk::worst_sample(table, 0.06e-9, false).driver, 370e-12, 1e-18);
    // just left of the break the table keeps the late side's value
    EXPECT_NEAR(crosstalk::interpolate(table, 0.06e-9, 0.104e-9), 540e-12, 1e-15);
    EXPECT_NEAR(crosstalk::interpolate(table, 0.06e-9, 0.106e-9), 390e-12, 1e-15);

    WorkerResult uneven = result(0.1, 0.1);
    uneven.series.push_back(uneven.series.front());
    uneven.series.back().slew = 0.3e-9;
    uneven.series.back().grid = {-0.3e-9, 0.0, 0.3e-9};
    EXPECT_THROW(crosstalk::table_of(uneven), std::runtime_error);
}

TEST(Sweep, CsvCarriesEveryKindOfRow) {
    std::string csv = crosstalk::tables_csv({result(0.3, 0.1)});
    EXPECT_NE(csv.find("rise,same,quiet_stage_ps,,,390.0000"), std::string::npos) << csv;
    EXPECT_NE(csv.find("rise,same,delay_ps,60.000,0.0000,450.0000"), std::string::npos) << csv;
    EXPECT_NE(csv.find("rise,same,refined_ps,60.000,100.0000,540.0000"), std::string::npos) << csv;
    EXPECT_NE(csv.find("rise,same,driver_ps,60.000,100.0000,510.0000"), std::string::npos) << csv;
    EXPECT_NE(csv.find("rise,same,quiet_driver_ps,,,360.0000"), std::string::npos) << csv;
    EXPECT_NE(csv.find("rise,same,break,60.000,105.0000,"), std::string::npos) << csv;
    EXPECT_NE(csv.find("rise,same,glitch_mv,300.000,,100.0000"), std::string::npos) << csv;
}

TEST(Sweep, GlitchTableOfAWorker) {
    crosstalk::GlitchTable table = crosstalk::glitch_table_of(result(0.3, 0.1));
    EXPECT_EQ(table.slews, (std::vector<double>{0.06e-9, 0.3e-9}));
    EXPECT_NEAR(crosstalk::glitch_at(table, 0.15e-9), 0.3 * std::pow(1.0 / 3.0, std::log(2.5) / std::log(5.0)), 1e-12);
    EXPECT_THROW(crosstalk::glitch_table_of(result(0.3, 0.0)), std::invalid_argument);
    WorkerResult none = result(0.3, 0.1);
    none.glitches.clear();
    EXPECT_THROW(crosstalk::glitch_table_of(none), std::invalid_argument);
}

namespace {

// one slew on alignments -0.2 to 0.2 ns, the given delays on the grid
crosstalk::DelayTable table_with(const std::vector<double>& delays) {
    crosstalk::DelayTable table;
    table.slews = {0.06e-9};
    table.alignments = {-0.2e-9, -0.1e-9, 0.0, 0.1e-9, 0.2e-9};
    table.delay = {delays};
    return table;
}

crosstalk::WindowPlace worst_place(const std::vector<double>& delays, bool greatest) {
    crosstalk::DelayTable table = table_with(delays);
    return crosstalk::window_place(table.alignments, crosstalk::worst_sample(table, 0.06e-9, greatest).alignment);
}

}  // namespace

TEST(Sweep, WorstPointOnEachEdgeOfTheWindowAndInside) {
    using crosstalk::WindowPlace;
    // least delay (same direction) first, last and inside, in both orders of the edge values
    EXPECT_EQ(worst_place({250e-12, 260e-12, 300e-12, 350e-12, 380e-12}, false), WindowPlace::first);
    EXPECT_EQ(worst_place({380e-12, 350e-12, 300e-12, 260e-12, 250e-12}, false), WindowPlace::last);
    EXPECT_EQ(worst_place({380e-12, 300e-12, 240e-12, 260e-12, 250e-12}, false), WindowPlace::inside);
    // greatest delay (opposite direction)
    EXPECT_EQ(worst_place({545e-12, 500e-12, 450e-12, 400e-12, 390e-12}, true), WindowPlace::first);
    EXPECT_EQ(worst_place({390e-12, 400e-12, 450e-12, 500e-12, 545e-12}, true), WindowPlace::last);
    EXPECT_EQ(worst_place({390e-12, 500e-12, 546e-12, 545e-12, 400e-12}, true), WindowPlace::inside);

    // a refined worst point just inside the first alignment is inside
    crosstalk::DelayTable refined = table_with({260e-12, 270e-12, 300e-12, 350e-12, 380e-12});
    refined.refined = {{{-0.19e-9, 255e-12}}};
    crosstalk::Sample worst = crosstalk::worst_sample(refined, 0.06e-9, false);
    EXPECT_DOUBLE_EQ(worst.alignment, -0.19e-9);
    EXPECT_EQ(crosstalk::window_place(refined.alignments, worst.alignment), WindowPlace::inside);

    EXPECT_EQ(crosstalk::window_place_name(WindowPlace::first), "edge, first alignment");
    EXPECT_EQ(crosstalk::window_place_name(WindowPlace::last), "edge, last alignment");
    EXPECT_EQ(crosstalk::window_place_name(WindowPlace::inside), "inside");
}

TEST(Sweep, WindowPlaceRefusesPointsOffItsGridAndGarbledGrids) {
    std::vector<double> grid = {-0.2e-9, 0.0, 0.2e-9};
    EXPECT_THROW(crosstalk::window_place(grid, -0.2001e-9), std::invalid_argument);
    EXPECT_THROW(crosstalk::window_place(grid, 0.2001e-9), std::invalid_argument);
    EXPECT_THROW(crosstalk::window_place(grid, std::nan("")), std::invalid_argument);
    EXPECT_THROW(crosstalk::window_place({0.2e-9, 0.0, -0.2e-9}, 0.0), std::invalid_argument);
    EXPECT_THROW(crosstalk::window_place({0.0, 0.0, 0.2e-9}, 0.1e-9), std::invalid_argument);
    EXPECT_THROW(crosstalk::window_place({0.0}, 0.0), std::invalid_argument);
}
