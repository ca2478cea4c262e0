#include "reference/search.h"

#include <cmath>
#include <stdexcept>
#include <string>

namespace xtalk::reference {

Point search_worst(double first, double last, int count, int steps, bool greatest,
                   const std::function<Point(double)>& run, std::vector<Point>* runs) {
    if (count < 2) throw std::invalid_argument("the worst-alignment search needs at least two alignments");
    if (!std::isfinite(first) || !std::isfinite(last) || !(last > first))
        throw std::invalid_argument("the worst-alignment window is empty or reversed");
    if (steps < 0) throw std::invalid_argument("the worst-alignment search has a negative step count");
    if (!run) throw std::invalid_argument("the worst-alignment search has no run function");

    auto better = [&](const Point& a, const Point& b) { return greatest ? a.delay > b.delay : a.delay < b.delay; };
    auto evaluate = [&](double alignment) {
        Point point = run(alignment);
        point.alignment = alignment;
        if (!std::isfinite(point.delay) || !std::isfinite(point.driver))
            throw std::runtime_error("reference run at alignment " + std::to_string(1e12 * alignment) +
                                     " ps gave a delay that is not finite");
        if (runs) runs->push_back(point);
        return point;
    };

    double spacing = (last - first) / (count - 1);
    Point best = evaluate(first);
    for (int k = 1; k < count; ++k) {
        Point point = evaluate(k + 1 == count ? last : first + k * spacing);
        if (better(point, best)) best = point;
    }

    // bracket of one spacing on either side, inside the window
    double left = std::max(first, best.alignment - spacing);
    double right = std::min(last, best.alignment + spacing);
    for (int step = 0; step < steps; ++step) {
        Point previous = best;
        double reach_left = best.alignment - left, reach_right = right - best.alignment;
        if (reach_left > 0.0) {
            Point point = evaluate(best.alignment - 0.5 * reach_left);
            if (better(point, best)) best = point;
        }
        if (reach_right > 0.0) {
            Point point = evaluate(previous.alignment + 0.5 * reach_right);
            if (better(point, best)) best = point;
        }
        if (best.alignment < previous.alignment) {
            right = previous.alignment;
            left = best.alignment - 0.5 * reach_left;
        } else if (best.alignment > previous.alignment) {
            left = previous.alignment;
            right = best.alignment + 0.5 * reach_right;
        } else {
            left = best.alignment - 0.5 * reach_left;
            right = best.alignment + 0.5 * reach_right;
        }
    }
    return best;
}

}  // namespace xtalk::reference
