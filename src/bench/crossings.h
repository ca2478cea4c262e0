#pragma once

#include <functional>
#include <mutex>
#include <string>
#include <vector>

#include "field/solver3d.h"
#include "quasi3d/crossing_cells.h"
#include "quasi3d/crossing_table.h"
#include "quasi3d/section_cache.h"
#include "stack/stack.h"

namespace xtalk::bench {

// table pitches in um; every geometry also gets an isolated point
inline const std::vector<double> kTablePitches = {1.0, 1.5, 2.5, 5.0, 10.0};

// predicted cells: periodic pitches in um and the run of the flush-end cell
inline const std::vector<double> kCellPitches = {2.0, 3.5, 7.0};
constexpr double kFlushRun = 10.0;

// predicted-cell limits of the specification
constexpr double kCellTotalLimit = 10.0;     // percent
constexpr double kCellCouplingLimit = 20.0;  // percent

field::Limits3 crossing_limits();

// Names each 3D task on stderr as it starts and ends, with its count; safe
// across the threads of run_tasks.
class SolveProgress {
public:
    explicit SolveProgress(std::size_t total) : total_(total) {}
    void start(const std::string& name);
    void done(const std::string& name);

private:
    std::mutex lock_;
    std::size_t total_ = 0;
    std::size_t started_ = 0;
    std::size_t finished_ = 0;
};

// isolated-cell reach: the first reach in um, doubled until the mutual moves
// by less than this fraction between two successive reaches
constexpr double kFirstReach = 10.0;
constexpr double kReachMove = 0.01;
constexpr int kMaxReachSteps = 8;  // 10 um to 1.28 mm, past any grid the unknown limit allows

struct ReachStep {
    double reach = 0.0;   // um
    double mutual = 0.0;  // aF, C_x to the one crossing line
    double move = 0.0;    // abs(mutual - previous mutual) / previous mutual, 0 on the first step
    field::Figures3 figures;
};

struct ReachStudy {
    std::string cell;
    quasi3d::CrossingGeometry geometry;  // set by isolated_reach
    std::vector<ReachStep> steps;        // the last one is used
    const ReachStep& used() const;
};

// Solves at the first reach and at twice the reach after each step until the
// move is below limit, strictly. Fails, naming every step so far, when the
// next reach needs more than max_unknowns (count gives the unknowns of a
// reach before anything is solved), after kMaxReachSteps, or when a mutual
// is not a positive number.
ReachStudy find_reach(const std::string& cell, const std::function<long(double)>& count,
                      const std::function<ReachStep(double)>& solve, long max_unknowns,
                      double first = kFirstReach, double limit = kReachMove);

// find_reach on the isolated cell of a geometry, with the unknown limit of limits
ReachStudy isolated_reach(const stack::Stack& stack, const quasi3d::CrossingGeometry& geometry,
                          const field::Limits3& limits);

// Runs the tasks on at most jobs threads. The first failure is rethrown once
// every task has stopped, so a partial result is never used.
void run_tasks(const std::vector<std::function<void()>>& tasks, int jobs);

// One table point from a 3D solve and the 2D plane coupling. An isolated
// point runs isolated_reach and takes its last step; a periodic one is solved
// at the default reach of cell_section.
quasi3d::CrossingPoint table_point(const stack::Stack& stack, const quasi3d::CrossingGeometry& geometry,
                                   bool isolated, double pitch, const field::Limits3& limits);

// The whole table of the given geometries, points solved on jobs threads.
quasi3d::CrossingTable calibrate_crossings(const stack::Stack& stack,
                                           const std::vector<quasi3d::CrossingGeometry>& geometries, int jobs,
                                           const std::string& command);

// eta of one layer over a cell's run, from the table's delta_w of that geometry
double cell_eta(const quasi3d::CrossingCell& cell, const std::vector<quasi3d::CrossingPoint>& points);

struct CellComparison {
    std::string name;
    std::string geometry;
    double run_length = 0.0;  // um
    double eta = 0.0;
    double total_3d = 0.0;  // aF over the run
    double total_blend = 0.0;
    double coupling_3d = 0.0;  // to the crossing layer, aF over the run
    double coupling_blend = 0.0;
    field::Figures3 figures;
    double total_error() const;     // percent, blend against 3D
    double coupling_error() const;  // percent, blend against 3D
    bool miss() const;              // past either limit
};

CellComparison compare_cell(const stack::Stack& stack, const quasi3d::CrossingCell& cell,
                            const quasi3d::CrossingTable& table, quasi3d::SectionCache& cache,
                            const field::Limits3& limits);

std::vector<quasi3d::CrossingCell> predicted_cells(const quasi3d::CrossingGeometry& geometry);

// Median of the absolute total errors; throws on no cells.
double median_total_error(const std::vector<CellComparison>& cells);

// Relative difference of a recomputed point's delta_w from the table's, percent.
double point_error(const quasi3d::CrossingPoint& table, const quasi3d::CrossingPoint& recomputed);

// delta_w of equation 5 as printed and of equation 3 applied to our isolated
// delta_w, beside ours, per table point.
struct PrintedRow {
    std::string geometry;
    bool isolated = false;
    double pitch = 0.0;
    double gap = 0.0;
    double measured = 0.0;  // um
    double equation3 = 0.0;
    double equation5 = 0.0;
};

std::vector<PrintedRow> printed_rows(const stack::Stack& stack, const quasi3d::CrossingTable& table);

// Relative difference of the table's isolated coupling of the study's
// geometry from the mutual at the study's used reach, percent.
double isolated_error(const quasi3d::CrossingTable& table, const ReachStudy& study);

std::string filling_factor_report(const quasi3d::CrossingTable& table, const std::vector<PrintedRow>& printed,
                                  const std::vector<CellComparison>& cells, const quasi3d::CrossingPoint* recomputed,
                                  double recomputed_error, const std::vector<ReachStudy>& reaches,
                                  const std::string& command, const std::string& commit);

}  // namespace xtalk::bench
