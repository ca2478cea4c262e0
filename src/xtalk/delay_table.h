#pragma once

#include <functional>
#include <vector>

namespace xtalk::crosstalk {

struct Sample {
    double alignment = 0.0;
    double delay = 0.0;
};

// Samples must be at least two, in strictly increasing alignment. Between
// neighbours of the original grid whose delays differ by more than `jump`, the
// pair is bisected exactly `steps` times, each step keeping the half with the
// larger change in delay. A break stands where the final pair still differs by
// more than `jump`, and its position is the midpoint of that pair. Every point
// evaluated is added to the samples in alignment order, so the last sample left
// of each break and the first one right of it are both evaluated points.
std::vector<double> find_breaks(std::vector<Sample>& samples, double jump, int steps,
                                const std::function<double(double)>& delay_at);

// The greatest (or least) sample is refined between its two neighbours by a
// fixed count of steps, each evaluating the midpoints on either side of the
// best point so far and keeping the best of the three, so the bracket halves
// every step. A neighbour across a break is not used, so the search never
// spans a break. Every point evaluated is added to the samples in alignment
// order, and the refined worst sample is returned.
Sample refine_worst(std::vector<Sample>& samples, const std::vector<double>& breaks, bool greatest, int steps,
                    const std::function<double(double)>& delay_at);

// `refined` holds, per slew, the points that the break search evaluated off the
// grid. It may be left empty when there are none.
struct DelayTable {
    std::vector<double> slews;
    std::vector<double> alignments;
    std::vector<std::vector<double>> delay;  // [slew][alignment]
    std::vector<std::vector<double>> breaks;  // per slew, alignments of breaks
    std::vector<std::vector<Sample>> refined;
};

void check_table(const DelayTable& table);

// Linear in alignment over the samples of the point's own side of every break,
// flat from the nearest sample of that side beyond its last one, then linear in
// slew. A point on a break belongs to its right side. Between two slews, break
// positions are interpolated in slew to place the point, so both slews must hold
// the same count of breaks. Throws outside the table.
double interpolate(const DelayTable& table, double slew, double alignment);

// Greatest or least delay over every sample of a slew of the table, the lowest
// alignment winning a tie. The slew must be one of the table's own.
Sample worst_sample(const DelayTable& table, double slew, bool greatest);
double worst(const DelayTable& table, double slew, bool greatest);

}  // namespace xtalk::crosstalk
