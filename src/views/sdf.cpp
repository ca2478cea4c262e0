#include "views/sdf.h"

#include "stack/calibration_cache.h"

#include <algorithm>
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

struct Timescale {
    double seconds;
    const char* text;
};

const Timescale kTimescales[] = {
    {1.0, "1s"},      {10.0, "10s"},    {100.0, "100s"},  {1e-3, "1ms"},  {1e-2, "10ms"},  {1e-1, "100ms"},
    {1e-6, "1us"},    {1e-5, "10us"},   {1e-4, "100us"},  {1e-9, "1ns"},  {1e-8, "10ns"},  {1e-7, "100ns"},
    {1e-12, "1ps"},   {1e-11, "10ps"},  {1e-10, "100ps"}, {1e-15, "1fs"}, {1e-14, "10fs"}, {1e-13, "100fs"},
};

// The two parts of a stage come from a subtraction, so an equal stage can come
// back unequal by a few ulps. This is far below the 1 fs the file resolves.
constexpr double kStageRounding = 1e-21;

std::string general(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

// delays in the file's unit, to 1 fs
struct Scale {
    double unit = 1e-9;
    int decimals = 6;

    std::string text(double seconds) const {
        double value = seconds / unit;
        if (std::abs(value) < 0.5 * std::pow(10.0, -decimals)) value = 0.0;
        char buffer[64];
        std::snprintf(buffer, sizeof buffer, "%.*f", decimals, value);
        return buffer;
    }
};

std::string triple_text(const SdfTriple& triple, const Scale& scale) {
    return "(" + scale.text(triple.min) + ":" + scale.text(triple.typ) + ":" + scale.text(triple.max) + ")";
}

const Timescale& timescale_of(double seconds) {
    for (const auto& scale : kTimescales) {
        if (std::abs(seconds - scale.seconds) <= 1e-9 * scale.seconds) return scale;
    }
    throw std::runtime_error("SDF: time unit of " + general(seconds) + " s has no TIMESCALE (1, 10 or 100 of s to fs)");
}

bool identifier(const std::string& name) {
    if (name.empty()) return false;
    for (char c : name) {
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_') return false;
    }
    return true;
}

void check_identifier(const std::string& name, const std::string& what, const std::string& net) {
    if (name.empty()) throw std::runtime_error("SDF: empty " + what + " of net '" + net + "'");
    if (!identifier(name))
        throw std::runtime_error("SDF: " + what + " '" + name + "' of net " + net +
                                 " holds a character other than a letter, digit or '_'");
}

void check_quoted(const std::string& text, const std::string& what) {
    if (text.empty()) throw std::runtime_error("SDF: empty " + what);
    if (text.find_first_of("\"\n\r\\") != std::string::npos)
        throw std::runtime_error("SDF: " + what + " '" + text + "' holds a quote, backslash or line break");
}

void check_arc(const SdfArc& arc, const std::string& part, const std::string& net) {
    auto check = [&](double value, const std::string& edge, const std::string& member) {
        if (!std::isfinite(value) || std::abs(value) >= 1.0)
            throw std::runtime_error("SDF: " + part + " " + member + " of net " + net + " " + edge + " is " +
                                     general(value) + " s, which is not a finite delay under 1 s");
    };
    for (const auto& [edge, triple] : {std::make_pair("rise", arc.rise), std::make_pair("fall", arc.fall)}) {
        check(triple.min, edge, "min");
        check(triple.typ, edge, "typ");
        check(triple.max, edge, "max");
    }
}

void check_stage(const SdfTriple& driver, const SdfTriple& wire, const std::string& net, const std::string& edge) {
    SdfTriple stage{driver.min + wire.min, driver.typ + wire.typ, driver.max + wire.max};
    if (stage.min > stage.typ + kStageRounding || stage.typ > stage.max + kStageRounding)
        throw std::runtime_error("SDF: stage of net " + net + " " + edge + " is out of order, min " +
                                 general(stage.min) + " s, typ " + general(stage.typ) + " s, max " +
                                 general(stage.max) + " s (IOPATH plus INTERCONNECT)");
}

}  // namespace

std::string sdf_text(const SdfHeader& header, const std::vector<SdfNet>& nets) {
    // header
    check_quoted(header.design, "DESIGN");
    check_quoted(header.program, "PROGRAM");
    check_quoted(header.version, "VERSION");
    check_quoted(header.process, "PROCESS");
    if (!identifier(header.design))
        throw std::runtime_error("SDF: design '" + header.design + "' is also the top CELLTYPE and must be a plain name");
    if (!std::isfinite(header.voltage)) throw std::runtime_error("SDF: voltage is " + general(header.voltage));
    if (!std::isfinite(header.temperature))
        throw std::runtime_error("SDF: temperature is " + general(header.temperature));
    for (const auto& note : header.notes) {
        if (note.find_first_of("\n\r") != std::string::npos)
            throw std::runtime_error("SDF: note '" + note + "' holds a line break");
    }
    const Timescale& timescale = timescale_of(header.time_unit);
    Scale scale;
    scale.unit = timescale.seconds;
    scale.decimals = std::max(0, static_cast<int>(std::lround(std::log10(timescale.seconds / 1e-15))));

    // nets
    if (nets.empty()) throw std::runtime_error("SDF: no nets for design " + header.design);
    std::set<std::string> names;
    std::map<std::string, std::string> drivers;
    for (const auto& net : nets) {
        if (net.net.empty()) throw std::runtime_error("SDF: a net has an empty name");
        if (!names.insert(net.net).second) throw std::runtime_error("SDF: net " + net.net + " is given twice");
        check_identifier(net.driver_instance, "driver instance", net.net);
        check_quoted(net.driver_cell, "driver cell of net " + net.net);
        check_identifier(net.launch_pin, "launch pin", net.net);
        check_identifier(net.output_pin, "output pin", net.net);
        check_identifier(net.receiver_instance, "receiver instance", net.net);
        check_identifier(net.receiver_pin, "receiver pin", net.net);
        auto [driver, inserted] = drivers.emplace(net.driver_instance, net.net);
        if (!inserted)
            throw std::runtime_error("SDF: driver instance " + net.driver_instance + " drives nets " + driver->second +
                                     " and " + net.net);
        check_arc(net.iopath, "IOPATH", net.net);
        check_arc(net.interconnect, "INTERCONNECT", net.net);
        check_stage(net.iopath.rise, net.interconnect.rise, net.net, "rise");
        check_stage(net.iopath.fall, net.interconnect.fall, net.net, "fall");
    }

    std::ostringstream out;
    out << "(DELAYFILE\n";
    out << "  (SDFVERSION \"3.0\")\n";
    out << "  (DESIGN \"" << header.design << "\")\n";
    out << "  (VENDOR \"xtalk\")\n";
    out << "  (PROGRAM \"" << header.program << "\")\n";
    out << "  (VERSION \"" << header.version << "\")\n";
    out << "  (DIVIDER /)\n";
    std::string voltage = general(header.voltage);
    out << "  (VOLTAGE " << voltage << ':' << voltage << ':' << voltage << ")\n";
    out << "  (PROCESS \"" << header.process << "\")\n";
    std::string temperature = general(header.temperature);
    out << "  (TEMPERATURE " << temperature << ':' << temperature << ':' << temperature << ")\n";
    out << "  (TIMESCALE " << timescale.text << ")\n";
    for (const auto& note : header.notes) out << "  // " << note << '\n';

    // driver arcs
    for (const auto& net : nets) {
        std::string launch = net.launch_posedge ? "(posedge " + net.launch_pin + ")" : net.launch_pin;
        out << "  (CELL\n";
        out << "    (CELLTYPE \"" << net.driver_cell << "\")\n";
        out << "    (INSTANCE " << net.driver_instance << ")\n";
        out << "    (DELAY\n      (ABSOLUTE\n";
        out << "        (IOPATH " << launch << ' ' << net.output_pin << ' ' << triple_text(net.iopath.rise, scale)
            << ' ' << triple_text(net.iopath.fall, scale) << ")\n";
        out << "      )\n    )\n  )\n";
    }

    // wires
    out << "  (CELL\n";
    out << "    (CELLTYPE \"" << header.design << "\")\n";
    out << "    (INSTANCE)\n";
    out << "    (DELAY\n      (ABSOLUTE\n";
    for (const auto& net : nets) {
        out << "        (INTERCONNECT " << net.driver_instance << '/' << net.output_pin << ' ' << net.receiver_instance
            << '/' << net.receiver_pin << ' ' << triple_text(net.interconnect.rise, scale) << ' '
            << triple_text(net.interconnect.fall, scale) << ")\n";
    }
    out << "      )\n    )\n  )\n";
    out << ")\n";
    return out.str();
}

void write_sdf(const std::string& path, const SdfHeader& header, const std::vector<SdfNet>& nets) {
    stack::write_atomically(path, sdf_text(header, nets), "SDF");
}

// reader

namespace {

struct Node {
    bool list = false;
    bool quoted = false;
    std::string text;  // atom or string
    int line = 0;
    std::vector<Node> children;

    std::string keyword() const { return list && !children.empty() && !children[0].list ? children[0].text : ""; }
};

class Reader {
public:
    Reader(std::string path, std::string text) : path_(std::move(path)), text_(std::move(text)) {}

    [[noreturn]] void fail(int line, const std::string& message) const {
        throw std::runtime_error("SDF " + path_ + ":" + std::to_string(line) + ": " + message);
    }

    // the DELAYFILE list, with comments gathered as notes
    Node parse(std::vector<std::string>& notes) {
        std::vector<Node> stack;
        std::vector<Node> top;
        while (true) {
            skip(notes);
            if (position_ >= text_.size()) break;
            char c = text_[position_];
            if (c == '(') {
                Node node;
                node.list = true;
                node.line = line_;
                stack.push_back(node);
                ++position_;
            } else if (c == ')') {
                if (stack.empty()) fail(line_, "')' with no '(' open");
                Node node = std::move(stack.back());
                stack.pop_back();
                ++position_;
                (stack.empty() ? top : stack.back().children).push_back(std::move(node));
            } else {
                Node node = token();
                if (stack.empty()) fail(node.line, "'" + node.text + "' outside the DELAYFILE");
                stack.back().children.push_back(std::move(node));
            }
        }
        if (!stack.empty()) {
            std::string open = stack.back().keyword();
            fail(line_, "the file ends inside (" + open + " opened at line " + std::to_string(stack.back().line) +
                            ", so it is truncated");
        }
        if (top.size() != 1 || top[0].keyword() != "DELAYFILE")
            fail(top.empty() ? 1 : top.back().line, "the file must hold one (DELAYFILE ...) and nothing else");
        return top[0];
    }

private:
    void skip(std::vector<std::string>& notes) {
        while (position_ < text_.size()) {
            char c = text_[position_];
            if (c == '\n') {
                ++line_;
                ++position_;
            } else if (std::isspace(static_cast<unsigned char>(c))) {
                ++position_;
            } else if (text_.compare(position_, 2, "//") == 0) {
                auto end = text_.find('\n', position_);
                if (end == std::string::npos) end = text_.size();
                std::string note = text_.substr(position_ + 2, end - position_ - 2);
                auto first = note.find_first_not_of(" \t\r");
                auto last = note.find_last_not_of(" \t\r");
                notes.push_back(first == std::string::npos ? "" : note.substr(first, last - first + 1));
                position_ = end;
            } else if (text_.compare(position_, 2, "/*") == 0) {
                auto end = text_.find("*/", position_ + 2);
                if (end == std::string::npos) fail(line_, "comment opened here is never closed");
                for (auto k = position_; k < end; ++k) line_ += text_[k] == '\n';
                position_ = end + 2;
            } else {
                return;
            }
        }
    }

    Node token() {
        Node node;
        node.line = line_;
        if (text_[position_] == '"') {
            auto end = text_.find_first_of("\"\n", position_ + 1);
            if (end == std::string::npos || text_[end] != '"') fail(line_, "string is not closed on its line");
            node.quoted = true;
            node.text = text_.substr(position_ + 1, end - position_ - 1);
            position_ = end + 1;
            return node;
        }
        auto start = position_;
        while (position_ < text_.size()) {
            char c = text_[position_];
            if (std::isspace(static_cast<unsigned char>(c)) || c == '(' || c == ')' || c == '"') break;
            if (text_.compare(position_, 2, "//") == 0 || text_.compare(position_, 2, "/*") == 0) break;
            ++position_;
        }
        node.text = text_.substr(start, position_ - start);
        return node;
    }

    std::string path_;
    std::string text_;
    std::size_t position_ = 0;
    int line_ = 1;
};

class Interpreter {
public:
    Interpreter(const Reader& reader, SdfRead& read) : reader_(reader), read_(read) {}

    void delayfile(const Node& file) {
        std::set<std::string> seen;
        bool cells = false;
        for (std::size_t k = 1; k < file.children.size(); ++k) {
            const Node& entry = file.children[k];
            std::string keyword = entry.keyword();
            if (!entry.list) reader_.fail(entry.line, "'" + entry.text + "' where a (KEYWORD ...) entry belongs");
            if (keyword == "CELL") {
                cells = true;
                cell(entry);
                continue;
            }
            if (!seen.insert(keyword).second) reader_.fail(entry.line, keyword + " is given twice");
            if (cells) reader_.fail(entry.line, keyword + " after the first CELL");

            if (keyword == "SDFVERSION") {
                std::string version = quoted(entry);
                if (version != "3.0" && version != "OVI 3.0")
                    reader_.fail(entry.line, "SDFVERSION \"" + version + "\" is not 3.0");
            } else if (keyword == "DESIGN") {
                read_.header.design = quoted(entry);
            } else if (keyword == "DATE") {
                quoted(entry);
            } else if (keyword == "VENDOR") {
                read_.vendor = quoted(entry);
            } else if (keyword == "PROGRAM") {
                read_.header.program = quoted(entry);
            } else if (keyword == "VERSION") {
                read_.header.version = quoted(entry);
            } else if (keyword == "PROCESS") {
                read_.header.process = quoted(entry);
            } else if (keyword == "DIVIDER") {
                read_.divider = atoms(entry, 1, 1);
                if (read_.divider != "/" && read_.divider != ".")
                    reader_.fail(entry.line, "DIVIDER '" + read_.divider + "' is neither / nor .");
            } else if (keyword == "VOLTAGE") {
                read_.header.voltage = condition(entry);
            } else if (keyword == "TEMPERATURE") {
                read_.header.temperature = condition(entry);
            } else if (keyword == "TIMESCALE") {
                read_.header.time_unit = timescale(entry);
            } else {
                reader_.fail(entry.line, "unknown or unsupported entry (" + keyword + " ...)");
            }
        }
        if (!seen.count("SDFVERSION")) reader_.fail(file.line, "no SDFVERSION");
    }

private:
    std::string quoted(const Node& entry) const {
        if (entry.children.size() != 2 || entry.children[1].list || !entry.children[1].quoted)
            reader_.fail(entry.line, entry.keyword() + " must hold one quoted string");
        return entry.children[1].text;
    }

    // the atoms after the keyword, joined without spaces
    std::string atoms(const Node& entry, std::size_t least, std::size_t most) const {
        std::size_t count = entry.children.size() - 1;
        if (count < least || count > most)
            reader_.fail(entry.line, entry.keyword() + " holds " + std::to_string(count) + " items");
        std::string text;
        for (std::size_t k = 1; k < entry.children.size(); ++k) {
            const Node& child = entry.children[k];
            if (child.list || child.quoted) reader_.fail(child.line, entry.keyword() + " holds a list or a string");
            text += child.text;
        }
        return text;
    }

    double number(const std::string& text, int line) const {
        bool digit = false;
        for (char c : text) {
            digit = digit || std::isdigit(static_cast<unsigned char>(c));
            if (!std::isdigit(static_cast<unsigned char>(c)) && std::string("+-.eE").find(c) == std::string::npos)
                reader_.fail(line, "'" + text + "' is not a number");
        }
        char* end = nullptr;
        double value = std::strtod(text.c_str(), &end);
        if (!digit || text.empty() || *end != '\0' || !std::isfinite(value))
            reader_.fail(line, "'" + text + "' is not a number");
        return value;
    }

    // a triple "a:b:c" with three numbers
    SdfTriple triple(const std::string& text, int line) const {
        std::vector<std::string> members;
        std::size_t start = 0;
        while (true) {
            auto colon = text.find(':', start);
            members.push_back(text.substr(start, colon == std::string::npos ? std::string::npos : colon - start));
            if (colon == std::string::npos) break;
            start = colon + 1;
        }
        if (members.size() != 3) reader_.fail(line, "'" + text + "' is not a triple min:typ:max");
        for (const auto& member : members) {
            if (member.empty()) reader_.fail(line, "triple '" + text + "' has an empty member");
        }
        return {number(members[0], line), number(members[1], line), number(members[2], line)};
    }

    // VOLTAGE and TEMPERATURE, a triple or one number, kept as typ
    double condition(const Node& entry) const {
        std::string text = atoms(entry, 1, 5);
        if (text.find(':') == std::string::npos) return number(text, entry.line);
        return triple(text, entry.line).typ;
    }

    double timescale(const Node& entry) const {
        std::string text = atoms(entry, 1, 2);
        auto split = text.find_first_not_of("0123456789.");
        if (split == 0 || split == std::string::npos) reader_.fail(entry.line, "TIMESCALE '" + text + "' has no unit");
        double count = number(text.substr(0, split), entry.line);
        std::string unit = text.substr(split);
        const std::map<std::string, double> units = {{"s", 1.0},    {"ms", 1e-3},  {"us", 1e-6},
                                                     {"ns", 1e-9},  {"ps", 1e-12}, {"fs", 1e-15}};
        auto found = units.find(unit);
        if (found == units.end() || (count != 1.0 && count != 10.0 && count != 100.0))
            reader_.fail(entry.line, "TIMESCALE '" + text + "' is not 1, 10 or 100 of s, ms, us, ns, ps or fs");
        return count * found->second;
    }

    std::string name(const Node& node, const std::string& what) const {
        if (node.list || node.quoted || !identifier(node.text))
            reader_.fail(node.line, what + " '" + node.text + "' is not a plain name");
        return node.text;
    }

    // instance/pin as written
    std::string port_path(const Node& node) const {
        auto split = node.list ? std::string::npos : node.text.find(read_.divider);
        if (split == std::string::npos || !identifier(node.text.substr(0, split)) ||
            !identifier(node.text.substr(split + 1)))
            reader_.fail(node.line, "INTERCONNECT port '" + node.text + "' is not instance" + read_.divider + "pin");
        return node.text;
    }

    SdfArc values(const Node& entry, std::size_t first) const {
        if (entry.children.size() != first + 2)
            reader_.fail(entry.line, entry.keyword() + " must end in two triples, rise then fall");
        SdfTriple edges[2];
        for (int edge = 0; edge < 2; ++edge) {
            const Node& value = entry.children[first + edge];
            if (!value.list) reader_.fail(value.line, "'" + value.text + "' where a (min:typ:max) triple belongs");
            if (value.children.empty()) reader_.fail(value.line, entry.keyword() + " has an empty triple ()");
            std::string text;
            for (const auto& part : value.children) {
                if (part.list || part.quoted) reader_.fail(part.line, "a triple holds a list or a string");
                text += part.text;
            }
            SdfTriple parsed = triple(text, value.line);
            double unit = read_.header.time_unit;
            edges[edge] = {parsed.min * unit, parsed.typ * unit, parsed.max * unit};
        }
        return {edges[0], edges[1]};
    }

    void cell(const Node& entry) {
        if (read_.divider.empty()) read_.divider = "/";
        const auto& children = entry.children;
        if (children.size() < 3 || children[1].keyword() != "CELLTYPE" || children[2].keyword() != "INSTANCE")
            reader_.fail(entry.line, "CELL must begin with CELLTYPE and INSTANCE");
        std::string cell_type = quoted(children[1]);
        const Node& instance_entry = children[2];
        if (instance_entry.children.size() > 2) reader_.fail(instance_entry.line, "INSTANCE holds more than one name");
        std::string instance =
            instance_entry.children.size() == 2 ? name(instance_entry.children[1], "INSTANCE") : std::string();

        for (std::size_t k = 3; k < children.size(); ++k) {
            const Node& delay = children[k];
            if (delay.keyword() != "DELAY")
                reader_.fail(delay.line, "unknown or unsupported entry in CELL (" + delay.keyword() + " ...)");
            for (std::size_t j = 1; j < delay.children.size(); ++j) {
                const Node& block = delay.children[j];
                if (block.keyword() != "ABSOLUTE")
                    reader_.fail(block.line, "unknown or unsupported entry in DELAY (" + block.keyword() + " ...)");
                for (std::size_t i = 1; i < block.children.size(); ++i) {
                    const Node& path = block.children[i];
                    if (path.keyword() == "IOPATH")
                        iopath(path, instance, cell_type);
                    else if (path.keyword() == "INTERCONNECT")
                        interconnect(path, instance);
                    else
                        reader_.fail(path.line,
                                     "unknown or unsupported entry in ABSOLUTE (" + path.keyword() + " ...)");
                }
            }
        }
    }

    void iopath(const Node& entry, const std::string& instance, const std::string& cell_type) {
        if (instance.empty()) reader_.fail(entry.line, "IOPATH in a CELL with no INSTANCE");
        if (entry.children.size() < 3) reader_.fail(entry.line, "IOPATH needs an input and an output port");
        SdfIopath path;
        path.instance = instance;
        path.cell_type = cell_type;
        const Node& input = entry.children[1];
        if (input.list) {
            if (input.keyword() != "posedge" || input.children.size() != 2)
                reader_.fail(input.line, "IOPATH input must be a pin or (posedge pin)");
            path.posedge = true;
            path.from_pin = name(input.children[1], "IOPATH input");
        } else {
            path.from_pin = name(input, "IOPATH input");
        }
        path.to_pin = name(entry.children[2], "IOPATH output");
        path.arc = values(entry, 3);
        if (!iopath_instances_.insert(instance).second)
            reader_.fail(entry.line, "second IOPATH for instance " + instance);
        read_.iopaths.push_back(path);
    }

    void interconnect(const Node& entry, const std::string& instance) {
        if (!instance.empty()) reader_.fail(entry.line, "INTERCONNECT in the CELL of instance " + instance);
        if (entry.children.size() < 3) reader_.fail(entry.line, "INTERCONNECT needs two ports");
        SdfInterconnect wire;
        wire.from = port_path(entry.children[1]);
        wire.to = port_path(entry.children[2]);
        wire.arc = values(entry, 3);
        if (!wires_.insert({wire.from, wire.to}).second)
            reader_.fail(entry.line, "second INTERCONNECT from " + wire.from + " to " + wire.to);
        read_.interconnects.push_back(wire);
    }

    const Reader& reader_;
    SdfRead& read_;
    std::set<std::string> iopath_instances_;
    std::set<std::pair<std::string, std::string>> wires_;
};

}  // namespace

SdfRead read_sdf(const std::string& path) {
    std::ifstream input(path, std::ios::binary);
    if (!input) throw std::runtime_error("SDF: cannot read " + path);
    std::ostringstream text;
    text << input.rdbuf();

    SdfRead read;
    read.path = path;
    read.header.time_unit = 1e-9;  // the OVI default when there is no TIMESCALE
    Reader reader(path, text.str());
    Node file = reader.parse(read.header.notes);
    Interpreter(reader, read).delayfile(file);
    return read;
}

const SdfIopath& SdfRead::iopath(const std::string& instance) const {
    for (const auto& path : iopaths) {
        if (path.instance == instance) return path;
    }
    throw std::runtime_error("SDF " + this->path + ": no IOPATH for instance " + instance);
}

const SdfInterconnect& SdfRead::interconnect(const std::string& from, const std::string& to) const {
    for (const auto& wire : interconnects) {
        if (wire.from == from && wire.to == to) return wire;
    }
    throw std::runtime_error("SDF " + this->path + ": no INTERCONNECT from " + from + " to " + to);
}

}  // namespace xtalk::views
