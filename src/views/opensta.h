#pragma once

#include <string>
#include <vector>

namespace xtalk::views {

// A run that finishes returns its findings, and the caller must act on
// passed(). A run that cannot be judged throws: no sta on PATH, no log, or a
// SPEF that sta read but we cannot.
struct OpenStaResult {
    int exit_code = -1;
    std::vector<std::string> problems;  // log lines holding "Warning" or "Error"
    std::vector<std::string> unannotated_nets;  // SPEF nets that OpenSTA did not annotate in full
    bool all_nets_annotated = false;  // false too when the SPEF holds no net or sta failed
    double seconds = 0.0;  // wall time of the sta process

    bool passed() const { return exit_code == 0 && problems.empty() && all_nets_annotated; }
};

// The script reads XTALK_LIBERTY, XTALK_VERILOG, XTALK_TOP and XTALK_SPEF, and
// prints "annotation NET annotated" for every net whose drivers OpenSTA
// annotated in full (sta/read_parasitics.tcl does).
OpenStaResult run_opensta(const std::string& script, const std::string& liberty, const std::string& verilog,
                          const std::string& top, const std::string& spef, const std::string& log_path);

// One arc as report_annotated_delay lists it, kind "delay" for a cell arc and
// "net" for a wire, pins as instance/pin.
struct OpenStaArc {
    std::string kind;
    std::string from;
    std::string to;
};

// A run that finishes returns its findings, and the caller must act on
// passed(). A run that cannot be judged throws: no sta on PATH, no log, an SDF
// we cannot read, or a log without the annotation listing or with a line of it
// we cannot parse.
struct OpenStaSdfResult {
    int exit_code = -1;
    std::vector<std::string> problems;  // log lines holding "Warning" or "Error"
    std::vector<OpenStaArc> annotated_arcs;
    std::vector<std::string> missing_arcs;  // arcs of the SDF that OpenSTA did not annotate
    std::vector<std::string> value_mismatches;  // annotated min or max not the SDF's within 1 fs
    double seconds = 0.0;

    bool annotated(const std::string& kind, const std::string& from, const std::string& to) const;
    bool passed() const {
        return exit_code == 0 && problems.empty() && !annotated_arcs.empty() && missing_arcs.empty() &&
               value_mismatches.empty();
    }
};

// The script reads XTALK_SDF as well, and prints "annotated_arc KIND FROM TO"
// for every arc that report_annotated_delay lists, "annotated_value FROM TO
// delay_min_rise PS" and the like for each of its min and max delays, and
// "annotated_arcs listed N summary M" last (sta/read_sdf.tcl does).
OpenStaSdfResult run_opensta_sdf(const std::string& script, const std::string& liberty, const std::string& verilog,
                                 const std::string& top, const std::string& spef, const std::string& sdf,
                                 const std::string& log_path);

// tt_025C_1v80 Liberty of sky130_fd_sc_hd under $PDK_ROOT/sky130A
std::string kit_liberty();

}  // namespace xtalk::views
