#pragma once

#include <string>
#include <vector>

#include "views/sdf.h"
#include "xtalk/sweep_command.h"

namespace xtalk::bench {

struct ReferenceOptions {
    std::string list;
    std::string sweeps;  // folder written by xtalk sweep
    std::string work;
    std::string pending;
    std::string report;
    std::string header;   // kit models at the corner, from signoff
    std::string netlist;  // the six cells, from signoff
    std::string deck_template;
    std::string magic_script;
    std::string tech_file;
    std::string command;
    int workers = 2;
    int count = 11;  // alignments of the worst search per edge and direction
    int steps = 5;   // halvings round the best of them
    double max_step = 5e-12;
    double tail = 1.5e-9;  // stop time past the launch
    std::vector<double> glitch_slews = {60e-12, 80e-12, 100e-12, 150e-12, 200e-12, 300e-12, 450e-12, 600e-12, 1000e-12};
    double neighbour = 5e-12;  // probes either side of the reference's worst alignment on Magic's capacitance
};

// `xtalk reference`: ngspice on Magic's pieced RC with the kit's cells against
// the SDF and glitch tables that the sweep wrote, and the prediction run once
// on Magic's capacitance. Prints the figures and returns the exit code.
int run_reference(const ReferenceOptions& options, const crosstalk::Tool& tool);

// "clock slew N ps" as an SDF's header states it
double stated_clock_slew(const views::SdfRead& sdf);

// Magic's release as "8.3.629"; throws for one at or past 8.3.679, whose
// sidewall coupling is half the technology file's coefficient.
void check_magic_version(const std::string& version);

}  // namespace xtalk::bench
