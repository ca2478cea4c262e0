#include "quasi3d/extract.h"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>
#include <stdexcept>

#include "quasi3d/filling.h"
#include "quasi3d/planes.h"

namespace xtalk::quasi3d {

namespace {

constexpr double kGrid = 1e-6;

struct Wire {
    const layout::Rect* rect = nullptr;
    bool horizontal = true;
    double along0 = 0.0;
    double along1 = 0.0;
    double lateral0 = 0.0;
    double lateral1 = 0.0;
};

Wire wire_of(const layout::Rect& rect) {
    Wire wire;
    wire.rect = &rect;
    wire.horizontal = (rect.x1 - rect.x0) >= (rect.y1 - rect.y0);
    if (wire.horizontal) {
        wire.along0 = rect.x0, wire.along1 = rect.x1, wire.lateral0 = rect.y0, wire.lateral1 = rect.y1;
    } else {
        wire.along0 = rect.y0, wire.along1 = rect.y1, wire.lateral0 = rect.x0, wire.lateral1 = rect.x1;
    }
    return wire;
}

double overlap(double a0, double a1, double b0, double b1) { return std::min(a1, b1) - std::max(a0, b0); }

[[noreturn]] void unsupported(const layout::Case& layout_case, const std::string& what) {
    throw std::runtime_error("case " + layout_case.name + ": " + what);
}

bool is_signal(const layout::Case& layout_case, const std::string& net) {
    const layout::Net* found = layout_case.find_net(net);
    if (!found) unsupported(layout_case, "rect of undeclared net " + net);
    return !found->supply;
}

struct Nearby {
    std::vector<Wire> lines;      // same layer, parallel, within the window
    std::vector<Wire> crossings;  // other layers, orthogonal, across the objective's whole width
};

// An orthogonal wire of another layer that ends short of the objective is
// left out of its extraction, because a cross-section cannot hold it. It
// still counts from its own side when it is the objective.
Nearby nearby_wires(const layout::Case& layout_case, const Wire& objective, double window) {
    Nearby nearby;
    const layout::Rect& own = *objective.rect;
    for (const auto& rect : layout_case.rects) {
        if (&rect == &own) continue;
        Wire other = wire_of(rect);
        double gap = std::max(other.lateral0 - objective.lateral1, objective.lateral0 - other.lateral1);
        double along = overlap(objective.along0, objective.along1, other.along0, other.along1);
        if (other.horizontal != objective.horizontal) {
            // an orthogonal wire seen along the objective's axis
            double across = overlap(objective.along0, objective.along1, other.lateral0, other.lateral1);
            double reach = std::max(other.along0 - objective.lateral1, objective.lateral0 - other.along1);
            if (rect.layer == own.layer) {
                if (across > kGrid && reach <= window)
                    unsupported(layout_case, "net " + own.net + " on " + own.layer + " has an orthogonal wire of net " +
                                                 rect.net + " on its own layer within the window, which is not supported");
                continue;
            }
            if (other.along0 <= objective.lateral0 + kGrid && other.along1 >= objective.lateral1 - kGrid)
                nearby.crossings.push_back(other);
            continue;
        }
        if (along <= kGrid || gap > window) continue;
        if (rect.layer != own.layer)
            unsupported(layout_case, "net " + own.net + " on " + own.layer + " runs beside net " + rect.net + " on " +
                                         rect.layer + "; parallel wires on other layers are not supported");
        if (gap < kGrid && rect.net != own.net)
            unsupported(layout_case, "nets " + own.net + " and " + rect.net + " touch or overlap on " + own.layer);
        nearby.lines.push_back(other);
    }
    return nearby;
}

struct Member {
    std::string net;
    double lateral = 0.0;
    std::vector<field::Box> boxes;
};

}  // namespace

double NetCapacitance::coupling_sum() const {
    double sum = 0.0;
    for (const auto& entry : coupling) sum += entry.second;
    return sum;
}

Extraction extract(const layout::Case& layout_case, const stack::Stack& stack, SectionCache& cache,
                   const ExtractOptions& options) {
    Extraction extraction;
    std::vector<field::Band> bands = stack.bands();

    for (const auto& rect : layout_case.rects) {
        if (!is_signal(layout_case, rect.net)) continue;
        if (stack.index(rect.layer) < 0) unsupported(layout_case, "unknown layer " + rect.layer);
        const stack::Layer& layer = stack.layer(rect.layer);
        Wire objective = wire_of(rect);
        Nearby nearby = nearby_wires(layout_case, objective, options.window);
        const std::vector<Wire>& neighbours = nearby.lines;
        std::map<int, std::vector<CrossingLine>> crossing_lines;  // by layer index
        for (const auto& wire : nearby.crossings)
            crossing_lines[stack.index(wire.rect->layer)].push_back({wire.rect->net, wire.lateral0, wire.lateral1});
        if (!crossing_lines.empty() && !options.crossings)
            unsupported(layout_case, "net " + rect.net + " has crossings, which need the crossing extension table");

        // run boundaries
        std::set<double> cuts = {objective.along0, objective.along1};
        for (const auto& wire : neighbours) {
            for (double end : {wire.along0, wire.along1})
                if (end > objective.along0 + kGrid && end < objective.along1 - kGrid) cuts.insert(end);
        }
        std::vector<double> points(cuts.begin(), cuts.end());

        for (std::size_t k = 0; k + 1 < points.size(); ++k) {
            double start = points[k], end = points[k + 1];
            if (end - start < kGrid) continue;

            std::map<std::string, Member> members;
            auto add = [&](const Wire& wire) {
                Member& member = members[wire.rect->net];
                member.net = wire.rect->net;
                field::Box box{wire.lateral0 - objective.lateral0, wire.lateral1 - objective.lateral0, layer.bottom,
                               layer.top()};
                if (member.boxes.empty() || box.x0 < member.lateral) member.lateral = box.x0;
                member.boxes.push_back(box);
            };
            add(objective);
            for (const auto& wire : neighbours)
                if (wire.along0 <= start + kGrid && wire.along1 >= end - kGrid) add(wire);

            std::vector<Member> ordered;
            for (auto& entry : members) ordered.push_back(entry.second);
            std::sort(ordered.begin(), ordered.end(),
                      [](const Member& a, const Member& b) { return a.lateral < b.lateral; });

            field::CrossSection section;
            section.bands = bands;
            int objective_index = -1;
            for (std::size_t m = 0; m < ordered.size(); ++m) {
                std::sort(ordered[m].boxes.begin(), ordered[m].boxes.end(),
                          [](const field::Box& a, const field::Box& b) { return a.x0 < b.x0; });
                section.conductors.push_back({ordered[m].net, ordered[m].boxes, false});
                if (ordered[m].net == rect.net) objective_index = static_cast<int>(m);
            }

            // sidewall shells of the level's lines
            std::vector<field::Box> boxes;
            for (const auto& conductor : section.conductors)
                boxes.insert(boxes.end(), conductor.boxes.begin(), conductor.boxes.end());
            section.regions = stack.shells(rect.layer, boxes);

            double length_um = end - start;
            Run run;
            run.net = rect.net;
            run.layer = rect.layer;
            run.horizontal = objective.horizontal;
            run.start = start;
            run.end = end;

            // filling factor of each layer with crossings over the run
            int level = stack.index(rect.layer);
            std::map<int, double> eta;
            std::map<int, Filling> fillings;
            for (const auto& [index, lines] : crossing_lines) {
                const std::string& name = stack.layers[static_cast<std::size_t>(index)].name;
                const auto& points = options.crossings->points(rect.layer, name);
                auto delta_w = [&](double gap) { return interpolate_delta_w(points, gap); };
                Filling filling = filling_factor(start, end, lines, delta_w);
                if (filling.eta > 0.0) {
                    eta[index] = filling.eta;
                    fillings[index] = filling;
                }
            }
            Roles roles = assign_roles(level, static_cast<int>(stack.layers.size()), eta);

            // virtual ground, equation 1, on the planes of the heaviest term
            BlendWeights weights = blend_weights(roles.eta_below, roles.eta_above);
            std::pair<double, std::pair<int, int>> heaviest = {weights.far_below_far_above,
                                                               {roles.far_below, roles.far_above}};
            for (auto term : {std::pair{weights.near_below_near_above, std::pair{roles.near_below, roles.near_above}},
                              std::pair{weights.near_below_far_above, std::pair{roles.near_below, roles.far_above}},
                              std::pair{weights.far_below_near_above, std::pair{roles.far_below, roles.near_above}}})
                if (term.first > heaviest.first) heaviest = term;
            field::CrossSection first = with_planes(section, stack, heaviest.second.first, heaviest.second.second);
            const field::Solution& solution = cache.solve(first);
            Row first_row;
            std::vector<std::string> grounded;
            for (std::size_t m = 0; m < first.conductors.size(); ++m) {
                const std::string& name = first.conductors[m].name;
                first_row[name] = solution.maxwell(objective_index, static_cast<int>(m));
                if (first.conductors[m].plane || !is_signal(layout_case, name)) grounded.push_back(name);
            }
            VirtualGround pruning = apply_virtual_ground(first_row, rect.net, grounded, options.virtual_ground);

            // blended row, equation 6
            Row row = blended_row(section, rect.net, stack, roles, cache).row;
            double scale = length_um * 1e-3;
            run.charge = row.at(rect.net) * scale;
            run.ground = run.charge;
            for (const auto& [name, entry] : row) {
                if (name == rect.net || !members.count(name) || !is_signal(layout_case, name)) continue;
                bool pruned = std::any_of(pruning.pruned.begin(), pruning.pruned.end(),
                                          [&](const PrunedLine& line) { return line.net == name; });
                if (pruned) continue;
                run.coupling[name] = -entry * scale;
                run.ground += entry * scale;
            }
            for (auto line : pruning.pruned) {
                line.coupling = -row.at(line.net) * scale;
                run.pruned.push_back(line);
            }

            // charge on a plane is coupling to that layer's nets, by their clipped widths
            for (const auto& [index, filling] : fillings) {
                const std::string& name = stack.layers[static_cast<std::size_t>(index)].name;
                auto plane = row.find(plane_name(name));
                if (plane == row.end()) continue;
                double width_sum = 0.0;
                for (const auto& line : filling.lines) width_sum += line.width;
                if (!(width_sum > 0.0)) continue;
                for (const auto& line : filling.lines) {
                    if (!is_signal(layout_case, line.net)) continue;
                    double value = -plane->second * scale * line.width / width_sum;
                    const Wire* crossing = nullptr;
                    for (const auto& wire : nearby.crossings)
                        if (wire.rect->net == line.net) crossing = &wire;
                    run.crossings.push_back({line.net, 0.5 * (crossing->lateral0 + crossing->lateral1),
                                             0.5 * (objective.lateral0 + objective.lateral1), value});
                    run.ground -= value;
                }
            }
            extraction.runs.push_back(run);
        }
    }

    // A pair pruned from either side is ground on both, over the stretch
    // where it was pruned, so every coupling capacitor has two ends.
    std::map<std::pair<std::string, std::string>, std::vector<std::pair<double, double>>> pruned_stretches;
    for (const auto& run : extraction.runs)
        for (const auto& line : run.pruned) pruned_stretches[{line.net, run.net}].push_back({run.start, run.end});
    for (auto& run : extraction.runs) {
        for (auto entry = run.coupling.begin(); entry != run.coupling.end();) {
            auto stretches = pruned_stretches.find({run.net, entry->first});
            if (stretches == pruned_stretches.end()) {
                ++entry;
                continue;
            }
            double shared = 0.0;
            for (const auto& [start, end] : stretches->second)
                shared += std::max(0.0, overlap(run.start, run.end, start, end));
            double share = std::min(1.0, shared / (run.end - run.start));
            double moved = entry->second * share;
            run.ground += moved;
            run.pruned.push_back({entry->first, entry->second / run.charge, moved, true});
            entry->second -= moved;
            if (share >= 1.0 - 1e-12)
                entry = run.coupling.erase(entry);
            else
                ++entry;
        }
    }

    // Each pair gets the mean of the coupling seen from its two sides, and each
    // net's ground takes the difference, so no total moves. assemble_spef does
    // the same node by node.
    for (const auto& net : layout_case.nets) {
        if (net.supply) continue;
        NetCapacitance& total = extraction.nets[net.name];
        total.net = net.name;
    }
    std::map<std::pair<std::string, std::string>, double> seen;
    for (const auto& run : extraction.runs) {
        extraction.nets[run.net].ground += run.ground;
        for (const auto& [other, value] : run.coupling) seen[{run.net, other}] += value;
        for (const auto& crossing : run.crossings) seen[{run.net, crossing.net}] += crossing.value;
    }
    for (const auto& [pair, own] : seen) {
        auto backward = seen.find({pair.second, pair.first});
        double mean = 0.5 * (own + (backward == seen.end() ? 0.0 : backward->second));
        NetCapacitance& total = extraction.nets[pair.first];
        total.coupling[pair.second] = mean;
        total.ground -= mean - own;
        if (backward == seen.end()) {
            NetCapacitance& other = extraction.nets[pair.second];
            other.coupling[pair.first] = mean;
            other.ground -= mean;
        }
    }
    return extraction;
}

std::vector<PrunedPair> pruned_pairs(const Extraction& extraction) {
    std::map<std::pair<std::string, std::string>, PrunedPair> pairs;
    for (const auto& run : extraction.runs) {
        for (const auto& line : run.pruned) {
            PrunedPair& pair = pairs[{run.net, line.net}];
            if (pair.objective.empty()) pair.mirrored = true;
            pair.objective = run.net;
            pair.net = line.net;
            pair.coupling += line.coupling;
            pair.mirrored = pair.mirrored && line.mirrored;
        }
    }
    std::vector<PrunedPair> result;
    for (auto& [key, pair] : pairs) {
        double total = extraction.nets.at(pair.objective).total();
        pair.share = total > 0.0 ? pair.coupling / total : 0.0;
        result.push_back(pair);
    }
    return result;
}

namespace {

struct NetNodes {
    const layout::Net* net = nullptr;
    Wire wire;
    std::vector<double> positions;
    std::vector<std::string> names;

    std::string nearest(double along) const {
        std::size_t best = 0;
        for (std::size_t k = 1; k < positions.size(); ++k)
            if (std::abs(positions[k] - along) < std::abs(positions[best] - along)) best = k;
        return names[best];
    }
};

std::string time_unit_text(double nanoseconds) {
    if (std::abs(nanoseconds - 1.0) < 1e-12) return "1 NS";
    if (std::abs(nanoseconds - 1e-3) < 1e-15) return "1 PS";
    throw std::runtime_error("Liberty time unit of " + std::to_string(nanoseconds) + " ns has no SPEF unit here");
}

std::string cap_unit_text(double picofarads) {
    if (std::abs(picofarads - 1.0) < 1e-12) return "1 PF";
    if (std::abs(picofarads - 1e-3) < 1e-15) return "1 FF";
    throw std::runtime_error("Liberty capacitance unit of " + std::to_string(picofarads) + " pF has no SPEF unit here");
}

}  // namespace

views::SpefDesign assemble_spef(const layout::Case& layout_case, const stack::Stack& stack,
                                const Extraction& extraction, double max_segment,
                                std::vector<views::GroundShift>* shifts) {
    if (!(max_segment > 0.0)) throw std::invalid_argument("segment length must be positive");
    double cap_scale = 1e-3 / stack.liberty.cap_unit_pf;

    std::map<std::string, NetNodes> nodes;
    for (const auto& net : layout_case.nets) {
        if (net.supply) continue;
        std::vector<const layout::Rect*> rects;
        for (const auto& rect : layout_case.rects)
            if (rect.net == net.name) rects.push_back(&rect);
        if (rects.size() != 1)
            unsupported(layout_case, "net " + net.name + " has " + std::to_string(rects.size()) +
                                         " rects; only single straight wires are assembled so far");
        NetNodes& entry = nodes[net.name];
        entry.net = &net;
        entry.wire = wire_of(*rects.front());
        double length = entry.wire.along1 - entry.wire.along0;
        int segments = std::max(1, static_cast<int>(std::ceil(length / max_segment - 1e-9)));
        for (int k = 0; k <= segments; ++k) {
            entry.positions.push_back(entry.wire.along0 + length * k / segments);
            if (k == 0)
                entry.names.push_back(layout::driver_instance(net) + ":" + net.driver.pin);
            else if (k == segments)
                entry.names.push_back(layout::receiver_instance(net) + ":" + net.receiver.pin);
            else
                entry.names.push_back(net.name + ":" + std::to_string(k));
        }
    }

    views::SpefDesign design;
    design.design = layout_case.name;
    design.version = "release 1";
    design.time_unit = time_unit_text(stack.liberty.time_unit_ns);
    design.cap_unit = cap_unit_text(stack.liberty.cap_unit_pf);

    for (const auto& [name, entry] : nodes) {
        const stack::Layer& layer = stack.layer(entry.wire.rect->layer);
        views::SpefNet net;
        net.name = name;
        net.connections.push_back({entry.names.front(), 'O'});
        net.connections.push_back({entry.names.back(), 'I'});

        std::map<std::string, double> ground;
        std::map<std::pair<std::string, std::string>, double> coupling;
        for (std::size_t k = 0; k + 1 < entry.positions.size(); ++k) {
            double from = entry.positions[k], to = entry.positions[k + 1];
            double width = entry.wire.lateral1 - entry.wire.lateral0;
            net.resistors.push_back({entry.names[k], entry.names[k + 1], layer.sheet_resistance * (to - from) / width});

            for (const auto& run : extraction.runs) {
                if (run.net != name) continue;
                double shared = overlap(from, to, run.start, run.end);
                if (shared <= kGrid) continue;
                double share = shared / (run.end - run.start);
                ground[entry.names[k]] += 0.5 * run.ground * share;
                ground[entry.names[k + 1]] += 0.5 * run.ground * share;
                for (const auto& [other, value] : run.coupling) {
                    const NetNodes& facing = nodes.at(other);
                    if (facing.wire.horizontal != entry.wire.horizontal)
                        unsupported(layout_case, "coupling between parallel runs of different direction");
                    coupling[{entry.names[k], facing.nearest(from)}] += 0.5 * value * share;
                    coupling[{entry.names[k + 1], facing.nearest(to)}] += 0.5 * value * share;
                }
            }
        }
        // each crossing at the node nearest it on both nets
        for (const auto& run : extraction.runs) {
            if (run.net != name) continue;
            for (const auto& crossing : run.crossings)
                coupling[{entry.nearest(crossing.along), nodes.at(crossing.net).nearest(crossing.across)}] +=
                    crossing.value;
        }

        for (const auto& node : entry.names)
            if (ground.count(node)) net.caps.push_back({node, "", ground[node] * cap_scale});
        for (const auto& [pair, value] : coupling) net.caps.push_back({pair.first, pair.second, value * cap_scale});
        design.nets.push_back(net);
    }

    // each net's coupling comes from its own view, so the two sides are made one
    std::vector<views::GroundShift> moved = views::make_reciprocal(design);
    if (shifts) *shifts = moved;
    return design;
}

}  // namespace xtalk::quasi3d
