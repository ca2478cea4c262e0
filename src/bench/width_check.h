#pragma once

#include <string>
#include <vector>

#include "bench/fastcap.h"
#include "field/cross_section.h"
#include "stack/stack.h"

namespace xtalk::bench {

// our 2D and FastCap2's capacitance per um must agree within this, percent
constexpr double kWidthLimit = 2.0;

inline const std::string kWidthLayer = "met1";
inline const std::vector<int> kWidthMultiples = {1, 2, 3, 5};  // of the minimum width

// FastCap2 runs at once; the capacitance bench has no --jobs of its own
constexpr int kWidthJobs = 2;

// lengths of FastCap2's line in um: the two longest give the capacitance per
// um, the two shortest show what the ends leave
inline const std::vector<double> kWidthLengths = {10.0, 20.0, 40.0};

// percent by which the two shortest may read above the two longest
constexpr double kWidthEndSettle = 0.5;

// FastCap2's iteration tolerance; the difference of two totals magnifies its error
constexpr double kWidthTolerance = 1e-4;

struct WidthLine {
    int multiple = 0;
    double width = 0.0;  // um
    double bottom = 0.0;
    double thickness = 0.0;
};

// met1 at each multiple of its minimum width, bottom and thickness of the stack
std::vector<WidthLine> width_lines(const stack::Stack& stack);

// The line alone in one dielectric (eps_r 1) over the substrate. Fails when a
// size is not positive.
field::CrossSection width_section(const WidthLine& line);

// The calibration's 0.2% between charge and energy, because the gains with
// width are differences of figures near 20 aF/um.
field::Limits width_limits();

struct OurWidthSolve {
    double per_length = 0.0;       // aF/um, walls where every extraction has them
    double far_per_length = 0.0;   // side walls and top twice as far
    field::CheckFigures checks;
    double seconds = 0.0;
    double walls_change_pct() const;
};

OurWidthSolve solve_width(const WidthLine& line);

struct LineLength {
    double length = 0.0;  // um
    double total = 0.0;   // aF
};

// aF/um from two lengths in either order, so that the two ends cancel. Fails
// on equal lengths or a value that is not finite.
double per_unit_length(const LineLength& first, const LineLength& second);

struct LineLevel {
    FastCapStep step;
    std::vector<LineLength> totals;  // one per length, shortest first
    std::vector<long> panels;
    std::vector<int> depths;         // FastCap2's cube division
    double per_length = 0.0;         // aF/um, the two longest lengths
    double short_per_length = 0.0;   // the two shortest
};

struct LineFastCapRun {
    FastCapRefinement refinement;
    std::vector<LineLevel> levels;
    double per_length = 0.0;
    double short_per_length = 0.0;
    double end_change_pct = 0.0;  // the two shortest against the two longest
};

// The output of scripts/fastcap_line.py. Fails as FastCapOutput and
// read_refinement do, when a level lacks a length's total or its per-um
// figures differ from those of its totals by more than the printed digits
// allow, or when the final figures are not the last level's.
LineFastCapRun parse_line_fastcap(const std::string& text);

LineFastCapRun run_line_fastcap(const std::string& python, const std::string& script, const WidthLine& line,
                                const std::string& log);

// eps0 times the added width over the height of the line's bottom above the
// substrate, aF/um
double plate_gain(double added_width, double height);

struct WidthComparison {
    WidthLine line;
    OurWidthSolve ours;
    LineFastCapRun fastcap;
    double difference_pct() const;  // ours against FastCap2
};

// the largest magnitude, its sign kept
struct WorstWidth {
    double difference_pct = 0.0;
    int multiple = 0;
};

WorstWidth worst_width_difference(const std::vector<WidthComparison>& widths);

// from the minimum width to a wider one, aF/um
struct WidthGain {
    int multiple = 0;
    double fastcap = 0.0;
    double ours = 0.0;
    double plate = 0.0;
};

// from one to three and to five times the minimum width
std::vector<WidthGain> width_gains(const std::vector<WidthComparison>& widths);

struct WidthCheck {
    std::vector<WidthComparison> widths;
    WorstWidth worst;
    double seconds = 0.0;
    std::string section;  // markdown, for the capacitance report
};

std::string width_section(const std::vector<WidthComparison>& widths, double seconds);

// Solves every width with our 2D solver and FastCap2 (kWidthJobs at once,
// FastCap2's logs in work). Fails when FastCap2 cannot run or any solve fails.
WidthCheck run_width_check(const stack::Stack& stack, const std::string& python, const std::string& script,
                           const std::string& work);

}  // namespace xtalk::bench
