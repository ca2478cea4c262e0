#include "reference/deck.h"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace xtalk::reference {

namespace {

namespace fs = std::filesystem;

const std::string kCellPrefix = "sky130_fd_sc_hd__";
const std::string kSupply = "vpwr";
const std::string kGround = "0";

[[noreturn]] void fail(const std::string& message) { throw std::runtime_error("reference deck: " + message); }

std::string number(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.15g", value);
    return text;
}

std::string lower(std::string text) {
    for (char& letter : text) letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
    return text;
}

std::vector<std::string> words(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> result;
    std::string word;
    while (stream >> word) result.push_back(word);
    return result;
}

bool plain_name(const std::string& text) {
    if (text.empty()) return false;
    for (char letter : text)
        if (!std::isalnum(static_cast<unsigned char>(letter)) && letter != '_') return false;
    return true;
}

void require_time(double value, const std::string& what) {
    if (!std::isfinite(value) || !(value > 0.0)) fail(what + " is " + number(value) + " s, not a positive time");
}

std::string included_file(const std::string& path, const std::string& what) {
    if (path.empty()) fail("no " + what + " file is given");
    if (path.find_first_of(" \t") != std::string::npos) fail(what + " " + path + ": a path with a space cannot be included");
    if (!fs::is_regular_file(path)) fail(what + " " + path + ": no such file");
    return path;
}

std::string read_text(const std::string& path, const std::string& what) {
    std::ifstream input(path, std::ios::binary);
    if (!input) fail(what + " " + path + ": cannot open");
    std::stringstream buffer;
    buffer << input.rdbuf();
    if (input.bad()) fail(what + " " + path + ": read failed");
    return buffer.str();
}

// Placeholders are {{name}}, because a single brace is a SPICE expression.
std::string fill(const std::string& text, const std::map<std::string, std::string>& values, const std::string& path) {
    std::string result;
    std::set<std::string> used;
    std::size_t at = 0;
    while (true) {
        const std::size_t open = text.find("{{", at);
        if (open == std::string::npos) break;
        const std::size_t close = text.find("}}", open + 2);
        if (close == std::string::npos) fail(path + ": '{{' without '}}'");
        const std::string name = text.substr(open + 2, close - open - 2);
        auto value = values.find(name);
        if (value == values.end()) fail(path + ": placeholder {{" + name + "}} has no value");
        used.insert(name);
        result.append(text, at, open - at);
        result += value->second;
        at = close + 2;
    }
    result.append(text, at, std::string::npos);
    for (const auto& entry : values)
        if (!used.count(entry.first)) fail(path + ": the template has no placeholder {{" + entry.first + "}}");
    return result;
}

// Ports of the wanted cells, by full lowered name, in the order of their .subckt lines.
std::map<std::string, std::vector<std::string>> read_ports(const std::string& path, const std::set<std::string>& wanted) {
    std::istringstream text(read_text(path, "netlist"));
    std::vector<std::string> statements;
    std::string line;
    while (std::getline(text, line)) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (!line.empty() && line.front() == '+' && !statements.empty())
            statements.back() += " " + line.substr(1);
        else
            statements.push_back(line);
    }

    std::map<std::string, std::vector<std::string>> ports;
    for (const auto& statement : statements) {
        const std::vector<std::string> tokens = words(statement);
        if (tokens.size() < 2 || lower(tokens[0]) != ".subckt") continue;
        const std::string name = lower(tokens[1]);
        if (!wanted.count(name)) continue;
        if (ports.count(name)) fail("netlist " + path + " defines " + tokens[1] + " twice");
        std::vector<std::string>& list = ports[name];
        for (std::size_t index = 2; index < tokens.size() && tokens[index].find('=') == std::string::npos; ++index)
            list.push_back(tokens[index]);
    }
    for (const auto& name : wanted)
        if (!ports.count(name)) fail("netlist " + path + " has no cell " + name);
    return ports;
}

// Every port of the cell is connected, the supplies by name.
std::string instance_line(const std::string& instance, const std::string& cell, const std::vector<std::string>& ports,
                          const std::map<std::string, std::string>& connections) {
    std::map<std::string, std::string> by_port;
    for (const auto& [port, node] : connections) by_port[lower(port)] = node;
    std::set<std::string> listed;
    std::string line = instance;
    for (const auto& port : ports) {
        const std::string key = lower(port);
        listed.insert(key);
        auto node = by_port.find(key);
        if (node != by_port.end())
            line += " " + node->second;
        else if (key == "vgnd" || key == "vnb")
            line += " " + kGround;
        else if (key == "vpwr" || key == "vpb")
            line += " " + kSupply;
        else
            fail("port " + port + " of " + cell + " in " + instance + " has no connection");
    }
    for (const auto& [port, node] : connections)
        if (!listed.count(lower(port))) fail("cell " + cell + " has no pin " + port + " for " + instance);
    return line + " " + kCellPrefix + cell;
}

std::map<std::string, std::string> receiver_connections(const layout::Net& net, const std::string& node) {
    std::map<std::string, std::string> connections = {{net.receiver.pin, node}};
    for (const auto& [pin, high] : receiver_ties(net.receiver.cell, net.receiver.pin))
        connections[pin] = high ? kSupply : kGround;
    for (const auto& output : cell_outputs(net.receiver.cell)) {
        if (output == net.receiver.pin) fail("net " + net.name + " is received at output " + output);
        connections[output] = "open_" + lower(net.name) + "_" + lower(output);
    }
    return connections;
}

// Nodes of the RC lines. Each line must be an R or C element between node 0
// and m_ nodes, so that no RC node falls on one of the deck's own.
std::set<std::string> rc_nodes(const RcNetwork& rc) {
    std::set<std::string> nodes;
    for (const auto& line : rc.lines) {
        const std::vector<std::string> tokens = words(line);
        if (tokens.empty() || tokens[0].front() == '*') continue;
        const char type = static_cast<char>(std::tolower(static_cast<unsigned char>(tokens[0].front())));
        if ((type != 'r' && type != 'c') || tokens.size() < 4) fail("RC line '" + line + "' is not an R or C element");
        for (std::size_t index = 1; index <= 2; ++index) {
            const std::string& node = tokens[index];
            if (node != "0" && (node.rfind("m_", 0) != 0 || node != lower(node)))
                fail("RC line '" + line + "' names node " + node + ", which is neither 0 nor a lower case m_ node");
            nodes.insert(node);
        }
    }
    return nodes;
}

std::string rc_node(const std::map<std::string, std::string>& nodes, const std::set<std::string>& known,
                    const std::string& net, const std::string& role) {
    auto found = nodes.find(net);
    if (found == nodes.end()) fail("the RC has no " + role + " node for net " + net);
    if (!known.count(found->second))
        fail("the " + role + " node " + found->second + " of net " + net + " is on no RC line");
    return found->second;
}

std::string pwl_source(const std::string& name, const Points& points) {
    return "v" + name + " " + name + "_unit 0 pwl(" + pwl_text(points) + ")\ne" + name + " " + name + " 0 " + name +
           "_unit 0 {vdd}";
}

Points aggressor_points(const AggressorEdge& edge, const stack::LibertyHeader& liberty) {
    require_time(edge.time, "aggressor 50% time");
    const double ramp = full_ramp(edge.slew, edge.direction, liberty);
    const double start = edge.time - ramp / 2;
    if (!(start > 0.0))
        fail("aggressor ramp at " + number(edge.time) + " s with slew " + number(edge.slew) +
             " s starts at or before time 0");
    const double from = edge.direction == Edge::rise ? 0.0 : 1.0;
    return {{0.0, from}, {start, from}, {edge.time + ramp / 2, 1.0 - from}};
}

// flat at the rail for a thousand stop times
Points parked_points(Rail rail, double stop) {
    require_time(stop, "stop time");
    const double level = rail == Rail::low ? 0.0 : 1.0;
    return {{0.0, level}, {1000 * stop, level}};
}

std::string alter(const std::string& source, const Points& points) {
    return "alter @" + source + "[pwl] = [ " + pwl_text(points) + " ]";
}

}  // namespace

Deck reference_deck(const DeckInputs& inputs) {
    const layout::Case& layout_case = inputs.layout_case;

    // nets
    std::vector<const layout::Net*> signals;
    std::set<std::string> names;
    for (const auto& net : layout_case.nets) {
        if (net.supply) continue;
        if (!plain_name(net.name)) fail("net name '" + net.name + "' is not a plain SPICE name");
        if (!names.insert(lower(net.name)).second) fail("net " + net.name + " is named twice, ignoring case");
        signals.push_back(&net);
    }
    const layout::Net* victim = layout_case.find_net(inputs.victim);
    const layout::Net* aggressor = layout_case.find_net(inputs.aggressor);
    if (!victim || victim->supply) fail("case " + layout_case.name + " has no signal net " + inputs.victim);
    if (!aggressor || aggressor->supply) fail("case " + layout_case.name + " has no signal net " + inputs.aggressor);
    if (victim == aggressor) fail("net " + victim->name + " is both the victim and the aggressor");

    const DriverCell& driver = driver_cell(victim->driver.cell);
    if (victim->driver.pin != driver.output)
        fail("victim " + victim->name + " is driven by " + victim->driver.cell + " pin " + victim->driver.pin +
             ", and the launch reaches pin " + driver.output);

    // times
    const Stimulus source = stimulus(victim->driver.cell, inputs.launch, inputs.clock_slew, inputs.liberty);
    require_time(inputs.stop, "stop time");
    require_time(inputs.max_step, "maximum step");
    if (!(inputs.stop > source.launch))
        fail("stop time " + number(inputs.stop) + " s is not after the launch at " + number(source.launch) + " s");
    if (!(inputs.max_step < inputs.stop)) fail("maximum step " + number(inputs.max_step) + " s is not below the stop time");

    // RC nodes of every signal net
    const std::set<std::string> known = rc_nodes(inputs.rc);
    for (const auto* nodes : {&inputs.rc.driver_node, &inputs.rc.receiver_node})
        for (const auto& entry : *nodes)
            if (!names.count(lower(entry.first)))
                fail("the RC holds net " + entry.first + ", which is no signal net of case " + layout_case.name);
    std::map<std::string, std::string> driver_nodes, receiver_nodes;
    std::map<std::string, std::string> owner;
    for (const layout::Net* net : signals) {
        driver_nodes[net->name] = rc_node(inputs.rc.driver_node, known, net->name, "driver");
        receiver_nodes[net->name] = rc_node(inputs.rc.receiver_node, known, net->name, "receiver");
        for (const auto& node : {driver_nodes[net->name], receiver_nodes[net->name]}) {
            auto [entry, fresh] = owner.emplace(node, net->name);
            if (!fresh && entry->second != net->name)
                fail("node " + node + " is a pin node of both " + entry->second + " and " + net->name);
        }
    }

    // cells
    std::set<std::string> wanted = {lower(kCellPrefix + victim->driver.cell)};
    for (const layout::Net* net : signals) {
        receiver_ties(net->receiver.cell, net->receiver.pin);
        wanted.insert(lower(kCellPrefix + net->receiver.cell));
    }
    const auto ports = read_ports(included_file(inputs.netlist, "netlist"), wanted);
    auto ports_of = [&](const std::string& cell) { return ports.at(lower(kCellPrefix + cell)); };

    // victim driver
    std::map<std::string, std::string> connections = {
        {driver.clock_pin, "clock"}, {driver.data_pin, "data"}, {driver.output, driver_nodes[victim->name]}};
    if (!driver.reset_pin.empty()) connections[driver.reset_pin] = "reset_b";
    for (const auto& [pin, high] : driver.ties) connections[pin] = high ? kSupply : kGround;
    for (const auto& output : driver.open) connections[output] = "open_drv_" + lower(output);
    const std::string driver_text =
        instance_line("xdrv_" + lower(victim->name), victim->driver.cell, ports_of(victim->driver.cell), connections);

    std::string stimulus_text;
    if (!source.reset.empty()) stimulus_text += pwl_source("reset_b", source.reset) + "\n";
    stimulus_text += pwl_source("clock", source.clock) + "\n" + pwl_source("data", source.data);

    // receivers and held nets
    std::string receivers, held;
    for (const layout::Net* net : signals) {
        if (!receivers.empty()) receivers += "\n";
        receivers += instance_line("xrcv_" + lower(net->name), net->receiver.cell, ports_of(net->receiver.cell),
                                   receiver_connections(*net, receiver_nodes[net->name]));
        if (net == victim || net == aggressor) continue;
        if (!held.empty()) held += "\n";
        held += "vheld_" + lower(net->name) + " " + driver_nodes[net->name] + " 0 0";
    }

    std::string rc;
    for (const auto& line : inputs.rc.lines) rc += (rc.empty() ? "" : "\n") + line;

    const Points aggressor_wave = inputs.aggressor_edge ? aggressor_points(*inputs.aggressor_edge, inputs.liberty)
                                                        : parked_points(Rail::low, inputs.stop);
    char launch_ns[40];
    std::snprintf(launch_ns, sizeof launch_ns, "%.6g", source.launch * 1e9);

    Deck deck;
    deck.launch = source.launch;
    deck.clock = "v(clock)";
    deck.victim_driver = "v(" + driver_nodes[victim->name] + ")";
    deck.victim_receiver = "v(" + receiver_nodes[victim->name] + ")";
    deck.aggressor_near = "v(" + driver_nodes[aggressor->name] + ")";

    const std::map<std::string, std::string> values = {
        {"case", layout_case.name},
        {"victim", victim->name},
        {"driver_cell", victim->driver.cell},
        {"aggressor", aggressor->name},
        {"header", included_file(inputs.header, "header")},
        {"netlist", inputs.netlist},
        {"launch", "loaded " + launch_name(inputs.launch) + ", " + driver.clock_pin + " launch edge at " +
                       launch_ns + " ns"},
        {"stimulus", stimulus_text},
        {"driver_instance", driver_text},
        {"aggressor_points", pwl_text(aggressor_wave)},
        {"aggressor_near", driver_nodes[aggressor->name]},
        {"held", held},
        {"receivers", receivers},
        {"rc", rc},
        {"save", deck.clock + " " + deck.victim_driver + " " + deck.victim_receiver + " " + deck.aggressor_near},
        {"max_step", number(inputs.max_step)},
        {"stop", number(inputs.stop)},
    };
    const std::string text = fill(read_text(inputs.template_path, "deck template"), values, inputs.template_path);

    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line)) deck.lines.push_back(line);
    const std::vector<std::string> title = deck.lines.empty() ? std::vector<std::string>{} : words(deck.lines.front());
    if (title.empty() || title[0].front() == '*' || title[0].front() == '.')
        fail(inputs.template_path + ": the deck does not open with a title line");
    return deck;
}

std::string aggressor_alter(const AggressorEdge& edge, const stack::LibertyHeader& liberty) {
    return alter("vaggressor", aggressor_points(edge, liberty));
}

std::string park_alter(Rail rail, double stop) { return alter("vaggressor", parked_points(rail, stop)); }

std::vector<std::string> stimulus_alters(const std::string& cell, Launch launch, double clock_slew,
                                         const stack::LibertyHeader& liberty) {
    const Stimulus source = stimulus(cell, launch, clock_slew, liberty);
    return {alter("vclock", source.clock), alter("vdata", source.data)};
}

}  // namespace xtalk::reference
