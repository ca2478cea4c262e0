#pragma once

#include <map>
#include <string>
#include <vector>

#include "quasi3d/blend.h"

namespace xtalk::quasi3d {

constexpr double kVirtualGroundRatio = 0.01;

struct PrunedLine {
    std::string net;
    double zeta = 0.0;
    double coupling = 0.0;  // aF/um moved to the objective's ground
    bool mirrored = false;  // pruned from the other net's side only
};

// The objective's row after equation 1 of the quasi-3D paper. Total charge
// is kept: each pruned line's coupling is added to ground.
struct VirtualGround {
    double ground = 0.0;                  // aF/um, substrate, supplies and pruned lines
    std::map<std::string, double> coupling;  // aF/um, positive, kept lines only
    std::vector<PrunedLine> pruned;
};

// row holds the objective's diagonal entry under its own name and the
// Maxwell entries of every other conductor. Lines named in supplies are
// ground already and never take part. zeta_j = abs(C_oj) / C_oo, and a line
// with zeta below ratio is pruned. Throws on a missing or non-positive
// diagonal, an entry that is not finite, or a positive off-diagonal entry.
VirtualGround apply_virtual_ground(const Row& row, const std::string& objective,
                                   const std::vector<std::string>& supplies,
                                   double ratio = kVirtualGroundRatio);

}  // namespace xtalk::quasi3d
