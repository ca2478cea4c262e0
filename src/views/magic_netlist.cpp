#include "views/magic_netlist.h"

#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cctype>
#include <charconv>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <deque>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "layout/magic_layout.h"

extern char** environ;

namespace xtalk::views {

namespace {

const std::string kSubstrate = "VSUBS";

std::string lower(std::string text) {
    for (char& character : text) character = static_cast<char>(std::tolower(static_cast<unsigned char>(character)));
    return text;
}

std::string log_tail(const std::string& path, std::size_t count = 15) {
    std::ifstream input(path);
    if (!input) return "(no log at " + path + ")";
    std::deque<std::string> lines;
    std::string line;
    while (std::getline(input, line)) {
        lines.push_back(line);
        if (lines.size() > count) lines.pop_front();
    }
    std::string tail;
    for (const std::string& kept : lines) tail += "\n  " + kept;
    return tail;
}

// SPICE number in farads, returned in fF
bool parse_value(const std::string& text, double& femtofarads) {
    const char* begin = text.c_str();
    char* end = nullptr;
    const double number = std::strtod(begin, &end);
    if (end == begin || !std::isfinite(number)) return false;
    const std::string suffix = lower(end);
    double scale = 1e15;
    if (suffix == "a") {
        scale = 1e-3;
    } else if (suffix == "f") {
        scale = 1.0;
    } else if (suffix == "p") {
        scale = 1e3;
    } else if (suffix == "n") {
        scale = 1e6;
    } else if (suffix == "u") {
        scale = 1e9;
    } else if (suffix == "m") {
        scale = 1e12;
    } else if (!suffix.empty()) {
        return false;
    }
    femtofarads = number * scale;
    return true;
}

// Runs magic in its own folder with stdin closed, so a script that stops
// early ends Magic instead of leaving it at a prompt.
int run_in_folder(const std::vector<std::string>& arguments, const std::string& folder,
                  const std::string& log_path, const std::string& extra_variable) {
    std::vector<char*> argv;
    for (const std::string& argument : arguments) argv.push_back(const_cast<char*>(argument.c_str()));
    argv.push_back(nullptr);

    const std::string variable_name = extra_variable.substr(0, extra_variable.find('=') + 1);
    std::vector<char*> envp;
    for (char** entry = environ; *entry; ++entry) {
        if (variable_name.empty() || std::strncmp(*entry, variable_name.c_str(), variable_name.size()) != 0) {
            envp.push_back(*entry);
        }
    }
    if (!extra_variable.empty()) envp.push_back(const_cast<char*>(extra_variable.c_str()));
    envp.push_back(nullptr);

    const pid_t child = fork();
    if (child < 0) throw std::runtime_error("cannot start " + arguments[0] + ": fork failed");
    if (child == 0) {
        const int log = open(log_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        const int null_input = open("/dev/null", O_RDONLY);
        if (log < 0 || null_input < 0 || chdir(folder.c_str()) != 0) _exit(126);
        dup2(null_input, 0);
        dup2(log, 1);
        dup2(log, 2);
        execvpe(argv[0], argv.data(), envp.data());
        const char message[] = "exec failed: program not found or not executable\n";
        [[maybe_unused]] const ssize_t written = write(2, message, sizeof(message) - 1);
        _exit(127);
    }

    int status = 0;
    if (waitpid(child, &status, 0) < 0) throw std::runtime_error("lost track of " + arguments[0]);
    if (!WIFEXITED(status)) return 128 + (WIFSIGNALED(status) ? WTERMSIG(status) : 0);
    return WEXITSTATUS(status);
}

struct MagicSetup {
    std::string rc_file;
    std::string script;
};

MagicSetup magic_setup(const std::string& script_path) {
    namespace fs = std::filesystem;
    const char* pdk_root = std::getenv("PDK_ROOT");
    if (!pdk_root || !*pdk_root) throw std::runtime_error("PDK_ROOT is not set, so Magic has no sky130A rc file");
    const std::string rc_file = std::string(pdk_root) + "/sky130A/libs.tech/magic/sky130A.magicrc";
    if (!fs::exists(rc_file)) throw std::runtime_error(rc_file + ": Magic rc file not found");
    if (!fs::exists(script_path)) throw std::runtime_error(script_path + ": Magic script not found");
    return {rc_file, fs::absolute(script_path).string()};
}

// Runs the script on WORK_DIR/CELL.mag and returns the netlist it wrote.
std::string extract_cell(const MagicSetup& setup, const std::string& cell, const std::string& work_dir) {
    const std::string spice_path = work_dir + "/" + cell + ".spice";
    const std::string log_path = work_dir + "/magic.log";
    const int exit_code = run_in_folder({"magic", "-dnull", "-noconsole", "-rcfile", setup.rc_file, setup.script},
                                        work_dir, log_path, "XTALK_CASE=" + cell);
    if (exit_code != 0) {
        throw std::runtime_error("magic on " + cell + " exited with " + std::to_string(exit_code) + ", end of " +
                                 log_path + ":" + log_tail(log_path));
    }
    if (!std::filesystem::exists(spice_path)) {
        throw std::runtime_error("magic on " + cell + " wrote no " + spice_path + ", end of " + log_path + ":" +
                                 log_tail(log_path));
    }
    return spice_path;
}

}  // namespace

std::string run_magic(const layout::Case& layout_case, const std::string& work_dir,
                      const std::string& script_path) {
    namespace fs = std::filesystem;
    const MagicSetup setup = magic_setup(script_path);

    // fresh folder contents
    fs::create_directories(work_dir);
    const std::string base = work_dir + "/" + layout_case.name;
    const std::string spice_path = base + ".spice";
    const std::string pieces_path = base + ".pieces.spice";
    fs::remove(spice_path);
    fs::remove(pieces_path);
    fs::remove(base + ".ext");

    // Magic names an unlabelled piece after its corner, so each further rect
    // of a supply net is drawn as a net NAME_k of its own and joined back to
    // NAME below. Signal nets keep one label, so a stray piece still fails.
    layout::Case drawn = layout_case;
    std::map<std::string, std::string> piece_of;
    std::map<std::string, int> rect_count;
    for (layout::Rect& rect : drawn.rects) {
        const layout::Net* net = layout_case.find_net(rect.net);
        if (!net || !net->supply) continue;
        const int count = ++rect_count[rect.net];
        if (count == 1) continue;
        const std::string piece = rect.net + "_" + std::to_string(count);
        if (layout_case.find_net(piece)) {
            throw std::runtime_error("case " + layout_case.name + " has a net " + piece +
                                     ", the label of a piece of supply net " + rect.net);
        }
        piece_of[piece] = rect.net;
        layout::Net piece_net;
        piece_net.name = piece;
        piece_net.supply = true;
        drawn.nets.push_back(piece_net);
        rect.net = piece;
    }
    layout::write_mag(drawn, base + ".mag");

    extract_cell(setup, layout_case.name, work_dir);

    // An unlabelled piece of a net would come back under a made-up name and
    // be counted as a net of its own, so every node must be a case net.
    std::set<std::string> found;
    std::vector<MagicCap> joined;
    for (MagicCap cap : read_ext2spice(spice_path)) {
        for (std::string* node : {&cap.node, &cap.other}) {
            if (*node != kSubstrate && !drawn.find_net(*node)) {
                throw std::runtime_error(spice_path + ": node " + *node + " is not a net of case " +
                                         layout_case.name);
            }
            found.insert(*node);
            const auto piece = piece_of.find(*node);
            if (piece != piece_of.end()) *node = piece->second;
        }

        // pieces of one supply net are shorted together
        if (cap.node != cap.other) joined.push_back(cap);
    }

    // joined netlist in place of Magic's, which is kept beside it
    if (!piece_of.empty()) {
        fs::rename(spice_path, pieces_path);
        std::ofstream output(spice_path);
        if (!output) throw std::runtime_error(spice_path + ": cannot write joined netlist");
        output << "* " << fs::path(pieces_path).filename().string() << " with supply pieces joined\n";
        for (std::size_t index = 0; index < joined.size(); ++index) {
            char value[32];
            const auto end = std::to_chars(value, value + sizeof value, joined[index].value).ptr;
            output << "C" << index << " " << joined[index].node << " " << joined[index].other << " "
                   << std::string(value, end) << "f\n";
        }
        if (!output) throw std::runtime_error(spice_path + ": write failed");
    }
    for (const layout::Rect& rect : drawn.rects) {
        if (!found.count(rect.net)) {
            throw std::runtime_error(spice_path + ": net " + rect.net + " of case " + layout_case.name +
                                     " has no capacitor");
        }
    }
    return spice_path;
}

std::string run_magic_layout(const std::string& mag_path, const std::string& script_path) {
    namespace fs = std::filesystem;
    const MagicSetup setup = magic_setup(script_path);

    const fs::path layout = mag_path;
    if (layout.extension() != ".mag") throw std::runtime_error(mag_path + ": not a Magic layout (.mag)");
    if (!fs::exists(layout)) throw std::runtime_error(mag_path + ": Magic layout not found");
    const std::string folder = layout.has_parent_path() ? layout.parent_path().string() : ".";
    const std::string cell = layout.stem().string();

    fs::remove(fs::path(folder) / (cell + ".spice"));
    fs::remove(fs::path(folder) / (cell + ".ext"));
    return extract_cell(setup, cell, folder);
}

std::string magic_version(const std::string& work_dir) {
    std::filesystem::create_directories(work_dir);
    const std::string log_path = work_dir + "/magic-version.log";
    const int exit_code = run_in_folder({"magic", "--version"}, work_dir, log_path, "");
    if (exit_code != 0) {
        throw std::runtime_error("magic --version exited with " + std::to_string(exit_code) + ", end of " +
                                 log_path + ":" + log_tail(log_path));
    }

    // a bare release number such as 8.3.629
    std::ifstream input(log_path);
    std::string version;
    std::string rest;
    input >> version;
    input >> rest;
    const bool digits_and_dots =
        !version.empty() && std::isdigit(static_cast<unsigned char>(version.front())) &&
        std::isdigit(static_cast<unsigned char>(version.back())) &&
        version.find_first_not_of("0123456789.") == std::string::npos && version.find('.') != std::string::npos;
    if (!digits_and_dots || !rest.empty()) {
        throw std::runtime_error("magic --version gave no release number, " + log_path + ":" + log_tail(log_path));
    }
    return version;
}

std::vector<MagicCap> read_ext2spice(const std::string& path) {
    std::ifstream input(path);
    if (!input) throw std::runtime_error(path + ": cannot open Magic netlist");

    std::vector<MagicCap> caps;
    std::string line;
    int line_number = 0;
    while (std::getline(input, line)) {
        ++line_number;
        std::istringstream stream(line);
        std::vector<std::string> fields;
        std::string field;
        while (stream >> field) {
            // ngspice comment to the end of the line, as in "$ **FLOATING"
            if (field[0] == '$') break;
            fields.push_back(field);
        }
        if (fields.empty() || fields[0][0] == '*') continue;
        const std::string keyword = lower(fields[0]);
        if (keyword == ".subckt" || keyword == ".ends" || keyword == ".end" || keyword == ".option" ||
            keyword == ".options") {
            continue;
        }

        MagicCap cap;
        if (fields.size() != 4 || std::tolower(static_cast<unsigned char>(fields[0][0])) != 'c' ||
            !parse_value(fields[3], cap.value)) {
            throw std::runtime_error(path + ":" + std::to_string(line_number) + ": not a capacitor: " + line);
        }
        cap.node = fields[1];
        cap.other = fields[2];
        caps.push_back(cap);
    }
    return caps;
}

std::map<std::string, MagicNetTotal> magic_net_totals(const std::vector<MagicCap>& caps,
                                                      const std::set<std::string>& supply_nets) {
    auto signal = [&](const std::string& node) { return node != kSubstrate && !supply_nets.count(node); };

    std::map<std::string, MagicNetTotal> totals;
    for (const MagicCap& cap : caps) {
        if (cap.node == cap.other) throw std::runtime_error("capacitor from " + cap.node + " to itself");
        const bool node_signal = signal(cap.node);
        const bool other_signal = signal(cap.other);
        for (const auto& [net, far_signal] : {std::pair{cap.node, other_signal}, std::pair{cap.other, node_signal}}) {
            if (!signal(net)) continue;
            MagicNetTotal& total = totals[net];
            total.total += cap.value;
            (far_signal ? total.coupling : total.ground) += cap.value;
        }
    }
    return totals;
}

}  // namespace xtalk::views
