#pragma once

#include <functional>
#include <limits>
#include <vector>

namespace xtalk::crosstalk {

// The driver delay of a sample comes from the same run as its stage delay,
// and stays NaN where it was not measured.
struct Sample {
    double alignment = 0.0;
    double delay = 0.0;
    double driver = std::numeric_limits<double>::quiet_NaN();
};

// Samples must be at least two, in strictly increasing alignment. Between
// neighbours whose delays differ by more than `jump`, the pair is bisected
// up to `steps` times, each step keeping the half with the larger change in
// delay. A step whose larger half holds less than kSlopeShare of the pair's
// change has found a slope, not a jump, and ends the bisection of that pair;
// its two halves are not searched again. The search then looks again at every
// neighbouring pair, the points it added included, and bisects each new pair
// that still differs by more than `jump`, for at most kBreakPasses passes. A
// break stands between every pair of neighbours left differing by more than
// `jump` that is not a slope's half, at the pair's midpoint.
// Every point evaluated is added to the samples in alignment order, so the
// last sample left of each break and the first one right of it are both
// evaluated points.
constexpr int kBreakPasses = 3;
constexpr double kSlopeShare = 0.75;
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

// Bends of the delay curve are sampled more densely. For each pair of
// neighbouring samples, the parabolas through the pair and the sample beyond
// either end (on the same side of every break) are read at the pair's
// midpoint, and where one of them departs from the straight line by more
// than tolerance(delay), the midpoint is run and kept. Each pass halves the
// pairs found, and `passes` bounds the count, so no pair is halved more
// often. Returns the count of runs.
int refine_curve(std::vector<Sample>& samples, const std::vector<double>& breaks, int passes,
                 const std::function<double(double)>& tolerance, const std::function<double(double)>& delay_at);

// Steep pairs are halved too. A parabola cannot see a kink, such as the
// alignment past which the aggressor no longer moves the victim, and a
// straight line between two samples errs by at most their change wherever
// the delay between them stays within their two values. So each pair of
// neighbouring samples that no break divides and whose delays differ by
// more than tolerance(the lesser delay) has its midpoint run and kept, for
// at most `passes` passes. Returns the count of runs.
int refine_steep(std::vector<Sample>& samples, const std::vector<double>& breaks, int passes,
                 const std::function<double(double)>& tolerance, const std::function<double(double)>& delay_at);

// `refined` holds, per slew, the points that the break search evaluated off the
// grid. It may be left empty when there are none, and so may `driver`.
struct DelayTable {
    std::vector<double> slews;
    std::vector<double> alignments;
    std::vector<std::vector<double>> delay;  // [slew][alignment]
    std::vector<std::vector<double>> driver;  // [slew][alignment], from the same runs
    std::vector<std::vector<double>> breaks;  // per slew, alignments of breaks
    std::vector<std::vector<Sample>> refined;
};

void check_table(const DelayTable& table);

// Linear in alignment over the samples of the point's own side of every break,
// flat from the nearest sample of that side beyond its last one. A point on a
// break belongs to its right side. Delay is never read between slews, because
// a break can appear, move or vanish from one slew to the next, so the slew
// must be one of the table's own. Throws outside the table.
double interpolate(const DelayTable& table, double slew, double alignment);

// Greatest or least delay over every sample of a slew of the table, the lowest
// alignment winning a tie. The slew must be one of the table's own.
Sample worst_sample(const DelayTable& table, double slew, bool greatest);
double worst(const DelayTable& table, double slew, bool greatest);

}  // namespace xtalk::crosstalk
