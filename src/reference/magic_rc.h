#pragma once

#include <map>
#include <string>
#include <vector>

#include "layout/case.h"
#include "reference/rc.h"
#include "views/magic_netlist.h"

namespace xtalk::reference {

// Magic internal units of 0.01 um
constexpr long kPitch = 500;
constexpr long kGap = 1;

// One labelled rect of the pieced layout. Signal pieces are numbered from 1
// at the driver end and labelled NET_k; a supply rect keeps its net name as
// its label and has index 0.
struct Piece {
    std::string net;
    int index = 0;
    std::string label;
    std::string layer;
    long x0 = 0;
    long y0 = 0;
    long x1 = 0;
    long y1 = 0;
    bool vertical = false;

    double length() const;  // um along the wire
    double width() const;   // um across it
};

// Each signal wire is cut along its long axis into pieces of 4.99 um spaced
// 5 um apart, the last one shorter, so every piece is followed by a 0.01 um
// gap. A signal net must have exactly one rect. Supply rects stay whole.
std::vector<Piece> cut_pieces(const layout::Case& layout_case);

// tech sky130A with no magscale line, one label per piece
void write_pieced_mag(const std::vector<Piece>& pieces, const std::string& path);

// Sheet resistance of met1 .. met5 in ohm per square, from the lines
// "resist (allmN)/metalN VALUE" (milliohm per square) of extract style
// ngspice, variant ().
std::map<std::string, double> read_sheet_resistance(const std::string& tech_file);

// sheet resistance times drawn length over width
double piece_resistance(const Piece& piece, const std::map<std::string, double>& sheet_resistance);

// A chain per signal net with every capacitor of Magic's netlist. Caps to
// VSUBS or a supply net are ground, caps between two nets are coupling, and
// caps between pieces of one net are dropped.
RcNetwork build_rc(const layout::Case& layout_case, const std::vector<Piece>& pieces,
                   const std::vector<views::MagicCap>& caps, const std::map<std::string, double>& sheet_resistance);

struct MagicRc {
    RcNetwork network;
    std::string magic_version;
    int piece_count = 0;  // signal pieces over every net
    std::string layout_path;
    std::string netlist_path;
};

// Writes WORK_DIR/CASE.mag, runs the script on it and builds the network.
MagicRc pieced_rc(const layout::Case& layout_case, const std::string& work_dir, const std::string& script,
                  const std::string& tech_file);

}  // namespace xtalk::reference
