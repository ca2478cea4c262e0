#include "bench/liberty_tables.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

#include "stack/stack.h"

namespace xtalk::stack {

namespace {

struct Attribute {
    std::string name;
    std::string value;
    int line = 0;
};

struct Complex {
    std::string name;
    std::vector<std::string> values;
    int line = 0;
};

struct Group {
    std::string type;
    std::vector<std::string> arguments;
    int line = 0;
    std::vector<Attribute> attributes;
    std::vector<Complex> complex;
    std::vector<Group> groups;
};

std::string trimmed(const std::string& text) {
    const std::size_t first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos) return "";
    return text.substr(first, text.find_last_not_of(" \t\r\n") - first + 1);
}

std::string unquoted(std::string text) {
    text = trimmed(text);
    if (text.size() >= 2 && text.front() == '"' && text.back() == '"') text = text.substr(1, text.size() - 2);
    return text;
}

// Parses the library group with every attribute and group in it, except the
// cell groups that are not wanted, which are skipped brace by brace.
class Parser {
public:
    Parser(std::string path, const std::string& text, const std::set<std::string>& cells)
        : path_(std::move(path)), text_(text), cells_(cells) {}

    Group library() {
        skip_space();
        if (done()) fail("no library group");
        Group root;
        if (!statement(root) || root.groups.size() != 1 || root.groups[0].type != "library")
            fail("the file does not open with a library group");
        skip_space();
        if (!done()) fail("text after the library group");
        return std::move(root.groups[0]);
    }

private:
    [[noreturn]] void fail(const std::string& message) const { fail_at(line_, message); }

    [[noreturn]] void fail_at(int line, const std::string& message) const {
        throw std::runtime_error(path_ + ":" + std::to_string(line) + ": " + message);
    }

    bool done() const { return at_ >= text_.size(); }

    void step() {
        if (text_[at_] == '\n') ++line_;
        ++at_;
    }

    // spaces, comments and the backslash that continues a line
    void skip_space() {
        while (!done()) {
            const char c = text_[at_];
            if (std::isspace(static_cast<unsigned char>(c)) || c == '\\') {
                step();
            } else if (text_.compare(at_, 2, "/*") == 0) {
                const int opened = line_;
                while (!done() && text_.compare(at_, 2, "*/") != 0) step();
                if (done()) fail_at(opened, "comment is not closed");
                at_ += 2;
            } else if (text_.compare(at_, 2, "//") == 0) {
                while (!done() && text_[at_] != '\n') step();
            } else {
                return;
            }
        }
    }

    void quoted(std::string& into) {
        const int opened = line_;
        into += text_[at_];
        step();
        while (!done() && text_[at_] != '"') {
            into += text_[at_];
            step();
        }
        if (done()) fail_at(opened, "quoted text is not closed");
        into += '"';
        step();
    }

    std::string identifier() {
        const std::size_t start = at_;
        while (!done() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_' || text_[at_] == '.'))
            step();
        if (at_ == start) fail(std::string("unexpected '") + text_[at_] + "'");
        return text_.substr(start, at_ - start);
    }

    // from '(' to its ')', split at commas outside quotes
    std::vector<std::string> arguments() {
        const int opened = line_;
        step();
        std::vector<std::string> result;
        std::string current;
        while (true) {
            skip_space();
            if (done()) fail_at(opened, "'(' is not closed");
            const char c = text_[at_];
            if (c == '"') {
                quoted(current);
            } else if (c == ',' || c == ')') {
                step();
                result.push_back(unquoted(current));
                current.clear();
                if (c == ')') break;
            } else if (c == '{' || c == '}' || c == ';' || c == '(') {
                fail(std::string("'") + c + "' inside an argument list opened at line " + std::to_string(opened));
            } else {
                while (!done() && !std::isspace(static_cast<unsigned char>(text_[at_])) &&
                       std::string(",)\"{};(\\").find(text_[at_]) == std::string::npos) {
                    current += text_[at_];
                    step();
                }
                if (!done() && std::isspace(static_cast<unsigned char>(text_[at_]))) current += ' ';
            }
        }
        if (result.size() == 1 && result[0].empty()) result.clear();
        return result;
    }

    void skip_group() {
        const int opened = line_;
        int depth = 0;
        while (true) {
            skip_space();
            if (done()) fail_at(opened, "group is not closed");
            const char c = text_[at_];
            if (c == '"') {
                std::string ignored;
                quoted(ignored);
                continue;
            }
            step();
            if (c == '{') ++depth;
            if (c == '}' && --depth == 0) return;
        }
    }

    // Adds one attribute or group to the parent; false at the parent's '}'.
    bool statement(Group& parent) {
        if (text_[at_] == '}') return false;
        const int line = line_;
        const std::string name = identifier();
        skip_space();
        if (done()) fail_at(line, "'" + name + "' has no value");

        if (text_[at_] == ':') {
            step();
            std::string value;
            while (!done() && text_[at_] != ';' && text_[at_] != '\n') {
                if (text_[at_] == '"') {
                    quoted(value);
                } else {
                    value += text_[at_];
                    step();
                }
            }
            if (!done() && text_[at_] == ';') step();
            value = unquoted(value);
            if (value.empty()) fail_at(line, "'" + name + "' has an empty value");
            parent.attributes.push_back({name, value, line});
            return true;
        }
        if (text_[at_] != '(') fail_at(line, "'" + name + "' is neither an attribute nor a group");

        std::vector<std::string> values = arguments();
        skip_space();
        if (done() || text_[at_] != '{') {
            if (!done() && text_[at_] == ';') step();
            parent.complex.push_back({name, values, line});
            return true;
        }

        if (name == "cell" && (values.size() != 1 || !cells_.count(values[0]))) {
            skip_group();
            return true;
        }
        step();
        Group group{name, values, line, {}, {}, {}};
        while (true) {
            skip_space();
            if (done()) fail_at(line, "group " + name + " is not closed");
            if (!statement(group)) {
                step();
                break;
            }
        }
        parent.groups.push_back(std::move(group));
        return true;
    }

    std::string path_;
    const std::string& text_;
    const std::set<std::string>& cells_;
    std::size_t at_ = 0;
    int line_ = 1;
};

[[noreturn]] void fail(const std::string& path, int line, const std::string& message) {
    throw std::runtime_error(path + (line > 0 ? ":" + std::to_string(line) : "") + ": " + message);
}

const Attribute* attribute(const Group& group, const std::string& name, const std::string& path) {
    const Attribute* found = nullptr;
    for (const auto& entry : group.attributes) {
        if (entry.name != name) continue;
        if (found)
            fail(path, entry.line, "second " + name + " in the " + group.type + " group from line " +
                                       std::to_string(group.line));
        found = &entry;
    }
    return found;
}

const Complex* complex(const Group& group, const std::string& name, const std::string& path) {
    const Complex* found = nullptr;
    for (const auto& entry : group.complex) {
        if (entry.name != name) continue;
        if (found)
            fail(path, entry.line, "second " + name + " in the " + group.type + " group from line " +
                                       std::to_string(group.line));
        found = &entry;
    }
    return found;
}

std::vector<double> numbers(const std::string& text, const std::string& path, int line, const std::string& what) {
    std::vector<double> result;
    std::stringstream stream(text);
    std::string token;
    while (std::getline(stream, token, ',')) {
        token = trimmed(token);
        const char* begin = token.c_str();
        char* end = nullptr;
        errno = 0;
        const double value = std::strtod(begin, &end);
        if (token.empty() || end != begin + token.size() || errno != 0 || !std::isfinite(value))
            fail(path, line, what + ": '" + token + "' is not a number");
        result.push_back(value);
    }
    return result;
}

std::vector<double> index(const Group& table, const std::string& name, double scale, const std::string& path) {
    const Complex* entry = complex(table, name, path);
    if (!entry) fail(path, table.line, table.type + " has no " + name + " of its own");
    if (entry->values.size() != 1) fail(path, entry->line, name + " is not one quoted list");
    std::vector<double> values = numbers(entry->values[0], path, entry->line, name);
    if (values.size() < 2) fail(path, entry->line, name + " has fewer than two points");
    for (std::size_t k = 1; k < values.size(); ++k)
        if (!(values[k] > values[k - 1])) fail(path, entry->line, name + " does not rise strictly");
    for (double& value : values) value *= scale;
    return values;
}

const Group* find_group(const Group& parent, const std::string& type, const std::string& argument) {
    for (const auto& group : parent.groups)
        if (group.type == type && group.arguments.size() == 1 && group.arguments[0] == argument) return &group;
    return nullptr;
}

LibertyTable read_table(const Group& library, const Group& timing, const std::string& name,
                        const LibertyHeader& units, const std::string& path, const std::string& where) {
    const Group* found = nullptr;
    for (const auto& group : timing.groups) {
        if (group.type != name) continue;
        if (found)
            fail(path, group.line, "second " + name + " in " + where + ", the first at line " + std::to_string(found->line));
        found = &group;
    }
    if (!found) fail(path, timing.line, where + " has no " + name + " table");
    const Group& group = *found;

    // the template fixes which index is the transition
    if (group.arguments.size() != 1) fail(path, group.line, name + " names no template");
    const Group* layout = find_group(library, "lu_table_template", group.arguments[0]);
    if (!layout) fail(path, group.line, name + " uses template " + group.arguments[0] + ", which the library lacks");
    const Attribute* first = attribute(*layout, "variable_1", path);
    const Attribute* second = attribute(*layout, "variable_2", path);
    if (!first || first->value != "input_net_transition" || !second ||
        second->value != "total_output_net_capacitance")
        fail(path, layout->line,
             "template " + group.arguments[0] +
                 " does not put input_net_transition on index_1 and total_output_net_capacitance on index_2");

    LibertyTable table;
    table.name = name;
    table.path = path;
    table.line = group.line;
    table.transitions = index(group, "index_1", units.time_unit_ns, path);
    table.loads = index(group, "index_2", units.cap_unit_pf, path);

    const Complex* values = complex(group, "values", path);
    if (!values) fail(path, group.line, name + " has no values");
    if (values->values.size() != table.transitions.size())
        fail(path, values->line,
             name + " has " + std::to_string(values->values.size()) + " rows of values for " +
                 std::to_string(table.transitions.size()) + " points of index_1");
    for (const auto& text : values->values) {
        std::vector<double> row = numbers(text, path, values->line, name + " values");
        if (row.size() != table.loads.size())
            fail(path, values->line,
                 name + " row " + std::to_string(table.values.size() + 1) + " has " + std::to_string(row.size()) +
                     " values for " + std::to_string(table.loads.size()) + " points of index_2");
        for (double& value : row) value *= units.time_unit_ns;
        table.values.push_back(row);
    }
    return table;
}

bool relates_to(const Group& timing, const std::string& pin, const std::string& path) {
    const Attribute* related = attribute(timing, "related_pin", path);
    if (!related) fail(path, timing.line, "timing group without a related_pin");
    std::istringstream pins(related->value);
    std::string name;
    while (pins >> name)
        if (name == pin) return true;
    return false;
}

std::string timing_type(const Group& timing, const std::string& path) {
    const Attribute* type = attribute(timing, "timing_type", path);
    return type ? type->value : "combinational";
}

// where in the interval list the value lies, and how far along its interval
std::pair<std::size_t, double> locate(const std::vector<double>& points, double value, const LibertyTable& table,
                                      const char* what, const char* unit) {
    if (points.size() < 2) fail(table.path, table.line, table.name + " has fewer than two points on an index");
    if (!(value >= points.front() && value <= points.back())) {
        char text[200];
        std::snprintf(text, sizeof text, "%s %.6g %s lies outside the table's %.6g to %.6g", what, value, unit,
                      points.front(), points.back());
        fail(table.path, table.line, table.name + ": " + text);
    }
    std::size_t k = static_cast<std::size_t>(std::upper_bound(points.begin(), points.end(), value) - points.begin());
    k = std::min(k, points.size() - 1) - 1;
    return {k, (value - points[k]) / (points[k + 1] - points[k])};
}

}  // namespace

double LibertyTable::at(double transition, double load) const {
    const auto [row, down] = locate(transitions, transition, *this, "input transition", "ns");
    const auto [column, across] = locate(loads, load, *this, "load", "pF");
    const double low = values[row][column] + across * (values[row][column + 1] - values[row][column]);
    const double high = values[row + 1][column] + across * (values[row + 1][column + 1] - values[row + 1][column]);
    return low + down * (high - low);
}

std::vector<ArcTables> read_arc_tables(const std::string& path, const std::vector<ArcRequest>& arcs) {
    const LibertyHeader units = read_liberty_header(path);
    std::ifstream input(path, std::ios::binary);
    if (!input) throw std::runtime_error(path + ": cannot open the Liberty file");
    std::stringstream buffer;
    buffer << input.rdbuf();
    if (input.bad()) throw std::runtime_error(path + ": read failed");
    const std::string text = buffer.str();

    std::set<std::string> cells;
    for (const auto& arc : arcs) cells.insert(arc.cell);
    const Group library = Parser(path, text, cells).library();

    std::vector<ArcTables> result;
    for (const auto& arc : arcs) {
        const Group* cell = nullptr;
        for (const auto& group : library.groups) {
            if (group.type != "cell" || group.arguments.size() != 1 || group.arguments[0] != arc.cell) continue;
            if (cell) fail(path, group.line, "second cell " + arc.cell + ", the first at line " + std::to_string(cell->line));
            cell = &group;
        }
        if (!cell) fail(path, 0, "no cell " + arc.cell);
        const Group* pin = find_group(*cell, "pin", arc.pin);
        if (!pin) fail(path, cell->line, "cell " + arc.cell + " has no pin " + arc.pin);

        const std::string where = arc.cell + " " + arc.pin + " from " + arc.related_pin + " (" + arc.timing_type + ")";
        const Group* timing = nullptr;
        for (const auto& group : pin->groups) {
            if (group.type != "timing" || !relates_to(group, arc.related_pin, path) ||
                timing_type(group, path) != arc.timing_type)
                continue;
            if (timing)
                fail(path, group.line, "second timing group for " + where + ", the first at line " + std::to_string(timing->line));
            timing = &group;
        }
        if (!timing) fail(path, pin->line, "no timing group for " + where);

        ArcTables tables;
        tables.arc = arc;
        tables.path = path;
        tables.line = timing->line;
        const std::string place = "the timing group of " + where;
        tables.cell_rise = read_table(library, *timing, "cell_rise", units, path, place);
        tables.cell_fall = read_table(library, *timing, "cell_fall", units, path, place);
        tables.rise_transition = read_table(library, *timing, "rise_transition", units, path, place);
        tables.fall_transition = read_table(library, *timing, "fall_transition", units, path, place);
        result.push_back(std::move(tables));
    }
    return result;
}

ArcTables read_arc_tables(const std::string& path, const ArcRequest& arc) {
    return read_arc_tables(path, std::vector<ArcRequest>{arc}).front();
}

}  // namespace xtalk::stack
