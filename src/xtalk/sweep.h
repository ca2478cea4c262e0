#pragma once

#include <map>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "spice/deck.h"
#include "xtalk/delay_table.h"
#include "xtalk/glitch_table.h"
#include "xtalk/measure.h"

namespace xtalk::crosstalk {

using Direction = spice::Direction;
using spice::direction_name;

// Counts and slews of one net's sweep, in seconds. The alignment grid spans
// the window of alignment_window, each jump of more than jump between
// neighbours is bisected steps times, and the worst sample is refined between
// its neighbours.
struct SweepSettings {
    std::vector<double> slews = {0.06e-9, 0.3e-9};
    std::vector<double> glitch_slews = {0.06e-9, 0.1e-9, 0.15e-9, 0.2e-9, 0.3e-9, 0.6e-9, 1.0e-9};
    int alignments = 7;
    int bisection_steps = 5;
    int worst_steps = 4;  // halvings of the bracket round the worst sample
    // A bend is sampled where a parabola departs from the straight line by
    // more than a quarter of the delay_fit bound (5% or 2 ps).
    int curve_passes = 4;
    double curve_share = 0.0125;
    double curve_floor = 0.5e-12;
    // A pair whose change exceeds the delay_fit bound itself is halved.
    int steep_passes = 4;
    double steep_share = 0.05;
    double steep_floor = 2e-12;
    double jump = 25e-12;
    double clock_slew = 0.1e-9;
    double max_step = 5e-12;
    double glitch_settle = 0.3e-9;  // a glitch run goes on this long past the end of the aggressor ramp
    double tail = 1.5e-9;  // stop time past the launch
};

// An aggressor edge at one slew and alignment, run alone with no search.
struct Probe {
    double slew = 0.0;
    double alignment = 0.0;
};

// One worker's share of a net: one victim edge and one aggressor direction
// over every slew, with the quiet run that sets the window, and the glitch
// runs of the held victim when glitch is set. A task with probes runs the
// quiet point and the probes alone.
struct WorkerTask {
    std::string deck;      // file of the loaded deck
    std::string liberty;   // Liberty file whose header gives thresholds and vdd
    std::string cache;     // run cache folder
    std::string driver;    // victim driver cell
    spice::Edge edge = spice::Edge::rise;
    Direction direction = Direction::same;
    bool glitch = false;
    double clock_slew = 0.0;
    double tail = 0.0;
    SweepSettings settings;
    std::string victim_driver;    // SPICE nodes as saved by the deck
    std::string victim_receiver;
    std::string aggressor_near;
    std::vector<Probe> probes;
};

nlohmann::json task_json(const WorkerTask& task);
WorkerTask task_from_json(const nlohmann::json& json);

// Quiet run of one victim edge, times in seconds from time 0.
struct Quiet {
    double clock = 0.0;          // launch clock at 50%
    double driver_low = 0.0;     // driver pin at the edge's first threshold (20% for a rise)
    double driver_middle = 0.0;
    double driver_high = 0.0;
    double driver_last = 0.0;     // driver pin at 50%, last crossing
    double receiver_first = 0.0;  // receiver pin at 50%, first crossing
    double receiver_last = 0.0;
    // typ takes the last crossing at both pins
    double stage() const { return receiver_last - clock; }
    double driver() const { return driver_last - clock; }
};

struct ProbeResult {
    Probe probe;
    Sample sample;
};

struct Series {
    double slew = 0.0;
    std::vector<Sample> samples;  // alignment and stage delay, s
    std::vector<double> breaks;
    std::vector<double> grid;
};

struct Glitch {
    double slew = 0.0;
    double peak = 0.0;  // V from the held rail at the receiver pin
};

struct WorkerResult {
    spice::Edge edge = spice::Edge::rise;
    Direction direction = Direction::same;
    Quiet quiet;
    std::vector<Series> series;
    std::vector<Glitch> glitches;
    std::vector<ProbeResult> probes;
    int runs = 0;
    int cache_hits = 0;
    double load_seconds = 0.0;
    double run_seconds = 0.0;
    double peak_megabytes = 0.0;
};

nlohmann::json result_json(const WorkerResult& result);
WorkerResult result_from_json(const nlohmann::json& json);

// Body of `xtalk sweep-worker`: one ngspice session, the deck loaded at the
// first point that the cache does not hold, every point an alter and a run,
// each measured point cached and its plot destroyed.
WorkerResult run_worker_task(const WorkerTask& task);

// Alignment grid over the window of the quiet edge, evenly spaced.
std::vector<double> alignment_grid(const Quiet& quiet, double slew, int count);

// Where a worst point lies in its alignment grid. On the first or last
// alignment it stands on the window's edge, so the window's definition sets
// its figure. Throws for a grid of fewer than two increasing alignments or a
// point outside it.
enum class WindowPlace { first, inside, last };
WindowPlace window_place(const std::vector<double>& grid, double alignment);
std::string window_place_name(WindowPlace place);

// A net whose held-victim glitch reaches half the supply is a noise failure.
bool noise_failure(const std::vector<WorkerResult>& results, double vdd, double* worst = nullptr);

// Tables of one edge and direction in the form of delay_table.h, delays in s.
DelayTable table_of(const WorkerResult& result);

// Held-victim glitch of one victim edge against aggressor slew, checked.
// The rising edge's worker holds the victim low, the falling edge's high.
GlitchTable glitch_table_of(const WorkerResult& result);

// CSV of every sample, break and glitch point of a net, times in ps.
std::string tables_csv(const std::vector<WorkerResult>& results);

}  // namespace xtalk::crosstalk
