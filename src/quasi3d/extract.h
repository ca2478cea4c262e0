#pragma once

#include <map>
#include <string>
#include <vector>

#include "layout/case.h"
#include "quasi3d/crossing_table.h"
#include "quasi3d/section_cache.h"
#include "quasi3d/virtual_ground.h"
#include "stack/stack.h"
#include "views/spef.h"
#include "views/spef_coupling.h"

namespace xtalk::quasi3d {

// Coupling to one line of another layer that crosses the run, taken from the
// charge on that layer's plane in the blend. along is the crossing's centre
// on the objective's axis and across the objective's centre on the crossing
// line's axis, both in um.
struct CrossingCoupling {
    std::string net;
    double along = 0.0;
    double across = 0.0;
    double value = 0.0;  // fF
};

// A straight stretch of one wire whose cross-section does not change.
// Capacitances are over the whole run, in fF.
struct Run {
    std::string net;
    std::string layer;
    bool horizontal = true;
    double start = 0.0;  // along the wire, um
    double end = 0.0;
    double charge = 0.0;  // Maxwell diagonal over the run, fF
    double ground = 0.0;
    std::map<std::string, double> coupling;
    std::vector<PrunedLine> pruned;  // coupling in fF over the run, now in ground
    std::vector<CrossingCoupling> crossings;
};

struct NetCapacitance {
    std::string net;
    double ground = 0.0;
    std::map<std::string, double> coupling;
    double coupling_sum() const;
    double total() const { return ground + coupling_sum(); }
};

// Runs hold each net's own view. A net's coupling to another is the mean of
// the two nets' views, and its ground takes the difference.
struct Extraction {
    std::vector<Run> runs;
    std::map<std::string, NetCapacitance> nets;  // signal nets only
};

// Lines pruned as virtual ground, per objective net and pruned net, with the
// coupling moved to ground summed over runs (fF), mirrored entries included.
struct PrunedPair {
    std::string objective;
    std::string net;
    double coupling = 0.0;
    double share = 0.0;  // of the objective's total
    bool mirrored = false;  // pruned from the other side only
};
std::vector<PrunedPair> pruned_pairs(const Extraction& extraction);

struct ExtractOptions {
    double window = 20.0;  // um either side of the objective line
    double virtual_ground = kVirtualGroundRatio;
    const CrossingTable* crossings = nullptr;  // needed once any wire is crossed
};

Extraction extract(const layout::Case& layout_case, const stack::Stack& stack, SectionCache& cache,
                   const ExtractOptions& options = {});

// Pi-sections of at most max_segment um per wire, with ground C halved to
// each end and coupling C between the facing nodes of the two nets, made
// reciprocal by views::make_reciprocal. shifts, when given, gets each net's
// ground before and the difference it took.
views::SpefDesign assemble_spef(const layout::Case& layout_case, const stack::Stack& stack,
                                const Extraction& extraction, double max_segment = 10.0,
                                std::vector<views::GroundShift>* shifts = nullptr);

}  // namespace xtalk::quasi3d
