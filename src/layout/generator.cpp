#include "layout/generator.h"

#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <stdexcept>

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

}  // namespace

std::vector<Case> generate_parallel(const std::vector<LayerRule>& rules) {
    std::vector<Case> cases;
    int index = 0;
    for (const LayerRule& rule : rules) {
        const MinimumRule minimum = minimum_rule(rule);
        for (int factor : kSpacingFactors) {
            for (int length_um : kLengths) {
                for (int aggressors = 1; aggressors <= 2; ++aggressors) {
                    const long spacing = factor * minimum.spacing;
                    const long length = length_um * 100L;

                    Case layout_case;
                    layout_case.name = "par_" + rule.layer + "_s" + std::to_string(factor) + "_l" +
                                       std::to_string(length_um) + "_a" +
                                       std::to_string(aggressors);
                    layout_case.family = "parallel";
                    add_nets(layout_case, index, aggressors);

                    // wires, A2 below the victim and A1 above
                    const long pitch = minimum.width + spacing;
                    const long victim_cross = aggressors == 2 ? pitch : 0;
                    layout_case.rects.push_back(
                        wire(rule.layer, rule.horizontal, victim_cross, minimum.width, length, "V"));
                    layout_case.rects.push_back(
                        wire(rule.layer, rule.horizontal, victim_cross + pitch, minimum.width, length, "A1"));
                    if (aggressors == 2) {
                        layout_case.rects.push_back(
                            wire(rule.layer, rule.horizontal, victim_cross - pitch, minimum.width, length, "A2"));
                    }

                    cases.push_back(layout_case);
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

void write_cases(const std::vector<Case>& cases, const std::string& directory) {
    std::set<std::string> seen;
    for (const Case& layout_case : cases) {
        if (!seen.insert(layout_case.name).second) {
            throw std::runtime_error(directory + ": case " + layout_case.name + " given twice");
        }
    }

    std::filesystem::create_directories(directory);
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
