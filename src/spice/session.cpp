#include "spice/session.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <mutex>
#include <set>
#include <sstream>

#include <ngspice/sharedspice.h>

namespace xtalk::spice {

namespace {

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

std::string trim(const std::string& text) {
    const auto begin = text.find_first_not_of(" \t\r\n");
    if (begin == std::string::npos) return "";
    const auto end = text.find_last_not_of(" \t\r\n");
    return text.substr(begin, end - begin + 1);
}

bool starts_with(const std::string& text, const std::string& prefix) {
    return text.compare(0, prefix.size(), prefix) == 0;
}

// Text of a SendChar line without its stream prefix
std::string message(const std::string& line) {
    for (const char* stream : {"stdout ", "stderr "}) {
        if (starts_with(line, stream)) return trim(line.substr(7));
    }
    return trim(line);
}

// At most the last 20 lines, since a kit run prints every node of its operating point
std::string joined(const std::vector<std::string>& lines) {
    const std::size_t shown = std::min<std::size_t>(lines.size(), 20);
    std::string text;
    if (shown < lines.size()) text += "\n  (" + std::to_string(lines.size() - shown) + " earlier lines)";
    for (std::size_t index = lines.size() - shown; index < lines.size(); ++index) text += "\n  " + lines[index];
    return text;
}

std::vector<std::string> failures_in(const std::vector<std::string>& lines) {
    std::vector<std::string> failures;
    for (const std::string& line : lines) {
        if (failure_line(line)) failures.push_back(line);
    }
    return failures;
}

std::set<std::string> plot_names() {
    std::set<std::string> names;
    char** plots = ngSpice_AllPlots();
    for (int index = 0; plots && plots[index]; ++index) names.insert(plots[index]);
    return names;
}

std::vector<double> real_vector(const std::string& name) {
    std::string buffer = name;
    const pvector_info info = ngGet_Vec_Info(buffer.data());
    if (!info) throw std::runtime_error("ngspice has no vector " + name);
    if (!info->v_realdata) throw std::runtime_error("vector " + name + " is not real");
    if (info->v_length <= 0) throw std::runtime_error("vector " + name + " is empty");
    return std::vector<double>(info->v_realdata, info->v_realdata + info->v_length);
}

std::string format(double value) {
    std::ostringstream stream;
    stream.precision(12);
    stream << value;
    return stream.str();
}

}  // namespace

// Process-wide state of libngspice
struct Library {
    static std::mutex mutex;
    static Session* live;
    static bool exited;
    static std::vector<std::string> banner;

    static void start() {
        static std::once_flag once;
        std::call_once(once, [] {
            ngSpice_Init(send_char, send_status, controlled_exit, nullptr, nullptr, background, nullptr);
        });
    }

    static int send_char(char* text, int, void*) {
        std::string line = text ? text : "";
        while (!line.empty() && (line.back() == '\n' || line.back() == '\r')) line.pop_back();
        try {
            if (live) {
                live->receive_line(line);
            } else {
                banner.push_back(line);
            }
        } catch (...) {
        }
        return 0;
    }

    static int send_status(char* text, int, void*) {
        if (live && text) live->receive_status(text);
        return 0;
    }

    // ngspice cannot recover after this, and the process must restart
    static int controlled_exit(int status, NG_BOOL, NG_BOOL, int, void*) {
        exited = true;
        if (live) live->receive_exit(status);
        return 0;
    }

    static int background(NG_BOOL, int, void*) { return 0; }
};

std::mutex Library::mutex;
Session* Library::live = nullptr;
bool Library::exited = false;
std::vector<std::string> Library::banner;

RunFailed::RunFailed(const std::string& reason, std::vector<std::string> lines)
    : std::runtime_error(reason + joined(lines)), lines_(std::move(lines)) {}

bool failure_line(const std::string& line) {
    const std::string text = lower(message(line));
    if (text.empty()) return false;
    if (starts_with(text, "error")) return true;
    if (text.find("error:") != std::string::npos) return true;
    if (text.find("-error") != std::string::npos) return true;
    if (text.find("no such command") != std::string::npos) return true;
    if (text.find("timestep too small") != std::string::npos) return true;
    if (text.find("simulation(s) aborted") != std::string::npos) return true;
    return starts_with(text, "doanalyses:") && text.find("aborted") != std::string::npos;
}

Session::Session() {
    Library::start();
    std::lock_guard<std::mutex> lock(Library::mutex);
    if (Library::live) throw std::logic_error("an ngspice session is already alive in this process");
    if (Library::exited) throw std::logic_error("ngspice has exited in this process and cannot be used again");
    Library::live = this;
}

Session::~Session() {
    if (!exited_) {
        // leave a clean library for the next session
        try {
            begin();
            issue("destroy all");
            issue("delete all");
            if (circuit_sent_) issue("remcirc");
        } catch (...) {
        }
    }
    std::lock_guard<std::mutex> lock(Library::mutex);
    Library::live = nullptr;
}

void Session::begin() {
    output_.clear();
    callback_error_.clear();
}

void Session::check_usable() const {
    if (exited_) {
        throw RunFailed("ngspice exited with status " + std::to_string(exit_status_) +
                            " and cannot be used again in this process",
                        output_);
    }
}

std::vector<std::string> Session::issue(const std::string& text) {
    check_usable();
    std::string buffer = text;
    const int code = ngSpice_Command(buffer.data());
    if (exited_) {
        throw RunFailed("ngspice exited with status " + std::to_string(exit_status_) + " on \"" + text + "\"",
                        output_);
    }
    if (code != 0) throw RunFailed("ngspice refused \"" + text + "\"", output_);

    std::vector<std::string> failures = failures_in(output_);
    if (!callback_error_.empty()) failures.push_back(callback_error_);
    return failures;
}

void Session::command(const std::string& text) {
    begin();
    if (lower(trim(text)).rfind("destroy", 0) == 0) {
        measurable_ = false;
        plot_.clear();
    }
    const auto failures = issue(text);
    if (!failures.empty()) throw RunFailed("ngspice command \"" + text + "\" failed", failures);
}

void Session::load(const std::vector<std::string>& deck) {
    begin();
    measurable_ = false;
    plot_.clear();

    // ngspice gathers lines until .end, so a deck without it would run into the next one
    if (deck.empty()) throw std::invalid_argument("empty deck");
    for (std::size_t index = 0; index < deck.size(); ++index) {
        const std::string& line = deck[index];
        if (line.find_first_of("\n\r", 0) != std::string::npos || line.find('\0') != std::string::npos) {
            throw std::invalid_argument("deck line " + std::to_string(index + 1) + " holds a line break");
        }
        if (index > 0 && index + 1 < deck.size() && lower(trim(line)) == ".end") {
            throw std::invalid_argument("deck has .end on line " + std::to_string(index + 1) + " before its last");
        }
    }
    if (deck.size() < 2 || lower(trim(deck.back())) != ".end") {
        throw std::invalid_argument("deck does not end with a .end line");
    }

    if (circuit_sent_) issue("remcirc");
    begin();
    auto failures = issue("set num_threads=1");
    const auto seed_failures = issue("set rndseed=1");
    failures.insert(failures.end(), seed_failures.begin(), seed_failures.end());
    if (!failures.empty()) throw RunFailed("ngspice refused the session settings", failures);

    std::vector<std::string> lines = deck;
    std::vector<char*> pointers;
    for (std::string& line : lines) pointers.push_back(line.data());
    pointers.push_back(nullptr);
    circuit_sent_ = true;
    const int code = ngSpice_Circ(pointers.data());
    check_usable();
    if (code != 0) throw RunFailed("ngspice refused the deck", output_);

    failures = failures_in(output_);
    if (!callback_error_.empty()) failures.push_back(callback_error_);
    if (!failures.empty()) throw RunFailed("deck \"" + deck.front() + "\" did not load", failures);
    const bool parsed = std::any_of(output_.begin(), output_.end(), [](const std::string& line) {
        return starts_with(message(line), "Circuit:");
    });
    if (!parsed) throw RunFailed("ngspice reported no circuit for deck \"" + deck.front() + "\"", output_);
}

void Session::run(double stop_time, const std::string& analysis) {
    begin();
    measurable_ = false;
    plot_.clear();
    if (!std::isfinite(stop_time) || stop_time <= 0.0) {
        throw std::invalid_argument("stop time " + format(stop_time) + " is not a positive time");
    }

    const std::set<std::string> before = plot_names();
    const auto failures = issue(analysis);
    if (!failures.empty()) throw RunFailed("ngspice run failed", failures);

    const std::string plot = ngSpice_CurPlot();
    if (before.count(plot)) throw RunFailed("ngspice run made no new plot", output_);
    std::vector<double> time;
    try {
        time = real_vector(plot + ".time");
    } catch (const std::runtime_error& error) {
        throw RunFailed(std::string("ngspice run left no time scale: ") + error.what(), output_);
    }
    const double last = time.back();
    if (!(last >= stop_time * (1.0 - 1e-9))) {
        throw RunFailed("last time point " + format(last) + " s of plot " + plot + " is short of the stop time " +
                            format(stop_time) + " s",
                        output_);
    }

    plot_ = plot;
    measurable_ = true;
}

Waveform Session::vector(const std::string& name) const {
    check_usable();
    if (!measurable_) throw std::logic_error("no good run to read " + name + " from");

    Waveform waveform;
    waveform.time = real_vector(plot_ + ".time");
    waveform.value = real_vector(plot_ + "." + name);
    if (waveform.time.size() != waveform.value.size()) {
        throw std::runtime_error("vector " + name + " has " + std::to_string(waveform.value.size()) +
                                 " points against " + std::to_string(waveform.time.size()) + " of time");
    }
    return waveform;
}

void Session::destroy_plots() {
    begin();
    measurable_ = false;
    plot_.clear();
    const auto failures = issue("destroy all");
    if (!failures.empty()) throw RunFailed("ngspice could not destroy its plots", failures);
}

std::string Session::version() {
    Library::start();
    std::lock_guard<std::mutex> lock(Library::mutex);
    std::string text;
    for (const std::string& line : Library::banner) {
        std::string content = message(line);
        if (starts_with(content, "**")) content = trim(content.substr(2));
        if (starts_with(content, "ngspice-") || starts_with(content, "Creation Date:")) {
            text += (text.empty() ? "" : ", ") + content;
        }
    }
    if (text.empty()) throw std::runtime_error("ngspice printed no version at start-up");
    return text;
}

void Session::receive_line(const std::string& line) { output_.push_back(line); }

void Session::receive_status(const std::string& status) {
    if (!on_status) return;
    int percent = 0;
    if (status == "--ready--") {
        percent = 100;
    } else if (const auto colon = status.find(':'); colon != std::string::npos) {
        percent = static_cast<int>(std::strtod(status.c_str() + colon + 1, nullptr));
    }
    try {
        on_status(status, percent);
    } catch (const std::exception& error) {
        callback_error_ = std::string("error: status handler threw: ") + error.what();
    } catch (...) {
        callback_error_ = "error: status handler threw";
    }
}

void Session::receive_exit(int status) {
    exited_ = true;
    exit_status_ = status;
}

}  // namespace xtalk::spice
