#include "quasi3d/crossing_cells.h"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>
#include <utility>

#include "quasi3d/blend.h"
#include "quasi3d/planes.h"

namespace xtalk::quasi3d {

namespace {

// boxes and shells thinner than this after clipping to the domain are dropped
constexpr double kSliver = 1e-9;

std::string text(double value) {
    std::ostringstream stream;
    stream << value;
    return stream.str();
}

int name_position(const std::string& layer) {
    auto found = std::find(stack::kLayerNames.begin(), stack::kLayerNames.end(), layer);
    if (found == stack::kLayerNames.end()) throw std::invalid_argument("no routing layer named " + layer);
    return static_cast<int>(found - stack::kLayerNames.begin());
}

std::string pair_name(const CrossingGeometry& geometry) {
    int objective = name_position(geometry.objective_layer);
    int crossing = name_position(geometry.crossing_layer);
    if (objective == crossing) throw std::invalid_argument("objective and crossing both on " + geometry.crossing_layer);
    return geometry.name();
}

struct Levels {
    int objective = 0;
    int crossing = 0;
    int far_below = kSubstrate;
    int far_above = kOpenTop;
};

int layer_of(const stack::Stack& stack, const std::string& name, const std::string& role) {
    int index = stack.index(name);
    if (index < 0) throw std::invalid_argument(role + " layer " + name + " is not in the stack of " + stack.kit);
    return index;
}

void require_width(double width, const std::string& role) {
    if (!std::isfinite(width) || !(width > 0.0))
        throw std::invalid_argument(role + " width " + text(width) + " um is not a positive number");
}

Levels levels(const stack::Stack& stack, const CrossingGeometry& geometry) {
    Levels at;
    at.objective = layer_of(stack, geometry.objective_layer, "objective");
    at.crossing = layer_of(stack, geometry.crossing_layer, "crossing");
    if (at.objective == at.crossing)
        throw std::invalid_argument("objective and crossing both on " + geometry.crossing_layer);
    require_width(geometry.objective_width, "objective");
    require_width(geometry.crossing_width, "crossing");

    int lowest = std::min(at.objective, at.crossing);
    int highest = std::max(at.objective, at.crossing);
    if (geometry.far_below != "substrate") {
        at.far_below = layer_of(stack, geometry.far_below, "far plane below,");
        if (at.far_below >= lowest)
            throw std::invalid_argument("far plane below, " + geometry.far_below + ", is not under both lines");
    }
    if (geometry.far_above != "open_top") {
        at.far_above = layer_of(stack, geometry.far_above, "far plane above,");
        if (at.far_above <= highest)
            throw std::invalid_argument("far plane above, " + geometry.far_above + ", is not over both lines");
    }
    return at;
}

struct Span {
    double low = 0.0;
    double high = 0.0;
};

bool clip(Span& span, double low, double high) {
    span.low = std::max(span.low, low);
    span.high = std::min(span.high, high);
    return span.high - span.low > kSliver;
}

field::Conductor3 plane(const stack::Stack& stack, int layer, const field::Domain3& domain) {
    const stack::Layer& level = stack.layers[static_cast<size_t>(layer)];
    return {plane_name(level.name), {{domain.x0, domain.x1, domain.y0, domain.y1, level.bottom, level.top()}}, true};
}

}  // namespace

std::string CrossingCell::name() const {
    std::string base = pair_name(geometry);
    switch (kind) {
        case CellKind::periodic:
            return base + "_p" + text(pitch);
        case CellKind::isolated:
            return base + "_isolated";
        case CellKind::flush_end:
            return base + "_flush";
    }
    throw std::logic_error("unknown crossing cell kind");
}

std::vector<CrossingGeometry> crossing_geometries(const stack::Stack& stack) {
    const std::pair<const char*, const char*> pairs[] = {
        {"met2", "met3"}, {"met2", "met1"}, {"met1", "met2"}, {"met3", "met2"}, {"met3", "met1"}};
    std::vector<CrossingGeometry> result;
    for (const auto& [objective, crossing] : pairs) {
        CrossingGeometry geometry;
        geometry.objective_layer = objective;
        geometry.objective_width = stack.layer(objective).min_width;
        geometry.crossing_layer = crossing;
        geometry.crossing_width = stack.layer(crossing).min_width;
        result.push_back(geometry);
    }
    return result;
}

field::Section3 cell_section(const stack::Stack& stack, const CrossingCell& cell, double far) {
    const CrossingGeometry& geometry = cell.geometry;
    Levels at = levels(stack, geometry);
    if (!std::isfinite(far) || !(far > 0.0))
        throw std::invalid_argument("domain reach " + text(far) + " um is not positive");
    const stack::Layer& objective = stack.layers[static_cast<size_t>(at.objective)];
    const stack::Layer& crossing = stack.layers[static_cast<size_t>(at.crossing)];
    double half_objective = 0.5 * geometry.objective_width;
    double half_crossing = 0.5 * geometry.crossing_width;

    field::Section3 section;
    section.bands = stack.bands();
    section.domain.y1 = half_objective + far;

    // Crossing lines in the (x, z) plane together with their mirror images
    // across the walls, so that Stack::shells splits a narrow gap at the wall.
    std::vector<field::Box> crossings;
    double objective_end = 0.0;
    switch (cell.kind) {
        case CellKind::periodic:
            if (!std::isfinite(cell.pitch) || cell.pitch < geometry.crossing_width)
                throw std::invalid_argument("cell " + cell.name() + ": pitch " + text(cell.pitch) +
                                            " um is narrower than the crossing width " +
                                            text(geometry.crossing_width) + " um");
            section.domain.x1 = 0.5 * cell.pitch;
            objective_end = section.domain.x1;
            crossings = {{-half_crossing, half_crossing, crossing.bottom, crossing.top()},
                         {cell.pitch - half_crossing, cell.pitch + half_crossing, crossing.bottom, crossing.top()}};
            break;
        case CellKind::isolated:
            section.domain.x1 = half_crossing + far;
            objective_end = section.domain.x1;
            crossings = {{-half_crossing, half_crossing, crossing.bottom, crossing.top()}};
            break;
        case CellKind::flush_end:
            if (!std::isfinite(cell.run_length) || cell.run_length < geometry.crossing_width)
                throw std::invalid_argument("cell " + cell.name() + ": run " + text(cell.run_length) +
                                            " um is shorter than the crossing width " +
                                            text(geometry.crossing_width) + " um");
            section.domain.x1 = cell.run_length + far;
            objective_end = cell.run_length;
            crossings = {{-cell.run_length, geometry.crossing_width - cell.run_length, crossing.bottom, crossing.top()},
                         {cell.run_length - geometry.crossing_width, cell.run_length, crossing.bottom, crossing.top()}};
            break;
    }
    const field::Domain3& domain = section.domain;

    // lines
    section.conductors.push_back(
        {"objective", {{0.0, objective_end, 0.0, half_objective, objective.bottom, objective.top()}}, false});
    field::Conductor3 line{"crossing", {}, false};
    for (const field::Box& box : crossings) {
        Span along{box.x0, box.x1};
        if (clip(along, domain.x0, domain.x1))
            line.boxes.push_back({along.low, along.high, domain.y0, domain.y1, box.y0, box.y1});
    }
    section.conductors.push_back(line);

    // far planes
    if (at.far_below >= 0) section.conductors.push_back(plane(stack, at.far_below, domain));
    if (at.far_above >= 0) section.conductors.push_back(plane(stack, at.far_above, domain));

    // sidewall shells of both lines, run along each line's length
    field::Box across{-half_objective, half_objective, objective.bottom, objective.top()};
    for (const field::Region& shell : stack.shells(objective.name, {across})) {
        Span side{shell.box.x0, shell.box.x1};
        if (clip(side, domain.y0, domain.y1))
            section.regions.push_back(
                {{0.0, objective_end, side.low, side.high, shell.box.y0, shell.box.y1}, shell.eps_r});
    }
    for (const field::Region& shell : stack.shells(crossing.name, crossings)) {
        Span side{shell.box.x0, shell.box.x1};
        if (clip(side, domain.x0, domain.x1))
            section.regions.push_back(
                {{side.low, side.high, domain.y0, domain.y1, shell.box.y0, shell.box.y1}, shell.eps_r});
    }
    return section;
}

CellResult cell_result(const CrossingCell& cell, const field::Solution3& solution) {
    if (solution.driven.empty() || solution.driven.front() != 0 || solution.rows.rows() < 1 ||
        solution.rows.cols() < 2)
        throw std::runtime_error("cell " + cell.name() + ": the solve holds no row with the objective driven");
    double diagonal = solution.rows(0, 0);
    double charge = solution.rows(0, 1);
    if (!std::isfinite(diagonal) || !std::isfinite(charge) || !(diagonal > 0.0) || !(charge < 0.0))
        throw std::runtime_error("cell " + cell.name() + ": objective diagonal " + text(diagonal) +
                                 " aF and charge on the crossing " + text(charge) +
                                 " aF; the diagonal must be positive and the charge negative");

    // The domain holds half the objective's width and, along x, half a pitch,
    // the half-infinite line or half of a line of twice the run.
    CellResult result;
    result.figures = solution.figures;
    switch (cell.kind) {
        case CellKind::periodic:
            result.run_length = cell.pitch;
            result.total = 4.0 * diagonal;
            result.per_crossing = -4.0 * charge;
            result.crossing = result.per_crossing;
            break;
        case CellKind::isolated:
            result.per_crossing = -4.0 * charge;
            result.crossing = result.per_crossing;
            break;
        case CellKind::flush_end:
            result.run_length = cell.run_length;
            result.total = 2.0 * diagonal;
            result.crossing = -2.0 * charge;
            result.per_crossing = result.crossing;
            break;
    }
    return result;
}

CellResult solve_cell(const stack::Stack& stack, const CrossingCell& cell, const field::Limits3& limits,
                      double far) {
    return cell_result(cell, field::solve3d(cell_section(stack, cell, far), {0, 1}, limits));
}

double plane_coupling(const stack::Stack& stack, const CrossingGeometry& geometry, SectionCache& cache) {
    Levels at = levels(stack, geometry);
    const stack::Layer& objective = stack.layers[static_cast<size_t>(at.objective)];

    field::CrossSection section;
    section.bands = stack.bands();
    field::Box box{0.0, geometry.objective_width, objective.bottom, objective.top()};
    section.conductors.push_back({"objective", {box}, false});
    section.regions = stack.shells(objective.name, {box});
    for (int layer : {at.far_below, at.crossing, at.far_above})
        if (layer >= 0) add_plane(section, stack, layer);

    std::string target = plane_name(geometry.crossing_layer);
    Eigen::Index column = 0;
    while (section.conductors[static_cast<size_t>(column)].name != target) ++column;
    double coupling = -cache.solve(section).maxwell(0, column);
    if (!std::isfinite(coupling) || !(coupling > 0.0))
        throw std::runtime_error("coupling of " + pair_name(geometry) + " to a plane of " + geometry.crossing_layer +
                                 " is " + text(coupling) + " aF/um");
    return coupling;
}

}  // namespace xtalk::quasi3d
