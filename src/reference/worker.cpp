#include "reference/worker.h"

#include <chrono>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <stdexcept>

#include "reference/deck.h"
#include "spice/run_cache.h"
#include "spice/session.h"
#include "xtalk/measure.h"

namespace xtalk::reference {

namespace {

namespace fs = std::filesystem;
using crosstalk::Waveform;

Launch launch_of(const std::string& name) {
    for (Launch launch : {Launch::rise, Launch::fall, Launch::held_low, Launch::held_high})
        if (launch_name(launch) == name) return launch;
    throw std::runtime_error("reference task launch " + name + " is none of rise, fall, held_low, held_high");
}

nlohmann::json points_json(const std::vector<Point>& points) {
    nlohmann::json list = nlohmann::json::array();
    for (const auto& point : points) list.push_back({point.alignment, point.delay, point.driver});
    return list;
}

std::vector<Point> points_from(const nlohmann::json& list) {
    std::vector<Point> points;
    for (const auto& entry : list) {
        if (!entry.is_array() || entry.size() != 3)
            throw std::runtime_error("reference result point is not [alignment, delay, driver delay]");
        points.push_back({entry.at(0).get<double>(), entry.at(1).get<double>(), entry.at(2).get<double>()});
    }
    return points;
}

std::vector<std::string> read_lines(const std::string& path) {
    std::ifstream input(path);
    if (!input) throw std::runtime_error(path + ": cannot open the reference deck");
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(input, line)) lines.push_back(line);
    if (lines.empty()) throw std::runtime_error(path + ": the reference deck is empty");
    return lines;
}

double required(const std::optional<double>& value, const std::string& what) {
    if (!value) throw std::runtime_error("no " + what + " in the reference run");
    return *value;
}

Waveform converted(const spice::Waveform& wave) { return {wave.time, wave.value}; }

}  // namespace

nlohmann::json task_json(const Task& task) {
    return {{"deck", task.deck},
            {"liberty", task.liberty},
            {"cache", task.cache},
            {"cell", task.cell},
            {"launch", launch_name(task.launch)},
            {"clock_slew", task.clock_slew},
            {"launch_time", task.launch_time},
            {"stop", task.stop},
            {"clock", task.clock},
            {"victim_driver", task.victim_driver},
            {"victim_receiver", task.victim_receiver},
            {"aggressor_near", task.aggressor_near},
            {"slew", task.slew},
            {"window_first", task.window_first},
            {"window_last", task.window_last},
            {"count", task.count},
            {"steps", task.steps},
            {"aggressor_time", task.aggressor_time},
            {"glitch_slews", task.glitch_slews}};
}

Task task_from_json(const nlohmann::json& json) {
    Task task;
    task.deck = json.at("deck").get<std::string>();
    task.liberty = json.at("liberty").get<std::string>();
    task.cache = json.at("cache").get<std::string>();
    task.cell = json.at("cell").get<std::string>();
    driver_cell(task.cell);
    task.launch = launch_of(json.at("launch").get<std::string>());
    task.clock_slew = json.at("clock_slew").get<double>();
    task.launch_time = json.at("launch_time").get<double>();
    task.stop = json.at("stop").get<double>();
    task.clock = json.at("clock").get<std::string>();
    task.victim_driver = json.at("victim_driver").get<std::string>();
    task.victim_receiver = json.at("victim_receiver").get<std::string>();
    task.aggressor_near = json.at("aggressor_near").get<std::string>();
    task.slew = json.at("slew").get<double>();
    task.window_first = json.at("window_first").get<double>();
    task.window_last = json.at("window_last").get<double>();
    task.count = json.at("count").get<int>();
    task.steps = json.at("steps").get<int>();
    task.aggressor_time = json.at("aggressor_time").get<double>();
    task.glitch_slews = json.at("glitch_slews").get<std::vector<double>>();
    bool held = task.launch == Launch::held_low || task.launch == Launch::held_high;
    if (!(task.clock_slew > 0.0) || !(task.launch_time > 0.0) || !(task.stop > task.launch_time))
        throw std::runtime_error("reference task has a clock slew, launch or stop time out of order");
    if (held && (task.glitch_slews.empty() || !(task.aggressor_time > 0.0)))
        throw std::runtime_error("a held reference task needs glitch slews and an aggressor time");
    if (!held && (!(task.slew > 0.0) || !(task.window_last > task.window_first) || task.count < 2 || task.steps < 0))
        throw std::runtime_error("a launch reference task needs a slew, a window and its counts");
    return task;
}

nlohmann::json result_json(const Result& result) {
    return {{"launch", launch_name(result.launch)},
            {"quiet_stage", result.quiet_stage},
            {"quiet_driver", result.quiet_driver},
            {"quiet_driver_time", result.quiet_driver_time},
            {"same", points_json({result.same})},
            {"opposite", points_json({result.opposite})},
            {"same_runs", points_json(result.same_runs)},
            {"opposite_runs", points_json(result.opposite_runs)},
            {"glitch_slews", result.glitch_slews},
            {"glitch_peaks", result.glitch_peaks},
            {"runs", result.runs},
            {"cache_hits", result.cache_hits},
            {"load_seconds", result.load_seconds}};
}

Result result_from_json(const nlohmann::json& json) {
    Result result;
    result.launch = launch_of(json.at("launch").get<std::string>());
    result.quiet_stage = json.at("quiet_stage").get<double>();
    result.quiet_driver = json.at("quiet_driver").get<double>();
    result.quiet_driver_time = json.at("quiet_driver_time").get<double>();
    auto same = points_from(json.at("same"));
    auto opposite = points_from(json.at("opposite"));
    if (same.size() != 1 || opposite.size() != 1) throw std::runtime_error("reference result without its worst points");
    result.same = same.front();
    result.opposite = opposite.front();
    result.same_runs = points_from(json.at("same_runs"));
    result.opposite_runs = points_from(json.at("opposite_runs"));
    result.glitch_slews = json.at("glitch_slews").get<std::vector<double>>();
    result.glitch_peaks = json.at("glitch_peaks").get<std::vector<double>>();
    if (result.glitch_slews.size() != result.glitch_peaks.size())
        throw std::runtime_error("reference result glitch slews and peaks do not pair up");
    result.runs = json.at("runs").get<int>();
    result.cache_hits = json.at("cache_hits").get<int>();
    result.load_seconds = json.at("load_seconds").get<double>();
    return result;
}

Result run_task(const Task& task) {
    const stack::LibertyHeader liberty = stack::read_liberty_header(task.liberty);
    const double vdd = liberty.voltage;
    const DriverCell& cell = driver_cell(task.cell);
    const bool held = task.launch == Launch::held_low || task.launch == Launch::held_high;
    const Edge victim = task.launch == Launch::rise || task.launch == Launch::held_low ? Edge::rise : Edge::fall;
    const crosstalk::Levels levels = crosstalk::liberty_levels(liberty, victim);
    // a clock gate's falling victim is launched by a falling clock
    const Edge clock_edge = cell.kind == DriverKind::clock_gate && task.launch == Launch::fall ? Edge::fall : Edge::rise;
    const crosstalk::Levels clock_levels = crosstalk::liberty_levels(liberty, clock_edge);
    const double start = task.launch_time - full_ramp(task.clock_slew, clock_edge, liberty);

    Result result;
    result.launch = task.launch;
    const std::vector<std::string> deck = read_lines(task.deck);
    const std::string digest = spice::deck_digest(deck, fs::path(task.deck).parent_path().string());
    const std::string version = spice::Session::version();
    spice::Session session;
    bool loaded = false;

    auto point = [&](const std::vector<std::string>& alters, const std::vector<std::string>& names,
                     const std::function<std::map<std::string, double>()>& measure) {
        std::string key = spice::run_key(digest, alters, version);
        spice::RunLookup lookup = spice::load_run(task.cache, key);
        bool complete = lookup.outcome == stack::CacheOutcome::hit;
        for (const auto& name : names) complete = complete && lookup.values.count(name) > 0;
        if (complete) {
            ++result.cache_hits;
            return lookup.values;
        }
        if (!loaded) {
            auto begun = std::chrono::steady_clock::now();
            session.load(deck);
            result.load_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - begun).count();
            loaded = true;
        }
        for (const auto& alter : alters) session.command(alter);
        session.run(task.stop);
        ++result.runs;
        std::map<std::string, double> values = measure();
        for (const auto& name : names)
            if (!values.count(name)) throw std::logic_error("reference point measured no " + name);
        session.destroy_plots();
        spice::store_run(task.cache, key, {true, "", values});
        return values;
    };
    auto launch_at = [&]() {
        return required(crosstalk::first_crossing(converted(session.vector(task.clock)), clock_levels.middle,
                                                  clock_edge, start),
                        "launch clock crossing");
    };

    if (held) {
        double rail = victim == Edge::rise ? 0.0 : vdd;
        Edge toward = victim;
        for (double slew : task.glitch_slews) {
            auto values = point({aggressor_alter({task.aggressor_time, slew, toward}, liberty)}, {"peak"}, [&]() {
                Waveform receiver = converted(session.vector(task.victim_receiver));
                return std::map<std::string, double>{{"peak", crosstalk::peak_excursion(receiver, rail, start)}};
            });
            result.glitch_slews.push_back(slew);
            result.glitch_peaks.push_back(values.at("peak"));
        }
        return result;
    }

    // quiet: the aggressor parked at its low rail past the stop time
    auto quiet = point({park_alter(Rail::low, task.stop)}, {"stage", "driver", "driver_time"}, [&]() {
        Waveform driver = converted(session.vector(task.victim_driver));
        Waveform receiver = converted(session.vector(task.victim_receiver));
        double launch = launch_at();
        double output_last = required(crosstalk::last_crossing(driver, levels.middle, victim, start), "driver crossing");
        return std::map<std::string, double>{
            {"stage", required(crosstalk::last_crossing(receiver, levels.middle, victim, start), "receiver crossing") -
                          launch},
            {"driver", output_last - launch},
            {"driver_time",
             required(crosstalk::first_crossing(driver, levels.middle, victim, start), "driver crossing")}};
    });
    result.quiet_stage = quiet.at("stage");
    result.quiet_driver = quiet.at("driver");
    result.quiet_driver_time = quiet.at("driver_time");

    // min takes the first crossing at both pins, max the last
    for (bool same : {true, false}) {
        Edge aggressor = same ? victim : (victim == Edge::rise ? Edge::fall : Edge::rise);
        auto run = [&](double alignment) {
            AggressorEdge edge{result.quiet_driver_time + alignment, task.slew, aggressor};
            auto values = point({aggressor_alter(edge, liberty)}, {"stage", "driver"}, [&]() {
                Waveform driver = converted(session.vector(task.victim_driver));
                Waveform receiver = converted(session.vector(task.victim_receiver));
                double launch = launch_at();
                auto arrival = same ? crosstalk::first_crossing(receiver, levels.middle, victim, start)
                                    : crosstalk::last_crossing(receiver, levels.middle, victim, start);
                auto output = same ? crosstalk::first_crossing(driver, levels.middle, victim, start)
                                   : crosstalk::last_crossing(driver, levels.middle, victim, start);
                return std::map<std::string, double>{{"stage", required(arrival, "receiver crossing") - launch},
                                                     {"driver", required(output, "driver crossing") - launch}};
            });
            return Point{alignment, values.at("stage"), values.at("driver")};
        };
        std::vector<Point>& runs = same ? result.same_runs : result.opposite_runs;
        Point worst = search_worst(task.window_first, task.window_last, task.count, task.steps, !same, run, &runs);
        (same ? result.same : result.opposite) = worst;
    }
    return result;
}

int run_worker(const std::string& task_path, const std::string& result_path) {
    std::ifstream input(task_path);
    if (!input) throw std::runtime_error(task_path + ": cannot open the reference task");
    Result result = run_task(task_from_json(nlohmann::json::parse(input)));
    std::string temporary = result_path + ".part";
    {
        std::ofstream output(temporary);
        output << result_json(result).dump(2) << "\n";
        if (!output) throw std::runtime_error(temporary + ": cannot write the reference result");
    }
    fs::rename(temporary, result_path);
    return 0;
}

}  // namespace xtalk::reference
