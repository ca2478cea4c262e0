#pragma once

#include <string>
#include <vector>

#include "field/solver3d.h"
#include "quasi3d/crossing_table.h"
#include "quasi3d/section_cache.h"
#include "stack/stack.h"

namespace xtalk::quasi3d {

// periodic: crossing lines at a pitch, the objective infinitely long.
// isolated: one crossing line, the objective infinitely long.
// flush_end: the objective ends run_length from a mirror plane, with one
// crossing line whose far edge is flush with that end.
enum class CellKind { periodic, isolated, flush_end };

struct CrossingCell {
    CrossingGeometry geometry;
    CellKind kind = CellKind::periodic;
    double pitch = 0.0;       // periodic only
    double run_length = 0.0;  // flush_end only
    std::string name() const;  // such as met2_under_met3_p2.5, met2_under_met3_isolated, met2_under_met3_flush
};

// The layer pairs of the crossing table, met2 under met3, met2 over met1,
// met1 under met2, met3 over met2 and met3 over met1, each at both layers'
// minimum widths over the substrate and under the open top.
std::vector<CrossingGeometry> crossing_geometries(const stack::Stack& stack);

// The 3D section of a cell. The objective lies along x, mirrored at y = 0,
// and the crossing lines along y, mirrored at x = 0 (and at x = pitch / 2
// for a periodic row), so the domain holds a quarter of one crossing. Both
// layers carry their sidewall shells, and far planes that are layers are
// solid planes. Conductor 0 is the objective and conductor 1 the crossing
// line. far is the lateral reach of the domain past the cell in um.
field::Section3 cell_section(const stack::Stack& stack, const CrossingCell& cell, double far = 10.0);

// Figures of a solved cell, with the symmetry factors applied.
struct CellResult {
    double run_length = 0.0;  // um of objective that total and crossing cover (0 when isolated)
    double total = 0.0;       // aF, the objective's Maxwell diagonal over the run
    double crossing = 0.0;    // aF, the objective's coupling to the crossing lines over the run
    double per_crossing = 0.0;  // aF, C_x to one crossing line
    field::Figures3 figures;
};

// The figures of a cell from a solve with the objective driven first, the
// crossing line's charge in column 1. Fails when that row is missing, the
// diagonal is not positive or the charge is not negative.
CellResult cell_result(const CrossingCell& cell, const field::Solution3& solution);

// An isolated cell has no run, so its total is 0 and crossing equals
// per_crossing. far is the domain's reach, as in cell_section.
CellResult solve_cell(const stack::Stack& stack, const CrossingCell& cell, const field::Limits3& limits,
                      double far = 10.0);

// c_plane: 2D coupling per unit length (aF/um) of the objective to a solid
// plane of the crossing layer, with the geometry's far planes and the
// objective's shells.
double plane_coupling(const stack::Stack& stack, const CrossingGeometry& geometry, SectionCache& cache);

}  // namespace xtalk::quasi3d
