#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <iterator>
#include <map>
#include <set>
#include <string>

#include "layout/generator.h"
#include "quasi3d/crossing_table.h"
#include "quasi3d/filling.h"

namespace fs = std::filesystem;
using namespace xtalk::layout;
namespace quasi3d = xtalk::quasi3d;

namespace {

const std::vector<LayerRule> kRules = {
    {"met1", 0.14, 0.14, true},
    {"met2", 0.14, 0.14, false},
    {"met3", 0.30, 0.30, true},
};

const std::set<std::string> kCells = {"dfrtp_4", "dlxtp_1", "sdfxbp_1", "edfxtp_1", "dlclkp_1", "sdlclkp_4"};

bool clock_gate(const std::string& cell) { return cell == "dlclkp_1" || cell == "sdlclkp_4"; }

long steps(double value) { return std::lround(value * 100.0); }

// across and along the preferred direction, in steps of 0.01 um
struct Span {
    long cross0, cross1, along0, along1;
};

Span span(const Rect& rect, bool horizontal) {
    if (horizontal) return {steps(rect.y0), steps(rect.y1), steps(rect.x0), steps(rect.x1)};
    return {steps(rect.x0), steps(rect.x1), steps(rect.y0), steps(rect.y1)};
}

const Rect& rect_of(const Case& layout_case, const std::string& net) {
    for (const Rect& rect : layout_case.rects) {
        if (rect.net == net) return rect;
    }
    throw std::runtime_error("no rect for " + net);
}

}  // namespace

TEST(LayoutGenerator, NamesAndCount) {
    const std::vector<Case> cases = generate_parallel(kRules);
    ASSERT_EQ(cases.size(), 36u);
    std::set<std::string> names;
    for (const Case& layout_case : cases) {
        names.insert(layout_case.name);
        EXPECT_EQ(layout_case.family, "parallel");
    }
    EXPECT_EQ(names.size(), 36u);
    for (const char* layer : {"met1", "met2", "met3"}) {
        for (int factor : {1, 2, 4}) {
            for (int length : {100, 400}) {
                for (int aggressors : {1, 2}) {
                    const std::string name = std::string("par_") + layer + "_s" + std::to_string(factor) + "_l" +
                                             std::to_string(length) + "_a" + std::to_string(aggressors);
                    EXPECT_TRUE(names.count(name)) << name;
                }
            }
        }
    }
}

TEST(LayoutGenerator, Geometry) {
    std::map<std::string, LayerRule> rules;
    for (const LayerRule& rule : kRules) rules[rule.layer] = rule;

    for (const Case& layout_case : generate_parallel(kRules)) {
        SCOPED_TRACE(layout_case.name);
        const LayerRule& rule = rules.at(layout_case.rects.at(0).layer);
        const int factor = layout_case.name.find("_s4_") != std::string::npos   ? 4
                           : layout_case.name.find("_s2_") != std::string::npos ? 2
                                                                                : 1;
        const long length = layout_case.name.find("_l400_") != std::string::npos ? 40000 : 10000;
        const bool two = layout_case.name.back() == '2';
        ASSERT_EQ(layout_case.rects.size(), two ? 3u : 2u);

        for (const Rect& rect : layout_case.rects) {
            EXPECT_EQ(rect.layer, rule.layer);
            for (double value : {rect.x0, rect.y0, rect.x1, rect.y1}) {
                EXPECT_NEAR(value * 100.0, std::round(value * 100.0), 1e-9);
            }
            const Span wire = span(rect, rule.horizontal);
            EXPECT_EQ(wire.cross1 - wire.cross0, steps(rule.min_width));
            EXPECT_EQ(wire.along0, 0);
            EXPECT_EQ(wire.along1, length);
        }

        const long spacing = factor * steps(rule.min_spacing);
        const Span victim = span(rect_of(layout_case, "V"), rule.horizontal);
        const Span first = span(rect_of(layout_case, "A1"), rule.horizontal);
        EXPECT_EQ(first.cross0 - victim.cross1, spacing);
        if (two) {
            const Span second = span(rect_of(layout_case, "A2"), rule.horizontal);
            EXPECT_EQ(victim.cross0 - second.cross1, spacing);
        }
    }
}

TEST(LayoutGenerator, Met2RunsVertically) {
    for (const Case& layout_case : generate_parallel(kRules)) {
        if (layout_case.name != "par_met2_s1_l100_a1") continue;
        const Rect& victim = rect_of(layout_case, "V");
        EXPECT_EQ(steps(victim.x1 - victim.x0), 14);
        EXPECT_EQ(steps(victim.y1 - victim.y0), 10000);
        return;
    }
    FAIL() << "par_met2_s1_l100_a1 not generated";
}

TEST(LayoutGenerator, DriversAndReceivers) {
    std::set<std::string> victim_drivers;
    std::set<std::string> receivers;
    for (const Case& layout_case : generate_parallel(kRules)) {
        SCOPED_TRACE(layout_case.name);
        const Net* victim = layout_case.find_net("V");
        ASSERT_NE(victim, nullptr);
        victim_drivers.insert(victim->driver.cell);

        std::set<std::string> drivers;
        for (const Net& net : layout_case.nets) {
            if (net.supply) continue;
            EXPECT_TRUE(kCells.count(net.driver.cell)) << net.driver.cell;
            EXPECT_TRUE(kCells.count(net.receiver.cell)) << net.receiver.cell;
            EXPECT_TRUE(drivers.insert(net.driver.cell).second) << "aggressor shares its driver cell";
            receivers.insert(net.receiver.cell);

            if (clock_gate(net.driver.cell)) {
                EXPECT_EQ(net.driver.pin, "GCLK");
                EXPECT_FALSE(clock_gate(net.receiver.cell)) << net.name;
                EXPECT_EQ(net.receiver.pin, net.receiver.cell == "dlxtp_1" ? "GATE" : "CLK") << net.name;
            } else {
                EXPECT_EQ(net.driver.pin, "Q");
                EXPECT_EQ(net.receiver.pin, clock_gate(net.receiver.cell) ? "GATE" : "D") << net.name;
            }
        }
    }
    EXPECT_EQ(victim_drivers, kCells);
    EXPECT_EQ(receivers, kCells);
}

TEST(LayoutGenerator, Deterministic) {
    const std::vector<Case> first = generate_parallel(kRules);
    const std::vector<Case> second = generate_parallel(kRules);
    ASSERT_EQ(first.size(), second.size());
    for (std::size_t index = 0; index < first.size(); ++index) {
        EXPECT_EQ(first[index].name, second[index].name);
        ASSERT_EQ(first[index].nets.size(), second[index].nets.size());
        for (std::size_t net = 0; net < first[index].nets.size(); ++net) {
            EXPECT_EQ(first[index].nets[net].driver.cell, second[index].nets[net].driver.cell);
            EXPECT_EQ(first[index].nets[net].receiver.cell, second[index].nets[net].receiver.cell);
        }
    }
}

TEST(LayoutGenerator, RejectsBadRules) {
    EXPECT_THROW(generate_parallel({{"met6", 0.14, 0.14, true}}), std::runtime_error);
    EXPECT_THROW(generate_parallel({{"met1", 0.145, 0.14, true}}), std::runtime_error);
    EXPECT_THROW(generate_parallel({{"met1", 0.14, 0.0, true}}), std::runtime_error);
}

TEST(LayoutGenerator, WriteCasesAndList) {
    const fs::path folder = fs::temp_directory_path() / ("xtalk_layout_generator_" + std::to_string(getpid()));
    fs::remove_all(folder);
    const std::vector<Case> cases = generate_parallel(kRules);
    write_cases(cases, (folder / "cases").string());

    std::ifstream list(folder / "cases" / "parallel.list");
    std::vector<std::string> names;
    std::string name;
    while (std::getline(list, name)) names.push_back(name);
    ASSERT_EQ(names.size(), cases.size());
    for (std::size_t index = 0; index < cases.size(); ++index) {
        EXPECT_EQ(names[index], cases[index].name);
        const Case copy = read_case((folder / "cases" / (names[index] + ".case")).string());
        ASSERT_EQ(copy.rects.size(), cases[index].rects.size());
        for (std::size_t rect = 0; rect < copy.rects.size(); ++rect) {
            EXPECT_EQ(copy.rects[rect].x0, cases[index].rects[rect].x0);
            EXPECT_EQ(copy.rects[rect].y1, cases[index].rects[rect].y1);
        }
    }

    std::vector<Case> twice = {cases[0], cases[0]};
    EXPECT_THROW(write_cases(twice, (folder / "twice").string()), std::runtime_error);
    fs::remove_all(folder);
}

TEST(ShieldedGenerator, Names) {
    const std::vector<Case> cases = generate_shielded(kRules);
    std::vector<std::string> names;
    for (const Case& layout_case : cases) {
        names.push_back(layout_case.name);
        EXPECT_EQ(layout_case.family, "shielded");
    }
    const std::vector<std::string> expected = {"shd_met1_l100", "shd_met1_l400", "shd_met2_l100",
                                               "shd_met2_l400", "shd_met3_l100", "shd_met3_l400"};
    EXPECT_EQ(names, expected);
}

TEST(ShieldedGenerator, Geometry) {
    std::map<std::string, LayerRule> rules;
    for (const LayerRule& rule : kRules) rules[rule.layer] = rule;

    for (const Case& layout_case : generate_shielded(kRules)) {
        SCOPED_TRACE(layout_case.name);
        const LayerRule& rule = rules.at(layout_case.rects.at(0).layer);
        const long length = layout_case.name.find("_l400") != std::string::npos ? 40000 : 10000;
        const long spacing = steps(rule.min_spacing);
        ASSERT_EQ(layout_case.rects.size(), 5u);

        std::vector<Span> shields;
        for (const Rect& rect : layout_case.rects) {
            EXPECT_EQ(rect.layer, rule.layer);
            const Span wire = span(rect, rule.horizontal);
            EXPECT_EQ(wire.cross1 - wire.cross0, steps(rule.min_width));
            EXPECT_EQ(wire.along0, 0);
            EXPECT_EQ(wire.along1, length);
            if (rect.net == "VGND") shields.push_back(wire);
        }
        ASSERT_EQ(shields.size(), 2u);
        const Span lower = shields[0].cross0 < shields[1].cross0 ? shields[0] : shields[1];
        const Span upper = shields[0].cross0 < shields[1].cross0 ? shields[1] : shields[0];

        // shields at minimum spacing either side of the victim
        const Span victim = span(rect_of(layout_case, "V"), rule.horizontal);
        EXPECT_EQ(victim.cross0 - lower.cross1, spacing);
        EXPECT_EQ(upper.cross0 - victim.cross1, spacing);

        // aggressors outside the shields, one on each side
        const Span first = span(rect_of(layout_case, "A1"), rule.horizontal);
        const Span second = span(rect_of(layout_case, "A2"), rule.horizontal);
        EXPECT_EQ(first.cross0 - upper.cross1, spacing);
        EXPECT_EQ(lower.cross0 - second.cross1, spacing);
    }
}

TEST(ShieldedGenerator, NetsDeclared) {
    for (const Case& layout_case : generate_shielded(kRules)) {
        SCOPED_TRACE(layout_case.name);
        ASSERT_EQ(layout_case.nets.size(), 4u);
        for (const Rect& rect : layout_case.rects) {
            EXPECT_NE(layout_case.find_net(rect.net), nullptr) << rect.net;
        }
        for (const char* name : {"V", "A1", "A2"}) {
            const Net* net = layout_case.find_net(name);
            ASSERT_NE(net, nullptr) << name;
            EXPECT_FALSE(net->supply) << name;
        }
        const Net* ground = layout_case.find_net("VGND");
        ASSERT_NE(ground, nullptr);
        EXPECT_TRUE(ground->supply);
    }
}

TEST(ShieldedGenerator, DriversAndReceivers) {
    std::set<std::string> drivers;
    std::set<std::string> receivers;
    std::set<std::string> victim_drivers;
    for (const Case& layout_case : generate_shielded(kRules)) {
        SCOPED_TRACE(layout_case.name);
        victim_drivers.insert(layout_case.find_net("V")->driver.cell);
        std::set<std::string> case_drivers;
        for (const Net& net : layout_case.nets) {
            if (net.supply) continue;
            EXPECT_TRUE(case_drivers.insert(net.driver.cell).second) << "aggressor shares its driver cell";
            drivers.insert(net.driver.cell);
            receivers.insert(net.receiver.cell);
            if (clock_gate(net.driver.cell)) {
                EXPECT_EQ(net.driver.pin, "GCLK");
                EXPECT_FALSE(clock_gate(net.receiver.cell)) << net.name;
                EXPECT_EQ(net.receiver.pin, net.receiver.cell == "dlxtp_1" ? "GATE" : "CLK") << net.name;
            } else {
                EXPECT_EQ(net.driver.pin, "Q");
                EXPECT_EQ(net.receiver.pin, clock_gate(net.receiver.cell) ? "GATE" : "D") << net.name;
            }
        }
    }
    EXPECT_EQ(victim_drivers, kCells);
    EXPECT_EQ(drivers, kCells);
    EXPECT_EQ(receivers, kCells);
}

TEST(ShieldedGenerator, ContinuesTheCellRotation) {
    const std::vector<Case> parallel = generate_parallel(kRules);
    const std::vector<Case> shielded = generate_shielded(kRules);
    const Net* last = parallel.back().find_net("V");
    const Net* next = shielded.front().find_net("V");
    ASSERT_NE(last, nullptr);
    ASSERT_NE(next, nullptr);
    EXPECT_EQ(last->driver.cell, "sdlclkp_4");
    EXPECT_EQ(next->driver.cell, "dfrtp_4");
}

TEST(ShieldedGenerator, RejectsBadRules) {
    EXPECT_THROW(generate_shielded({{"met1", 0.145, 0.14, true}}), std::runtime_error);
    EXPECT_THROW(generate_shielded({{"met1", 0.14, 0.145, true}}), std::runtime_error);
    EXPECT_THROW(generate_shielded({{"met6", 0.14, 0.14, true}}), std::runtime_error);
    EXPECT_THROW(generate_shielded({{"met1", 0.14, 0.0, true}}), std::runtime_error);
}

// Crossing family

namespace {

const std::string kCases = std::string(XTALK_SOURCE_DIR) + "/tests/cases";

const std::vector<std::string> kCrossingNames = {
    "crs_met1_under_met2_n3_l40",
    "crs_met1_under_met2_n3_l100",
    "crs_met1_under_met2_n8_l40",
    "crs_met1_under_met2_n8_l100",
    "crs_met3_over_met2_n3_l40",
    "crs_met3_over_met2_n3_l100",
    "crs_met3_over_met2_n8_l40",
    "crs_met3_over_met2_n8_l100",
    "crs_met2_over_met1_n5_l100",
    "crs_met2_under_met3_n5_l100",
    "crs_met2_under_met3_n12_l400",
    "crs_met2_over_met1_n3_under_met3_n5_l40",
    "crs_met2_over_met1_n7_under_met3_n4_l100",
    "crs_met2_unequal",
    "crs_met3_over_dense_met1",
    "crs_met3_bare",
};

// victim layer and length, line count per layer, lines on VGND
struct Expected {
    std::string victim;
    long length;  // steps
    std::map<std::string, int> lines;
    bool supply;
};

const std::map<std::string, Expected> kExpected = {
    {"crs_met1_under_met2_n3_l40", {"met1", 4000, {{"met2", 3}}, false}},
    {"crs_met1_under_met2_n3_l100", {"met1", 10000, {{"met2", 3}}, false}},
    {"crs_met1_under_met2_n8_l40", {"met1", 4000, {{"met2", 8}}, false}},
    {"crs_met1_under_met2_n8_l100", {"met1", 10000, {{"met2", 8}}, false}},
    {"crs_met3_over_met2_n3_l40", {"met3", 4000, {{"met2", 3}}, false}},
    {"crs_met3_over_met2_n3_l100", {"met3", 10000, {{"met2", 3}}, false}},
    {"crs_met3_over_met2_n8_l40", {"met3", 4000, {{"met2", 8}}, false}},
    {"crs_met3_over_met2_n8_l100", {"met3", 10000, {{"met2", 8}}, false}},
    {"crs_met2_over_met1_n5_l100", {"met2", 10000, {{"met1", 5}}, false}},
    {"crs_met2_under_met3_n5_l100", {"met2", 10000, {{"met3", 5}}, false}},
    {"crs_met2_under_met3_n12_l400", {"met2", 40000, {{"met3", 12}}, false}},
    {"crs_met2_over_met1_n3_under_met3_n5_l40", {"met2", 4000, {{"met1", 3}, {"met3", 5}}, true}},
    {"crs_met2_over_met1_n7_under_met3_n4_l100", {"met2", 10000, {{"met1", 7}, {"met3", 4}}, true}},
    {"crs_met2_unequal", {"met2", 4000, {{"met1", 2}, {"met3", 6}}, true}},
    {"crs_met3_over_dense_met1", {"met3", 10000, {{"met1", 100}}, true}},
    {"crs_met3_bare", {"met3", 10000, {}, false}},
};

// one line flush with the victim's start and one 0.5 um beyond its end
const std::set<std::string> kFlushAndBeyond = {
    "crs_met1_under_met2_n8_l40", "crs_met1_under_met2_n8_l100", "crs_met3_over_met2_n8_l40",
    "crs_met3_over_met2_n8_l100", "crs_met2_under_met3_n5_l100",
};

const long kBeyond = 50;     // steps
const long kOverhang = 1000;

bool runs_horizontally(const Rect& rect) { return rect.x1 - rect.x0 >= rect.y1 - rect.y0; }

const LayerRule& rule_for(const std::string& layer) {
    for (const LayerRule& rule : kRules)
        if (rule.layer == layer) return rule;
    throw std::runtime_error("no rule for " + layer);
}

std::map<std::string, Case> crossing_cases() {
    std::map<std::string, Case> cases;
    for (const Case& layout_case : generate_crossing(kRules)) cases[layout_case.name] = layout_case;
    return cases;
}

std::vector<const Rect*> lines_of(const Case& layout_case) {
    std::vector<const Rect*> lines;
    for (const Rect& rect : layout_case.rects)
        if (rect.net != "V") lines.push_back(&rect);
    return lines;
}

// a line's extent along the victim, relative to the victim's start
quasi3d::CrossingLine along_victim(const Rect& line, const Rect& victim) {
    if (runs_horizontally(victim)) return {line.net, line.x0 - victim.x0, line.x1 - victim.x0};
    return {line.net, line.y0 - victim.y0, line.y1 - victim.y0};
}

const quasi3d::CrossingTable& committed_table() {
    static const quasi3d::CrossingTable table =
        quasi3d::read_crossing_table(std::string(XTALK_SOURCE_DIR) + "/tech/sky130/crossing-extension.csv");
    return table;
}

// eta of one layer's lines over the whole victim, with the committed delta_w
quasi3d::Filling filling_over_victim(const Case& layout_case, const std::string& layer) {
    const Rect& victim = rect_of(layout_case, "V");
    std::vector<quasi3d::CrossingLine> lines;
    double width = 0.0;
    for (const Rect& rect : layout_case.rects) {
        if (rect.layer != layer) continue;
        lines.push_back(along_victim(rect, victim));
        width = runs_horizontally(victim) ? rect.x1 - rect.x0 : rect.y1 - rect.y0;
    }
    if (lines.empty()) throw std::runtime_error(layout_case.name + " has no lines on " + layer);

    quasi3d::CrossingGeometry geometry;
    geometry.objective_layer = victim.layer;
    geometry.objective_width = runs_horizontally(victim) ? victim.y1 - victim.y0 : victim.x1 - victim.x0;
    geometry.crossing_layer = layer;
    geometry.crossing_width = width;
    const std::vector<quasi3d::CrossingPoint>& points = committed_table().points(geometry);
    const Span run = span(victim, runs_horizontally(victim));
    return quasi3d::filling_factor(0.0, (run.along1 - run.along0) / 100.0, lines,
                                   [&](double gap) { return quasi3d::interpolate_delta_w(points, gap); });
}

std::vector<std::string> read_names(const std::string& path) {
    std::ifstream input(path);
    if (!input) throw std::runtime_error(path + ": cannot open");
    std::vector<std::string> names;
    std::string line;
    while (std::getline(input, line))
        if (!line.empty()) names.push_back(line);
    return names;
}

}  // namespace

TEST(CrossingGenerator, Names) {
    std::vector<std::string> names;
    for (const Case& layout_case : generate_crossing(kRules)) {
        names.push_back(layout_case.name);
        EXPECT_EQ(layout_case.family, "crossing");
    }
    EXPECT_EQ(names, kCrossingNames);
}

TEST(CrossingGenerator, LayersOfEachCase) {
    const std::map<std::string, Case> cases = crossing_cases();
    ASSERT_EQ(cases.size(), kExpected.size());
    for (const auto& [name, expected] : kExpected) {
        SCOPED_TRACE(name);
        ASSERT_TRUE(cases.count(name));
        const Case& layout_case = cases.at(name);
        const Rect& victim = rect_of(layout_case, "V");
        const LayerRule& rule = rule_for(expected.victim);
        EXPECT_EQ(victim.layer, expected.victim);
        EXPECT_EQ(runs_horizontally(victim), rule.horizontal);
        const Span wire = span(victim, rule.horizontal);
        EXPECT_EQ(wire.along0, 0);
        EXPECT_EQ(wire.along1, expected.length);
        EXPECT_EQ(wire.cross1 - wire.cross0, steps(rule.min_width));

        std::map<std::string, int> counts;
        for (const Rect* line : lines_of(layout_case)) {
            ++counts[line->layer];
            const Span across = span(*line, !rule.horizontal);
            EXPECT_EQ(across.cross1 - across.cross0, steps(rule_for(line->layer).min_width)) << line->net;
        }
        EXPECT_EQ(counts, expected.lines);
    }
}

// Every line runs at right angles to the victim, 10 um past it on both
// sides, and lies over the victim's run unless it is the line beyond the end.
TEST(CrossingGenerator, LinesCrossTheFullWidth) {
    for (const Case& layout_case : generate_crossing(kRules)) {
        SCOPED_TRACE(layout_case.name);
        const Rect& victim_rect = rect_of(layout_case, "V");
        const bool horizontal = runs_horizontally(victim_rect);
        const Span victim = span(victim_rect, horizontal);
        int beyond = 0;
        for (const Rect* line : lines_of(layout_case)) {
            EXPECT_NE(runs_horizontally(*line), horizontal) << line->net;
            const Span crossing = span(*line, !horizontal);
            EXPECT_EQ(victim.cross0 - crossing.along0, kOverhang) << line->net;
            EXPECT_EQ(crossing.along1 - victim.cross1, kOverhang) << line->net;
            if (crossing.cross0 >= victim.along1) {
                ++beyond;
                continue;
            }
            EXPECT_GE(crossing.cross0, victim.along0) << line->net;
            EXPECT_LE(crossing.cross1, victim.along1) << line->net;
        }
        EXPECT_EQ(beyond, kFlushAndBeyond.count(layout_case.name) ? 1 : 0);
    }
}

TEST(CrossingGenerator, FlushAndBeyondEnd) {
    for (const Case& layout_case : generate_crossing(kRules)) {
        SCOPED_TRACE(layout_case.name);
        const Rect& victim_rect = rect_of(layout_case, "V");
        const bool horizontal = runs_horizontally(victim_rect);
        const Span victim = span(victim_rect, horizontal);
        int flush = 0;
        int beyond = 0;
        for (const Rect* line : lines_of(layout_case)) {
            const Span crossing = span(*line, !horizontal);
            if (crossing.cross0 == victim.along0) ++flush;
            if (crossing.cross0 == victim.along1 + kBeyond) ++beyond;
            EXPECT_NE(crossing.cross1, victim.along1) << "line flush with the far end: " << line->net;
        }
        const int expected = kFlushAndBeyond.count(layout_case.name) ? 1 : 0;
        EXPECT_EQ(flush, expected);
        EXPECT_EQ(beyond, expected);
    }
}

// The line beyond the end crosses nothing, yet lies within its delta_w.
TEST(CrossingGenerator, BeyondEndLineCountsItsOverlap) {
    const std::map<std::string, Case> cases = crossing_cases();
    for (const std::string& name : kFlushAndBeyond) {
        SCOPED_TRACE(name);
        const Case& layout_case = cases.at(name);
        const Rect& victim = rect_of(layout_case, "V");
        const Rect* beyond = nullptr;
        for (const Rect* line : lines_of(layout_case))
            if (along_victim(*line, victim).start > along_victim(victim, victim).end) beyond = line;
        ASSERT_NE(beyond, nullptr);
        const quasi3d::Filling filling = filling_over_victim(layout_case, beyond->layer);
        double width = 0.0;
        for (const auto& line : filling.lines)
            if (line.net == beyond->net) width = line.width;
        EXPECT_GT(width, 0.0) << beyond->net;
    }
}

TEST(CrossingGenerator, UnequalPitches) {
    for (const Case& layout_case : generate_crossing(kRules)) {
        SCOPED_TRACE(layout_case.name);
        if (layout_case.name == "crs_met3_over_dense_met1" || layout_case.name == "crs_met2_unequal") continue;
        const Rect& victim = rect_of(layout_case, "V");
        std::map<std::string, std::vector<double>> starts;
        for (const Rect* line : lines_of(layout_case)) starts[line->layer].push_back(along_victim(*line, victim).start);
        for (auto& [layer, positions] : starts) {
            std::sort(positions.begin(), positions.end());
            std::set<long> pitches;
            for (std::size_t k = 1; k < positions.size(); ++k) pitches.insert(steps(positions[k] - positions[k - 1]));
            EXPECT_GE(pitches.size(), 2u) << layer;
        }
    }
}

TEST(CrossingGenerator, DenseMet1AndBare) {
    const std::map<std::string, Case> cases = crossing_cases();
    const Case& dense = cases.at("crs_met3_over_dense_met1");
    const Case& bare = cases.at("crs_met3_bare");

    std::vector<double> starts;
    for (const Rect* line : lines_of(dense)) {
        EXPECT_EQ(line->layer, "met1");
        starts.push_back(along_victim(*line, rect_of(dense, "V")).start);
    }
    std::sort(starts.begin(), starts.end());
    ASSERT_EQ(starts.size(), 100u);
    for (std::size_t k = 1; k < starts.size(); ++k) EXPECT_EQ(steps(starts[k] - starts[k - 1]), 100) << k;

    // the same victim, nothing else
    ASSERT_EQ(bare.rects.size(), 1u);
    const Rect& victim = rect_of(dense, "V");
    EXPECT_EQ(bare.rects[0].layer, victim.layer);
    for (auto member : {&Rect::x0, &Rect::y0, &Rect::x1, &Rect::y1}) EXPECT_EQ(bare.rects[0].*member, victim.*member);
    ASSERT_EQ(bare.nets.size(), 1u);
    EXPECT_EQ(bare.nets[0].name, "V");
    EXPECT_EQ(bare.nets[0].driver.cell, dense.find_net("V")->driver.cell);
    EXPECT_EQ(bare.nets[0].receiver.cell, dense.find_net("V")->receiver.cell);
}

TEST(CrossingGenerator, SupplyNetsInThreeLayerCases) {
    for (const Case& layout_case : generate_crossing(kRules)) {
        SCOPED_TRACE(layout_case.name);
        const Expected& expected = kExpected.at(layout_case.name);
        std::set<std::string> line_nets;
        for (const Rect* line : lines_of(layout_case)) line_nets.insert(line->net);

        const Net* ground = layout_case.find_net("VGND");
        if (expected.supply) {
            EXPECT_EQ(line_nets, std::set<std::string>{"VGND"});
            ASSERT_NE(ground, nullptr);
            EXPECT_TRUE(ground->supply);
            EXPECT_EQ(layout_case.nets.size(), 2u);
        } else {
            // one signal net per line
            EXPECT_EQ(ground, nullptr);
            EXPECT_EQ(line_nets.size(), lines_of(layout_case).size());
            EXPECT_EQ(layout_case.nets.size(), line_nets.size() + 1);
        }
        if (expected.lines.size() == 2) EXPECT_TRUE(expected.supply) << "three-layer case with signal lines";
    }
}

// A1 .. An run in order along the victim.
TEST(CrossingGenerator, SignalLinesInOrder) {
    for (const Case& layout_case : generate_crossing(kRules)) {
        if (kExpected.at(layout_case.name).supply) continue;
        SCOPED_TRACE(layout_case.name);
        const Rect& victim = rect_of(layout_case, "V");
        double previous = -1.0;
        for (std::size_t k = 1; k < layout_case.nets.size(); ++k) {
            const double start = along_victim(rect_of(layout_case, "A" + std::to_string(k)), victim).start;
            EXPECT_GT(start, previous) << k;
            previous = start;
        }
    }
}

// spacing between every two wires of one layer, in all three families
TEST(CrossingGenerator, NoTwoWiresOfOneLayerOverlap) {
    std::vector<Case> cases = generate_parallel(kRules);
    for (const std::vector<Case>& more : {generate_shielded(kRules), generate_crossing(kRules)})
        cases.insert(cases.end(), more.begin(), more.end());
    for (const Case& layout_case : cases) {
        SCOPED_TRACE(layout_case.name);
        for (std::size_t first = 0; first < layout_case.rects.size(); ++first) {
            for (std::size_t second = first + 1; second < layout_case.rects.size(); ++second) {
                const Rect& a = layout_case.rects[first];
                const Rect& b = layout_case.rects[second];
                if (a.layer != b.layer) continue;
                const long gap_x = std::max(steps(b.x0) - steps(a.x1), steps(a.x0) - steps(b.x1));
                const long gap_y = std::max(steps(b.y0) - steps(a.y1), steps(a.y0) - steps(b.y1));
                EXPECT_GE(std::max(gap_x, gap_y), steps(rule_for(a.layer).min_spacing))
                    << a.net << " and " << b.net << " on " << a.layer;
            }
        }
    }
}

TEST(CrossingGenerator, EverySignalNetHasCells) {
    std::set<std::string> victim_drivers;
    for (const Case& layout_case : generate_crossing(kRules)) {
        SCOPED_TRACE(layout_case.name);
        std::set<std::string> drawn;
        for (const Rect& rect : layout_case.rects) {
            EXPECT_NE(layout_case.find_net(rect.net), nullptr) << rect.net;
            drawn.insert(rect.net);
        }
        for (const Net& net : layout_case.nets) {
            EXPECT_TRUE(drawn.count(net.name)) << net.name << " has no wire";
            if (net.supply) continue;
            EXPECT_TRUE(kCells.count(net.driver.cell)) << net.name;
            EXPECT_TRUE(kCells.count(net.receiver.cell)) << net.name;
            EXPECT_NE(net.driver.cell, net.receiver.cell) << net.name;
            if (clock_gate(net.driver.cell)) {
                EXPECT_EQ(net.driver.pin, "GCLK");
                EXPECT_FALSE(clock_gate(net.receiver.cell)) << net.name;
                EXPECT_EQ(net.receiver.pin, net.receiver.cell == "dlxtp_1" ? "GATE" : "CLK") << net.name;
            } else {
                EXPECT_EQ(net.driver.pin, "Q");
                EXPECT_EQ(net.receiver.pin, clock_gate(net.receiver.cell) ? "GATE" : "D") << net.name;
            }
        }
        victim_drivers.insert(layout_case.find_net("V")->driver.cell);
    }
    EXPECT_EQ(victim_drivers, kCells);
}

TEST(CrossingGenerator, ContinuesTheCellRotation) {
    const std::vector<Case> shielded = generate_shielded(kRules);
    const std::vector<Case> crossing = generate_crossing(kRules);
    const Net* last = shielded.back().find_net("V");
    const Net* next = crossing.front().find_net("V");
    ASSERT_NE(last, nullptr);
    ASSERT_NE(next, nullptr);
    EXPECT_EQ(last->driver.cell, "sdlclkp_4");
    EXPECT_EQ(next->driver.cell, "dfrtp_4");
}

// The dense met1 row leaves 0.86 um between lines, so a met1 spacing of
// 0.86 um still fits and 0.87 um does not.
TEST(CrossingGenerator, RejectsBadRules) {
    auto with = [](const std::string& layer, double width, double spacing) {
        std::vector<LayerRule> rules = kRules;
        for (LayerRule& rule : rules)
            if (rule.layer == layer) rule = {layer, width, spacing, rule.horizontal};
        return rules;
    };
    EXPECT_NO_THROW(generate_crossing(with("met1", 0.14, 0.86)));
    EXPECT_THROW(generate_crossing(with("met1", 0.14, 0.87)), std::runtime_error);
    EXPECT_THROW(generate_crossing(with("met3", 0.305, 0.30)), std::runtime_error);
    EXPECT_THROW(generate_crossing(with("met2", 0.14, 0.0)), std::runtime_error);
    EXPECT_THROW(generate_crossing({kRules[0], kRules[1]}), std::runtime_error);
    EXPECT_THROW(generate_crossing({}), std::runtime_error);
}

// Picks up a generator change that was never regenerated into tests/cases.
TEST(CrossingGenerator, CommittedCasesMatch) {
    const std::vector<Case> cases = generate_crossing(kRules);
    EXPECT_EQ(read_names(kCases + "/crossing.list"), kCrossingNames);
    for (const Case& layout_case : cases) {
        SCOPED_TRACE(layout_case.name);
        const Case committed = read_case(kCases + "/" + layout_case.name + ".case");
        EXPECT_EQ(committed.family, "crossing");
        ASSERT_EQ(committed.nets.size(), layout_case.nets.size());
        for (std::size_t k = 0; k < committed.nets.size(); ++k) {
            EXPECT_EQ(committed.nets[k].name, layout_case.nets[k].name);
            EXPECT_EQ(committed.nets[k].supply, layout_case.nets[k].supply);
            EXPECT_EQ(committed.nets[k].driver.cell, layout_case.nets[k].driver.cell);
            EXPECT_EQ(committed.nets[k].driver.pin, layout_case.nets[k].driver.pin);
            EXPECT_EQ(committed.nets[k].receiver.cell, layout_case.nets[k].receiver.cell);
            EXPECT_EQ(committed.nets[k].receiver.pin, layout_case.nets[k].receiver.pin);
        }
        ASSERT_EQ(committed.rects.size(), layout_case.rects.size());
        for (std::size_t k = 0; k < committed.rects.size(); ++k) {
            const Rect& a = committed.rects[k];
            const Rect& b = layout_case.rects[k];
            EXPECT_EQ(a.layer, b.layer) << k;
            EXPECT_EQ(a.net, b.net) << k;
            for (auto member : {&Rect::x0, &Rect::y0, &Rect::x1, &Rect::y1}) EXPECT_EQ(a.*member, b.*member) << k;
        }
    }
}

// CI runs every capacitance case.
TEST(CrossingGenerator, EveryCaseInTheCiList) {
    const std::vector<std::string> ci = read_names(kCases + "/ci.list");
    const std::set<std::string> listed(ci.begin(), ci.end());
    for (const std::string& name : read_names(kCases + "/all.list")) EXPECT_TRUE(listed.count(name)) << name;
}

// The eta fault needs both etas well away from eta_below + eta_above = 1.
TEST(CrossingGenerator, UnequalDensityEtas) {
    const Case layout_case = read_case(kCases + "/crs_met2_unequal.case");
    const quasi3d::Filling below = filling_over_victim(layout_case, "met1");
    const quasi3d::Filling above = filling_over_victim(layout_case, "met3");
    std::cout << "crs_met2_unequal: eta_below " << below.eta << " (met1, " << below.lines.size()
              << " lines), eta_above " << above.eta << " (met3, " << above.lines.size() << " lines)\n";
    EXPECT_LE(below.eta, 0.2);
    EXPECT_GE(above.eta, 0.4);
    EXPECT_LE(above.eta, 0.6);

    const Span victim = span(rect_of(layout_case, "V"), false);
    EXPECT_EQ(victim.along0, 0);
    EXPECT_EQ(victim.along1, 4000);
}

// Wide parallel cases

namespace {

std::string file_text(const fs::path& path) {
    std::ifstream input(path);
    if (!input) throw std::runtime_error(path.string() + ": cannot open");
    return std::string(std::istreambuf_iterator<char>(input), std::istreambuf_iterator<char>());
}

}  // namespace

TEST(WideParallelGenerator, Names) {
    const std::vector<Case> cases = generate_wide_parallel(kRules);
    std::vector<std::string> names;
    for (const Case& layout_case : cases) {
        names.push_back(layout_case.name);
        EXPECT_EQ(layout_case.family, "parallel");
    }
    std::vector<std::string> expected;
    for (const char* layer : {"met1", "met2", "met3"})
        for (int width : {2, 3})
            for (int spacing : {1, 2})
                for (int length : {100, 400})
                    for (int aggressors : {1, 2})
                        expected.push_back(std::string("par_") + layer + "_w" + std::to_string(width) + "_s" +
                                           std::to_string(spacing) + "_l" + std::to_string(length) + "_a" +
                                           std::to_string(aggressors));
    EXPECT_EQ(names, expected);
    EXPECT_EQ(names.front(), "par_met1_w2_s1_l100_a1");
}

TEST(WideParallelGenerator, WidthsAndSpacings) {
    for (const Case& layout_case : generate_wide_parallel(kRules)) {
        SCOPED_TRACE(layout_case.name);
        const LayerRule& rule = rule_for(layout_case.rects.at(0).layer);
        const long width = (layout_case.name.find("_w3_") != std::string::npos ? 3 : 2) * steps(rule.min_width);
        const long spacing = (layout_case.name.find("_s2_") != std::string::npos ? 2 : 1) * steps(rule.min_spacing);
        const long length = layout_case.name.find("_l400_") != std::string::npos ? 40000 : 10000;
        const bool two = layout_case.name.back() == '2';
        ASSERT_EQ(layout_case.rects.size(), two ? 3u : 2u);
        ASSERT_EQ(layout_case.nets.size(), two ? 4u : 3u);

        for (const Rect& rect : layout_case.rects) {
            EXPECT_EQ(rect.layer, rule.layer);
            const Span wire = span(rect, rule.horizontal);
            EXPECT_EQ(wire.cross1 - wire.cross0, width) << rect.net;
            EXPECT_EQ(wire.along0, 0);
            EXPECT_EQ(wire.along1, length);
        }
        const Span victim = span(rect_of(layout_case, "V"), rule.horizontal);
        EXPECT_EQ(span(rect_of(layout_case, "A1"), rule.horizontal).cross0 - victim.cross1, spacing);
        if (two) EXPECT_EQ(victim.cross0 - span(rect_of(layout_case, "A2"), rule.horizontal).cross1, spacing);
    }
}

// A 3x met3 wire is 0.90 um, not 0.9 minus a rounding step.
TEST(WideParallelGenerator, Met3AtThreeTimesMinimum) {
    for (const Case& layout_case : generate_wide_parallel(kRules)) {
        if (layout_case.name != "par_met3_w3_s2_l400_a2") continue;
        EXPECT_EQ(steps(rect_of(layout_case, "V").y1 - rect_of(layout_case, "V").y0), 90);
        EXPECT_EQ(steps(rect_of(layout_case, "V").y0), 150);
        EXPECT_EQ(steps(rect_of(layout_case, "A2").y0), 0);
        return;
    }
    FAIL() << "par_met3_w3_s2_l400_a2 not generated";
}

TEST(WideParallelGenerator, DriversAndReceivers) {
    std::set<std::string> victim_drivers;
    for (const Case& layout_case : generate_wide_parallel(kRules)) {
        SCOPED_TRACE(layout_case.name);
        victim_drivers.insert(layout_case.find_net("V")->driver.cell);
        std::set<std::string> drivers;
        for (const Net& net : layout_case.nets) {
            if (net.supply) continue;
            EXPECT_TRUE(drivers.insert(net.driver.cell).second) << "aggressor shares its driver cell";
            if (clock_gate(net.driver.cell)) {
                EXPECT_FALSE(clock_gate(net.receiver.cell)) << net.name;
                EXPECT_EQ(net.receiver.pin, net.receiver.cell == "dlxtp_1" ? "GATE" : "CLK") << net.name;
            } else {
                EXPECT_EQ(net.receiver.pin, clock_gate(net.receiver.cell) ? "GATE" : "D") << net.name;
            }
        }
    }
    EXPECT_EQ(victim_drivers, kCells);
}

// The wide cases come last, so every case before them keeps its cells.
TEST(WideParallelGenerator, EarlierFamiliesKeepTheirOrder) {
    std::vector<Case> earlier = generate_parallel(kRules);
    for (const std::vector<Case>& more : {generate_shielded(kRules), generate_crossing(kRules)})
        earlier.insert(earlier.end(), more.begin(), more.end());
    const std::vector<Case> all = generate_all(kRules);
    ASSERT_EQ(all.size(), earlier.size() + generate_wide_parallel(kRules).size());
    for (std::size_t k = 0; k < earlier.size(); ++k) {
        EXPECT_EQ(all[k].name, earlier[k].name) << k;
        ASSERT_EQ(all[k].nets.size(), earlier[k].nets.size()) << k;
        for (std::size_t net = 0; net < all[k].nets.size(); ++net)
            EXPECT_EQ(all[k].nets[net].driver.cell, earlier[k].nets[net].driver.cell) << all[k].name;
    }
}

// Every committed case file is exactly what the generator writes, and
// all.list and parallel.list hold the cases in generated order.
TEST(WideParallelGenerator, CommittedCasesMatchByteForByte) {
    const fs::path folder = fs::temp_directory_path() / ("xtalk_generate_all_" + std::to_string(getpid()));
    fs::remove_all(folder);
    const std::vector<Case> cases = generate_all(kRules);
    write_cases(cases, folder.string());

    std::vector<std::string> names;
    std::vector<std::string> parallel;
    for (const Case& layout_case : cases) {
        names.push_back(layout_case.name);
        if (layout_case.family == "parallel") parallel.push_back(layout_case.name);
        EXPECT_EQ(file_text(folder / (layout_case.name + ".case")),
                  file_text(fs::path(kCases) / (layout_case.name + ".case")))
            << layout_case.name;
    }
    EXPECT_EQ(read_names(kCases + "/all.list"), names);
    EXPECT_EQ(read_names(kCases + "/parallel.list"), parallel);
    EXPECT_EQ(file_text(folder / "parallel.list"), file_text(fs::path(kCases) / "parallel.list"));
    EXPECT_EQ(parallel.size(), 84u);
    fs::remove_all(folder);
}

TEST(WideParallelGenerator, NoTwoWiresOverlap) {
    for (const Case& layout_case : generate_wide_parallel(kRules)) {
        SCOPED_TRACE(layout_case.name);
        for (std::size_t first = 0; first < layout_case.rects.size(); ++first) {
            for (std::size_t second = first + 1; second < layout_case.rects.size(); ++second) {
                const Rect& a = layout_case.rects[first];
                const Rect& b = layout_case.rects[second];
                const long gap_x = std::max(steps(b.x0) - steps(a.x1), steps(a.x0) - steps(b.x1));
                const long gap_y = std::max(steps(b.y0) - steps(a.y1), steps(a.y0) - steps(b.y1));
                EXPECT_GE(std::max(gap_x, gap_y), steps(rule_for(a.layer).min_spacing)) << a.net << " and " << b.net;
            }
        }
    }
}

TEST(WideParallelGenerator, NeedsEveryCrossingLayer) {
    EXPECT_THROW(generate_wide_parallel({kRules[0]}), std::runtime_error);
    EXPECT_THROW(generate_wide_parallel({}), std::runtime_error);
}
