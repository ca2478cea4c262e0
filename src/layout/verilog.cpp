#include "layout/verilog.h"

#include <cctype>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace xtalk::layout {

namespace {

bool plain_identifier(const std::string& name) {
    if (name.empty() || std::isdigit(static_cast<unsigned char>(name[0]))) return false;
    for (char character : name) {
        if (!std::isalnum(static_cast<unsigned char>(character)) && character != '_') return false;
    }
    return true;
}

// role is "driver" or "receiver"
const CellPin& find_pin(const CellPins& cell_pins, const Pin& pin, const std::string& role, const Net& net,
                        const std::string& where) {
    const auto cell = cell_pins.find(pin.cell);
    if (cell == cell_pins.end()) {
        std::string known;
        for (const auto& [name, pins] : cell_pins) known += (known.empty() ? "" : ", ") + name;
        throw std::runtime_error(where + ": " + role + " cell " + pin.cell + " of net " + net.name +
                                 " is not one of the cells read from the Liberty file (" + known + ")");
    }
    std::string names;
    for (const CellPin& candidate : cell->second) {
        if (candidate.name == pin.pin) return candidate;
        if (candidate.direction != "internal") names += (names.empty() ? "" : ", ") + candidate.name;
    }
    throw std::runtime_error(where + ": " + role + " pin " + pin.pin + " of net " + net.name + " is not a pin of " +
                             pin.cell + " (" + names + ")");
}

struct Instance {
    std::string cell;
    std::string name;
    std::string net_pin;
    std::string net;
};

}  // namespace

std::string verilog_text(const Case& layout_case, const CellPins& cell_pins) {
    const std::string where = "case " + layout_case.name;
    if (!plain_identifier(layout_case.name)) throw std::runtime_error(where + ": name is not a Verilog identifier");

    // instances
    std::vector<Instance> instances;
    for (const Net& net : layout_case.nets) {
        if (net.supply) continue;
        if (!plain_identifier(net.name)) {
            throw std::runtime_error(where + ": net " + net.name + " is not a Verilog identifier");
        }
        if (find_pin(cell_pins, net.driver, "driver", net, where).direction != "output") {
            throw std::runtime_error(where + ": driver pin " + net.driver.cell + "/" + net.driver.pin +
                                     " of net " + net.name + " is not an output");
        }
        if (find_pin(cell_pins, net.receiver, "receiver", net, where).direction != "input") {
            throw std::runtime_error(where + ": receiver pin " + net.receiver.cell + "/" + net.receiver.pin +
                                     " of net " + net.name + " is not an input");
        }
        instances.push_back({net.driver.cell, driver_instance(net), net.driver.pin, net.name});
        instances.push_back({net.receiver.cell, receiver_instance(net), net.receiver.pin, net.name});
    }

    // connections
    std::vector<std::string> ports;
    std::vector<std::string> wires;
    std::ostringstream body;
    bool clock_used = false;
    for (const Net& net : layout_case.nets) {
        if (!net.supply) wires.push_back(net.name);
    }
    for (const Instance& instance : instances) {
        std::vector<std::string> connections;
        for (const CellPin& pin : cell_pins.at(instance.cell)) {
            if (pin.name == instance.net_pin) {
                connections.push_back("." + pin.name + "(" + instance.net + ")");
            } else if (pin.direction == "input" && pin.clock) {
                connections.push_back("." + pin.name + "(clk)");
                clock_used = true;
            } else if (pin.direction == "input") {
                const std::string port = "tie_" + instance.name + "_" + pin.name;
                ports.push_back(port);
                connections.push_back("." + pin.name + "(" + port + ")");
            } else if (pin.direction == "output") {
                connections.push_back("." + pin.name + "()");
            } else if (pin.direction != "internal") {
                throw std::runtime_error(where + ": pin " + instance.cell + "/" + pin.name + " has direction " +
                                         pin.direction + ", which the netlist writer does not handle");
            }
        }
        body << "  sky130_fd_sc_hd__" << instance.cell << " " << instance.name << " (\n";
        for (std::size_t index = 0; index < connections.size(); ++index) {
            body << "    " << connections[index] << (index + 1 < connections.size() ? ",\n" : "\n");
        }
        body << "  );\n";
    }
    if (clock_used) ports.insert(ports.begin(), "clk");

    std::set<std::string> names;
    for (const std::vector<std::string>* list : {&ports, &wires}) {
        for (const std::string& name : *list) {
            if (!names.insert(name).second) throw std::runtime_error(where + ": name " + name + " used twice");
        }
    }

    std::ostringstream text;
    text << "module " << layout_case.name << " (";
    for (std::size_t index = 0; index < ports.size(); ++index) text << (index ? ", " : "") << ports[index];
    text << ");\n";
    for (const std::string& port : ports) text << "  input " << port << ";\n";
    for (const std::string& wire : wires) text << "  wire " << wire << ";\n";
    text << "\n" << body.str() << "endmodule\n";
    return text.str();
}

void write_verilog(const Case& layout_case, const CellPins& cell_pins, const std::string& path) {
    const std::string text = verilog_text(layout_case, cell_pins);
    std::ofstream output(path);
    if (!output) throw std::runtime_error(path + ": cannot write Verilog netlist");
    output << text;
    if (!output) throw std::runtime_error(path + ": write failed");
}

}  // namespace xtalk::layout
