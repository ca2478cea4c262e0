#pragma once

#include <string>
#include <vector>

#include "bench/fastcap.h"
#include "field/solver3d.h"
#include "stack/stack.h"

namespace xtalk::bench {

// mutual and both totals of FastCap2 and our 3D solve must agree within this, percent
constexpr double kSecondSolverLimit = 2.0;

struct PairLine {
    std::string layer;
    double width = 0.0;  // um
    double bottom = 0.0;
    double thickness = 0.0;
    double top() const { return bottom + thickness; }
};

// Two lines of equal length crossing at their middles in vacuum over the
// substrate, the lower along x and the upper along y.
struct CrossingPair {
    std::string name;  // such as met2_over_met1
    PairLine lower;
    PairLine upper;
    double length = 10.0;  // um, both lines
};

// met2 over met1 and met3 over met2, each line at its layer's minimum width,
// bottom and thickness of the stack, 10 um long.
std::vector<CrossingPair> second_solver_pairs(const stack::Stack& stack);

// aF, with the substrate as ground
struct PairCapacitance {
    double lower_total = 0.0;  // Maxwell diagonals
    double upper_total = 0.0;
    double mutual = 0.0;       // minus the mean of both off-diagonal entries
};

// A quarter of the pair in one dielectric (eps_r 1), cut by the mirror planes
// x = 0 and y = 0 through both lines' middles, reaching far um past the line
// ends. Conductor 0 is the lower line and 1 the upper. Fails when the upper
// line does not sit above the lower one or a size is not positive.
field::Section3 pair_section(const CrossingPair& pair, double far);

// The mirror factor of 4 applied. Fails when a diagonal is not positive or
// the mutual is not.
PairCapacitance pair_capacitance(const field::Solution3& solution);

struct PairReachStep {
    double far = 0.0;
    PairCapacitance capacitance;
    field::Figures3 figures;
};

// The walls stand at the reaches tried in order, each double the last,
// until no figure moves by more than settle (a fraction) at the last step.
struct OurPairSolve {
    std::vector<PairReachStep> steps;
    const PairReachStep& last() const { return steps.back(); }
    double change_pct = 0.0;  // largest move of a figure at the last doubling
};

// The walls carry no flux, which pulls field from each line onto the other:
// at 5 um the mutual of met2 over met1 reads 4% high against 40 um.
constexpr double kPairFirstReach = 10.0;  // um past the line ends
constexpr int kMostReaches = 3;
constexpr double kPairReachSettle = 0.005;

OurPairSolve solve_pair(const CrossingPair& pair, const field::Limits3& limits);

// The corner cell and grading, which keep the widest reach under 1,000,000 unknowns.
field::Limits3 pair_limits();

// One panel level of FastCap2's refinement.
struct FastCapLevel {
    double scale = 0.0;  // panel sizes against the first level
    long panels = 0;     // lines and their images
    double seconds = 0.0;
    PairCapacitance capacitance;
    double change_pct = 0.0;  // largest move of a figure from the level before, 0 at the first
};

struct FastCapRun {
    std::string version;
    int order = 0;                  // multipole expansion order
    double order_change_pct = 0.0;  // largest move of a figure at one order higher, first level
    std::vector<FastCapLevel> levels;
    PairCapacitance capacitance;  // of the last level
    double change_pct = 0.0;
    double seconds = 0.0;
};

// The output of scripts/fastcap_crossing.py. Fails as FastCapOutput and
// read_refinement do, on a figure that is not a positive number, or on final
// figures that differ from the last level's.
FastCapRun parse_fastcap(const std::string& text);

// Runs the script on a pair; its stderr goes to log. Fails with the log's
// last lines when the script exits non-zero.
FastCapRun run_fastcap(const std::string& python, const std::string& script, const CrossingPair& pair,
                       const std::string& log);

struct PairComparison {
    CrossingPair pair;
    OurPairSolve ours;
    FastCapRun fastcap;
    double mutual_pct() const;
    double lower_total_pct() const;
    double upper_total_pct() const;
};

// Largest magnitudes over every pair, keeping the sign of the one picked.
struct WorstDifferences {
    double mutual_pct = 0.0;
    std::string mutual_pair;
    double total_pct = 0.0;
    std::string total_line;  // such as met1 of met2_over_met1
};

WorstDifferences worst_differences(const std::vector<PairComparison>& pairs);

std::string second_solver_report(const std::vector<PairComparison>& pairs, const field::Limits3& limits,
                                 const std::string& command, const std::string& commit, double wall_seconds);

}  // namespace xtalk::bench
