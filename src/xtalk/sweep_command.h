#pragma once

#include <functional>
#include <string>
#include <vector>

#include "layout/case.h"
#include "layout/cell_pins.h"
#include "quasi3d/crossing_table.h"
#include "spice/deck.h"
#include "stack/stack.h"
#include "xtalk/sweep.h"

namespace xtalk::crosstalk {

// What the sweep and cost commands take from the tool: its tree and run
// cache, and the calibrated stack, the committed crossing table and the
// commit, each loaded when the command reaches it.
struct Tool {
    std::string tree;
    std::string cache;           // holds the ngspice run cache
    std::string crossing_table;  // committed delta_w table, in the tree
    std::function<std::string(const std::string&)> file;  // a file of the tree, which must exist
    std::function<stack::Stack()> stack;
    std::function<quasi3d::CrossingTable(const stack::Stack&, const std::string&)> crossings;
    std::function<std::string()> commit;
    std::function<layout::CellPins()> cell_pins;  // pins of the six cells in the kit's Liberty
    std::function<std::string()> cells;           // netlist of the six cells extracted from the kit's layout
};

// A crosstalk line of a case list: "crosstalk CASE VICTIM AGGRESSOR".
struct CrosstalkNet {
    std::string case_name;
    std::string victim;
    std::string aggressor;
};

std::vector<CrosstalkNet> crosstalk_nets(const std::string& path);

// the xtalk binary, which the workers run
std::string self_path();

// the deck of a net on our own extraction, the aggressor parked past the stop time
spice::DeckInputs net_deck_inputs(const Tool& tool, const stack::Stack& stack,
                                  const quasi3d::CrossingTable& crossings, const layout::Case& layout_case,
                                  const CrosstalkNet& entry, const SweepSettings& settings);

// Writes the deck of one victim edge and aggressor direction and returns its
// worker's task, glitch runs with the same direction.
WorkerTask net_task(const spice::DeckInputs& inputs, const layout::Case& layout_case, const std::string& deck_path,
                    const std::string& liberty, const std::string& cache, const SweepSettings& settings);

// `xtalk sweep` and `xtalk sweep-worker`. The sweep also writes, in
// OUT/views/CASE/, each case's SPEF, Verilog and SDF, the SDF holding every
// swept net of the case that the pending list does not leave out.
int run_sweep(const Tool& tool, const std::string& list, const std::string& out, int workers,
              const std::string& run_folder, const std::string& report, const std::string& pending,
              const std::string& command);
int run_sweep_worker(const std::string& task_path, const std::string& result_path);

}  // namespace xtalk::crosstalk
