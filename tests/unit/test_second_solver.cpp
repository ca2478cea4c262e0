#include <gtest/gtest.h>

#include <unistd.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <fstream>
#include <stdexcept>
#include <string>

#include "bench/second_solver.h"
#include "kit_stack.h"
#include "script_output.h"

using namespace xtalk;
namespace fs = std::filesystem;

namespace {

// the script's output over two levels, the second final
const std::string kOutput =
    "fastcap2_version = 2.1\n"
    "order = 4\n"
    "order_check_seconds = 1.5\n"
    "level1_scale = 1.0\n"
    "level1_panels = 6968\n"
    "level1_seconds = 6.5\n"
    "level1_lower_total = 221.2\n"
    "level1_upper_total = 204.1\n"
    "level1_mutual = 44.37\n"
    "level1_mutual_asymmetry_pct = 0.01\n"
    "order_change_pct = 0.05\n"
    "level2_scale = 0.5\n"
    "level2_panels = 13688\n"
    "level2_seconds = 48.7\n"
    "level2_lower_total = 221.3\n"
    "level2_upper_total = 204.2\n"
    "level2_mutual = 44.49\n"
    "level2_mutual_asymmetry_pct = 0.01\n"
    "level2_change_pct = 0.27\n"
    "lower_total = 221.3\n"
    "upper_total = 204.2\n"
    "mutual = 44.49\n"
    "levels = 2\n"
    "panels = 13688\n"
    "change_pct = 0.27\n"
    "seconds = 56.7\n";

// A stand-in interpreter: a shell script that ignores its arguments.
std::string fake_python(const std::string& name, const std::string& body) {
    fs::path folder = fs::temp_directory_path() / ("xtalk_second_solver_" + std::to_string(getpid()));
    fs::create_directories(folder);
    fs::path path = folder / name;
    std::ofstream(path) << "#!/bin/sh\n" << body << "\n";
    fs::permissions(path, fs::perms::owner_all);
    return path.string();
}

bench::PairComparison comparison(const std::string& name, double mutual_pct, double lower_pct, double upper_pct) {
    bench::PairComparison compared;
    compared.pair.name = name;
    compared.pair.lower.layer = "met1";
    compared.pair.upper.layer = "met2";
    compared.fastcap.capacitance = {200.0, 100.0, 50.0};
    bench::PairReachStep step;
    step.capacitance = {200.0 * (1.0 + lower_pct / 100.0), 100.0 * (1.0 + upper_pct / 100.0),
                        50.0 * (1.0 + mutual_pct / 100.0)};
    compared.ours.steps.push_back(step);
    return compared;
}

}  // namespace

TEST(SecondSolver, PairsTakeTheStackWidthsAndHeights) {
    auto pairs = bench::second_solver_pairs(kit_stack());
    ASSERT_EQ(pairs.size(), 2u);
    EXPECT_EQ(pairs[0].name, "met2_over_met1");
    EXPECT_EQ(pairs[0].lower.layer, "met1");
    EXPECT_EQ(pairs[0].upper.layer, "met2");
    EXPECT_DOUBLE_EQ(pairs[0].lower.width, 0.14);
    EXPECT_DOUBLE_EQ(pairs[0].upper.width, 0.14);
    EXPECT_EQ(pairs[1].name, "met3_over_met2");
    EXPECT_DOUBLE_EQ(pairs[1].upper.width, kit_stack().layer("met3").min_width);
    EXPECT_DOUBLE_EQ(pairs[1].upper.bottom, kit_stack().layer("met3").bottom);
    EXPECT_DOUBLE_EQ(pairs[1].upper.thickness, kit_stack().layer("met3").thickness);
    EXPECT_DOUBLE_EQ(pairs[1].length, 10.0);
}

TEST(SecondSolver, SectionIsAVacuumQuarter) {
    auto pair = bench::second_solver_pairs(kit_stack()).front();
    field::Section3 section = bench::pair_section(pair, 5.0);
    EXPECT_DOUBLE_EQ(section.domain.x0, 0.0);
    EXPECT_DOUBLE_EQ(section.domain.x1, 10.0);
    EXPECT_DOUBLE_EQ(section.domain.y1, 10.0);
    ASSERT_EQ(section.bands.size(), 1u);
    EXPECT_EQ(section.bands[0].eps_r, 1.0);
    EXPECT_DOUBLE_EQ(section.bands[0].top, pair.upper.top());
    EXPECT_TRUE(section.regions.empty());
    ASSERT_EQ(section.conductors.size(), 2u);
    const field::Box3& lower = section.conductors[0].boxes.at(0);
    const field::Box3& upper = section.conductors[1].boxes.at(0);
    EXPECT_DOUBLE_EQ(lower.x1, 5.0);
    EXPECT_DOUBLE_EQ(lower.y1, 0.07);
    EXPECT_DOUBLE_EQ(upper.x1, 0.07);
    EXPECT_DOUBLE_EQ(upper.y1, 5.0);
    EXPECT_DOUBLE_EQ(upper.z0, pair.upper.bottom);
    EXPECT_NO_THROW(field::validate(section));
}

TEST(SecondSolver, SectionRefusesAnUpperLineBelowTheLower) {
    auto pair = bench::second_solver_pairs(kit_stack()).front();
    std::swap(pair.lower, pair.upper);
    EXPECT_THROW(bench::pair_section(pair, 5.0), std::invalid_argument);
    pair = bench::second_solver_pairs(kit_stack()).front();
    EXPECT_THROW(bench::pair_section(pair, 0.0), std::invalid_argument);
}

TEST(SecondSolver, CapacitanceTakesFourQuartersAndTheMeanMutual) {
    field::Solution3 solution;
    solution.driven = {0, 1};
    solution.rows.resize(2, 2);
    solution.rows << 50.0, -10.0, -12.0, 40.0;
    bench::PairCapacitance result = bench::pair_capacitance(solution);
    EXPECT_DOUBLE_EQ(result.lower_total, 200.0);
    EXPECT_DOUBLE_EQ(result.upper_total, 160.0);
    EXPECT_DOUBLE_EQ(result.mutual, 44.0);

    solution.rows(0, 1) = 30.0;
    solution.rows(1, 0) = 30.0;
    EXPECT_THROW(bench::pair_capacitance(solution), std::runtime_error);
    solution.driven = {1, 0};
    EXPECT_THROW(bench::pair_capacitance(solution), std::runtime_error);
}

TEST(SecondSolver, ParsesTheScriptOutput) {
    bench::FastCapRun run = bench::parse_fastcap(kOutput);
    EXPECT_EQ(run.version, "2.1");
    EXPECT_EQ(run.order, 4);
    ASSERT_EQ(run.levels.size(), 2u);
    EXPECT_EQ(run.levels[1].panels, 13688);
    EXPECT_DOUBLE_EQ(run.levels[1].change_pct, 0.27);
    EXPECT_DOUBLE_EQ(run.capacitance.mutual, 44.49);
    EXPECT_DOUBLE_EQ(run.capacitance.lower_total, 221.3);
    EXPECT_DOUBLE_EQ(run.capacitance.upper_total, 204.2);
}

TEST(SecondSolver, GarbledOrMissingOutputFails) {
    auto fails_with = [](const std::string& text, const std::string& fragment) {
        std::string message = failure_of([&] { bench::parse_fastcap(text); });
        EXPECT_NE(message.find(fragment), std::string::npos) << "'" << message << "' lacks '" << fragment << "'";
    };
    fails_with("", "has no fastcap2_version");
    fails_with(kOutput + "Traceback (most recent call last):\n", "is not 'name = number'");
    fails_with(replaced(kOutput, "\nmutual = 44.49\n", "\n"), "has no mutual");
    fails_with(replaced(kOutput, "\nmutual = 44.49\n", "\nmutual = 44.49x\n"), "has no finite number");
    fails_with(replaced(kOutput, "\nmutual = 44.49\n", "\nmutual = nan\n"), "has no finite number");
    fails_with(replaced(kOutput, "\nmutual = 44.49\n", "\nmutual = -44.49\n"), "gives mutual = -44.49");
    fails_with(kOutput + "mutual = 44.49\n", "repeats mutual");
    fails_with(replaced(kOutput, "\nmutual = 44.49\n", "\nmutual = 44.37\n"), "not those of its last level");
    fails_with(replaced(kOutput, "levels = 2\n", "levels = 3\n"), "has no level3_scale");
    fails_with(replaced(kOutput, "levels = 2\n", "levels = 1.5\n"), "not a whole number");
    fails_with(kOutput.substr(0, kOutput.find("level2_mutual")), "has no levels");
}

TEST(SecondSolver, DifferenceJustPastTheLimitFails) {
    EXPECT_TRUE(bench::within_limit(bench::difference_pct(101.99, 100.0), bench::kSecondSolverLimit));
    EXPECT_FALSE(bench::within_limit(bench::difference_pct(102.01, 100.0), bench::kSecondSolverLimit));
    EXPECT_TRUE(bench::within_limit(bench::difference_pct(98.01, 100.0), bench::kSecondSolverLimit));
    EXPECT_FALSE(bench::within_limit(bench::difference_pct(97.99, 100.0), bench::kSecondSolverLimit));
    EXPECT_THROW(bench::difference_pct(1.0, 0.0), std::runtime_error);
    EXPECT_THROW(bench::difference_pct(NAN, 1.0), std::runtime_error);
}

TEST(SecondSolver, WorstPicksTheLargestMagnitudeInEitherOrder) {
    auto small = comparison("met2_over_met1", 0.5, 0.1, -0.3);
    auto large = comparison("met3_over_met2", -1.5, 0.2, -2.5);
    for (const auto& pairs : {std::vector<bench::PairComparison>{small, large},
                              std::vector<bench::PairComparison>{large, small}}) {
        bench::WorstDifferences worst = bench::worst_differences(pairs);
        EXPECT_NEAR(worst.mutual_pct, -1.5, 1e-9);
        EXPECT_EQ(worst.mutual_pair, "met3_over_met2");
        EXPECT_NEAR(worst.total_pct, -2.5, 1e-9);
        EXPECT_EQ(worst.total_line, "met2 of met3_over_met2");
    }
    auto lower_first = comparison("met2_over_met1", 0.0, -1.2, 0.9);
    auto upper_first = comparison("met2_over_met1", 0.0, 0.9, -1.2);
    EXPECT_EQ(bench::worst_differences({lower_first}).total_line, "met1 of met2_over_met1");
    EXPECT_EQ(bench::worst_differences({upper_first}).total_line, "met2 of met2_over_met1");
    EXPECT_THROW(bench::worst_differences({}), std::runtime_error);
}

TEST(SecondSolver, MissingInterpreterFailsWithItsPath) {
    std::string message =
        failure_of([] { bench::probe_fastcap("/nonexistent/venv-fastcap/bin/python", "scripts/fastcap_crossing.py"); });
    EXPECT_NE(message.find("/nonexistent/venv-fastcap/bin/python"), std::string::npos) << message;
    EXPECT_NE(message.find("install_fastcap.sh"), std::string::npos) << message;
}

TEST(SecondSolver, InterpreterWithoutFastCapFailsWithItsMessage) {
    std::string python = fake_python("no_fastcap", "echo \"ModuleNotFoundError: No module named 'fastcap2'\" >&2; exit 1");
    std::string message = failure_of([&] { bench::probe_fastcap(python, "scripts/fastcap_crossing.py"); });
    EXPECT_NE(message.find("No module named 'fastcap2'"), std::string::npos) << message;
    EXPECT_NE(message.find("exit 1"), std::string::npos) << message;
}

TEST(SecondSolver, FailedOrGarbledRunFails) {
    auto pair = bench::second_solver_pairs(kit_stack()).front();
    std::string log = (fs::temp_directory_path() / ("xtalk_second_solver_" + std::to_string(getpid())) / "run.log").string();

    std::string crashing = fake_python("crashing", "echo 'Segmentation fault in mulMulti' >&2; exit 139");
    std::string message = failure_of([&] { bench::run_fastcap(crashing, "scripts/fastcap_crossing.py", pair, log); });
    EXPECT_NE(message.find("Segmentation fault in mulMulti"), std::string::npos) << message;

    std::string garbled = fake_python("garbled", "echo 'capacitance matrix:'; echo '221.3 -44.5'");
    message = failure_of([&] { bench::run_fastcap(garbled, "scripts/fastcap_crossing.py", pair, log); });
    EXPECT_NE(message.find("is not 'name = number'"), std::string::npos) << message;

    std::string silent = fake_python("silent", "exit 0");
    message = failure_of([&] { bench::run_fastcap(silent, "scripts/fastcap_crossing.py", pair, log); });
    EXPECT_NE(message.find("has no"), std::string::npos) << message;
}
