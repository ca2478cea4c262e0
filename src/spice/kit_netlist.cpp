#include "spice/kit_netlist.h"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

#include "stack/text.h"

namespace xtalk::spice {

namespace {

using stack::text::lower;
using stack::text::words;
[[noreturn]] void fail(const std::string& path, int line, const std::string& message) {
    throw std::runtime_error(path + (line > 0 ? ":" + std::to_string(line) : "") + ": " + message);
}

// one statement with its continuation lines joined
struct Statement {
    std::vector<std::string> words;
    int first = 0;  // 1-based physical lines
    int last = 0;
};

struct Block {
    std::string name;  // as written
    int first = 0;
};

}  // namespace

std::map<std::string, KitCell> read_kit_cells(const std::string& path, const std::vector<std::string>& cells) {
    std::ifstream input(path, std::ios::binary);
    if (!input) throw std::runtime_error(path + ": cannot open the kit netlist");
    std::vector<std::string> physical;
    std::string line;
    while (std::getline(input, line)) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        physical.push_back(line);
    }
    if (input.bad()) throw std::runtime_error(path + ": read failed");

    // wanted subckt name, lowered, to short name
    std::map<std::string, std::string> wanted;
    for (const auto& cell : cells) wanted[lower(kit_cell_name(cell))] = cell;

    // statements, continuation lines joined
    std::vector<Statement> statements;
    for (std::size_t k = 0; k < physical.size(); ++k) {
        const int number = static_cast<int>(k) + 1;
        std::vector<std::string> tokens = words(physical[k]);
        if (tokens.empty() || tokens.front().front() == '*') continue;
        if (tokens.front().front() == '+') {
            if (statements.empty()) fail(path, number, "continuation line with nothing to continue");
            tokens.front().erase(0, 1);
            if (tokens.front().empty()) tokens.erase(tokens.begin());
            Statement& previous = statements.back();
            previous.words.insert(previous.words.end(), tokens.begin(), tokens.end());
            previous.last = number;
            continue;
        }
        statements.push_back({tokens, number, number});
    }

    std::map<std::string, KitCell> found;
    std::vector<Block> open;
    std::size_t devices = 0;
    for (const Statement& statement : statements) {
        const std::string keyword = lower(statement.words.front());
        const bool in_wanted = !open.empty() && wanted.count(lower(open.back().name));

        if (keyword == ".subckt") {
            if (statement.words.size() < 2) fail(path, statement.first, ".subckt without a name");
            if (in_wanted)
                fail(path, statement.first,
                     "cell " + open.back().name + " from line " + std::to_string(open.back().first) +
                         " is truncated: .subckt " + statement.words[1] + " comes before its .ends");
            open.push_back({statement.words[1], statement.first});
            devices = 0;

            auto entry = wanted.find(lower(statement.words[1]));
            if (entry == wanted.end()) continue;
            if (found.count(entry->second))
                fail(path, statement.first,
                     "second definition of " + statement.words[1] + ", the first is at line " +
                         std::to_string(found[entry->second].first_line));
            KitCell& cell = found[entry->second];
            cell.cell = entry->second;
            cell.name = statement.words[1];
            cell.first_line = statement.first;
            for (std::size_t k = 2; k < statement.words.size(); ++k) {
                const std::string& word = statement.words[k];
                if (word.find('=') != std::string::npos || lower(word) == "params:") break;
                cell.ports.push_back(word);
            }
            if (cell.ports.empty()) fail(path, statement.first, statement.words[1] + " has no ports");
            continue;
        }

        if (keyword == ".ends") {
            if (open.empty()) fail(path, statement.first, ".ends without a .subckt");
            if (statement.words.size() > 1 && lower(statement.words[1]) != lower(open.back().name))
                fail(path, statement.first,
                     ".ends " + statement.words[1] + " closes " + open.back().name + " from line " +
                         std::to_string(open.back().first));
            if (in_wanted) {
                KitCell& cell = found[wanted.at(lower(open.back().name))];
                if (devices == 0) fail(path, statement.first, cell.name + " holds no devices");
                cell.lines.assign(physical.begin() + (cell.first_line - 1), physical.begin() + statement.last);
            }
            open.pop_back();
            continue;
        }

        if (in_wanted && (keyword == ".end" || keyword == ".endl"))
            fail(path, statement.first,
                 "cell " + open.back().name + " from line " + std::to_string(open.back().first) +
                     " is truncated: " + statement.words.front() + " comes before its .ends");
        if (keyword.front() != '.') ++devices;
    }

    if (!open.empty() && wanted.count(lower(open.back().name)))
        fail(path, 0,
             "cell " + open.back().name + " from line " + std::to_string(open.back().first) +
                 " is truncated: the file ends before its .ends");
    for (const auto& cell : cells)
        if (!found.count(cell)) fail(path, 0, "no .subckt " + kit_cell_name(cell));
    return found;
}

KitCell read_kit_cell(const std::string& path, const std::string& cell) {
    return read_kit_cells(path, {cell}).at(cell);
}

}  // namespace xtalk::spice
