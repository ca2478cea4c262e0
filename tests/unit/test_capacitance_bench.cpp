#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>

#include <unistd.h>

#include "bench/capacitance.h"

using namespace xtalk;
namespace fs = std::filesystem;

namespace {

bench::NetComparison row(const std::string& net, double ours, double magic, bool calibration = false) {
    bench::NetComparison comparison;
    comparison.case_name = "par_met2_s1_l100_a1";
    comparison.family = "parallel";
    comparison.layer = "met2";
    comparison.net = net;
    comparison.calibration = calibration;
    comparison.ours_total = ours;
    comparison.magic_total = magic;
    comparison.ours_ground = ours / 2;
    comparison.magic_ground = magic / 2;
    comparison.ours_coupling = ours / 2;
    comparison.magic_coupling = magic / 2;
    comparison.width_multiple = 1.0;
    return comparison;
}

stack::Stack met2_stack() {
    stack::Stack stack;
    stack::Layer met2;
    met2.name = "met2";
    met2.min_width = 0.14;
    met2.min_spacing = 0.14;
    stack.layers.push_back(met2);
    return stack;
}

const std::string kScript = std::string(XTALK_SOURCE_DIR) + "/scripts/histograms.py";

const std::string kFamilies =
    "| family | nets | total | ground | coupling | no Magic coupling |\n|---|---|---|---|---|---|\n"
    "| parallel | 2 | 4.00% | 4.00% | 4.00% | 0 |\n";

fs::path scratch(const std::string& name) {
    fs::path folder = fs::temp_directory_path() / ("xtalk_histograms_" + std::to_string(getpid()) + "_" + name);
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

}  // namespace

TEST(CapacitanceBench, ErrorSignAndGarbage) {
    EXPECT_DOUBLE_EQ(bench::error_pct(11.0, 10.0), 10.0);
    EXPECT_DOUBLE_EQ(bench::error_pct(9.0, 10.0), -10.0);
    EXPECT_THROW(bench::error_pct(1.0, 0.0), std::runtime_error);
    EXPECT_THROW(bench::error_pct(std::nan(""), 1.0), std::runtime_error);
}

TEST(CapacitanceBench, MedianOddEvenAndEmpty) {
    EXPECT_DOUBLE_EQ(bench::median({3.0, 1.0, 2.0}), 2.0);
    EXPECT_DOUBLE_EQ(bench::median({4.0, 1.0, 3.0, 2.0}), 2.5);
    EXPECT_THROW(bench::median({}), std::runtime_error);
}

TEST(CapacitanceBench, MedianJustPastTheLimit) {
    // the specification's 10% limit is judged by signoff on this figure
    auto summary = bench::summarise({row("a", 110.01, 100.0), row("b", 89.99, 100.0), row("c", 100.0, 100.0)});
    EXPECT_NEAR(summary.total_median, 10.01, 1e-9);
    EXPECT_NEAR(summary.worst_total, 10.01, 1e-9);
}

TEST(CapacitanceBench, WorstInBothOrders) {
    auto first = bench::worst({row("small", 101.0, 100.0), row("large", 80.0, 100.0)}, 1);
    auto second = bench::worst({row("large", 80.0, 100.0), row("small", 101.0, 100.0)}, 1);
    EXPECT_EQ(first.front().net, "large");
    EXPECT_EQ(second.front().net, "large");
}

TEST(CapacitanceBench, PredictedMedianLeavesCalibrationOut) {
    auto summary = bench::summarise({row("calibrated", 100.0, 100.0, true), row("p1", 104.0, 100.0),
                                     row("p2", 106.0, 100.0)});
    EXPECT_NEAR(summary.predicted_median, 5.0, 1e-9);
    EXPECT_NEAR(summary.total_median, 4.0, 1e-9);
    EXPECT_EQ(summary.predicted_nets, 2);
}

TEST(CapacitanceBench, NoRowsFails) { EXPECT_THROW(bench::summarise({}), std::runtime_error); }

TEST(CapacitanceBench, CouplingWhereMagicHasNoneFails) {
    auto lone = row("lone", 100.0, 100.0);
    lone.magic_coupling = 0.0;
    lone.magic_ground = 100.0;
    EXPECT_THROW(bench::summarise({lone}), std::runtime_error);
}

TEST(CapacitanceBench, CalibrationCaseIsTheMinimumPair) {
    stack::Stack stack = met2_stack();
    layout::Case pair;
    pair.rects = {{"met2", 0.0, 0.0, 0.14, 100.0, "V"}, {"met2", 0.28, 0.0, 0.42, 100.0, "A1"}};
    EXPECT_TRUE(bench::is_calibration_case(pair, stack));

    layout::Case wider = pair;
    wider.rects[1] = {"met2", 0.29, 0.0, 0.43, 100.0, "A1"};
    EXPECT_FALSE(bench::is_calibration_case(wider, stack));

    layout::Case three = pair;
    three.rects.push_back({"met2", -0.28, 0.0, -0.14, 100.0, "A2"});
    EXPECT_FALSE(bench::is_calibration_case(three, stack));
}

TEST(CapacitanceBench, ShellQuote) {
    EXPECT_EQ(bench::shell_quote("a b"), "'a b'");
    EXPECT_EQ(bench::shell_quote("it's"), "'it'\\''s'");
    EXPECT_EQ(bench::shell_quote(""), "''");
}

TEST(CapacitanceBench, HistogramPythonFollowsTheEnvironment) {
    setenv("XTALK_PYTHON", "/opt/python/bin/python3", 1);
    EXPECT_EQ(bench::histogram_python(), "/opt/python/bin/python3");
    unsetenv("XTALK_PYTHON");
    EXPECT_EQ(bench::histogram_python(), "/usr/bin/python3");
}

TEST(CapacitanceBench, HistogramsOfTwoNets) {
    fs::path folder = scratch("good");
    std::string csv = (folder / "nets.csv").string();
    bench::write_comparison_csv({row("V", 104.0, 100.0), row("A1", 96.0, 100.0)}, csv);
    std::string table =
        bench::draw_histograms(bench::histogram_python(), kScript, csv, folder.string(), "unit test 'run'");
    EXPECT_EQ(table, kFamilies);
    for (const auto& name : bench::kHistogramFiles) EXPECT_TRUE(fs::is_regular_file(folder / name)) << name;
    fs::remove_all(folder);
}

TEST(CapacitanceBench, HistogramsFailOnAZeroMagicTotal) {
    fs::path folder = scratch("zero");
    std::string csv = (folder / "nets.csv").string();
    bench::write_comparison_csv({row("V", 104.0, 100.0), row("A1", 1.0, 0.0)}, csv);
    std::ofstream(folder / bench::kHistogramFiles[0]) << "stale";
    EXPECT_THROW(bench::draw_histograms(bench::histogram_python(), kScript, csv, folder.string(), "unit test"),
                 std::runtime_error);
    EXPECT_FALSE(fs::exists(folder / bench::kHistogramFiles[0]));
    fs::remove_all(folder);
}

TEST(CapacitanceBench, HistogramsFailWithoutInterpreterScriptOrCsv) {
    fs::path folder = scratch("missing");
    std::string csv = (folder / "nets.csv").string();
    bench::write_comparison_csv({row("V", 104.0, 100.0)}, csv);
    EXPECT_THROW(bench::draw_histograms("/nonexistent/python3", kScript, csv, folder.string(), "unit test"),
                 std::runtime_error);
    EXPECT_THROW(bench::draw_histograms(bench::histogram_python(), kScript + ".absent", csv, folder.string(), "unit test"),
                 std::runtime_error);
    EXPECT_THROW(bench::draw_histograms(bench::histogram_python(), kScript, csv + ".absent", folder.string(), "unit test"),
                 std::runtime_error);
    fs::remove_all(folder);
}

TEST(CapacitanceBench, ReportCarriesTheFamilyTable) {
    std::vector<bench::NetComparison> rows = {row("V", 104.0, 100.0), row("A1", 96.0, 100.0)};
    auto summary = bench::summarise(rows);
    std::string text = bench::capacitance_report(rows, summary, kFamilies, "xtalk capacitance", "abc", "", 0, 1.0);
    auto section = text.find("## By family");
    ASSERT_NE(section, std::string::npos);
    EXPECT_NE(text.find(kFamilies, section), std::string::npos);
    for (const auto& name : bench::kHistogramFiles)
        EXPECT_NE(text.find("(" + name + ")", section), std::string::npos) << name;
    EXPECT_THROW(bench::capacitance_report(rows, summary, "", "xtalk capacitance", "abc", "", 0, 1.0),
                 std::runtime_error);
}

namespace {

bench::NetComparison net_row(const std::string& family, double ours_coupling, double magic_coupling) {
    return {"case_" + family, family, "met2", "V", false, 10.0, 10.0 - ours_coupling, ours_coupling, 10.0,
            10.0 - magic_coupling, magic_coupling};
}

}  // namespace

TEST(CapacitanceBench, CouplingWhereMagicHasNoneIsCounted) {
    std::vector<bench::NetComparison> rows = {net_row("parallel", 2.0, 2.0), net_row("shielded", 0.8, 0.0),
                                              net_row("shielded", 0.3, 0.0)};
    bench::CapacitanceSummary summary = bench::summarise(rows);
    EXPECT_EQ(summary.coupling_without_magic, 2);
    EXPECT_NEAR(summary.largest_coupling_without_magic, 8.0, 1e-9);
    EXPECT_NEAR(summary.coupling_median, 0.0, 1e-9);
    std::swap(rows[1], rows[2]);
    EXPECT_NEAR(bench::summarise(rows).largest_coupling_without_magic, 8.0, 1e-9);
}

TEST(CapacitanceBench, NoCouplingAnywhereStillFails) {
    std::vector<bench::NetComparison> rows = {net_row("shielded", 0.8, 0.0)};
    EXPECT_THROW(bench::summarise(rows), std::runtime_error);
}

TEST(CapacitanceBench, VirtualGroundLargestInBothOrders) {
    std::vector<bench::NetComparison> rows = {net_row("parallel", 2.0, 2.0), net_row("shielded", 1.0, 1.0)};
    bench::PrunedRecord small{"case_shielded", "shielded", "A1", "A2", 0.0125, 0.001, false};
    bench::PrunedRecord large{"case_shielded", "shielded", "A2", "A1", 0.0375, 0.003, true};
    for (auto records : {std::vector{small, large}, std::vector{large, small}}) {
        std::string text = bench::virtual_ground_report(records, rows);
        EXPECT_NE(text.find("| shielded | 2 | 0.0375 fF, 0.30% of A2"), std::string::npos) << text;
        EXPECT_NE(text.find("| parallel | 0 | none |"), std::string::npos) << text;
    }
}

TEST(CapacitanceBench, VirtualGroundRejectsGarbledRecords) {
    std::vector<bench::NetComparison> rows = {net_row("parallel", 2.0, 2.0)};
    bench::PrunedRecord stray{"case_x", "crossing", "V", "A1", 0.01, 0.001, false};
    EXPECT_THROW(bench::virtual_ground_report({stray}, rows), std::runtime_error);
    bench::PrunedRecord garbled{"case_parallel", "parallel", "V", "A1", NAN, 0.001, false};
    EXPECT_THROW(bench::virtual_ground_report({garbled}, rows), std::runtime_error);
}

namespace {

bench::NetComparison unequal_row(const std::string& net, double ours, double magic) {
    bench::NetComparison comparison = row(net, ours, magic);
    comparison.case_name = bench::kUnequalDensityCase;
    comparison.family = "crossing";
    return comparison;
}

}  // namespace

TEST(CapacitanceBench, UnequalDensityVictimJustPastTheLimit) {
    // the 10% of row capacitance_unequal_density is judged by signoff on this figure
    std::vector<std::string> cases = {"par_met2_s1_l100_a1", bench::kUnequalDensityCase};
    auto high = bench::unequal_density_error(cases, {row("V", 130.0, 100.0), unequal_row("V", 110.01, 100.0)});
    ASSERT_TRUE(high.has_value());
    EXPECT_NEAR(*high, 10.01, 1e-9);

    auto low = bench::unequal_density_error(cases, {unequal_row("A1", 150.0, 100.0), unequal_row("V", 89.99, 100.0)});
    ASSERT_TRUE(low.has_value());
    EXPECT_NEAR(*low, 10.01, 1e-9);
}

TEST(CapacitanceBench, UnequalDensityVictimInBothOrders) {
    std::vector<std::string> cases = {bench::kUnequalDensityCase, "par_met2_s1_l100_a1"};
    auto first = bench::unequal_density_error(cases, {row("V", 120.0, 100.0), unequal_row("V", 95.0, 100.0)});
    auto second = bench::unequal_density_error(cases, {unequal_row("V", 95.0, 100.0), row("V", 120.0, 100.0)});
    ASSERT_TRUE(first.has_value() && second.has_value());
    EXPECT_NEAR(*first, 5.0, 1e-9);
    EXPECT_NEAR(*second, 5.0, 1e-9);
}

TEST(CapacitanceBench, UnequalDensityAbsentGivesNoFigure) {
    std::vector<std::string> cases = {"par_met2_s1_l100_a1"};
    EXPECT_FALSE(bench::unequal_density_error(cases, {row("V", 120.0, 100.0)}).has_value());
    // a stray row of the case does not count when the list did not name it
    EXPECT_FALSE(bench::unequal_density_error(cases, {row("V", 120.0, 100.0), unequal_row("V", 95.0, 100.0)})
                     .has_value());
}

TEST(CapacitanceBench, UnequalDensityWithoutVictimFails) {
    std::vector<std::string> cases = {"par_met2_s1_l100_a1", bench::kUnequalDensityCase};
    EXPECT_THROW(bench::unequal_density_error(cases, {row("V", 120.0, 100.0)}), std::runtime_error);
    EXPECT_THROW(bench::unequal_density_error(cases, {row("V", 120.0, 100.0), unequal_row("A1", 95.0, 100.0)}),
                 std::runtime_error);
}

TEST(CapacitanceBench, UnequalDensityGarbledVictimFails) {
    std::vector<std::string> cases = {bench::kUnequalDensityCase};
    EXPECT_THROW(bench::unequal_density_error(cases, {unequal_row("V", 95.0, 100.0), unequal_row("V", 96.0, 100.0)}),
                 std::runtime_error);
    EXPECT_THROW(bench::unequal_density_error(cases, {unequal_row("V", 95.0, 0.0)}), std::runtime_error);
    EXPECT_THROW(bench::unequal_density_error(cases, {unequal_row("V", NAN, 100.0)}), std::runtime_error);
}

// Widths

namespace {

// a met2 wire running along y, from x0 to x1
layout::Case met2_case(const std::vector<std::pair<double, double>>& wires) {
    layout::Case layout_case;
    layout_case.name = "wide";
    for (const auto& [x0, x1] : wires) layout_case.rects.push_back({"met2", x0, 0.0, x1, 100.0, "V"});
    return layout_case;
}

bench::NetComparison width_row(double multiple, double error_pct) {
    bench::NetComparison comparison = row("V", 100.0 + error_pct, 100.0);
    comparison.width_multiple = multiple;
    return comparison;
}

}  // namespace

TEST(CapacitanceBench, WidthJustOffAMultiple) {
    stack::Stack stack = met2_stack();
    // 0.42 - 0.14 is 0.28000000000000003 in doubles
    double two = bench::width_multiple(met2_case({{0.14, 0.42}}), "V", stack);
    EXPECT_EQ(bench::width_label(two), "2x");
    EXPECT_EQ(bench::width_label(bench::width_multiple(met2_case({{0.0, 0.28}}), "V", stack)), "2x");
    EXPECT_EQ(bench::width_label(bench::width_multiple(met2_case({{0.0, 0.29}}), "V", stack)), "2.07x");
    EXPECT_EQ(bench::width_label(bench::width_multiple(met2_case({{0.0, 0.27}}), "V", stack)), "1.93x");
    EXPECT_EQ(bench::width_label(bench::width_multiple(met2_case({{0.0, 0.21}}), "V", stack)), "1.5x");
    EXPECT_EQ(bench::width_label(1.0), "1x");

    // one group for the exact and the rounded 2x, another for 0.01 um more
    std::string table = bench::width_table({width_row(two, 4.0), width_row(2.0, 8.0), width_row(0.29 / 0.14, 20.0)});
    EXPECT_NE(table.find("| 2x | 2 | 6.00% |"), std::string::npos) << table;
    EXPECT_NE(table.find("| 2.07x | 1 | 20.00% |"), std::string::npos) << table;
}

TEST(CapacitanceBench, WidthGroupsUnequalInBothOrders) {
    std::vector<bench::NetComparison> rows = {width_row(3.0, 20.0), width_row(1.0, -2.0), width_row(1.5, 10.0),
                                              width_row(1.0, 6.0),  width_row(1.5, -14.0), width_row(1.0, 4.0)};
    const std::string expected =
        "| width | nets | total | ground | coupling |\n|---|---|---|---|---|\n"
        "| 1x | 3 | 4.00% | 4.00% | 4.00% |\n"
        "| 1.5x | 2 | 12.00% | 12.00% | 12.00% |\n"
        "| 3x | 1 | 20.00% | 20.00% | 20.00% |\n";
    EXPECT_EQ(bench::width_table(rows), expected);
    std::reverse(rows.begin(), rows.end());
    EXPECT_EQ(bench::width_table(rows), expected);

    // a group with no Magic coupling
    rows[0].magic_coupling = 0.0;
    rows[0].magic_ground = rows[0].magic_total;
    EXPECT_NE(bench::width_table(rows).find("| 1x | 3 | 4.00% |"), std::string::npos);
    rows = {width_row(3.0, 20.0)};
    rows[0].magic_coupling = 0.0;
    EXPECT_NE(bench::width_table(rows).find("| none |"), std::string::npos);
}

TEST(CapacitanceBench, UnreadableWidthFails) {
    stack::Stack stack = met2_stack();
    EXPECT_THROW(bench::width_multiple(met2_case({}), "V", stack), std::runtime_error);
    EXPECT_THROW(bench::width_multiple(met2_case({{0.0, 0.14}}), "A1", stack), std::runtime_error);
    EXPECT_THROW(bench::width_multiple(met2_case({{0.0, 0.14}, {1.0, 1.28}}), "V", stack), std::runtime_error);
    EXPECT_THROW(bench::width_multiple(met2_case({{0.0, 0.0}}), "V", stack), std::runtime_error);
    EXPECT_NO_THROW(bench::width_multiple(met2_case({{0.0, 0.14}, {1.0, 1.14}}), "V", stack));

    layout::Case other = met2_case({{0.0, 0.14}});
    other.rects[0].layer = "met3";
    EXPECT_THROW(bench::width_multiple(other, "V", stack), std::runtime_error);

    stack.layers[0].min_width = 0.0;
    EXPECT_THROW(bench::width_multiple(met2_case({{0.0, 0.14}}), "V", stack), std::runtime_error);

    // a row the bench gave no width
    std::vector<bench::NetComparison> rows = {width_row(1.0, 2.0), width_row(0.0, 2.0)};
    EXPECT_THROW(bench::width_table(rows), std::runtime_error);
    EXPECT_THROW(bench::capacitance_report(rows, bench::summarise(rows), kFamilies, "xtalk capacitance", "abc", "", 0,
                                           1.0),
                 std::runtime_error);
}

TEST(CapacitanceBench, ReportCarriesTheWidthTable) {
    std::vector<bench::NetComparison> rows = {width_row(1.0, 4.0), width_row(2.0, 16.0)};
    rows[1].case_name = "rnd741_02_met2_w28_s42_l300_a1";
    std::string text =
        bench::capacitance_report(rows, bench::summarise(rows), kFamilies, "xtalk capacitance", "abc", "", 0, 1.0);
    auto section = text.find("## By width");
    ASSERT_NE(section, std::string::npos);
    EXPECT_NE(text.find("plate capacitance alone", section), std::string::npos);
    EXPECT_NE(text.find("| 2x | 1 | 16.00% |", section), std::string::npos);
    EXPECT_NE(text.find("| met2 parallel 1x s1 | 1 | 4.00% |"), std::string::npos) << text;
    EXPECT_NE(text.find("| met2 parallel 2x s42 | 1 | 16.00% |"), std::string::npos) << text;

    // narrower and closer groups first, whatever the order of the rows
    rows.push_back(width_row(1.5, 8.0));
    rows.back().case_name = "rnd741_03_met2_w21_s150_l30_a1";
    rows.push_back(width_row(1.5, 6.0));
    rows.back().case_name = "rnd741_04_met2_w21_s28_l30_a1";
    for (int order = 0; order < 2; ++order) {
        text = bench::capacitance_report(rows, bench::summarise(rows), kFamilies, "xtalk capacitance", "abc", "", 0,
                                         1.0);
        auto first = text.find("| met2 parallel 1x s1 |");
        auto second = text.find("| met2 parallel 1.5x s28 |");
        auto third = text.find("| met2 parallel 1.5x s150 |");
        auto fourth = text.find("| met2 parallel 2x s42 |");
        ASSERT_NE(fourth, std::string::npos) << text;
        EXPECT_LT(first, second);
        EXPECT_LT(second, third);
        EXPECT_LT(third, fourth);
        std::reverse(rows.begin(), rows.end());
    }
}
