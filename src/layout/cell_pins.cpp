#include "layout/cell_pins.h"

#include <cctype>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace xtalk::layout {

namespace {

const std::string kPrefix = "sky130_fd_sc_hd__";

struct Group {
    std::string kind;
    std::string name;
};

// Liberty statement tokens: words, quoted strings (kept without quotes) and
// single punctuation characters.
class Scanner {
public:
    Scanner(const std::string& text, const std::string& path) : text_(text), path_(path) {}

    // false at the end of the text
    bool next(std::string& token, bool& quoted) {
        skip_space();
        if (position_ >= text_.size()) return false;
        quoted = false;
        const char first = text_[position_];
        if (first == '"') {
            const std::size_t close = text_.find('"', position_ + 1);
            if (close == std::string::npos) fail("unterminated string");
            token = text_.substr(position_ + 1, close - position_ - 1);
            line_ += count_lines(position_, close);
            position_ = close + 1;
            quoted = true;
        } else if (std::string("(){}:;,").find(first) != std::string::npos) {
            token = std::string(1, first);
            ++position_;
        } else {
            const std::size_t start = position_;
            while (position_ < text_.size() && !std::isspace(static_cast<unsigned char>(text_[position_])) &&
                   std::string("(){}:;,\"").find(text_[position_]) == std::string::npos) {
                ++position_;
            }
            token = text_.substr(start, position_ - start);
        }
        return true;
    }

    [[noreturn]] void fail(const std::string& message) const {
        throw std::runtime_error(path_ + ":" + std::to_string(line_) + ": " + message);
    }

private:
    // blanks, comments and backslash line continuations
    void skip_space() {
        while (position_ < text_.size()) {
            const char current = text_[position_];
            if (current == '\n') {
                ++line_;
                ++position_;
            } else if (std::isspace(static_cast<unsigned char>(current)) || current == '\\') {
                ++position_;
            } else if (text_.compare(position_, 2, "/*") == 0) {
                const std::size_t close = text_.find("*/", position_ + 2);
                if (close == std::string::npos) fail("unterminated comment");
                line_ += count_lines(position_, close);
                position_ = close + 2;
            } else {
                return;
            }
        }
    }

    int count_lines(std::size_t from, std::size_t to) const {
        int lines = 0;
        for (std::size_t index = from; index < to; ++index) lines += text_[index] == '\n';
        return lines;
    }

    const std::string& text_;
    const std::string& path_;
    std::size_t position_ = 0;
    int line_ = 1;
};

}  // namespace

CellPins read_cell_pins(const std::string& liberty_path, const std::vector<std::string>& cells) {
    std::ifstream input(liberty_path);
    if (!input) throw std::runtime_error(liberty_path + ": cannot open Liberty file");
    std::ostringstream buffer;
    buffer << input.rdbuf();
    const std::string text = buffer.str();

    std::set<std::string> wanted;
    for (const std::string& cell : cells) wanted.insert(kPrefix + cell);

    CellPins pins;
    std::vector<Group> groups;
    std::vector<std::string> statement;
    Scanner scanner(text, liberty_path);
    std::string token;
    bool quoted = false;

    // A pin counts only directly inside a wanted cell, which leaves out the
    // copies of the pins that a test_cell group holds.
    auto current_pin = [&]() -> CellPin* {
        if (groups.size() != 3 || groups[1].kind != "cell" || groups[2].kind != "pin") return nullptr;
        if (!wanted.count(groups[1].name)) return nullptr;
        return &pins[groups[1].name.substr(kPrefix.size())].back();
    };

    // the pin whose timing group is open, under a wanted cell
    auto current_timing_pin = [&]() -> CellPin* {
        if (groups.size() != 4 || groups[1].kind != "cell" || groups[2].kind != "pin" || groups[3].kind != "timing")
            return nullptr;
        if (!wanted.count(groups[1].name)) return nullptr;
        return &pins[groups[1].name.substr(kPrefix.size())].back();
    };

    while (scanner.next(token, quoted)) {
        if (quoted || (token != "{" && token != "}" && token != ";")) {
            statement.push_back(token);
            continue;
        }

        if (token == "{") {
            // header: kind ( name ... )
            Group group;
            if (statement.empty()) scanner.fail("group without a name");
            group.kind = statement[0];
            if (statement.size() >= 3 && statement[1] == "(" && statement[2] != ")") group.name = statement[2];
            groups.push_back(group);

            if (groups.size() == 2 && group.kind == "cell" && wanted.count(group.name)) {
                const std::string short_name = group.name.substr(kPrefix.size());
                if (pins.count(short_name)) scanner.fail("cell " + group.name + " defined twice");
                pins[short_name];
            }
            if (groups.size() == 3 && group.kind == "pin" && groups[1].kind == "cell" &&
                wanted.count(groups[1].name)) {
                pins[groups[1].name.substr(kPrefix.size())].push_back({group.name, "", false, {}});
            }
            if (CellPin* pin = current_timing_pin()) pin->timing.emplace_back();
        } else if (token == "}") {
            if (groups.empty()) scanner.fail("unbalanced '}'");
            if (CellPin* pin = current_pin(); pin && pin->direction.empty()) {
                scanner.fail("pin " + pin->name + " of " + groups[1].name + " has no direction");
            }
            groups.pop_back();
        } else if (CellPin* pin = current_pin(); pin && statement.size() == 3 && statement[1] == ":") {
            if (statement[0] == "direction") pin->direction = statement[2];
            if (statement[0] == "clock") pin->clock = statement[2] == "true";
        } else if (CellPin* pin = current_timing_pin(); pin && statement.size() == 3 && statement[1] == ":") {
            TimingArc& arc = pin->timing.back();
            if (statement[0] == "related_pin") arc.related_pin = statement[2];
            if (statement[0] == "timing_type") arc.type = statement[2];
            if (statement[0] == "timing_sense") arc.sense = statement[2];
        }
        statement.clear();
    }
    if (!groups.empty()) scanner.fail("file ends inside group " + groups.back().kind);

    for (const std::string& cell : cells) {
        if (!pins.count(cell)) {
            throw std::runtime_error(liberty_path + ": cell " + kPrefix + cell + " not found");
        }
    }
    return pins;
}

}  // namespace xtalk::layout
