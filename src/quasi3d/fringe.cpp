#include "quasi3d/fringe.h"

#include <cmath>
#include <cstdio>
#include <sstream>
#include <stdexcept>

#include "stack/calibrate.h"
#include "stack/text.h"

namespace xtalk::quasi3d {

namespace {

std::string number(double value) {
    std::ostringstream stream;
    stream << value;
    return stream.str();
}

using stack::text::format;

// The shielded fringe is a difference of figures near 100 aF/um, so these
// solves use the calibration's 0.2% between charge and energy.
field::Limits comparison_limits() { return stack::calibration_settings().limits; }

const stack::Layer& checked_level(const stack::Stack& stack, const std::string& name) {
    if (stack.index(name) < 0) throw std::runtime_error("fringe comparison: no level " + name + " in the stack");
    const stack::Layer& layer = stack.layer(name);
    for (double value : {layer.bottom, layer.thickness, layer.min_width, layer.min_spacing, layer.magic_area_cap,
                         layer.magic_perimeter}) {
        if (!(std::isfinite(value) && value > 0.0))
            throw std::runtime_error("fringe comparison: level " + name +
                                     " lacks a positive height, width, spacing or Magic figure");
    }
    return layer;
}

field::CrossSection pair_section(const stack::Stack& stack, const stack::Layer& layer, double gap) {
    field::CrossSection section;
    section.bands = stack.bands();
    double width = layer.min_width;
    section.conductors.push_back({"line", {{0.0, width, layer.bottom, layer.top()}}, false});
    section.conductors.push_back({"neighbour", {{width + gap, 2 * width + gap, layer.bottom, layer.top()}}, false});
    section.regions = stack.shells(layer.name, {section.conductors[0].boxes[0], section.conductors[1].boxes[0]});
    return section;
}

}  // namespace

double shielded_fringe(double fringe, std::optional<double> plane_height, std::optional<double> gap) {
    if (!(std::isfinite(fringe) && fringe >= 0.0))
        throw std::invalid_argument("fringe capacitance " + number(fringe) + " aF/um is negative or not finite");
    if (!plane_height) throw std::invalid_argument("no plane below the line, so the fringe has no height");
    if (!(std::isfinite(*plane_height) && *plane_height > 0.0))
        throw std::invalid_argument("height over the plane " + number(*plane_height) + " um is not positive");
    if (!gap) return fringe;
    if (!(std::isfinite(*gap) && *gap > 0.0))
        throw std::invalid_argument("gap to the neighbour " + number(*gap) + " um is not positive");
    return fringe / (1.0 + 2.0 * *plane_height / *gap);
}

double FringeRow::error_percent() const { return 100.0 * (shielded_equation - shielded_solver) / shielded_solver; }

void require_calibrated_line(const std::string& layer, double solved, double magic) {
    if (!(std::isfinite(solved) && solved > 0.0 && std::isfinite(magic) && magic > 0.0))
        throw std::runtime_error("isolated " + layer + " line: solved " + number(solved) + " aF/um against Magic's " +
                                 number(magic) + " aF/um cannot be compared");
    if (std::abs(solved - magic) > kCalibratedTolerance * magic)
        throw std::runtime_error("isolated " + layer + " line solves to " + number(solved) + " aF/um, not Magic's " +
                                 number(magic) + " aF/um; the stack is not calibrated");
}

std::vector<FringeRow> fringe_comparison(const stack::Stack& stack) {
    for (const auto& name : kFringeLevels) checked_level(stack, name);

    std::vector<FringeRow> rows;
    for (const auto& name : kFringeLevels) {
        const stack::Layer& layer = stack.layer(name);
        double plate = layer.magic_area_cap * layer.min_width;
        double isolated = field::solve(stack::isolated_section(stack, name), comparison_limits()).maxwell(0, 0);
        require_calibrated_line(name, isolated, plate + 2.0 * layer.magic_perimeter);
        double fringe = 0.5 * (isolated - plate);

        for (int factor : kFringeSpacingFactors) {
            FringeRow row;
            row.layer = name;
            row.spacing_factor = factor;
            row.gap = factor * layer.min_spacing;
            row.height = layer.bottom;
            row.plate = plate;
            row.fringe_solver = fringe;

            // the neighbour at 0 V counts as coupling, not ground
            auto maxwell = field::solve(pair_section(stack, layer, row.gap), comparison_limits()).maxwell;
            row.shielded_solver = maxwell(0, 0) + maxwell(0, 1) - plate - fringe;
            row.shielded_equation = shielded_fringe(fringe, layer.bottom, row.gap);
            rows.push_back(row);
        }
    }
    return rows;
}

std::string fringe_report(const std::vector<FringeRow>& rows) {
    if (rows.empty()) throw std::invalid_argument("fringe report: no rows");

    std::ostringstream text;
    text << "Each of met1 to met3 was solved on the calibrated stack as a minimum-width line alone, and then beside "
            "one minimum-width neighbour on the same level at 1, 2 and 4 times the minimum spacing. The plate part is "
            "Magic's area cap times the width. The unshielded fringe C_f per side is half of what the isolated line's "
            "ground capacitance leaves over the plate part. The shielded fringe C'_f from the solver is the line's "
            "ground capacitance beside the neighbour, with the neighbour at 0 V counted as coupling, less the plate "
            "part and C_f of the open side. Equation 3 of the quasi-3D paper gives C'_f = C_f / (1 + 2h/s), with h "
            "the line's bottom over the substrate and s the gap. The error is that of equation 3 against the solver. "
            "These figures are kept for the record and gate nothing.\n\n";
    text << "| level | spacing factor | s (um) | h (um) | C_f solver (aF/um) | C'_f solver (aF/um) | "
            "C'_f eq 3 (aF/um) | error % |\n";
    text << "|---|---|---|---|---|---|---|---|\n";
    for (const auto& row : rows) {
        text << "| " << row.layer << " | " << row.spacing_factor << " | " << format("%.2f", row.gap) << " | "
             << format("%.4f", row.height) << " | " << format("%.2f", row.fringe_solver) << " | "
             << format("%.2f", row.shielded_solver) << " | " << format("%.2f", row.shielded_equation) << " | "
             << format("%+.1f", row.error_percent()) << " |\n";
    }
    return text.str();
}

}  // namespace xtalk::quasi3d
