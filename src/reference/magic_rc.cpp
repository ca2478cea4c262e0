#include "reference/magic_rc.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>
#include <utility>

#include "layout/magic_layout.h"

namespace xtalk::reference {

namespace {

const std::string kSubstrate = "VSUBS";
const std::vector<std::string> kMetals = {"met1", "met2", "met3", "met4", "met5"};

std::string lower(std::string text) {
    for (char& character : text) character = static_cast<char>(std::tolower(static_cast<unsigned char>(character)));
    return text;
}

std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

long units(double value_um, const std::string& where) {
    const double steps = value_um * 100.0;
    if (!std::isfinite(value_um) || std::fabs(steps - std::round(steps)) > 1e-6) {
        throw std::runtime_error(where + ": coordinate " + std::to_string(value_um) + " is off the 0.01 um grid");
    }
    return std::lround(steps);
}

// Names become Magic labels and SPICE nodes, so they keep to letters, digits and _.
void check_name(const std::string& name, const std::string& what) {
    const bool plain = !name.empty() && std::all_of(name.begin(), name.end(), [](char character) {
        return std::isalnum(static_cast<unsigned char>(character)) || character == '_';
    });
    if (!plain) throw std::runtime_error(what + " '" + name + "' is not made of letters, digits and _");
}

Piece whole_rect(const layout::Rect& rect, const std::string& where) {
    Piece piece;
    piece.net = rect.net;
    piece.layer = rect.layer;
    piece.x0 = units(rect.x0, where);
    piece.y0 = units(rect.y0, where);
    piece.x1 = units(rect.x1, where);
    piece.y1 = units(rect.y1, where);
    if (piece.x1 <= piece.x0 || piece.y1 <= piece.y0) {
        throw std::runtime_error(where + ": rect of net " + rect.net + " has no area");
    }
    piece.vertical = piece.y1 - piece.y0 > piece.x1 - piece.x0;
    return piece;
}

std::vector<std::string> words_of(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word) words.push_back(word);
    return words;
}

// A variants line names the variants its following lines apply to.
bool selects_default(const std::vector<std::string>& words, std::size_t from) {
    std::string list;
    for (std::size_t index = from; index < words.size(); ++index) list += words[index] + ",";
    std::istringstream entries(list);
    std::string entry;
    while (std::getline(entries, entry, ',')) {
        if (entry == "()" || entry == "*") return true;
    }
    return false;
}

}  // namespace

double Piece::length() const { return (vertical ? y1 - y0 : x1 - x0) / 100.0; }

double Piece::width() const { return (vertical ? x1 - x0 : y1 - y0) / 100.0; }

std::vector<Piece> cut_pieces(const layout::Case& layout_case) {
    const std::string where = "case " + layout_case.name;

    std::map<std::string, std::vector<const layout::Rect*>> rects_of;
    for (const layout::Rect& rect : layout_case.rects) {
        if (!layout::is_layer(rect.layer)) {
            throw std::runtime_error(where + ": net " + rect.net + " is drawn on unknown layer '" + rect.layer + "'");
        }
        if (!layout_case.find_net(rect.net)) {
            throw std::runtime_error(where + ": rect on net " + rect.net + ", which the case does not declare");
        }
        rects_of[rect.net].push_back(&rect);
    }

    std::vector<Piece> pieces;
    for (const layout::Net& net : layout_case.nets) {
        check_name(net.name, where + ": net");
        const std::vector<const layout::Rect*>& rects = rects_of[net.name];

        // supply rects whole
        if (net.supply) {
            for (const layout::Rect* rect : rects) {
                Piece piece = whole_rect(*rect, where);
                piece.label = net.name;
                pieces.push_back(piece);
            }
            continue;
        }

        if (rects.empty()) throw std::runtime_error(where + ": signal net " + net.name + " has no rect");
        if (rects.size() > 1) {
            throw std::runtime_error(where + ": signal net " + net.name + " has " + std::to_string(rects.size()) +
                                     " rects, and a pieced wire is one straight rect");
        }

        // cut from the driver end
        const Piece wire = whole_rect(*rects.front(), where);
        const long low = wire.vertical ? wire.y0 : wire.x0;
        const long high = wire.vertical ? wire.y1 : wire.x1;
        int index = 0;
        for (long start = low; high - start > kGap; start += kPitch) {
            Piece piece = wire;
            piece.index = ++index;
            piece.label = net.name + "_" + std::to_string(index);
            const long end = std::min(start + kPitch, high) - kGap;
            (wire.vertical ? piece.y0 : piece.x0) = start;
            (wire.vertical ? piece.y1 : piece.x1) = end;
            pieces.push_back(piece);
        }
        if (index == 0) {
            throw std::runtime_error(where + ": signal net " + net.name + " is " + number(wire.length()) +
                                     " um long, too short to leave a piece before its 0.01 um gap");
        }
    }

    // Magic joins rects that share a label, so a label is one net's alone.
    std::map<std::string, std::string> owner;
    for (const Piece& piece : pieces) {
        const auto [found, added] = owner.emplace(piece.label, piece.net);
        if (!added && (piece.index > 0 || found->second != piece.net)) {
            throw std::runtime_error(where + ": label " + piece.label + " of net " + piece.net +
                                     " is taken by net " + found->second);
        }
    }
    return pieces;
}

void write_pieced_mag(const std::vector<Piece>& pieces, const std::string& path) {
    std::map<std::string, std::string> paint;
    std::ostringstream labels;
    for (const Piece& piece : pieces) {
        const std::string layer = layout::magic_layer(piece.layer);
        const std::string box = std::to_string(piece.x0) + " " + std::to_string(piece.y0) + " " +
                                std::to_string(piece.x1) + " " + std::to_string(piece.y1);
        paint[layer] += "rect " + box + "\n";
        labels << "rlabel " << layer << " " << box << " 0 " << piece.label << "\n";
    }

    std::ostringstream text;
    text << "magic\ntech sky130A\ntimestamp 0\n";
    for (const auto& [layer, rects] : paint) text << "<< " << layer << " >>\n" << rects;
    if (!pieces.empty()) text << "<< labels >>\n" << labels.str();
    text << "<< end >>\n";

    std::ofstream output(path);
    if (!output) throw std::runtime_error(path + ": cannot write pieced Magic layout");
    output << text.str();
    if (!output) throw std::runtime_error(path + ": write failed");
}

std::map<std::string, double> read_sheet_resistance(const std::string& tech_file) {
    std::ifstream input(tech_file);
    if (!input) throw std::runtime_error(tech_file + ": cannot open Magic technology file");

    std::map<std::string, double> sheet;
    std::map<std::string, int> seen_on;
    std::string section;
    bool extract_found = false;
    bool style_found = false;
    bool in_style = false;
    bool selected = true;
    std::string line;
    int line_number = 0;
    while (std::getline(input, line)) {
        ++line_number;
        const std::vector<std::string> words = words_of(line);
        if (words.empty() || words[0][0] == '#') continue;
        const std::string at = tech_file + ":" + std::to_string(line_number);

        // sections
        if (section.empty()) {
            section = words[0];
            if (section == "extract") extract_found = true;
            continue;
        }
        if (words[0] == "end") {
            section.clear();
            continue;
        }
        if (section != "extract") continue;

        // style ngspice, variant ()
        if (words[0] == "style") {
            in_style = words.size() >= 2 && words[1] == "ngspice";
            style_found = style_found || in_style;
            selected = true;
            continue;
        }
        if (words[0] == "variants") {
            selected = selects_default(words, 1);
            continue;
        }
        if (!in_style || !selected || words[0] != "resist") continue;

        // resist (allmN)/metalN VALUE
        if (words.size() < 2) throw std::runtime_error(at + ": resist line without a type");
        std::string types = words[1];
        types.erase(std::remove(types.begin(), types.end(), '('), types.end());
        types.erase(std::remove(types.begin(), types.end(), ')'), types.end());
        std::string metal;
        for (std::size_t index = 0; index < kMetals.size(); ++index) {
            const std::string level = std::to_string(index + 1);
            if (types == "allm" + level + "/metal" + level) metal = kMetals[index];
        }
        if (metal.empty()) continue;

        if (words.size() != 3) {
            throw std::runtime_error(at + ": resist line of " + metal + " is not 'resist TYPE/PLANE VALUE': " +
                                     line);
        }
        const char* begin = words[2].c_str();
        char* end = nullptr;
        const double milliohm = std::strtod(begin, &end);
        if (end == begin || *end != '\0' || !std::isfinite(milliohm) || milliohm <= 0.0) {
            throw std::runtime_error(at + ": resist value '" + words[2] + "' of " + metal +
                                     " is not a positive number");
        }
        if (seen_on.count(metal)) {
            throw std::runtime_error(at + ": second resist line of " + metal + " for variant (), the first on line " +
                                     std::to_string(seen_on[metal]));
        }
        seen_on[metal] = line_number;
        sheet[metal] = milliohm / 1000.0;
    }

    if (!extract_found) throw std::runtime_error(tech_file + ": no extract section");
    if (!style_found) throw std::runtime_error(tech_file + ": no extract style ngspice");
    for (const std::string& metal : kMetals) {
        if (!sheet.count(metal)) {
            throw std::runtime_error(tech_file + ": no resist line of " + metal + " in extract style ngspice, variant ()");
        }
    }
    return sheet;
}

double piece_resistance(const Piece& piece, const std::map<std::string, double>& sheet_resistance) {
    const auto found = sheet_resistance.find(piece.layer);
    if (found == sheet_resistance.end()) {
        throw std::runtime_error("no sheet resistance for layer " + piece.layer + " of piece " + piece.label);
    }
    return found->second * piece.length() / piece.width();
}

RcNetwork build_rc(const layout::Case& layout_case, const std::vector<Piece>& pieces,
                   const std::vector<views::MagicCap>& caps, const std::map<std::string, double>& sheet_resistance) {
    const std::string where = "case " + layout_case.name;
    RcNetwork network;

    // nodes
    std::map<std::string, const Piece*> by_label;
    std::map<std::string, std::vector<const Piece*>> chain;
    std::map<const Piece*, std::string> node_of;
    std::set<std::string> nodes;
    auto claim = [&](const std::string& node) {
        if (!nodes.insert(node).second) {
            throw std::runtime_error(where + ": two nets give SPICE node " + node + " (nodes are lower case)");
        }
        return node;
    };
    for (const Piece& piece : pieces) {
        by_label.emplace(piece.label, &piece);
        if (piece.index == 0) continue;
        chain[piece.net].push_back(&piece);
        node_of[&piece] = claim("m_" + lower(piece.label));
    }

    for (const layout::Net& net : layout_case.nets) {
        if (!net.supply && !chain.count(net.name)) {
            throw std::runtime_error(where + ": signal net " + net.name + " has no piece");
        }
    }

    // chains from driver pin to receiver pin
    int resistor = 0;
    for (auto& [net, links] : chain) {
        std::sort(links.begin(), links.end(), [](const Piece* left, const Piece* right) {
            return left->index < right->index;
        });
        const std::string driver = claim("m_" + lower(net) + "_drv");
        const std::string receiver = claim("m_" + lower(net) + "_rcv");
        network.driver_node[net] = driver;
        network.receiver_node[net] = receiver;

        std::vector<double> halves;
        for (const Piece* piece : links) halves.push_back(piece_resistance(*piece, sheet_resistance) / 2.0);
        double total = 0.0;
        for (std::size_t index = 0; index <= links.size(); ++index) {
            const std::string from = index == 0 ? driver : node_of[links[index - 1]];
            const std::string to = index == links.size() ? receiver : node_of[links[index]];
            const double value = (index == 0 ? 0.0 : halves[index - 1]) + (index == links.size() ? 0.0 : halves[index]);
            network.lines.push_back("rm_" + std::to_string(++resistor) + " " + from + " " + to + " " + number(value));
            total += value;
        }
        network.resistance[net] = total;
        network.ground[net] = 0.0;
    }

    // capacitors
    std::map<const Piece*, double> ground;
    std::map<std::pair<const Piece*, const Piece*>, double> coupling;
    std::set<const Piece*> touched;
    for (const views::MagicCap& cap : caps) {
        const Piece* ends[2] = {nullptr, nullptr};
        const std::string* names[2] = {&cap.node, &cap.other};
        for (int side = 0; side < 2; ++side) {
            if (*names[side] == kSubstrate) continue;
            const auto found = by_label.find(*names[side]);
            if (found == by_label.end()) {
                throw std::runtime_error(where + ": Magic node " + *names[side] + " is no label of the pieced layout");
            }
            ends[side] = found->second;
        }
        if (cap.node == cap.other) throw std::runtime_error(where + ": capacitor from " + cap.node + " to itself");
        if (!std::isfinite(cap.value) || cap.value < 0.0) {
            throw std::runtime_error(where + ": capacitor " + cap.node + " " + cap.other + " of " +
                                     number(cap.value) + " fF");
        }

        const double farads = cap.value * 1e-15;
        const bool signal[2] = {ends[0] && ends[0]->index > 0, ends[1] && ends[1]->index > 0};
        for (int side = 0; side < 2; ++side) {
            if (signal[side]) touched.insert(ends[side]);
        }
        if (signal[0] && signal[1]) {
            if (ends[0]->net == ends[1]->net) continue;
            coupling[std::minmax(ends[0], ends[1], [&](const Piece* left, const Piece* right) {
                return node_of[left] < node_of[right];
            })] += farads;
        } else if (signal[0] || signal[1]) {
            ground[signal[0] ? ends[0] : ends[1]] += farads;
        }
    }
    for (const auto& [piece, node] : node_of) {
        if (!touched.count(piece)) throw std::runtime_error(where + ": piece " + piece->label + " has no capacitor");
    }

    // elements in chain order, then coupling
    int capacitor = 0;
    for (const auto& [net, links] : chain) {
        for (const Piece* piece : links) {
            const auto found = ground.find(piece);
            if (found == ground.end()) continue;
            network.lines.push_back("cm_" + std::to_string(++capacitor) + " " + node_of[piece] + " 0 " +
                                    number(found->second));
            network.ground[net] += found->second;
        }
    }
    for (const auto& [pair, farads] : coupling) {
        network.lines.push_back("cm_" + std::to_string(++capacitor) + " " + node_of[pair.first] + " " +
                                node_of[pair.second] + " " + number(farads));
        network.coupling[pair.first->net][pair.second->net] += farads;
        network.coupling[pair.second->net][pair.first->net] += farads;
    }
    return network;
}

MagicRc pieced_rc(const layout::Case& layout_case, const std::string& work_dir, const std::string& script,
                  const std::string& tech_file) {
    namespace fs = std::filesystem;
    check_name(layout_case.name, "case name");

    // inputs checked before Magic runs
    MagicRc result;
    const std::vector<Piece> pieces = cut_pieces(layout_case);
    const std::map<std::string, double> sheet = read_sheet_resistance(tech_file);
    for (const Piece& piece : pieces) {
        if (piece.index == 0) continue;
        piece_resistance(piece, sheet);
        ++result.piece_count;
    }

    fs::create_directories(work_dir);
    result.magic_version = views::magic_version(work_dir);
    result.layout_path = work_dir + "/" + layout_case.name + ".mag";
    write_pieced_mag(pieces, result.layout_path);
    result.netlist_path = views::run_magic_layout(result.layout_path, script);
    result.network = build_rc(layout_case, pieces, views::read_ext2spice(result.netlist_path), sheet);
    return result;
}

}  // namespace xtalk::reference
