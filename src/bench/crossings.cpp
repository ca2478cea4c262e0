#include "bench/crossings.h"

#include <algorithm>
#include <atomic>
#include <cmath>
#include <cstdio>
#include <exception>
#include <functional>
#include <iostream>
#include <map>
#include <mutex>
#include <sstream>
#include <stdexcept>
#include <thread>

#include "quasi3d/blend.h"
#include "quasi3d/filling.h"
#include "quasi3d/fringe.h"
#include "quasi3d/planes.h"
#include "stack/calibrate.h"
#include "stack/calibration_cache.h"
#include "stack/text.h"

namespace xtalk::bench {

namespace {

using stack::text::format;

double percent(double ours, double reference) {
    if (!(std::abs(reference) > 0.0) || !std::isfinite(ours) || !std::isfinite(reference))
        throw std::runtime_error("cannot compare " + std::to_string(ours) + " with " + std::to_string(reference));
    return 100.0 * (ours - reference) / std::abs(reference);
}

void run_parallel(std::size_t count, int jobs, const std::function<void(std::size_t)>& task) {
    if (jobs < 1) throw std::invalid_argument("jobs must be at least 1");
    std::atomic<std::size_t> next{0};
    std::exception_ptr failure;
    std::mutex guard;
    auto worker = [&] {
        for (std::size_t index = next++; index < count; index = next++) {
            try {
                task(index);
            } catch (...) {
                std::lock_guard<std::mutex> lock(guard);
                if (!failure) failure = std::current_exception();
            }
        }
    };
    std::vector<std::thread> threads;
    for (int k = 1; k < std::min<int>(jobs, static_cast<int>(count)); ++k) threads.emplace_back(worker);
    worker();
    for (auto& thread : threads) thread.join();
    if (failure) std::rethrow_exception(failure);
}

field::CrossSection objective_alone(const stack::Stack& stack, const quasi3d::CrossingGeometry& geometry) {
    const stack::Layer& layer = stack.layer(geometry.objective_layer);
    field::CrossSection section;
    section.bands = stack.bands();
    field::Box box{-0.5 * geometry.objective_width, 0.5 * geometry.objective_width, layer.bottom, layer.top()};
    section.conductors.push_back({"objective", {box}, false});
    section.regions = stack.shells(geometry.objective_layer, {box});
    return section;
}

int far_index(const stack::Stack& stack, const std::string& plane) {
    if (plane == "substrate" || plane == "open_top") return -1;
    int index = stack.index(plane);
    if (index < 0) throw std::runtime_error("far plane " + plane + " is no layer of the stack");
    return index;
}

// fringe per side of an isolated minimum-width line of a level, aF/um
double level_fringe(const stack::Stack& stack, const std::string& name) {
    const stack::Layer& layer = stack.layer(name);
    double total = field::solve(stack::isolated_section(stack, name), stack::calibration_settings().limits).maxwell(0, 0);
    quasi3d::require_calibrated_line(name, total, layer.magic_area_cap * layer.min_width + 2.0 * layer.magic_perimeter);
    return 0.5 * (total - layer.magic_area_cap * layer.min_width);
}

}  // namespace

void run_tasks(const std::vector<std::function<void()>>& tasks, int jobs) {
    run_parallel(tasks.size(), jobs, [&](std::size_t index) { tasks[index](); });
}

// At the default grading of 0.3 the 3D couplings sit 0.6 to 0.9% high
// against the energy, close to the 1% check, so the calibration grades at
// half that rate (0.37% on the 2.5 um met2 under met3 cell).
field::Limits3 crossing_limits() {
    field::Limits3 limits;
    limits.corner_cell = 0.005;
    limits.grading = 0.15;
    return limits;
}

void SolveProgress::start(const std::string& name) {
    std::lock_guard<std::mutex> hold(lock_);
    std::cerr << "3D solve " + std::to_string(++started_) + " of " + std::to_string(total_) + ": " + name + "\n";
}

void SolveProgress::done(const std::string& name) {
    std::lock_guard<std::mutex> hold(lock_);
    std::cerr << "3D solve " + std::to_string(++finished_) + " of " + std::to_string(total_) + " done: " + name + "\n";
}

const ReachStep& ReachStudy::used() const {
    if (steps.empty()) throw std::logic_error("reach study of " + cell + " has no step");
    return steps.back();
}

ReachStudy find_reach(const std::string& cell, const std::function<long(double)>& count,
                      const std::function<ReachStep(double)>& solve, long max_unknowns, double first, double limit) {
    if (!std::isfinite(first) || !(first > 0.0)) throw std::invalid_argument("first reach is not positive");
    if (!std::isfinite(limit) || !(limit > 0.0)) throw std::invalid_argument("reach move limit is not positive");

    ReachStudy study;
    study.cell = cell;
    auto so_far = [&] {
        std::string text;
        for (const auto& step : study.steps)
            text += (text.empty() ? "" : ", ") + format("%g um ", step.reach) + format("%.2f aF", step.mutual);
        return text.empty() ? std::string("no step solved") : "mutual " + text;
    };

    double reach = first;
    for (int step = 0; step < kMaxReachSteps; ++step, reach *= 2.0) {
        long unknowns = count(reach);
        if (unknowns > max_unknowns)
            throw std::runtime_error(cell + ": reach " + format("%g", reach) + " um needs " + std::to_string(unknowns) +
                                     " unknowns, past the limit of " + std::to_string(max_unknowns) +
                                     ", before the mutual moved by less than " + format("%g%%", 100.0 * limit) +
                                     " (" + so_far() + ")");

        ReachStep solved;
        try {
            solved = solve(reach);
        } catch (const std::exception& error) {
            throw std::runtime_error(cell + " at reach " + format("%g", reach) + " um: " + error.what());
        }
        solved.reach = reach;
        if (!std::isfinite(solved.mutual) || !(solved.mutual > 0.0))
            throw std::runtime_error(cell + ": mutual " + format("%g", solved.mutual) + " aF at reach " +
                                     format("%g", reach) + " um is not a positive number");
        solved.move = study.steps.empty()
                          ? 0.0
                          : std::abs(solved.mutual - study.steps.back().mutual) / study.steps.back().mutual;
        study.steps.push_back(solved);
        if (study.steps.size() > 1 && solved.move < limit) return study;
    }
    throw std::runtime_error(cell + ": the mutual still moves by " + format("%g%%", 100.0 * study.used().move) +
                             " after " + std::to_string(kMaxReachSteps) + " reaches (" + so_far() + ")");
}

ReachStudy isolated_reach(const stack::Stack& stack, const quasi3d::CrossingGeometry& geometry,
                          const field::Limits3& limits) {
    quasi3d::CrossingCell cell;
    cell.geometry = geometry;
    cell.kind = quasi3d::CellKind::isolated;
    auto count = [&](double reach) { return field::build_grid3(quasi3d::cell_section(stack, cell, reach), limits).unknowns; };
    auto solve = [&](double reach) {
        quasi3d::CellResult result = quasi3d::solve_cell(stack, cell, limits, reach);
        ReachStep step;
        step.mutual = result.per_crossing;
        step.figures = result.figures;
        return step;
    };
    ReachStudy study = find_reach(cell.name(), count, solve, limits.max_unknowns);
    study.geometry = geometry;
    return study;
}

quasi3d::CrossingPoint table_point(const stack::Stack& stack, const quasi3d::CrossingGeometry& geometry,
                                   bool isolated, double pitch, const field::Limits3& limits) {
    quasi3d::CrossingCell cell;
    cell.geometry = geometry;
    cell.kind = isolated ? quasi3d::CellKind::isolated : quasi3d::CellKind::periodic;
    cell.pitch = isolated ? 0.0 : pitch;
    double coupling = 0.0;
    field::Figures3 figures;
    if (isolated) {
        const ReachStep& used = isolated_reach(stack, geometry, limits).used();
        coupling = used.mutual;
        figures = used.figures;
    } else {
        quasi3d::CellResult result = quasi3d::solve_cell(stack, cell, limits);
        coupling = result.per_crossing;
        figures = result.figures;
    }
    quasi3d::SectionCache cache;
    double plane = quasi3d::plane_coupling(stack, geometry, cache);
    if (!(plane > 0.0) || !(coupling > 0.0))
        throw std::runtime_error(cell.name() + ": coupling to the crossing or to its plane is not positive");

    quasi3d::CrossingPoint point;
    point.isolated = isolated;
    point.pitch = cell.pitch;
    point.gap = isolated ? 0.0 : pitch - geometry.crossing_width;
    point.coupling = coupling;
    point.plane_coupling = plane;
    point.delta_w = 0.5 * (coupling / plane - geometry.crossing_width);
    point.unknowns = figures.unknowns;
    point.iterations = 0;
    for (int count : figures.iterations) point.iterations = std::max(point.iterations, count);
    point.seconds = figures.seconds;
    return point;
}

quasi3d::CrossingTable calibrate_crossings(const stack::Stack& stack,
                                           const std::vector<quasi3d::CrossingGeometry>& geometries, int jobs,
                                           const std::string& command) {
    if (geometries.empty()) throw std::invalid_argument("no crossing geometry to calibrate");
    struct Job {
        std::size_t geometry;
        bool isolated;
        double pitch;
    };
    // The reach studies of the isolated points take several solves each, so
    // they start first. Rows are written periodic first, isolated last.
    std::vector<Job> work;
    for (std::size_t g = 0; g < geometries.size(); ++g) work.push_back({g, true, 0.0});
    for (std::size_t g = 0; g < geometries.size(); ++g)
        for (double pitch : kTablePitches) work.push_back({g, false, pitch});

    std::vector<quasi3d::CrossingPoint> points(work.size());
    field::Limits3 limits = crossing_limits();
    SolveProgress progress(work.size());
    run_parallel(work.size(), jobs, [&](std::size_t index) {
        const Job& job = work[index];
        std::string name = geometries[job.geometry].name() +
                           (job.isolated ? std::string(" isolated, reach study") : format(" pitch %g um", job.pitch));
        progress.start(name);
        points[index] = table_point(stack, geometries[job.geometry], job.isolated, job.pitch, limits);
        progress.done(name);
    });

    quasi3d::CrossingTable table;
    table.command = command;
    table.kit_sha256["magic_tech"] = stack::file_sha256(stack.sources.magic_tech);
    table.kit_sha256["tech_lef"] = stack::file_sha256(stack.sources.tech_lef);
    table.kit_sha256["liberty"] = stack::file_sha256(stack.sources.liberty);
    for (std::size_t g = 0; g < geometries.size(); ++g) {
        std::vector<quasi3d::CrossingPoint> own;
        for (bool isolated : {false, true})
            for (std::size_t index = 0; index < work.size(); ++index)
                if (work[index].geometry == g && work[index].isolated == isolated) own.push_back(points[index]);
        table.geometries.push_back({geometries[g], own});
    }
    return table;
}

double cell_eta(const quasi3d::CrossingCell& cell, const std::vector<quasi3d::CrossingPoint>& points) {
    double width = cell.geometry.crossing_width;
    auto delta_w = [&](double gap) { return quasi3d::interpolate_delta_w(points, gap); };
    std::vector<quasi3d::CrossingLine> lines;
    if (cell.kind == quasi3d::CellKind::periodic) {
        // eight pitches, with a line beyond each end so every line inside has both neighbours
        const int count = 8;
        for (int k = -1; k <= count + 1; ++k)
            lines.push_back({"crossing", k * cell.pitch - 0.5 * width, k * cell.pitch + 0.5 * width});
        return quasi3d::filling_factor(0.0, count * cell.pitch, lines, delta_w).eta;
    }
    if (cell.kind == quasi3d::CellKind::flush_end) {
        // the mirror image of the crossing lies at the far end of the whole line
        lines.push_back({"mirror", -cell.run_length, -cell.run_length + width});
        lines.push_back({"crossing", cell.run_length - width, cell.run_length});
        return quasi3d::filling_factor(0.0, cell.run_length, lines, delta_w).eta;
    }
    throw std::invalid_argument(cell.name() + ": an isolated cell has no run to fill");
}

double CellComparison::total_error() const { return percent(total_blend, total_3d); }
double CellComparison::coupling_error() const { return percent(coupling_blend, coupling_3d); }
bool CellComparison::miss() const {
    return std::abs(total_error()) > kCellTotalLimit || std::abs(coupling_error()) > kCellCouplingLimit;
}

CellComparison compare_cell(const stack::Stack& stack, const quasi3d::CrossingCell& cell,
                            const quasi3d::CrossingTable& table, quasi3d::SectionCache& cache,
                            const field::Limits3& limits) {
    const quasi3d::CrossingGeometry& geometry = cell.geometry;
    const auto& points = table.points(geometry.objective_layer, geometry.crossing_layer);

    CellComparison comparison;
    comparison.name = cell.name();
    comparison.geometry = geometry.name();
    comparison.eta = cell_eta(cell, points);

    quasi3d::CellResult solved = quasi3d::solve_cell(stack, cell, limits);
    comparison.run_length = solved.run_length;
    comparison.total_3d = solved.total;
    comparison.coupling_3d = solved.crossing;
    comparison.figures = solved.figures;

    int objective = stack.index(geometry.objective_layer);
    int crossing = stack.index(geometry.crossing_layer);
    if (objective < 0 || crossing < 0) throw std::runtime_error(cell.name() + ": unknown layer");
    std::map<int, double> eta = {{crossing, comparison.eta}};
    for (const std::string& far : {geometry.far_below, geometry.far_above}) {
        int index = far_index(stack, far);
        if (index >= 0) eta[index] = 1.0;
    }
    quasi3d::Roles roles = quasi3d::assign_roles(objective, static_cast<int>(stack.layers.size()), eta);
    quasi3d::BlendedRow blended =
        quasi3d::blended_row(objective_alone(stack, geometry), "objective", stack, roles, cache);
    auto plane = blended.row.find(quasi3d::plane_name(geometry.crossing_layer));
    double plane_entry = plane == blended.row.end() ? 0.0 : plane->second;
    comparison.total_blend = blended.row.at("objective") * comparison.run_length;
    comparison.coupling_blend = -plane_entry * comparison.run_length;
    return comparison;
}

std::vector<quasi3d::CrossingCell> predicted_cells(const quasi3d::CrossingGeometry& geometry) {
    std::vector<quasi3d::CrossingCell> cells;
    for (double pitch : kCellPitches) {
        quasi3d::CrossingCell cell;
        cell.geometry = geometry;
        cell.kind = quasi3d::CellKind::periodic;
        cell.pitch = pitch;
        cells.push_back(cell);
    }
    quasi3d::CrossingCell flush;
    flush.geometry = geometry;
    flush.kind = quasi3d::CellKind::flush_end;
    flush.run_length = kFlushRun;
    cells.push_back(flush);
    return cells;
}

double median_total_error(const std::vector<CellComparison>& cells) {
    if (cells.empty()) throw std::runtime_error("no predicted cell was compared");
    std::vector<double> errors;
    for (const auto& cell : cells) errors.push_back(std::abs(cell.total_error()));
    std::sort(errors.begin(), errors.end());
    std::size_t middle = errors.size() / 2;
    return errors.size() % 2 ? errors[middle] : 0.5 * (errors[middle - 1] + errors[middle]);
}

double point_error(const quasi3d::CrossingPoint& table, const quasi3d::CrossingPoint& recomputed) {
    if (table.isolated != recomputed.isolated || std::abs(table.pitch - recomputed.pitch) > 1e-9)
        throw std::runtime_error("the recomputed point is not the table's point");
    return std::abs(percent(recomputed.delta_w, table.delta_w));
}

double isolated_error(const quasi3d::CrossingTable& table, const ReachStudy& study) {
    for (const auto& point : table.points(study.geometry))
        if (point.isolated) return std::abs(percent(point.coupling, study.used().mutual));
    throw std::runtime_error("the table has no isolated point of " + study.geometry.name());
}

std::vector<PrintedRow> printed_rows(const stack::Stack& stack, const quasi3d::CrossingTable& table) {
    std::vector<PrintedRow> rows;
    for (const auto& [geometry, points] : table.geometries) {
        const stack::Layer& objective = stack.layer(geometry.objective_layer);
        const stack::Layer& crossing = stack.layer(geometry.crossing_layer);
        double crossing_fringe = level_fringe(stack, geometry.crossing_layer);
        double objective_fringe = level_fringe(stack, geometry.objective_layer);
        double objective_plate = objective.magic_area_cap * geometry.objective_width;
        double isolated = quasi3d::interpolate_delta_w(points, INFINITY);

        for (const auto& point : points) {
            PrintedRow row;
            row.geometry = geometry.name();
            row.isolated = point.isolated;
            row.pitch = point.pitch;
            row.gap = point.gap;
            row.measured = point.delta_w;
            if (point.isolated) {
                row.equation3 = isolated;
                row.equation5 = quasi3d::printed_delta_w(crossing_fringe, 0.0, geometry.crossing_width, 1,
                                                         objective_plate, 2.0 * objective_fringe);
            } else {
                // equation 3 with the objective's height over the substrate, as the design's finding F3
                row.equation3 = isolated / (1.0 + 2.0 * objective.bottom / point.gap);
                // as in the worked example of section 4: a 20 um run, the crossing lines' own height
                int count = std::max(1, static_cast<int>(std::lround(20.0 / point.pitch)));
                double shielded = quasi3d::shielded_fringe(crossing_fringe, crossing.bottom, point.gap);
                row.equation5 = quasi3d::printed_delta_w(crossing_fringe, (count - 1) * shielded,
                                                         geometry.crossing_width, count, objective_plate,
                                                         2.0 * objective_fringe);
            }
            rows.push_back(row);
        }
    }
    return rows;
}

std::string filling_factor_report(const quasi3d::CrossingTable& table, const std::vector<PrintedRow>& printed,
                                  const std::vector<CellComparison>& cells, const quasi3d::CrossingPoint* recomputed,
                                  double recomputed_error, const std::vector<ReachStudy>& reaches,
                                  const std::string& command, const std::string& commit) {
    std::ostringstream text;
    text << "# Filling factor against 3D solves\n\n";
    text << "Generated by `" << command << "` at commit " << commit << ". The delta_w tables come from `"
         << table.command << "`, read from the committed table.\n\n";
    text << "A crossing line of width w couples to the objective as a strip of width w + 2 delta_w of a solid plane "
         << "of its layer. delta_w is measured with our 3D solver on a periodic row of crossings and on one isolated "
         << "crossing, as (C_x / c_plane - w) / 2, where C_x is the 3D coupling to one crossing and c_plane the 2D "
         << "coupling per unit length to a solid plane of the crossing layer. Between pitches delta_w is linear in "
         << "1/s, with s the gap between crossings.\n\n";

    text << "## delta_w tables\n\n";
    text << "Equation 3 is applied to our isolated delta_w with the objective's height over the substrate. Equation 5 "
         << "is taken as printed, over a 20 um run as in the worked example of section 4, with the crossing level's "
         << "fringe from our own 2D solve, equation 3 at the crossing lines' height, and the objective's plate and "
         << "fringes in the denominator. Both are printed for the record and used nowhere.\n\n";
    std::size_t next = 0;
    for (const auto& [geometry, points] : table.geometries) {
        text << "### " << geometry.name() << "\n\n";
        text << "Objective " << geometry.objective_layer << " " << format("%.2f", geometry.objective_width)
             << " um wide, crossings on " << geometry.crossing_layer << " " << format("%.2f", geometry.crossing_width)
             << " um wide, far planes " << geometry.far_below << " and " << geometry.far_above << ".\n\n";
        text << "| pitch (um) | gap (um) | C_x (aF) | c_plane (aF/um) | delta_w (um) | eq. 3 (um) | error | eq. 5 "
                "(um) | error | unknowns | iterations | seconds |\n";
        text << "|---|---|---|---|---|---|---|---|---|---|---|---|\n";
        for (const auto& point : points) {
            if (next >= printed.size()) throw std::runtime_error("printed rows do not follow the table");
            const PrintedRow& row = printed[next++];
            text << "| " << (point.isolated ? std::string("isolated") : format("%.1f", point.pitch)) << " | "
                 << (point.isolated ? std::string("") : format("%.2f", point.gap)) << " | "
                 << format("%.2f", point.coupling) << " | " << format("%.2f", point.plane_coupling) << " | "
                 << format("%.4f", point.delta_w) << " | " << format("%.4f", row.equation3) << " | "
                 << format("%+.1f%%", percent(row.equation3, row.measured)) << " | " << format("%.4f", row.equation5)
                 << " | " << format("%+.1f%%", percent(row.equation5, row.measured)) << " | " << point.unknowns
                 << " | " << point.iterations << " | " << format("%.1f", point.seconds) << " |\n";
        }
        text << "\n";
    }

    if (recomputed) {
        text << "## Table point solved afresh\n\n";
        text << "delta_w " << format("%.5f", recomputed->delta_w) << " um at a pitch of "
             << format("%.1f", recomputed->pitch) << " um, " << format("%.3f", recomputed_error)
             << "% from the committed table (limit 1%), " << recomputed->unknowns << " unknowns, "
             << format("%.1f", recomputed->seconds) << " s.\n\n";
    }

    if (!reaches.empty()) {
        text << "## Isolated-cell reach\n\n";
        text << "The isolated cell's mirror walls stand a reach past the crossing line along the objective and past "
             << "the objective along the crossing, so the cell is really a row of crossings at twice the reach. The "
             << "reach starts at " << format("%g", kFirstReach) << " um and is doubled until the mutual C_x moves by "
             << "less than " << format("%g", 100.0 * kReachMove) << "% of its previous value, within the solver's "
             << "limit of " << crossing_limits().max_unknowns << " unknowns. The table's isolated point is the solve "
             << "at the last reach, made by the same study in `calibrate-crossings`. The studies below were solved "
             << "afresh by the command above, and the table's isolated C_x is compared with the last reach.\n\n";
        text << "| cell | reach (um) | C_x (aF) | move | unknowns | iterations | seconds | |\n";
        text << "|---|---|---|---|---|---|---|---|\n";
        for (const auto& study : reaches)
            for (std::size_t k = 0; k < study.steps.size(); ++k) {
                const ReachStep& step = study.steps[k];
                int iterations = 0;
                for (int count : step.figures.iterations) iterations = std::max(iterations, count);
                text << "| " << study.cell << " | " << format("%g", step.reach) << " | "
                     << format("%.2f", step.mutual) << " | "
                     << (k == 0 ? std::string("") : format("%+.2f%%", percent(step.mutual, study.steps[k - 1].mutual)))
                     << " | " << step.figures.unknowns << " | " << iterations << " | "
                     << format("%.1f", step.figures.seconds) << " | " << (k + 1 == study.steps.size() ? "used" : "")
                     << " |\n";
            }
        text << "\n| cell | reach used (um) | C_x (aF) | table C_x (aF) | difference |\n";
        text << "|---|---|---|---|---|\n";
        for (const auto& study : reaches) {
            double table_coupling = 0.0;
            for (const auto& point : table.points(study.geometry))
                if (point.isolated) table_coupling = point.coupling;
            text << "| " << study.cell << " | " << format("%g", study.used().reach) << " | "
                 << format("%.2f", study.used().mutual) << " | " << format("%.2f", table_coupling) << " | "
                 << format("%.3f%%", isolated_error(table, study)) << " |\n";
        }
        text << "\n";
    }

    text << "## Predicted cells\n\n";
    text << "Each cell is solved in 3D and predicted by the blend of equation 6 with eta from the table. Totals and "
         << "coupling to the crossing layer are over the run (a pitch, or the flush cell's run). A cell past "
         << format("%.0f", kCellTotalLimit) << "% in total or " << format("%.0f", kCellCouplingLimit)
         << "% in coupling is a miss and stands on `signoff/pending`.\n\n";
    text << "| cell | run (um) | eta | total 3D (aF) | total blend (aF) | error | coupling 3D (aF) | coupling blend (aF) | "
            "error | unknowns | MB | seconds | |\n";
    text << "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& cell : cells) {
        text << "| " << cell.name << " | " << format("%.1f", cell.run_length) << " | " << format("%.3f", cell.eta)
             << " | " << format("%.2f", cell.total_3d) << " | " << format("%.2f", cell.total_blend) << " | "
             << format("%+.1f%%", cell.total_error()) << " | " << format("%.2f", cell.coupling_3d) << " | "
             << format("%.2f", cell.coupling_blend) << " | " << format("%+.1f%%", cell.coupling_error()) << " | "
             << cell.figures.unknowns << " | " << format("%.0f", cell.figures.megabytes) << " | "
             << format("%.1f", cell.figures.seconds) << " | "
             << (cell.miss() ? "miss" : "") << " |\n";
    }
    if (!cells.empty())
        text << "\nMedian absolute error of the total: " << format("%.2f", median_total_error(cells)) << "%.\n";
    return text.str();
}

}  // namespace xtalk::bench
