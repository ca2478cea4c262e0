#include "bench/delay_fit.h"

#include <algorithm>
#include <array>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <regex>
#include <sstream>
#include <stdexcept>

#include <nlohmann/json.hpp>

#include "layout/case.h"
#include "project/pending.h"
#include "stack/calibration_cache.h"
#include "views/opensta.h"
#include "xtalk/sdf_triples.h"
#include "xtalk/sweep_command.h"
#include "xtalk/workers.h"

namespace xtalk::bench {

namespace fs = std::filesystem;
using crosstalk::DelayTable;
using crosstalk::Direction;
using crosstalk::Sample;
using crosstalk::WorkerResult;
using crosstalk::WorkerTask;

double FitPoint::bound() const { return std::max(kFitShare * std::abs(run), kFitFloor); }

double FitPoint::ratio() const { return std::abs(error()) / bound(); }

namespace {

std::size_t slew_index(const DelayTable& table, double slew) {
    auto found = std::find(table.slews.begin(), table.slews.end(), slew);
    if (found == table.slews.end())
        throw std::invalid_argument("slew " + std::to_string(1e12 * slew) + " ps is not a slew of the table");
    return static_cast<std::size_t>(found - table.slews.begin());
}

std::vector<Sample> samples_of(const DelayTable& table, std::size_t slew) {
    std::vector<Sample> samples;
    for (std::size_t k = 0; k < table.alignments.size(); ++k)
        samples.push_back({table.alignments[k], table.delay[slew][k]});
    if (!table.refined.empty()) samples.insert(samples.end(), table.refined[slew].begin(), table.refined[slew].end());
    std::sort(samples.begin(), samples.end(), [](const Sample& a, const Sample& b) { return a.alignment < b.alignment; });
    return samples;
}

bool divided(const DelayTable& table, std::size_t slew, double left, double right) {
    if (table.breaks.empty()) return false;
    for (double position : table.breaks[slew])
        if (position > left && position <= right) return true;
    return false;
}

double picoseconds(double seconds) { return 1e12 * seconds; }

std::string signed_ps(double seconds) {
    char text[40];
    std::snprintf(text, sizeof text, "%+.2f", picoseconds(seconds));
    return text;
}

std::string ps(double seconds) {
    char text[40];
    std::snprintf(text, sizeof text, "%.2f", picoseconds(seconds));
    return text;
}

}  // namespace

std::vector<double> unseen_alignments(const DelayTable& table, double slew) {
    crosstalk::check_table(table);
    std::size_t index = slew_index(table, slew);
    std::vector<Sample> samples = samples_of(table, index);

    struct Interval {
        double left, right, change;
    };
    std::vector<Interval> intervals;
    for (std::size_t k = 0; k + 1 < samples.size(); ++k)
        if (!divided(table, index, samples[k].alignment, samples[k + 1].alignment))
            intervals.push_back(
                {samples[k].alignment, samples[k + 1].alignment, std::abs(samples[k + 1].delay - samples[k].delay)});
    if (intervals.size() < 2)
        throw std::invalid_argument("fewer than two sample intervals without a break at slew " +
                                    std::to_string(picoseconds(slew)) + " ps");
    std::stable_sort(intervals.begin(), intervals.end(),
                     [](const Interval& a, const Interval& b) { return a.change > b.change; });
    return {intervals[0].left + (intervals[0].right - intervals[0].left) / 3.0,
            intervals[1].left + (intervals[1].right - intervals[1].left) / 3.0};
}

std::vector<double> worst_probes(const DelayTable& table, double slew, bool greatest) {
    std::size_t index = slew_index(table, slew);
    Sample worst = crosstalk::worst_sample(table, slew, greatest);
    std::vector<Sample> samples = samples_of(table, index);
    std::size_t at = 0;
    while (samples[at].alignment != worst.alignment) ++at;

    std::vector<double> probes{worst.alignment};
    if (at > 0 && !divided(table, index, samples[at - 1].alignment, worst.alignment))
        probes.push_back(worst.alignment - (worst.alignment - samples[at - 1].alignment) / 3.0);
    if (at + 1 < samples.size() && !divided(table, index, worst.alignment, samples[at + 1].alignment))
        probes.push_back(worst.alignment + (samples[at + 1].alignment - worst.alignment) / 3.0);
    return probes;
}

double stated_picoseconds(const views::SdfRead& sdf, const std::string& what) {
    const std::regex pattern(what + R"( ([0-9]+(\.[0-9]*)?) ps)");
    std::vector<double> found;
    for (const auto& note : sdf.header.notes) {
        std::smatch match;
        if (std::regex_search(note, match, pattern)) found.push_back(std::stod(match[1].str()) * 1e-12);
    }
    if (found.size() != 1)
        throw std::runtime_error("the SDF of " + sdf.header.design + " states its " + what + " " +
                                 std::to_string(found.size()) + " times, where once is needed");
    return found.front();
}

double stated_slew(const views::SdfRead& sdf) { return stated_picoseconds(sdf, "aggressor slew"); }

const FitPoint& worst_point(const std::vector<FitPoint>& points) {
    if (points.empty()) throw std::runtime_error("no point was judged");
    const FitPoint* worst = &points.front();
    for (const auto& point : points)
        if (!std::isfinite(point.ratio())) throw std::runtime_error("a judged point of " + point.net + " is not finite");
    for (const auto& point : points)
        if (point.ratio() > worst->ratio()) worst = &point;
    return *worst;
}

namespace {

const char* kEdges[] = {"rise", "fall"};
const char* kDirections[] = {"same", "opposite"};

struct Part {
    std::string name;  // rise-same
    WorkerTask task;
    WorkerResult sweep;
    DelayTable table;
    std::vector<double> unseen;  // per slew, two each, in slew order
    std::vector<double> worst;   // at the SDF's slew
    WorkerResult direct;
};

struct NetFit {
    crosstalk::CrosstalkNet entry;
    std::string key;  // CASE/NET
    layout::Case layout_case;
    std::string left_out;  // pending row, empty when written
    std::vector<Part> parts;
    bool has_sdf = false;
    views::SdfNet sdf;  // as read back
    double slew = 0.0;  // the SDF's, or the table's fastest for a net left out
};

template <typename T>
T read_json(const fs::path& path, T (*parse)(const nlohmann::json&)) {
    std::ifstream input(path);
    if (!input) throw std::runtime_error(path.string() + ": missing");
    return parse(nlohmann::json::parse(input));
}

}  // namespace

int run_delay_fit(const DelayFitOptions& options) {
    auto started = std::chrono::steady_clock::now();
    std::vector<crosstalk::CrosstalkNet> entries = crosstalk::crosstalk_nets(options.list);
    auto left_out = crosstalk::left_out_nets(project::read_pending(options.pending));
    fs::path list_folder = fs::path(options.list).parent_path();
    fs::path sweeps = fs::absolute(options.sweeps);
    fs::path work = fs::absolute(options.work);
    stack::make_folder(work.string(), "direct runs of delay-fit");

    // the sweep's tables and SDF, and the points each worker runs
    std::map<std::string, views::SdfRead> sdfs;
    std::vector<NetFit> nets;
    std::vector<crosstalk::WorkerJob> jobs;
    for (const auto& entry : entries) {
        NetFit net;
        net.entry = entry;
        net.key = entry.case_name + "/" + entry.victim;
        net.layout_case = layout::read_case((list_folder / (entry.case_name + ".case")).string());
        if (left_out.count(net.key)) net.left_out = left_out.at(net.key).key;
        fs::path folder = sweeps / (entry.case_name + "_" + entry.victim);

        fs::path sdf_path = sweeps / "views" / entry.case_name / (entry.case_name + ".sdf");
        if (net.left_out.empty()) {
            if (!sdfs.count(entry.case_name)) sdfs.emplace(entry.case_name, views::read_sdf(sdf_path.string()));
            const views::SdfRead& sdf = sdfs.at(entry.case_name);
            net.slew = stated_slew(sdf);
            net.has_sdf = true;
        }

        for (const char* edge : kEdges)
            for (const char* direction : kDirections) {
                Part part;
                part.name = std::string(edge) + "-" + direction;
                part.task = read_json<WorkerTask>(folder / ("task-" + part.name + ".json"), crosstalk::task_from_json);
                part.sweep =
                    read_json<WorkerResult>(folder / ("result-" + part.name + ".json"), crosstalk::result_from_json);
                part.table = crosstalk::table_of(part.sweep);
                if (!net.has_sdf) net.slew = part.table.slews.front();
                bool greatest = part.sweep.direction == Direction::opposite;

                WorkerTask task = part.task;
                task.glitch = false;
                task.cache = (work / "cache" / "ngspice").string();
                task.probes.clear();
                for (double slew : part.table.slews)
                    for (double alignment : unseen_alignments(part.table, slew)) {
                        part.unseen.push_back(alignment);
                        task.probes.push_back({slew, alignment});
                    }
                part.worst = worst_probes(part.table, net.slew, greatest);
                for (double alignment : part.worst) task.probes.push_back({net.slew, alignment});

                fs::path net_work = work / (entry.case_name + "_" + entry.victim);
                stack::make_folder(net_work.string(), "tasks and results of delay-fit");
                std::string task_path = (net_work / ("task-" + part.name + ".json")).string();
                std::string result_path = (net_work / ("result-" + part.name + ".json")).string();
                fs::remove(result_path);
                stack::write_atomically(task_path, crosstalk::task_json(task).dump(2) + "\n", "delay-fit task");
                jobs.push_back({{crosstalk::self_path(), "sweep-worker", "--task", task_path, "--result", result_path},
                                (work / "runs" / (entry.case_name + "_" + entry.victim + "-" + part.name)).string()});
                net.parts.push_back(part);
            }
        nets.push_back(net);
    }
    std::cerr << "delay-fit: " << jobs.size() << " workers of direct runs, " << options.workers << " at once\n";
    crosstalk::run_workers(jobs, options.workers);

    // judged points
    std::vector<FitPoint> points, left_out_points;
    int runs = 0, hits = 0;
    std::string unseen_rows, sdf_rows;
    for (auto& net : nets) {
        std::vector<FitPoint>& into = net.left_out.empty() ? points : left_out_points;
        fs::path net_work = work / (net.entry.case_name + "_" + net.entry.victim);
        for (auto& part : net.parts) {
            part.direct = read_json<WorkerResult>(net_work / ("result-" + part.name + ".json"),
                                                  crosstalk::result_from_json);
            runs += part.direct.runs;
            hits += part.direct.cache_hits;
            std::size_t expected = part.unseen.size() + part.worst.size();
            if (part.direct.probes.size() != expected)
                throw std::runtime_error(net.key + " " + part.name + ": " + std::to_string(part.direct.probes.size()) +
                                         " direct runs where " + std::to_string(expected) + " were asked for");
            std::string edge = spice::edge_name(part.sweep.edge);
            std::string direction = crosstalk::direction_name(part.sweep.direction);
            for (std::size_t k = 0; k < part.unseen.size(); ++k) {
                const auto& probe = part.direct.probes[k];
                FitPoint point{net.key, edge, "table", direction, probe.probe.slew, probe.probe.alignment,
                               crosstalk::interpolate(part.table, probe.probe.slew, probe.probe.alignment),
                               probe.sample.delay};
                into.push_back(point);
                char row[400];
                std::snprintf(row, sizeof row, "| %s | %s | %s | %.0f | %+.1f | %s | %s | %s | %.3f |\n",
                              net.key.c_str(), edge.c_str(), direction.c_str(), picoseconds(point.slew),
                              picoseconds(point.alignment), ps(point.predicted).c_str(), ps(point.run).c_str(),
                              signed_ps(point.error()).c_str(), point.ratio());
                unseen_rows += row;
            }
        }
        if (!net.has_sdf) continue;

        // the SDF read back against the worst direct runs at its slew
        const views::SdfRead& sdf = sdfs.at(net.entry.case_name);
        const layout::Net* wire = net.layout_case.find_net(net.entry.victim);
        const spice::DriverCell& cell = spice::driver_cell(wire->driver.cell);
        std::string driver = layout::driver_instance(*wire);
        const auto& iopath = sdf.iopath(driver).arc;
        const auto& interconnect =
            sdf.interconnect(driver + "/" + cell.output, layout::receiver_instance(*wire) + "/" + wire->receiver.pin)
                .arc;
        for (const char* edge : kEdges) {
            bool rise = std::string(edge) == "rise";
            const views::SdfTriple& drive = rise ? iopath.rise : iopath.fall;
            const views::SdfTriple& wire_part = rise ? interconnect.rise : interconnect.fall;
            const Part* same = nullptr;
            const Part* opposite = nullptr;
            for (const auto& part : net.parts) {
                if (spice::edge_name(part.sweep.edge) != edge) continue;
                (part.sweep.direction == Direction::same ? same : opposite) = &part;
            }
            auto worst_direct = [&](const Part& part, bool greatest) {
                const Sample* best = nullptr;
                for (const auto& probe : part.direct.probes)
                    if (probe.probe.slew == net.slew &&
                        (!best || (greatest ? probe.sample.delay > best->delay : probe.sample.delay < best->delay)))
                        best = &probe.sample;
                if (!best) throw std::runtime_error(net.key + ": no direct run at the SDF's slew");
                return *best;
            };
            Sample least = worst_direct(*same, false);
            Sample greatest = worst_direct(*opposite, true);
            const crosstalk::Quiet& quiet = same->direct.quiet;
            struct Member {
                const char* name;
                double stage, iopath, run_stage, run_driver, alignment;
            } members[] = {
                {"min", drive.min + wire_part.min, drive.min, least.delay, least.driver, least.alignment},
                {"typ", drive.typ + wire_part.typ, drive.typ, quiet.stage(), quiet.driver(), std::nan("")},
                {"max", drive.max + wire_part.max, drive.max, greatest.delay, greatest.driver, greatest.alignment},
            };
            for (const auto& member : members) {
                FitPoint stage{net.key, edge, "sdf stage", member.name, net.slew, member.alignment, member.stage,
                               member.run_stage};
                FitPoint drive_point{net.key, edge, "sdf iopath", member.name, net.slew, member.alignment,
                                     member.iopath, member.run_driver};
                points.push_back(stage);
                points.push_back(drive_point);
                char row[500];
                std::snprintf(row, sizeof row, "| %s | %s | %s | %s | %s | %s | %s | %s | %.3f |\n", net.key.c_str(),
                              edge, member.name, ps(member.iopath).c_str(), ps(member.stage - member.iopath).c_str(),
                              ps(member.stage).c_str(), ps(member.run_stage).c_str(), ps(member.run_driver).c_str(),
                              std::max(stage.ratio(), drive_point.ratio()));
                sdf_rows += row;
            }
        }
    }

    // OpenSTA reads every SDF with the kit's Liberty, the case's Verilog and SPEF
    int message_lines = 0, unannotated = 0, annotated = 0;
    std::string sta_rows;
    for (const auto& [name, sdf] : sdfs) {
        fs::path views_folder = sweeps / "views" / name;
        views::OpenStaSdfResult sta = views::run_opensta_sdf(
            options.sta_script, options.liberty, (views_folder / (name + ".v")).string(), name,
            (views_folder / (name + ".spef")).string(), (views_folder / (name + ".sdf")).string(),
            (work / (name + "-sta.log")).string());
        message_lines += static_cast<int>(sta.problems.size()) + (sta.exit_code == 0 ? 0 : 1);
        for (const auto& line : sta.problems) std::cerr << name << ": " << line << "\n";
        // OpenSTA must hold our min and max as the SDF states them
        message_lines += static_cast<int>(sta.value_mismatches.size() + sta.missing_arcs.size());
        for (const auto& line : sta.value_mismatches) std::cerr << name << ": " << line << "\n";
        for (const auto& line : sta.missing_arcs) std::cerr << name << ": SDF arc not annotated: " << line << "\n";
        int missing = 0, found = 0;
        for (const auto& net : nets) {
            if (net.entry.case_name != name || !net.has_sdf) continue;
            const layout::Net* wire = net.layout_case.find_net(net.entry.victim);
            const spice::DriverCell& cell = spice::driver_cell(wire->driver.cell);
            std::string driver = layout::driver_instance(*wire);
            std::vector<std::array<std::string, 3>> arcs = {
                {"delay", driver + "/" + cell.arc.related_pin, driver + "/" + cell.output},
                {"net", driver + "/" + cell.output, layout::receiver_instance(*wire) + "/" + wire->receiver.pin}};
            for (const auto& arc : arcs) {
                if (sta.annotated(arc[0], arc[1], arc[2])) {
                    ++found;
                } else {
                    ++missing;
                    std::cerr << name << ": OpenSTA left " << arc[1] << " -> " << arc[2] << " unannotated\n";
                }
            }
        }
        unannotated += missing;
        annotated += found;
        sta_rows += "| " + name + " | " + std::to_string(sta.problems.size()) + " | " + std::to_string(found) + " | " +
                    std::to_string(missing) + " |\n";
    }

    if (points.empty()) {
        std::cerr << "xtalk delay-fit: no point was judged\n";
        return 1;
    }
    const FitPoint& worst = worst_point(points);
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();

    if (!options.report.empty()) {
        std::ostringstream text;
        char line[600];
        text << "# Delay fit\n\nGenerated by `" << options.command << "` at commit " << options.commit
             << ", on the tables, decks and SDF that `xtalk sweep` wrote. Each figure is held to 5% of the direct run "
                "or 2 ps, whichever is larger, and the ratio of the error to that bound must not pass 1. The direct "
                "runs load the sweep's own decks, which carry the RC of the case's SPEF, in sessions of their own "
                "with a run cache of their own.\n\n";
        std::snprintf(line, sizeof line,
                      "Worst point: %s, %s edge, %s %s at %.0f ps and %+.1f ps alignment, %s ps predicted against "
                      "%s ps run (%s ps), ratio %.3f.\n\n",
                      worst.net.c_str(), worst.edge.c_str(), worst.what.c_str(), worst.member.c_str(),
                      picoseconds(worst.slew), picoseconds(worst.alignment), ps(worst.predicted).c_str(),
                      ps(worst.run).c_str(), signed_ps(worst.error()).c_str(), worst.ratio());
        text << line;
        text << "## SDF triples against the worst direct runs\n\nThe SDF's stated slew is read from its header. "
                "min is held to the least stage delay of the same-direction runs at that slew (the table's worst "
                "alignment run afresh, a third of the way to each neighbouring sample, and the two unseen points), "
                "max to the greatest of the opposite-direction runs, and typ to the quiet run. The IOPATH member is "
                "held to the driver delay of the same run. Delays in ps.\n\n"
                "| net | edge | member | IOPATH | INTERCONNECT | stage | run stage | run driver | ratio |\n"
                "|---|---|---|---|---|---|---|---|---|\n"
             << sdf_rows;
        text << "\n## Tables at alignments they never saw\n\nAt every swept slew, both edges and both directions, "
                "the two sample intervals with the largest change in delay that no break divides are each run a "
                "third of the way in, and the table is read there in alignment alone. Delay is never read between "
                "slews.\n\n"
                "| net | edge | aggressor | slew (ps) | alignment (ps) | table (ps) | run (ps) | error (ps) | ratio |\n"
                "|---|---|---|---|---|---|---|---|---|\n"
             << unseen_rows;
        text << "\n## OpenSTA\n\nEach SDF read with the kit's tt Liberty, the case's Verilog and its SPEF "
                "(`sta/read_sdf.tcl`). Every launch arc and net arc of the written nets must be annotated.\n\n"
                "| case | Warning or Error lines | arcs annotated | arcs left unannotated |\n|---|---|---|---|\n"
             << sta_rows;
        if (!left_out_points.empty()) {
            text << "\nNets left out of the SDF by the pending list, judged but not counted:\n\n";
            for (const auto& net : nets)
                if (!net.left_out.empty()) text << "- " << net.key << " (" << net.left_out << ")\n";
        }
        text << "\n" << points.size() << " points judged, " << runs << " direct runs and " << hits
             << " cached points.\n";
        stack::write_atomically(options.report, text.str(), "delay-fit report");
    }

    std::printf("fit_worst_error_ratio = %.4f\n", worst.ratio());
    std::printf("fit_judged_points = %zu\n", points.size());
    std::printf("fit_runs = %d\n", runs);
    std::printf("fit_cache_hits = %d\n", hits);
    std::printf("sdf_opensta_message_lines = %d\n", message_lines);
    std::printf("sdf_unannotated_arcs = %d\n", unannotated);
    std::printf("sdf_annotated_arcs = %d\n", annotated);
    std::printf("fit_left_out_nets = %zu\n", left_out_points.empty() ? 0 : std::count_if(nets.begin(), nets.end(), [](const NetFit& net) { return !net.left_out.empty(); }));
    std::printf("fit_wall_seconds = %.1f\n", seconds);
    return 0;
}

}  // namespace xtalk::bench
