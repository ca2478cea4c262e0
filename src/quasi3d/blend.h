#pragma once

#include <map>
#include <string>

namespace xtalk::quasi3d {

// One row of an intermediate matrix [F]', keyed by conductor name, in aF/um.
using Row = std::map<std::string, double>;

// Weights of the four terms of equation 6 of the quasi-3D paper, named by the
// planes of each intermediate solve.
struct BlendWeights {
    double far_below_far_above = 0.0;    // (i-2, i+2)
    double near_below_near_above = 0.0;  // (i-1, i+1)
    double near_below_far_above = 0.0;   // (i-1, i+2)
    double far_below_near_above = 0.0;   // (i-2, i+1)
};

BlendWeights blend_weights(double eta_below, double eta_above);

struct IntermediateRows {
    Row far_below_far_above;
    Row near_below_near_above;
    Row near_below_far_above;
    Row far_below_near_above;
};

// Blended row times the run length; a term whose weight is zero may be left empty.
Row blend(const BlendWeights& weights, const IntermediateRows& rows, double length);

// delta_w of equations 4 and 5 as printed: (Cf + sum Cf'(s_k)) w / (n (Cp + Cf1' + Cf2'))
double printed_delta_w(double fringe, double shielded_fringe_sum, double width, int count,
                       double plate, double objective_fringe_sum);

// kSubstrate and kOpenTop stand for the substrate and the open top where a
// role has no layer.
constexpr int kSubstrate = -1;
constexpr int kOpenTop = -2;

}  // namespace xtalk::quasi3d
