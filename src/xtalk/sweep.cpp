#include "xtalk/sweep.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "spice/run_cache.h"
#include "spice/session.h"
#include "stack/stack.h"

namespace xtalk::crosstalk {

namespace {

using Clock = std::chrono::steady_clock;

double seconds_since(Clock::time_point start) {
    return std::chrono::duration<double>(Clock::now() - start).count();
}

Edge measure_edge(spice::Edge edge) { return edge == spice::Edge::rise ? Edge::rise : Edge::fall; }

spice::Edge other(spice::Edge edge) { return edge == spice::Edge::rise ? spice::Edge::fall : spice::Edge::rise; }

std::vector<std::string> read_lines(const std::string& path) {
    std::ifstream input(path);
    if (!input) throw std::runtime_error(path + ": cannot open the deck");
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(input, line)) lines.push_back(line);
    if (lines.empty()) throw std::runtime_error(path + ": the deck is empty");
    return lines;
}

double peak_megabytes() {
    std::ifstream status("/proc/self/status");
    std::string line;
    while (std::getline(status, line))
        if (line.rfind("VmHWM:", 0) == 0) return std::stod(line.substr(6)) / 1024.0;
    return 0.0;
}

Waveform converted(const spice::Waveform& wave) { return {wave.time, wave.value}; }

// stop time of a "tran STEP STOP ..." command
double analysis_stop(const std::string& analysis) {
    std::istringstream words(analysis);
    std::string command;
    double step = 0.0, stop = 0.0;
    if (!(words >> command >> step >> stop) || command != "tran" || !(stop > 0.0))
        throw std::runtime_error("analysis '" + analysis + "' is not a tran command with a stop time");
    return stop;
}

double required(const std::optional<double>& value, const std::string& what) {
    if (!value) throw std::runtime_error("no " + what + " in the run");
    return *value;
}

}  // namespace

namespace {

nlohmann::json probes_json(const std::vector<Probe>& probes) {
    nlohmann::json list = nlohmann::json::array();
    for (const auto& probe : probes) list.push_back({probe.slew, probe.alignment});
    return list;
}

}  // namespace

nlohmann::json task_json(const WorkerTask& task) {
    return {{"deck", task.deck},
            {"liberty", task.liberty},
            {"cache", task.cache},
            {"driver", task.driver},
            {"edge", spice::edge_name(task.edge)},
            {"direction", direction_name(task.direction)},
            {"glitch", task.glitch},
            {"clock_slew", task.clock_slew},
            {"tail", task.tail},
            {"slews", task.settings.slews},
            {"glitch_slews", task.settings.glitch_slews},
            {"alignments", task.settings.alignments},
            {"bisection_steps", task.settings.bisection_steps},
            {"worst_steps", task.settings.worst_steps},
            {"curve_passes", task.settings.curve_passes},
            {"curve_share", task.settings.curve_share},
            {"curve_floor", task.settings.curve_floor},
            {"steep_passes", task.settings.steep_passes},
            {"steep_share", task.settings.steep_share},
            {"steep_floor", task.settings.steep_floor},
            {"max_step", task.settings.max_step},
            {"glitch_settle", task.settings.glitch_settle},
            {"jump", task.settings.jump},
            {"victim_driver", task.victim_driver},
            {"victim_receiver", task.victim_receiver},
            {"aggressor_near", task.aggressor_near},
            {"probes", probes_json(task.probes)}};
}

WorkerTask task_from_json(const nlohmann::json& json) {
    WorkerTask task;
    task.deck = json.at("deck").get<std::string>();
    task.liberty = json.at("liberty").get<std::string>();
    task.cache = json.at("cache").get<std::string>();
    task.driver = json.at("driver").get<std::string>();
    spice::driver_cell(task.driver);
    std::string edge = json.at("edge").get<std::string>();
    if (edge != "rise" && edge != "fall") throw std::runtime_error("task edge " + edge + " is neither rise nor fall");
    task.edge = edge == "rise" ? spice::Edge::rise : spice::Edge::fall;
    std::string direction = json.at("direction").get<std::string>();
    if (direction != "same" && direction != "opposite")
        throw std::runtime_error("task direction " + direction + " is neither same nor opposite");
    task.direction = direction == "same" ? Direction::same : Direction::opposite;
    task.glitch = json.at("glitch").get<bool>();
    task.clock_slew = json.at("clock_slew").get<double>();
    task.tail = json.at("tail").get<double>();
    task.settings.slews = json.at("slews").get<std::vector<double>>();
    task.settings.glitch_slews = json.at("glitch_slews").get<std::vector<double>>();
    task.settings.alignments = json.at("alignments").get<int>();
    task.settings.bisection_steps = json.at("bisection_steps").get<int>();
    task.settings.worst_steps = json.at("worst_steps").get<int>();
    task.settings.curve_passes = json.at("curve_passes").get<int>();
    task.settings.curve_share = json.at("curve_share").get<double>();
    task.settings.curve_floor = json.at("curve_floor").get<double>();
    task.settings.steep_passes = json.at("steep_passes").get<int>();
    task.settings.steep_share = json.at("steep_share").get<double>();
    task.settings.steep_floor = json.at("steep_floor").get<double>();
    task.settings.max_step = json.at("max_step").get<double>();
    task.settings.glitch_settle = json.at("glitch_settle").get<double>();
    task.settings.jump = json.at("jump").get<double>();
    task.victim_driver = json.at("victim_driver").get<std::string>();
    task.victim_receiver = json.at("victim_receiver").get<std::string>();
    task.aggressor_near = json.at("aggressor_near").get<std::string>();
    for (const auto& probe : json.at("probes")) {
        if (!probe.is_array() || probe.size() != 2) throw std::runtime_error("task probe is not [slew, alignment]");
        task.probes.push_back({probe.at(0).get<double>(), probe.at(1).get<double>()});
        if (!(task.probes.back().slew > 0.0) || !std::isfinite(task.probes.back().alignment))
            throw std::runtime_error("task probe has a slew that is not positive or an alignment that is not finite");
    }
    if (task.settings.slews.empty() || task.settings.alignments < 2 || task.settings.bisection_steps < 0 ||
        task.settings.worst_steps < 0 || task.settings.curve_passes < 0 || !(task.settings.curve_share > 0.0) ||
        !(task.settings.curve_floor > 0.0) || task.settings.steep_passes < 0 || !(task.settings.steep_share > 0.0) ||
        !(task.settings.steep_floor > 0.0) || !(task.settings.max_step > 0.0) || !(task.settings.glitch_settle > 0.0) ||
        !(task.settings.jump > 0.0) || !(task.clock_slew > 0.0) || !(task.tail > 0.0))
        throw std::runtime_error("task has no slew, fewer than two alignments, or a count or time that is not positive");
    return task;
}

nlohmann::json result_json(const WorkerResult& result) {
    nlohmann::json series = nlohmann::json::array();
    for (const auto& entry : result.series) {
        nlohmann::json samples = nlohmann::json::array();
        for (const auto& sample : entry.samples) samples.push_back({sample.alignment, sample.delay, sample.driver});
        series.push_back({{"slew", entry.slew}, {"samples", samples}, {"breaks", entry.breaks}, {"grid", entry.grid}});
    }
    nlohmann::json glitches = nlohmann::json::array();
    for (const auto& glitch : result.glitches) glitches.push_back({{"slew", glitch.slew}, {"peak", glitch.peak}});
    nlohmann::json probes = nlohmann::json::array();
    for (const auto& probe : result.probes)
        probes.push_back({probe.probe.slew, probe.probe.alignment, probe.sample.delay, probe.sample.driver});
    const Quiet& quiet = result.quiet;
    return {{"edge", spice::edge_name(result.edge)},
            {"direction", direction_name(result.direction)},
            {"quiet",
             {{"clock", quiet.clock},
              {"driver_low", quiet.driver_low},
              {"driver_middle", quiet.driver_middle},
              {"driver_high", quiet.driver_high},
              {"driver_last", quiet.driver_last},
              {"receiver_first", quiet.receiver_first},
              {"receiver_last", quiet.receiver_last}}},
            {"series", series},
            {"glitches", glitches},
            {"probes", probes},
            {"runs", result.runs},
            {"cache_hits", result.cache_hits},
            {"load_seconds", result.load_seconds},
            {"run_seconds", result.run_seconds},
            {"peak_megabytes", result.peak_megabytes}};
}

WorkerResult result_from_json(const nlohmann::json& json) {
    WorkerResult result;
    result.edge = json.at("edge").get<std::string>() == "rise" ? spice::Edge::rise : spice::Edge::fall;
    result.direction = json.at("direction").get<std::string>() == "same" ? Direction::same : Direction::opposite;
    const auto& quiet = json.at("quiet");
    result.quiet.clock = quiet.at("clock").get<double>();
    result.quiet.driver_low = quiet.at("driver_low").get<double>();
    result.quiet.driver_middle = quiet.at("driver_middle").get<double>();
    result.quiet.driver_high = quiet.at("driver_high").get<double>();
    result.quiet.driver_last = quiet.at("driver_last").get<double>();
    result.quiet.receiver_first = quiet.at("receiver_first").get<double>();
    result.quiet.receiver_last = quiet.at("receiver_last").get<double>();
    for (const auto& entry : json.at("series")) {
        Series series;
        series.slew = entry.at("slew").get<double>();
        for (const auto& sample : entry.at("samples")) {
            if (!sample.is_array() || sample.size() != 3)
                throw std::runtime_error("result sample is not [alignment, delay, driver delay]");
            series.samples.push_back({sample.at(0).get<double>(), sample.at(1).get<double>(), sample.at(2).get<double>()});
        }
        series.breaks = entry.at("breaks").get<std::vector<double>>();
        series.grid = entry.at("grid").get<std::vector<double>>();
        result.series.push_back(series);
    }
    for (const auto& entry : json.at("glitches"))
        result.glitches.push_back({entry.at("slew").get<double>(), entry.at("peak").get<double>()});
    for (const auto& entry : json.at("probes")) {
        if (!entry.is_array() || entry.size() != 4)
            throw std::runtime_error("result probe is not [slew, alignment, delay, driver delay]");
        double alignment = entry.at(1).get<double>();
        result.probes.push_back({{entry.at(0).get<double>(), alignment},
                                 {alignment, entry.at(2).get<double>(), entry.at(3).get<double>()}});
    }
    result.runs = json.at("runs").get<int>();
    result.cache_hits = json.at("cache_hits").get<int>();
    result.load_seconds = json.at("load_seconds").get<double>();
    result.run_seconds = json.at("run_seconds").get<double>();
    result.peak_megabytes = json.at("peak_megabytes").get<double>();
    return result;
}

std::vector<double> alignment_grid(const Quiet& quiet, double slew, int count) {
    if (count < 2) throw std::invalid_argument("an alignment grid needs at least two points");
    Window window = alignment_window(quiet.driver_low - quiet.driver_middle, quiet.driver_high - quiet.driver_middle, slew);
    std::vector<double> grid;
    for (int k = 0; k < count; ++k) grid.push_back(window.first + (window.last - window.first) * k / (count - 1));
    return grid;
}

WorkerResult run_worker_task(const WorkerTask& task) {
    const stack::LibertyHeader liberty = stack::read_liberty_header(task.liberty);
    const double vdd = liberty.voltage;
    const Edge victim = measure_edge(task.edge);
    const Levels levels = liberty_levels(liberty, victim);
    const spice::Schedule schedule = spice::driver_schedule(task.driver, task.edge, task.clock_slew, liberty);
    const Edge clock_edge = measure_edge(schedule.launch_edge);
    const Levels clock_levels = liberty_levels(liberty, clock_edge);
    const double start = schedule.launch() - schedule.clock_ramp;
    const double stop = schedule.launch() + task.tail;

    WorkerResult result;
    result.edge = task.edge;
    result.direction = task.direction;

    const std::vector<std::string> deck = read_lines(task.deck);
    const std::string digest = spice::deck_digest(deck);
    const std::string version = spice::Session::version();
    spice::Session session;
    bool loaded = false;

    std::string clock_name = "v(clock)";
    std::string driver_name = "v(" + task.victim_driver + ")";
    std::string receiver_name = "v(" + task.victim_receiver + ")";
    std::string aggressor_name = "v(" + task.aggressor_near + ")";

    // Every point sets both sources, so its alters alone fix the circuit it
    // runs. A cached point that lacks a value now measured is run again.
    auto point = [&](const std::vector<std::string>& alters, const std::vector<std::string>& names,
                     const std::function<std::map<std::string, double>()>& measure, const std::string& analysis = "run") {
        std::vector<std::string> commands = alters;
        if (analysis != "run") commands.push_back(analysis);
        std::string key = spice::run_key(digest, commands, version);
        spice::RunLookup lookup = spice::load_run(task.cache, key);
        bool complete = lookup.outcome == stack::CacheOutcome::hit;
        for (const auto& name : names) complete = complete && lookup.values.count(name) > 0;
        if (complete) {
            ++result.cache_hits;
            return lookup.values;
        }
        if (!loaded) {
            auto started = Clock::now();
            session.load(deck);
            result.load_seconds = seconds_since(started);
            loaded = true;
        }
        for (const auto& alter : alters) session.command(alter);
        auto ran = Clock::now();
        session.run(analysis == "run" ? stop : analysis_stop(analysis), analysis);
        result.run_seconds += seconds_since(ran);
        ++result.runs;
        std::map<std::string, double> values = measure();
        for (const auto& name : names)
            if (!values.count(name)) throw std::logic_error("point measured no " + name);
        session.destroy_plots();
        spice::store_run(task.cache, key, {true, "", values});
        return values;
    };

    auto launch_time = [&]() {
        return required(first_crossing(converted(session.vector(clock_name)), clock_levels.middle, clock_edge, start),
                        "launch clock crossing");
    };

    // quiet victim, the aggressor parked past the stop time at its low rail
    spice::AggressorEdge parked{stop + 1e-9, 0.1e-9, spice::Edge::rise};
    std::vector<std::string> quiet_alters = spice::stimulus_alters(schedule, task.edge, false, vdd);
    quiet_alters.push_back(spice::aggressor_alter(parked, liberty));
    auto quiet = point(quiet_alters,
                       {"clock", "driver_low", "driver_middle", "driver_high", "driver_last", "receiver_first",
                        "receiver_last"},
                       [&]() {
        Waveform driver = converted(session.vector(driver_name));
        Waveform receiver = converted(session.vector(receiver_name));
        double first_level = victim == Edge::rise ? levels.low : levels.high;
        double second_level = victim == Edge::rise ? levels.high : levels.low;
        return std::map<std::string, double>{
            {"clock", launch_time()},
            {"driver_low", required(first_crossing(driver, first_level, victim, start), "driver first threshold")},
            {"driver_middle", required(first_crossing(driver, levels.middle, victim, start), "driver middle")},
            {"driver_high", required(first_crossing(driver, second_level, victim, start), "driver second threshold")},
            {"driver_last", required(last_crossing(driver, levels.middle, victim, start), "driver middle")},
            {"receiver_first", required(first_crossing(receiver, levels.middle, victim, start), "receiver crossing")},
            {"receiver_last", required(last_crossing(receiver, levels.middle, victim, start), "receiver crossing")}};
    });
    result.quiet = {quiet.at("clock"),       quiet.at("driver_low"),     quiet.at("driver_middle"),
                    quiet.at("driver_high"), quiet.at("driver_last"),    quiet.at("receiver_first"),
                    quiet.at("receiver_last")};

    // delay against alignment; min takes the first crossing at both pins, max the last
    spice::Edge aggressor_edge = task.direction == Direction::same ? task.edge : other(task.edge);
    auto measure_at = [&](double slew, double alignment) {
        spice::AggressorEdge edge{result.quiet.driver_middle + alignment, slew, aggressor_edge};
        std::vector<std::string> alters = spice::stimulus_alters(schedule, task.edge, false, vdd);
        alters.push_back(spice::aggressor_alter(edge, liberty));
        auto values = point(alters, {"delay", "driver"}, [&]() {
            Waveform driver = converted(session.vector(driver_name));
            Waveform receiver = converted(session.vector(receiver_name));
            bool first = task.direction == Direction::same;
            auto arrival = first ? first_crossing(receiver, levels.middle, victim, start)
                                 : last_crossing(receiver, levels.middle, victim, start);
            auto output = first ? first_crossing(driver, levels.middle, victim, start)
                                : last_crossing(driver, levels.middle, victim, start);
            double launch = launch_time();
            return std::map<std::string, double>{{"delay", required(arrival, "receiver crossing") - launch},
                                                 {"driver", required(output, "driver crossing") - launch}};
        });
        return Sample{alignment, values.at("delay"), values.at("driver")};
    };

    if (!task.probes.empty()) {
        for (const auto& probe : task.probes) result.probes.push_back({probe, measure_at(probe.slew, probe.alignment)});
        result.peak_megabytes = peak_megabytes();
        return result;
    }

    for (double slew : task.settings.slews) {
        Series series;
        series.slew = slew;
        // the searches see the stage delay, and each sample takes its driver delay from the same run
        std::map<double, double> drivers;
        auto delay_at = [&](double alignment) {
            Sample sample = measure_at(slew, alignment);
            drivers[alignment] = sample.driver;
            return sample.delay;
        };
        // one grid for every slew, wide enough for the slowest, so the table shares its alignments
        double widest = *std::max_element(task.settings.slews.begin(), task.settings.slews.end());
        series.grid = alignment_grid(result.quiet, widest, task.settings.alignments);
        for (double alignment : series.grid) series.samples.push_back({alignment, delay_at(alignment)});
        series.breaks = find_breaks(series.samples, task.settings.jump, task.settings.bisection_steps, delay_at);
        auto tolerance = [&](double delay) {
            return std::max(task.settings.curve_share * std::abs(delay), task.settings.curve_floor);
        };
        refine_curve(series.samples, series.breaks, task.settings.curve_passes, tolerance, delay_at);
        // the SDF is written at the fastest slew, so only its worst point is refined
        if (slew == *std::min_element(task.settings.slews.begin(), task.settings.slews.end()))
            refine_worst(series.samples, series.breaks, task.direction == Direction::opposite,
                         task.settings.worst_steps, delay_at);
        auto steep = [&](double delay) {
            return std::max(task.settings.steep_share * std::abs(delay), task.settings.steep_floor);
        };
        refine_steep(series.samples, series.breaks, task.settings.steep_passes, steep, delay_at);
        for (auto& sample : series.samples) sample.driver = drivers.at(sample.alignment);
        result.series.push_back(series);
    }

    // Held victim: the launch edge leaves it at its rail, and the aggressor
    // swings towards the other. A slow ramp centred on the quiet edge would
    // begin while a clock gate's victim still follows the clock edge before
    // the launch, so no ramp begins before the launch clock edge does, and a
    // run that ends too soon for the ramp is made longer by its own analysis.
    if (task.glitch) {
        double rail = task.edge == spice::Edge::rise ? 0.0 : vdd;
        spice::Edge toward = task.edge == spice::Edge::rise ? spice::Edge::rise : spice::Edge::fall;
        double share = toward == spice::Edge::rise ? liberty.slew_upper_rise - liberty.slew_lower_rise
                                                   : liberty.slew_upper_fall - liberty.slew_lower_fall;
        for (double slew : task.settings.glitch_slews) {
            double ramp = slew * 100.0 / share;
            double middle = std::max(result.quiet.driver_middle, start + 0.5 * ramp);
            double end = middle + 0.5 * ramp + task.settings.glitch_settle;
            std::string analysis = "run";
            if (end > stop) {
                char text[160];
                std::snprintf(text, sizeof text, "tran %.6g %.6g 0 %.6g", task.settings.max_step, end,
                              task.settings.max_step);
                analysis = text;
            }
            spice::AggressorEdge edge{middle, slew, toward};
            std::vector<std::string> alters = spice::stimulus_alters(schedule, task.edge, true, vdd);
            alters.push_back(spice::aggressor_alter(edge, liberty));
            auto values = point(
                alters, {"peak"},
                [&]() {
                    Waveform receiver = converted(session.vector(receiver_name));
                    return std::map<std::string, double>{{"peak", peak_excursion(receiver, rail, start)}};
                },
                analysis);
            result.glitches.push_back({slew, values.at("peak")});
        }
    }
    result.peak_megabytes = peak_megabytes();
    return result;
}

WindowPlace window_place(const std::vector<double>& grid, double alignment) {
    if (grid.size() < 2) throw std::invalid_argument("an alignment grid needs at least two points");
    for (std::size_t k = 0; k < grid.size(); ++k)
        if (!std::isfinite(grid[k]) || (k > 0 && !(grid[k] > grid[k - 1])))
            throw std::invalid_argument("alignment grid does not increase strictly at point " + std::to_string(k));
    if (!std::isfinite(alignment) || alignment < grid.front() || alignment > grid.back())
        throw std::invalid_argument("alignment " + std::to_string(1e12 * alignment) + " ps lies outside its grid");
    if (alignment == grid.front()) return WindowPlace::first;
    if (alignment == grid.back()) return WindowPlace::last;
    return WindowPlace::inside;
}

std::string window_place_name(WindowPlace place) {
    if (place == WindowPlace::first) return "edge, first alignment";
    if (place == WindowPlace::last) return "edge, last alignment";
    return "inside";
}

bool noise_failure(const std::vector<WorkerResult>& results, double vdd, double* worst) {
    double largest = 0.0;
    bool any = false;
    for (const auto& result : results)
        for (const auto& glitch : result.glitches) {
            largest = std::max(largest, glitch.peak);
            any = true;
        }
    if (!any) throw std::runtime_error("no held-victim glitch was measured, so noise cannot be judged");
    if (worst) *worst = largest;
    return largest >= 0.5 * vdd;
}

DelayTable table_of(const WorkerResult& result) {
    DelayTable table;
    if (result.series.empty()) throw std::runtime_error("a worker result holds no series");
    table.alignments = result.series.front().grid;
    for (const auto& series : result.series) {
        if (series.grid != table.alignments)
            throw std::runtime_error("the slews of one edge and direction were swept on different grids");
        table.slews.push_back(series.slew);
        std::vector<double> row, drivers;
        std::vector<Sample> refined;
        for (const auto& sample : series.samples) {
            bool on_grid = std::find(series.grid.begin(), series.grid.end(), sample.alignment) != series.grid.end();
            if (on_grid) {
                row.push_back(sample.delay);
                drivers.push_back(sample.driver);
            } else {
                refined.push_back(sample);
            }
        }
        table.delay.push_back(row);
        table.driver.push_back(drivers);
        table.breaks.push_back(series.breaks);
        table.refined.push_back(refined);
    }
    check_table(table);
    return table;
}

GlitchTable glitch_table_of(const WorkerResult& result) {
    GlitchTable table;
    for (const auto& glitch : result.glitches) {
        table.slews.push_back(glitch.slew);
        table.peaks.push_back(glitch.peak);
    }
    check_glitch_table(table);
    return table;
}

std::string tables_csv(const std::vector<WorkerResult>& results) {
    std::ostringstream text;
    text << "edge,direction,kind,slew_ps,alignment_ps,value\n";
    char line[200];
    for (const auto& result : results) {
        std::string head = spice::edge_name(result.edge) + "," + direction_name(result.direction);
        std::snprintf(line, sizeof line, "%s,quiet_stage_ps,,,%.4f\n", head.c_str(), 1e12 * result.quiet.stage());
        text << line;
        std::snprintf(line, sizeof line, "%s,quiet_driver_ps,,,%.4f\n", head.c_str(), 1e12 * result.quiet.driver());
        text << line;
        for (const auto& series : result.series) {
            for (const auto& sample : series.samples) {
                bool on_grid = std::find(series.grid.begin(), series.grid.end(), sample.alignment) != series.grid.end();
                std::snprintf(line, sizeof line, "%s,%s,%.3f,%.4f,%.4f\n", head.c_str(), on_grid ? "delay_ps" : "refined_ps",
                              1e12 * series.slew, 1e12 * sample.alignment, 1e12 * sample.delay);
                text << line;
                std::snprintf(line, sizeof line, "%s,driver_ps,%.3f,%.4f,%.4f\n", head.c_str(), 1e12 * series.slew,
                              1e12 * sample.alignment, 1e12 * sample.driver);
                text << line;
            }
            for (double position : series.breaks) {
                std::snprintf(line, sizeof line, "%s,break,%.3f,%.4f,\n", head.c_str(), 1e12 * series.slew,
                              1e12 * position);
                text << line;
            }
        }
        for (const auto& glitch : result.glitches) {
            std::snprintf(line, sizeof line, "%s,glitch_mv,%.3f,,%.4f\n", head.c_str(), 1e12 * glitch.slew,
                          1e3 * glitch.peak);
            text << line;
        }
    }
    return text.str();
}

}  // namespace xtalk::crosstalk
