#include "bench/magic_capacitance.h"

#include <stdexcept>

namespace xtalk::bench {

namespace {

std::pair<std::string, std::string> ordered(const std::string& a, const std::string& b) {
    return a < b ? std::make_pair(a, b) : std::make_pair(b, a);
}

}  // namespace

MagicCaps magic_caps(const std::vector<views::MagicCap>& caps, const std::set<std::string>& supply_nets) {
    auto signal = [&](const std::string& node) { return node != "VSUBS" && !supply_nets.count(node); };
    MagicCaps result;
    for (const auto& cap : caps) {
        if (cap.node == cap.other) throw std::runtime_error("Magic capacitor from " + cap.node + " to itself");
        bool first = signal(cap.node), second = signal(cap.other);
        if (first && second)
            result.coupling[ordered(cap.node, cap.other)] += cap.value;
        else if (first)
            result.ground[cap.node] += cap.value;
        else if (second)
            result.ground[cap.other] += cap.value;
    }
    return result;
}

views::SpefDesign with_magic_capacitance(const views::SpefDesign& ours, const layout::Case& layout_case,
                                         const MagicCaps& magic) {
    // the net of every SPEF node
    std::map<std::string, std::string> net_of;
    for (const auto& net : ours.nets) {
        for (const auto& cap : net.caps) net_of[cap.node] = net.name;
        for (const auto& connection : net.connections) net_of[connection.node] = net.name;
    }
    auto supply = [&](const std::string& name) {
        const layout::Net* net = layout_case.find_net(name);
        return net && net->supply;
    };
    auto other_net = [&](const std::string& node) {
        auto found = net_of.find(node);
        if (found == net_of.end()) throw std::runtime_error("SPEF coupling to node " + node + " of no net");
        return found->second;
    };

    // our own ground and pair totals, each pair from one side
    std::map<std::string, double> ground;
    std::map<std::pair<std::string, std::string>, double> coupling;
    for (const auto& net : ours.nets) {
        if (supply(net.name)) continue;
        for (const auto& cap : net.caps) {
            if (cap.other.empty() || supply(other_net(cap.other)))
                ground[net.name] += cap.value;
            else if (net.name < other_net(cap.other))
                coupling[ordered(net.name, other_net(cap.other))] += cap.value;
        }
    }

    // scale factors, Magic in fF against ours in the SPEF's unit
    const double femtofarads = ours.cap_unit == "1 PF" ? 1e3 : ours.cap_unit == "1 FF" ? 1.0 : 0.0;
    if (femtofarads == 0.0) throw std::runtime_error("SPEF capacitance unit " + ours.cap_unit + " is not read here");
    std::map<std::string, double> ground_factor;
    for (const auto& [name, value] : ground) {
        auto found = magic.ground.find(name);
        if (found == magic.ground.end()) throw std::runtime_error("Magic's netlist has no ground cap for net " + name);
        if (!(value > 0.0)) throw std::runtime_error("our SPEF has no ground cap for net " + name);
        ground_factor[name] = found->second / (value * femtofarads);
    }
    std::map<std::pair<std::string, std::string>, double> coupling_factor;
    for (const auto& [pair, value] : magic.coupling) {
        auto found = coupling.find(pair);
        if (found == coupling.end() || !(found->second > 0.0)) {
            if (value > 0.0)
                throw std::runtime_error("Magic couples " + pair.first + " and " + pair.second +
                                         ", which our SPEF leaves uncoupled");
            continue;
        }
        coupling_factor[pair] = value / (found->second * femtofarads);
    }
    for (const auto& [pair, value] : coupling)
        if (!coupling_factor.count(pair)) coupling_factor[pair] = 0.0;

    views::SpefDesign scaled = ours;
    for (auto& net : scaled.nets) {
        if (supply(net.name)) {
            // a supply's side of a cap to a signal net is that net's ground
            for (auto& cap : net.caps)
                if (!cap.other.empty() && !supply(other_net(cap.other))) cap.value *= ground_factor.at(other_net(cap.other));
            continue;
        }
        for (auto& cap : net.caps) {
            if (cap.other.empty() || supply(other_net(cap.other)))
                cap.value *= ground_factor.at(net.name);
            else
                cap.value *= coupling_factor.at(ordered(net.name, other_net(cap.other)));
        }
    }
    return scaled;
}

}  // namespace xtalk::bench
