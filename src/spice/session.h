#pragma once

#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

namespace xtalk::spice {

struct Waveform {
    std::vector<double> time;
    std::vector<double> value;
};

class RunFailed : public std::runtime_error {
public:
    RunFailed(const std::string& reason, std::vector<std::string> lines);
    const std::vector<std::string>& lines() const { return lines_; }

private:
    std::vector<std::string> lines_;
};

// A line of ngspice output, as SendChar passes it ("stdout " or "stderr "
// prefix included), that makes a run a failure: an error line, an unknown
// command, a timestep too small, or an aborted analysis. Warnings and notes
// are not failures.
bool failure_line(const std::string& line);

// The one ngspice instance of this process. libngspice keeps global state,
// so a second Session while one lives throws, and a Session that follows
// another reuses the same library after the first has removed its circuit,
// plots and breakpoints.
class Session {
public:
    Session();
    ~Session();
    Session(const Session&) = delete;
    Session& operator=(const Session&) = delete;

    void command(const std::string& text);
    void load(const std::vector<std::string>& deck);
    // Runs the deck's own analysis, or the given analysis command (such as
    // "tran 5e-12 6e-9 0 5e-12" for a longer run of the same circuit). The
    // plot must reach stop_time.
    void run(double stop_time, const std::string& analysis = "run");
    Waveform vector(const std::string& name) const;
    void destroy_plots();
    std::vector<std::string> output() const { return output_; }

    std::function<void(const std::string& status, int percent)> on_status;

    static std::string version();

private:
    friend struct Library;

    void begin();
    std::vector<std::string> issue(const std::string& text);
    void check_usable() const;
    void receive_line(const std::string& line);
    void receive_status(const std::string& status);
    void receive_exit(int status);

    std::vector<std::string> output_;
    std::string plot_;
    bool measurable_ = false;
    bool circuit_sent_ = false;
    bool exited_ = false;
    int exit_status_ = 0;
    std::string callback_error_;
};

}  // namespace xtalk::spice
