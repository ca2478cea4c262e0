#include "quasi3d/filling.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <sstream>
#include <stdexcept>

#include "quasi3d/blend.h"

namespace xtalk::quasi3d {

namespace {

std::string line_text(const CrossingLine& line) {
    std::ostringstream text;
    text << "line of " << line.net << " at " << line.start << " to " << line.end << " um";
    return text.str();
}

double extension(const std::function<double(double)>& delta_w, const CrossingLine& line, double gap) {
    double value = delta_w(gap);
    if (!std::isfinite(value) || value < 0.0) {
        std::ostringstream message;
        message << "delta_w at gap " << gap << " um is " << value << " for the " << line_text(line)
                << "; it must be finite and not negative";
        throw std::invalid_argument(message.str());
    }
    return value;
}

}  // namespace

Filling filling_factor(double run_start, double run_end, std::vector<CrossingLine> lines,
                       const std::function<double(double gap)>& delta_w) {
    if (!std::isfinite(run_start) || !std::isfinite(run_end) || !(run_end > run_start)) {
        std::ostringstream message;
        message << "run from " << run_start << " to " << run_end << " um has no positive length";
        throw std::invalid_argument(message.str());
    }
    for (const auto& line : lines)
        if (!std::isfinite(line.start) || !std::isfinite(line.end) || !(line.end > line.start))
            throw std::invalid_argument("crossing " + line_text(line) + " has no positive width");

    std::sort(lines.begin(), lines.end(),
              [](const CrossingLine& a, const CrossingLine& b) { return a.start < b.start; });
    for (std::size_t k = 1; k < lines.size(); ++k)
        if (!(lines[k].start > lines[k - 1].end))
            throw std::invalid_argument("crossing " + line_text(lines[k]) + " overlaps or touches the " +
                                        line_text(lines[k - 1]));

    // extend each side by delta_w at that side's gap, then clip to the run
    const double infinite = std::numeric_limits<double>::infinity();
    Filling filling;
    double sum = 0.0;
    for (std::size_t k = 0; k < lines.size(); ++k) {
        const CrossingLine& line = lines[k];
        double gap_before = k > 0 ? line.start - lines[k - 1].end : infinite;
        double gap_after = k + 1 < lines.size() ? lines[k + 1].start - line.end : infinite;
        double first = std::max(line.start - extension(delta_w, line, gap_before), run_start);
        double last = std::min(line.end + extension(delta_w, line, gap_after), run_end);
        if (!(last > first)) continue;
        filling.lines.push_back({line.net, last - first});
        sum += last - first;
    }
    filling.eta = std::clamp(sum / (run_end - run_start), 0.0, 1.0);
    return filling;
}

Roles assign_roles(int layer, int layer_count, const std::map<int, double>& eta) {
    if (layer_count <= 0 || layer < 0 || layer >= layer_count) {
        std::ostringstream message;
        message << "objective layer " << layer << " is outside the stack's " << layer_count << " layers";
        throw std::invalid_argument(message.str());
    }
    for (const auto& [index, value] : eta) {
        std::ostringstream message;
        if (index < 0 || index >= layer_count)
            message << "filling factor given for layer " << index << ", outside the stack's " << layer_count
                    << " layers";
        else if (index == layer)
            message << "filling factor given for the objective's own layer " << index;
        else if (!std::isfinite(value) || value < 0.0 || value > 1.0)
            message << "filling factor of layer " << index << " is " << value << ", outside [0, 1]";
        if (!message.str().empty()) throw std::invalid_argument(message.str());
    }

    auto filled = [&](int index, double least) {
        auto found = eta.find(index);
        return found != eta.end() && found->second > 0.0 && found->second >= least;
    };

    // nearest layers with lines over the run
    Roles roles;
    for (int index = layer - 1; index >= 0; --index)
        if (filled(index, 0.0)) {
            roles.near_below = index;
            roles.eta_below = eta.at(index);
            break;
        }
    for (int index = layer + 1; index < layer_count; ++index)
        if (filled(index, 0.0)) {
            roles.near_above = index;
            roles.eta_above = eta.at(index);
            break;
        }

    // planes beyond them, at half filling or more
    roles.far_below = kSubstrate;
    roles.far_above = kOpenTop;
    if (roles.near_below != kSubstrate)
        for (int index = roles.near_below - 1; index >= 0; --index)
            if (filled(index, 0.5)) {
                roles.far_below = index;
                break;
            }
    if (roles.near_above != kOpenTop)
        for (int index = roles.near_above + 1; index < layer_count; ++index)
            if (filled(index, 0.5)) {
                roles.far_above = index;
                break;
            }
    return roles;
}

}  // namespace xtalk::quasi3d
