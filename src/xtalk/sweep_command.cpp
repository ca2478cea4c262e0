#include "xtalk/sweep_command.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>

#include <nlohmann/json.hpp>

#include "layout/verilog.h"
#include "project/pending.h"
#include "quasi3d/extract.h"
#include "stack/calibration_cache.h"
#include "views/sdf.h"
#include "views/spef.h"
#include "xtalk/delay_table.h"
#include "xtalk/sdf_triples.h"
#include "xtalk/workers.h"

namespace xtalk::crosstalk {

namespace fs = std::filesystem;

std::vector<CrosstalkNet> crosstalk_nets(const std::string& path) {
    std::ifstream input(path);
    if (!input) throw std::runtime_error(path + ": cannot open the case list");
    std::vector<CrosstalkNet> nets;
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream words(line);
        std::string keyword;
        if (!(words >> keyword) || keyword != "crosstalk") continue;
        CrosstalkNet net;
        std::string extra;
        if (!(words >> net.case_name >> net.victim >> net.aggressor) || (words >> extra))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": not 'crosstalk CASE VICTIM AGGRESSOR'");
        nets.push_back(net);
    }
    if (nets.empty()) throw std::runtime_error(path + ": no crosstalk net is listed");
    return nets;
}

std::string self_path() {
    std::error_code error;
    fs::path self = fs::read_symlink("/proc/self/exe", error);
    if (error) throw std::runtime_error("cannot find the xtalk binary for the workers");
    return self.string();
}

namespace {

spice::DeckNet deck_net(const layout::Case& layout_case, const std::string& name) {
    const layout::Net* net = layout_case.find_net(name);
    if (!net || net->supply) throw std::runtime_error(layout_case.name + ": no signal net " + name);
    return {net->name, net->driver, net->receiver};
}

}  // namespace

spice::DeckInputs net_deck_inputs(const Tool& tool, const stack::Stack& stack,
                                  const quasi3d::CrossingTable& crossings, const layout::Case& layout_case,
                                  const CrosstalkNet& entry, const SweepSettings& settings) {
    quasi3d::SectionCache cache;
    quasi3d::ExtractOptions options;
    options.crossings = &crossings;
    quasi3d::Extraction extraction = quasi3d::extract(layout_case, stack, cache, options);

    spice::DeckInputs inputs;
    inputs.template_path = tool.file("decks/driver.sp");
    inputs.kit = stack.sources;
    inputs.cells = tool.cells();
    inputs.spef = quasi3d::assemble_spef(layout_case, stack, extraction);
    inputs.victim = deck_net(layout_case, entry.victim);
    inputs.aggressor = deck_net(layout_case, entry.aggressor);
    for (const auto& net : layout_case.nets)
        if (!net.supply && net.name != entry.victim && net.name != entry.aggressor)
            inputs.held.push_back(deck_net(layout_case, net.name));
    inputs.clock_slew = settings.clock_slew;
    inputs.max_step = settings.max_step;
    spice::Schedule schedule =
        spice::driver_schedule(inputs.victim.driver.cell, spice::Edge::rise, settings.clock_slew, stack.liberty);
    inputs.stop = schedule.launch() + settings.tail;
    inputs.aggressor_edge = {inputs.stop + 1e-9, 0.1e-9, spice::Edge::rise};
    return inputs;
}

namespace {

// a swept net, kept for the views of its case
struct SweptNet {
    CrosstalkNet entry;
    layout::Case layout_case;
    views::SpefDesign spef;
    std::vector<WorkerResult> results;
    bool noisy = false;
    double glitch = 0.0;
};

std::string kit_relative(const std::string& path) {
    auto at = path.find("/sky130A/");
    return at == std::string::npos ? path : "$PDK_ROOT" + path.substr(at);
}

// Per case, the SPEF and Verilog of the sweep's own extraction and the SDF of
// its nets at the fastest slew. Returns the count of nets written.
int write_case_views(const Tool& tool, const stack::Stack& stack, const std::vector<SweptNet>& swept,
                     const std::map<std::string, project::PendingRow>& left_out, double slew, double clock_slew,
                     const fs::path& out, const std::string& command) {
    const layout::CellPins pins = tool.cell_pins();
    std::vector<std::string> order;
    for (const auto& net : swept)
        if (std::find(order.begin(), order.end(), net.entry.case_name) == order.end())
            order.push_back(net.entry.case_name);

    int written = 0;
    for (const auto& name : order) {
        std::vector<views::SdfNet> entries;
        const SweptNet* first = nullptr;
        for (const auto& net : swept) {
            if (net.entry.case_name != name) continue;
            if (!first) first = &net;
            std::string key = name + "/" + net.entry.victim;
            if (net.noisy || left_out.count(key)) {
                std::cerr << key << ": left out of the SDF (" << (net.noisy ? "noise failure" : left_out.at(key).key)
                          << ")\n";
                continue;
            }
            entries.push_back(sdf_net(net.layout_case, net.entry.victim, net.results, slew));
        }
        fs::path folder = out / "views" / name;
        stack::make_folder(folder.string(), "SPEF, Verilog and SDF of case " + name);
        views::write_spef(first->spef, (folder / (name + ".spef")).string());
        layout::write_verilog(first->layout_case, pins, (folder / (name + ".v")).string());
        fs::path sdf = folder / (name + ".sdf");
        fs::remove(sdf);
        if (entries.empty()) continue;

        views::SdfHeader header;
        header.design = name;
        header.program = "xtalk sweep";
        header.version = tool.commit();
        header.time_unit = stack.liberty.time_unit_ns * 1e-9;
        header.process = stack.liberty.corner.substr(0, stack.liberty.corner.find('_'));
        header.voltage = stack.liberty.voltage;
        header.temperature = stack.liberty.temperature;
        char slew_note[200];
        std::snprintf(slew_note, sizeof slew_note,
                      "aggressor slew %.0f ps, the fastest swept; delay is written at no other slew", 1e12 * slew);
        char clock_note[200];
        std::snprintf(clock_note, sizeof clock_note,
                      "clock slew %.0f ps (20-80%%) at the launch pin, a linear ramp (the kit Liberty's driver waveform)",
                      1e12 * clock_slew);
        header.notes = {slew_note,
                        clock_note,
                        "(min:typ:max) = (aggressor switching the same way, quiet, switching the opposite way), each "
                        "at the alignment worst for the whole stage; IOPATH plus INTERCONNECT is the stage delay of "
                        "one run",
                        "corner " + stack.liberty.corner + " from " + fs::path(stack.sources.liberty).filename().string(),
                        "models " + kit_relative(spice::model_library(stack.sources)),
                        "run: " + command + " at commit " + tool.commit()};
        views::write_sdf((folder / (name + ".sdf")).string(), header, entries);
        written += static_cast<int>(entries.size());
    }
    return written;
}

}  // namespace

WorkerTask net_task(const spice::DeckInputs& inputs, const layout::Case& layout_case, const std::string& deck_path,
                    const std::string& liberty, const std::string& cache, const SweepSettings& settings) {
    std::ofstream deck(deck_path);
    for (const auto& line : spice::driver_deck(inputs)) deck << line << "\n";
    if (!deck) throw std::runtime_error(deck_path + ": cannot write the deck");
    deck.close();

    const layout::Net* victim = layout_case.find_net(inputs.victim.name);
    const layout::Net* aggressor = layout_case.find_net(inputs.aggressor.name);
    if (!victim || !aggressor) throw std::runtime_error(layout_case.name + ": the deck's nets are not the case's");
    WorkerTask task;
    task.deck = fs::absolute(deck_path).string();
    task.liberty = fs::absolute(liberty).string();
    task.cache = fs::absolute(cache).string();
    task.driver = inputs.victim.driver.cell;
    task.edge = inputs.victim_edge;
    task.direction = inputs.direction;
    task.glitch = inputs.direction == Direction::same;
    task.clock_slew = settings.clock_slew;
    task.tail = settings.tail;
    task.settings = settings;
    task.victim_driver = spice::spice_node(layout::driver_instance(*victim) + ":" + inputs.victim.driver.pin);
    task.victim_receiver = spice::spice_node(layout::receiver_instance(*victim) + ":" + inputs.victim.receiver.pin);
    task.aggressor_near = spice::spice_node(layout::driver_instance(*aggressor) + ":" + inputs.aggressor.driver.pin);
    return task;
}

int run_sweep(const Tool& tool, const std::string& list, const std::string& out, int workers,
              const std::string& run_folder, const std::string& report, const std::string& pending,
              const std::string& command) {
    auto started = std::chrono::steady_clock::now();
    // inputs found before the calibration
    std::vector<CrosstalkNet> nets = crosstalk_nets(list);
    std::string table = tool.file(tool.crossing_table);
    tool.file("decks/driver.sp");
    const std::map<std::string, project::PendingRow> left_out = left_out_nets(project::read_pending(pending));
    const stack::Stack stack = tool.stack();
    quasi3d::CrossingTable crossings = tool.crossings(stack, table);
    SweepSettings settings;
    fs::path folder = fs::path(list).parent_path();

    int total_runs = 0, total_hits = 0, noise_failures = 0;
    double quiet_difference = 0.0;
    double load_seconds = 0.0, run_seconds = 0.0, peak = 0.0, worst_glitch = 0.0;
    int loads = 0;
    std::string summary, glitches, glitch_tables;
    std::vector<SweptNet> swept;
    std::size_t number = 0;
    for (const auto& entry : nets) {
        std::cerr << "net " + std::to_string(++number) + " of " + std::to_string(nets.size()) + ": " + entry.case_name +
                         "/" + entry.victim + ", four sweeps in ngspice, " + std::to_string(workers) + " at once\n";
        layout::Case layout_case = layout::read_case((folder / (entry.case_name + ".case")).string());
        spice::DeckInputs inputs = net_deck_inputs(tool, stack, crossings, layout_case, entry, settings);

        fs::path net_folder = fs::absolute(fs::path(out) / (entry.case_name + "_" + entry.victim));
        stack::make_folder(net_folder.string(),
                           "decks, tasks and tables of net " + entry.case_name + "/" + entry.victim);
        std::vector<WorkerJob> jobs;
        std::vector<std::string> results;
        for (auto edge : {spice::Edge::rise, spice::Edge::fall}) {
            inputs.victim_edge = edge;
            for (auto direction : {Direction::same, Direction::opposite}) {
                // each direction its own deck, so a change to one leaves the other's runs cached
                inputs.direction = direction;
                std::string name = spice::edge_name(edge) + "-" + direction_name(direction);
                std::string deck_path = (net_folder / ("deck-" + name + ".sp")).string();
                WorkerTask task = net_task(inputs, layout_case, deck_path, stack.sources.liberty,
                                           (fs::path(tool.cache) / "ngspice").string(), settings);
                std::string task_path = (net_folder / ("task-" + name + ".json")).string();
                std::string result_path = (net_folder / ("result-" + name + ".json")).string();
                fs::remove(result_path);
                stack::write_atomically(task_path, task_json(task).dump(2) + "\n", "sweep task");
                jobs.push_back({{self_path(), "sweep-worker", "--task", task_path, "--result", result_path},
                                fs::absolute(fs::path(run_folder) / (entry.case_name + "_" + entry.victim + "-" + name))
                                    .string()});
                results.push_back(result_path);
            }
        }
        run_workers(jobs, workers);

        std::vector<WorkerResult> outcome;
        for (const auto& path : results) {
            std::ifstream input(path);
            if (!input) throw std::runtime_error(path + ": the worker left no result");
            outcome.push_back(result_from_json(nlohmann::json::parse(input)));
        }
        double glitch = 0.0;
        bool noisy = noise_failure(outcome, stack.liberty.voltage, &glitch);
        worst_glitch = std::max(worst_glitch, glitch);
        noise_failures += noisy ? 1 : 0;
        stack::write_atomically((net_folder / "tables.csv").string(), tables_csv(outcome), "delay tables");

        std::string net = entry.case_name + "/" + entry.victim;
        swept.push_back({entry, layout_case, inputs.spef, outcome, noisy, glitch});
        // the two decks of an edge differ by a comment line alone, so their quiet runs agree
        for (const auto& first : outcome)
            for (const auto& second : outcome)
                if (first.edge == second.edge)
                    quiet_difference =
                        std::max(quiet_difference, std::abs(first.quiet.stage() - second.quiet.stage()));
        for (const auto& result : outcome) {
            total_runs += result.runs;
            total_hits += result.cache_hits;
            load_seconds += result.load_seconds;
            run_seconds += result.run_seconds;
            peak = std::max(peak, result.peak_megabytes);
            ++loads;
            if (noisy) continue;
            DelayTable table = table_of(result);
            std::string name = spice::edge_name(result.edge) + "_" + direction_name(result.direction);
            std::fprintf(stderr, "%s %s: quiet %.2f ps", net.c_str(), name.c_str(), 1e12 * result.quiet.stage());
            for (std::size_t k = 0; k < table.slews.size(); ++k) {
                bool greatest = result.direction == Direction::opposite;
                Sample worst = worst_sample(table, table.slews[k], greatest);
                std::string place = window_place_name(window_place(table.alignments, worst.alignment));
                std::fprintf(stderr, ", slew %.0f ps worst %.2f ps (%s) with %zu breaks", 1e12 * table.slews[k],
                             1e12 * worst.delay, place.c_str(), table.breaks[k].size());
                std::string breaks;
                for (double position : table.breaks[k])
                    breaks += (breaks.empty() ? "" : ", ") + std::to_string(std::lround(1e12 * position));
                char line[300];
                std::snprintf(line, sizeof line, "| %s | %s | %s | %.0f | %.2f | %.2f | %+.1f | %s | %s |\n",
                              net.c_str(), spice::edge_name(result.edge).c_str(),
                              direction_name(result.direction).c_str(), 1e12 * table.slews[k],
                              1e12 * result.quiet.stage(), 1e12 * worst.delay, 1e12 * worst.alignment, place.c_str(),
                              breaks.empty() ? "none" : breaks.c_str());
                summary += line;
            }
            std::fprintf(stderr, "\n");
        }
        // glitch against aggressor slew, held low by the rising edge's worker and high by the falling one's
        for (const auto& result : outcome) {
            if (result.glitches.empty()) continue;
            GlitchTable held = glitch_table_of(result);
            std::string state = result.edge == spice::Edge::rise ? "low" : "high";
            glitch_tables += "| " + net + " | " + state + " |";
            std::fprintf(stderr, "%s held %s glitch:", net.c_str(), state.c_str());
            for (std::size_t k = 0; k < held.slews.size(); ++k) {
                char cell[40];
                std::snprintf(cell, sizeof cell, " %.1f |", 1e3 * held.peaks[k]);
                glitch_tables += cell;
                std::fprintf(stderr, "%s slew %.0f ps %.1f mV", k == 0 ? "" : ",", 1e12 * held.slews[k],
                             1e3 * held.peaks[k]);
            }
            glitch_tables += "\n";
            std::fprintf(stderr, "\n");
        }
        char glitch_line[200];
        std::snprintf(glitch_line, sizeof glitch_line, "| %s | %.1f | %s |\n", net.c_str(), 1e3 * glitch,
                      noisy ? "noise failure, no delay table" : "under half the supply");
        glitches += glitch_line;
        if (noisy)
            std::fprintf(stderr, "%s: noise failure, held-victim glitch %.1f mV\n", net.c_str(), 1e3 * glitch);
    }

    // every noise failure stands on the pending list, and no row stands there for a net that passes
    std::vector<std::string> unlisted;
    for (const auto& net : swept) {
        std::string key = net.entry.case_name + "/" + net.entry.victim;
        auto row = left_out.find(key);
        bool noise_row = row != left_out.end() && row->second.key.rfind("miss:noise:", 0) == 0;
        if (net.noisy && !noise_row) unlisted.push_back(key + " is a noise failure without a miss:noise row");
        if (!net.noisy && noise_row)
            unlisted.push_back(key + " is no noise failure, so its row " + row->second.key + " must go");
    }
    double sdf_slew = *std::min_element(settings.slews.begin(), settings.slews.end());
    int written =
        write_case_views(tool, stack, swept, left_out, sdf_slew, settings.clock_slew, fs::path(out), command);

    std::string glitch_header = "| net | victim held |", glitch_rule = "|---|---|";
    for (double slew : settings.glitch_slews) {
        glitch_header += " " + std::to_string(std::lround(1e12 * slew)) + " ps |";
        glitch_rule += "---|";
    }
    glitch_header += "\n" + glitch_rule + "\n";
    if (!report.empty()) {
        std::ofstream output(report);
        output << "# Crosstalk delay\n\nGenerated by `" << command << "` at commit " << tool.commit()
               << ". Stage delay from the launch clock at 50% to the receiver pin at 50% of each listed net, quiet and "
                  "at the worst alignment of an aggressor switching the same way (least delay, first crossing) or the "
                  "opposite way (greatest delay, last crossing). Alignment is the aggressor's 50% time less the quiet "
                  "victim's 50% time at the driver pin; breaks are where the last crossing jumps. The alignment grid spans the window from 1.5 slews "
                  "before the victim's earlier 20% or 80% crossing at the driver pin to 1.5 slews after the later "
                  "one, at the widest swept slew. A "
                  "worst point on the grid's first or last alignment lies on the window's edge, so the window's "
                  "definition sets that figure, and the reference must use the same window.\n\n"
               << "| net | victim edge | aggressor | slew (ps) | quiet (ps) | worst (ps) | at alignment (ps) | in window "
                  "| breaks (ps) |\n|---|---|---|---|---|---|---|---|---|\n"
               << summary << "\n| net | largest held-victim glitch (mV) | |\n|---|---|---|\n" << glitches
               << "\nHeld-victim glitch (mV) at the receiver pin against the aggressor's slew. Between slews it is "
                  "read linearly in log glitch against log slew, and never outside the table.\n\n"
               << glitch_header << glitch_tables << "\n"
               << total_runs << " runs and " << total_hits << " cached points, " << loads << " deck loads.\n";
        if (!output) throw std::runtime_error(report + ": cannot write the report");
    }
    std::printf("runs = %d\n", total_runs);
    std::printf("cache_hits = %d\n", total_hits);
    std::printf("seconds_per_run = %.3f\n", total_runs > 0 ? run_seconds / total_runs : 0.0);
    std::printf("seconds_per_load = %.3f\n", loads > 0 ? load_seconds / loads : 0.0);
    std::printf("worker_peak_megabytes = %.1f\n", peak);
    std::printf("worst_glitch_mv = %.2f\n", 1e3 * worst_glitch);
    std::printf("noise_failures = %d\n", noise_failures);
    std::printf("sdf_nets = %d\n", written);
    std::printf("quiet_deck_difference_ps = %.4f\n", 1e12 * quiet_difference);
    std::printf("wall_seconds = %.1f\n",
                std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count());
    for (const auto& line : unlisted) std::cerr << "xtalk sweep: " << line << "\n";
    return unlisted.empty() ? 0 : 1;
}

int run_sweep_worker(const std::string& task_path, const std::string& result_path) {
    std::ifstream input(task_path);
    if (!input) throw std::runtime_error(task_path + ": cannot open the task");
    WorkerTask task = task_from_json(nlohmann::json::parse(input));
    WorkerResult result = run_worker_task(task);
    std::string temporary = result_path + ".part";
    {
        std::ofstream output(temporary);
        output << result_json(result).dump(2) << "\n";
        if (!output) throw std::runtime_error(temporary + ": cannot write the result");
    }
    fs::rename(temporary, result_path);
    return 0;
}

}  // namespace xtalk::crosstalk
