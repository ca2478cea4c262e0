#pragma once

#include <string>
#include <vector>

namespace xtalk::views {

// Node names are "instance:pin" for a cell pin and "NET:k" for a wire node.
struct SpefConnection {
    std::string node;  // instance:pin
    char direction = 'I';  // I, O or B, as seen from the cell
};

struct SpefCap {
    std::string node;
    std::string other;  // empty for a ground capacitor
    double value = 0.0; // in C_UNIT
};

struct SpefRes {
    std::string from;
    std::string to;
    double value = 0.0;  // in R_UNIT
};

struct SpefNet {
    std::string name;
    std::vector<SpefConnection> connections;
    std::vector<SpefCap> caps;  // ground caps and this net's side of each coupling cap
    std::vector<SpefRes> resistors;
};

struct SpefDesign {
    std::string design;
    std::string program = "xtalk";
    std::string version;
    std::string time_unit = "1 NS";
    std::string cap_unit = "1 PF";
    std::string res_unit = "1 OHM";
    std::string ind_unit = "1 HENRY";
    std::vector<SpefNet> nets;
};

void write_spef(const SpefDesign& design, const std::string& path);

// A SPEF file read back, with mapped names resolved. Resistors are checked
// for form and not kept.
struct SpefNetRead {
    SpefNet net;
    double written_total = 0.0;  // from the *D_NET line
};
struct SpefFile {
    std::string design;
    std::string cap_unit;  // empty when the file has no *C_UNIT
    std::vector<SpefNetRead> nets;
};
SpefFile read_spef(const std::string& path);

// Net name to the *D_NET total as written, and to the sum of the net's *CAP
// entries, read back from a SPEF file.
struct SpefTotal {
    std::string net;
    double written_total = 0.0;
    double cap_sum = 0.0;
};
std::vector<SpefTotal> read_spef_totals(const std::string& path);

}  // namespace xtalk::views
