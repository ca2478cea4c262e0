#pragma once

#include <string>
#include <vector>

namespace xtalk::spice {

// one SPICE statement, its continuation lines joined
struct Statement {
    std::vector<std::string> words;
    int line = 0;  // the first, when continued
};

// The statements of a netlist file. '*' lines and every word from one that
// starts with '$' are comments, which Magic's ext2spice writes after some
// caps ("$ **FLOATING"). Throws naming the file for one it cannot read, and
// the line for a continuation with nothing to continue.
std::vector<Statement> read_statements(const std::string& path);

}  // namespace xtalk::spice
