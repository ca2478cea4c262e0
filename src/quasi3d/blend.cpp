#include "quasi3d/blend.h"

#include <cmath>
#include <sstream>
#include <stdexcept>

namespace xtalk::quasi3d {

namespace {

void require_eta(double eta, const char* side) {
    if (!std::isfinite(eta) || eta < 0.0 || eta > 1.0) {
        std::ostringstream message;
        message << "filling factor " << side << " is " << eta << ", outside [0, 1]";
        throw std::invalid_argument(message.str());
    }
}

void accumulate(Row& sum, const Row& row, double weight, const char* term) {
    if (weight == 0.0) return;
    if (row.empty()) throw std::invalid_argument(std::string("blend term ") + term + " has weight but no row");
    for (const auto& [name, value] : row) sum[name] += weight * value;
}

}  // namespace

BlendWeights blend_weights(double eta_below, double eta_above) {
    require_eta(eta_below, "below");
    require_eta(eta_above, "above");
    BlendWeights weights;
    weights.far_below_far_above = (1.0 - eta_below) * (1.0 - eta_above);
    weights.near_below_near_above = eta_below * eta_above;
    weights.near_below_far_above = eta_below * (1.0 - eta_above);
    weights.far_below_near_above = (1.0 - eta_below) * eta_above;
    return weights;
}

Row blend(const BlendWeights& weights, const IntermediateRows& rows, double length) {
    if (!(length > 0.0)) throw std::invalid_argument("blend length must be positive");
    Row sum;
    accumulate(sum, rows.far_below_far_above, weights.far_below_far_above, "(i-2, i+2)");
    accumulate(sum, rows.near_below_near_above, weights.near_below_near_above, "(i-1, i+1)");
    accumulate(sum, rows.near_below_far_above, weights.near_below_far_above, "(i-1, i+2)");
    accumulate(sum, rows.far_below_near_above, weights.far_below_near_above, "(i-2, i+1)");
    for (auto& entry : sum) entry.second *= length;
    return sum;
}

double printed_delta_w(double fringe, double shielded_fringe_sum, double width, int count,
                       double plate, double objective_fringe_sum) {
    if (count <= 0) throw std::invalid_argument("delta_w needs at least one crossing line");
    double denominator = count * (plate + objective_fringe_sum);
    if (!(denominator > 0.0)) throw std::invalid_argument("delta_w denominator is not positive");
    return (fringe + shielded_fringe_sum) * width / denominator;
}

}  // namespace xtalk::quasi3d
