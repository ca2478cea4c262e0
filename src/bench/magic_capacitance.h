#pragma once

#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "layout/case.h"
#include "views/magic_netlist.h"
#include "views/spef.h"

namespace xtalk::bench {

// Magic's capacitance of a case per signal net, fF: ground (to the substrate
// or a supply net) and coupling to each other signal net, the pair ordered.
struct MagicCaps {
    std::map<std::string, double> ground;
    std::map<std::pair<std::string, std::string>, double> coupling;
};

MagicCaps magic_caps(const std::vector<views::MagicCap>& caps, const std::set<std::string>& supply_nets);

// Our SPEF of the case with each signal net's ground caps, and its caps to
// supply nets, scaled to Magic's ground, and the caps between each pair of
// signal nets scaled to Magic's coupling of the pair. The RC topology stays
// ours, so a prediction on it differs from ours by extraction alone. Throws
// when a net is missing from Magic's netlist or Magic couples a pair that
// our SPEF leaves uncoupled.
views::SpefDesign with_magic_capacitance(const views::SpefDesign& ours, const layout::Case& layout_case,
                                         const MagicCaps& magic);

}  // namespace xtalk::bench
