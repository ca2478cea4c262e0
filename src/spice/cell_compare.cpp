#include "spice/cell_compare.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <map>
#include <optional>
#include <stdexcept>
#include <utility>

#include "spice/kit_netlist.h"
#include "spice/netlist_statements.h"
#include "stack/text.h"

namespace xtalk::spice {

namespace {

using stack::text::lower;

// Device parameters are written by two tools from the same numbers, so only
// the printing may differ.
constexpr double kPrinting = 1e-9;

[[noreturn]] void fail(const std::string& path, int line, const std::string& message) {
    throw std::runtime_error(path + (line > 0 ? ":" + std::to_string(line) : "") + ": " + message);
}

struct Device {
    std::vector<std::string> nodes;            // drain, gate, source, bulk
    std::string model;
    std::map<std::string, double> parameters;  // lowered keys
    std::string text;                          // as the messages print it
    int line = 0;
};

using Pair = std::pair<std::string, std::string>;  // sorted

struct Cell {
    std::vector<std::string> ports;
    std::vector<Device> devices;
    std::map<Pair, double> capacitances;  // farads
    std::map<std::string, std::pair<std::string, int>> spellings;  // bare node to node as written and its line
    int line = 0;
    bool closed = false;
};

struct Netlist {
    std::string path;
    std::map<std::string, Cell> cells;  // by short name
};

// a number with an optional scale letter; meg, units and anything else after it are refused
std::optional<double> scaled_number(const std::string& token) {
    static const std::map<char, double> scales = {{'a', 1e-18}, {'f', 1e-15}, {'p', 1e-12},
                                                  {'n', 1e-9},  {'u', 1e-6},  {'m', 1e-3}};
    std::string digits = token;
    double scale = 1;
    if (!digits.empty()) {
        const auto entry = scales.find(static_cast<char>(std::tolower(static_cast<unsigned char>(digits.back()))));
        if (entry != scales.end()) {
            scale = entry->second;
            digits.pop_back();
        }
    }
    if (digits.empty() || digits.find_first_not_of("0123456789.eE+-") != std::string::npos) return std::nullopt;

    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(digits.c_str(), &end);
    if (end != digits.c_str() + digits.size() || errno != 0 || !std::isfinite(value)) return std::nullopt;
    return value * scale;
}

std::string joined(const std::vector<std::string>& parts) {
    std::string text;
    for (const auto& part : parts) text += (text.empty() ? "" : " ") + part;
    return text;
}

std::string farads(double value) { return stack::text::format("%.10g", value) + " F"; }

class Reader {
  public:
    Reader(const std::string& path, const std::vector<std::string>& cells) : path_(path), cells_(cells) {
        for (const auto& cell : cells) wanted_[lower(kit_cell_name(cell))] = cell;
    }

    Netlist read() {
        Netlist netlist{path_, {}};
        std::vector<std::pair<std::string, int>> open;  // subckt names as written, with their lines
        for (const Statement& statement : read_statements(path_)) {
            const std::vector<std::string>& fields = statement.words;
            const std::string keyword = lower(fields.front());
            const int line = statement.line;

            // the requested cell being read, if any
            std::string name;
            Cell* cell = nullptr;
            if (!open.empty()) {
                const auto entry = wanted_.find(lower(open.back().first));
                if (entry != wanted_.end()) {
                    name = entry->second;
                    cell = &netlist.cells.at(name);
                }
            }

            if (keyword == ".subckt") {
                if (fields.size() < 2) fail(path_, line, ".subckt without a name");
                if (cell)
                    fail(path_, cell->line,
                         name + ": .subckt " + open.back().first + " is not closed by .ends before the .subckt at line " +
                             std::to_string(line));
                open.push_back({fields[1], line});

                const auto entry = wanted_.find(lower(fields[1]));
                if (entry == wanted_.end()) continue;
                const std::string& found = entry->second;
                if (netlist.cells.count(found))
                    fail(path_, line,
                         found + ": second .subckt " + fields[1] + ", the first is at line " +
                             std::to_string(netlist.cells.at(found).line));
                Cell& fresh = netlist.cells[found];
                fresh.line = line;
                for (std::size_t k = 2; k < fields.size(); ++k)
                    fresh.ports.push_back(node(fresh, found, fields[k], line));
                continue;
            }

            if (keyword == ".ends") {
                if (open.empty()) fail(path_, line, ".ends without a .subckt");
                if (fields.size() > 1 && lower(fields[1]) != lower(open.back().first))
                    fail(path_, line,
                         ".ends " + fields[1] + " closes .subckt " + open.back().first + " from line " +
                             std::to_string(open.back().second));
                if (cell) cell->closed = true;
                open.pop_back();
                continue;
            }

            if (!cell) continue;
            if (keyword == ".end" || keyword == ".endl")
                fail(path_, line, name + ": " + fields.front() + " comes before the .ends of the cell");
            if (keyword.front() == 'x')
                read_device(*cell, name, fields, line);
            else if (keyword.front() == 'c')
                read_capacitor(*cell, name, fields, line);
            else
                fail(path_, line, name + ": " + fields.front() + " is neither a device (X) nor a capacitor (C)");
        }

        for (const auto& [name, cell] : netlist.cells)
            if (!cell.closed) fail(path_, cell.line, name + ": the file ends before the .ends of the cell");
        for (const auto& name : cells_)
            if (!netlist.cells.count(name)) fail(path_, 0, name + ": no .subckt " + kit_cell_name(name));
        return netlist;
    }

  private:
    // Magic writes a_27_47#, the sign-off tool a_27_47.
    std::string node(Cell& cell, const std::string& name, const std::string& written, int line) {
        std::string bare = written;
        bare.erase(std::remove(bare.begin(), bare.end(), '#'), bare.end());
        if (bare.empty()) fail(path_, line, name + ": node " + written + " has no name without its '#'");
        const auto [entry, fresh] = cell.spellings.try_emplace(bare, written, line);
        if (!fresh && entry->second.first != written)
            fail(path_, line,
                 name + ": nodes " + entry->second.first + " (line " + std::to_string(entry->second.second) + ") and " +
                     written + " are one node once '#' is removed");
        return bare;
    }

    void read_device(Cell& cell, const std::string& name, const std::vector<std::string>& fields, int line) {
        if (fields.size() < 6)
            fail(path_, line,
                 name + ": device " + fields[0] + " has " + std::to_string(fields.size()) +
                     " fields, which is too few for four nodes and a model");
        Device device;
        device.line = line;
        for (std::size_t k = 1; k <= 4; ++k) device.nodes.push_back(node(cell, name, fields[k], line));
        device.model = fields[5];
        device.text = joined(device.nodes) + " " + device.model;

        for (std::size_t k = 6; k < fields.size(); ++k) {
            const std::string& field = fields[k];
            const auto equals = field.find('=');
            if (equals == std::string::npos || equals == 0)
                fail(path_, line, name + ": parameter " + field + " of device " + fields[0] + " is not key=value");
            const std::string key = lower(field.substr(0, equals));
            const std::string text = field.substr(equals + 1);
            const std::optional<double> value = scaled_number(text);
            if (!value) fail(path_, line, name + ": parameter " + field + " of device " + fields[0] + " is not a number");
            if (!device.parameters.emplace(key, *value).second)
                fail(path_, line, name + ": device " + fields[0] + " sets " + key + " twice");
            device.text += " " + key + "=" + text;
        }
        cell.devices.push_back(std::move(device));
    }

    void read_capacitor(Cell& cell, const std::string& name, const std::vector<std::string>& fields, int line) {
        if (fields.size() != 4)
            fail(path_, line,
                 name + ": capacitor " + fields[0] + " has " + std::to_string(fields.size()) +
                     " fields, not a name, two nodes and a value");
        const std::string first = node(cell, name, fields[1], line);
        const std::string second = node(cell, name, fields[2], line);
        const std::optional<double> value = scaled_number(fields[3]);
        if (!value)
            fail(path_, line,
                 name + ": capacitor " + fields[0] + " value " + fields[3] +
                     " is not a number with an optional a, f, p, n, u or m scale");
        if (*value == 0) return;
        cell.capacitances[std::minmax(first, second)] += *value;
    }

    std::string path_;
    std::vector<std::string> cells_;
    std::map<std::string, std::string> wanted_;  // lowered subckt name to short name
};

bool close(double first, double second, double tolerance) {
    return std::abs(first - second) <= tolerance * std::max(std::abs(first), std::abs(second));
}

bool same(const Device& first, const Device& second) {
    if (first.nodes != second.nodes || first.model != second.model) return false;
    if (first.parameters.size() != second.parameters.size()) return false;
    for (const auto& [key, value] : first.parameters) {
        const auto other = second.parameters.find(key);
        if (other == second.parameters.end() || !close(value, other->second, kPrinting)) return false;
    }
    return true;
}

std::string times(std::size_t count) {
    if (count == 1) return "once";
    if (count == 2) return "twice";
    return std::to_string(count) + " times";
}

void compare_devices(const std::string& name, const Netlist& ours, const Netlist& theirs) {
    const std::vector<Device>& our_devices = ours.cells.at(name).devices;
    const std::vector<Device>& their_devices = theirs.cells.at(name).devices;

    // first device left over on either side
    std::vector<bool> taken(their_devices.size(), false);
    const Device* spare = nullptr;
    const Netlist* home = &ours;
    const Netlist* away = &theirs;
    for (const Device& device : our_devices) {
        std::size_t k = 0;
        while (k < their_devices.size() && (taken[k] || !same(device, their_devices[k]))) ++k;
        if (k < their_devices.size())
            taken[k] = true;
        else if (!spare)
            spare = &device;
    }
    if (!spare) {
        const auto left = std::find(taken.begin(), taken.end(), false);
        if (left == taken.end()) return;
        spare = &their_devices[left - taken.begin()];
        std::swap(home, away);
    }

    const auto count = [&](const Netlist& netlist) {
        const auto& devices = netlist.cells.at(name).devices;
        return std::count_if(devices.begin(), devices.end(), [&](const Device& device) { return same(*spare, device); });
    };
    const std::size_t here = count(*home);
    const std::size_t there = count(*away);
    if (there == 0)
        throw std::runtime_error(name + ": device " + spare->text + " (line " + std::to_string(spare->line) + ") is in " +
                                 home->path + " and not in " + away->path);
    throw std::runtime_error(name + ": device " + spare->text + " is in " + home->path + " " + times(here) + " and in " +
                             away->path + " " + times(there));
}

void compare_capacitances(const std::string& name, const Netlist& ours, const Netlist& theirs, double tolerance) {
    const auto& our_capacitances = ours.cells.at(name).capacitances;
    const auto& their_capacitances = theirs.cells.at(name).capacitances;
    const auto label = [&](const Pair& pair) { return name + ": capacitance " + pair.first + " " + pair.second; };

    for (const auto& [pair, value] : our_capacitances) {
        const auto other = their_capacitances.find(pair);
        if (other == their_capacitances.end())
            throw std::runtime_error(label(pair) + " of " + farads(value) + " is in " + ours.path + " and not in " +
                                     theirs.path);
        if (!close(value, other->second, tolerance))
            throw std::runtime_error(
                label(pair) + " is " + farads(value) + " in " + ours.path + " and " + farads(other->second) + " in " +
                theirs.path + " (relative difference " +
                stack::text::format("%.3g", std::abs(value - other->second) /
                                                std::max(std::abs(value), std::abs(other->second))) +
                ", tolerance " + stack::text::format("%g", tolerance) + ")");
    }
    for (const auto& [pair, value] : their_capacitances)
        if (!our_capacitances.count(pair))
            throw std::runtime_error(label(pair) + " of " + farads(value) + " is in " + theirs.path + " and not in " +
                                     ours.path);
}

}  // namespace

void compare_cell_netlists(const std::string& ours, const std::string& theirs, const std::vector<std::string>& cells,
                           double tolerance) {
    const Netlist our_netlist = Reader(ours, cells).read();
    const Netlist their_netlist = Reader(theirs, cells).read();

    for (const auto& name : cells) {
        const auto& our_ports = our_netlist.cells.at(name).ports;
        const auto& their_ports = their_netlist.cells.at(name).ports;
        if (our_ports != their_ports)
            throw std::runtime_error(name + ": ports " + joined(our_ports) + " in " + ours + " and " +
                                     joined(their_ports) + " in " + theirs);

        compare_devices(name, our_netlist, their_netlist);
        compare_capacitances(name, our_netlist, their_netlist, tolerance);
    }
}

}  // namespace xtalk::spice
