#include "bench/magic_judge.h"

#include <cmath>
#include <stdexcept>

namespace xtalk::bench {

std::vector<FitPoint> judge_stage(const std::string& net, const views::SdfArc& iopath,
                                  const views::SdfArc& interconnect, const ReferenceStage& rise,
                                  const ReferenceStage& fall, double slew) {
    std::vector<FitPoint> points;
    for (const auto* edge : {"rise", "fall"}) {
        bool rising = std::string(edge) == "rise";
        const views::SdfTriple& drive = rising ? iopath.rise : iopath.fall;
        const views::SdfTriple& wire = rising ? interconnect.rise : interconnect.fall;
        const ReferenceStage& reference = rising ? rise : fall;
        const std::pair<const char*, std::pair<double, double>> members[] = {
            {"min", {drive.min + wire.min, reference.min}},
            {"typ", {drive.typ + wire.typ, reference.typ}},
            {"max", {drive.max + wire.max, reference.max}}};
        for (const auto& [member, values] : members) {
            FitPoint point;
            point.net = net;
            point.edge = edge;
            point.what = "sdf stage";
            point.member = member;
            point.slew = slew;
            point.alignment = std::nan("");
            point.predicted = values.first;
            point.run = values.second;
            if (!std::isfinite(point.predicted) || !std::isfinite(point.run))
                throw std::runtime_error(net + " " + edge + " " + member + ": a stage delay is not finite");
            points.push_back(point);
        }
    }
    return points;
}

std::vector<GlitchPoint> judge_glitch(const std::string& net, const std::string& state,
                                      const crosstalk::GlitchTable& table, const std::vector<double>& slews,
                                      const std::vector<double>& peaks) {
    if (slews.empty() || slews.size() != peaks.size())
        throw std::runtime_error(net + " held " + state + ": reference slews and glitches do not pair up");
    std::vector<GlitchPoint> points;
    for (std::size_t k = 0; k < slews.size(); ++k) {
        if (!std::isfinite(peaks[k]) || peaks[k] < 0.0)
            throw std::runtime_error(net + " held " + state + ": reference glitch is not a finite excursion");
        points.push_back({net, state, slews[k], crosstalk::glitch_at(table, slews[k]), peaks[k]});
    }
    return points;
}

const GlitchPoint& worst_glitch(const std::vector<GlitchPoint>& points) {
    if (points.empty()) throw std::runtime_error("no glitch point was judged");
    const GlitchPoint* worst = &points.front();
    for (const auto& point : points)
        if (std::abs(point.error()) > std::abs(worst->error())) worst = &point;
    return *worst;
}

}  // namespace xtalk::bench
