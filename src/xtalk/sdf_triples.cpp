#include "xtalk/sdf_triples.h"

#include <cmath>
#include <stdexcept>

#include "spice/deck.h"
#include "xtalk/delay_table.h"

namespace xtalk::crosstalk {

namespace {

const WorkerResult& find_result(const std::vector<WorkerResult>& results, spice::Edge edge, Direction direction) {
    const WorkerResult* found = nullptr;
    for (const auto& result : results)
        if (result.edge == edge && result.direction == direction) {
            if (found)
                throw std::runtime_error("two results for the " + spice::edge_name(edge) + " edge, " +
                                         direction_name(direction) + " direction");
            found = &result;
        }
    if (!found)
        throw std::runtime_error("no result for the " + spice::edge_name(edge) + " edge, " + direction_name(direction) +
                                 " direction");
    return *found;
}

}  // namespace

views::SdfTriple EdgeTriples::stage() const {
    return {iopath.min + interconnect.min, iopath.typ + interconnect.typ, iopath.max + interconnect.max};
}

EdgeTriples edge_triples(const WorkerResult& same, const WorkerResult& opposite, double slew) {
    if (same.direction != Direction::same || opposite.direction != Direction::opposite)
        throw std::runtime_error("SDF triples need a same-direction and an opposite-direction result, in that order");
    if (same.edge != opposite.edge) throw std::runtime_error("SDF triples mix the two victim edges");

    EdgeTriples triples;
    triples.same = worst_sample(table_of(same), slew, false);
    triples.opposite = worst_sample(table_of(opposite), slew, true);
    for (const Sample* sample : {&triples.same, &triples.opposite})
        if (!std::isfinite(sample->driver))
            throw std::runtime_error("the worst point at alignment " + std::to_string(1e12 * sample->alignment) +
                                     " ps has no driver delay");
    // typ is the same-direction deck's quiet run; the opposite deck's only places its own window
    triples.iopath = {triples.same.driver, same.quiet.driver(), triples.opposite.driver};
    triples.interconnect = {triples.same.delay - triples.same.driver, same.quiet.stage() - same.quiet.driver(),
                            triples.opposite.delay - triples.opposite.driver};
    return triples;
}

views::SdfNet sdf_net(const layout::Case& layout_case, const std::string& victim,
                      const std::vector<WorkerResult>& results, double slew) {
    const layout::Net* net = layout_case.find_net(victim);
    if (!net || net->supply) throw std::runtime_error(layout_case.name + ": no signal net " + victim);
    const spice::DriverCell& cell = spice::driver_cell(net->driver.cell);

    views::SdfNet entry;
    entry.net = victim;
    entry.driver_instance = layout::driver_instance(*net);
    entry.driver_cell = "sky130_fd_sc_hd__" + cell.cell;
    entry.launch_pin = cell.arc.related_pin;
    entry.launch_posedge = cell.arc.type == "rising_edge";
    if (!entry.launch_posedge && cell.arc.type != "combinational")
        throw std::runtime_error(cell.cell + ": launch arc of type " + cell.arc.type + " has no SDF form here");
    entry.output_pin = cell.output;
    entry.receiver_instance = layout::receiver_instance(*net);
    entry.receiver_pin = net->receiver.pin;

    EdgeTriples rise = edge_triples(find_result(results, spice::Edge::rise, Direction::same),
                                    find_result(results, spice::Edge::rise, Direction::opposite), slew);
    EdgeTriples fall = edge_triples(find_result(results, spice::Edge::fall, Direction::same),
                                    find_result(results, spice::Edge::fall, Direction::opposite), slew);
    entry.iopath = {rise.iopath, fall.iopath};
    entry.interconnect = {rise.interconnect, fall.interconnect};
    return entry;
}

std::map<std::string, project::PendingRow> left_out_nets(const std::vector<project::PendingRow>& rows) {
    std::map<std::string, project::PendingRow> nets;
    for (const auto& row : rows)
        for (const std::string prefix : {"miss:noise:", "miss:views:"})
            if (row.key.rfind(prefix, 0) == 0) {
                std::string net = row.key.substr(prefix.size());
                if (net.find('/') == std::string::npos || net.front() == '/' || net.back() == '/')
                    throw std::runtime_error("pending row " + row.key + " does not name a net as CASE/NET");
                if (nets.count(net)) throw std::runtime_error("pending rows " + nets.at(net).key + " and " + row.key +
                                                              " both leave out " + net);
                nets[net] = row;
            }
    return nets;
}

}  // namespace xtalk::crosstalk
