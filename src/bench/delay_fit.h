#pragma once

#include <string>
#include <vector>

#include "views/sdf.h"
#include "xtalk/delay_table.h"
#include "xtalk/sweep.h"

namespace xtalk::bench {

// The judged error of one figure: 5% of the direct run or 2 ps, whichever is
// larger, is the bound, and the ratio of the error to it must not pass 1.
struct FitPoint {
    std::string net;    // CASE/NET
    std::string edge;   // rise or fall
    std::string what;   // table, sdf stage, sdf iopath
    std::string member; // same, opposite, or min, typ, max for the SDF
    double slew = 0.0;
    double alignment = 0.0;
    double predicted = 0.0;  // s
    double run = 0.0;        // s
    double error() const { return predicted - run; }
    double bound() const;
    double ratio() const;
};

constexpr double kFitShare = 0.05;
constexpr double kFitFloor = 2e-12;

// Two alignments that the table never saw at one of its slews: in each of the
// two sample intervals with the largest change in delay that no break
// divides, a third of the way from the interval's left sample. Throws when
// the slew has fewer than two such intervals.
std::vector<double> unseen_alignments(const crosstalk::DelayTable& table, double slew);

// Direct runs round the table's worst point at a slew: the worst alignment
// itself, and a third of the way to each neighbouring sample that no break
// divides from it.
std::vector<double> worst_probes(const crosstalk::DelayTable& table, double slew, bool greatest);

// A time that an SDF's header states once in a note "WHAT N ps", in s.
double stated_picoseconds(const views::SdfRead& sdf, const std::string& what);

// The aggressor slew that an SDF's header states in its note "aggressor slew N ps".
double stated_slew(const views::SdfRead& sdf);

// The point of greatest ratio, the first one winning a tie; throws for none.
const FitPoint& worst_point(const std::vector<FitPoint>& points);

struct DelayFitOptions {
    std::string list;
    std::string sweeps;   // folder written by xtalk sweep
    std::string work;     // run folders, tasks, results and the run cache of the direct runs
    std::string pending;
    std::string report;
    std::string sta_script;
    std::string liberty;
    std::string command;
    std::string commit;
    int workers = 2;
};

// `xtalk delay-fit`: prints the figures and returns the exit code.
int run_delay_fit(const DelayFitOptions& options);

}  // namespace xtalk::bench
