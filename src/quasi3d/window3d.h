#pragma once

#include <map>
#include <string>

#include "field/solver3d.h"
#include "layout/case.h"
#include "stack/stack.h"

namespace xtalk::quasi3d {

enum class MirrorUse { when_symmetric, never };

// Mirror walls of a window: one at the victim's centre line (along x) and
// one across the victim at its middle. Each halves the domain, so each
// doubles the charges of a solve.
struct Mirrors {
    bool centre_line = false;
    bool middle = false;
    double factor() const { return (centre_line ? 2.0 : 1.0) * (middle ? 2.0 : 1.0); }
};

// The 3D section of a victim's window. The victim's wire lies along x, so a
// vertical wire has x and y of the whole case swapped. The domain reaches far
// um past the wire on every side in plan, and every rect that reaches into it
// is a box on its layer's z range, clipped to the domain. Conductor 0 is the
// victim's net, then one conductor per other net in the order the case
// declares them, supply nets included. Every rect carries sidewall shells
// along its length as Stack::shells gives them across it.
//
// When every rect has its mirror image about the victim's centre line, the
// domain keeps only the half above that line. When every rect has its image
// about the line across the victim's middle, the domain keeps only the half
// past that line too. A window with both mirrors holds a quarter of the
// window's charge.
//
// Fails when the victim has no rect or more than one, or far is not positive.
field::Section3 window_section(const stack::Stack& stack, const layout::Case& layout_case, const std::string& victim,
                               double far, Mirrors& mirrors, MirrorUse use = MirrorUse::when_symmetric);

// Conductor driven beside the victim for the symmetry check: the first other
// signal net of the case that has a conductor in the section, else the first
// supply net, else -1.
int symmetry_partner(const layout::Case& layout_case, const field::Section3& section);

// Capacitances in fF over the whole window, the mirror factor applied.
struct WindowResult {
    std::string victim;
    double length = 0.0;  // um of victim wire
    Mirrors mirrors;
    std::string partner;  // the other driven net, empty when there is none
    double total = 0.0;
    double ground = 0.0;  // to the substrate
    std::map<std::string, double> coupling;  // per other net in the window
    field::Figures3 figures;
};

WindowResult solve_window(const stack::Stack& stack, const layout::Case& layout_case, const std::string& victim,
                          const field::Limits3& limits, double far, MirrorUse use = MirrorUse::when_symmetric);

}  // namespace xtalk::quasi3d
