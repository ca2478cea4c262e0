#pragma once

#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "reference/search.h"
#include "reference/stimulus.h"

namespace xtalk::reference {

// One reference worker: a deck of one launch, loaded at the first point the
// cache does not hold. A launch deck runs the quiet point and the worst
// searches of both aggressor directions; a held deck runs the glitch of an
// aggressor swinging towards the other rail at each glitch slew.
struct Task {
    std::string deck;
    std::string liberty;
    std::string cache;
    std::string cell;  // victim driver, short name
    Launch launch = Launch::rise;
    double clock_slew = 0.0;
    double launch_time = 0.0;  // clock 50% of the launch edge, as the deck states it
    double stop = 0.0;
    std::string clock;  // vector names
    std::string victim_driver;
    std::string victim_receiver;
    std::string aggressor_near;
    // launch decks
    double slew = 0.0;  // aggressor slew of the searches
    double window_first = 0.0;  // alignments, s
    double window_last = 0.0;
    int count = 11;
    int steps = 5;
    // held decks
    double aggressor_time = 0.0;  // 50% of the aggressor edge, s
    std::vector<double> glitch_slews;
};

nlohmann::json task_json(const Task& task);
Task task_from_json(const nlohmann::json& json);

struct Result {
    Launch launch = Launch::rise;
    // launch decks, delays from the clock's 50% crossing
    double quiet_stage = 0.0;
    double quiet_driver = 0.0;
    double quiet_driver_time = 0.0;  // absolute, where alignment 0 lies
    Point same;      // least stage delay of the same-direction search
    Point opposite;  // greatest of the opposite-direction search
    std::vector<Point> same_runs;
    std::vector<Point> opposite_runs;
    // held decks, V from the held rail
    std::vector<double> glitch_slews;
    std::vector<double> glitch_peaks;
    int runs = 0;
    int cache_hits = 0;
    double load_seconds = 0.0;
};

nlohmann::json result_json(const Result& result);
Result result_from_json(const nlohmann::json& json);

Result run_task(const Task& task);

// `xtalk reference-worker`
int run_worker(const std::string& task_path, const std::string& result_path);

}  // namespace xtalk::reference
