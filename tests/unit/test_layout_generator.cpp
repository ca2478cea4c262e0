#include <gtest/gtest.h>

#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <string>

#include "layout/generator.h"

namespace fs = std::filesystem;
using namespace xtalk::layout;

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
