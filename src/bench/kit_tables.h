#pragma once

#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "spice/deck.h"
#include "spice/kit_netlist.h"
#include "bench/liberty_tables.h"
#include "stack/stack.h"

namespace xtalk::bench {

// One output edge of a cell's launch arc at an input transition and a lumped
// load, in ns and pF as the table reader gives them. The transition is read
// on index_1, so the ramp's 20-80% time is that times the header's
// slew_derate_from_library.
struct TablePoint {
    std::string cell;  // short name, dfrtp_4
    spice::Edge edge = spice::Edge::rise;
    double transition = 0.0;
    double load = 0.0;
    bool on_index = false;  // both values are index points of the table
};

// The launch arc that the crosstalk decks run, as the kit's Liberty types it.
stack::ArcRequest launch_arc(const std::string& cell);

// Loads between index points, in pF, at the size of the crosstalk nets.
inline const std::vector<double> kBetweenLoads = {0.020, 0.050};
// The transitions on the index are the two that bracket the sweep's clock slew.
constexpr double kClockSlew = 0.1;  // ns

// Points of one cell and edge, read off the delay table of that edge: three
// neighbouring index loads centred on the one nearest 20 fF at the two index
// transitions that bracket kClockSlew, and kBetweenLoads at the geometric
// middle of those two transitions. Throws when the indices cannot give them,
// or when a point meant to lie between index points falls on one.
std::vector<TablePoint> table_points(const std::string& cell, spice::Edge edge, const stack::LibertyTable& delay);

// The between point at 20 fF, where the two model libraries are compared.
TablePoint library_point(const std::vector<TablePoint>& points);

struct CellDeck {
    std::vector<std::string> lines;
    double stop = 0.0;  // s
};

// A driver cell as the netlist reader gives it, its output on a lumped capacitor
// (cload) and its launch pin on a ramp, every other input driven or tied as
// the crosstalk decks do it. The deck holds the first point's stimulus, and
// each point sets its own by point_alters. The stop time serves every point.
CellDeck cell_deck(const spice::KitCell& cell, const std::string& models, const stack::LibertyHeader& liberty,
                   const std::vector<TablePoint>& points, double max_step);

std::vector<std::string> point_alters(const TablePoint& point, const stack::LibertyHeader& liberty);

// The launch edge of a point: its time and direction at the launch pin.
spice::Schedule point_schedule(const TablePoint& point, const stack::LibertyHeader& liberty);

// kit's .lib file, "combined" or "ngspice", beside libs.ref in the kit
std::string model_library(const stack::KitPaths& kit, const std::string& name);

// One compared figure, in seconds.
struct Comparison {
    TablePoint point;
    std::string library;  // combined or ngspice
    std::string figure;   // delay or slew
    double run = 0.0;
    double table = 0.0;
    double error_pct() const;  // signed, against the table
};

// The largest absolute error, the first one winning a tie; throws for none.
const Comparison& worst_comparison(const std::vector<Comparison>& comparisons);

// Median of the absolute errors; throws for none.
double median_error_pct(const std::vector<Comparison>& comparisons);

// A worker's deck and points; each point is measured after its alters.
struct WorkerTask {
    std::string deck;
    std::string liberty;
    std::string cache;
    std::string library;
    double stop = 0.0;
    std::vector<TablePoint> points;
};

struct PointResult {
    double delay = 0.0;  // s, launch pin 50% to output 50%
    double slew = 0.0;   // s, output 20-80%
};

struct WorkerResult {
    std::vector<PointResult> points;
    int runs = 0;
    int cache_hits = 0;
    double load_seconds = 0.0;
};

nlohmann::json task_json(const WorkerTask& task);
WorkerTask task_from_json(const nlohmann::json& json);
nlohmann::json result_json(const WorkerResult& result);
WorkerResult result_from_json(const nlohmann::json& json);

WorkerResult run_task(const WorkerTask& task);

// `xtalk kit-tables-worker`
int run_kit_tables_worker(const std::string& task_path, const std::string& result_path);

struct KitTablesOptions {
    stack::KitPaths kit;
    std::string netlist;  // the cells extracted from the kit's layout
    std::string liberty;
    std::string work;
    std::string report;
    std::string library_report;  // when set, the ngspice library is run at each cell's 20 fF point too
    std::string command;
    std::string commit;
    std::vector<std::string> cells;  // all six when empty
    int workers = 2;
    double max_step = 5e-12;  // s
};

// `xtalk kit-tables`: prints the figures and returns the exit code.
int run_kit_tables(const KitTablesOptions& options);

}  // namespace xtalk::bench
