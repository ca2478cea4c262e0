#include "spice/deck.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <deque>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "stack/text.h"
#include "spice/kit_netlist.h"

namespace xtalk::spice {

namespace {

namespace fs = std::filesystem;

// reset and data ramps, 0-100%
constexpr double kEventRamp = 0.05e-9;
constexpr double kResetLow = 0.1e-9;
// gap between a clock edge and a reset or data ramp
constexpr double kHold = 0.25e-9;

const std::map<std::string, std::set<std::string>> kOutputs = {
    {"dfrtp_4", {"Q"}},    {"dlxtp_1", {"Q"}},     {"sdfxbp_1", {"Q", "Q_N"}},
    {"edfxtp_1", {"Q"}},   {"dlclkp_1", {"GCLK"}}, {"sdlclkp_4", {"GCLK"}}};

const std::map<std::string, DriverCell> kDrivers = {
    {"dfrtp_4",
     {"dfrtp_4", DriverKind::flop, "Q", "CLK", "D", "RESET_B", {}, {}, {"CLK", "rising_edge", "non_unate"}}},
    {"sdfxbp_1",
     {"sdfxbp_1", DriverKind::flop, "Q", "CLK", "D", "", {{"SCD", false}, {"SCE", false}}, {"Q_N"},
      {"CLK", "rising_edge", "non_unate"}}},
    {"edfxtp_1",
     {"edfxtp_1", DriverKind::flop, "Q", "CLK", "D", "", {{"DE", true}}, {}, {"CLK", "rising_edge", "non_unate"}}},
    {"dlxtp_1",
     {"dlxtp_1", DriverKind::latch, "Q", "GATE", "D", "", {}, {}, {"GATE", "rising_edge", "non_unate"}}},
    {"dlclkp_1",
     {"dlclkp_1", DriverKind::clock_gate, "GCLK", "CLK", "GATE", "", {}, {},
      {"CLK", "combinational", "positive_unate"}}},
    {"sdlclkp_4",
     {"sdlclkp_4", DriverKind::clock_gate, "GCLK", "CLK", "GATE", "", {{"SCE", false}}, {},
      {"CLK", "combinational", "positive_unate"}}},
};

// Levels of a receiver's other inputs (true for VPWR). A data pin is received
// with the clock or gate held closed, so it reaches transistor gates only and
// the output keeps its state. A clock or gate pin is received with data low,
// which the receiver captures on the victim's edges before the launch, or
// with the flop held in reset. edfxtp_1 DE has no entry because with CLK held
// its stored state is left to the operating point, which ngspice finds
// between the rails.
const std::map<std::pair<std::string, std::string>, std::map<std::string, bool>> kReceiverTies = {
    {{"dfrtp_4", "D"}, {{"CLK", true}, {"RESET_B", false}}},
    {{"dfrtp_4", "CLK"}, {{"D", false}, {"RESET_B", false}}},
    {{"dfrtp_4", "RESET_B"}, {{"CLK", false}, {"D", false}}},
    {{"dlxtp_1", "D"}, {{"GATE", false}}},
    {{"dlxtp_1", "GATE"}, {{"D", false}}},
    {{"sdfxbp_1", "D"}, {{"CLK", true}, {"SCD", false}, {"SCE", false}}},
    {{"sdfxbp_1", "CLK"}, {{"D", false}, {"SCD", false}, {"SCE", false}}},
    {{"sdfxbp_1", "SCD"}, {{"CLK", true}, {"D", false}, {"SCE", true}}},
    {{"sdfxbp_1", "SCE"}, {{"CLK", true}, {"D", false}, {"SCD", false}}},
    {{"edfxtp_1", "D"}, {{"CLK", true}, {"DE", true}}},
    {{"edfxtp_1", "CLK"}, {{"D", false}, {"DE", true}}},
    {{"dlclkp_1", "GATE"}, {{"CLK", true}}},
    {{"dlclkp_1", "CLK"}, {{"GATE", false}}},
    {{"sdlclkp_4", "GATE"}, {{"CLK", true}, {"SCE", false}}},
    {{"sdlclkp_4", "CLK"}, {{"GATE", false}, {"SCE", false}}},
    {{"sdlclkp_4", "SCE"}, {{"CLK", true}, {"GATE", false}}},
};

const char* kRail = "vpwr";
const char* kGround = "0";

using stack::text::lower;
std::string number(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.15g", value);
    return text;
}

[[noreturn]] void fail(const std::string& message) { throw std::runtime_error("driver deck: " + message); }

void require_positive(double value, const std::string& what) {
    if (!std::isfinite(value) || !(value > 0.0)) fail(what + " is " + number(value) + ", not a positive time");
}

// 0-100% time of a ramp whose thresholds (percent) span the given slew
double full_ramp(double slew, double lower_percent, double upper_percent) {
    const double fraction = (upper_percent - lower_percent) / 100.0;
    if (!(fraction > 0.0) || fraction > 1.0)
        fail("Liberty slew thresholds " + number(lower_percent) + "% and " + number(upper_percent) +
             "% do not make a ramp");
    return slew / fraction;
}

std::string points(const std::vector<std::pair<double, double>>& list) {
    std::string text;
    for (const auto& [time, value] : list) {
        if (!text.empty()) text += ' ';
        text += number(time) + ' ' + number(value);
    }
    return text;
}

// C_UNIT and R_UNIT of the SPEF header
double unit_scale(const std::string& unit, const std::map<std::string, double>& names, const std::string& key) {
    std::istringstream words(unit);
    std::string count, name, extra;
    words >> count >> name;
    char* end = nullptr;
    const double value = std::strtod(count.c_str(), &end);
    if (count.empty() || *end != '\0' || !(value > 0.0) || !names.count(name) || (words >> extra))
        fail("SPEF " + key + " '" + unit + "' is not a positive number and a known unit");
    return value * names.at(name);
}

std::string fill(const std::string& text, const std::map<std::string, std::string>& values, const std::string& path) {
    std::string result;
    std::set<std::string> used;
    std::size_t at = 0;
    while (at < text.size()) {
        const std::size_t open = text.find('{', at);
        if (open == std::string::npos) {
            result.append(text, at, std::string::npos);
            break;
        }
        const std::size_t close = text.find('}', open);
        if (close == std::string::npos) fail(path + ": '{' without '}'");
        const std::string name = text.substr(open + 1, close - open - 1);
        auto value = values.find(name);
        if (value == values.end()) fail(path + ": placeholder {" + name + "} has no value");
        used.insert(name);
        result.append(text, at, open - at);
        result += value->second;
        at = close + 1;
    }
    for (const auto& [name, value] : values)
        if (!used.count(name)) fail(path + ": the template has no placeholder {" + name + "}");
    return result;
}

std::string read_template(const std::string& path) {
    std::ifstream input(path, std::ios::binary);
    if (!input) fail(path + ": cannot open the deck template");
    std::stringstream buffer;
    buffer << input.rdbuf();
    if (input.bad()) fail(path + ": read failed");
    return buffer.str();
}

// x line of a kit cell, every port named in connections or a supply
std::string instance_line(const std::string& instance, const KitCell& cell,
                          const std::map<std::string, std::string>& connections) {
    std::set<std::string> ports(cell.ports.begin(), cell.ports.end());
    for (const auto& [port, node] : connections)
        if (!ports.count(port)) fail(cell.name + " has no port " + port + " for " + instance);

    std::string line = "x" + instance;
    for (const auto& port : cell.ports) {
        auto node = connections.find(port);
        if (node != connections.end())
            line += " " + node->second;
        else if (port == "VGND" || port == "VNB")
            line += std::string(" ") + kGround;
        else if (port == "VPWR" || port == "VPB")
            line += std::string(" ") + kRail;
        else
            fail("port " + port + " of " + cell.name + " in " + instance + " is not connected");
    }
    return line + " " + cell.name;
}

std::map<std::string, std::string> receiver_connections(const layout::Pin& pin, const std::string& node,
                                                        const std::string& instance) {
    std::map<std::string, std::string> connections = {{pin.pin, node}};
    for (const auto& [port, high] : receiver_ties(pin.cell, pin.pin)) connections[port] = high ? kRail : kGround;
    for (const auto& output : kOutputs.at(pin.cell)) connections[output] = "o_" + instance + "_" + output;
    return connections;
}

// coupling caps by their two nodes, ordered, and each side's value
using CouplingCaps = std::map<std::pair<std::string, std::string>, std::map<std::string, double>>;

// The coupling block of the deck, each cap once. The opposite direction's
// block opens with its marker, so that deck's text is its own.
std::string coupling_block(const CouplingCaps& coupling, double farads, Direction direction) {
    std::string text;
    if (direction == Direction::opposite) text = "* aggressor switches opposite to the victim edge";
    int count = 0;
    for (const auto& [pair, sides] : coupling) {
        const double first = sides.begin()->second;
        for (const auto& [net, value] : sides)
            if (std::abs(value - first) > 1e-9 * std::max(std::abs(value), std::abs(first)))
                fail("coupling cap " + pair.first + " " + pair.second + " is " + number(first) + " on one net and " +
                     number(value) + " on " + net);
        if (!text.empty()) text += "\n";
        text += "cc" + std::to_string(++count) + " " + spice_node(pair.first) + " " + spice_node(pair.second) + " " +
                number(first * farads);
    }
    return text;
}

struct NetRole {
    const DeckNet* net = nullptr;
    const views::SpefNet* spef = nullptr;
    std::string driver_node;    // SPEF names
    std::string receiver_node;
};

}  // namespace

std::string edge_name(Edge edge) { return edge == Edge::rise ? "rise" : "fall"; }

std::string direction_name(Direction direction) { return direction == Direction::same ? "same" : "opposite"; }

const DriverCell& driver_cell(const std::string& cell) {
    auto found = kDrivers.find(cell);
    if (found == kDrivers.end()) fail("no deck launches a victim from cell " + cell);
    return found->second;
}

const std::map<std::string, bool>& receiver_ties(const std::string& cell, const std::string& pin) {
    auto ties = kReceiverTies.find({cell, pin});
    if (ties == kReceiverTies.end()) fail("no held state for a receiver at " + cell + " " + pin);
    return ties->second;
}

Schedule driver_schedule(const std::string& cell, Edge victim_edge, double clock_slew,
                         const stack::LibertyHeader& liberty, double settle) {
    const DriverCell& driver = driver_cell(cell);
    require_positive(clock_slew, "clock slew");
    require_positive(settle, "clock settle time");
    const double rise = full_ramp(clock_slew, liberty.slew_lower_rise, liberty.slew_upper_rise);
    const double fall = full_ramp(clock_slew, liberty.slew_lower_fall, liberty.slew_upper_fall);

    Schedule schedule;
    schedule.kind = driver.kind;
    schedule.rise_ramp = rise;
    schedule.fall_ramp = fall;
    schedule.clock_ramp = rise;
    schedule.reset_release = kResetLow + kEventRamp / 2;
    schedule.rising.resize(3);
    schedule.falling.resize(2);
    schedule.data.resize(2);
    schedule.rising[0] = kResetLow + kEventRamp + kHold + rise / 2;
    for (std::size_t k = 0; k < 2; ++k) {
        schedule.data[k] = schedule.rising[k] + rise / 2 + kHold + kEventRamp / 2;
        schedule.falling[k] = schedule.rising[k] + rise / 2 + settle + fall / 2;
        schedule.rising[k + 1] = schedule.falling[k] + fall / 2 + settle + rise / 2;
    }
    if (driver.kind == DriverKind::flop) return schedule;

    // the latch's D and a clock gate's GATE change while the clock pin is low
    for (std::size_t k = 0; k < 2; ++k) schedule.data[k] = schedule.falling[k] + fall / 2 + kHold + kEventRamp / 2;
    if (driver.kind == DriverKind::latch || victim_edge == Edge::rise) return schedule;

    // a clock gate's falling launch, the whole clock moved by half a period
    const double launch = schedule.rising[2];
    const double period = rise + fall + 2 * settle;
    schedule.launch_edge = Edge::fall;
    schedule.clock_ramp = fall;
    schedule.falling = {launch - period, launch};
    schedule.rising.clear();
    schedule.data.clear();
    for (double edge : schedule.falling) {
        schedule.rising.push_back(edge - fall / 2 - settle - rise / 2);
        schedule.data.push_back(edge + fall / 2 + kHold + kEventRamp / 2);
    }
    return schedule;
}

std::string spice_node(const std::string& spef_node) {
    if (spef_node.empty()) fail("empty SPEF node name");
    std::string node = "n_";
    for (char letter : spef_node) {
        if (letter == ':')
            node += '_';
        else if (std::isalnum(static_cast<unsigned char>(letter)) || letter == '_')
            node += letter;
        else
            fail("SPEF node '" + spef_node + "' holds '" + std::string(1, letter) + "', which no SPICE node may");
    }
    return node;
}

std::string model_library(const stack::KitPaths& kit) {
    const fs::path reference = fs::path(kit.spice).parent_path().parent_path().parent_path();
    if (reference.filename() != "libs.ref")
        fail(kit.spice + " does not lie under libs.ref/LIBRARY/spice, so the kit's models cannot be found");
    const fs::path models = reference.parent_path() / "libs.tech" / "combined" / "sky130.lib.spice";
    if (!fs::is_regular_file(models)) fail(models.string() + ": no such model library");
    return models.string();
}

std::string aggressor_points(const AggressorEdge& edge, const stack::LibertyHeader& liberty) {
    require_positive(edge.time, "aggressor 50% time");
    require_positive(edge.slew, "aggressor slew");
    require_positive(liberty.voltage, "Liberty voltage");
    const bool rise = edge.direction == Edge::rise;
    const double ramp = rise ? full_ramp(edge.slew, liberty.slew_lower_rise, liberty.slew_upper_rise)
                             : full_ramp(edge.slew, liberty.slew_lower_fall, liberty.slew_upper_fall);
    const double start = edge.time - ramp / 2;
    if (!(start > 0.0))
        fail("aggressor ramp at " + number(edge.time) + " s with slew " + number(edge.slew) +
             " s would start at or before time 0");
    const double from = rise ? 0.0 : liberty.voltage;
    const double to = rise ? liberty.voltage : 0.0;
    return points({{0.0, from}, {start, from}, {edge.time + ramp / 2, to}});
}

std::string data_points(const Schedule& schedule, Edge victim_edge, bool held, double vdd) {
    std::vector<std::pair<double, double>> data = {{0.0, vdd}};
    auto data_ramp = [&](double middle, double from, double to) {
        data.push_back({middle - kEventRamp / 2, from});
        data.push_back({middle + kEventRamp / 2, to});
    };
    if (schedule.kind == DriverKind::clock_gate) {
        // GATE high throughout, or low from the last low clock before a held rising launch
        if (held && victim_edge == Edge::rise) data_ramp(schedule.data[1], vdd, 0.0);
    } else if (victim_edge == Edge::rise) {
        // D high for the first edge, then low and high again for a rising launch, or low for a falling one
        data_ramp(schedule.data[0], vdd, 0.0);
        if (!held) data_ramp(schedule.data[1], 0.0, vdd);
    } else if (!held) {
        data_ramp(schedule.data[1], vdd, 0.0);
    }
    if (data.size() == 1) data.push_back({schedule.launch(), vdd});
    return points(data);
}

std::string data_alter(const Schedule& schedule, Edge victim_edge, bool held, double vdd) {
    const std::string source = schedule.kind == DriverKind::clock_gate ? "vgate" : "vdata";
    return "alter @" + source + "[pwl] = [ " + data_points(schedule, victim_edge, held, vdd) + " ]";
}

std::string clock_points(const Schedule& schedule, bool held, double vdd) {
    std::vector<std::pair<double, bool>> edges;  // 50% time, rising
    for (double time : schedule.rising) edges.push_back({time, true});
    for (double time : schedule.falling) edges.push_back({time, false});
    std::sort(edges.begin(), edges.end());
    if (held && schedule.kind != DriverKind::flop) edges.pop_back();

    std::vector<std::pair<double, double>> clock = {{0.0, 0.0}};
    for (const auto& [time, rising] : edges) {
        const double ramp = rising ? schedule.rise_ramp : schedule.fall_ramp;
        clock.push_back({time - ramp / 2, rising ? 0.0 : vdd});
        clock.push_back({time + ramp / 2, rising ? vdd : 0.0});
    }
    return points(clock);
}

std::vector<std::string> stimulus_alters(const Schedule& schedule, Edge victim_edge, bool held, double vdd) {
    std::vector<std::string> alters = {data_alter(schedule, victim_edge, held, vdd)};
    if (schedule.kind != DriverKind::flop)
        alters.push_back("alter @vclock[pwl] = [ " + clock_points(schedule, held, vdd) + " ]");
    return alters;
}

std::string aggressor_alter(const AggressorEdge& edge, const stack::LibertyHeader& liberty) {
    return "alter @vagg[pwl] = [ " + aggressor_points(edge, liberty) + " ]";
}

std::vector<std::string> driver_deck(const DeckInputs& inputs) {
    const stack::LibertyHeader liberty = stack::read_liberty_header(inputs.kit.liberty);
    require_positive(liberty.voltage, "Liberty voltage");
    require_positive(inputs.stop, "stop time");
    require_positive(inputs.max_step, "maximum step");
    if (inputs.max_step >= inputs.stop) fail("maximum step " + number(inputs.max_step) + " s is not below the stop time");
    const DriverCell& launch = driver_cell(inputs.victim.driver.cell);
    if (inputs.victim.driver.pin != launch.output)
        fail("victim " + inputs.victim.name + " is driven by " + launch.cell + " " + inputs.victim.driver.pin +
             ", and the deck launches " + launch.cell + " " + launch.output + " only");

    const Schedule schedule = driver_schedule(launch.cell, inputs.victim_edge, inputs.clock_slew, liberty);
    if (!(inputs.stop > schedule.launch()))
        fail("stop time " + number(inputs.stop) + " s is not after the launch at " + number(schedule.launch()) + " s");
    const double vdd = liberty.voltage;

    // nets of the deck against the nets of the SPEF
    std::vector<NetRole> roles;
    std::vector<const DeckNet*> nets = {&inputs.victim, &inputs.aggressor};
    for (const auto& held : inputs.held) nets.push_back(&held);
    for (const DeckNet* net : nets) {
        roles.emplace_back();
        roles.back().net = net;
    }
    std::set<std::string> role_names;
    for (auto& role : roles) {
        if (!role_names.insert(lower(role.net->name)).second)
            fail("net " + role.net->name + " is named twice among the victim, aggressor and held nets");
        for (const auto& net : inputs.spef.nets) {
            if (net.name != role.net->name) continue;
            if (role.spef) fail("SPEF of " + inputs.spef.design + " holds net " + net.name + " twice");
            role.spef = &net;
        }
        if (!role.spef) fail("no net " + role.net->name + " in the SPEF of " + inputs.spef.design);
        layout::Net named;
        named.name = role.net->name;
        role.driver_node = layout::driver_instance(named) + ":" + role.net->driver.pin;
        role.receiver_node = layout::receiver_instance(named) + ":" + role.net->receiver.pin;
    }
    for (const auto& net : inputs.spef.nets)
        if (!role_names.count(lower(net.name)))
            fail("SPEF net " + net.name + " is neither the victim, the aggressor nor a held net");

    // node owners and SPICE names
    std::map<std::string, std::string> owner;
    std::map<std::string, std::string> spice_names;  // lowered SPICE name to SPEF name
    auto claim = [&](const std::string& node, const std::string& net) {
        auto [entry, fresh] = owner.emplace(node, net);
        if (!fresh && entry->second != net) fail("node " + node + " lies on both " + entry->second + " and " + net);
        auto [name, unique] = spice_names.emplace(lower(spice_node(node)), node);
        if (!unique && name->second != node)
            fail("SPEF nodes " + name->second + " and " + node + " both become SPICE node " + spice_node(node));
    };
    for (const auto& role : roles) {
        const views::SpefNet& net = *role.spef;
        for (const auto& connection : net.connections) claim(connection.node, net.name);
        for (const auto& resistor : net.resistors) {
            claim(resistor.from, net.name);
            claim(resistor.to, net.name);
        }
        for (const auto& cap : net.caps) claim(cap.node, net.name);
    }

    // each net reached from its driver pin through its resistors
    for (const auto& role : roles) {
        const views::SpefNet& net = *role.spef;
        std::set<std::string> pins;
        for (const auto& connection : net.connections) pins.insert(connection.node);
        for (const std::string* pin : {&role.driver_node, &role.receiver_node})
            if (!pins.count(*pin)) fail("net " + net.name + " has no *CONN entry " + *pin);

        std::map<std::string, std::vector<std::string>> neighbours;
        for (const auto& resistor : net.resistors) {
            if (!std::isfinite(resistor.value) || !(resistor.value > 0.0))
                fail("resistor " + resistor.from + " " + resistor.to + " of net " + net.name + " is " +
                     number(resistor.value));
            neighbours[resistor.from].push_back(resistor.to);
            neighbours[resistor.to].push_back(resistor.from);
        }
        std::set<std::string> reached = {role.driver_node};
        std::deque<std::string> queue = {role.driver_node};
        while (!queue.empty()) {
            const std::string node = queue.front();
            queue.pop_front();
            for (const auto& next : neighbours[node])
                if (reached.insert(next).second) queue.push_back(next);
        }
        for (const auto& [node, net_name] : owner)
            if (net_name == net.name && !reached.count(node))
                fail("node " + node + " of net " + net.name + " is not reached from " + role.driver_node +
                     " through resistors");
    }

    const double farads = unit_scale(inputs.spef.cap_unit, {{"PF", 1e-12}, {"FF", 1e-15}}, "*C_UNIT");
    const double ohms = unit_scale(inputs.spef.res_unit, {{"OHM", 1.0}, {"KOHM", 1e3}}, "*R_UNIT");

    // RC of each net, coupling caps once for both sides
    std::vector<std::string> rc(roles.size());
    CouplingCaps coupling;
    int resistor_count = 0;
    int ground_count = 0;
    for (std::size_t k = 0; k < roles.size(); ++k) {
        const views::SpefNet& net = *roles[k].spef;
        std::string& text = rc[k];
        for (const auto& resistor : net.resistors)
            text += "r" + std::to_string(++resistor_count) + " " + spice_node(resistor.from) + " " +
                    spice_node(resistor.to) + " " + number(resistor.value * ohms) + "\n";
        for (const auto& cap : net.caps) {
            if (!std::isfinite(cap.value) || cap.value < 0.0)
                fail("cap at " + cap.node + " of net " + net.name + " is " + number(cap.value));
            if (cap.other.empty()) {
                text += "cg" + std::to_string(++ground_count) + " " + spice_node(cap.node) + " 0 " +
                        number(cap.value * farads) + "\n";
                continue;
            }
            auto other = owner.find(cap.other);
            if (other == owner.end())
                fail("coupling cap of net " + net.name + " reaches node " + cap.other + ", which no deck net holds");
            if (other->second == net.name) fail("coupling cap of net " + net.name + " joins two of its own nodes");
            auto pair = std::minmax(cap.node, cap.other);
            auto& sides = coupling[{pair.first, pair.second}];
            if (sides.count(net.name))
                fail("net " + net.name + " lists the coupling cap " + cap.node + " " + cap.other + " twice");
            sides[net.name] = cap.value;
        }
        if (!text.empty()) text.pop_back();
    }

    const std::string coupling_text = coupling_block(coupling, farads, inputs.direction);

    // cells
    std::vector<std::string> wanted = {inputs.victim.driver.cell};
    for (const auto& role : roles) wanted.push_back(role.net->receiver.cell);
    std::vector<std::string> cells;
    for (const auto& cell : kKitCells)
        if (std::find(wanted.begin(), wanted.end(), cell) != wanted.end()) cells.push_back(cell);
    for (const auto& cell : wanted)
        if (std::find(cells.begin(), cells.end(), cell) == cells.end()) fail("cell " + cell + " is not a kit cell here");
    if (inputs.cells.empty()) fail("no netlist of the extracted cells is given");
    const std::map<std::string, KitCell> kit_cells = read_kit_cells(inputs.cells, cells);
    std::string cell_text;
    for (const auto& cell : cells)
        for (const auto& line : kit_cells.at(cell).lines) cell_text += line + "\n";
    cell_text.pop_back();

    // instances
    const NetRole& victim = roles[0];
    const NetRole& aggressor = roles[1];
    layout::Net victim_net;
    victim_net.name = inputs.victim.name;
    const std::string driver_name = layout::driver_instance(victim_net);
    const std::string data_node = launch.kind == DriverKind::clock_gate ? "gate" : "data";
    std::map<std::string, std::string> driver_connections = {
        {launch.launch_pin, "clock"}, {launch.data_pin, data_node}, {launch.output, spice_node(victim.driver_node)}};
    if (!launch.reset_pin.empty()) driver_connections[launch.reset_pin] = "reset_b";
    for (const auto& [port, high] : launch.ties) driver_connections[port] = high ? kRail : kGround;
    for (const auto& output : launch.unused) driver_connections[output] = "o_" + driver_name + "_" + output;
    const std::string driver = instance_line(driver_name, kit_cells.at(launch.cell), driver_connections);

    std::string receivers;
    for (const auto& role : roles) {
        layout::Net named;
        named.name = role.net->name;
        const std::string instance = layout::receiver_instance(named);
        if (!receivers.empty()) receivers += "\n";
        receivers += instance_line(instance, kit_cells.at(role.net->receiver.cell),
                                   receiver_connections(role.net->receiver, spice_node(role.receiver_node), instance));
    }

    std::string held_sources;
    std::set<std::string> source_names = {"vvpwr", "vreset", "vdata", "vgate", "vclock", "vagg"};
    for (std::size_t k = 2; k < roles.size(); ++k) {
        const std::string name = "vhold_" + roles[k].net->name;
        if (!source_names.insert(lower(name)).second) fail("source name " + name + " is taken");
        if (!held_sources.empty()) held_sources += "\n";
        held_sources += name + " " + spice_node(roles[k].driver_node) + " 0 0";
    }
    std::string held_rc;
    for (std::size_t k = 2; k < roles.size(); ++k) {
        if (rc[k].empty()) continue;
        if (!held_rc.empty()) held_rc += "\n";
        held_rc += rc[k];
    }

    // stimulus
    static const char* kOrdinals[] = {"first", "second", "third"};
    const bool rising_launch = schedule.launch_edge == Edge::rise;
    const std::size_t launch_count = rising_launch ? schedule.rising.size() : schedule.falling.size();
    std::string launch_text = launch.reset_pin.empty() ? "" : "reset first, ";
    launch_text += std::string("launched by the ") + kOrdinals[launch_count - 1] + (rising_launch ? " rising" : " falling");
    launch_text += launch.launch_pin == "CLK" ? " clock edge" : " edge of " + launch.launch_pin;
    std::string stimulus;
    if (!launch.reset_pin.empty())
        stimulus += "vreset reset_b 0 pwl(" + points({{0.0, 0.0}, {kResetLow, 0.0}, {kResetLow + kEventRamp, vdd}}) +
                    ")\n";
    stimulus += "v" + data_node + " " + data_node + " 0 pwl(" + data_points(schedule, inputs.victim_edge, false, vdd) +
                ")\n";
    stimulus += "vclock clock 0 pwl(" + clock_points(schedule, false, vdd) + ")";

    const std::string models = model_library(inputs.kit);
    if (models.find_first_of(" \t") != std::string::npos) fail(models + ": a model path with a space cannot be loaded");

    const std::map<std::string, std::string> values = {
        {"design", inputs.spef.design},
        {"victim", inputs.victim.name},
        {"victim_edge", edge_name(inputs.victim_edge)},
        {"aggressor", inputs.aggressor.name},
        {"models", models},
        {"temperature", number(liberty.temperature)},
        {"cells", cell_text},
        {"vdd", number(vdd)},
        {"launch", launch_text},
        {"stimulus", stimulus},
        {"victim_driver", driver},
        {"receivers", receivers},
        {"aggressor_near", spice_node(aggressor.driver_node)},
        {"aggressor_points", aggressor_points(inputs.aggressor_edge, liberty)},
        {"held_sources", held_sources},
        {"victim_rc", rc[0]},
        {"aggressor_rc", rc[1]},
        {"held_rc", held_rc},
        {"coupling", coupling_text},
        {"save", "v(clock) v(" + spice_node(victim.driver_node) + ") v(" + spice_node(victim.receiver_node) + ") v(" +
                     spice_node(aggressor.driver_node) + ")"},
        {"max_step", number(inputs.max_step)},
        {"stop", number(inputs.stop)},
    };
    const std::string text = fill(read_template(inputs.template_path), values, inputs.template_path);

    std::vector<std::string> lines;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line)) lines.push_back(line);
    if (lines.empty() || lines.front().empty()) fail(inputs.template_path + ": the deck does not open with its title");
    return lines;
}

}  // namespace xtalk::spice
