#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

#include "layout/case.h"

namespace xtalk::views {

// one capacitor of Magic's ext2spice netlist
struct MagicCap {
    std::string node;
    std::string other;
    double value = 0.0;  // fF
};

struct MagicNetTotal {
    double total = 0.0;     // every capacitor touching the net, fF
    double ground = 0.0;    // to VSUBS or a supply net
    double coupling = 0.0;  // to other signal nets
};

// Writes WORK_DIR/CASE.mag, runs Magic there with XTALK_CASE set and returns
// the path of WORK_DIR/CASE.spice. Throws with the tail of magic.log when
// Magic fails or writes no netlist, and throws when a drawn net has no
// capacitor or a node is no net of the case. A supply net of several rects is
// labelled NET, NET_2, NET_3 and so on, and when there are such pieces Magic's
// netlist is kept as CASE.pieces.spice and CASE.spice holds it with the pieces
// renamed NET and the capacitors between them dropped.
std::string run_magic(const layout::Case& layout_case, const std::string& work_dir,
                      const std::string& script_path);

// Runs Magic on an existing layout CELL.mag with XTALK_CASE=CELL in the
// layout's own folder and returns the path of CELL.spice beside it. Throws as
// run_magic does when Magic fails or writes no netlist. The netlist is
// returned as Magic wrote it.
std::string run_magic_layout(const std::string& mag_path, const std::string& script_path);

// release number printed by magic --version, such as 8.3.629
std::string magic_version(const std::string& work_dir);

// Capacitors of a wire-only ext2spice netlist. A field starting with $ begins
// a comment. Any other element throws.
std::vector<MagicCap> read_ext2spice(const std::string& path);

// per signal net, which is any node other than VSUBS and the supply nets
std::map<std::string, MagicNetTotal> magic_net_totals(const std::vector<MagicCap>& caps,
                                                      const std::set<std::string>& supply_nets);

}  // namespace xtalk::views
