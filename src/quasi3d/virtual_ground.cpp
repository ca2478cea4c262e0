#include "quasi3d/virtual_ground.h"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

namespace xtalk::quasi3d {

VirtualGround apply_virtual_ground(const Row& row, const std::string& objective,
                                   const std::vector<std::string>& supplies, double ratio) {
    if (!(ratio >= 0.0) || !std::isfinite(ratio))
        throw std::invalid_argument("virtual ground ratio must be finite and not negative");
    auto self = row.find(objective);
    if (self == row.end()) throw std::invalid_argument("row has no entry for the objective line " + objective);
    double charge = self->second;
    if (!(charge > 0.0) || !std::isfinite(charge)) {
        std::ostringstream message;
        message << "objective line " << objective << " has diagonal " << charge << " aF/um";
        throw std::invalid_argument(message.str());
    }

    VirtualGround result;
    result.ground = charge;
    for (const auto& [name, entry] : row) {
        if (name == objective) continue;
        if (!std::isfinite(entry) || entry > 0.0) {
            std::ostringstream message;
            message << "entry of " << name << " in the row of " << objective << " is " << entry
                    << " aF/um; off-diagonal entries must be finite and not positive";
            throw std::invalid_argument(message.str());
        }
        if (std::find(supplies.begin(), supplies.end(), name) != supplies.end()) continue;

        double coupling = -entry;
        double zeta = coupling / charge;
        if (zeta < ratio) {
            result.pruned.push_back({name, zeta, coupling});
        } else {
            result.ground -= coupling;
            result.coupling[name] = coupling;
        }
    }
    return result;
}

}  // namespace xtalk::quasi3d
