#include "bench/fastcap.h"

#include <sys/wait.h>
#include <unistd.h>

#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "stack/text.h"

namespace xtalk::bench {

namespace {

using stack::text::format;

std::string quoted(const std::string& text) {
    std::string result = "'";
    for (char c : text) {
        if (c == '\'')
            result += "'\\''";
        else
            result += c;
    }
    return result + "'";
}

struct Command {
    int status = -1;
    std::string output;
};

// stdout captured, stderr as the command line sends it
Command run_command(const std::string& command) {
    Command result;
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe) throw std::runtime_error("cannot start: " + command);
    char buffer[4096];
    std::size_t read = 0;
    while ((read = std::fread(buffer, 1, sizeof buffer, pipe)) > 0) result.output.append(buffer, read);
    int status = pclose(pipe);
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return result;
}

std::string last_lines(const std::string& path, std::size_t count) {
    std::ifstream input(path);
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(input, line))
        if (!line.empty()) lines.push_back(line);
    std::string text;
    for (std::size_t k = lines.size() > count ? lines.size() - count : 0; k < lines.size(); ++k)
        text += (text.empty() ? "" : "\n") + lines[k];
    return text.empty() ? "(nothing on stderr)" : text;
}

void require_interpreter(const std::string& python) {
    if (python.empty()) throw std::runtime_error("no interpreter given for FastCap2");
    if (access(python.c_str(), X_OK) != 0)
        throw std::runtime_error("FastCap2's interpreter " + python +
                                 " is missing or not executable; scripts/install_fastcap.sh installs fastcap2 2.1 "
                                 "into build/venv-fastcap");
}

}  // namespace

FastCapOutput::FastCapOutput(const std::string& text) {
    std::istringstream input(text);
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        auto equals = line.find(" = ");
        std::string where = "FastCap2 output line " + std::to_string(number) + " '" + line + "'";
        if (equals == std::string::npos) throw std::runtime_error(where + " is not 'name = number'");
        std::string name = line.substr(0, equals);
        std::string value = line.substr(equals + 3);
        while (!value.empty() && (value.back() == '\r' || value.back() == ' ')) value.pop_back();
        if (name.empty() || name.find_first_of(" \t") != std::string::npos)
            throw std::runtime_error(where + " has no plain name");
        std::size_t used = 0;
        double parsed = 0.0;
        try {
            parsed = std::stod(value, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used == 0 || used != value.size() || !std::isfinite(parsed))
            throw std::runtime_error(where + " has no finite number");
        if (!values_.emplace(name, parsed).second) throw std::runtime_error(where + " repeats " + name);
    }
}

double FastCapOutput::take(const std::string& name) const {
    auto found = values_.find(name);
    if (found == values_.end()) throw std::runtime_error("FastCap2 output has no " + name);
    return found->second;
}

double FastCapOutput::positive(const std::string& name) const {
    double value = take(name);
    if (!(value > 0.0)) throw std::runtime_error("FastCap2 output gives " + name + " = " + format("%g", value));
    return value;
}

long FastCapOutput::whole(const std::string& name, long least) const {
    double value = take(name);
    if (value != std::floor(value) || value < static_cast<double>(least))
        throw std::runtime_error("FastCap2 output gives " + name + " = " + format("%g", value) +
                                 ", not a whole number of at least " + std::to_string(least));
    return static_cast<long>(value);
}

std::string level_prefix(std::size_t level) { return "level" + std::to_string(level) + "_"; }

FastCapRefinement read_refinement(const FastCapOutput& output) {
    FastCapRefinement run;
    run.version = format("%g", output.take("fastcap2_version"));
    run.order = static_cast<int>(output.whole("order", 1));
    run.order_change_pct = output.take("order_change_pct");
    long count = output.whole("levels", 2);
    for (long level = 1; level <= count; ++level) {
        std::string prefix = level_prefix(level);
        FastCapStep step;
        step.scale = output.positive(prefix + "scale");
        step.panels = output.whole(prefix + "panels", 1);
        step.seconds = output.take(prefix + "seconds");
        if (level > 1) step.change_pct = output.take(prefix + "change_pct");
        run.levels.push_back(step);
    }
    run.change_pct = output.take("change_pct");
    run.seconds = output.take("seconds");
    if (run.change_pct != run.levels.back().change_pct)
        throw std::runtime_error("FastCap2 output's final change_pct is not that of its last level");
    return run;
}

void probe_fastcap(const std::string& python, const std::string& script) {
    require_interpreter(python);
    Command probe = run_command(quoted(python) + " " + quoted(script) + " --probe 2>&1");
    if (probe.status != 0) {
        std::string message = probe.output;
        while (!message.empty() && message.back() == '\n') message.pop_back();
        throw std::runtime_error("FastCap2 cannot run with " + python + " (exit " + std::to_string(probe.status) +
                                 "): " + (message.empty() ? "no message" : message));
    }
}

std::string run_fastcap_script(const std::string& python, const std::string& script,
                               const std::vector<std::string>& arguments, const std::string& log,
                               const std::string& what) {
    require_interpreter(python);
    std::string command = quoted(python) + " " + quoted(script);
    for (const auto& argument : arguments) command += " " + quoted(argument);
    Command run = run_command(command + " 2> " + quoted(log));
    if (run.status != 0)
        throw std::runtime_error("FastCap2 on " + what + " failed (exit " + std::to_string(run.status) + "), " + log +
                                 " ends with:\n" + last_lines(log, 5));
    return run.output;
}

double difference_pct(double ours, double reference) {
    if (!std::isfinite(ours) || !std::isfinite(reference) || !(reference > 0.0))
        throw std::runtime_error("cannot compare " + format("%g", ours) + " with " + format("%g", reference));
    return 100.0 * (ours - reference) / reference;
}

bool within_limit(double difference, double limit) { return std::abs(difference) <= limit; }

}  // namespace xtalk::bench
