#include "bench/kit_tables.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>

#include "spice/run_cache.h"
#include "spice/session.h"
#include "stack/calibration_cache.h"
#include "xtalk/measure.h"
#include "xtalk/sweep_command.h"
#include "xtalk/workers.h"

namespace xtalk::bench {

namespace {

namespace fs = std::filesystem;

constexpr double kNanosecond = 1e-9;
constexpr double kPicofarad = 1e-12;
// from the launch to the stop, for the slowest output edge at the largest load
constexpr double kTail = 2.5e-9;
// Clock high and low phases six times the crosstalk decks' 0.5 ns, because
// a clock gate's output follows its clock and must settle at 60 fF before
// the launch.
constexpr double kSettle = 3e-9;
// the output's distance from its rail at the start of the launch edge
constexpr double kSettledShare = 0.02;
// the row's limit, quoted in the report only
constexpr double kLimitPct = 10.0;

std::string number(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.15g", value);
    return text;
}

std::string fixed(const char* pattern, double value) {
    char text[40];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

crosstalk::Edge measured_edge(spice::Edge edge) {
    return edge == spice::Edge::rise ? crosstalk::Edge::rise : crosstalk::Edge::fall;
}

spice::Edge edge_of(const std::string& name) {
    if (name == "rise") return spice::Edge::rise;
    if (name == "fall") return spice::Edge::fall;
    throw std::runtime_error("kit-tables edge '" + name + "' is neither rise nor fall");
}

double derate(const stack::LibertyHeader& liberty) {
    if (!(liberty.slew_derate > 0.0 && liberty.slew_derate <= 1.0))
        throw std::runtime_error("Liberty slew_derate_from_library " + number(liberty.slew_derate) +
                                 " lies outside (0, 1]");
    return liberty.slew_derate;
}

std::string point_name(const TablePoint& point) {
    return point.cell + " " + spice::edge_name(point.edge) + " at " + fixed("%.1f", point.transition * 1e3) + " ps and " +
           fixed("%.2f", point.load * 1e3) + " fF";
}

std::vector<std::string> read_lines(const std::string& path) {
    std::ifstream input(path);
    if (!input) throw std::runtime_error(path + ": cannot open the kit-tables deck");
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(input, line)) lines.push_back(line);
    if (lines.empty()) throw std::runtime_error(path + ": the kit-tables deck is empty");
    return lines;
}

crosstalk::Waveform converted(const spice::Waveform& wave) { return {wave.time, wave.value}; }

double value_at(const crosstalk::Waveform& wave, double time) {
    crosstalk::check_waveform(wave);
    if (!(time >= wave.time.front() && time <= wave.time.back()))
        throw std::runtime_error("no waveform at " + number(time) + " s");
    std::size_t k = static_cast<std::size_t>(std::upper_bound(wave.time.begin(), wave.time.end(), time) - wave.time.begin());
    k = std::min(k, wave.time.size() - 1);
    const double fraction = (time - wave.time[k - 1]) / (wave.time[k] - wave.time[k - 1]);
    return wave.value[k - 1] + fraction * (wave.value[k] - wave.value[k - 1]);
}

double median(std::vector<double> values) {
    if (values.empty()) throw std::runtime_error("no error to take the median of");
    std::sort(values.begin(), values.end());
    const std::size_t middle = values.size() / 2;
    return values.size() % 2 ? values[middle] : (values[middle - 1] + values[middle]) / 2;
}

std::vector<double> absolute_errors(const std::vector<Comparison>& comparisons) {
    std::vector<double> errors;
    for (const auto& comparison : comparisons) errors.push_back(std::abs(comparison.error_pct()));
    return errors;
}

template <typename Keep>
std::vector<Comparison> only(const std::vector<Comparison>& comparisons, Keep keep) {
    std::vector<Comparison> kept;
    for (const auto& comparison : comparisons)
        if (keep(comparison)) kept.push_back(comparison);
    return kept;
}

}  // namespace

stack::ArcRequest launch_arc(const std::string& cell) {
    const spice::DriverCell& driver = spice::driver_cell(cell);
    return {spice::kit_cell_name(cell), driver.output, driver.arc.related_pin, driver.arc.type};
}

std::vector<TablePoint> table_points(const std::string& cell, spice::Edge edge, const stack::LibertyTable& delay) {
    const auto where = [&] { return delay.path + ":" + std::to_string(delay.line) + ": " + delay.name + " of " + cell; };
    const std::vector<double>& transitions = delay.transitions;
    const std::vector<double>& loads = delay.loads;

    auto above = std::upper_bound(transitions.begin(), transitions.end(), kClockSlew);
    if (above == transitions.begin() || above == transitions.end())
        throw std::runtime_error(where() + ": index_1 does not bracket the clock slew of " +
                                 fixed("%.3f", kClockSlew) + " ns");
    const double slow = *above;
    const double fast = *(above - 1);

    std::size_t nearest = 0;
    for (std::size_t k = 1; k < loads.size(); ++k)
        if (std::abs(loads[k] - kBetweenLoads.front()) < std::abs(loads[nearest] - kBetweenLoads.front())) nearest = k;
    if (nearest == 0 || nearest + 1 >= loads.size())
        throw std::runtime_error(where() + ": the index load nearest " + fixed("%.3f", kBetweenLoads.front()) +
                                 " pF has no neighbour on both sides");

    std::vector<TablePoint> points;
    for (double transition : {fast, slow})
        for (std::size_t k = nearest - 1; k <= nearest + 1; ++k) points.push_back({cell, edge, transition, loads[k], true});

    const double middle = std::sqrt(fast * slow);
    for (double load : kBetweenLoads) {
        if (!(load > loads.front() && load < loads.back()) ||
            std::find(loads.begin(), loads.end(), load) != loads.end())
            throw std::runtime_error(where() + ": the load " + fixed("%.3f", load) +
                                     " pF does not lie between two index points");
        points.push_back({cell, edge, middle, load, false});
    }
    return points;
}

TablePoint library_point(const std::vector<TablePoint>& points) {
    for (const auto& point : points)
        if (!point.on_index && point.load == kBetweenLoads.front()) return point;
    throw std::runtime_error("no point between index points at " + fixed("%.3f", kBetweenLoads.front()) + " pF");
}

spice::Schedule point_schedule(const TablePoint& point, const stack::LibertyHeader& liberty) {
    if (!(point.transition > 0.0) || !(point.load > 0.0))
        throw std::runtime_error(point.cell + ": a kit-tables point needs a positive transition and load");
    const double slew = point.transition * kNanosecond * derate(liberty);
    return spice::driver_schedule(point.cell, point.edge, slew, liberty, kSettle);
}

std::vector<std::string> point_alters(const TablePoint& point, const stack::LibertyHeader& liberty) {
    const spice::Schedule schedule = point_schedule(point, liberty);
    return {spice::data_alter(schedule, point.edge, false, liberty.voltage),
            "alter @vclock[pwl] = [ " + spice::clock_points(schedule, false, liberty.voltage) + " ]",
            "alter @cload[capacitance] = " + number(point.load * kPicofarad)};
}

std::string model_library(const stack::KitPaths& kit, const std::string& name) {
    const fs::path combined = spice::model_library(kit);
    const fs::path models = combined.parent_path().parent_path() / name / "sky130.lib.spice";
    if (!fs::is_regular_file(models)) throw std::runtime_error(models.string() + ": no such model library");
    return models.string();
}

CellDeck cell_deck(const spice::KitCell& cell, const std::string& models, const stack::LibertyHeader& liberty,
                   const std::vector<TablePoint>& points, double max_step) {
    if (points.empty()) throw std::runtime_error(cell.name + ": a kit-tables deck needs a point");
    const spice::DriverCell& driver = spice::driver_cell(cell.cell);
    for (const auto& point : points)
        if (point.cell != cell.cell)
            throw std::runtime_error("a point of " + point.cell + " in the kit-tables deck of " + cell.cell);
    if (!(max_step > 0.0)) throw std::runtime_error("kit-tables maximum step " + number(max_step) + " s is not positive");
    if (models.find_first_of(" \t") != std::string::npos)
        throw std::runtime_error(models + ": a model path with a space cannot be loaded");

    CellDeck deck;
    for (const auto& point : points) deck.stop = std::max(deck.stop, point_schedule(point, liberty).launch() + kTail);
    const double vdd = liberty.voltage;
    const spice::Schedule first = point_schedule(points.front(), liberty);
    const bool gate = driver.kind == spice::DriverKind::clock_gate;
    const std::string data = gate ? "gate" : "data";

    // every port of the cell
    std::string instance = "xdriver";
    for (const auto& port : cell.ports) {
        std::string node;
        if (port == driver.launch_pin) node = "clock";
        else if (port == driver.data_pin) node = data;
        else if (port == driver.reset_pin) node = "reset_b";
        else if (port == driver.output) node = "out";
        else if (driver.ties.count(port)) node = driver.ties.at(port) ? "vpwr" : "0";
        else if (std::find(driver.unused.begin(), driver.unused.end(), port) != driver.unused.end()) node = "o_" + port;
        else if (port == "VGND" || port == "VNB") node = "0";
        else if (port == "VPWR" || port == "VPB") node = "vpwr";
        else throw std::runtime_error("port " + port + " of " + cell.name + " has no node in the kit-tables deck");
        instance += " " + node;
    }
    instance += " " + cell.name;

    std::vector<std::string>& lines = deck.lines;
    lines.push_back("xtalk kit table deck " + cell.name + ", lumped load");
    lines.push_back("");
    lines.push_back("* kit models and corner");
    lines.push_back(".lib " + models + " tt");
    lines.push_back(".temp " + number(liberty.temperature));
    lines.push_back(".options seed=1");
    lines.push_back("");
    lines.push_back("* kit cell");
    lines.insert(lines.end(), cell.lines.begin(), cell.lines.end());
    lines.push_back("");
    lines.push_back("* supply");
    lines.push_back("vvpwr vpwr 0 " + number(vdd));
    lines.push_back("");
    lines.push_back("* driver, launched as in the crosstalk decks");
    // reset released at 0.125 ns, as driver_deck releases it
    if (!driver.reset_pin.empty())
        lines.push_back("vreset reset_b 0 pwl(0 0 1e-10 0 1.5e-10 " + number(vdd) + ")");
    lines.push_back("v" + data + " " + data + " 0 pwl(" + spice::data_points(first, points.front().edge, false, vdd) + ")");
    lines.push_back("vclock clock 0 pwl(" + spice::clock_points(first, false, vdd) + ")");
    lines.push_back(instance);
    lines.push_back("cload out 0 " + number(points.front().load * kPicofarad));
    lines.push_back("");
    lines.push_back(".save v(clock) v(out)");
    lines.push_back(".tran " + number(max_step) + " " + number(deck.stop) + " 0 " + number(max_step));
    lines.push_back(".end");
    return deck;
}

double Comparison::error_pct() const {
    if (!(table > 0.0)) throw std::runtime_error(point_name(point) + ": the table's " + figure + " is not positive");
    return 100.0 * (run - table) / table;
}

const Comparison& worst_comparison(const std::vector<Comparison>& comparisons) {
    if (comparisons.empty()) throw std::runtime_error("no compared figure to pick the worst of");
    const Comparison* worst = &comparisons.front();
    for (const auto& comparison : comparisons)
        if (std::abs(comparison.error_pct()) > std::abs(worst->error_pct())) worst = &comparison;
    return *worst;
}

double median_error_pct(const std::vector<Comparison>& comparisons) { return median(absolute_errors(comparisons)); }

nlohmann::json task_json(const WorkerTask& task) {
    nlohmann::json points = nlohmann::json::array();
    for (const auto& point : task.points)
        points.push_back({{"cell", point.cell},
                          {"edge", spice::edge_name(point.edge)},
                          {"transition", point.transition},
                          {"load", point.load},
                          {"on_index", point.on_index}});
    return {{"deck", task.deck},     {"liberty", task.liberty}, {"cache", task.cache},
            {"library", task.library}, {"stop", task.stop},     {"points", points}};
}

WorkerTask task_from_json(const nlohmann::json& json) {
    WorkerTask task;
    task.deck = json.at("deck").get<std::string>();
    task.liberty = json.at("liberty").get<std::string>();
    task.cache = json.at("cache").get<std::string>();
    task.library = json.at("library").get<std::string>();
    task.stop = json.at("stop").get<double>();
    for (const auto& entry : json.at("points"))
        task.points.push_back({entry.at("cell").get<std::string>(), edge_of(entry.at("edge").get<std::string>()),
                               entry.at("transition").get<double>(), entry.at("load").get<double>(),
                               entry.at("on_index").get<bool>()});
    if (task.points.empty() || !(task.stop > 0.0))
        throw std::runtime_error("a kit-tables task needs points and a stop time");
    return task;
}

nlohmann::json result_json(const WorkerResult& result) {
    nlohmann::json points = nlohmann::json::array();
    for (const auto& point : result.points) points.push_back({point.delay, point.slew});
    return {{"points", points},
            {"runs", result.runs},
            {"cache_hits", result.cache_hits},
            {"load_seconds", result.load_seconds}};
}

WorkerResult result_from_json(const nlohmann::json& json) {
    WorkerResult result;
    for (const auto& entry : json.at("points")) {
        if (!entry.is_array() || entry.size() != 2)
            throw std::runtime_error("kit-tables result point is not [delay, slew]");
        result.points.push_back({entry.at(0).get<double>(), entry.at(1).get<double>()});
    }
    result.runs = json.at("runs").get<int>();
    result.cache_hits = json.at("cache_hits").get<int>();
    result.load_seconds = json.at("load_seconds").get<double>();
    return result;
}

WorkerResult run_task(const WorkerTask& task) {
    const stack::LibertyHeader liberty = stack::read_liberty_header(task.liberty);
    const std::vector<std::string> deck = read_lines(task.deck);
    const std::string digest = spice::deck_digest(deck, fs::path(task.deck).parent_path().string());
    const std::string version = spice::Session::version();
    spice::Session session;
    bool loaded = false;

    WorkerResult result;
    for (const auto& point : task.points) {
        const std::vector<std::string> alters = point_alters(point, liberty);
        const std::string key = spice::run_key(digest, alters, version);
        spice::RunLookup lookup = spice::load_run(task.cache, key);
        if (lookup.outcome == stack::CacheOutcome::hit && lookup.values.count("delay") && lookup.values.count("slew")) {
            ++result.cache_hits;
            result.points.push_back({lookup.values.at("delay"), lookup.values.at("slew")});
            continue;
        }
        if (!loaded) {
            const auto begun = std::chrono::steady_clock::now();
            session.load(deck);
            result.load_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - begun).count();
            loaded = true;
        }
        for (const auto& alter : alters) session.command(alter);
        session.run(task.stop);
        ++result.runs;

        // launch pin and output at the Liberty thresholds
        const spice::Schedule schedule = point_schedule(point, liberty);
        const crosstalk::Edge launch_edge = measured_edge(schedule.launch_edge);
        const crosstalk::Edge output_edge = measured_edge(point.edge);
        const double start = schedule.launch() - schedule.clock_ramp;
        const crosstalk::Waveform clock = converted(session.vector("v(clock)"));
        const crosstalk::Waveform output = converted(session.vector("v(out)"));
        const crosstalk::Levels clock_levels = crosstalk::liberty_levels(liberty, launch_edge);
        const crosstalk::Levels levels = crosstalk::liberty_levels(liberty, output_edge);
        const double rail = point.edge == spice::Edge::rise ? 0.0 : liberty.voltage;
        const double before = value_at(output, start);
        if (std::abs(before - rail) > kSettledShare * liberty.voltage)
            throw std::runtime_error(point_name(point) + ": the output is at " + fixed("%.3f", before) +
                                     " V when the launch edge starts, not settled at " + fixed("%.1f", rail) + " V");
        const auto launch = crosstalk::first_crossing(clock, clock_levels.middle, launch_edge, start);
        if (!launch) throw std::runtime_error(point_name(point) + ": the launch pin never crosses its middle level");
        const auto arrival = crosstalk::first_crossing(output, levels.middle, output_edge, *launch);
        if (!arrival) throw std::runtime_error(point_name(point) + ": the output never crosses its middle level");
        double slew = 0.0;
        try {
            slew = crosstalk::slew(output, levels.low, levels.high, output_edge, *launch);
        } catch (const std::exception& failure) {
            throw std::runtime_error(point_name(point) + ": output slew: " + failure.what());
        }
        session.destroy_plots();

        const PointResult measured{*arrival - *launch, slew};
        spice::store_run(task.cache, key, {true, "", {{"delay", measured.delay}, {"slew", measured.slew}}});
        result.points.push_back(measured);
    }
    return result;
}

int run_kit_tables_worker(const std::string& task_path, const std::string& result_path) {
    std::ifstream input(task_path);
    if (!input) throw std::runtime_error(task_path + ": cannot open the kit-tables task");
    const WorkerResult result = run_task(task_from_json(nlohmann::json::parse(input)));
    stack::write_atomically(result_path, result_json(result).dump(2) + "\n", "kit-tables result");
    return 0;
}

namespace {

struct CellWork {
    std::string cell;
    stack::ArcTables tables;
    std::vector<TablePoint> points;   // rise, then fall
    std::vector<TablePoint> library;  // the comparison point of each edge
};

struct Job {
    const CellWork* cell = nullptr;
    std::string library;
    std::string result;
    std::vector<TablePoint> points;
};

const stack::LibertyTable& delay_table(const stack::ArcTables& tables, spice::Edge edge) {
    return edge == spice::Edge::rise ? tables.cell_rise : tables.cell_fall;
}

const stack::LibertyTable& slew_table(const stack::ArcTables& tables, spice::Edge edge) {
    return edge == spice::Edge::rise ? tables.rise_transition : tables.fall_transition;
}

std::string percent(double value) { return fixed("%+.1f", value); }

std::string picoseconds(double seconds) { return fixed("%.1f", seconds * 1e12); }

bool same_point(const TablePoint& first, const TablePoint& second) {
    return first.cell == second.cell && first.edge == second.edge && first.transition == second.transition &&
           first.load == second.load;
}

std::string worst_text(const Comparison& worst) {
    return point_name(worst.point) + ", " + picoseconds(worst.run) + " ps run against " +
           picoseconds(worst.table) + " ps in the table (" + percent(worst.error_pct()) + "%)";
}

}  // namespace

int run_kit_tables(const KitTablesOptions& options) {
    const auto started = std::chrono::steady_clock::now();
    const stack::LibertyHeader liberty = stack::read_liberty_header(options.liberty);
    const double slew_derate = derate(liberty);
    const fs::path work = fs::absolute(options.work);
    stack::make_folder(work.string(), "kit-tables decks, runs and cache");
    const std::string cache = (work / "cache" / "ngspice").string();
    for (const auto& cell : options.cells)
        if (std::find(spice::kKitCells.begin(), spice::kKitCells.end(), cell) == spice::kKitCells.end())
            throw std::runtime_error("kit-tables: " + cell + " is not one of the six driver cells");

    // tables and points
    std::vector<stack::ArcRequest> requests;
    for (const auto& cell : spice::kKitCells) requests.push_back(launch_arc(cell));
    const std::vector<stack::ArcTables> arcs = stack::read_arc_tables(options.liberty, requests);
    std::vector<CellWork> cells;
    for (std::size_t k = 0; k < spice::kKitCells.size(); ++k) {
        if (!options.cells.empty() &&
            std::find(options.cells.begin(), options.cells.end(), spice::kKitCells[k]) == options.cells.end())
            continue;
        CellWork cell{spice::kKitCells[k], arcs[k], {}, {}};
        for (spice::Edge edge : {spice::Edge::rise, spice::Edge::fall}) {
            std::vector<TablePoint> points = table_points(cell.cell, edge, delay_table(cell.tables, edge));
            cell.library.push_back(library_point(points));
            cell.points.insert(cell.points.end(), points.begin(), points.end());
        }
        cells.push_back(cell);
    }

    // one deck and one worker per cell and library
    const std::map<std::string, spice::KitCell> netlists = spice::read_kit_cells(options.netlist);
    std::vector<std::pair<std::string, std::string>> libraries = {{"combined", model_library(options.kit, "combined")}};
    if (!options.library_report.empty()) libraries.emplace_back("ngspice", model_library(options.kit, "ngspice"));
    std::vector<Job> jobs;
    std::vector<crosstalk::WorkerJob> workers;
    for (const auto& cell : cells)
        for (const auto& [library, models] : libraries) {
            const std::vector<TablePoint>& points = library == "combined" ? cell.points : cell.library;
            const CellDeck deck = cell_deck(netlists.at(cell.cell), models, liberty, points, options.max_step);
            const std::string name = cell.cell + "-" + library;
            const fs::path deck_path = work / "decks" / (name + ".sp");
            stack::make_folder(deck_path.parent_path().string(), "kit-tables decks");
            std::string text;
            for (const auto& line : deck.lines) text += line + "\n";
            stack::write_atomically(deck_path.string(), text, "kit-tables deck");

            WorkerTask task{deck_path.string(), options.liberty, cache, library, deck.stop, points};
            const fs::path task_path = work / "tasks" / (name + ".json");
            const fs::path result_path = work / "tasks" / (name + "-result.json");
            stack::make_folder(task_path.parent_path().string(), "kit-tables tasks");
            fs::remove(result_path);
            stack::write_atomically(task_path.string(), task_json(task).dump(2) + "\n", "kit-tables task");
            jobs.push_back({&cell, library, result_path.string(), points});
            workers.push_back({{crosstalk::self_path(), "kit-tables-worker", "--task", task_path.string(), "--result",
                                result_path.string()},
                               (work / "runs" / name).string()});
        }
    std::cerr << "kit-tables: " << workers.size() << " decks, " << options.workers << " at once\n";
    crosstalk::run_workers(workers, options.workers);

    // runs against the tables
    std::vector<Comparison> delays, slews, combined, older;
    int runs = 0, hits = 0;
    double load_seconds = 0.0;
    for (const auto& job : jobs) {
        std::ifstream input(job.result);
        if (!input) throw std::runtime_error(job.result + ": missing");
        const WorkerResult result = result_from_json(nlohmann::json::parse(input));
        if (result.points.size() != job.points.size())
            throw std::runtime_error(job.result + ": " + std::to_string(result.points.size()) + " points where " +
                                     std::to_string(job.points.size()) + " were asked for");
        runs += result.runs;
        hits += result.cache_hits;
        load_seconds += result.load_seconds;
        for (std::size_t k = 0; k < job.points.size(); ++k) {
            const TablePoint& point = job.points[k];
            const stack::ArcTables& tables = job.cell->tables;
            const Comparison delay{point, job.library, "delay", result.points[k].delay,
                                   delay_table(tables, point.edge).at(point.transition, point.load) * kNanosecond};
            const Comparison slew{point, job.library, "slew", result.points[k].slew,
                                  slew_table(tables, point.edge).at(point.transition, point.load) * slew_derate *
                                      kNanosecond};
            if (job.library == "combined") {
                delays.push_back(delay);
                slews.push_back(slew);
            }
            for (const auto& compared : job.cell->library)
                if (same_point(compared, point)) (job.library == "combined" ? combined : older).push_back(delay);
        }
    }
    if (delays.empty()) {
        std::cerr << "xtalk kit-tables: no point was judged\n";
        return 1;
    }
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();

    auto of_cell = [](const std::vector<Comparison>& list, const std::string& cell) {
        return only(list, [&](const Comparison& comparison) { return comparison.point.cell == cell; });
    };
    auto of_edge = [](const std::vector<Comparison>& list, const std::string& cell, spice::Edge edge) {
        return only(list, [&](const Comparison& comparison) {
            return comparison.point.cell == cell && comparison.point.edge == edge;
        });
    };
    const Comparison& worst_delay = worst_comparison(delays);
    const Comparison& worst_slew = worst_comparison(slews);
    const double delay_median = median_error_pct(delays);
    const double slew_median = median_error_pct(slews);

    std::printf("delay_median_error_pct = %.4f\n", delay_median);
    std::printf("slew_median_error_pct = %.4f\n", slew_median);
    std::printf("delay_worst_error_pct = %.4f\n", std::abs(worst_delay.error_pct()));
    std::printf("slew_worst_error_pct = %.4f\n", std::abs(worst_slew.error_pct()));
    for (const auto& cell : cells) {
        std::printf("%s_delay_median_error_pct = %.4f\n", cell.cell.c_str(), median_error_pct(of_cell(delays, cell.cell)));
        for (spice::Edge edge : {spice::Edge::rise, spice::Edge::fall}) {
            const std::string edge_text = spice::edge_name(edge);
            std::printf("%s_%s_delay_median_error_pct = %.4f\n", cell.cell.c_str(), edge_text.c_str(),
                        median_error_pct(of_edge(delays, cell.cell, edge)));
            std::printf("%s_%s_slew_median_error_pct = %.4f\n", cell.cell.c_str(), edge_text.c_str(),
                        median_error_pct(of_edge(slews, cell.cell, edge)));
        }
    }
    if (!options.library_report.empty()) {
        std::printf("library_combined_delay_median_error_pct = %.4f\n", median_error_pct(combined));
        std::printf("library_ngspice_delay_median_error_pct = %.4f\n", median_error_pct(older));
    }
    std::printf("judged_points = %zu\n", delays.size());
    std::printf("runs = %d\n", runs);
    std::printf("cache_hits = %d\n", hits);
    std::printf("wall_seconds = %.1f\n", seconds);
    std::cerr << "kit-tables: worst delay " << worst_text(worst_delay) << "\n";

    const std::string runs_text = std::to_string(runs) + " runs and " + std::to_string(hits) + " cached points on " +
                                  std::to_string(jobs.size()) + " decks, " + fixed("%.1f", load_seconds) +
                                  " s of deck loads, " + fixed("%.0f", seconds) + " s of wall time with " +
                                  std::to_string(options.workers) + " workers.\n";
    if (!options.report.empty()) {
        std::ostringstream text;
        text << "# Kit tables\n\n"
             << "Generated by `" << options.command << "` at commit " << options.commit << ".\n\n"
             << "Each driver cell's launch arc is run in ngspice on the cell extracted from the kit's layout with "
                "capacitance alone, read by our netlist reader, with the output on a lumped capacitor and the "
                "launch pin on a ramp whose 20-80% "
                "time is the table's input transition times slew_derate_from_library ("
             << number(slew_derate)
             << "). Delay runs from the launch pin's 50% crossing to the output's, and slew is the output's 20-80% "
                "time, both at the Liberty header's thresholds. Both are held to the kit's "
             << fs::path(options.liberty).filename().string()
             << ", read bilinearly at the same transition and load. The decks load "
                "`libs.tech/combined/sky130.lib.spice` at tt, as the crosstalk decks do, and step at most "
             << fixed("%.0f", options.max_step * 1e12) << " ps.\n\n"
             << "Per cell and edge, the points are three neighbouring index loads centred on the one nearest 20 fF, "
                "at the two index transitions on either side of the sweep's 100 ps clock slew, and 20 fF and 50 fF "
                "at the geometric middle of those transitions, which lie between index points in both axes. The "
                "clock's high and low phases last 3 ns, so that every output has settled before the launch, and a "
                "run whose output is more than 2% of the supply from its rail when the launch edge starts fails. "
                "The row `kit_tables` judges the median of the absolute delay errors, limit "
             << fixed("%.0f", kLimitPct)
             << "%. Slew is printed beside it and not judged. The two model libraries of the kit are compared at "
                "the 20 fF point of each cell and edge in `reports/kit-tables-library.md`, which `xtalk kit-tables "
                "--library-report` writes.\n\n";
        text << "Delay median " << fixed("%.1f", delay_median) << "% over " << delays.size()
             << " points, slew median " << fixed("%.1f", slew_median) << "%. Worst delay: " << worst_text(worst_delay)
             << ". Worst slew: " << worst_text(worst_slew) << ".\n\n";

        text << "## Per cell and edge\n\nMedians of the absolute errors, the worst signed error of each figure, and "
                "the margin of the cell's delay median to the row's limit.\n\n"
                "| cell | edge | delay median (%) | worst delay (%) | slew median (%) | worst slew (%) | cell delay "
                "median (%) | margin (%) |\n|---|---|---|---|---|---|---|---|\n";
        for (const auto& cell : cells) {
            const double cell_median = median_error_pct(of_cell(delays, cell.cell));
            for (spice::Edge edge : {spice::Edge::rise, spice::Edge::fall}) {
                const auto edge_delays = of_edge(delays, cell.cell, edge);
                const auto edge_slews = of_edge(slews, cell.cell, edge);
                text << "| " << cell.cell << " | " << spice::edge_name(edge) << " | "
                     << fixed("%.1f", median_error_pct(edge_delays)) << " | "
                     << percent(worst_comparison(edge_delays).error_pct()) << " | "
                     << fixed("%.1f", median_error_pct(edge_slews)) << " | "
                     << percent(worst_comparison(edge_slews).error_pct()) << " | " << fixed("%.1f", cell_median)
                     << " | " << fixed("%.1f", kLimitPct - cell_median) << " |\n";
            }
        }

        text << "\n## Points\n\nDelays and slews in ps, errors against the table.\n\n"
                "| cell | edge | transition (ps) | load (fF) | on the index | delay | table | error (%) | slew | table "
                "| error (%) |\n|---|---|---|---|---|---|---|---|---|---|---|\n";
        for (std::size_t k = 0; k < delays.size(); ++k) {
            const Comparison& delay = delays[k];
            const Comparison& slew = slews[k];
            text << "| " << delay.point.cell << " | " << spice::edge_name(delay.point.edge) << " | "
                 << fixed("%.1f", delay.point.transition * 1e3) << " | " << fixed("%.2f", delay.point.load * 1e3)
                 << " | " << (delay.point.on_index ? "yes" : "no") << " | " << picoseconds(delay.run) << " | "
                 << picoseconds(delay.table) << " | " << percent(delay.error_pct()) << " | " << picoseconds(slew.run)
                 << " | " << picoseconds(slew.table) << " | " << percent(slew.error_pct()) << " |\n";
        }
        text << "\n" << runs_text;
        stack::write_atomically(options.report, text.str(), "kit-tables report");
    }

    if (!options.library_report.empty()) {
        std::ostringstream text;
        text << "# Model library against the kit's tables\n\n"
             << "Generated by `" << options.command << "` at commit " << options.commit << ".\n\n"
             << "The delay of each cell's launch arc at its 20 fF point (the middle of the two index transitions, "
                "both edges) is run as in `reports/kit-tables.md`, once with `libs.tech/combined/sky130.lib.spice` "
                "and once with `libs.tech/ngspice/sky130.lib.spice`, both at tt, and held to the kit's table. The "
                "median absolute error is "
             << fixed("%.1f", median_error_pct(combined)) << "% with the combined library and "
             << fixed("%.1f", median_error_pct(older)) << "% with the ngspice one, so the "
             << (median_error_pct(combined) <= median_error_pct(older) ? "combined" : "ngspice")
             << " library agrees better with the kit's tables.\n\n"
                "| cell | edge | table (ps) | combined (ps) | error (%) | ngspice (ps) | error (%) |\n"
                "|---|---|---|---|---|---|---|\n";
        for (const auto& first : combined)
            for (const auto& second : older)
                if (same_point(first.point, second.point))
                    text << "| " << first.point.cell << " | " << spice::edge_name(first.point.edge) << " | "
                         << picoseconds(first.table) << " | " << picoseconds(first.run) << " | "
                         << percent(first.error_pct()) << " | " << picoseconds(second.run) << " | "
                         << percent(second.error_pct()) << " |\n";
        text << "\n" << runs_text;
        stack::write_atomically(options.library_report, text.str(), "model library report");
    }
    return 0;
}

}  // namespace xtalk::bench
