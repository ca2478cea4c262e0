#include <algorithm>
#include <cmath>
#include <functional>
#include <limits>
#include <sstream>

#include "field/cross_section.h"
#include "field/grading.h"

namespace xtalk::field {
namespace {

// Key lines closer than this merge, so it is also the least box size and the
// least clearance between two conductors.
constexpr double kTolerance = 1e-6;

// Cell size grows by this fraction of the distance from a corner line or a
// key, so neighbouring cells differ by a ratio of about 1.3.
constexpr double kGrading = 0.3;

// corner cells are the smallest feature over 80, far cells at most half the stack height
constexpr double kCornerDivisions = 80.0;
constexpr double kFarDivisions = 2.0;

constexpr double kInfinity = std::numeric_limits<double>::infinity();

std::string label(const CrossSection& section, size_t index) {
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

double gap(double low_a, double high_a, double low_b, double high_b) {
    return std::max(0.0, std::max(low_a - high_b, low_b - high_a));
}

double highest_top(const CrossSection& section) {
    double top = 0.0;
    for (const Conductor& conductor : section.conductors)
        for (const Box& box : conductor.boxes) top = std::max(top, box.y1);
    return top;
}

// smallest wire width, thickness or clearance to another conductor or the substrate
double feature_size(const CrossSection& section) {
    double feature = kInfinity;
    const auto& conductors = section.conductors;
    for (size_t a = 0; a < conductors.size(); ++a) {
        if (conductors[a].plane) continue;
        for (const Box& box : conductors[a].boxes) {
            feature = std::min({feature, box.x1 - box.x0, box.y1 - box.y0, box.y0});
            for (size_t b = 0; b < conductors.size(); ++b) {
                if (b == a) continue;
                for (const Box& other : conductors[b].boxes) {
                    double dy = gap(box.y0, box.y1, other.y0, other.y1);
                    double dx = conductors[b].plane ? 0.0 : gap(box.x0, box.x1, other.x0, other.x1);
                    feature = std::min(feature, std::hypot(dx, dy));
                }
            }
        }
    }
    return feature;
}

std::vector<double> halve(const std::vector<double>& lines, int halvings) {
    long parts = 1L << halvings;
    std::vector<double> result;
    for (size_t k = 0; k + 1 < lines.size(); ++k)
        for (long part = 0; part < parts; ++part)
            result.push_back(lines[k] + (lines[k + 1] - lines[k]) * static_cast<double>(part) /
                                            static_cast<double>(parts));
    result.push_back(lines.back());
    return result;
}


}  // namespace

void validate_bands(const std::vector<Band>& bands, const std::string& axis,
                    const std::function<void(const std::string&)>& fail) {
    if (bands.empty()) fail("no dielectric bands");
    for (size_t k = 0; k < bands.size(); ++k) {
        const Band& band = bands[k];
        std::string name = "band " + std::to_string(k);
        if (!std::isfinite(band.bottom) || !std::isfinite(band.top) || !std::isfinite(band.eps_r))
            fail(name + " has a value that is not finite");
        if (band.top - band.bottom <= kTolerance) fail(name + " has zero or negative thickness");
        if (band.eps_r <= 0.0) fail(name + " has a permittivity that is not positive");
        double expected = k == 0 ? 0.0 : bands[k - 1].top;
        if (band.bottom > expected + kTolerance)
            fail(k == 0 ? "band 0 does not start at the substrate (" + axis + " = 0)"
                        : "gap below " + name + " (" + std::to_string(expected) + " to " +
                              std::to_string(band.bottom) + " um)");
        if (band.bottom < expected - kTolerance)
            fail(k == 0 ? "band 0 starts below the substrate (" + axis + " = 0)"
                        : name + " overlaps the band below it (" + std::to_string(band.bottom) + " to " +
                              std::to_string(expected) + " um)");
    }
}

void validate(const CrossSection& section) {
    auto fail = [](const std::string& message) { throw std::invalid_argument("cross-section: " + message); };

    // bands
    validate_bands(section.bands, "y", fail);
    const auto& bands = section.bands;
    double band_top = bands.back().top;

    // conductors
    const auto& conductors = section.conductors;
    if (conductors.empty()) fail("no conductors");
    for (size_t index = 0; index < conductors.size(); ++index) {
        const Conductor& conductor = conductors[index];
        if (conductor.boxes.empty()) fail(label(section, index) + " has no boxes");
        for (const Box& box : conductor.boxes) {
            if (!std::isfinite(box.x0) || !std::isfinite(box.x1) || !std::isfinite(box.y0) ||
                !std::isfinite(box.y1))
                fail(label(section, index) + " has a box coordinate that is not finite");
            if (box.y1 - box.y0 <= kTolerance || (!conductor.plane && box.x1 - box.x0 <= kTolerance))
                fail(label(section, index) + " has a box of zero or negative size");
            if (box.y0 <= kTolerance)
                fail(label(section, index) + " reaches the substrate (bottom at " + std::to_string(box.y0) +
                     " um)");
            if (box.y1 > band_top + kTolerance)
                fail(label(section, index) + " lies above the top band (top at " + std::to_string(box.y1) +
                     " um, bands end at " + std::to_string(band_top) + " um)");
        }
    }

    // regions
    for (size_t index = 0; index < section.regions.size(); ++index) {
        const Region& region = section.regions[index];
        std::string name = "region " + std::to_string(index);
        const Box& box = region.box;
        if (!std::isfinite(box.x0) || !std::isfinite(box.x1) || !std::isfinite(box.y0) || !std::isfinite(box.y1) ||
            !std::isfinite(region.eps_r))
            fail(name + " has a value that is not finite");
        if (box.x1 - box.x0 <= kTolerance || box.y1 - box.y0 <= kTolerance) fail(name + " has zero or negative size");
        if (region.eps_r <= 0.0) fail(name + " has a permittivity that is not positive");
        if (box.y0 < -kTolerance || box.y1 > band_top + kTolerance) fail(name + " lies outside the bands");
        for (size_t conductor = 0; conductor < conductors.size(); ++conductor)
            for (const Box& other : conductors[conductor].boxes) {
                bool across = conductors[conductor].plane || overlaps(box.x0, box.x1, other.x0, other.x1);
                if (across && overlaps(box.y0, box.y1, other.y0, other.y1))
                    fail(name + " cuts into " + label(section, conductor));
            }
    }

    // Touching boxes count as overlap because they would share grid nodes.
    for (size_t a = 0; a < conductors.size(); ++a)
        for (size_t b = a + 1; b < conductors.size(); ++b)
            for (const Box& first : conductors[a].boxes)
                for (const Box& second : conductors[b].boxes) {
                    bool across = conductors[a].plane || conductors[b].plane ||
                                  meet(first.x0, first.x1, second.x0, second.x1);
                    if (across && meet(first.y0, first.y1, second.y0, second.y1))
                        fail(label(section, a) + " and " + label(section, b) + " overlap or touch");
                }
}

Grid build_grid(const CrossSection& section, const Limits& limits, int halvings) {
    validate(section);
    if (halvings < 0 || halvings > 20) throw std::invalid_argument("build_grid: halvings out of range");
    if (!(limits.side_margin > 0.0) || !(limits.top_factor > 0.0))
        throw std::invalid_argument("build_grid: side_margin and top_factor must be positive");

    // keys and corner lines
    std::vector<double> x_keys;
    std::vector<double> x_corners;
    std::vector<double> y_keys;
    std::vector<double> y_corners;
    double x_low = kInfinity;
    double x_high = -kInfinity;
    for (const Conductor& conductor : section.conductors)
        for (const Box& box : conductor.boxes) {
            y_keys.insert(y_keys.end(), {box.y0, box.y1});
            if (conductor.plane) continue;
            x_corners.insert(x_corners.end(), {box.x0, box.x1});
            y_corners.insert(y_corners.end(), {box.y0, box.y1});
            x_low = std::min(x_low, box.x0);
            x_high = std::max(x_high, box.x1);
        }
    if (x_corners.empty()) {
        x_low = 0.0;
        x_high = 0.0;
    }
    x_keys = x_corners;
    x_keys.insert(x_keys.end(), {x_low - limits.side_margin, x_high + limits.side_margin});
    for (const Region& region : section.regions) {
        x_keys.insert(x_keys.end(), {region.box.x0, region.box.x1});
        y_keys.insert(y_keys.end(), {region.box.y0, region.box.y1});
    }

    double highest = highest_top(section);
    double y_top = highest + limits.top_factor * highest;
    y_keys.insert(y_keys.end(), {0.0, y_top});
    for (size_t k = 0; k + 1 < section.bands.size(); ++k)
        if (section.bands[k].top < y_top) y_keys.push_back(section.bands[k].top);

    // spacing
    Spacing spacing;
    spacing.corner = feature_size(section) / kCornerDivisions;
    spacing.far = highest / kFarDivisions;
    spacing.grading = kGrading;

    Grid grid;
    grid.x = halve(graded_lines(x_keys, x_corners, spacing, kTolerance), halvings);
    grid.y = halve(graded_lines(y_keys, y_corners, spacing, kTolerance), halvings);
    size_t columns = grid.x.size();
    size_t rows = grid.y.size();

    // permittivity per cell row
    grid.row_eps_r.resize(rows - 1, section.bands.back().eps_r);
    for (size_t j = 0; j + 1 < rows; ++j) {
        double middle = 0.5 * (grid.y[j] + grid.y[j + 1]);
        for (const Band& band : section.bands)
            if (middle >= band.bottom && middle < band.top) {
                grid.row_eps_r[j] = band.eps_r;
                break;
            }
    }

    for (const Region& region : section.regions) {
        size_t i0 = nearest(grid.x, region.box.x0), i1 = nearest(grid.x, region.box.x1);
        size_t j0 = nearest(grid.y, region.box.y0), j1 = nearest(grid.y, region.box.y1);
        grid.regions.push_back({i0, i1, j0, j1, region.eps_r});
    }

    // node owners
    grid.owner.assign(columns * rows, kFree);
    std::fill(grid.owner.begin(), grid.owner.begin() + static_cast<long>(columns), kGround);
    for (size_t index = 0; index < section.conductors.size(); ++index) {
        const Conductor& conductor = section.conductors[index];
        for (const Box& box : conductor.boxes) {
            size_t i0 = conductor.plane ? 0 : nearest(grid.x, box.x0);
            size_t i1 = conductor.plane ? columns - 1 : nearest(grid.x, box.x1);
            size_t j0 = nearest(grid.y, box.y0);
            size_t j1 = nearest(grid.y, box.y1);
            for (size_t j = j0; j <= j1; ++j)
                for (size_t i = i0; i <= i1; ++i) {
                    int& owner = grid.owner[j * columns + i];
                    if (owner != kFree && owner != static_cast<int>(index))
                        throw std::invalid_argument("cross-section: " + label(section, index) +
                                                    " shares grid nodes with another conductor");
                    owner = static_cast<int>(index);
                }
        }
    }
    grid.unknowns = std::count(grid.owner.begin(), grid.owner.end(), kFree);
    return grid;
}

}  // namespace xtalk::field
