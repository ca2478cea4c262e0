#include "views/spef_coupling.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace xtalk::views {

namespace {

double femtofarads(const std::string& cap_unit) {
    std::istringstream words(cap_unit);
    double scale = 0.0;
    std::string name, extra;
    if (!(words >> scale >> name) || (words >> extra) || !(scale > 0.0) || (name != "PF" && name != "FF"))
        throw std::runtime_error("SPEF: *C_UNIT '" + cap_unit + "' is not a positive number and PF or FF");
    return name == "PF" ? scale * 1e3 : scale;
}

std::string figure(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

bool agree(double a, double b) {
    return std::fabs(a - b) <= kSpefTolerance * std::max(std::fabs(a), std::fabs(b));
}

// the net of a wire node (NET:k) or of a pin on a net's *CONN
class Owners {
public:
    Owners(const std::vector<const SpefNet*>& nets, const std::string& where) {
        for (const auto* net : nets)
            if (!names_.insert(net->name).second) throw std::runtime_error(where + ": net " + net->name + " is given twice");
        for (const auto* net : nets)
            for (const auto& connection : net->connections) {
                auto [place, inserted] = pins_.emplace(connection.node, net->name);
                if (!inserted && place->second != net->name)
                    throw std::runtime_error(where + ": pin " + connection.node + " is on nets " + place->second +
                                             " and " + net->name);
            }
    }

    std::string of(const std::string& node) const {
        auto colon = node.find(':');
        if (colon != std::string::npos && names_.count(node.substr(0, colon))) return node.substr(0, colon);
        auto pin = pins_.find(node);
        return pin == pins_.end() ? std::string() : pin->second;
    }

private:
    std::set<std::string> names_;
    std::map<std::string, std::string> pins_;
};

// node of the listing net first
using NodePair = std::pair<std::string, std::string>;

NodePair reversed(const NodePair& pair) { return {pair.second, pair.first}; }

struct Side {
    std::string net;
    std::string other_net;
    double value = 0.0;
};

struct Sides {
    std::map<NodePair, Side> listed;
    std::vector<std::vector<NodePair>> order;  // per net, its own pairs as first listed
};

Sides collect_sides(const std::vector<const SpefNet*>& nets, const Owners& owners, const std::string& where) {
    Sides sides;
    for (const auto* net : nets) {
        sides.order.emplace_back();
        for (const auto& cap : net->caps) {
            if (owners.of(cap.node) != net->name)
                throw std::runtime_error(where + ": cap node " + cap.node + " under net " + net->name +
                                         " is not a node of that net");
            if (cap.other.empty()) continue;
            std::string other_net = owners.of(cap.other);
            if (other_net.empty())
                throw std::runtime_error(where + ": coupling cap of net " + net->name + " goes to " + cap.other +
                                         ", a node of no net in the design");
            if (other_net == net->name)
                throw std::runtime_error(where + ": coupling cap of net " + net->name + " joins two of its own nodes (" +
                                         cap.node + ", " + cap.other + ")");
            NodePair pair{cap.node, cap.other};
            auto [place, inserted] = sides.listed.emplace(pair, Side{net->name, other_net, 0.0});
            place->second.value += cap.value;
            if (inserted) sides.order.back().push_back(pair);
        }
    }
    return sides;
}

}  // namespace

std::vector<GroundShift> make_reciprocal(SpefDesign& design) {
    std::vector<const SpefNet*> nets;
    std::map<std::string, std::size_t> index;
    for (const auto& net : design.nets) {
        index[net.name] = nets.size();
        nets.push_back(&net);
    }
    std::string where = "case " + design.design;
    Owners owners(nets, where);
    Sides sides = collect_sides(nets, owners, where);
    double scale_ff = femtofarads(design.cap_unit);

    // pairs that only the other net listed go after each net's own
    std::vector<std::vector<NodePair>> pairs = sides.order;
    for (const auto& [pair, side] : sides.listed)
        if (!sides.listed.count(reversed(pair))) pairs[index.at(side.other_net)].push_back(reversed(pair));
    auto side_value = [&](const NodePair& pair) {
        auto found = sides.listed.find(pair);
        return found == sides.listed.end() ? 0.0 : found->second.value;
    };

    // every net's difference first, so a failing case changes nothing
    std::vector<GroundShift> shifts;
    for (std::size_t n = 0; n < nets.size(); ++n) {
        GroundShift shift{nets[n]->name, 0.0, 0.0};
        for (const auto& cap : nets[n]->caps)
            if (cap.other.empty()) shift.ground += cap.value;
        for (const auto& pair : pairs[n]) {
            double own = side_value(pair);
            shift.difference += 0.5 * (own + side_value(reversed(pair))) - own;
        }
        if (shift.ground - shift.difference < 0.0)
            throw std::runtime_error(where + ": net " + shift.net + ": ground " + figure(shift.ground * scale_ff) +
                                     " fF cannot take a coupling difference of " +
                                     figure(shift.difference * scale_ff) + " fF without turning negative");
        if (!(shift.ground > 0.0) && shift.difference != 0.0)
            throw std::runtime_error(where + ": net " + shift.net + " has no ground cap to take a coupling difference of " +
                                     figure(shift.difference * scale_ff) + " fF");
        shifts.push_back(shift);
    }

    for (std::size_t n = 0; n < nets.size(); ++n) {
        SpefNet& net = design.nets[n];
        const GroundShift& shift = shifts[n];
        double scale = shift.ground > 0.0 ? (shift.ground - shift.difference) / shift.ground : 1.0;
        std::vector<SpefCap> caps;
        for (const auto& cap : net.caps)
            if (cap.other.empty()) caps.push_back({cap.node, "", cap.value * scale});
        for (const auto& pair : pairs[n])
            caps.push_back({pair.first, pair.second, 0.5 * (side_value(pair) + side_value(reversed(pair)))});
        net.caps = caps;
    }
    return shifts;
}

SpefCheck check_spef(const SpefFile& file, const std::string& where) {
    if (file.cap_unit.empty()) throw std::runtime_error(where + ": no *C_UNIT");
    if (file.nets.empty()) throw std::runtime_error(where + ": no *D_NET");
    std::vector<const SpefNet*> nets;
    for (const auto& read : file.nets) nets.push_back(&read.net);
    Owners owners(nets, where);
    Sides sides = collect_sides(nets, owners, where);

    SpefCheck check;
    check.cap_unit = file.cap_unit;
    femtofarads(check.cap_unit);  // an unknown unit fails here, not in describe
    check.nets = static_cast<int>(file.nets.size());

    // each node pair once, from the side listed first
    std::set<NodePair> seen;
    for (const auto& order : sides.order)
        for (const auto& pair : order) {
            if (seen.count(reversed(pair))) continue;
            seen.insert(pair);
            ++check.coupling_pairs;
            const Side& side = sides.listed.at(pair);
            CouplingIssue issue{side.net, pair.first, side.other_net, pair.second, side.value, std::nullopt};
            auto other = sides.listed.find(reversed(pair));
            if (other == sides.listed.end()) {
                check.one_sided.push_back(issue);
            } else if (!agree(side.value, other->second.value)) {
                issue.other_value = other->second.value;
                check.unequal.push_back(issue);
            }
        }

    for (const auto& read : file.nets) {
        double sum = 0.0;
        for (const auto& cap : read.net.caps) sum += cap.value;
        if (!agree(read.written_total, sum)) check.totals.push_back({read.net.name, read.written_total, sum});
    }
    return check;
}

SpefCheck check_spef(const std::string& path) { return check_spef(read_spef(path), path); }

std::vector<std::string> describe(const SpefCheck& check) {
    double scale = femtofarads(check.cap_unit);
    std::vector<std::string> lines;
    for (const auto& issue : check.one_sided)
        lines.push_back("one-sided: " + issue.node + " to " + issue.other + ", " + figure(issue.value * scale) +
                        " fF under " + issue.net + ", none under " + issue.other_net);
    for (const auto& issue : check.unequal)
        lines.push_back("unequal: " + issue.node + " to " + issue.other + ", " + figure(issue.value * scale) +
                        " fF under " + issue.net + ", " + figure(*issue.other_value * scale) + " fF under " +
                        issue.other_net + " (" +
                        figure(100.0 * (issue.value - *issue.other_value) / *issue.other_value) + "%)");
    for (const auto& total : check.totals)
        lines.push_back("total: net " + total.net + " *D_NET " + figure(total.written * scale) + " fF, caps sum to " +
                        figure(total.cap_sum * scale) + " fF");
    return lines;
}

}  // namespace xtalk::views
