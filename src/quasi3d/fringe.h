#pragma once

#include <optional>
#include <string>
#include <vector>

#include "stack/stack.h"

namespace xtalk::quasi3d {

// Equation 3 of the quasi-3D paper, C'_f = C_f / (1 + 2 h / s), in aF/um.
// plane_height is h, the line's height over the plane below it, and gap is s,
// the spacing to the neighbour on that side. Without a neighbour the fringe
// is returned unchanged. Throws std::invalid_argument when there is no plane
// below, when h or s is not finite and positive, or when C_f is negative or
// not finite.
double shielded_fringe(double fringe, std::optional<double> plane_height, std::optional<double> gap);

// One level and one neighbour spacing, capacitances in aF/um per side.
struct FringeRow {
    std::string layer;
    int spacing_factor = 0;
    double gap = 0.0;     // um
    double height = 0.0;  // line bottom over the substrate, um
    double plate = 0.0;   // Magic's area cap x width
    double fringe_solver = 0.0;
    double shielded_solver = 0.0;
    double shielded_equation = 0.0;
    double error_percent() const;  // equation against solver
};

inline const std::vector<std::string> kFringeLevels = {"met1", "met2", "met3"};
inline const std::vector<int> kFringeSpacingFactors = {1, 2, 4};

// The isolated line must come out of the solver at Magic's area cap x width +
// 2 x perimeter within this relative tolerance, which the calibration sets.
constexpr double kCalibratedTolerance = 1e-3;

// Throws std::runtime_error naming the layer when solved and magic differ by
// more than kCalibratedTolerance relative to magic, or either is not finite
// and positive.
void require_calibrated_line(const std::string& layer, double solved, double magic);

// Minimum-width lines of met1 to met3, each alone and then beside one
// same-layer neighbour at each spacing factor, solved with the 2D solver on a
// calibrated stack. Throws when a level is missing or its geometry is not
// positive, or when an isolated line does not reproduce its calibration.
std::vector<FringeRow> fringe_comparison(const stack::Stack& stack);

std::string fringe_report(const std::vector<FringeRow>& rows);

}  // namespace xtalk::quasi3d
