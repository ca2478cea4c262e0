#include "field/grading.h"

#include <algorithm>
#include <cmath>

namespace xtalk::field {

namespace {

constexpr double kInfinity = std::numeric_limits<double>::infinity();

struct Source {
    double position;
    double size;
};

}  // namespace

std::vector<double> graded_lines(std::vector<double> keys, const std::vector<double>& corners, const Spacing& spacing,
                                 double tolerance) {
    std::sort(keys.begin(), keys.end());
    std::vector<double> merged;
    for (double key : keys)
        if (merged.empty() || key - merged.back() > tolerance) merged.push_back(key);

    std::vector<Source> sources;
    for (double corner : corners) sources.push_back({corner, spacing.corner});
    for (size_t k = 0; k < merged.size(); ++k) {
        double below = k > 0 ? merged[k] - merged[k - 1] : kInfinity;
        double above = k + 1 < merged.size() ? merged[k + 1] - merged[k] : kInfinity;
        sources.push_back({merged[k], std::min(below, above)});
    }
    auto size = [&](double position) {
        double target = spacing.far;
        for (const Source& source : sources)
            target = std::min(target, source.size + spacing.grading * std::abs(position - source.position));
        return target;
    };

    // A second pass makes each key as fine as the smaller of its two
    // neighbouring cells, because rounding the cell count of each interval
    // can leave a jump in cell size across a key.
    std::vector<double> lines;
    for (int pass = 0; pass < 2; ++pass) {
        lines.assign(1, merged.front());
        for (size_t k = 0; k + 1 < merged.size(); ++k) {
            double low = merged[k];
            double high = merged[k + 1];

            // cumulative cell count along the interval
            std::vector<double> position{low};
            std::vector<double> count{0.0};
            while (position.back() < high) {
                double here = position.back();
                double step = std::min(size(here) / 16.0, high - here);
                double next = here + step;
                if (high - next < 1e-3 * step) next = high;
                count.push_back(count.back() + (next - here) / size(0.5 * (here + next)));
                position.push_back(next);
            }

            double total = count.back();
            long cells = std::max(1L, static_cast<long>(std::floor(total)));
            if (total * total > static_cast<double>(cells * (cells + 1))) ++cells;
            size_t sample = 0;
            for (long cell = 1; cell < cells; ++cell) {
                double target = total * static_cast<double>(cell) / static_cast<double>(cells);
                while (count[sample + 1] < target) ++sample;
                double fraction = (target - count[sample]) / (count[sample + 1] - count[sample]);
                lines.push_back(position[sample] + fraction * (position[sample + 1] - position[sample]));
            }
            lines.push_back(high);
        }

        size_t line = 0;
        for (size_t k = 0; k < merged.size(); ++k) {
            while (lines[line] < merged[k]) ++line;
            double below = line > 0 ? lines[line] - lines[line - 1] : kInfinity;
            double above = line + 1 < lines.size() ? lines[line + 1] - lines[line] : kInfinity;
            Source& source = sources[corners.size() + k];
            source.size = std::min({source.size, below, above});
        }
    }
    return lines;
}

size_t nearest(const std::vector<double>& lines, double position) {
    auto above = std::lower_bound(lines.begin(), lines.end(), position);
    if (above == lines.end()) return lines.size() - 1;
    size_t index = static_cast<size_t>(above - lines.begin());
    if (index > 0 && position - lines[index - 1] < *above - position) --index;
    return index;
}

}  // namespace xtalk::field
