#include "views/opensta.h"

#include "views/sdf.h"
#include "views/spef.h"

#include <cerrno>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fcntl.h>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <spawn.h>
#include <sys/wait.h>

extern char** environ;

namespace xtalk::views {

namespace {

// environment of the parent with our inputs set
std::vector<std::string> child_environment(const std::vector<std::pair<std::string, std::string>>& inputs) {
    std::vector<std::string> entries;
    for (char** entry = environ; *entry; ++entry) {
        std::string text = *entry;
        bool replaced = false;
        for (const auto& input : inputs) replaced = replaced || text.rfind(input.first + "=", 0) == 0;
        if (!replaced) entries.push_back(text);
    }
    for (const auto& input : inputs) entries.push_back(input.first + "=" + input.second);
    return entries;
}

int spawn_and_wait(const std::vector<std::string>& arguments, const std::vector<std::string>& environment,
                   const std::string& log_path) {
    std::vector<char*> argv;
    for (const auto& argument : arguments) argv.push_back(const_cast<char*>(argument.c_str()));
    argv.push_back(nullptr);
    std::vector<char*> envp;
    for (const auto& entry : environment) envp.push_back(const_cast<char*>(entry.c_str()));
    envp.push_back(nullptr);

    // stdout and stderr both go to the log
    posix_spawn_file_actions_t actions;
    posix_spawn_file_actions_init(&actions);
    posix_spawn_file_actions_addopen(&actions, 0, "/dev/null", O_RDONLY, 0);
    posix_spawn_file_actions_addopen(&actions, 1, log_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    posix_spawn_file_actions_adddup2(&actions, 1, 2);

    pid_t pid = 0;
    int error = posix_spawnp(&pid, argv[0], &actions, nullptr, argv.data(), envp.data());
    posix_spawn_file_actions_destroy(&actions);
    if (error != 0)
        throw std::runtime_error("OpenSTA: cannot start '" + arguments[0] + "' from PATH: " + std::strerror(error));

    int status = 0;
    while (waitpid(pid, &status, 0) < 0) {
        if (errno != EINTR) throw std::runtime_error(std::string("OpenSTA: lost the sta process: ") + std::strerror(errno));
    }
    if (WIFEXITED(status)) return WEXITSTATUS(status);
    return 128 + (WIFSIGNALED(status) ? WTERMSIG(status) : 0);
}

int run_sta(const std::string& script, const std::vector<std::pair<std::string, std::string>>& inputs,
            const std::string& log_path, double& seconds) {
    auto environment = child_environment(inputs);
    if (!std::ofstream(log_path)) throw std::runtime_error("OpenSTA: cannot write the log " + log_path);
    auto start = std::chrono::steady_clock::now();
    int exit_code = spawn_and_wait({"sta", "-no_init", "-no_splash", "-exit", script}, environment, log_path);
    seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    return exit_code;
}

std::string arc_text(const std::string& kind, const std::string& from, const std::string& to) {
    return kind + " " + from + " -> " + to;
}

}  // namespace

OpenStaResult run_opensta(const std::string& script, const std::string& liberty, const std::string& verilog,
                          const std::string& top, const std::string& spef, const std::string& log_path) {
    OpenStaResult result;

    // run
    result.exit_code = run_sta(
        script, {{"XTALK_LIBERTY", liberty}, {"XTALK_VERILOG", verilog}, {"XTALK_TOP", top}, {"XTALK_SPEF", spef}},
        log_path, result.seconds);

    // log
    std::ifstream log(log_path);
    if (!log) throw std::runtime_error("OpenSTA: no log at " + log_path);
    std::set<std::string> annotated;
    std::string line;
    while (std::getline(log, line)) {
        if (line.find("Warning") != std::string::npos || line.find("Error") != std::string::npos)
            result.problems.push_back(line);
        std::istringstream words(line);
        std::string key, net, state, extra;
        if (words >> key >> net >> state && key == "annotation" && state == "annotated" && !(words >> extra))
            annotated.insert(net);
    }

    // A failed run may not have read the SPEF at all, so its nets are not judged.
    if (result.exit_code != 0) return result;

    auto nets = read_spef_totals(spef);
    for (const auto& net : nets) {
        if (!annotated.count(net.net)) result.unannotated_nets.push_back(net.net);
    }
    result.all_nets_annotated = !nets.empty() && result.unannotated_nets.empty();
    return result;
}

bool OpenStaSdfResult::annotated(const std::string& kind, const std::string& from, const std::string& to) const {
    for (const auto& arc : annotated_arcs) {
        if (arc.kind == kind && arc.from == from && arc.to == to) return true;
    }
    return false;
}

OpenStaSdfResult run_opensta_sdf(const std::string& script, const std::string& liberty, const std::string& verilog,
                                 const std::string& top, const std::string& spef, const std::string& sdf,
                                 const std::string& log_path) {
    // our own read first, so a file we cannot read is never judged
    SdfRead written = read_sdf(sdf);

    OpenStaSdfResult result;
    result.exit_code = run_sta(script,
                               {{"XTALK_LIBERTY", liberty},
                                {"XTALK_VERILOG", verilog},
                                {"XTALK_TOP", top},
                                {"XTALK_SPEF", spef},
                                {"XTALK_SDF", sdf}},
                               log_path, result.seconds);

    // log
    std::ifstream log(log_path);
    if (!log) throw std::runtime_error("OpenSTA: no log at " + log_path);
    struct Value {
        std::string from, to, name;
        double seconds;
    };
    std::vector<Value> values;
    int listed = -1;
    int summary = -1;
    std::string line;
    while (std::getline(log, line)) {
        if (line.find("Warning") != std::string::npos || line.find("Error") != std::string::npos)
            result.problems.push_back(line);
        if (line.rfind("annotated_", 0) != 0) continue;

        std::istringstream words(line);
        std::string key, extra;
        words >> key;
        bool parsed = false;
        if (key == "annotated_arc") {
            OpenStaArc arc;
            parsed = words >> arc.kind >> arc.from >> arc.to && !(words >> extra) &&
                     (arc.kind == "delay" || arc.kind == "net");
            if (parsed) result.annotated_arcs.push_back(arc);
        } else if (key == "annotated_value") {
            Value value;
            std::string number;
            parsed = words >> value.from >> value.to >> value.name >> number && !(words >> extra);
            char* end = nullptr;
            double picoseconds = parsed ? std::strtod(number.c_str(), &end) : 0.0;
            parsed = parsed && *end == '\0' && std::isfinite(picoseconds);
            value.seconds = picoseconds * 1e-12;
            if (parsed) values.push_back(value);
        } else if (key == "annotated_arcs") {
            std::string listed_word, summary_word;
            parsed = words >> listed_word >> listed >> summary_word >> summary && listed_word == "listed" &&
                     summary_word == "summary" && !(words >> extra);
        }
        if (!parsed) throw std::runtime_error("OpenSTA: cannot parse the line '" + line + "' of " + log_path);
    }

    // A failed run may have stopped before the listing, and it fails as it is.
    if (result.exit_code != 0) return result;

    if (listed < 0) throw std::runtime_error("OpenSTA: no annotated-arc listing in " + log_path);
    if (listed != summary || listed != static_cast<int>(result.annotated_arcs.size()))
        throw std::runtime_error("OpenSTA: " + log_path + " lists " + std::to_string(result.annotated_arcs.size()) +
                                 " annotated arcs where the script counted " + std::to_string(listed) +
                                 " and the summary " + std::to_string(summary));

    // every arc of the SDF annotated
    for (const auto& path : written.iopaths) {
        auto from = path.instance + "/" + path.from_pin;
        auto to = path.instance + "/" + path.to_pin;
        if (!result.annotated("delay", from, to)) result.missing_arcs.push_back(arc_text("delay", from, to));
    }
    for (const auto& wire : written.interconnects) {
        if (!result.annotated("net", wire.from, wire.to))
            result.missing_arcs.push_back(arc_text("net", wire.from, wire.to));
    }

    // OpenSTA keeps min and max only, in single precision
    for (const auto& value : values) {
        const SdfArc* arc = nullptr;
        for (const auto& path : written.iopaths) {
            if (path.instance + "/" + path.from_pin == value.from && path.instance + "/" + path.to_pin == value.to)
                arc = &path.arc;
        }
        for (const auto& wire : written.interconnects) {
            if (wire.from == value.from && wire.to == value.to) arc = &wire.arc;
        }
        const std::map<std::string, const double*> members = {
            {"delay_min_rise", arc ? &arc->rise.min : nullptr}, {"delay_max_rise", arc ? &arc->rise.max : nullptr},
            {"delay_min_fall", arc ? &arc->fall.min : nullptr}, {"delay_max_fall", arc ? &arc->fall.max : nullptr}};
        auto member = members.find(value.name);
        if (member == members.end())
            throw std::runtime_error("OpenSTA: unknown delay '" + value.name + "' in " + log_path);
        std::string where = value.from + " -> " + value.to + " " + value.name;
        if (!arc) {
            result.value_mismatches.push_back(where + " is annotated but not in the SDF");
            continue;
        }
        double expected = *member->second;
        if (std::abs(value.seconds - expected) > 1e-15 + 1e-7 * std::abs(expected)) {
            char text[160];
            std::snprintf(text, sizeof text, " is %.6f ps where the SDF holds %.6f ps", value.seconds * 1e12,
                          expected * 1e12);
            result.value_mismatches.push_back(where + text);
        }
    }
    for (const auto& arc : result.annotated_arcs) {
        bool valued = false;
        for (const auto& value : values) valued = valued || (value.from == arc.from && value.to == arc.to);
        if (!valued) result.value_mismatches.push_back(arc_text(arc.kind, arc.from, arc.to) + " has no delay printed");
    }
    return result;
}

std::string kit_liberty() {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) throw std::runtime_error("OpenSTA: PDK_ROOT is not set, so the kit Liberty cannot be found");
    auto path = std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
    if (!std::filesystem::is_regular_file(path)) throw std::runtime_error("OpenSTA: no kit Liberty at " + path);
    return path;
}

}  // namespace xtalk::views
