#pragma once

#include <map>
#include <string>
#include <vector>

namespace xtalk::bench {

// The "name = number" lines of the FastCap2 scripts (scripts/fastcap_*.py).
// Fails on any other line, a name repeated or a value that is not a finite
// number. Each read fails when the name is missing.
class FastCapOutput {
public:
    explicit FastCapOutput(const std::string& text);
    double take(const std::string& name) const;
    double positive(const std::string& name) const;
    // a whole number of at least least
    long whole(const std::string& name, long least) const;

private:
    std::map<std::string, double> values_;
};

// One panel level of a script's refinement; the script's own figures are read
// by the caller under the level's prefix, such as level2_.
struct FastCapStep {
    double scale = 0.0;  // panel sizes against the first level
    long panels = 0;     // lines and their images
    double seconds = 0.0;
    double change_pct = 0.0;  // largest move of a figure from the level before, 0 at the first
};

struct FastCapRefinement {
    std::string version;
    int order = 0;                  // multipole expansion order
    double order_change_pct = 0.0;  // largest move of a figure at one order higher, first level
    std::vector<FastCapStep> levels;
    double change_pct = 0.0;  // of the last level
    double seconds = 0.0;
};

std::string level_prefix(std::size_t level);  // level1_ for the first

// The version, order and levels that every script prints.
FastCapRefinement read_refinement(const FastCapOutput& output);

// Fails, with the interpreter's own message, when python cannot be run or
// cannot load fastcap2 at the pinned version.
void probe_fastcap(const std::string& python, const std::string& script);

// Runs the script with its arguments and returns its stdout; stderr goes to
// log. Fails, naming what was solved, with the log's last lines when the
// script exits non-zero.
std::string run_fastcap_script(const std::string& python, const std::string& script,
                               const std::vector<std::string>& arguments, const std::string& log,
                               const std::string& what);

// percent, ours against the reference
double difference_pct(double ours, double reference);

// a difference passes when its magnitude is at most the limit
bool within_limit(double difference, double limit);

}  // namespace xtalk::bench
