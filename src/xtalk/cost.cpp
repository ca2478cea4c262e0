#include "xtalk/cost.h"

#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include <nlohmann/json.hpp>

#include "quasi3d/extract.h"
#include "spice/session.h"
#include "stack/calibration_cache.h"
#include "xtalk/measure.h"
#include "xtalk/workers.h"

namespace xtalk::crosstalk {

namespace fs = std::filesystem;

// One cost worker: a fresh process loads one deck and runs the named points,
// each an aggressor 50% time (s, 0 for the aggressor parked), a direction and
// the crossing taken (first or last), timing the load and every run.
int run_cost_worker(const std::string& task_path, const std::string& result_path) {
    std::ifstream input(task_path);
    if (!input) throw std::runtime_error(task_path + ": cannot open the task");
    nlohmann::json task = nlohmann::json::parse(input);
    std::vector<std::string> deck;
    {
        std::ifstream file(task.at("deck").get<std::string>());
        std::string line;
        while (std::getline(file, line)) deck.push_back(line);
        if (deck.empty()) throw std::runtime_error("cost task names an empty deck");
    }
    stack::LibertyHeader liberty = stack::read_liberty_header(task.at("liberty").get<std::string>());
    spice::Edge edge = task.at("edge").get<std::string>() == "rise" ? spice::Edge::rise : spice::Edge::fall;
    Edge victim = edge == spice::Edge::rise ? Edge::rise : Edge::fall;
    Levels levels = liberty_levels(liberty, victim);
    spice::Schedule schedule =
        spice::driver_schedule(task.at("driver").get<std::string>(), edge, task.at("clock_slew").get<double>(), liberty);
    Edge clock_edge = schedule.launch_edge == spice::Edge::rise ? Edge::rise : Edge::fall;
    Levels clock_levels = liberty_levels(liberty, clock_edge);
    const double start = schedule.launch() - schedule.clock_ramp;
    const double stop = task.at("stop").get<double>();
    const std::string receiver = task.at("receiver").get<std::string>();

    using Clock = std::chrono::steady_clock;
    auto seconds = [](Clock::time_point from) { return std::chrono::duration<double>(Clock::now() - from).count(); };
    spice::Session session;
    auto from = Clock::now();
    session.load(deck);
    nlohmann::json result = {{"load_seconds", seconds(from)}, {"points", nlohmann::json::array()}};
    for (const auto& point : task.at("points")) {
        double time = point.at("time").get<double>();
        spice::AggressorEdge aggressor{time > 0.0 ? time : stop + 1e-9, task.at("slew").get<double>(),
                                       point.at("direction").get<std::string>() == "rise" ? spice::Edge::rise
                                                                                          : spice::Edge::fall};
        for (const auto& alter : spice::stimulus_alters(schedule, edge, false, liberty.voltage)) session.command(alter);
        session.command(spice::aggressor_alter(aggressor, liberty));
        from = Clock::now();
        session.run(stop);
        double run = seconds(from);
        spice::Waveform clock = session.vector("v(clock)");
        spice::Waveform arrival = session.vector("v(" + receiver + ")");
        auto launch = first_crossing({clock.time, clock.value}, clock_levels.middle, clock_edge, start);
        bool first = point.at("first").get<bool>();
        auto at = first ? first_crossing({arrival.time, arrival.value}, levels.middle, victim, start)
                        : last_crossing({arrival.time, arrival.value}, levels.middle, victim, start);
        auto receiver_first = first_crossing({arrival.time, arrival.value}, levels.middle, victim, start);
        session.destroy_plots();
        if (!launch || !at || !receiver_first) throw std::runtime_error("no crossing in a cost run");
        result["points"].push_back({{"delay", *at - *launch}, {"run_seconds", run}, {"arrival", *receiver_first}});
    }
    std::ofstream(result_path) << result.dump(2) << "\n";
    return 0;
}

// Deck load time, seconds per run and stage delay against the maximum step,
// and an alter sweep against a reload per point. Every load is a fresh
// process, as in a sweep, because a second load in one libngspice instance
// runs far slower than the first.
int run_ngspice_cost(const Tool& tool, const std::string& list, const std::string& report,
                     const std::string& command, int workers, const std::string& run_folder) {
    std::string table = tool.file(tool.crossing_table);
    const stack::Stack stack = tool.stack();
    quasi3d::CrossingTable crossings = tool.crossings(stack, table);
    CrosstalkNet entry = crosstalk_nets(list).front();
    layout::Case layout_case = layout::read_case((fs::path(list).parent_path() / (entry.case_name + ".case")).string());
    SweepSettings settings;
    spice::DeckInputs inputs = net_deck_inputs(tool, stack, crossings, layout_case, entry, settings);
    const spice::Schedule schedule =
        spice::driver_schedule(inputs.victim.driver.cell, spice::Edge::rise, settings.clock_slew, stack.liberty);
    const std::string receiver = spice::spice_node(layout::receiver_instance(*layout_case.find_net(entry.victim)) + ":" +
                                                   inputs.victim.receiver.pin);
    fs::path folder = fs::absolute(fs::path(tool.tree) / "build/cost");
    stack::make_folder(folder.string(), "decks and tasks of the cost measurement");

    auto task = [&](const std::string& name, spice::Edge edge, double step, const nlohmann::json& points) {
        inputs.victim_edge = edge;
        inputs.max_step = step;
        std::string deck_path = (folder / (name + ".sp")).string();
        std::ofstream deck(deck_path);
        for (const auto& line : spice::driver_deck(inputs)) deck << line << "\n";
        deck.close();
        nlohmann::json json = {{"deck", deck_path},
                               {"liberty", fs::absolute(stack.sources.liberty).string()},
                               {"edge", spice::edge_name(edge)},
                               {"driver", inputs.victim.driver.cell},
                               {"clock_slew", settings.clock_slew},
                               {"stop", inputs.stop},
                               {"slew", settings.slews.front()},
                               {"receiver", receiver},
                               {"points", points}};
        std::string task_path = (folder / (name + ".json")).string();
        std::ofstream(task_path) << json.dump(2) << "\n";
        std::string result_path = (folder / (name + ".result.json")).string();
        fs::remove(result_path);
        return std::pair<WorkerJob, std::string>{
            {{self_path(), "cost-worker", "--task", task_path, "--result", result_path},
             fs::absolute(fs::path(run_folder) / ("cost-" + name)).string()},
            result_path};
    };
    auto read = [](const std::string& path) {
        std::ifstream input(path);
        if (!input) throw std::runtime_error(path + ": the cost worker left no result");
        return nlohmann::json::parse(input);
    };

    // aggressor near the quiet receiver crossing of the CI sweep (390 ps rising, 430 ps falling)
    const std::vector<double> steps = {0.5e-12, 1e-12, 2e-12, 5e-12, 10e-12};
    std::vector<WorkerJob> jobs;
    std::vector<std::string> results;
    std::vector<std::pair<spice::Edge, double>> keys;
    for (auto edge : {spice::Edge::rise, spice::Edge::fall}) {
        std::string same = spice::edge_name(edge);
        std::string opposite = edge == spice::Edge::rise ? "fall" : "rise";
        double near = schedule.launch() + (edge == spice::Edge::rise ? 0.38e-9 : 0.42e-9);
        nlohmann::json points = nlohmann::json::array({{{"time", 0.0}, {"direction", "rise"}, {"first", false}},
                                                       {{"time", near}, {"direction", same}, {"first", true}},
                                                       {{"time", near}, {"direction", opposite}, {"first", false}}});
        for (double step : steps) {
            char name[64];
            std::snprintf(name, sizeof name, "%s-%.1fps", spice::edge_name(edge).c_str(), 1e12 * step);
            auto [job, path] = task(name, edge, step, points);
            jobs.push_back(job);
            results.push_back(path);
            keys.push_back({edge, step});
        }
    }
    run_workers(jobs, workers);

    struct Row {
        spice::Edge edge;
        double step, load, quiet, same, opposite, run;
    };
    std::vector<Row> rows;
    for (std::size_t k = 0; k < results.size(); ++k) {
        nlohmann::json json = read(results[k]);
        const auto& points = json.at("points");
        double run = 0.0;
        for (const auto& point : points) run += point.at("run_seconds").get<double>();
        rows.push_back({keys[k].first, keys[k].second, json.at("load_seconds").get<double>(),
                        points.at(0).at("delay").get<double>(), points.at(1).at("delay").get<double>(),
                        points.at(2).at("delay").get<double>(), run / points.size()});
    }

    // largest step whose every delay stays within 0.2 ps of the 0.5 ps run
    double chosen = steps.front();
    for (double step : steps) {
        bool close = true;
        for (const auto& row : rows) {
            if (row.step != step) continue;
            for (const auto& reference : rows)
                if (reference.step == steps.front() && reference.edge == row.edge)
                    close = close && std::abs(row.quiet - reference.quiet) <= 0.2e-12 &&
                            std::abs(row.same - reference.same) <= 0.2e-12 &&
                            std::abs(row.opposite - reference.opposite) <= 0.2e-12;
        }
        if (!close) break;
        chosen = step;
    }

    // five alignments by alter in one loaded deck, then one fresh process per point
    const int count = 5;
    nlohmann::json sweep = nlohmann::json::array();
    for (int k = 0; k < count; ++k)
        sweep.push_back({{"time", schedule.launch() + 0.2e-9 + 0.05e-9 * k}, {"direction", "rise"}, {"first", true}});
    auto [alter_job, alter_path] = task("alter", spice::Edge::rise, chosen, sweep);
    auto started = std::chrono::steady_clock::now();
    run_workers({alter_job}, 1);
    double by_alter = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    std::vector<WorkerJob> reloads;
    std::vector<std::string> reload_paths;
    for (int k = 0; k < count; ++k) {
        auto [job, path] = task("reload-" + std::to_string(k), spice::Edge::rise, chosen, nlohmann::json::array({sweep[k]}));
        reloads.push_back(job);
        reload_paths.push_back(path);
    }
    started = std::chrono::steady_clock::now();
    run_workers(reloads, 1);
    double by_reload = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    nlohmann::json altered = read(alter_path);
    for (int k = 0; k < count; ++k) {
        double reloaded = read(reload_paths[k]).at("points").at(0).at("delay").get<double>();
        double swept = altered.at("points").at(k).at("delay").get<double>();
        if (std::abs(reloaded - swept) > 0.2e-12)
            throw std::runtime_error("the alter sweep and a reloaded deck disagree on the stage delay");
    }

    double load_sum = 0.0, run_sum = 0.0;
    for (const auto& row : rows) {
        load_sum += row.load;
        if (row.step == chosen) run_sum += row.run;
    }
    std::ostringstream text;
    char line[500];
    text << "# ngspice cost\n\nGenerated by `" << command << "` at commit " << tool.commit() << ", on net "
         << entry.victim << " of " << entry.case_name << " (dfrtp_4 driver, kit models from libs.tech/combined, tt). "
         << "Each deck is loaded by a fresh process with one ngspice thread, as a sweep's worker does. Stage delays run "
            "from the launch clock at 50% to the receiver pin at 50%: quiet (aggressor parked, last crossing), and with "
            "a " << std::lround(1e12 * settings.slews.front()) << " ps aggressor edge near the victim's own edge at the "
            "receiver, switching the same way (first crossing) or the opposite way (last crossing).\n\n";
    text << "| edge | max step (ps) | load (s) | run (s) | quiet (ps) | same (ps) | opposite (ps) |\n"
            "|---|---|---|---|---|---|---|\n";
    for (const auto& row : rows) {
        std::snprintf(line, sizeof line, "| %s | %.1f | %.2f | %.3f | %.3f | %.3f | %.3f |\n",
                      spice::edge_name(row.edge).c_str(), 1e12 * row.step, row.load, row.run, 1e12 * row.quiet,
                      1e12 * row.same, 1e12 * row.opposite);
        text << line;
    }
    std::snprintf(line, sizeof line,
                  "\nThe step is the largest at which every delay of both edges stays within 0.2 ps of the 0.5 ps run: "
                  "%.1f ps. At that step a run took %.3f s on average, and a deck load took %.2f s over all %zu loads.\n\n"
                  "Five alignments swept by `alter` in one loaded deck took %.1f s of wall time; the same five as one fresh "
                  "process each took %.1f s, %.1f times as long, with the same delays within 0.2 ps.\n",
                  1e12 * chosen, run_sum / 2.0, load_sum / rows.size(), rows.size(), by_alter, by_reload,
                  by_reload / by_alter);
    text << line;
    if (!report.empty()) {
        std::ofstream output(report);
        if (!output) throw std::runtime_error(report + ": cannot write the report");
        output << text.str();
    }
    std::printf("chosen_step_ps = %.2f\n", 1e12 * chosen);
    std::printf("seconds_per_run = %.3f\n", run_sum / 2.0);
    std::printf("seconds_per_load = %.3f\n", load_sum / rows.size());
    std::printf("alter_against_reload = %.2f\n", by_reload / by_alter);
    return 0;
}

}  // namespace xtalk::crosstalk
