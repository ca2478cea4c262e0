#pragma once

#include <functional>
#include <map>
#include <string>
#include <vector>

namespace xtalk::quasi3d {

// A line of another layer crossing the run, as its extent along the run.
struct CrossingLine {
    std::string net;
    double start = 0.0;  // um along the objective
    double end = 0.0;
};

struct EffectiveWidth {
    std::string net;
    double width = 0.0;  // um over the run, after clipping
};

struct Filling {
    double eta = 0.0;  // clipped to [0, 1]
    std::vector<EffectiveWidth> lines;  // lines with a positive width, in order along the run
};

// Each side of each line is extended by delta_w at the gap to its neighbour
// on that side (no neighbour: an infinite gap). The extended line is clipped
// to [run_start, run_end], so a line flush with an end counts what lies over
// the run and a line just beyond an end counts its overlap. eta is the sum of
// clipped widths over the run length. Lines of one layer must not overlap.
// Touching lines, a line without positive width, a run without positive
// length and a negative or non-finite delta_w all throw.
Filling filling_factor(double run_start, double run_end, std::vector<CrossingLine> lines,
                       const std::function<double(double gap)>& delta_w);

// Layer indices bottom up, with kSubstrate and kOpenTop from blend.h for no
// layer. near_below and near_above are the nearest layers with lines over the
// run, each with its own eta. far_below is the nearest layer below near_below
// whose eta is at least 0.5, else the substrate; far_above likewise above
// near_above, else the open top. A layer that is absent from eta has no lines
// over the run and is never a plane.
// A layer whose eta is 0 counts as absent. An eta outside [0, 1], an eta for
// the objective's own layer and a layer index outside the stack throw.
struct Roles {
    int near_below = -1;
    int near_above = -2;
    double eta_below = 0.0;
    double eta_above = 0.0;
    int far_below = -1;
    int far_above = -2;
};

Roles assign_roles(int layer, int layer_count, const std::map<int, double>& eta);

}  // namespace xtalk::quasi3d
