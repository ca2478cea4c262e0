#include "views/spef.h"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace xtalk::views {

namespace {

struct NodeName {
    std::string owner;  // net or instance
    std::string suffix;  // wire node index or pin
};

std::string format_value(double value) {
    // Values carry 12 significant digits, so a net of up to a thousand caps
    // still sums to its written total within 1e-9.
    char text[32];
    std::snprintf(text, sizeof text, "%.12g", value);
    return text;
}

void check_name(const std::string& name, const std::string& what) {
    if (name.empty()) throw std::runtime_error("SPEF: empty " + what + " name");
    for (char c : name) {
        if (std::isspace(static_cast<unsigned char>(c)) || c == ':' || c == '*')
            throw std::runtime_error("SPEF: " + what + " name '" + name + "' holds a space, ':' or '*'");
    }
}

NodeName split_node(const std::string& node, const std::string& net) {
    auto colon = node.find(':');
    if (colon == std::string::npos || colon == 0 || colon + 1 == node.size() ||
        node.find(':', colon + 1) != std::string::npos)
        throw std::runtime_error("SPEF: node '" + node + "' of net " + net + " is not of the form name:pin or net:k");
    return {node.substr(0, colon), node.substr(colon + 1)};
}

void check_text(const std::string& text, const std::string& key) {
    if (text.find_first_of("\"\n") != std::string::npos)
        throw std::runtime_error("SPEF: " + key + " '" + text + "' holds a quote or a line break");
}

void check_value(double value, const std::string& what, const std::string& net) {
    if (!std::isfinite(value) || value < 0.0)
        throw std::runtime_error("SPEF: " + what + " of net " + net + " is " + format_value(value) +
                                 ", which is not a finite non-negative value");
}

void check_unit(const std::string& unit, const std::set<std::string>& names, const std::string& key) {
    std::istringstream words(unit);
    std::string number, name, extra;
    words >> number >> name;
    char* end = nullptr;
    double scale = std::strtod(number.c_str(), &end);
    if (number.empty() || *end != '\0' || !(scale > 0.0) || !names.count(name) || (words >> extra))
        throw std::runtime_error("SPEF: " + key + " '" + unit + "' is not a positive number and a unit");
}

}  // namespace

void write_spef(const SpefDesign& design, const std::string& path) {
    check_text(design.design, "*DESIGN");
    check_text(design.program, "*PROGRAM");
    check_text(design.version, "*VERSION");
    check_unit(design.time_unit, {"NS", "PS"}, "*T_UNIT");
    check_unit(design.cap_unit, {"PF", "FF"}, "*C_UNIT");
    check_unit(design.res_unit, {"OHM", "KOHM"}, "*R_UNIT");
    check_unit(design.ind_unit, {"HENRY", "MH", "UH"}, "*L_UNIT");

    // name map, nets first
    std::map<std::string, int> index;
    std::vector<std::string> mapped_names;
    auto add_name = [&](const std::string& name) {
        if (index.count(name)) return false;
        mapped_names.push_back(name);
        index[name] = static_cast<int>(mapped_names.size());
        return true;
    };
    for (const auto& net : design.nets) {
        check_name(net.name, "net");
        if (!add_name(net.name)) throw std::runtime_error("SPEF: net " + net.name + " is given twice");
    }

    // pin owners, so a coupling cap can be traced to its net
    std::map<std::string, std::string> pin_net;
    std::set<std::string> nets;
    for (const auto& net : design.nets) nets.insert(net.name);
    for (const auto& net : design.nets) {
        for (const auto& connection : net.connections) {
            auto name = split_node(connection.node, net.name);
            check_name(name.owner, "instance");
            if (nets.count(name.owner))
                throw std::runtime_error("SPEF: instance " + name.owner + " has the name of a net");
            if (connection.direction != 'I' && connection.direction != 'O' && connection.direction != 'B')
                throw std::runtime_error("SPEF: pin " + connection.node + " of net " + net.name +
                                         " has direction '" + std::string(1, connection.direction) +
                                         "', not I, O or B");
            auto [place, inserted] = pin_net.emplace(connection.node, net.name);
            if (!inserted)
                throw std::runtime_error("SPEF: pin " + connection.node + " is on nets " + place->second +
                                         " and " + net.name);
            add_name(name.owner);
        }
    }

    auto net_of = [&](const std::string& node, const std::string& net) {
        auto name = split_node(node, net);
        if (nets.count(name.owner)) return name.owner;
        auto pin = pin_net.find(node);
        return pin == pin_net.end() ? std::string() : pin->second;
    };
    auto mapped = [&](const std::string& node, const std::string& net) {
        auto name = split_node(node, net);
        return "*" + std::to_string(index.at(name.owner)) + ":" + name.suffix;
    };

    // body first, so nothing is written for a design that fails
    std::ostringstream body;
    for (const auto& net : design.nets) {
        double total = 0.0;
        std::ostringstream caps;
        int count = 0;
        for (const auto& cap : net.caps) {
            if (net_of(cap.node, net.name) != net.name)
                throw std::runtime_error("SPEF: cap node " + cap.node + " is not a node of net " + net.name);
            check_value(cap.value, "cap at " + cap.node, net.name);
            caps << ++count << ' ' << mapped(cap.node, net.name);
            if (!cap.other.empty()) {
                auto other = net_of(cap.other, net.name);
                if (other.empty())
                    throw std::runtime_error("SPEF: coupling cap of net " + net.name + " goes to " + cap.other +
                                             ", a node of no net in the design");
                if (other == net.name)
                    throw std::runtime_error("SPEF: coupling cap of net " + net.name + " joins two of its own nodes (" +
                                             cap.node + ", " + cap.other + ")");
                caps << ' ' << mapped(cap.other, net.name);
            }
            caps << ' ' << format_value(cap.value) << '\n';
            total += cap.value;
        }

        std::ostringstream resistors;
        count = 0;
        for (const auto& resistor : net.resistors) {
            for (const auto* end : {&resistor.from, &resistor.to}) {
                if (net_of(*end, net.name) != net.name)
                    throw std::runtime_error("SPEF: resistor end " + *end + " is not a node of net " + net.name);
            }
            check_value(resistor.value, "resistor " + resistor.from + " to " + resistor.to, net.name);
            resistors << ++count << ' ' << mapped(resistor.from, net.name) << ' ' << mapped(resistor.to, net.name)
                      << ' ' << format_value(resistor.value) << '\n';
        }

        body << "\n*D_NET *" << index.at(net.name) << ' ' << format_value(total) << '\n';
        body << "*CONN\n";
        for (const auto& connection : net.connections)
            body << "*I " << mapped(connection.node, net.name) << ' ' << connection.direction << '\n';
        body << "*CAP\n" << caps.str();
        body << "*RES\n" << resistors.str();
        body << "*END\n";
    }

    std::ofstream out(path);
    if (!out) throw std::runtime_error("SPEF: cannot write " + path);

    // header
    out << "*SPEF \"IEEE 1481-1998\"\n";
    out << "*DESIGN \"" << design.design << "\"\n";
    out << "*DATE \"0\"\n";
    out << "*VENDOR \"xtalk\"\n";
    out << "*PROGRAM \"" << design.program << "\"\n";
    out << "*VERSION \"" << design.version << "\"\n";
    // Our caps hold wire capacitance only, so the timer adds the Liberty pin caps.
    out << "*DESIGN_FLOW \"NETLIST_TYPE_VERILOG\" \"PIN_CAP NONE\"\n";
    out << "*DIVIDER /\n";
    out << "*DELIMITER :\n";
    out << "*BUS_DELIMITER [ ]\n";
    out << "*T_UNIT " << design.time_unit << '\n';
    out << "*C_UNIT " << design.cap_unit << '\n';
    out << "*R_UNIT " << design.res_unit << '\n';
    out << "*L_UNIT " << design.ind_unit << '\n';

    out << "\n*NAME_MAP\n";
    for (std::size_t i = 0; i < mapped_names.size(); ++i) out << '*' << i + 1 << ' ' << mapped_names[i] << '\n';

    out << body.str();
    out.close();
    if (!out) throw std::runtime_error("SPEF: error while writing " + path);
}

namespace {

std::vector<std::string> split_words(const std::string& line) {
    std::istringstream stream(line.substr(0, line.find("//")));
    std::vector<std::string> words;
    std::string word;
    while (stream >> word) words.push_back(word);
    return words;
}

bool parse_number(const std::string& text, double& value) {
    if (text.empty()) return false;
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return *end == '\0' && std::isfinite(value);
}

bool parse_index(const std::string& text) {
    if (text.empty()) return false;
    for (char c : text) {
        if (!std::isdigit(static_cast<unsigned char>(c))) return false;
    }
    return true;
}

}  // namespace

SpefFile read_spef(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("SPEF: cannot read " + path);

    std::map<std::string, std::string> name_map;
    SpefFile file;
    auto& nets = file.nets;
    enum class Section { other, name_map, conn, cap, res } section = Section::other;
    bool in_net = false;
    std::string line;
    int number = 0;

    auto fail = [&](const std::string& why) {
        throw std::runtime_error(path + ":" + std::to_string(number) + ": " + why + " in '" + line + "'");
    };
    auto resolve = [&](const std::string& node) {
        if (node.empty() || node[0] != '*') return node;
        auto colon = node.find(':');
        auto entry = name_map.find(node.substr(0, colon));
        if (entry == name_map.end()) fail(node.substr(0, colon) + " is not in *NAME_MAP");
        return colon == std::string::npos ? entry->second : entry->second + node.substr(colon);
    };

    while (std::getline(in, line)) {
        ++number;
        auto words = split_words(line);
        if (words.empty()) continue;
        const auto& key = words[0];

        // net sections
        if (in_net) {
            SpefNet& net = nets.back().net;
            if (key == "*END") {
                if (words.size() != 1) fail("extra words after *END");
                in_net = false;
                section = Section::other;
            } else if (key == "*CONN") {
                section = Section::conn;
            } else if (key == "*CAP") {
                section = Section::cap;
            } else if (key == "*RES") {
                section = Section::res;
            } else if (section == Section::conn && (key == "*I" || key == "*P")) {
                if (words.size() < 3 || words[2].size() != 1) fail("cannot read the connection");
                net.connections.push_back({resolve(words[1]), words[2][0]});
            } else if (section == Section::conn && key == "*N") {
                if (words.size() < 2) fail("cannot read the internal node");
            } else if (key[0] == '*') {
                fail("unexpected keyword " + key + " inside a net");
            } else if (section == Section::cap) {
                double value = 0.0;
                if ((words.size() != 3 && words.size() != 4) || !parse_index(key) ||
                    !parse_number(words.back(), value))
                    fail("cannot read the cap entry");
                net.caps.push_back({resolve(words[1]), words.size() == 4 ? resolve(words[2]) : "", value});
            } else if (section == Section::res) {
                double value = 0.0;
                if (words.size() != 4 || !parse_index(key) || !parse_number(words.back(), value))
                    fail("cannot read the resistor entry");
            } else {
                fail("line outside *CONN, *CAP and *RES");
            }
            continue;
        }

        // header, name map and net starts
        if (key == "*NAME_MAP") {
            section = Section::name_map;
        } else if (key == "*DESIGN") {
            auto open = line.find('"');
            auto close = line.rfind('"');
            if (open == std::string::npos || close == open) fail("cannot read the *DESIGN line");
            file.design = line.substr(open + 1, close - open - 1);
            section = Section::other;
        } else if (key == "*C_UNIT") {
            if (words.size() != 3) fail("cannot read the *C_UNIT line");
            file.cap_unit = words[1] + " " + words[2];
            section = Section::other;
        } else if (key == "*D_NET") {
            double total = 0.0;
            if (words.size() != 3 || !parse_number(words[2], total)) fail("cannot read the *D_NET line");
            std::string name = words[1];
            if (name[0] == '*') {
                auto entry = name_map.find(name);
                if (entry == name_map.end()) fail("net " + name + " is not in *NAME_MAP");
                name = entry->second;
            }
            SpefNetRead net;
            net.net.name = name;
            net.written_total = total;
            nets.push_back(net);
            in_net = true;
            section = Section::other;
        } else if (section == Section::name_map && key[0] == '*' && key.size() > 1 &&
                   parse_index(key.substr(1))) {
            if (words.size() != 2) fail("cannot read the *NAME_MAP entry");
            if (!name_map.emplace(key, words[1]).second) fail(key + " is mapped twice");
        } else if (key[0] == '*') {
            section = Section::other;
        } else {
            fail("line outside any section");
        }
    }

    if (in_net)
        throw std::runtime_error(path + ":" + std::to_string(number) + ": file ends inside net " +
                                 nets.back().net.name + " with no *END");
    return file;
}

std::vector<SpefTotal> read_spef_totals(const std::string& path) {
    std::vector<SpefTotal> totals;
    for (const auto& read : read_spef(path).nets) {
        SpefTotal total{read.net.name, read.written_total, 0.0};
        for (const auto& cap : read.net.caps) total.cap_sum += cap.value;
        totals.push_back(total);
    }
    return totals;
}

}  // namespace xtalk::views
