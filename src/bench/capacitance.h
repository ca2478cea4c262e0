#pragma once

#include <optional>
#include <string>
#include <vector>

#include "layout/case.h"
#include "stack/stack.h"

namespace xtalk::bench {

struct NetComparison {
    std::string case_name;
    std::string family;
    std::string layer;
    std::string net;
    bool calibration = false;
    double ours_total = 0.0;  // fF
    double ours_ground = 0.0;
    double ours_coupling = 0.0;
    double magic_total = 0.0;
    double magic_ground = 0.0;
    double magic_coupling = 0.0;
    double width_multiple = 0.0;  // the net's wire width over its layer's minimum width
};

// Signed error of ours against Magic in percent; throws when Magic's figure is not positive.
double error_pct(double ours, double magic);

// Median of the values; throws on an empty list.
double median(std::vector<double> values);

// A calibration case holds exactly two wires of one layer at minimum width
// and minimum spacing: the pair each level's lateral permittivity is set on.
bool is_calibration_case(const layout::Case& layout_case, const stack::Stack& stack);

// Width of every wire of the net over its layer's minimum width. Throws when
// the net has no wire, a wire on a layer the stack lacks, or wires whose
// multiples differ at two decimals.
double width_multiple(const layout::Case& layout_case, const std::string& net, const stack::Stack& stack);

// The multiple at two decimals, trailing zeros dropped: "1x", "1.5x", "2.07x".
std::string width_label(double multiple);

// Markdown table of the median absolute errors per width multiple, narrowest
// first. Throws on a row whose multiple is not positive.
std::string width_table(const std::vector<NetComparison>& rows);

struct CapacitanceSummary {
    int cases = 0;
    int nets = 0;
    int predicted_nets = 0;
    double total_median = 0.0;      // absolute error, percent
    double predicted_median = 0.0;
    double calibration_median = 0.0;
    double ground_median = 0.0;
    double coupling_median = 0.0;
    double worst_total = 0.0;
    int coupling_without_magic = 0;         // nets where Magic has no coupling and we have some
    double largest_coupling_without_magic = 0.0;  // that coupling as a share of our total, percent
};

CapacitanceSummary summarise(const std::vector<NetComparison>& rows);

// Row capacitance_unequal_density holds this victim alone, because the eta fault is judged there
inline const std::string kUnequalDensityCase = "crs_met2_unequal";
inline const std::string kUnequalDensityVictim = "V";

// Absolute error of the victim's total against Magic, in percent, when cases
// (the names of the compared cases) holds kUnequalDensityCase, else no value.
// Throws when that case was compared without exactly one victim row.
std::optional<double> unequal_density_error(const std::vector<std::string>& cases,
                                            const std::vector<NetComparison>& rows);

// The rows of largest absolute total error first; ties keep input order.
std::vector<NetComparison> worst(const std::vector<NetComparison>& rows, std::size_t count);

// families is the table printed by scripts/histograms.py; an empty one throws.
std::string capacitance_report(const std::vector<NetComparison>& rows, const CapacitanceSummary& summary,
                               const std::string& families, const std::string& command, const std::string& commit,
                               const std::string& calibration, int opensta_lines, double seconds);

// A pair of lines pruned as virtual ground in one case, with the coupling
// moved to the objective's ground in fF and as a share of its total.
struct PrunedRecord {
    std::string case_name;
    std::string family;
    std::string objective;
    std::string net;
    double coupling = 0.0;
    double share = 0.0;
    bool mirrored = false;
};

// Markdown section with the count of pruned pairs per family, including
// families with none, and the largest coupling moved.
std::string virtual_ground_report(const std::vector<PrunedRecord>& records, const std::vector<NetComparison>& rows);

void write_comparison_csv(const std::vector<NetComparison>& rows, const std::string& path);

// Written by scripts/histograms.py into its output folder
inline const std::vector<std::string> kHistogramFiles = {"histogram-ground.png", "histogram-coupling.png"};

// $XTALK_PYTHON, else Debian's interpreter, because the first python3 on PATH can lack matplotlib.
std::string histogram_python();

std::string shell_quote(const std::string& text);

// Runs the histogram script on the bench's CSV and returns the family table it prints. Throws when the
// interpreter or script is missing, the script fails, or a figure or the table is not written.
std::string draw_histograms(const std::string& python, const std::string& script, const std::string& csv,
                            const std::string& folder, const std::string& run);

}  // namespace xtalk::bench
