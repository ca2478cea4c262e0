#include <algorithm>
#include <cmath>
#include <limits>
#include <sstream>

#include "field/grading.h"
#include "field/solver3d.h"

namespace xtalk::field {
namespace {

// Key lines closer than this merge, so it is also the least box size and the
// least clearance between two conductors.
constexpr double kTolerance = 1e-6;

// far cells at most half the height of the highest conductor
constexpr double kFarDivisions = 2.0;

constexpr double kInfinity = std::numeric_limits<double>::infinity();

std::string label(const Section3& section, size_t index) {
    const std::string& name = section.conductors[index].name;
    std::ostringstream text;
    text << "conductor " << index;
    if (!name.empty()) text << " '" << name << "'";
    return text.str();
}

bool meet(double low_a, double high_a, double low_b, double high_b) {
    return low_a <= high_b + kTolerance && low_b <= high_a + kTolerance;
}

// open intervals that share more than the tolerance
bool overlaps(double low_a, double high_a, double low_b, double high_b) {
    return std::min(high_a, high_b) - std::max(low_a, low_b) > kTolerance;
}

bool finite(const Box3& box) {
    return std::isfinite(box.x0) && std::isfinite(box.x1) && std::isfinite(box.y0) && std::isfinite(box.y1) &&
           std::isfinite(box.z0) && std::isfinite(box.z1);
}

double highest_top(const Section3& section) {
    double top = 0.0;
    for (const Conductor3& conductor : section.conductors)
        for (const Box3& box : conductor.boxes) top = std::max(top, box.z1);
    return top;
}


// A box face on a side wall is a mirror plane through the conductor, not an
// edge, so it gets no corner grading.
void add_corner(std::vector<double>& corners, double position, double wall_low, double wall_high) {
    if (std::abs(position - wall_low) > kTolerance && std::abs(position - wall_high) > kTolerance)
        corners.push_back(position);
}

}  // namespace

void validate(const Section3& section) {
    auto fail = [](const std::string& message) { throw std::invalid_argument("3D section: " + message); };

    // domain
    const Domain3& domain = section.domain;
    if (!std::isfinite(domain.x0) || !std::isfinite(domain.x1) || !std::isfinite(domain.y0) ||
        !std::isfinite(domain.y1))
        fail("domain has a value that is not finite");
    if (domain.x1 - domain.x0 <= kTolerance || domain.y1 - domain.y0 <= kTolerance)
        fail("domain is empty (x " + std::to_string(domain.x0) + " to " + std::to_string(domain.x1) + ", y " +
             std::to_string(domain.y0) + " to " + std::to_string(domain.y1) + " um)");

    // bands
    validate_bands(section.bands, "z", fail);
    const auto& bands = section.bands;
    double band_top = bands.back().top;

    // conductors
    const auto& conductors = section.conductors;
    if (conductors.empty()) fail("no conductors");
    for (size_t index = 0; index < conductors.size(); ++index) {
        const Conductor3& conductor = conductors[index];
        if (conductor.boxes.empty()) fail(label(section, index) + " has no boxes");
        for (const Box3& box : conductor.boxes) {
            if (!finite(box)) fail(label(section, index) + " has a box coordinate that is not finite");
            bool flat = box.z1 - box.z0 <= kTolerance;
            if (!conductor.plane) flat = flat || box.x1 - box.x0 <= kTolerance || box.y1 - box.y0 <= kTolerance;
            if (flat) fail(label(section, index) + " has a box of zero or negative size");
            if (!conductor.plane && (box.x0 < domain.x0 - kTolerance || box.x1 > domain.x1 + kTolerance ||
                                     box.y0 < domain.y0 - kTolerance || box.y1 > domain.y1 + kTolerance))
                fail(label(section, index) + " has a box outside the domain");
            if (box.z0 <= kTolerance)
                fail(label(section, index) + " reaches the substrate (bottom at " + std::to_string(box.z0) +
                     " um)");
            if (box.z1 > band_top + kTolerance)
                fail(label(section, index) + " lies above the top band (top at " + std::to_string(box.z1) +
                     " um, bands end at " + std::to_string(band_top) + " um)");
        }
    }

    // regions, which are clipped to the domain
    for (size_t index = 0; index < section.regions.size(); ++index) {
        const Region3& region = section.regions[index];
        std::string name = "region " + std::to_string(index);
        const Box3& box = region.box;
        if (!finite(box) || !std::isfinite(region.eps_r)) fail(name + " has a value that is not finite");
        if (box.x1 - box.x0 <= kTolerance || box.y1 - box.y0 <= kTolerance || box.z1 - box.z0 <= kTolerance)
            fail(name + " has zero or negative size");
        if (region.eps_r <= 0.0) fail(name + " has a permittivity that is not positive");
        if (box.z0 < -kTolerance || box.z1 > band_top + kTolerance) fail(name + " lies outside the bands");
        for (size_t conductor = 0; conductor < conductors.size(); ++conductor)
            for (const Box3& other : conductors[conductor].boxes) {
                bool across = conductors[conductor].plane || (overlaps(box.x0, box.x1, other.x0, other.x1) &&
                                                              overlaps(box.y0, box.y1, other.y0, other.y1));
                if (across && overlaps(box.z0, box.z1, other.z0, other.z1))
                    fail(name + " cuts into " + label(section, conductor));
            }
    }

    // Touching boxes count as overlap because they would share grid nodes.
    for (size_t a = 0; a < conductors.size(); ++a)
        for (size_t b = a + 1; b < conductors.size(); ++b)
            for (const Box3& first : conductors[a].boxes)
                for (const Box3& second : conductors[b].boxes) {
                    bool across = conductors[a].plane || conductors[b].plane ||
                                  (meet(first.x0, first.x1, second.x0, second.x1) &&
                                   meet(first.y0, first.y1, second.y0, second.y1));
                    if (across && meet(first.z0, first.z1, second.z0, second.z1))
                        fail(label(section, a) + " and " + label(section, b) + " overlap or touch");
                }
}

double Grid3::cell_eps_r(size_t i, size_t j, size_t k) const {
    for (const auto& region : regions)
        if (i >= region.i0 && i < region.i1 && j >= region.j0 && j < region.j1 && k >= region.k0 && k < region.k1)
            return region.eps_r;
    return layer_eps_r[k];
}

Grid3 build_grid3(const Section3& section, const Limits3& limits) {
    validate(section);
    if (!std::isfinite(limits.corner_cell) || !(limits.corner_cell > 0.0))
        throw std::invalid_argument("3D grid: corner_cell must be positive and finite");
    if (!std::isfinite(limits.top_factor) || !(limits.top_factor > 0.0))
        throw std::invalid_argument("3D grid: top_factor must be positive and finite");
    if (!(limits.grading > 0.0 && limits.grading <= 1.0))
        throw std::invalid_argument("3D grid: grading must be above 0 and at most 1");
    const Domain3& domain = section.domain;

    // keys and corner lines
    std::vector<double> x_keys{domain.x0, domain.x1};
    std::vector<double> y_keys{domain.y0, domain.y1};
    std::vector<double> z_keys;
    std::vector<double> x_corners;
    std::vector<double> y_corners;
    std::vector<double> z_corners;
    for (const Conductor3& conductor : section.conductors)
        for (const Box3& box : conductor.boxes) {
            z_keys.insert(z_keys.end(), {box.z0, box.z1});
            if (conductor.plane) continue;
            x_keys.insert(x_keys.end(), {box.x0, box.x1});
            y_keys.insert(y_keys.end(), {box.y0, box.y1});
            z_corners.insert(z_corners.end(), {box.z0, box.z1});
            for (double x : {box.x0, box.x1}) add_corner(x_corners, x, domain.x0, domain.x1);
            for (double y : {box.y0, box.y1}) add_corner(y_corners, y, domain.y0, domain.y1);
        }

    // regions clipped to the domain; one with no volume inside it is dropped
    std::vector<Region3> inside;
    for (const Region3& region : section.regions) {
        Region3 clipped = region;
        clipped.box.x0 = std::max(region.box.x0, domain.x0);
        clipped.box.x1 = std::min(region.box.x1, domain.x1);
        clipped.box.y0 = std::max(region.box.y0, domain.y0);
        clipped.box.y1 = std::min(region.box.y1, domain.y1);
        if (clipped.box.x1 - clipped.box.x0 <= kTolerance || clipped.box.y1 - clipped.box.y0 <= kTolerance)
            continue;
        inside.push_back(clipped);
        x_keys.insert(x_keys.end(), {clipped.box.x0, clipped.box.x1});
        y_keys.insert(y_keys.end(), {clipped.box.y0, clipped.box.y1});
        z_keys.insert(z_keys.end(), {clipped.box.z0, clipped.box.z1});
    }

    double highest = highest_top(section);
    double z_top = highest + limits.top_factor * highest;
    z_keys.insert(z_keys.end(), {0.0, z_top});
    for (size_t k = 0; k + 1 < section.bands.size(); ++k)
        if (section.bands[k].top < z_top) z_keys.push_back(section.bands[k].top);

    // spacing
    Spacing spacing;
    spacing.corner = limits.corner_cell;
    spacing.far = std::max(highest / kFarDivisions, limits.corner_cell);
    spacing.grading = limits.grading;

    Grid3 grid;
    grid.x = graded_lines(x_keys, x_corners, spacing, kTolerance);
    grid.y = graded_lines(y_keys, y_corners, spacing, kTolerance);
    grid.z = graded_lines(z_keys, z_corners, spacing, kTolerance);
    size_t columns = grid.x.size();
    size_t rows = grid.y.size();
    size_t layers = grid.z.size();

    // permittivity per layer of cells
    grid.layer_eps_r.resize(layers - 1, section.bands.back().eps_r);
    for (size_t k = 0; k + 1 < layers; ++k) {
        double middle = 0.5 * (grid.z[k] + grid.z[k + 1]);
        for (const Band& band : section.bands)
            if (middle >= band.bottom && middle < band.top) {
                grid.layer_eps_r[k] = band.eps_r;
                break;
            }
    }

    for (const Region3& region : inside)
        grid.regions.push_back({nearest(grid.x, region.box.x0), nearest(grid.x, region.box.x1),
                                nearest(grid.y, region.box.y0), nearest(grid.y, region.box.y1),
                                nearest(grid.z, region.box.z0), nearest(grid.z, region.box.z1), region.eps_r});

    for (size_t index = 0; index < section.conductors.size(); ++index) {
        const Conductor3& conductor = section.conductors[index];
        for (const Box3& box : conductor.boxes) {
            Grid3::ConductorNodes nodes;
            nodes.i0 = conductor.plane ? 0 : nearest(grid.x, box.x0);
            nodes.i1 = conductor.plane ? columns - 1 : nearest(grid.x, box.x1);
            nodes.j0 = conductor.plane ? 0 : nearest(grid.y, box.y0);
            nodes.j1 = conductor.plane ? rows - 1 : nearest(grid.y, box.y1);
            nodes.k0 = nearest(grid.z, box.z0);
            nodes.k1 = nearest(grid.z, box.z1);
            nodes.conductor = static_cast<int>(index);
            grid.conductor_nodes.push_back(nodes);
        }
    }

    // Count the unknowns row by row from the node boxes, so a grid far over
    // the limit is refused before any per-node array exists.
    struct Span {
        size_t low;
        size_t high;
        int conductor;
    };
    long fixed = static_cast<long>(columns * rows);
    std::vector<Span> spans;
    for (size_t k = 1; k < layers; ++k)
        for (size_t j = 0; j < rows; ++j) {
            spans.clear();
            for (const auto& nodes : grid.conductor_nodes)
                if (k >= nodes.k0 && k <= nodes.k1 && j >= nodes.j0 && j <= nodes.j1)
                    spans.push_back({nodes.i0, nodes.i1, nodes.conductor});
            if (spans.empty()) continue;
            std::sort(spans.begin(), spans.end(), [](const Span& a, const Span& b) { return a.low < b.low; });
            long end = -1;
            int owner = -1;
            for (const Span& span : spans) {
                long low = static_cast<long>(span.low);
                long high = static_cast<long>(span.high);
                if (low <= end && span.conductor != owner)
                    throw std::invalid_argument("3D section: " + label(section, static_cast<size_t>(span.conductor)) +
                                                " shares grid nodes with " +
                                                label(section, static_cast<size_t>(owner)));
                if (high > end) {
                    fixed += high - std::max(low, end + 1) + 1;
                    end = high;
                    owner = span.conductor;
                }
            }
        }
    grid.nodes = static_cast<long>(columns * rows * layers);
    grid.unknowns = grid.nodes - fixed;
    return grid;
}

}  // namespace xtalk::field
