#pragma once

#include <optional>
#include <string>
#include <vector>

#include "views/spef.h"

namespace xtalk::views {

// Each net's view gives its own side of a coupling cap, and the two sides
// need not agree (a crossing just past a wire's end is seen from one side
// only). make_reciprocal writes each node pair once, the same in both nets,
// as the mean of the two sides, with a side that saw none counted as 0. Each
// net's ground caps take its difference in proportion to their values, so no
// total moves. A ground that would turn negative throws with the case, net,
// ground and difference.
struct GroundShift {
    std::string net;
    double ground = 0.0;      // before, in C_UNIT
    double difference = 0.0;  // coupling after less coupling before, taken from the ground
};
std::vector<GroundShift> make_reciprocal(SpefDesign& design);

// Two sides of a coupling cap, and a *D_NET total against its caps, agree
// when they differ by at most this share of the larger. Our writer prints 12
// significant digits, so equal values read back equal.
constexpr double kSpefTolerance = 1e-9;

struct CouplingIssue {
    std::string net;
    std::string node;
    std::string other_net;
    std::string other;
    double value = 0.0;                 // under net
    std::optional<double> other_value;  // under other_net, none when one-sided
};

struct TotalIssue {
    std::string net;
    double written = 0.0;
    double cap_sum = 0.0;
};

struct SpefCheck {
    std::string cap_unit;
    int nets = 0;
    int coupling_pairs = 0;  // node pairs, each counted once
    std::vector<CouplingIssue> one_sided;
    std::vector<CouplingIssue> unequal;
    std::vector<TotalIssue> totals;
    int unreciprocal() const { return static_cast<int>(one_sided.size() + unequal.size()); }
    bool passed() const { return unreciprocal() == 0 && totals.empty(); }
};

// Throws on a file with no *C_UNIT or no net, a net given twice, a cap node
// of no net or of another net, and on any line the reader cannot parse.
SpefCheck check_spef(const SpefFile& file, const std::string& where);
SpefCheck check_spef(const std::string& path);

// one line per issue, values in fF
std::vector<std::string> describe(const SpefCheck& check);

}  // namespace xtalk::views
