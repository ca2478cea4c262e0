#pragma once

#include <cstddef>
#include <limits>
#include <vector>

namespace xtalk::field {

// Cell sizes of a graded grid: corner is the size at a corner line, far the
// largest, and grading the growth of the size with the distance from a
// corner line or a key.
struct Spacing {
    double corner = std::numeric_limits<double>::infinity();
    double far = std::numeric_limits<double>::infinity();
    double grading = 0.3;
};

// Lines between sorted keys, each interval split by equidistributing the
// target size min(far, size + grading * distance) over every source. Corner
// lines are sources with the corner size, and each key is a source with the
// length of its shorter neighbouring interval, so a thin band does not leave
// one small cell beside large ones. Keys closer than tolerance merge.
std::vector<double> graded_lines(std::vector<double> keys, const std::vector<double>& corners, const Spacing& spacing,
                                 double tolerance);

// index of the line nearest a position
std::size_t nearest(const std::vector<double>& lines, double position);

}  // namespace xtalk::field
