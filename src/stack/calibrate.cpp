#include "stack/calibrate.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <ostream>
#include <sstream>
#include <stdexcept>

namespace xtalk::stack {

namespace {

constexpr double kTolerance = 1e-5;
constexpr double kSettled = 1e-4;

// li1 to met3 are fitted. met4 and met5 carry no case wire and keep the
// permittivity of the gap below them; fitted as well, a probe run put met4's
// band at 8.28 and met3's shells at 2.49, outside the range.
constexpr std::size_t kTopFittedLevel = 3;

// The calibration geometries are each level's reference points, so they are
// solved to 0.2% between charge and energy rather than the 1% of ordinary
// solves. At 1% the met3 pair's mesh error alone moves its permittivity by 0.4%.
field::Limits calibration_limits() {
    field::Limits limits;
    limits.charge_energy = 0.002;
    return limits;
}

double pair_coupling(const Stack& stack, const std::string& layer) {
    return -field::solve(calibration_section(stack, layer), calibration_limits()).maxwell(0, 1);
}

double isolated_total(const Stack& stack, const std::string& layer) {
    return field::solve(isolated_section(stack, layer), calibration_limits()).maxwell(0, 0);
}

// secant on one permittivity; every figure here grows with it
double fit(const std::string& what, double& eps, double target, const std::function<double()>& figure, int& solves) {
    double eps_a = eps;
    double value_a = figure();
    ++solves;
    if (std::abs(value_a - target) <= kTolerance * target) return value_a;
    double eps_b = eps_a * target / value_a;
    double value_b = value_a;
    for (int step = 0; step < 30; ++step) {
        if (!(eps_b > 0.5 && eps_b < 50.0)) break;
        eps = eps_b;
        value_b = figure();
        ++solves;
        if (std::abs(value_b - target) <= kTolerance * target) return value_b;
        double slope = (value_b - value_a) / (eps_b - eps_a);
        if (!(slope > 0.0)) break;
        eps_a = eps_b;
        value_a = value_b;
        eps_b = eps_b + (target - value_b) / slope;
    }
    std::ostringstream message;
    message << what << " did not converge: target " << target << " aF/um, last " << value_b << " aF/um at eps "
            << eps;
    throw std::runtime_error(message.str());
}

}  // namespace

CalibrationSettings calibration_settings(int max_sweeps) {
    CalibrationSettings settings;
    settings.tolerance = kTolerance;
    settings.settled = kSettled;
    settings.limits = calibration_limits();
    settings.max_sweeps = max_sweeps;
    settings.top_fitted_level = kTopFittedLevel;
    return settings;
}

void require_fitted_range(const Stack& stack) {
    for (const auto& layer : stack.layers) {
        for (double value : {layer.eps_level, layer.eps_between}) {
            if (!(value >= kPermittivityFloor && value <= kPermittivityCeiling)) {
                std::ostringstream message;
                message << "fitted permittivity of " << layer.name << " is " << value
                        << ", outside 2.5 to 8; the kit files were probably misread";
                throw std::runtime_error(message.str());
            }
        }
    }
}

field::CrossSection calibration_section(const Stack& stack, const std::string& layer_name) {
    const Layer& layer = stack.layer(layer_name);
    field::CrossSection section;
    section.bands = stack.bands();
    double width = layer.min_width;
    double gap = layer.min_spacing;
    section.conductors.push_back({"left", {{0.0, width, layer.bottom, layer.top()}}, false});
    section.conductors.push_back({"right", {{width + gap, 2 * width + gap, layer.bottom, layer.top()}}, false});
    section.regions = stack.shells(layer_name, {section.conductors[0].boxes[0], section.conductors[1].boxes[0]});
    return section;
}

field::CrossSection isolated_section(const Stack& stack, const std::string& layer_name) {
    const Layer& layer = stack.layer(layer_name);
    field::CrossSection section;
    section.bands = stack.bands();
    section.conductors.push_back({"line", {{0.0, layer.min_width, layer.bottom, layer.top()}}, false});
    section.regions = stack.shells(layer_name, section.conductors[0].boxes);
    return section;
}

std::vector<Calibration> calibrate_lateral(Stack& stack, int max_sweeps, std::ostream* progress) {
    std::vector<Calibration> results(stack.layers.size());
    const std::size_t levels = stack.layers.size();
    const std::size_t fitted_levels = std::min(levels, kTopFittedLevel + 1);
    for (std::size_t k = 0; k < stack.layers.size(); ++k) {
        const Layer& layer = stack.layers[k];
        results[k].fitted = k <= kTopFittedLevel;
        if (!results[k].fitted) continue;
        if (!(layer.magic_sidewall > 0.0) || !(layer.magic_perimeter > 0.0))
            throw std::runtime_error("layer " + layer.name + " lacks Magic's sidewall or perimeter figure");
        Calibration& result = results[k];
        result.layer = layer.name;
        result.spacing = layer.min_spacing;
        result.sidewall_target = layer.magic_sidewall / (layer.min_spacing + layer.magic_sidewall_offset);
        if (k > 0) result.isolated_target = layer.magic_area_cap * layer.min_width + 2.0 * layer.magic_perimeter;
        result.eps_vertical = layer.eps_gap_below;
    }
    for (std::size_t k = 0; k < stack.layers.size(); ++k) {
        if (progress)
            *progress << "calibrating: " << stack.layers[k].name << " at the vertical permittivity (" << k + 1
                      << " of " << levels << ")" << std::endl;
        results[k].layer = stack.layers[k].name;
        results[k].eps_vertical = stack.layers[k].eps_gap_below;
        results[k].eps_level = stack.layers[k].eps_level;
        results[k].eps_between = stack.layers[k].eps_between;
        results[k].sidewall_at_vertical = pair_coupling(stack, stack.layers[k].name);
        results[k].isolated_at_vertical = isolated_total(stack, stack.layers[k].name);
    }

    for (int sweep = 0; sweep < max_sweeps; ++sweep) {
        double largest_move = 0.0;
        for (std::size_t k = 0; k < stack.layers.size(); ++k) {
            Layer& layer = stack.layers[k];
            Calibration& result = results[k];
            if (!result.fitted) continue;
            if (progress)
                *progress << "calibrating " << layer.name << " (" << k + 1 << " of " << fitted_levels << "), sweep "
                          << sweep + 1 << std::endl;
            double level_before = layer.eps_level;
            double between_before = layer.eps_between;

            // li1's band would need about 17 to carry Magic's li1 perimeter
            // figure, past the ceiling of 8, so li1 keeps a single value set
            // on its sidewall figure
            if (k > 0) {
                result.isolated_achieved = fit(
                    "band permittivity of " + layer.name, layer.eps_level, result.isolated_target,
                    [&] { return isolated_total(stack, layer.name); }, result.solves);
                result.sidewall_achieved = fit(
                    "between-line permittivity of " + layer.name, layer.eps_between, result.sidewall_target,
                    [&] { return pair_coupling(stack, layer.name); }, result.solves);
            } else {
                result.sidewall_achieved = fit(
                    "permittivity of " + layer.name, layer.eps_between, result.sidewall_target,
                    [&] {
                        layer.eps_level = layer.eps_between;
                        return pair_coupling(stack, layer.name);
                    },
                    result.solves);
                layer.eps_level = layer.eps_between;
                result.isolated_achieved = isolated_total(stack, layer.name);
            }
            result.eps_level = layer.eps_level;
            result.eps_between = layer.eps_between;
            largest_move = std::max({largest_move, std::abs(layer.eps_level - level_before) / level_before,
                                     std::abs(layer.eps_between - between_before) / between_before});
        }
        if (progress) {
            char line[120];
            std::snprintf(line, sizeof line, "calibration sweep %d moved a permittivity by at most %.2g%%", sweep + 1,
                          100.0 * largest_move);
            *progress << line << std::endl;
        }
        if (largest_move < kSettled) {
            require_fitted_range(stack);
            return results;
        }
    }
    throw std::runtime_error("fitted permittivities still moving after the last calibration sweep");
}

std::string calibration_report(const std::vector<Calibration>& calibrations) {
    std::ostringstream text;
    text << "| level | vertical eps | sidewall, Magic (aF/um) | at vertical eps | shell eps | fitted | "
            "isolated line, Magic (aF/um) | at vertical eps | band eps | fitted |\n";
    text << "|---|---|---|---|---|---|---|---|---|---|\n";
    char line[320];
    for (const auto& result : calibrations) {
        if (!result.fitted)
            std::snprintf(line, sizeof line,
                          "| %s | %.3f | not fitted | %.2f | %.3f | | not fitted | %.2f | %.3f | |\n",
                          result.layer.c_str(), result.eps_vertical, result.sidewall_at_vertical, result.eps_between,
                          result.isolated_at_vertical, result.eps_level);
        else if (result.isolated_target > 0.0)
            std::snprintf(line, sizeof line,
                          "| %s | %.3f | %.2f | %.2f | %.3f | %.2f | %.2f | %.2f | %.3f | %.2f |\n",
                          result.layer.c_str(), result.eps_vertical, result.sidewall_target,
                          result.sidewall_at_vertical, result.eps_between, result.sidewall_achieved,
                          result.isolated_target, result.isolated_at_vertical, result.eps_level,
                          result.isolated_achieved);
        else
            std::snprintf(line, sizeof line,
                          "| %s | %.3f | %.2f | %.2f | %.3f | %.2f | not fitted | %.2f | %.3f | %.2f |\n",
                          result.layer.c_str(), result.eps_vertical, result.sidewall_target,
                          result.sidewall_at_vertical, result.eps_between, result.sidewall_achieved,
                          result.isolated_at_vertical, result.eps_level, result.isolated_achieved);
        text << line;
    }
    return text.str();
}

}  // namespace xtalk::stack
