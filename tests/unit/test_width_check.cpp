#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <stdexcept>
#include <string>

#include "bench/width_check.h"
#include "kit_stack.h"
#include "script_output.h"

using namespace xtalk;
namespace fs = std::filesystem;

namespace {

// the line script's output for 0.14 um of met1 over two levels, the second final
const std::string kOutput =
    "fastcap2_version = 2.1\n"
    "length1 = 10\n"
    "length2 = 20\n"
    "length3 = 40\n"
    "order = 4\n"
    "order_check_seconds = 6.79\n"
    "level1_scale = 1.0\n"
    "level1_panels = 11236\n"
    "level1_seconds = 6.29\n"
    "level1_per_length = 18.1642\n"
    "level1_short_per_length = 18.2069\n"
    "level1_total1 = 204.131459\n"
    "level1_panels1 = 2252\n"
    "level1_depth1 = 5\n"
    "level1_total2 = 386.200305\n"
    "level1_panels2 = 3372\n"
    "level1_depth2 = 6\n"
    "level1_total3 = 749.484318\n"
    "level1_panels3 = 5612\n"
    "level1_depth3 = 7\n"
    "order_change_pct = 0.0024\n"
    "level2_scale = 0.5\n"
    "level2_panels = 27572\n"
    "level2_seconds = 18.63\n"
    "level2_per_length = 18.1702\n"
    "level2_short_per_length = 18.2095\n"
    "level2_total1 = 204.204583\n"
    "level2_panels1 = 4924\n"
    "level2_depth1 = 6\n"
    "level2_total2 = 386.299779\n"
    "level2_panels2 = 8124\n"
    "level2_depth2 = 7\n"
    "level2_total3 = 749.704676\n"
    "level2_panels3 = 14524\n"
    "level2_depth3 = 8\n"
    "level2_change_pct = 0.0333\n"
    "per_length = 18.1702\n"
    "short_per_length = 18.2095\n"
    "levels = 2\n"
    "panels = 27572\n"
    "change_pct = 0.0333\n"
    "seconds = 31.71\n"
    "end_change_pct = 0.2161\n";

fs::path scratch() {
    fs::path folder = fs::temp_directory_path() / ("xtalk_width_check_" + std::to_string(getpid()));
    fs::create_directories(folder);
    return folder;
}

// A stand-in interpreter: a shell script that ignores its arguments.
std::string fake_python(const std::string& name, const std::string& body) {
    fs::path path = scratch() / name;
    std::ofstream(path) << "#!/bin/sh\n" << body << "\n";
    fs::permissions(path, fs::perms::owner_all);
    return path.string();
}

// FastCap2 at 100 aF/um, ours off by difference percent
bench::WidthComparison comparison(int multiple, double difference) {
    bench::WidthComparison compared;
    compared.line = {multiple, 0.14 * multiple, 1.3761, 0.36};
    compared.fastcap.per_length = 100.0;
    compared.ours.per_length = 100.0 * (1.0 + difference / 100.0);
    return compared;
}

}  // namespace

TEST(WidthCheck, LinesAreMet1AtEachMultipleOfItsMinimumWidth) {
    auto lines = bench::width_lines(kit_stack());
    const stack::Layer& met1 = kit_stack().layer("met1");
    ASSERT_EQ(lines.size(), 4u);
    for (std::size_t k = 0; k < lines.size(); ++k) {
        EXPECT_EQ(lines[k].multiple, bench::kWidthMultiples[k]);
        EXPECT_DOUBLE_EQ(lines[k].width, bench::kWidthMultiples[k] * met1.min_width);
        EXPECT_DOUBLE_EQ(lines[k].bottom, met1.bottom);
        EXPECT_DOUBLE_EQ(lines[k].thickness, met1.thickness);
    }
    EXPECT_DOUBLE_EQ(lines[0].width, 0.14);
    EXPECT_DOUBLE_EQ(lines[3].width, 0.70);
}

TEST(WidthCheck, SectionIsOneLineInVacuum) {
    bench::WidthLine line{3, 0.42, 1.3761, 0.36};
    field::CrossSection section = bench::width_section(line);
    ASSERT_EQ(section.bands.size(), 1u);
    EXPECT_EQ(section.bands[0].eps_r, 1.0);
    EXPECT_DOUBLE_EQ(section.bands[0].top, 1.7361);
    EXPECT_TRUE(section.regions.empty());
    ASSERT_EQ(section.conductors.size(), 1u);
    const field::Box& box = section.conductors[0].boxes.at(0);
    EXPECT_DOUBLE_EQ(box.x1 - box.x0, 0.42);
    EXPECT_DOUBLE_EQ(box.y0, 1.3761);
    EXPECT_DOUBLE_EQ(box.y1, 1.7361);
    EXPECT_NO_THROW(field::validate(section));
    line.width = 0.0;
    EXPECT_THROW(bench::width_section(line), std::invalid_argument);
}

TEST(WidthCheck, PerUnitLengthIsTheSameInBothOrders) {
    // 18 aF/um of line and two ends of 11 aF each
    bench::LineLength short_line{10.0, 10.0 * 18.0 + 22.0};
    bench::LineLength long_line{20.0, 20.0 * 18.0 + 22.0};
    EXPECT_NEAR(bench::per_unit_length(short_line, long_line), 18.0, 1e-12);
    EXPECT_NEAR(bench::per_unit_length(long_line, short_line), 18.0, 1e-12);
    EXPECT_THROW(bench::per_unit_length(short_line, {10.0, 300.0}), std::invalid_argument);
    EXPECT_THROW(bench::per_unit_length(short_line, {NAN, 300.0}), std::invalid_argument);
}

TEST(WidthCheck, ParsesTheScriptOutput) {
    bench::LineFastCapRun run = bench::parse_line_fastcap(kOutput);
    EXPECT_EQ(run.refinement.version, "2.1");
    EXPECT_EQ(run.refinement.order, 4);
    ASSERT_EQ(run.levels.size(), 2u);
    EXPECT_EQ(run.levels[1].panels, (std::vector<long>{4924, 8124, 14524}));
    EXPECT_EQ(run.levels[1].depths, (std::vector<int>{6, 7, 8}));
    EXPECT_DOUBLE_EQ(run.levels[1].totals[2].length, 40.0);
    EXPECT_NEAR(run.per_length, (749.704676 - 386.299779) / 20.0, 1e-9);
    EXPECT_NEAR(run.short_per_length, (386.299779 - 204.204583) / 10.0, 1e-9);
    EXPECT_NEAR(run.end_change_pct, 0.2161, 1e-4);
    EXPECT_DOUBLE_EQ(run.refinement.levels[1].change_pct, 0.0333);
}

TEST(WidthCheck, GarbledOrMissingOutputFails) {
    auto fails_with = [](const std::string& text, const std::string& fragment) {
        std::string message = failure_of([&] { bench::parse_line_fastcap(text); });
        EXPECT_NE(message.find(fragment), std::string::npos) << "'" << message << "' lacks '" << fragment << "'";
    };
    fails_with("", "has no fastcap2_version");
    fails_with(kOutput + "Traceback (most recent call last):\n", "is not 'name = number'");
    fails_with(replaced(kOutput, "level2_total3 = 749.704676\n", ""), "has no level2_total3");
    fails_with(replaced(kOutput, "level2_total3 = 749.704676\n", "level2_total3 = 749.7x\n"), "has no finite number");
    fails_with(replaced(kOutput, "length2 = 20\n", ""), "has no length2");
    fails_with(replaced(kOutput, "length2 = 20\n", "length2 = 40\n"), "lengths do not grow");
    fails_with(replaced(kOutput, "\nper_length = 18.1702\n", "\nper_length = 18.1800\n"), "but its totals give");
    fails_with(replaced(kOutput, "\nper_length = 18.1702\n", "\nper_length = 18.1703\n"), "not those of its last level");
    fails_with(replaced(kOutput, "end_change_pct = 0.2161\n", "end_change_pct = 0.3161\n"), "end_change_pct");
    fails_with(replaced(kOutput, "levels = 2\n", "levels = 3\n"), "has no level3_scale");
    fails_with(kOutput.substr(0, kOutput.find("level2_per_length")), "has no levels");
    fails_with(kOutput + "per_length = 18.1702\n", "repeats per_length");
}

TEST(WidthCheck, DifferenceJustPastTheLimitFails) {
    for (double difference : {2.01, -2.01})
        EXPECT_FALSE(bench::within_limit(comparison(1, difference).difference_pct(), bench::kWidthLimit));
    for (double difference : {1.99, -1.99})
        EXPECT_TRUE(bench::within_limit(comparison(1, difference).difference_pct(), bench::kWidthLimit));
}

TEST(WidthCheck, WorstPicksTheLargestMagnitudeInEitherOrder) {
    std::vector<bench::WidthComparison> widths = {comparison(1, 0.4), comparison(2, -1.5), comparison(3, 1.2),
                                                  comparison(5, -0.2)};
    for (bool reversed : {false, true}) {
        auto ordered = widths;
        if (reversed) std::reverse(ordered.begin(), ordered.end());
        bench::WorstWidth worst = bench::worst_width_difference(ordered);
        EXPECT_NEAR(worst.difference_pct, -1.5, 1e-9);
        EXPECT_EQ(worst.multiple, 2);
    }
    EXPECT_THROW(bench::worst_width_difference({}), std::runtime_error);
}

TEST(WidthCheck, PlateFigureMatchesAHandCalculation) {
    // 8.8542 aF/um x (0.42 - 0.14) um / 1.3761 um
    EXPECT_NEAR(bench::plate_gain(0.28, 1.3761), 1.8016, 1e-4);
    EXPECT_THROW(bench::plate_gain(0.28, 0.0), std::invalid_argument);
}

TEST(WidthCheck, GainsRunFromTheMinimumWidth) {
    std::vector<bench::WidthComparison> widths = {comparison(5, 0.0), comparison(1, 0.0), comparison(3, 0.0),
                                                  comparison(2, 0.0)};
    for (auto& compared : widths) {
        compared.fastcap.per_length = 18.0 + compared.line.multiple;
        compared.ours.per_length = 17.0 + 2.0 * compared.line.multiple;
    }
    auto gains = bench::width_gains(widths);
    ASSERT_EQ(gains.size(), 2u);
    EXPECT_EQ(gains[0].multiple, 3);
    EXPECT_NEAR(gains[0].fastcap, 2.0, 1e-12);
    EXPECT_NEAR(gains[0].ours, 4.0, 1e-12);
    EXPECT_NEAR(gains[0].plate, bench::plate_gain(0.28, 1.3761), 1e-12);
    EXPECT_EQ(gains[1].multiple, 5);
    EXPECT_NEAR(gains[1].fastcap, 4.0, 1e-12);
    EXPECT_NEAR(gains[1].plate, bench::plate_gain(0.56, 1.3761), 1e-12);
    widths.erase(widths.begin() + 1);
    EXPECT_THROW(bench::width_gains(widths), std::runtime_error);
}

TEST(WidthCheck, SectionSaysWhetherTheCheckPasses) {
    std::vector<bench::WidthComparison> widths;
    for (int multiple : bench::kWidthMultiples) {
        widths.push_back(comparison(multiple, multiple == 3 ? -2.5 : 0.3));
        widths.back().fastcap.levels.resize(1);
        widths.back().fastcap.refinement.version = "2.1";
    }
    std::string section = bench::width_section(widths, 12.0);
    EXPECT_NE(section.find("| 0.70 | 5 |"), std::string::npos) << section;
    EXPECT_NE(section.find("-2.50% at 3 times minimum width, so the check fails"), std::string::npos) << section;
    widths[2] = comparison(3, 1.9);
    widths[2].fastcap.levels.resize(1);
    section = bench::width_section(widths, 12.0);
    EXPECT_NE(section.find("+1.90% at 3 times minimum width, so the check passes"), std::string::npos) << section;
}

TEST(WidthCheck, OurSolveOfTheMinimumLineIsSettled) {
    bench::OurWidthSolve ours = bench::solve_width(bench::width_lines(kit_stack()).front());
    EXPECT_GT(ours.per_length, 0.0);
    EXPECT_LE(ours.checks.worst_charge_energy, bench::width_limits().charge_energy);
    EXPECT_LT(std::abs(ours.walls_change_pct()), 1.0);
}

TEST(WidthCheck, MissingInterpreterFailsWithItsPath) {
    std::string message = failure_of([] {
        bench::run_width_check(kit_stack(), "/nonexistent/venv-fastcap/bin/python", "scripts/fastcap_line.py",
                               (scratch() / "missing").string());
    });
    EXPECT_NE(message.find("/nonexistent/venv-fastcap/bin/python"), std::string::npos) << message;
    EXPECT_NE(message.find("install_fastcap.sh"), std::string::npos) << message;
}

TEST(WidthCheck, InterpreterWithoutFastCapFails) {
    std::string python = fake_python("no_fastcap", "echo \"ModuleNotFoundError: No module named 'fastcap2'\" >&2; exit 1");
    std::string message = failure_of(
        [&] { bench::run_width_check(kit_stack(), python, "scripts/fastcap_line.py", (scratch() / "bare").string()); });
    EXPECT_NE(message.find("No module named 'fastcap2'"), std::string::npos) << message;
}

TEST(WidthCheck, FailedOrGarbledRunFails) {
    bench::WidthLine line = bench::width_lines(kit_stack()).front();
    std::string log = (scratch() / "run.log").string();

    std::string crashing = fake_python("crashing", "echo 'munmap_chunk(): invalid pointer' >&2; exit 134");
    std::string message = failure_of([&] { bench::run_line_fastcap(crashing, "scripts/fastcap_line.py", line, log); });
    EXPECT_NE(message.find("munmap_chunk(): invalid pointer"), std::string::npos) << message;
    EXPECT_NE(message.find("met1 at 0.14 um"), std::string::npos) << message;

    std::string garbled = fake_python("garbled", "echo 'capacitance per um:'; echo '18.17'");
    message = failure_of([&] { bench::run_line_fastcap(garbled, "scripts/fastcap_line.py", line, log); });
    EXPECT_NE(message.find("is not 'name = number'"), std::string::npos) << message;

    std::string silent = fake_python("silent", "exit 0");
    message = failure_of([&] { bench::run_line_fastcap(silent, "scripts/fastcap_line.py", line, log); });
    EXPECT_NE(message.find("has no"), std::string::npos) << message;
}
