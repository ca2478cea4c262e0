#pragma once

#include <map>
#include <string>
#include <vector>

#include "layout/case.h"
#include "project/pending.h"
#include "views/sdf.h"
#include "xtalk/sweep.h"

namespace xtalk::crosstalk {

// The triples of one victim edge at one aggressor slew, each member taken at
// the alignment that is worst for the whole stage: min from the same
// direction's least stage delay, typ from the quiet run, max from the opposite
// direction's greatest. Each member is split into driver and interconnect by
// the run it came from, so their sum is that run's stage delay.
struct EdgeTriples {
    views::SdfTriple iopath;
    views::SdfTriple interconnect;
    Sample same;      // worst samples the min and max came from
    Sample opposite;
    views::SdfTriple stage() const;
};

// Throws unless the two results are the same and the opposite direction of
// one victim edge and hold the slew. typ comes from the same direction's
// quiet run.
EdgeTriples edge_triples(const WorkerResult& same, const WorkerResult& opposite, double slew);

// The SDF entry of one net from the four results of its sweep.
views::SdfNet sdf_net(const layout::Case& layout_case, const std::string& victim,
                      const std::vector<WorkerResult>& results, double slew);

// Nets kept out of every written view, CASE/NET to its pending row: the keys
// miss:noise:CASE/NET and miss:views:CASE/NET.
std::map<std::string, project::PendingRow> left_out_nets(const std::vector<project::PendingRow>& rows);

}  // namespace xtalk::crosstalk
