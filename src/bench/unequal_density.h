#pragma once

#include <set>
#include <string>

#include "quasi3d/window3d.h"

namespace xtalk::bench {

// The victim of the unequal-density crossing case against our 3D solve of its
// whole window, where the eta fault is judged, with Magic's figure beside it.
struct UnequalDensity {
    std::string case_name;
    std::string victim;
    double ours_total = 0.0;   // fF, blended
    double ours_ground = 0.0;
    double ours_coupling = 0.0;
    double magic_total = 0.0;
    quasi3d::WindowResult window;
    std::set<std::string> supplies;  // their coupling counts as ground, as in the blend
    double far = 0.0;          // um of window beyond the victim
    double corner_cell = 0.0;  // um
    double grading = 0.0;
    double peak_megabytes = 0.0;  // resident, whole bench process
};

// Signed error of the blended total against the 3D window, percent; throws
// when either total is not positive or not finite.
double window_error_pct(const UnequalDensity& result);

// Signed error of the blended total against Magic, percent, with the same checks.
double magic_error_pct(const UnequalDensity& result);

// The window's coupling to signal nets; the rest of its total is ground.
double window_signal_coupling(const UnequalDensity& result);

std::string unequal_density_report(const UnequalDensity& result, const std::string& command,
                                   const std::string& commit);

}  // namespace xtalk::bench
