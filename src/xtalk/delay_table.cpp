#include "xtalk/delay_table.h"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>
#include <string>

namespace xtalk::crosstalk {

namespace {

[[noreturn]] void fail(const std::string& message) { throw std::invalid_argument(message); }

std::string number(double value) {
    std::ostringstream text;
    text << value;
    return text.str();
}

void require_increasing(const std::vector<double>& values, const std::string& name) {
    for (std::size_t index = 0; index < values.size(); ++index) {
        if (!std::isfinite(values[index])) fail(name + " " + std::to_string(index) + " is not finite");
        if (index > 0 && !(values[index] > values[index - 1]))
            fail(name + " do not increase strictly at " + number(values[index]));
    }
}

void check_samples(const std::vector<Sample>& samples, const std::string& name) {
    std::vector<double> alignments;
    for (const Sample& sample : samples) {
        if (!std::isfinite(sample.delay)) fail(name + " delay at alignment " + number(sample.alignment) + " is not finite");
        alignments.push_back(sample.alignment);
    }
    require_increasing(alignments, name + " alignments");
}

bool by_alignment(const Sample& left, const Sample& right) { return left.alignment < right.alignment; }

// grid and refined points of one slew in alignment order
std::vector<Sample> samples_at(const DelayTable& table, std::size_t slew) {
    std::vector<Sample> samples;
    for (std::size_t index = 0; index < table.alignments.size(); ++index)
        samples.push_back({table.alignments[index], table.delay[slew][index],
                           table.driver.empty() ? Sample{}.driver : table.driver[slew][index]});
    if (!table.refined.empty()) samples.insert(samples.end(), table.refined[slew].begin(), table.refined[slew].end());
    std::sort(samples.begin(), samples.end(), by_alignment);
    return samples;
}

const std::vector<double>& breaks_at(const DelayTable& table, std::size_t slew) {
    static const std::vector<double> none;
    return table.breaks.empty() ? none : table.breaks[slew];
}

// Index of the first sample of each side, with samples.size() closing the list.
std::vector<std::size_t> side_starts(const std::vector<Sample>& samples, const std::vector<double>& breaks) {
    std::vector<std::size_t> starts{0};
    for (double position : breaks) {
        auto first_right = std::upper_bound(samples.begin(), samples.end(), position,
                                            [](double value, const Sample& sample) { return value < sample.alignment; });
        starts.push_back(static_cast<std::size_t>(first_right - samples.begin()));
    }
    starts.push_back(samples.size());
    return starts;
}

double value_on_side(const std::vector<Sample>& samples, std::size_t first, std::size_t end, double alignment) {
    if (alignment <= samples[first].alignment) return samples[first].delay;
    if (alignment >= samples[end - 1].alignment) return samples[end - 1].delay;
    std::size_t right = first + 1;
    while (samples[right].alignment < alignment) ++right;
    const Sample& low = samples[right - 1];
    const Sample& high = samples[right];
    double fraction = (alignment - low.alignment) / (high.alignment - low.alignment);
    return low.delay + fraction * (high.delay - low.delay);
}

double delay_on_side(const DelayTable& table, std::size_t slew, std::size_t side, double alignment) {
    std::vector<Sample> samples = samples_at(table, slew);
    std::vector<std::size_t> starts = side_starts(samples, breaks_at(table, slew));
    return value_on_side(samples, starts[side], starts[side + 1], alignment);
}

std::size_t side_of(const std::vector<double>& breaks, double alignment) {
    return static_cast<std::size_t>(std::upper_bound(breaks.begin(), breaks.end(), alignment) - breaks.begin());
}

}  // namespace

std::vector<double> find_breaks(std::vector<Sample>& samples, double jump, int steps,
                                const std::function<double(double)>& delay_at) {
    if (samples.size() < 2) fail("break search needs at least two samples");
    check_samples(samples, "sample");
    if (!std::isfinite(jump) || jump <= 0.0) fail("break jump " + number(jump) + " is not a positive number");
    if (steps < 0) fail("break search step count " + std::to_string(steps) + " is negative");
    if (!delay_at) fail("break search has no delay function");

    // A jump can hide a second one in the half that bisection left behind, so
    // every pass looks again at all neighbours not yet bisected to the end.
    std::vector<std::pair<double, double>> bracketed;
    // pairs on a slope, where halving split the change instead of keeping it in one half
    std::vector<std::pair<double, double>> sloped;
    auto listed = [](const std::vector<std::pair<double, double>>& pairs, double left, double right) {
        return std::find(pairs.begin(), pairs.end(), std::make_pair(left, right)) != pairs.end();
    };
    for (int pass = 0; pass < kBreakPasses; ++pass) {
        std::vector<Sample> evaluated;
        for (std::size_t index = 0; index + 1 < samples.size(); ++index) {
            Sample left = samples[index];
            Sample right = samples[index + 1];
            if (!(std::abs(right.delay - left.delay) > jump)) continue;
            if (listed(bracketed, left.alignment, right.alignment) || listed(sloped, left.alignment, right.alignment))
                continue;

            bool slope = false;
            for (int step = 0; step < steps; ++step) {
                double middle = left.alignment + 0.5 * (right.alignment - left.alignment);
                if (!(middle > left.alignment && middle < right.alignment))
                    fail("alignments " + number(left.alignment) + " and " + number(right.alignment) +
                         " can no longer be halved at step " + std::to_string(step + 1));
                Sample point{middle, delay_at(middle)};
                if (!std::isfinite(point.delay)) fail("delay at alignment " + number(middle) + " is not finite");
                evaluated.push_back(point);
                double whole = std::abs(right.delay - left.delay);
                double first = std::abs(point.delay - left.delay), second = std::abs(right.delay - point.delay);
                if (std::max(first, second) < kSlopeShare * whole) {
                    sloped.push_back({left.alignment, point.alignment});
                    sloped.push_back({point.alignment, right.alignment});
                    slope = true;
                    break;
                }
                if (first >= second)
                    right = point;
                else
                    left = point;
            }
            if (!slope) bracketed.push_back({left.alignment, right.alignment});
        }
        if (evaluated.empty()) break;
        samples.insert(samples.end(), evaluated.begin(), evaluated.end());
        std::sort(samples.begin(), samples.end(), by_alignment);
    }

    // every neighbouring pair still apart by more than the jump and not on a slope is a break
    std::vector<double> breaks;
    for (std::size_t index = 0; index + 1 < samples.size(); ++index)
        if (std::abs(samples[index + 1].delay - samples[index].delay) > jump &&
            !listed(sloped, samples[index].alignment, samples[index + 1].alignment))
            breaks.push_back(samples[index].alignment + 0.5 * (samples[index + 1].alignment - samples[index].alignment));
    return breaks;
}

void check_table(const DelayTable& table) {
    if (table.slews.empty()) fail("delay table has no slews");
    if (table.alignments.size() < 2) fail("delay table has fewer than two alignments");
    require_increasing(table.slews, "delay table slews");
    require_increasing(table.alignments, "delay table alignments");

    std::size_t count = table.slews.size();
    if (table.delay.size() != count) fail("delay table has a delay row count unequal to its slew count");
    if (!table.breaks.empty() && table.breaks.size() != count)
        fail("delay table has a break list count unequal to its slew count");
    if (!table.refined.empty() && table.refined.size() != count)
        fail("delay table has a refined list count unequal to its slew count");
    if (!table.driver.empty() && table.driver.size() != count)
        fail("delay table has a driver row count unequal to its slew count");

    for (std::size_t slew = 0; slew < count; ++slew) {
        std::string where = "delay table at slew " + number(table.slews[slew]);
        if (table.delay[slew].size() != table.alignments.size()) fail(where + " has a delay count unequal to its alignments");
        for (double delay : table.delay[slew])
            if (!std::isfinite(delay)) fail(where + " holds a delay that is not finite");
        if (!table.driver.empty()) {
            if (table.driver[slew].size() != table.alignments.size())
                fail(where + " has a driver delay count unequal to its alignments");
            for (double delay : table.driver[slew])
                if (!std::isfinite(delay)) fail(where + " holds a driver delay that is not finite");
            for (const Sample& sample : table.refined.empty() ? std::vector<Sample>{} : table.refined[slew])
                if (!std::isfinite(sample.driver)) fail(where + " holds a refined point without its driver delay");
        }
        if (!table.refined.empty())
            for (const Sample& sample : table.refined[slew])
                if (sample.alignment < table.alignments.front() || sample.alignment > table.alignments.back())
                    fail(where + " has a refined point outside the alignment range");

        std::vector<Sample> samples = samples_at(table, slew);
        check_samples(samples, where);

        const std::vector<double>& breaks = breaks_at(table, slew);
        require_increasing(breaks, where + " breaks");
        for (double position : breaks)
            for (const Sample& sample : samples)
                if (sample.alignment == position) fail(where + " has a break on a sample at " + number(position));
        std::vector<std::size_t> starts = side_starts(samples, breaks);
        for (std::size_t side = 0; side + 1 < starts.size(); ++side)
            if (starts[side + 1] <= starts[side]) fail(where + " has a side of a break without samples");
    }
}

double interpolate(const DelayTable& table, double slew, double alignment) {
    check_table(table);
    auto found = std::find(table.slews.begin(), table.slews.end(), slew);
    if (found == table.slews.end())
        fail("slew " + number(slew) + " is not a slew of the delay table, and delay is never read between slews");
    if (!std::isfinite(alignment) || alignment < table.alignments.front() || alignment > table.alignments.back())
        fail("alignment " + number(alignment) + " is outside the delay table");
    std::size_t index = static_cast<std::size_t>(found - table.slews.begin());
    return delay_on_side(table, index, side_of(breaks_at(table, index), alignment), alignment);
}

namespace {

bool divided(const std::vector<double>& breaks, double left, double right) {
    return std::any_of(breaks.begin(), breaks.end(),
                       [&](double position) { return position > left && position <= right; });
}

// Runs the midpoint of each pair of neighbours that no break divides and
// that `wanted` picks by the index of its left sample, pass after pass, until
// a pass picks none or `passes` have run.
int halve_pairs(std::vector<Sample>& samples, const std::vector<double>& breaks, int passes, const std::string& what,
                const std::function<bool(std::size_t, double)>& wanted,
                const std::function<double(double)>& delay_at) {
    if (samples.size() < 2) fail(what + " needs at least two samples");
    check_samples(samples, "sample");
    if (passes < 0) fail(what + " pass count " + std::to_string(passes) + " is negative");
    if (!delay_at) fail(what + " has no delay function");

    int runs = 0;
    for (int pass = 0; pass < passes; ++pass) {
        std::vector<double> middles;
        for (std::size_t index = 0; index + 1 < samples.size(); ++index) {
            const double left = samples[index].alignment;
            const double right = samples[index + 1].alignment;
            if (divided(breaks, left, right)) continue;
            const double middle = left + 0.5 * (right - left);
            if (!(middle > left && middle < right)) continue;
            if (wanted(index, middle)) middles.push_back(middle);
        }
        if (middles.empty()) break;
        for (double middle : middles) {
            Sample point{middle, delay_at(middle)};
            if (!std::isfinite(point.delay)) fail("delay at alignment " + number(middle) + " is not finite");
            samples.push_back(point);
            ++runs;
        }
        std::sort(samples.begin(), samples.end(), by_alignment);
        check_samples(samples, "refined sample");
    }
    return runs;
}

}  // namespace

int refine_curve(std::vector<Sample>& samples, const std::vector<double>& breaks, int passes,
                 const std::function<double(double)>& tolerance, const std::function<double(double)>& delay_at) {
    if (!tolerance) fail("curve refinement has no tolerance function");
    // parabola through three samples, read at x
    auto parabola = [](const Sample& p, const Sample& q, const Sample& r, double x) {
        return p.delay * (x - q.alignment) * (x - r.alignment) / ((p.alignment - q.alignment) * (p.alignment - r.alignment)) +
               q.delay * (x - p.alignment) * (x - r.alignment) / ((q.alignment - p.alignment) * (q.alignment - r.alignment)) +
               r.delay * (x - p.alignment) * (x - q.alignment) / ((r.alignment - p.alignment) * (r.alignment - q.alignment));
    };
    auto bent = [&](std::size_t index, double middle) {
        const Sample& left = samples[index];
        const Sample& right = samples[index + 1];
        double line = 0.5 * (left.delay + right.delay);
        double bend = 0.0;
        if (index > 0 && !divided(breaks, samples[index - 1].alignment, left.alignment))
            bend = std::max(bend, std::abs(parabola(samples[index - 1], left, right, middle) - line));
        if (index + 2 < samples.size() && !divided(breaks, right.alignment, samples[index + 2].alignment))
            bend = std::max(bend, std::abs(parabola(left, right, samples[index + 2], middle) - line));
        double allowed = tolerance(line);
        if (!(allowed > 0.0)) fail("curve tolerance at alignment " + number(middle) + " is not positive");
        return bend > allowed;
    };
    return halve_pairs(samples, breaks, passes, "curve refinement", bent, delay_at);
}

int refine_steep(std::vector<Sample>& samples, const std::vector<double>& breaks, int passes,
                 const std::function<double(double)>& tolerance, const std::function<double(double)>& delay_at) {
    if (!tolerance) fail("steep-pair refinement has no tolerance function");
    auto steep = [&](std::size_t index, double middle) {
        const Sample& left = samples[index];
        const Sample& right = samples[index + 1];
        double allowed = tolerance(std::min(std::abs(left.delay), std::abs(right.delay)));
        if (!(allowed > 0.0)) fail("steep-pair tolerance at alignment " + number(middle) + " is not positive");
        return std::abs(right.delay - left.delay) > allowed;
    };
    return halve_pairs(samples, breaks, passes, "steep-pair refinement", steep, delay_at);
}

Sample refine_worst(std::vector<Sample>& samples, const std::vector<double>& breaks, bool greatest, int steps,
                    const std::function<double(double)>& delay_at) {
    if (samples.empty()) fail("worst-alignment search needs at least one sample");
    check_samples(samples, "sample");
    if (steps < 0) fail("worst-alignment step count " + std::to_string(steps) + " is negative");
    auto better = [&](double a, double b) { return greatest ? a > b : a < b; };
    auto across = [&](double a, double b) {
        for (double position : breaks)
            if (position > std::min(a, b) && position <= std::max(a, b)) return true;
        return false;
    };

    std::size_t index = 0;
    for (std::size_t k = 1; k < samples.size(); ++k)
        if (better(samples[k].delay, samples[index].delay)) index = k;
    Sample best = samples[index];
    double left = index > 0 && !across(samples[index - 1].alignment, best.alignment) ? samples[index - 1].alignment
                                                                                     : best.alignment;
    double right = index + 1 < samples.size() && !across(best.alignment, samples[index + 1].alignment)
                       ? samples[index + 1].alignment
                       : best.alignment;

    std::vector<Sample> added;
    // a point already sampled, by the break search for one, is not run again
    auto evaluate = [&](double at) -> Sample {
        for (const auto* list : {&samples, &added})
            for (const Sample& sample : *list)
                if (std::abs(sample.alignment - at) <= 1e-6 * std::max(std::abs(at), 1e-12)) return sample;
        Sample fresh{at, delay_at(at)};
        added.push_back(fresh);
        return fresh;
    };
    for (int step = 0; step < steps; ++step) {
        double reach_left = best.alignment - left, reach_right = right - best.alignment;
        if (reach_left <= 0.0 && reach_right <= 0.0) break;
        Sample candidates[2];
        int count = 0;
        if (reach_left > 0.0) candidates[count++] = evaluate(best.alignment - 0.5 * reach_left);
        if (reach_right > 0.0) candidates[count++] = evaluate(best.alignment + 0.5 * reach_right);
        Sample previous = best;
        for (int k = 0; k < count; ++k) {
            if (!std::isfinite(candidates[k].delay)) fail("worst-alignment search got a delay that is not finite");
            if (better(candidates[k].delay, best.delay)) best = candidates[k];
        }
        // the bracket closes round the best of the three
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

    samples.insert(samples.end(), added.begin(), added.end());
    std::sort(samples.begin(), samples.end(), [](const Sample& a, const Sample& b) { return a.alignment < b.alignment; });
    return best;
}

Sample worst_sample(const DelayTable& table, double slew, bool greatest) {
    check_table(table);
    auto found = std::find(table.slews.begin(), table.slews.end(), slew);
    if (found == table.slews.end()) fail("slew " + number(slew) + " is not a slew of the delay table");

    std::vector<Sample> samples = samples_at(table, static_cast<std::size_t>(found - table.slews.begin()));
    Sample best = samples.front();
    for (const Sample& sample : samples)
        if (greatest ? sample.delay > best.delay : sample.delay < best.delay) best = sample;
    return best;
}

double worst(const DelayTable& table, double slew, bool greatest) { return worst_sample(table, slew, greatest).delay; }

}  // namespace xtalk::crosstalk
