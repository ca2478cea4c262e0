#pragma once

#include <map>
#include <string>
#include <vector>

#include "stack/stack.h"

namespace xtalk::quasi3d {

// Far planes are a layer name, "substrate" or "open_top".
struct CrossingGeometry {
    std::string objective_layer;
    double objective_width = 0.0;  // um
    std::string crossing_layer;
    double crossing_width = 0.0;
    std::string far_below = "substrate";
    std::string far_above = "open_top";

    // a layer other than li1 or metN throws
    std::string name() const;  // such as met2_under_met3
};

// One 3D solve of a periodic row of crossing lines, or of one isolated line.
struct CrossingPoint {
    bool isolated = false;
    double pitch = 0.0;           // um, 0 when isolated
    double gap = 0.0;             // pitch minus crossing width, 0 when isolated
    double coupling = 0.0;        // C_x, aF to one crossing line
    double plane_coupling = 0.0;  // c_plane, aF/um to a solid plane of the crossing layer
    double delta_w = 0.0;         // (C_x / c_plane - w) / 2, um
    long unknowns = 0;
    int iterations = 0;
    double seconds = 0.0;
};

struct CrossingTable {
    std::string command;                        // that generated it
    std::map<std::string, std::string> kit_sha256;  // role (magic_tech, tech_lef, liberty) to digest
    std::string rows_sha256;  // of the data rows, as read; the writer computes its own
    std::vector<std::pair<CrossingGeometry, std::vector<CrossingPoint>>> geometries;

    // Throws when no geometry or more than one has these layers.
    const std::vector<CrossingPoint>& points(const std::string& objective_layer,
                                             const std::string& crossing_layer) const;
    // The geometry with equal layers and far planes, and widths within 1e-6 um.
    const std::vector<CrossingPoint>& points(const CrossingGeometry& geometry) const;
};

// CSV with '#' header lines that say it is generated, by which command, the
// SHA-256 of each kit file and the SHA-256 of the table's own data rows
// ('# sha256 data_rows HEX'). That digest is taken over the column line and
// every data line, each without its line ending and followed by one LF, so a
// hand edit that keeps the columns consistent is still refused. Every
// unparsed line, missing column, repeated point, non-finite value, geometry
// without an isolated point or missing digest fails.
// Gaps must equal pitch minus crossing width, and delta_w must equal
// (coupling / plane coupling - crossing width) / 2, each within 1e-6 um.
// Every row of one geometry carries the same plane coupling. The writer
// refuses a table that the reader would refuse.
CrossingTable read_crossing_table(const std::string& path);
void write_crossing_table(const CrossingTable& table, const std::string& path);

// Throws unless every kit digest in the table equals the file the stack read.
void require_kit(const CrossingTable& table, const stack::KitPaths& kit);

// delta_w at gap s, linear in 1/s between table points. Past the widest gap
// it runs linearly in 1/s to the isolated value at 1/s = 0. Below the
// narrowest gap it holds the narrowest point's value, capped at s / 2, where
// a periodic row fills the layer. s must be positive;
// an infinite s gives the isolated value. The points may come in any order.
double interpolate_delta_w(const std::vector<CrossingPoint>& points, double gap);

}  // namespace xtalk::quasi3d
