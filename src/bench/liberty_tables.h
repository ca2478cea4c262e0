#pragma once

#include <string>
#include <vector>

namespace xtalk::stack {

// One lookup table of a timing group, in ns and pF whatever the library's
// units. values[i][j] belongs to transitions[i] and loads[j].
struct LibertyTable {
    std::string name;  // cell_rise, cell_fall, rise_transition, fall_transition
    std::string path;
    int line = 0;      // where the table opens
    std::vector<double> transitions;  // index_1, input transition
    std::vector<double> loads;        // index_2, output load
    std::vector<std::vector<double>> values;

    // Bilinear inside the indices, their end points included; a point
    // outside either index throws.
    double at(double transition, double load) const;
};

// The timing group of one arc: the output pin, its related pin and the
// timing_type (an absent timing_type reads as combinational).
struct ArcRequest {
    std::string cell;  // as the library names it, sky130_fd_sc_hd__dfrtp_4
    std::string pin;
    std::string related_pin;
    std::string timing_type;
};

struct ArcTables {
    ArcRequest arc;
    std::string path;
    int line = 0;  // of the timing group
    LibertyTable cell_rise;
    LibertyTable cell_fall;
    LibertyTable rise_transition;
    LibertyTable fall_transition;
};

// Reads the four tables of each arc in one pass over the file, in the order
// asked. Each table's template must put the input transition on index_1 and
// the output load on index_2. Throws naming the file and line for a missing
// or garbled cell, pin, timing group, table, index or value count, for an
// index that does not rise strictly, and for two timing groups that both fit
// an arc.
std::vector<ArcTables> read_arc_tables(const std::string& path, const std::vector<ArcRequest>& arcs);

ArcTables read_arc_tables(const std::string& path, const ArcRequest& arc);

}  // namespace xtalk::stack
