#pragma once

#include <string>
#include <vector>

#include "layout/case.h"

namespace xtalk::layout {

// minimum width and spacing in um, from the kit's technology LEF
struct LayerRule {
    std::string layer;
    double min_width = 0.0;
    double min_spacing = 0.0;
    bool horizontal = true;
};

// Family "parallel": per layer, spacing 1, 2 and 4 times the minimum, length
// 100 and 400 um, one or two aggressors, all at minimum width.
std::vector<Case> generate_parallel(const std::vector<LayerRule>& rules);

// Family "shielded": per layer and length 100 and 400 um, the victim between
// two VGND shields, with A1 and A2 outside them, all at minimum width and
// spacing. Its cell rotation carries on from the parallel family.
std::vector<Case> generate_shielded(const std::vector<LayerRule>& rules);

// Family "crossing": a victim V at minimum width crossed at right angles by
// lines of the layer below, the layer above or both, each line running 10 um
// past the victim on either side. Two-layer cases carry signal lines A1, A2
// and so on in order along the victim. Three-layer cases and the density cases
// draw their lines on VGND. Needs rules for met1, met2 and met3, and its cell
// rotation carries on from the shielded family.
std::vector<Case> generate_crossing(const std::vector<LayerRule>& rules);

// Family "parallel" again, with wider wires: per layer, every wire 2 and 3
// times the minimum width, spacing 1 and 2 times the minimum, length 100 and
// 400 um, one or two aggressors. Its cell rotation carries on from the
// crossing family, so the cases before it keep their cells, and it needs
// rules for met1, met2 and met3.
std::vector<Case> generate_wide_parallel(const std::vector<LayerRule>& rules);

// Every family in the order of all.list: parallel, shielded, crossing, then
// the wide parallel cases.
std::vector<Case> generate_all(const std::vector<LayerRule>& rules);

// Writes DIRECTORY/NAME.case per case and DIRECTORY/FAMILY.list per family.
void write_cases(const std::vector<Case>& cases, const std::string& directory);

}  // namespace xtalk::layout
