#pragma once

#include <string>
#include <vector>

namespace xtalk::views {

// Delays are in seconds.
struct SdfTriple {
    double min = 0.0;
    double typ = 0.0;
    double max = 0.0;
};

// rise and fall of the arc's output, or of the net
struct SdfArc {
    SdfTriple rise;
    SdfTriple fall;
};

// One crosstalk net: the driver's launch arc and the wire from the driver
// output to the receiver pin. A launch pin without posedge is written without
// an edge, as the clock gates' CLK to GCLK arc is typed in the Liberty.
struct SdfNet {
    std::string net;
    std::string driver_instance;
    std::string driver_cell;  // full Liberty name
    std::string launch_pin;
    bool launch_posedge = true;
    std::string output_pin;
    std::string receiver_instance;
    std::string receiver_pin;
    SdfArc iopath;
    SdfArc interconnect;
};

struct SdfHeader {
    std::string design;
    std::string program;
    std::string version;
    double time_unit = 1e-9;  // seconds, from the Liberty time_unit
    std::string process;
    double voltage = 0.0;
    double temperature = 0.0;
    std::vector<std::string> notes;  // written as // lines after the header entries
};

// OVI 3.0 text with one CELL per driver and every INTERCONNECT in a top-level
// CELL. Throws naming the net and edge on a value that is not finite or a
// stage (IOPATH plus INTERCONNECT) whose triple is out of order, and on an
// empty or unwritable name, no nets or a net given twice.
std::string sdf_text(const SdfHeader& header, const std::vector<SdfNet>& nets);

// Writes a temporary file beside path and renames it into place.
void write_sdf(const std::string& path, const SdfHeader& header, const std::vector<SdfNet>& nets);

struct SdfIopath {
    std::string instance;
    std::string cell_type;
    std::string from_pin;
    bool posedge = false;
    std::string to_pin;
    SdfArc arc;
};

struct SdfInterconnect {
    std::string from;  // instance/pin as written, e.g. drv_V/Q
    std::string to;
    SdfArc arc;
};

// An SDF file read back. header.time_unit is the TIMESCALE in seconds, and
// every delay is already scaled to seconds.
struct SdfRead {
    std::string path;
    SdfHeader header;
    std::string vendor;
    std::string divider;
    std::vector<SdfIopath> iopaths;
    std::vector<SdfInterconnect> interconnects;

    // Both throw naming what is missing.
    const SdfIopath& iopath(const std::string& instance) const;
    const SdfInterconnect& interconnect(const std::string& from, const std::string& to) const;
};

// Reads the subset that sdf_text writes: header entries, // and /* */
// comments, CELLs with DELAY ABSOLUTE blocks of IOPATH and INTERCONNECT, and
// exactly two full triples per entry. Throws naming the file and line on
// anything else, on a truncated file and on a second IOPATH for one instance
// or a second INTERCONNECT for one pair of pins.
SdfRead read_sdf(const std::string& path);

}  // namespace xtalk::views
