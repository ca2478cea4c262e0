#include "quasi3d/planes.h"

#include <algorithm>
#include <sstream>
#include <stdexcept>
#include <string>

namespace xtalk::quasi3d {

namespace {

constexpr double kTolerance = 1e-6;

bool overlaps(double low_a, double high_a, double low_b, double high_b) {
    return std::min(high_a, high_b) - std::max(low_a, low_b) > kTolerance;
}

std::string role_text(int layer) {
    if (layer == kSubstrate) return "the substrate";
    if (layer == kOpenTop) return "the open top";
    return "layer " + std::to_string(layer);
}

// level whose z range holds the box, -1 when none does
int level_of(const stack::Stack& stack, const field::Box& box) {
    for (size_t k = 0; k < stack.layers.size(); ++k)
        if (overlaps(box.y0, box.y1, stack.layers[k].bottom, stack.layers[k].top())) return static_cast<int>(k);
    return -1;
}

void require_role(const std::string& what, int layer, int sentinel, int low, int high) {
    if (layer == sentinel || (layer >= low && layer < high)) return;
    std::ostringstream message;
    message << "role " << what << " is " << role_text(layer) << " but must be " << role_text(sentinel);
    if (low < high) message << " or a layer from " << low << " to " << high - 1;
    throw std::invalid_argument(message.str());
}

void require_roles(const Roles& roles, int objective_layer, int layer_count) {
    require_role("near_below", roles.near_below, kSubstrate, 0, objective_layer);
    require_role("far_below", roles.far_below, kSubstrate, 0, roles.near_below == kSubstrate ? 0 : roles.near_below);
    require_role("near_above", roles.near_above, kOpenTop, objective_layer + 1, layer_count);
    require_role("far_above", roles.far_above, kOpenTop,
                 roles.near_above == kOpenTop ? layer_count : roles.near_above + 1, layer_count);

    // a side without lines has no filling factor
    if (roles.near_below == kSubstrate && roles.eta_below != 0.0)
        throw std::invalid_argument("eta below is " + std::to_string(roles.eta_below) +
                                    " but no layer below has lines");
    if (roles.near_above == kOpenTop && roles.eta_above != 0.0)
        throw std::invalid_argument("eta above is " + std::to_string(roles.eta_above) +
                                    " but no layer above has lines");
}

Row objective_row(const field::CrossSection& section, const field::Solution& solution, size_t objective) {
    Row row;
    for (size_t column = 0; column < section.conductors.size(); ++column)
        row[section.conductors[column].name] =
            solution.maxwell(static_cast<Eigen::Index>(objective), static_cast<Eigen::Index>(column));
    return row;
}

}  // namespace

std::string plane_name(const std::string& layer) { return "plane:" + layer; }

void add_plane(field::CrossSection& section, const stack::Stack& stack, int layer) {
    if (layer < 0 || static_cast<size_t>(layer) >= stack.layers.size())
        throw std::invalid_argument("plane on layer index " + std::to_string(layer) + ", which the stack of " +
                                    stack.kit + " does not have");
    const stack::Layer& level = stack.layers[static_cast<size_t>(layer)];
    std::string name = plane_name(level.name);

    for (const auto& conductor : section.conductors) {
        if (conductor.name == name) throw std::invalid_argument("section already has " + name);
        for (const auto& box : conductor.boxes)
            if (overlaps(box.y0, box.y1, level.bottom, level.top()))
                throw std::invalid_argument(name + " would fill the level of " +
                                            (conductor.plane ? "plane " : "line ") + conductor.name);
    }
    section.conductors.push_back({name, {{0.0, 0.0, level.bottom, level.top()}}, true});
}

field::CrossSection with_planes(const field::CrossSection& lines, const stack::Stack& stack, int below, int above) {
    if (below != kSubstrate && below < 0)
        throw std::invalid_argument("plane below is " + role_text(below) + ", not the substrate or a layer");
    if (above != kOpenTop && above < 0)
        throw std::invalid_argument("plane above is " + role_text(above) + ", not the open top or a layer");
    if (below >= 0 && above >= 0 && below >= above)
        throw std::invalid_argument("plane below (layer " + std::to_string(below) +
                                    ") is not under the plane above (layer " + std::to_string(above) + ")");

    field::CrossSection section = lines;
    if (below >= 0) add_plane(section, stack, below);
    if (above >= 0) add_plane(section, stack, above);
    return section;
}

BlendedRow blended_row(const field::CrossSection& lines, const std::string& objective, const stack::Stack& stack,
                       const Roles& roles, SectionCache& cache) {
    // objective line and its level
    size_t index = lines.conductors.size();
    for (size_t k = 0; k < lines.conductors.size(); ++k) {
        const auto& conductor = lines.conductors[k];
        for (size_t other = 0; other < k; ++other)
            if (lines.conductors[other].name == conductor.name)
                throw std::invalid_argument("section names two conductors " + conductor.name);
        if (conductor.name == objective) index = k;
    }
    if (index == lines.conductors.size()) throw std::invalid_argument("section has no objective line " + objective);
    const auto& line = lines.conductors[index];
    if (line.plane) throw std::invalid_argument("objective " + objective + " is a plane");
    if (line.boxes.empty()) throw std::invalid_argument("objective " + objective + " has no boxes");
    int level = level_of(stack, line.boxes.front());
    if (level < 0) throw std::invalid_argument("objective " + objective + " lies on no level of the stack");
    require_roles(roles, level, static_cast<int>(stack.layers.size()));

    BlendedRow result;
    result.roles = roles;
    result.weights = blend_weights(roles.eta_below, roles.eta_above);
    long before = cache.solves();

    auto term = [&](double weight, int below, int above) {
        if (weight == 0.0) return Row{};
        field::CrossSection section = with_planes(lines, stack, below, above);
        return objective_row(section, cache.solve(section), index);
    };
    IntermediateRows rows;
    rows.far_below_far_above = term(result.weights.far_below_far_above, roles.far_below, roles.far_above);
    rows.near_below_near_above = term(result.weights.near_below_near_above, roles.near_below, roles.near_above);
    rows.near_below_far_above = term(result.weights.near_below_far_above, roles.near_below, roles.far_above);
    rows.far_below_near_above = term(result.weights.far_below_near_above, roles.far_below, roles.near_above);

    result.row = blend(result.weights, rows, 1.0);
    result.solves = static_cast<int>(cache.solves() - before);
    return result;
}

}  // namespace xtalk::quasi3d
