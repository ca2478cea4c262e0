#pragma once

#include <string>
#include <vector>

#include "bench/delay_fit.h"
#include "views/sdf.h"
#include "xtalk/glitch_table.h"

namespace xtalk::bench {

// The reference's stage delays of one victim edge: the least of the
// same-direction search, the quiet run and the greatest of the
// opposite-direction search, s.
struct ReferenceStage {
    double min = 0.0;
    double typ = 0.0;
    double max = 0.0;
};

// The SDF's stage triples (IOPATH plus INTERCONNECT) against the reference,
// one point per edge and member, each held to 5% or 2 ps as in delay_fit.
std::vector<FitPoint> judge_stage(const std::string& net, const views::SdfArc& iopath,
                                  const views::SdfArc& interconnect, const ReferenceStage& rise,
                                  const ReferenceStage& fall, double slew);

// One glitch point: the table read at the reference's slew against its run.
struct GlitchPoint {
    std::string net;
    std::string state;  // held low or held high
    double slew = 0.0;
    double predicted = 0.0;  // V
    double reference = 0.0;
    double error() const { return predicted - reference; }
};

constexpr double kGlitchBound = 25e-3;

// The glitch table read at each reference slew, linearly in log glitch against
// log slew; a slew outside the table throws, so no point is read beyond it.
std::vector<GlitchPoint> judge_glitch(const std::string& net, const std::string& state,
                                      const crosstalk::GlitchTable& table, const std::vector<double>& slews,
                                      const std::vector<double>& peaks);

// Greatest absolute error, the first winning a tie; throws for none.
const GlitchPoint& worst_glitch(const std::vector<GlitchPoint>& points);

}  // namespace xtalk::bench
