#include "bench/magic_reference.h"

#include <algorithm>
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

#include "bench/delay_fit.h"
#include "bench/magic_capacitance.h"
#include "bench/magic_judge.h"
#include "project/pending.h"
#include "reference/deck.h"
#include "reference/magic_rc.h"
#include "reference/worker.h"
#include "stack/calibration_cache.h"
#include "views/opensta.h"
#include "views/sdf.h"
#include "views/spef.h"
#include "xtalk/glitch_table.h"
#include "xtalk/sdf_triples.h"
#include "xtalk/sweep.h"
#include "xtalk/workers.h"

namespace xtalk::bench {

namespace fs = std::filesystem;
using reference::Launch;

double stated_clock_slew(const views::SdfRead& sdf) { return stated_picoseconds(sdf, "clock slew"); }

void check_magic_version(const std::string& version) {
    static const std::regex pattern(R"((\d+)\.(\d+)\.(\d+))");
    std::smatch match;
    if (!std::regex_match(version, match, pattern)) throw std::runtime_error("Magic version " + version + " is not read");
    long major = std::stol(match[1]), minor = std::stol(match[2]), patch = std::stol(match[3]);
    long number = (major * 1000 + minor) * 10000 + patch;
    if (number >= (8L * 1000 + 3) * 10000 + 679)
        throw std::runtime_error("Magic " + version +
                                 " halves the sidewall coupling of the technology file, so it cannot be the reference");
}

namespace {

double picoseconds(double seconds) { return 1e12 * seconds; }

std::string ps(double seconds) {
    char text[40];
    std::snprintf(text, sizeof text, "%.2f", picoseconds(seconds));
    return text;
}

std::string percent(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%+.2f%%", value);
    return text;
}

// file and result names of the four reference decks of a net
std::string key_of(Launch launch) {
    switch (launch) {
        case Launch::rise: return "rise";
        case Launch::fall: return "fall";
        case Launch::held_low: return "held_low";
        case Launch::held_high: return "held_high";
    }
    throw std::logic_error("unknown launch");
}

nlohmann::json read_json(const fs::path& path) {
    std::ifstream input(path);
    if (!input) throw std::runtime_error(path.string() + ": missing");
    return nlohmann::json::parse(input);
}

// the prediction's alignment window of one edge at a slew, from its result
std::pair<double, double> prediction_window(const fs::path& result, double slew) {
    crosstalk::WorkerResult read = crosstalk::result_from_json(read_json(result));
    for (const auto& series : read.series)
        if (series.slew == slew) return {series.grid.front(), series.grid.back()};
    throw std::runtime_error(result.string() + ": no series at the SDF's slew");
}

struct NetReference {
    crosstalk::CrosstalkNet entry;
    std::string key;
    layout::Case layout_case;
    std::string left_out;
    fs::path folder;
    std::map<std::string, reference::Result> results;  // by launch
    std::map<std::string, crosstalk::WorkerResult> magic_caps;  // by edge-direction
    double slew = 0.0;
    double clock_slew = 0.0;
};

}  // namespace

int run_reference(const ReferenceOptions& options, const crosstalk::Tool& tool) {
    auto started = std::chrono::steady_clock::now();
    std::vector<crosstalk::CrosstalkNet> entries = crosstalk::crosstalk_nets(options.list);
    auto left_out = crosstalk::left_out_nets(project::read_pending(options.pending));
    fs::path list_folder = fs::path(options.list).parent_path();
    fs::path sweeps = fs::absolute(options.sweeps);
    fs::path work = fs::absolute(options.work);
    stack::make_folder(work.string(), "Magic extractions, decks and runs of the reference");
    for (const auto& [path, what] : {std::pair{options.header, "model header"}, std::pair{options.netlist, "cell netlist"}})
        if (path.empty() || !fs::is_regular_file(path)) throw std::runtime_error("reference: no " + std::string(what) + " at '" + path + "'");
    const std::string liberty_path = views::kit_liberty();
    const stack::LibertyHeader liberty = stack::read_liberty_header(liberty_path);

    // Magic's pieced RC of each case
    std::map<std::string, reference::MagicRc> magic;
    std::map<std::string, views::SdfRead> sdfs;
    std::vector<NetReference> nets;
    for (const auto& entry : entries) {
        NetReference net;
        net.entry = entry;
        net.key = entry.case_name + "/" + entry.victim;
        net.layout_case = layout::read_case((list_folder / (entry.case_name + ".case")).string());
        if (left_out.count(net.key)) {
            net.left_out = left_out.at(net.key).key;
            nets.push_back(net);
            continue;
        }
        if (!magic.count(entry.case_name)) {
            std::cerr << "reference: Magic's pieced extraction of " << entry.case_name << "\n";
            magic.emplace(entry.case_name, reference::pieced_rc(net.layout_case, (work / "magic" / entry.case_name).string(),
                                                                options.magic_script, options.tech_file));
            check_magic_version(magic.at(entry.case_name).magic_version);
            sdfs.emplace(entry.case_name,
                         views::read_sdf((sweeps / "views" / entry.case_name / (entry.case_name + ".sdf")).string()));
        }
        net.slew = stated_slew(sdfs.at(entry.case_name));
        net.clock_slew = stated_clock_slew(sdfs.at(entry.case_name));
        net.folder = work / (entry.case_name + "_" + entry.victim);
        stack::make_folder(net.folder.string(), "decks and results of the reference of " + net.key);
        nets.push_back(net);
    }

    // reference decks, launches first, then the held decks aligned on the launches' quiet driver times
    auto write_deck = [&](NetReference& net, Launch kind) {
        reference::DeckInputs inputs;
        inputs.template_path = options.deck_template;
        inputs.header = fs::absolute(options.header).string();
        inputs.netlist = fs::absolute(options.netlist).string();
        inputs.layout_case = net.layout_case;
        inputs.rc = magic.at(net.entry.case_name).network;
        inputs.victim = net.entry.victim;
        inputs.aggressor = net.entry.aggressor;
        inputs.launch = kind;
        inputs.clock_slew = net.clock_slew;
        inputs.liberty = liberty;
        inputs.max_step = options.max_step;
        inputs.stop = reference::launch_time(net.clock_slew, liberty) + options.tail;
        reference::Deck deck = reference::reference_deck(inputs);
        std::string path = (net.folder / ("deck-" + key_of(kind) + ".sp")).string();
        std::string text;
        for (const auto& line : deck.lines) text += line + "\n";
        stack::write_atomically(path, text, "reference deck");

        reference::Task task;
        task.deck = path;
        task.liberty = liberty_path;
        task.cache = (work / "cache").string();
        task.cell = net.layout_case.find_net(net.entry.victim)->driver.cell;
        task.launch = kind;
        task.clock_slew = net.clock_slew;
        task.launch_time = deck.launch;
        task.stop = inputs.stop;
        task.clock = deck.clock;
        task.victim_driver = deck.victim_driver;
        task.victim_receiver = deck.victim_receiver;
        task.aggressor_near = deck.aggressor_near;
        return task;
    };
    auto job = [&](const NetReference& net, const reference::Task& task) {
        std::string name = key_of(task.launch);
        std::string task_path = (net.folder / ("task-" + name + ".json")).string();
        std::string result_path = (net.folder / ("result-" + name + ".json")).string();
        fs::remove(result_path);
        stack::write_atomically(task_path, reference::task_json(task).dump(2) + "\n", "reference task");
        return crosstalk::WorkerJob{{crosstalk::self_path(), "reference-worker", "--task", task_path, "--result", result_path},
                                    (work / "runs" / (net.entry.case_name + "_" + net.entry.victim + "-" + name)).string()};
    };

    std::vector<crosstalk::WorkerJob> jobs;
    for (auto& net : nets) {
        if (!net.left_out.empty()) continue;
        for (Launch kind : {Launch::rise, Launch::fall}) {
            reference::Task task = write_deck(net, kind);
            std::string edge = key_of(kind);
            auto window = prediction_window(sweeps / (net.entry.case_name + "_" + net.entry.victim) /
                                                ("result-" + edge + "-same.json"),
                                            net.slew);
            task.slew = net.slew;
            task.window_first = window.first;
            task.window_last = window.second;
            task.count = options.count;
            task.steps = options.steps;
            jobs.push_back(job(net, task));
        }
    }
    std::cerr << "reference: " << jobs.size() << " launch workers, " << options.workers << " at once\n";
    crosstalk::run_workers(jobs, options.workers);
    for (auto& net : nets) {
        if (!net.left_out.empty()) continue;
        for (const char* name : {"rise", "fall"})
            net.results[name] = reference::result_from_json(read_json(net.folder / ("result-" + std::string(name) + ".json")));
    }

    jobs.clear();
    for (auto& net : nets) {
        if (!net.left_out.empty()) continue;
        for (Launch kind : {Launch::held_low, Launch::held_high}) {
            reference::Task task = write_deck(net, kind);
            task.aggressor_time = net.results.at(kind == Launch::held_low ? "rise" : "fall").quiet_driver_time;
            task.glitch_slews = options.glitch_slews;
            jobs.push_back(job(net, task));
        }
    }
    std::cerr << "reference: " << jobs.size() << " held workers, " << options.workers << " at once\n";
    crosstalk::run_workers(jobs, options.workers);
    for (auto& net : nets) {
        if (!net.left_out.empty()) continue;
        for (const char* name : {"held_low", "held_high"})
            net.results[name] = reference::result_from_json(read_json(net.folder / ("result-" + std::string(name) + ".json")));
    }

    // the prediction on Magic's capacitance, at the reference's worst alignments and either side of them
    const stack::Stack stack = tool.stack();
    quasi3d::CrossingTable crossings = tool.crossings(stack, tool.file(tool.crossing_table));
    crosstalk::SweepSettings settings;
    jobs.clear();
    for (auto& net : nets) {
        if (!net.left_out.empty()) continue;
        spice::DeckInputs inputs = crosstalk::net_deck_inputs(tool, stack, crossings, net.layout_case, net.entry, settings);
        const reference::RcNetwork& rc = magic.at(net.entry.case_name).network;
        MagicCaps caps;
        for (const auto& [name, value] : rc.ground) caps.ground[name] = 1e15 * value;
        for (const auto& [name, others] : rc.coupling)
            for (const auto& [other, value] : others)
                if (name < other) caps.coupling[{name, other}] = 1e15 * value;
        inputs.spef = with_magic_capacitance(inputs.spef, net.layout_case, caps);
        fs::path folder = net.folder / "magic-capacitance";
        stack::make_folder(folder.string(), "decks of the prediction on Magic's capacitance");
        for (auto edge : {spice::Edge::rise, spice::Edge::fall}) {
            inputs.victim_edge = edge;
            const reference::Result& found = net.results.at(spice::edge_name(edge));
            for (auto direction : {crosstalk::Direction::same, crosstalk::Direction::opposite}) {
                inputs.direction = direction;
                std::string name = spice::edge_name(edge) + "-" + crosstalk::direction_name(direction);
                crosstalk::WorkerTask task = crosstalk::net_task(inputs, net.layout_case, (folder / ("deck-" + name + ".sp")).string(),
                                                                 stack.sources.liberty, (work / "magic-capacitance-cache").string(), settings);
                task.glitch = false;
                double at = direction == crosstalk::Direction::same ? found.same.alignment : found.opposite.alignment;
                task.probes = {{net.slew, at - options.neighbour}, {net.slew, at}, {net.slew, at + options.neighbour}};
                std::string task_path = (folder / ("task-" + name + ".json")).string();
                std::string result_path = (folder / ("result-" + name + ".json")).string();
                fs::remove(result_path);
                stack::write_atomically(task_path, crosstalk::task_json(task).dump(2) + "\n", "task");
                jobs.push_back({{crosstalk::self_path(), "sweep-worker", "--task", task_path, "--result", result_path},
                                (work / "runs" / (net.entry.case_name + "_" + net.entry.victim + "-magic-" + name)).string()});
            }
        }
    }
    std::cerr << "reference: " << jobs.size() << " workers of the prediction on Magic's capacitance\n";
    crosstalk::run_workers(jobs, options.workers);
    for (auto& net : nets) {
        if (!net.left_out.empty()) continue;
        for (const char* edge : {"rise", "fall"})
            for (const char* direction : {"same", "opposite"}) {
                std::string name = std::string(edge) + "-" + direction;
                net.magic_caps[name] =
                    crosstalk::result_from_json(read_json(net.folder / "magic-capacitance" / ("result-" + name + ".json")));
            }
    }

    // judged figures
    std::vector<FitPoint> delays;
    std::vector<GlitchPoint> glitches;
    int runs = 0, hits = 0;
    std::string delay_rows, glitch_rows, split_rows, coupling_rows, miss_lines;
    for (auto& net : nets) {
        if (!net.left_out.empty()) continue;
        for (const auto& [name, result] : net.results) {
            runs += result.runs;
            hits += result.cache_hits;
        }
        for (const auto& [name, result] : net.magic_caps) {
            runs += result.runs;
            hits += result.cache_hits;
        }
        const views::SdfRead& sdf = sdfs.at(net.entry.case_name);
        const layout::Net* wire = net.layout_case.find_net(net.entry.victim);
        std::string driver = layout::driver_instance(*wire);
        const views::SdfArc& iopath = sdf.iopath(driver).arc;
        const views::SdfArc& interconnect =
            sdf.interconnect(driver + "/" + sdf.iopath(driver).to_pin, layout::receiver_instance(*wire) + "/" + wire->receiver.pin).arc;
        auto stage_of = [&](const char* edge) {
            const reference::Result& result = net.results.at(edge);
            return ReferenceStage{result.same.delay, result.quiet_stage, result.opposite.delay};
        };
        std::vector<FitPoint> points = judge_stage(net.key, iopath, interconnect, stage_of("rise"), stage_of("fall"), net.slew);

        // prediction on Magic's capacitance: least, quiet and greatest of its probes
        auto magic_stage = [&](const char* edge) {
            const auto& same = net.magic_caps.at(std::string(edge) + "-same");
            const auto& opposite = net.magic_caps.at(std::string(edge) + "-opposite");
            double least = same.probes.front().sample.delay, greatest = opposite.probes.front().sample.delay;
            for (const auto& probe : same.probes) least = std::min(least, probe.sample.delay);
            for (const auto& probe : opposite.probes) greatest = std::max(greatest, probe.sample.delay);
            return ReferenceStage{least, same.quiet.stage(), greatest};
        };
        ReferenceStage magic_rise = magic_stage("rise"), magic_fall = magic_stage("fall");
        double net_ratio = 0.0;
        for (const auto& point : points) {
            net_ratio = std::max(net_ratio, point.ratio());
            const ReferenceStage& on_magic = point.edge == "rise" ? magic_rise : magic_fall;
            double magic_value = point.member == "min" ? on_magic.min : point.member == "typ" ? on_magic.typ : on_magic.max;
            char row[500];
            std::snprintf(row, sizeof row, "| %s | %s | %s | %s | %s | %s | %.3f | %s | %s |\n", net.key.c_str(),
                          point.edge.c_str(), point.member.c_str(), ps(point.predicted).c_str(), ps(point.run).c_str(),
                          percent(100.0 * point.error() / point.run).c_str(), point.ratio(), ps(magic_value).c_str(),
                          percent(100.0 * (point.predicted - magic_value) / point.run).c_str());
            delay_rows += row;
            std::snprintf(row, sizeof row, "| %s | %s | %s | %s | %s |\n", net.key.c_str(), point.edge.c_str(),
                          point.member.c_str(), percent(100.0 * (point.predicted - magic_value) / point.run).c_str(),
                          percent(100.0 * (magic_value - point.run) / point.run).c_str());
            split_rows += row;
        }
        delays.insert(delays.end(), points.begin(), points.end());

        // glitch: the rising edge's worker holds the victim low, the falling one's high
        fs::path predicted_folder = sweeps / (net.entry.case_name + "_" + net.entry.victim);
        double net_glitch = 0.0;
        for (const auto& [state, launch, result_name] :
             {std::tuple{"low", "held_low", "result-rise-same.json"}, std::tuple{"high", "held_high", "result-fall-same.json"}}) {
            crosstalk::GlitchTable table =
                crosstalk::glitch_table_of(crosstalk::result_from_json(read_json(predicted_folder / result_name)));
            const reference::Result& held = net.results.at(launch);
            auto judged = judge_glitch(net.key, state, table, held.glitch_slews, held.glitch_peaks);
            std::string row = "| " + net.key + " | " + state + " |";
            for (const auto& point : judged) {
                char cell[80];
                std::snprintf(cell, sizeof cell, " %.1f / %.1f |", 1e3 * point.predicted, 1e3 * point.reference);
                row += cell;
                net_glitch = std::max(net_glitch, std::abs(point.error()));
            }
            glitch_rows += row + "\n";
            glitches.insert(glitches.end(), judged.begin(), judged.end());
        }

        // coupling and ground of the victim, ours against Magic's pieced extraction
        views::SpefFile spef = views::read_spef((sweeps / "views" / net.entry.case_name / (net.entry.case_name + ".spef")).string());
        double our_ground = 0.0, our_coupling = 0.0;
        double unit = spef.cap_unit == "1 PF" ? 1e-12 : spef.cap_unit == "1 FF" ? 1e-15 : 0.0;
        if (unit == 0.0) throw std::runtime_error("SPEF capacitance unit " + spef.cap_unit + " is not read here");
        for (const auto& read : spef.nets)
            if (read.net.name == net.entry.victim)
                for (const auto& cap : read.net.caps) (cap.other.empty() ? our_ground : our_coupling) += unit * cap.value;
        const reference::RcNetwork& rc = magic.at(net.entry.case_name).network;
        double magic_coupling = 0.0;
        for (const auto& [other, value] : rc.coupling.at(net.entry.victim)) magic_coupling += value;
        char row[400];
        std::snprintf(row, sizeof row, "| %s | %.3f | %.3f | %s | %.3f | %.3f | %s |\n", net.key.c_str(), 1e15 * our_coupling,
                      1e15 * magic_coupling, percent(100.0 * (our_coupling - magic_coupling) / magic_coupling).c_str(),
                      1e15 * our_ground, 1e15 * rc.ground.at(net.entry.victim),
                      percent(100.0 * (our_ground - rc.ground.at(net.entry.victim)) / rc.ground.at(net.entry.victim)).c_str());
        coupling_rows += row;

        if (net_ratio > 1.0 || net_glitch > kGlitchBound) {
            char line[300];
            std::snprintf(line, sizeof line, "miss:views:%s  delay_magic ratio %.3f, glitch_magic %.1f mV", net.key.c_str(),
                          net_ratio, 1e3 * net_glitch);
            miss_lines += std::string(line) + "\n";
            std::cerr << "reference: " << net.key << " misses, and stands in the figures until its pending row leaves it out: "
                      << line << "\n";
        }
    }
    if (delays.empty() || glitches.empty()) {
        std::cerr << "xtalk reference: no net was judged\n";
        return 1;
    }
    const FitPoint& worst = worst_point(delays);
    std::vector<FitPoint> maxima;
    for (const auto& point : delays)
        if (point.member == "max") maxima.push_back(point);
    const GlitchPoint& worst_glitch_point = worst_glitch(glitches);
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();

    if (!options.report.empty()) {
        std::ostringstream text;
        std::string version = magic.empty() ? "none" : magic.begin()->second.magic_version;
        text << "# Crosstalk reference on Magic's RC\n\nGenerated by `" << options.command << "` at commit "
             << tool.commit()
             << ". The reference is ngspice on Magic's pieced extraction of each crosstalk case with the cells "
                "extracted from the kit's layout that signoff gives it, from its own deck template (`decks/reference.sp`) and its own worst-alignment "
                "search, against the SDF and glitch tables that `xtalk sweep` wrote. Magic "
             << version
             << " cuts each signal wire into pieces of 4.99 um with 0.01 um gaps, and `ext2spice` gives every "
                "capacitance; each piece's resistance is the sheet resistance of Magic's technology file times its "
                "squares, because `ext2sim` rounds it to whole ohms. Magic's tracker reports that from 8.3.679 on its "
                "sidewall coupling is half the technology file's coefficient, and the bench refuses such a release. "
                "The models and cells come from signoff's header and netlist.\n\n";
        char line[600];
        std::snprintf(line, sizeof line,
                      "Worst delay: %s, %s edge, %s, SDF %s ps against the reference's %s ps, ratio %.3f to 5%% or 2 ps. "
                      "Worst glitch: %s held %s at %.0f ps, table %.1f mV against %.1f mV (%+.1f mV, bound 25 mV).\n\n",
                      worst.net.c_str(), worst.edge.c_str(), worst.member.c_str(), ps(worst.predicted).c_str(),
                      ps(worst.run).c_str(), worst.ratio(), worst_glitch_point.net.c_str(), worst_glitch_point.state.c_str(),
                      picoseconds(worst_glitch_point.slew), 1e3 * worst_glitch_point.predicted,
                      1e3 * worst_glitch_point.reference, 1e3 * worst_glitch_point.error());
        text << line;
        text << "## Delay\n\nSDF stage triples (IOPATH plus INTERCONNECT) against the reference's least same-direction, "
                "quiet and greatest opposite-direction stage delays, each from " << options.count
             << " alignments over the prediction's window and " << options.steps
             << " halvings round the best. The prediction on Magic's capacitance keeps our RC and scales each net's "
                "ground and each pair's coupling to Magic's pieced totals, and is run at the reference's worst alignment "
                "and "
             << picoseconds(options.neighbour) << " ps either side.\n\n"
             << "| net | edge | member | SDF (ps) | reference (ps) | error | ratio | ours on Magic's C (ps) | extraction part |\n"
                "|---|---|---|---|---|---|---|---|---|\n"
             << delay_rows;
        text << "\n## Extraction and model\n\nThe SDF's error against the reference splits into the extraction part "
                "(SDF against our prediction on Magic's capacitance) and the model part (that prediction against the "
                "reference), both as a share of the reference.\n\n"
                "| net | edge | member | extraction | model |\n|---|---|---|---|---|\n"
             << split_rows;
        text << "\n## Glitch\n\nHeld-victim glitch at the receiver, the table read log-log / the reference, mV, at";
        for (double slew : options.glitch_slews) text << " " << picoseconds(slew);
        text << " ps.\n\n| net | held |";
        for (double slew : options.glitch_slews) text << " " << picoseconds(slew) << " ps |";
        text << "\n|---|---|";
        for (std::size_t k = 0; k < options.glitch_slews.size(); ++k) text << "---|";
        text << "\n" << glitch_rows;
        text << "\n## Victim capacitance, ours against Magic's pieced extraction\n\n"
                "| net | coupling (fF) | Magic (fF) | error | ground (fF) | Magic (fF) | error |\n|---|---|---|---|---|---|---|\n"
             << coupling_rows;
        if (!miss_lines.empty()) text << "\nNets past a bound:\n\n```\n" << miss_lines << "```\n";
        for (const auto& net : nets)
            if (!net.left_out.empty()) text << "\n" << net.key << " is left out by " << net.left_out << ".\n";
        text << "\n" << delays.size() << " delay and " << glitches.size() << " glitch points judged, " << runs
             << " runs and " << hits << " cached points.\n";
        stack::write_atomically(options.report, text.str(), "reference report");
    }

    std::printf("magic_worst_error_ratio = %.4f\n", worst.ratio());
    std::printf("magic_max_worst_error_ratio = %.4f\n", worst_point(maxima).ratio());
    std::printf("magic_glitch_worst_error_mv = %.2f\n", 1e3 * std::abs(worst_glitch_point.error()));
    std::printf("magic_judged_nets = %zu\n", delays.size() / 6);
    std::printf("magic_runs = %d\n", runs);
    std::printf("magic_cache_hits = %d\n", hits);
    std::printf("magic_wall_seconds = %.1f\n", seconds);
    return 0;
}

}  // namespace xtalk::bench
