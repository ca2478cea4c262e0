#include <gtest/gtest.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>

#include "extracted_cells.h"
#include "child_process.h"
#include "bench/kit_tables.h"
#include "stack/text.h"
#include "views/opensta.h"

using namespace xtalk;
namespace fs = std::filesystem;
using bench::Comparison;
using bench::TablePoint;
using spice::Edge;

namespace {

const std::string kSource = XTALK_SOURCE_DIR;

stack::KitPaths kit_files() {
    const char* root = std::getenv("PDK_ROOT");
    if (!root) throw std::runtime_error("PDK_ROOT is not set");
    return stack::kit_paths(root, "sky130A");
}

const stack::LibertyHeader& kit_header() {
    static const stack::LibertyHeader header = stack::read_liberty_header(views::kit_liberty());
    return header;
}

fs::path scratch() {
    static const fs::path folder = [] {
        fs::path path = fs::temp_directory_path() / ("xtalk-kit-tables-" + std::to_string(::getpid()));
        fs::create_directories(path);
        return path;
    }();
    return folder;
}

// the index of a 1x cell of the kit, values that grow along both axes
stack::LibertyTable table(std::vector<double> transitions, std::vector<double> loads) {
    stack::LibertyTable result;
    result.name = "cell_rise";
    result.path = "test.lib";
    result.line = 7;
    result.transitions = std::move(transitions);
    result.loads = std::move(loads);
    for (std::size_t row = 0; row < result.transitions.size(); ++row) {
        result.values.emplace_back();
        for (std::size_t column = 0; column < result.loads.size(); ++column)
            result.values.back().push_back(0.2 + row + 0.1 * column);
    }
    return result;
}

const std::vector<double> kTransitions = {0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5};
const std::vector<double> kLoads = {0.0005, 0.0013068, 0.0034215, 0.0089506, 0.0234143, 0.0612504, 0.160227};

std::string failure_of(const std::function<void()>& action) {
    try {
        action();
    } catch (const std::exception& failure) {
        return failure.what();
    }
    return "";
}

Comparison comparison(double run, double table, const std::string& cell = "dfrtp_4") {
    return {{cell, Edge::rise, 0.05, 0.02, false}, "combined", "delay", run, table};
}


// The doubling of the planted fault driver_length_doubled, done here on the
// cell that the unpatched reader gives: L times two on each device whose
// model is one of the named ones.
spice::KitCell doubled(spice::KitCell cell, const std::vector<std::string>& models, int* count) {
    *count = 0;
    for (std::string& line : cell.lines) {
        std::vector<std::string> tokens = stack::text::words(line);
        if (std::none_of(tokens.begin(), tokens.end(), [&](const std::string& token) {
                return std::find(models.begin(), models.end(), token) != models.end();
            }))
            continue;
        std::string text;
        for (std::string token : tokens) {
            if (token.rfind("l=", 0) == 0) {
                std::size_t used = 0;
                const double length = std::stod(token.substr(2), &used);
                char number[40];
                std::snprintf(number, sizeof number, "%.15g", 2 * length);
                token = "l=" + std::string(number) + token.substr(2 + used);
                ++*count;
            }
            text += (text.empty() ? "" : " ") + token;
        }
        line = text;
    }
    return cell;
}

// The rise and fall of a cell at its 20 fF point, run through the worker's
// own task in a child process: delay and slew of each.
std::vector<double> run_cell(const spice::KitCell& cell, const std::string& name, const fs::path& cache) {
    const stack::ArcTables tables = stack::read_arc_tables(views::kit_liberty(), bench::launch_arc(cell.cell));
    std::vector<TablePoint> points = {bench::library_point(bench::table_points(cell.cell, Edge::rise, tables.cell_rise)),
                                      bench::library_point(bench::table_points(cell.cell, Edge::fall, tables.cell_fall))};
    const bench::CellDeck deck =
        bench::cell_deck(cell, bench::model_library(kit_files(), "combined"), kit_header(), points, 5e-12);
    const fs::path path = scratch() / (name + ".sp");
    std::ofstream output(path);
    for (const auto& line : deck.lines) output << line << "\n";
    output.close();
    const bench::WorkerTask task{path.string(), views::kit_liberty(), cache.string(), "combined", deck.stop, points};
    return measured_in_child([&] {
        const bench::WorkerResult result = bench::run_task(task);
        std::vector<double> figures;
        for (const auto& point : result.points) {
            figures.push_back(point.delay);
            figures.push_back(point.slew);
        }
        figures.push_back(result.runs);
        figures.push_back(result.cache_hits);
        return figures;
    });
}

}  // namespace

TEST(KitTables, PointsOnTheIndexAndBetween) {
    const std::vector<TablePoint> points = bench::table_points("dlxtp_1", Edge::fall, table(kTransitions, kLoads));
    ASSERT_EQ(points.size(), 8u);

    // three loads round the one nearest 20 fF, at the transitions either side of 0.1 ns
    const std::vector<std::pair<double, double>> on_index = {
        {0.0531329, 0.0089506}, {0.0531329, 0.0234143}, {0.0531329, 0.0612504},
        {0.122474, 0.0089506},  {0.122474, 0.0234143},  {0.122474, 0.0612504}};
    for (std::size_t k = 0; k < on_index.size(); ++k) {
        EXPECT_EQ(points[k].transition, on_index[k].first) << k;
        EXPECT_EQ(points[k].load, on_index[k].second) << k;
        EXPECT_TRUE(points[k].on_index);
        EXPECT_EQ(points[k].cell, "dlxtp_1");
        EXPECT_EQ(points[k].edge, Edge::fall);
    }
    for (std::size_t k = 6; k < 8; ++k) {
        EXPECT_FALSE(points[k].on_index);
        EXPECT_NEAR(points[k].transition, std::sqrt(0.0531329 * 0.122474), 1e-15);
    }
    EXPECT_EQ(points[6].load, 0.020);
    EXPECT_EQ(points[7].load, 0.050);
    EXPECT_EQ(bench::library_point(points).load, 0.020);
    EXPECT_FALSE(bench::library_point(points).on_index);
}

TEST(KitTables, PointsNeedTheIndexToBracketThem) {
    // an index point at the clock slew itself counts as the faster one
    const std::vector<TablePoint> at_slew =
        bench::table_points("dfrtp_4", Edge::rise, table({0.05, 0.1, 0.2}, kLoads));
    EXPECT_EQ(at_slew.front().transition, 0.1);
    EXPECT_EQ(at_slew[3].transition, 0.2);

    auto failure = [](std::vector<double> transitions, std::vector<double> loads) {
        return failure_of([&] { bench::table_points("dfrtp_4", Edge::rise, table(transitions, loads)); });
    };
    EXPECT_NE(failure({0.01, 0.05, 0.099}, kLoads).find("does not bracket the clock slew"), std::string::npos);
    EXPECT_NE(failure({0.101, 0.2}, kLoads).find("does not bracket the clock slew"), std::string::npos);
    EXPECT_NE(failure(kTransitions, {0.019, 0.03, 0.08}).find("no neighbour on both sides"), std::string::npos);
    EXPECT_NE(failure(kTransitions, {0.001, 0.01, 0.021}).find("no neighbour on both sides"), std::string::npos);
    EXPECT_NE(failure(kTransitions, {0.001, 0.01, 0.022, 0.049}).find("0.050 pF does not lie between"),
              std::string::npos);
    EXPECT_NE(failure(kTransitions, {0.001, 0.01, 0.022, 0.05, 0.1}).find("0.050 pF does not lie between"),
              std::string::npos);
    EXPECT_NE(failure(kTransitions, {0.001, 0.01, 0.022, 0.05, 0.1}).find("test.lib:7"), std::string::npos);
    EXPECT_NE(failure_of([] { bench::library_point({}); }).find("no point between"), std::string::npos);
}

TEST(KitTables, EveryKitCellHasItsPoints) {
    for (const auto& cell : spice::kKitCells) {
        const stack::ArcTables tables = stack::read_arc_tables(views::kit_liberty(), bench::launch_arc(cell));
        for (Edge edge : {Edge::rise, Edge::fall}) {
            const stack::LibertyTable& delay = edge == Edge::rise ? tables.cell_rise : tables.cell_fall;
            const std::vector<TablePoint> points = bench::table_points(cell, edge, delay);
            EXPECT_EQ(points.size(), 8u) << cell;
            for (const auto& point : points) EXPECT_GT(delay.at(point.transition, point.load), 0.0) << cell;
        }
    }
    EXPECT_EQ(bench::launch_arc("dlxtp_1").related_pin, "GATE");
    EXPECT_EQ(bench::launch_arc("sdlclkp_4").pin, "GCLK");
    EXPECT_EQ(bench::launch_arc("sdlclkp_4").timing_type, "combinational");
    EXPECT_NE(failure_of([] { bench::launch_arc("nokit_1"); }).find("nokit_1"), std::string::npos);
}

TEST(KitTables, WorstIsTheLargestAbsoluteErrorInEitherOrder) {
    const Comparison low = comparison(80e-12, 100e-12);    // -20%
    const Comparison high = comparison(130e-12, 100e-12);  // +30%
    EXPECT_NEAR(bench::worst_comparison({low, high}).error_pct(), 30.0, 1e-9);
    EXPECT_NEAR(bench::worst_comparison({high, low}).error_pct(), 30.0, 1e-9);

    const Comparison slower = comparison(60e-12, 100e-12);  // -40%
    EXPECT_NEAR(bench::worst_comparison({high, slower}).error_pct(), -40.0, 1e-9);
    EXPECT_NEAR(bench::worst_comparison({slower, high}).error_pct(), -40.0, 1e-9);

    // a tie keeps the first
    const Comparison first = comparison(125e-12, 100e-12, "first");
    const Comparison second = comparison(75e-12, 100e-12, "second");
    EXPECT_EQ(bench::worst_comparison({first, second}).point.cell, "first");
    EXPECT_EQ(bench::worst_comparison({second, first}).point.cell, "second");

    EXPECT_NE(failure_of([] { bench::worst_comparison({}); }).find("no compared figure"), std::string::npos);
}

TEST(KitTables, MedianOfAbsoluteErrors) {
    // 10, 20 and 40% in absolute value, signs mixed
    const std::vector<Comparison> odd = {comparison(60e-12, 100e-12), comparison(110e-12, 100e-12),
                                         comparison(80e-12, 100e-12)};
    EXPECT_NEAR(bench::median_error_pct(odd), 20.0, 1e-9);
    std::vector<Comparison> even = odd;
    even.push_back(comparison(125e-12, 100e-12));
    EXPECT_NEAR(bench::median_error_pct(even), 22.5, 1e-9);
    EXPECT_NEAR(bench::median_error_pct({comparison(74e-12, 100e-12)}), 26.0, 1e-9);

    EXPECT_NE(failure_of([] { bench::median_error_pct({}); }).find("no error"), std::string::npos);
    EXPECT_NE(failure_of([] { comparison(1e-12, 0.0).error_pct(); }).find("not positive"), std::string::npos);
    EXPECT_NE(failure_of([] { comparison(1e-12, -1e-12).error_pct(); }).find("not positive"), std::string::npos);
}

TEST(KitTables, TaskAndResultRoundTrip) {
    const bench::WorkerTask task{"deck.sp", "kit.lib", "cache", "combined", 12e-9,
                                 {{"dlclkp_1", Edge::fall, 0.08, 0.02, false}, {"dlclkp_1", Edge::rise, 0.05, 0.01, true}}};
    const bench::WorkerTask back = bench::task_from_json(bench::task_json(task));
    EXPECT_EQ(back.deck, "deck.sp");
    EXPECT_EQ(back.stop, 12e-9);
    ASSERT_EQ(back.points.size(), 2u);
    EXPECT_EQ(back.points[0].edge, Edge::fall);
    EXPECT_EQ(back.points[1].load, 0.01);
    EXPECT_TRUE(back.points[1].on_index);

    const bench::WorkerResult result{{{300e-12, 70e-12}, {320e-12, 80e-12}}, 2, 1, 5.5};
    const bench::WorkerResult read = bench::result_from_json(bench::result_json(result));
    ASSERT_EQ(read.points.size(), 2u);
    EXPECT_EQ(read.points[1].slew, 80e-12);
    EXPECT_EQ(read.cache_hits, 1);

    nlohmann::json garbled = bench::task_json(task);
    garbled["points"][0]["edge"] = "sideways";
    EXPECT_NE(failure_of([&] { bench::task_from_json(garbled); }).find("sideways"), std::string::npos);
    garbled = bench::task_json(task);
    garbled["points"] = nlohmann::json::array();
    EXPECT_NE(failure_of([&] { bench::task_from_json(garbled); }).find("needs points"), std::string::npos);
    garbled = bench::task_json(task);
    garbled.erase("stop");
    EXPECT_FALSE(failure_of([&] { bench::task_from_json(garbled); }).empty());
    nlohmann::json short_result = bench::result_json(result);
    short_result["points"][0] = {300e-12};
    EXPECT_NE(failure_of([&] { bench::result_from_json(short_result); }).find("not [delay, slew]"), std::string::npos);
}

TEST(KitTables, DeckHoldsTheCellItsLoadAndItsStimulus) {
    const spice::KitCell cell = spice::read_kit_cell(extracted_cells(), "dfrtp_4");
    const std::vector<TablePoint> points = {{"dfrtp_4", Edge::rise, 0.0531329, 0.0166006, true},
                                            {"dfrtp_4", Edge::fall, 0.122474, 0.05, false}};
    const std::string models = bench::model_library(kit_files(), "combined");
    const bench::CellDeck deck = bench::cell_deck(cell, models, kit_header(), points, 5e-12);

    EXPECT_EQ(deck.lines.front(), "xtalk kit table deck sky130_fd_sc_hd__dfrtp_4, lumped load");
    EXPECT_EQ(deck.lines.back(), ".end");
    auto has = [&](const std::string& line) {
        return std::find(deck.lines.begin(), deck.lines.end(), line) != deck.lines.end();
    };
    EXPECT_TRUE(has(".lib " + models + " tt"));
    EXPECT_TRUE(has("xdriver clock data reset_b 0 0 vpwr vpwr out sky130_fd_sc_hd__dfrtp_4"));
    EXPECT_TRUE(has("cload out 0 1.66006e-14"));
    EXPECT_TRUE(has(cell.lines.front()));
    EXPECT_NE(models.find("libs.tech/combined/sky130.lib.spice"), std::string::npos);
    EXPECT_NE(bench::model_library(kit_files(), "ngspice").find("libs.tech/ngspice/sky130.lib.spice"),
              std::string::npos);

    // the stop serves the later launch, of the slower ramp
    const double late = bench::point_schedule(points[1], kit_header()).launch();
    EXPECT_GT(late, bench::point_schedule(points[0], kit_header()).launch());
    EXPECT_NEAR(deck.stop, late + 2.5e-9, 1e-15);

    // each point sets D, the clock and the load
    const std::vector<std::string> alters = bench::point_alters(points[1], kit_header());
    ASSERT_EQ(alters.size(), 3u);
    EXPECT_EQ(alters[0].rfind("alter @vdata[pwl] = [ ", 0), 0u) << alters[0];
    EXPECT_EQ(alters[1].rfind("alter @vclock[pwl] = [ ", 0), 0u) << alters[1];
    EXPECT_EQ(alters[2], "alter @cload[capacitance] = 5e-14");

    // the launching ramp's 20-80% time is the table's transition (derate 1)
    const spice::Schedule schedule = bench::point_schedule(points[1], kit_header());
    EXPECT_NEAR(schedule.clock_ramp * 0.6, 0.122474e-9, 1e-18);
    EXPECT_EQ(schedule.launch_edge, Edge::rise);
    EXPECT_NEAR(schedule.rising[1] - schedule.falling[0], schedule.clock_ramp + 3e-9, 1e-15);

    // a clock gate's falling output is launched by a falling clock, into vgate and vclock
    const TablePoint gate_fall{"dlclkp_1", Edge::fall, 0.0531329, 0.02, false};
    EXPECT_EQ(bench::point_schedule(gate_fall, kit_header()).launch_edge, Edge::fall);
    EXPECT_EQ(bench::point_alters(gate_fall, kit_header())[0].rfind("alter @vgate[pwl]", 0), 0u);
}

TEST(KitTables, GarbledDeckInputsFail) {
    const spice::KitCell cell = spice::read_kit_cell(extracted_cells(), "dfrtp_4");
    const std::string models = bench::model_library(kit_files(), "combined");
    const TablePoint point{"dfrtp_4", Edge::rise, 0.0531329, 0.0166006, true};
    auto failure = [&](const spice::KitCell& deck_cell, const std::vector<TablePoint>& points, double step,
                       const std::string& library) {
        return failure_of([&] { bench::cell_deck(deck_cell, library, kit_header(), points, step); });
    };
    EXPECT_NE(failure(cell, {}, 5e-12, models).find("needs a point"), std::string::npos);
    EXPECT_NE(failure(cell, {{"dlxtp_1", Edge::rise, 0.05, 0.02, false}}, 5e-12, models).find("a point of dlxtp_1"),
              std::string::npos);
    EXPECT_NE(failure(cell, {point}, 0.0, models).find("not positive"), std::string::npos);
    EXPECT_NE(failure(cell, {point}, 5e-12, "/models with space/sky130.lib.spice").find("space"), std::string::npos);
    EXPECT_NE(failure(cell, {{"dfrtp_4", Edge::rise, 0.0, 0.02, false}}, 5e-12, models).find("positive"),
              std::string::npos);
    EXPECT_NE(failure(cell, {{"dfrtp_4", Edge::rise, 0.05, -0.02, false}}, 5e-12, models).find("positive"),
              std::string::npos);

    spice::KitCell extra = cell;
    extra.ports.push_back("SLEEP");
    EXPECT_NE(failure(extra, {point}, 5e-12, models).find("port SLEEP"), std::string::npos);

    EXPECT_NE(failure_of([] { bench::model_library(kit_files(), "nokit"); }).find("no such model library"),
              std::string::npos);
}

// The plain cell, and the cell with the doubled lengths of the planted fault
// driver_length_doubled, load and run. The doubling is done by the test's own
// function on the unpatched reader's lines, the same rule that the patch
// puts into the reader.
TEST(KitTables, DoubledLengthDeckLoadsAndRuns) {
    const spice::KitCell cell = spice::read_kit_cell(extracted_cells(), "dfrtp_4");
    int count = 0;
    const spice::KitCell longer =
        doubled(cell, {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}, &count);
    EXPECT_EQ(count, 30);  // of 34 devices, the four special nfets kept
    EXPECT_TRUE(std::any_of(longer.lines.begin(), longer.lines.end(), [](const std::string& line) {
        return line.find("sky130_fd_pr__pfet_01v8_hvt") != std::string::npos && line.find(" w=1 l=0.3") != std::string::npos;
    }));
    EXPECT_TRUE(std::any_of(longer.lines.begin(), longer.lines.end(), [](const std::string& line) {
        return line.find("sky130_fd_pr__special_nfet_01v8") != std::string::npos &&
               line.find(" w=0.36 l=0.15") != std::string::npos;
    }));

    const std::vector<double> plain = run_cell(cell, "plain", scratch() / "cache-plain");
    const std::vector<double> slow = run_cell(longer, "doubled", scratch() / "cache-doubled");
    ASSERT_EQ(plain.size(), 6u);
    ASSERT_EQ(slow.size(), 6u);
    EXPECT_EQ(plain[4], 2.0);  // runs
    EXPECT_EQ(slow[4], 2.0);
    for (std::size_t k = 0; k < 4; ++k) {
        EXPECT_GT(plain[k], 20e-12) << k;
        EXPECT_LT(plain[k], 1e-9) << k;
    }
    // delay of both edges well past the plain cell's
    EXPECT_GT(slow[0], 1.5 * plain[0]);
    EXPECT_GT(slow[2], 1.5 * plain[2]);

    // the plain points again, from the run cache
    const std::vector<double> cached = run_cell(cell, "plain", scratch() / "cache-plain");
    EXPECT_EQ(cached[4], 0.0);
    EXPECT_EQ(cached[5], 2.0);
    EXPECT_EQ(cached[0], plain[0]);
    EXPECT_EQ(cached[3], plain[3]);
}

// Why the fault leaves the special nfet alone: with its length doubled too,
// ngspice finds no model bin and the deck does not run.
TEST(KitTables, DoubledSpecialNfetStopsTheDeck) {
    const spice::KitCell cell = spice::read_kit_cell(extracted_cells(), "dfrtp_4");
    int count = 0;
    const spice::KitCell every = doubled(
        cell, {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__special_nfet_01v8"}, &count);
    EXPECT_EQ(count, 34);
    const std::string failure = failure_of([&] { run_cell(every, "every", scratch() / "cache-every"); });
    EXPECT_NE(failure.find("did not load"), std::string::npos) << failure;
}

TEST(KitTables, FaultPatchAppliesToTheReader) {
    const std::string patch = kSource + "/tests/faults/driver_length_doubled.patch";
    std::ifstream input(patch);
    std::string first;
    std::getline(input, first);
    EXPECT_NE(first.find("deliberate test bug"), std::string::npos) << first;
    const std::string command = "git -C '" + kSource + "' apply --check '" + patch + "' 2>&1";
    EXPECT_EQ(std::system(command.c_str()), 0) << command;
}
