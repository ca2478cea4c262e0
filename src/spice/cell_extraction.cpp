#include "spice/cell_extraction.h"

#include <unistd.h>

#include <algorithm>
#include <array>
#include <charconv>
#include <cmath>
#include <filesystem>
#include <map>
#include <stdexcept>

#include "spice/netlist_statements.h"
#include "stack/calibration_cache.h"
#include "stack/text.h"
#include "views/magic_netlist.h"

namespace xtalk::spice {

namespace fs = std::filesystem;
using stack::text::lower;

namespace {

[[noreturn]] void fail(const std::string& path, int line, const std::string& message) {
    throw std::runtime_error(path + (line > 0 ? ":" + std::to_string(line) : "") + ": " + message);
}

// Capacitance in farads, written exactly: ext2spice gives fF with an f
// suffix, which becomes an exponent so that no digit is rounded, and a zero
// as a bare 0. The text is empty for a zero.
std::string farads(const std::string& token, const std::string& path, int line) {
    std::string digits = token;
    const bool femto = !digits.empty() && (digits.back() == 'f' || digits.back() == 'F');
    if (femto) digits.pop_back();
    double value = 0.0;
    const char* end = digits.data() + digits.size();
    auto [stop, error] = std::from_chars(digits.data(), end, value);
    if (digits.empty() || error != std::errc() || stop != end || !std::isfinite(value) || value < 0.0)
        fail(path, line, "capacitance '" + token + "' is not a value in fF");
    if (value == 0.0) return "";
    if (!femto) fail(path, line, "capacitance '" + token + "' has no unit");
    return digits + "e-15";
}

}  // namespace

std::string cell_layout(const stack::KitPaths& kit, const std::string& cell) {
    const fs::path library = fs::path(kit.spice).parent_path().parent_path();
    const fs::path layout = library / "mag" / (kit_cell_name(cell) + ".mag");
    if (!fs::is_regular_file(layout)) throw std::runtime_error(layout.string() + ": no layout of " + cell + " in the kit");
    return layout.string();
}

std::vector<std::string> cell_subckt(const std::string& magic_netlist, const std::string& cell) {
    const std::string name = kit_cell_name(cell);
    std::vector<std::string> lines;
    std::map<std::string, std::string> spelling;  // node without '#' to node as written
    auto node = [&](const std::string& written, int line) {
        std::string bare;
        for (char letter : written)
            if (letter != '#') bare += letter;
        if (bare.empty()) fail(magic_netlist, line, "empty node name");
        auto [entry, added] = spelling.emplace(bare, written);
        if (!added && entry->second != written)
            fail(magic_netlist, line, "nodes " + entry->second + " and " + written + " are both " + bare + " without '#'");
        return bare;
    };

    std::vector<std::array<std::string, 3>> caps;  // node, node, value
    bool open = false;
    bool closed = false;
    int devices = 0;
    for (const Statement& statement : read_statements(magic_netlist)) {
        const std::vector<std::string>& tokens = statement.words;
        const std::string keyword = lower(tokens.front());
        if (closed) fail(magic_netlist, statement.line, "'" + tokens.front() + "' after the .ends of " + name);
        if (keyword == ".subckt") {
            if (open) fail(magic_netlist, statement.line, "a second .subckt inside " + name);
            if (tokens.size() < 3 || tokens[1] != name)
                fail(magic_netlist, statement.line, "the netlist of " + cell + " opens no .subckt " + name + " with ports");
            std::string line = ".subckt " + name;
            for (std::size_t k = 2; k < tokens.size(); ++k) line += " " + node(tokens[k], statement.line);
            lines.push_back(line);
            open = true;
            continue;
        }
        if (!open) fail(magic_netlist, statement.line, "'" + tokens.front() + "' outside the .subckt of " + name);
        if (keyword == ".ends") {
            if (devices == 0) fail(magic_netlist, statement.line, name + " holds no devices");

            // Magic writes the caps in another order on each run, so they are sorted
            std::sort(caps.begin(), caps.end());
            for (std::size_t k = 0; k < caps.size(); ++k)
                lines.push_back("C" + std::to_string(k) + " " + caps[k][0] + " " + caps[k][1] + " " + caps[k][2]);
            lines.push_back(".ends " + name);
            closed = true;
            continue;
        }

        // devices: name, drain, gate, source, body, model, parameters
        if (keyword.front() == 'x') {
            if (tokens.size() < 7) fail(magic_netlist, statement.line, "device " + tokens.front() + " has too few fields");
            std::string line = tokens[0];
            for (std::size_t k = 1; k <= 4; ++k) line += " " + node(tokens[k], statement.line);
            line += " " + tokens[5];
            for (std::size_t k = 6; k < tokens.size(); ++k) {
                if (tokens[k].find('=') == std::string::npos)
                    fail(magic_netlist, statement.line, "device " + tokens.front() + " parameter '" + tokens[k] + "' has no value");
                line += " " + tokens[k];
            }
            lines.push_back(line);
            ++devices;
            continue;
        }
        if (keyword.front() == 'c') {
            if (tokens.size() != 4) fail(magic_netlist, statement.line, "capacitor " + tokens.front() + " needs two nodes and a value");
            const std::string value = farads(tokens[3], magic_netlist, statement.line);
            const std::string first = node(tokens[1], statement.line);
            const std::string second = node(tokens[2], statement.line);
            if (value.empty()) continue;
            caps.push_back({std::min(first, second), std::max(first, second), value});
            continue;
        }
        fail(magic_netlist, statement.line, "element " + tokens.front() + " is no device or capacitor");
    }
    if (!closed) fail(magic_netlist, 0, "the netlist of " + cell + " has no .ends");
    return lines;
}

std::string extracted_cells(const stack::KitPaths& kit, const std::string& cache, const std::string& script,
                            const std::vector<std::string>& cells) {
    // key
    const std::string version = views::magic_version((fs::path(cache) / "cells").string());
    std::string material = "format " + std::to_string(kCellExtractionFormat) + "\nmagic " + version + "\n";
    material += "tech " + stack::file_sha256(kit.magic_tech) + "\nscript " + stack::file_sha256(script) + "\n";
    for (const auto& cell : cells) material += cell + " " + stack::file_sha256(cell_layout(kit, cell)) + "\n";
    const std::string key = stack::sha256_hex(material);
    const fs::path folder = fs::path(cache) / "cells" / key;
    const fs::path netlist = folder / "cells.spice";
    if (fs::is_regular_file(netlist)) return netlist.string();

    // one work folder per process, so benches side by side never share one
    stack::make_folder(folder.string(), "the extracted cells");
    const fs::path work = folder / ("work." + std::to_string(::getpid()));
    fs::remove_all(work);
    stack::make_folder(work.string(), "Magic's extraction of the cells");
    std::string text = "* The cells " + (cells.empty() ? std::string() : cells.front());
    for (std::size_t k = 1; k < cells.size(); ++k) text += (k + 1 == cells.size() ? " and " : ", ") + cells[k];
    text += ", extracted from the kit's layout with capacitance only\n";
    text += "* generated by xtalk with scripts/magic_cell_extract.tcl and Magic " + version + "; do not edit\n";
    for (const auto& cell : cells) {
        const fs::path copy = work / (kit_cell_name(cell) + ".mag");
        fs::copy_file(cell_layout(kit, cell), copy, fs::copy_options::overwrite_existing);
        const std::string written = views::run_magic_layout(copy.string(), script);
        text += "* " + kit_cell_name(cell) + "\n";
        for (const auto& line : cell_subckt(written, cell)) text += line + "\n";
    }
    stack::write_atomically(netlist.string(), text, "netlist of the extracted cells");
    fs::remove_all(work);
    return netlist.string();
}

}  // namespace xtalk::spice
