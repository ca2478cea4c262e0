#include "spice/netlist_statements.h"

#include <algorithm>
#include <fstream>
#include <stdexcept>

#include "stack/text.h"

namespace xtalk::spice {

namespace {

[[noreturn]] void fail(const std::string& path, int line, const std::string& message) {
    throw std::runtime_error(path + (line > 0 ? ":" + std::to_string(line) : "") + ": " + message);
}

}  // namespace

std::vector<Statement> read_statements(const std::string& path) {
    std::ifstream input(path, std::ios::binary);
    if (!input) fail(path, 0, "cannot open the netlist");

    std::vector<Statement> statements;
    std::string text;
    for (int line = 1; std::getline(input, text); ++line) {
        std::vector<std::string> tokens = stack::text::words(text);

        // Magic ends the capacitors of floating nodes with "$ **FLOATING", an inline comment
        const auto comment =
            std::find_if(tokens.begin(), tokens.end(), [](const std::string& word) { return word.front() == '$'; });
        tokens.erase(comment, tokens.end());
        if (tokens.empty() || tokens.front().front() == '*') continue;

        if (tokens.front().front() == '+') {
            if (statements.empty()) fail(path, line, "continuation line with nothing to continue");
            tokens.front().erase(0, 1);
            if (tokens.front().empty()) tokens.erase(tokens.begin());
            auto& previous = statements.back().words;
            previous.insert(previous.end(), tokens.begin(), tokens.end());
            continue;
        }
        statements.push_back({tokens, line});
    }
    if (input.bad()) fail(path, 0, "read failed");
    return statements;
}

}  // namespace xtalk::spice
