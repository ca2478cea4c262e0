#include "layout/case.h"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace xtalk::layout {

namespace {

const std::set<std::string> kLayers = {"li1", "met1", "met2", "met3", "met4", "met5"};

class LineError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

std::vector<std::string> split(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field) fields.push_back(field);
    return fields;
}

std::string joined(const std::vector<std::string>& words, std::size_t from = 0) {
    std::string text;
    for (std::size_t index = from; index < words.size(); ++index) text += (text.empty() ? "" : ", ") + words[index];
    return text;
}

std::string fields_text(std::size_t count) { return std::to_string(count) + (count == 1 ? " field" : " fields"); }

// form is the whole line, such as "rect LAYER X0 Y0 X1 Y1 NET"
void expect_fields(const std::vector<std::string>& fields, const std::string& form) {
    const std::size_t count = split(form).size();
    if (fields.size() != count) {
        throw LineError("'" + fields[0] + "' takes " + fields_text(count - 1) + " (" + form + "), found " +
                        std::to_string(fields.size() - 1));
    }
}

const std::string kSignalForm = "net NAME signal DRIVER_CELL DRIVER_PIN RECEIVER_CELL RECEIVER_PIN";
const std::string kSupplyForm = "net NAME supply";

// a signal net line short of fields names the ones it lacks
void expect_signal_fields(const std::vector<std::string>& fields) {
    const std::vector<std::string> names = {"driver cell", "driver pin", "receiver cell", "receiver pin"};
    const std::size_t given = fields.size() - 3;
    if (given < names.size()) {
        throw LineError("signal net " + fields[1] + " lacks its " + joined(names, given) + " (" + kSignalForm + ")");
    }
    if (given > names.size()) {
        throw LineError("signal net " + fields[1] + " has fields past its receiver pin: " +
                        joined(fields, 3 + names.size()) + " (" + kSignalForm + ")");
    }
}

// Values snap to the nearest grid step, so a coordinate read back compares
// equal to the one the generator wrote. Adding 0.0 turns -0 into 0.
double parse_coordinate(const std::string& text) {
    const char* begin = text.c_str();
    char* end = nullptr;
    const double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || !std::isfinite(value)) {
        throw LineError("'" + text + "' is not a number");
    }
    const double steps = value * 100.0;
    if (std::fabs(steps - std::round(steps)) > 1e-6) {
        throw LineError(text + " is off the 0.01 um grid");
    }
    return std::round(steps) / 100.0 + 0.0;
}

std::string format_coordinate(double value, const std::string& path) {
    const double steps = value * 100.0;
    if (!std::isfinite(value) || std::fabs(steps - std::round(steps)) > 1e-6) {
        throw std::runtime_error(path + ": coordinate " + std::to_string(value) +
                                 " is off the 0.01 um grid");
    }
    std::ostringstream text;
    text << std::fixed << std::setprecision(2) << std::round(steps) / 100.0 + 0.0;
    return text.str();
}

}  // namespace

bool is_layer(const std::string& name) { return kLayers.count(name) > 0; }

const Net* Case::find_net(const std::string& net_name) const {
    for (const Net& net : nets) {
        if (net.name == net_name) return &net;
    }
    return nullptr;
}

Case read_case(const std::string& path) {
    std::ifstream input(path);
    if (!input) throw std::runtime_error(path + ": cannot open case file");

    Case layout_case;
    bool have_case = false;
    bool have_family = false;
    std::map<std::string, int> net_lines;
    std::vector<int> rect_lines;

    std::string line;
    int line_number = 0;
    while (std::getline(input, line)) {
        ++line_number;
        const std::vector<std::string> fields = split(line);
        if (fields.empty() || fields[0][0] == '#') continue;

        try {
            const std::string& keyword = fields[0];
            if (keyword == "case") {
                expect_fields(fields, "case NAME");
                if (have_case) throw LineError("second 'case' line");
                layout_case.name = fields[1];
                have_case = true;
            } else if (keyword == "family") {
                expect_fields(fields, "family NAME");
                if (have_family) throw LineError("second 'family' line");
                layout_case.family = fields[1];
                have_family = true;
            } else if (keyword == "net") {
                if (fields.size() < 3) {
                    throw LineError("a net line names the net and its kind ('" + kSignalForm + "' or '" + kSupplyForm +
                                    "'), found " + fields_text(fields.size() - 1));
                }
                Net net;
                net.name = fields[1];
                if (fields[2] == "supply") {
                    expect_fields(fields, kSupplyForm);
                    net.supply = true;
                } else if (fields[2] == "signal") {
                    expect_signal_fields(fields);
                    net.driver = {fields[3], fields[4]};
                    net.receiver = {fields[5], fields[6]};
                } else {
                    throw LineError("net kind '" + fields[2] + "' is neither signal nor supply ('" + kSignalForm + "' or '" +
                                    kSupplyForm + "')");
                }
                if (net_lines.count(net.name)) {
                    throw LineError("net " + net.name + " already declared on line " +
                                    std::to_string(net_lines[net.name]));
                }
                net_lines[net.name] = line_number;
                layout_case.nets.push_back(net);
            } else if (keyword == "rect") {
                expect_fields(fields, "rect LAYER X0 Y0 X1 Y1 NET");
                Rect rect;
                rect.layer = fields[1];
                if (!is_layer(rect.layer)) {
                    throw LineError("unknown layer '" + rect.layer + "' (the layers taken are " +
                                    joined(std::vector<std::string>(kLayers.begin(), kLayers.end())) + ")");
                }
                rect.x0 = parse_coordinate(fields[2]);
                rect.y0 = parse_coordinate(fields[3]);
                rect.x1 = parse_coordinate(fields[4]);
                rect.y1 = parse_coordinate(fields[5]);
                rect.net = fields[6];
                if (rect.x1 <= rect.x0 || rect.y1 <= rect.y0) {
                    throw LineError("rect is empty or inverted");
                }
                layout_case.rects.push_back(rect);
                rect_lines.push_back(line_number);
            } else {
                throw LineError("unknown keyword '" + keyword + "'");
            }
        } catch (const LineError& error) {
            throw std::runtime_error(path + ":" + std::to_string(line_number) + ": " + error.what());
        }
    }

    // whole-file checks
    if (!have_case) throw std::runtime_error(path + ": no 'case' line");
    if (!have_family) throw std::runtime_error(path + ": no 'family' line");
    std::set<std::string> drawn;
    for (std::size_t index = 0; index < layout_case.rects.size(); ++index) {
        const Rect& rect = layout_case.rects[index];
        if (!net_lines.count(rect.net)) {
            throw std::runtime_error(path + ":" + std::to_string(rect_lines[index]) +
                                     ": rect of undeclared net " + rect.net);
        }
        drawn.insert(rect.net);
    }
    for (const Net& net : layout_case.nets) {
        if (!net.supply && !drawn.count(net.name)) {
            throw std::runtime_error(path + ":" + std::to_string(net_lines[net.name]) +
                                     ": signal net " + net.name + " has no rect");
        }
    }
    return layout_case;
}

void write_case(const Case& layout_case, const std::string& path) {
    std::ostringstream text;
    text << "# generated by xtalk generate\n";
    text << "case " << layout_case.name << "\n";
    text << "family " << layout_case.family << "\n";
    for (const Net& net : layout_case.nets) {
        text << "net " << net.name;
        if (net.supply) {
            text << " supply\n";
        } else {
            text << " signal " << net.driver.cell << " " << net.driver.pin << " "
                 << net.receiver.cell << " " << net.receiver.pin << "\n";
        }
    }
    for (const Rect& rect : layout_case.rects) {
        text << "rect " << rect.layer << " " << format_coordinate(rect.x0, path) << " "
             << format_coordinate(rect.y0, path) << " " << format_coordinate(rect.x1, path) << " "
             << format_coordinate(rect.y1, path) << " " << rect.net << "\n";
    }

    std::ofstream output(path);
    if (!output) throw std::runtime_error(path + ": cannot write case file");
    output << text.str();
    if (!output) throw std::runtime_error(path + ": write failed");
}

}  // namespace xtalk::layout
