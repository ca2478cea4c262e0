#include "layout/generator.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <stdexcept>

#include "stack/calibration_cache.h"

namespace xtalk::layout {

namespace {

struct CellRole {
    std::string cell;
    std::string output;
    std::string data_pin;
    std::string clock_pin;
    bool clock_gate = false;
};

const std::vector<CellRole> kCells = {
    {"dfrtp_4", "Q", "D", "CLK", false},
    {"dlxtp_1", "Q", "D", "GATE", false},
    {"sdfxbp_1", "Q", "D", "CLK", false},
    {"edfxtp_1", "Q", "D", "CLK", false},
    {"dlclkp_1", "GCLK", "GATE", "CLK", true},
    {"sdlclkp_4", "GCLK", "GATE", "CLK", true},
};

const int kSpacingFactors[] = {1, 2, 4};
const int kWideWidthFactors[] = {2, 3};
const int kWideSpacingFactors[] = {1, 2};
const int kLengths[] = {100, 400};  // um

long grid_steps(double value_um, const std::string& what) {
    const double steps = value_um * 100.0;
    if (!(value_um > 0.0) || std::fabs(steps - std::round(steps)) > 1e-6) {
        throw std::runtime_error("layer rule " + what + " of " + std::to_string(value_um) +
                                 " um is not a positive multiple of 0.01 um");
    }
    return std::lround(steps);
}

// A clock gate output is a clock route, so only a flop or the latch may
// take it, on its clock pin. Candidates run cyclically after the driver.
std::vector<int> receiver_candidates(int driver) {
    std::vector<int> candidates;
    for (int offset = 1; offset < static_cast<int>(kCells.size()); ++offset) {
        const int index = (driver + offset) % static_cast<int>(kCells.size());
        if (kCells[driver].clock_gate && kCells[index].clock_gate) continue;
        candidates.push_back(index);
    }
    return candidates;
}

Net signal_net(const std::string& name, int driver, int choice) {
    const std::vector<int> candidates = receiver_candidates(driver);
    const CellRole& source = kCells[driver];
    const CellRole& sink = kCells[candidates[choice % candidates.size()]];
    Net net;
    net.name = name;
    net.driver = {source.cell, source.output};
    net.receiver = {sink.cell, source.clock_gate ? sink.clock_pin : sink.data_pin};
    return net;
}

struct MinimumRule {
    long width = 0;    // steps of 0.01 um
    long spacing = 0;
};

MinimumRule minimum_rule(const LayerRule& rule) {
    if (!is_layer(rule.layer)) {
        throw std::runtime_error("layer rule for unknown layer '" + rule.layer + "'");
    }
    return {grid_steps(rule.min_width, rule.layer + " width"), grid_steps(rule.min_spacing, rule.layer + " spacing")};
}

// V, A1, then A2 when there are two aggressors, then VGND. Consecutive
// indices rotate the victim driver through the six cells.
void add_nets(Case& layout_case, int index, int aggressors) {
    const int cell_count = static_cast<int>(kCells.size());
    const int victim = index % cell_count;
    const int cycle = index / cell_count;
    layout_case.nets.push_back(signal_net("V", victim, cycle));
    layout_case.nets.push_back(signal_net("A1", (victim + 2) % cell_count, cycle + 1));
    if (aggressors == 2) {
        layout_case.nets.push_back(signal_net("A2", (victim + 4) % cell_count, cycle + 2));
    }
    Net ground;
    ground.name = "VGND";
    ground.supply = true;
    layout_case.nets.push_back(ground);
}

// cross = offset across the wire, steps of 0.01 um
Rect wire(const std::string& layer, bool horizontal, long cross, long width, long length,
          const std::string& net) {
    Rect rect;
    rect.layer = layer;
    rect.net = net;
    if (horizontal) {
        rect.x0 = 0.0;
        rect.x1 = length / 100.0;
        rect.y0 = cross / 100.0;
        rect.y1 = (cross + width) / 100.0;
    } else {
        rect.x0 = cross / 100.0;
        rect.x1 = (cross + width) / 100.0;
        rect.y0 = 0.0;
        rect.y1 = length / 100.0;
    }
    return rect;
}

// Every wire of the case is width_factor times the minimum width, and the
// name carries _wN only for a wider wire.
Case parallel_case(const LayerRule& rule, int width_factor, int spacing_factor, int length_um, int aggressors,
                   int index) {
    const MinimumRule minimum = minimum_rule(rule);
    const long width = width_factor * minimum.width;
    const long spacing = spacing_factor * minimum.spacing;
    const long length = length_um * 100L;

    Case layout_case;
    layout_case.name = "par_" + rule.layer + (width_factor > 1 ? "_w" + std::to_string(width_factor) : "") + "_s" +
                       std::to_string(spacing_factor) + "_l" + std::to_string(length_um) + "_a" +
                       std::to_string(aggressors);
    layout_case.family = "parallel";
    add_nets(layout_case, index, aggressors);

    // wires, A2 below the victim and A1 above
    const long pitch = width + spacing;
    const long victim_cross = aggressors == 2 ? pitch : 0;
    layout_case.rects.push_back(wire(rule.layer, rule.horizontal, victim_cross, width, length, "V"));
    layout_case.rects.push_back(wire(rule.layer, rule.horizontal, victim_cross + pitch, width, length, "A1"));
    if (aggressors == 2) {
        layout_case.rects.push_back(wire(rule.layer, rule.horizontal, victim_cross - pitch, width, length, "A2"));
    }
    return layout_case;
}

// crossing family
const long kOverhang = 1000;  // steps past the victim on each side
const double kBeyond = 0.5;   // um from the victim's end to the near edge of a line beyond it

struct CrossingRow {
    std::string layer;
    std::vector<double> positions;  // low edge of each line along the victim, um
};

struct CrossingSpec {
    std::string name;
    std::string victim;
    int length_um = 0;
    std::vector<CrossingRow> rows;
    bool supply = false;  // lines on VGND
};

// Pitches differ within a case. Lines at 0 are flush with the victim's start,
// and lines at length + kBeyond lie just beyond its end.
std::vector<CrossingSpec> crossing_specs(long dense_width) {
    std::vector<CrossingSpec> specs = {
        {"crs_met1_under_met2_n3_l40", "met1", 40, {{"met2", {6.0, 17.5, 31.0}}}},
        {"crs_met1_under_met2_n3_l100", "met1", 100, {{"met2", {14.0, 47.5, 79.0}}}},
        {"crs_met1_under_met2_n8_l40", "met1", 40,
         {{"met2", {0.0, 3.0, 5.5, 10.0, 16.0, 23.0, 31.0, 40.0 + kBeyond}}}},
        {"crs_met1_under_met2_n8_l100", "met1", 100,
         {{"met2", {0.0, 6.0, 13.5, 25.0, 39.0, 56.0, 76.0, 100.0 + kBeyond}}}},
        {"crs_met3_over_met2_n3_l40", "met3", 40, {{"met2", {8.0, 19.0, 33.5}}}},
        {"crs_met3_over_met2_n3_l100", "met3", 100, {{"met2", {10.0, 38.5, 72.0}}}},
        {"crs_met3_over_met2_n8_l40", "met3", 40,
         {{"met2", {0.0, 2.5, 6.5, 12.0, 18.5, 26.0, 34.0, 40.0 + kBeyond}}}},
        {"crs_met3_over_met2_n8_l100", "met3", 100,
         {{"met2", {0.0, 4.5, 11.0, 20.0, 33.0, 50.0, 72.0, 100.0 + kBeyond}}}},
        {"crs_met2_over_met1_n5_l100", "met2", 100, {{"met1", {8.0, 27.0, 45.5, 66.0, 90.0}}}},
        {"crs_met2_under_met3_n5_l100", "met2", 100, {{"met3", {0.0, 21.0, 47.0, 73.5, 100.0 + kBeyond}}}},
        {"crs_met2_under_met3_n12_l400", "met2", 400,
         {{"met3", {12.0, 40.0, 75.0, 103.0, 140.0, 170.0, 212.0, 250.0, 281.0, 320.0, 352.0, 385.0}}}},
        {"crs_met2_over_met1_n3_under_met3_n5_l40", "met2", 40,
         {{"met1", {5.0, 18.0, 33.5}}, {"met3", {2.0, 9.5, 15.0, 24.0, 36.0}}}, true},
        {"crs_met2_over_met1_n7_under_met3_n4_l100", "met2", 100,
         {{"met1", {4.0, 15.0, 27.5, 41.0, 58.0, 72.5, 91.0}}, {"met3", {12.0, 36.0, 63.5, 85.0}}}, true},
    };

    // Two isolated met1 lines give eta near 0.1 below, six met3 lines at a
    // 6.5 um pitch eta near 0.5 above, from the committed crossing table.
    specs.push_back({"crs_met2_unequal", "met2", 40,
                     {{"met1", {10.0, 30.0}}, {"met3", {3.5, 10.0, 16.5, 23.0, 29.5, 36.0}}}, true});

    // met1 lines centred in each 1 um of the run, met2 left empty
    CrossingRow dense{"met1", {}};
    for (long k = 0; k < 100; ++k) dense.positions.push_back((50 + 100 * k - dense_width / 2) / 100.0);
    specs.push_back({"crs_met3_over_dense_met1", "met3", 100, {dense}, true});
    return specs;
}

const LayerRule& rule_of(const std::vector<LayerRule>& rules, const std::string& layer) {
    for (const LayerRule& rule : rules)
        if (rule.layer == layer) return rule;
    throw std::runtime_error("crossing family needs a layer rule for " + layer);
}

long position_steps(double value_um, const std::string& what) {
    const double steps = value_um * 100.0;
    if (!(value_um >= 0.0) || std::fabs(steps - std::round(steps)) > 1e-6) {
        throw std::runtime_error(what + " at " + std::to_string(value_um) + " um is negative or off the 0.01 um grid");
    }
    return std::lround(steps);
}

struct CrossingLine {
    long position = 0;  // steps along the victim
    std::string layer;
    long width = 0;
};

Case crossing_case(const CrossingSpec& spec, const std::vector<LayerRule>& rules, int index) {
    const LayerRule& victim_rule = rule_of(rules, spec.victim);
    const MinimumRule victim = minimum_rule(victim_rule);
    const long length = spec.length_um * 100L;
    const long reach = 2 * kOverhang + victim.width;

    // lines per layer, at least the minimum spacing apart
    std::vector<CrossingLine> lines;
    for (const CrossingRow& row : spec.rows) {
        if (row.layer == spec.victim) {
            throw std::runtime_error(spec.name + ": crossing lines on the victim's own layer " + row.layer);
        }
        const MinimumRule minimum = minimum_rule(rule_of(rules, row.layer));
        std::vector<long> positions;
        for (double position : row.positions) {
            positions.push_back(position_steps(position, spec.name + ": " + row.layer + " line"));
        }
        std::sort(positions.begin(), positions.end());
        for (std::size_t k = 0; k < positions.size(); ++k) {
            if (k > 0 && positions[k] - positions[k - 1] - minimum.width < minimum.spacing) {
                throw std::runtime_error(spec.name + ": " + row.layer + " lines at " +
                                         std::to_string(positions[k - 1] / 100.0) + " and " +
                                         std::to_string(positions[k] / 100.0) +
                                         " um are closer than the minimum spacing");
            }
            lines.push_back({positions[k], row.layer, minimum.width});
        }
    }
    std::stable_sort(lines.begin(), lines.end(),
                     [](const CrossingLine& a, const CrossingLine& b) { return a.position < b.position; });

    Case layout_case;
    layout_case.name = spec.name;
    layout_case.family = "crossing";

    // nets, the victim first, then A1 .. An along the victim
    const int cell_count = static_cast<int>(kCells.size());
    const int victim_cell = index % cell_count;
    const int cycle = index / cell_count;
    layout_case.nets.push_back(signal_net("V", victim_cell, cycle));
    if (spec.supply) {
        Net ground;
        ground.name = "VGND";
        ground.supply = true;
        layout_case.nets.push_back(ground);
    } else {
        for (int k = 1; k <= static_cast<int>(lines.size()); ++k) {
            layout_case.nets.push_back(signal_net("A" + std::to_string(k), (victim_cell + k) % cell_count, cycle + k));
        }
    }

    // wires, the lines at right angles to the victim
    layout_case.rects.push_back(wire(spec.victim, victim_rule.horizontal, kOverhang, victim.width, length, "V"));
    for (std::size_t k = 0; k < lines.size(); ++k) {
        const std::string net = spec.supply ? "VGND" : "A" + std::to_string(k + 1);
        layout_case.rects.push_back(
            wire(lines[k].layer, !victim_rule.horizontal, lines[k].position, lines[k].width, reach, net));
    }
    return layout_case;
}

}  // namespace

std::vector<Case> generate_parallel(const std::vector<LayerRule>& rules) {
    std::vector<Case> cases;
    int index = 0;
    for (const LayerRule& rule : rules) {
        for (int factor : kSpacingFactors) {
            for (int length_um : kLengths) {
                for (int aggressors = 1; aggressors <= 2; ++aggressors) {
                    cases.push_back(parallel_case(rule, 1, factor, length_um, aggressors, index));
                    ++index;
                }
            }
        }
    }
    return cases;
}

std::vector<Case> generate_shielded(const std::vector<LayerRule>& rules) {
    std::vector<Case> cases;

    // the cell rotation carries on from the parallel family
    int index = static_cast<int>(generate_parallel(rules).size());
    for (const LayerRule& rule : rules) {
        const MinimumRule minimum = minimum_rule(rule);
        for (int length_um : kLengths) {
            const long length = length_um * 100L;

            Case layout_case;
            layout_case.name = "shd_" + rule.layer + "_l" + std::to_string(length_um);
            layout_case.family = "shielded";
            add_nets(layout_case, index, 2);

            // A2, shield, V, shield, A1 upwards, all at the minimum pitch
            const long pitch = minimum.width + minimum.spacing;
            const long victim_cross = 2 * pitch;
            for (const auto& [offset, net] : {std::pair{0L, "V"}, std::pair{2L, "A1"}, std::pair{-2L, "A2"},
                                              std::pair{1L, "VGND"}, std::pair{-1L, "VGND"}}) {
                layout_case.rects.push_back(wire(rule.layer, rule.horizontal, victim_cross + offset * pitch,
                                                 minimum.width, length, net));
            }

            cases.push_back(layout_case);
            ++index;
        }
    }
    return cases;
}

std::vector<Case> generate_crossing(const std::vector<LayerRule>& rules) {
    std::vector<Case> cases;

    // the cell rotation carries on from the shielded family
    int index = static_cast<int>(generate_parallel(rules).size() + generate_shielded(rules).size());
    const MinimumRule dense = minimum_rule(rule_of(rules, "met1"));
    for (const CrossingSpec& spec : crossing_specs(dense.width)) {
        cases.push_back(crossing_case(spec, rules, index));
        ++index;
    }

    // the dense case's victim with nothing around it
    Case bare = cases.back();
    bare.name = "crs_met3_bare";
    bare.nets.resize(1);
    bare.rects.resize(1);
    cases.push_back(bare);
    return cases;
}

std::vector<Case> generate_wide_parallel(const std::vector<LayerRule>& rules) {
    std::vector<Case> cases;

    // the cell rotation carries on from the crossing family
    int index = static_cast<int>(generate_parallel(rules).size() + generate_shielded(rules).size() +
                                 generate_crossing(rules).size());
    for (const LayerRule& rule : rules) {
        for (int width_factor : kWideWidthFactors) {
            for (int spacing_factor : kWideSpacingFactors) {
                for (int length_um : kLengths) {
                    for (int aggressors = 1; aggressors <= 2; ++aggressors) {
                        cases.push_back(
                            parallel_case(rule, width_factor, spacing_factor, length_um, aggressors, index));
                        ++index;
                    }
                }
            }
        }
    }
    return cases;
}

std::vector<Case> generate_all(const std::vector<LayerRule>& rules) {
    std::vector<Case> cases = generate_parallel(rules);
    for (const std::vector<Case>& family :
         {generate_shielded(rules), generate_crossing(rules), generate_wide_parallel(rules)})
        cases.insert(cases.end(), family.begin(), family.end());
    return cases;
}

void write_cases(const std::vector<Case>& cases, const std::string& directory) {
    std::set<std::string> seen;
    for (const Case& layout_case : cases) {
        if (!seen.insert(layout_case.name).second) {
            throw std::runtime_error(directory + ": case " + layout_case.name + " given twice");
        }
    }

    stack::make_folder(directory, "case files");
    std::map<std::string, std::vector<std::string>> families;
    for (const Case& layout_case : cases) {
        write_case(layout_case, directory + "/" + layout_case.name + ".case");
        families[layout_case.family].push_back(layout_case.name);
    }
    for (const auto& [family, names] : families) {
        const std::string path = directory + "/" + family + ".list";
        std::ofstream list(path);
        if (!list) throw std::runtime_error(path + ": cannot write case list");
        for (const std::string& name : names) list << name << "\n";
        if (!list) throw std::runtime_error(path + ": write failed");
    }
}

}  // namespace xtalk::layout
