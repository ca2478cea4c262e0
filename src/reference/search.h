#pragma once

#include <functional>
#include <vector>

namespace xtalk::reference {

// One reference run at an aggressor alignment: stage and driver delays, s.
struct Point {
    double alignment = 0.0;
    double delay = 0.0;
    double driver = 0.0;
};

// The reference's own search for the worst alignment. `count` alignments
// evenly spaced from first to last are run, then the bracket round the best
// of them (greatest or least delay, the lowest alignment winning a tie) is
// halved `steps` times: each step runs the midpoints between the best point
// and both bracket ends and keeps the best of the three. Every run goes into
// `runs` when it is given. Throws for fewer than two alignments, an empty or
// reversed window, a negative step count or a delay that is not finite.
Point search_worst(double first, double last, int count, int steps, bool greatest,
                   const std::function<Point(double)>& run, std::vector<Point>* runs = nullptr);

}  // namespace xtalk::reference
