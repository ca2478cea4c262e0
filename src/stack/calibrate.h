#pragma once

#include <iosfwd>
#include <string>
#include <vector>

#include "field/cross_section.h"
#include "stack/stack.h"

namespace xtalk::stack {

// Each fitted level carries two permittivities, each set on one of Magic's
// own figures at one geometry:
//   eps_level    the band outside the shells, so that an isolated
//                minimum-width line reproduces Magic's
//                defaultareacap x width + 2 x defaultperimeter
//   eps_between  the sidewall shells, so that two minimum-width lines at
//                minimum spacing reproduce defaultsidewall / (spacing + offset)
// li1 carries one value, set on its sidewall figure alone, and met4 and met5
// are not fitted.
struct Calibration {
    std::string layer;
    bool fitted = false;
    double spacing = 0.0;
    double sidewall_target = 0.0;  // aF/um
    double sidewall_achieved = 0.0;
    double sidewall_at_vertical = 0.0;  // with both permittivities equal to the gap below
    double isolated_target = 0.0;       // aF/um, 0 for li1
    double isolated_achieved = 0.0;
    double isolated_at_vertical = 0.0;
    double eps_vertical = 0.0;
    double eps_level = 0.0;
    double eps_between = 0.0;
    int solves = 0;
};

field::CrossSection calibration_section(const Stack& stack, const std::string& layer);
field::CrossSection isolated_section(const Stack& stack, const std::string& layer);

// Settings the fitted values depend on, besides the kit files and the solver.
struct CalibrationSettings {
    double tolerance = 0.0;            // relative, each fit against its target
    double settled = 0.0;              // relative move below which the sweeps stop
    field::Limits limits;              // every calibration solve
    int max_sweeps = 0;
    std::size_t top_fitted_level = 0;  // index into Stack::layers
};

constexpr int kCalibrationSweeps = 12;

CalibrationSettings calibration_settings(int max_sweeps = kCalibrationSweeps);

// Sweeps the levels bottom up until no permittivity moves by more than the
// settled fraction, at most max_sweeps times. Throws when a fit does not
// converge or a fitted value lies outside 2.5 to 8. Each level solved is
// named on progress, when given.
std::vector<Calibration> calibrate_lateral(Stack& stack, int max_sweeps = kCalibrationSweeps,
                                           std::ostream* progress = nullptr);

// Throws when eps_level or eps_between of any layer lies outside 2.5 to 8.
void require_fitted_range(const Stack& stack);

std::string calibration_report(const std::vector<Calibration>& calibrations);

}  // namespace xtalk::stack
