#include "bench/width_check.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <filesystem>
#include <functional>
#include <iostream>
#include <mutex>
#include <sstream>
#include <stdexcept>

#include "bench/crossings.h"
#include "stack/calibrate.h"
#include "stack/text.h"

namespace xtalk::bench {

namespace {

using stack::text::format;

// the printed per-um figures carry four decimals, the totals six
constexpr double kPrintedPerLength = 2e-4;  // aF/um

double seconds_since(std::chrono::steady_clock::time_point start) {
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

std::string width_name(const WidthLine& line) {
    return kWidthLayer + " at " + format("%g", line.width) + " um";
}

const WidthComparison& at_multiple(const std::vector<WidthComparison>& widths, int multiple) {
    for (const auto& compared : widths)
        if (compared.line.multiple == multiple) return compared;
    throw std::runtime_error("the width check has no line at " + std::to_string(multiple) + " times minimum width");
}

void require_printed(const std::string& name, double printed, double computed) {
    if (std::abs(printed - computed) > kPrintedPerLength)
        throw std::runtime_error("FastCap2 output gives " + name + " = " + format("%.4f", printed) +
                                 " aF/um, but its totals give " + format("%.4f", computed));
}

// Thread-safe start and end lines on stderr.
class WidthProgress {
public:
    explicit WidthProgress(std::size_t total) : total_(total) {}
    void start(const std::string& name) { say("width check " + std::to_string(++started_), name); }
    void done(const std::string& name) { say("width check " + std::to_string(++finished_), name + " done"); }

private:
    void say(const std::string& count, const std::string& name) {
        std::lock_guard<std::mutex> hold(lock_);
        std::cerr << count + " of " + std::to_string(total_) + ": " + name + "\n";
    }
    std::mutex lock_;
    std::size_t total_ = 0;
    std::size_t started_ = 0;
    std::size_t finished_ = 0;
};

}  // namespace

std::vector<WidthLine> width_lines(const stack::Stack& stack) {
    const stack::Layer& layer = stack.layer(kWidthLayer);
    std::vector<WidthLine> lines;
    for (int multiple : kWidthMultiples)
        lines.push_back({multiple, multiple * layer.min_width, layer.bottom, layer.thickness});
    return lines;
}

field::CrossSection width_section(const WidthLine& line) {
    for (double value : {line.width, line.bottom, line.thickness})
        if (!std::isfinite(value) || !(value > 0.0))
            throw std::invalid_argument("width check line: a width, bottom or thickness of " + format("%g", value) +
                                        " um is not positive");
    double top = line.bottom + line.thickness;
    field::CrossSection section;
    section.bands = {{0.0, top, 1.0}};
    section.conductors.push_back({"line", {{0.0, line.width, line.bottom, top}}, false});
    return section;
}

field::Limits width_limits() { return stack::calibration_settings().limits; }

double OurWidthSolve::walls_change_pct() const { return 100.0 * (far_per_length - per_length) / per_length; }

OurWidthSolve solve_width(const WidthLine& line) {
    auto started = std::chrono::steady_clock::now();
    field::CrossSection section = width_section(line);
    field::Limits limits = width_limits();
    field::Solution solution = field::solve(section, limits);
    OurWidthSolve result;
    result.per_length = solution.maxwell(0, 0);
    result.checks = solution.checks;
    limits.side_margin *= 2.0;
    limits.top_factor *= 2.0;
    result.far_per_length = field::solve(section, limits).maxwell(0, 0);
    result.seconds = seconds_since(started);
    for (double value : {result.per_length, result.far_per_length})
        if (!std::isfinite(value) || !(value > 0.0))
            throw std::runtime_error(width_name(line) + ": our 2D solve gave " + format("%g", value) + " aF/um");
    return result;
}

double per_unit_length(const LineLength& first, const LineLength& second) {
    for (double value : {first.length, first.total, second.length, second.total})
        if (!std::isfinite(value))
            throw std::invalid_argument("a length or total of " + format("%g", value) + " is not finite");
    if (first.length == second.length)
        throw std::invalid_argument("two lines of " + format("%g", first.length) + " um give no capacitance per um");
    return (second.total - first.total) / (second.length - first.length);
}

LineFastCapRun parse_line_fastcap(const std::string& text) {
    FastCapOutput output(text);
    LineFastCapRun run;
    run.refinement = read_refinement(output);

    std::vector<double> lengths;
    for (std::size_t k = 1; k <= kWidthLengths.size(); ++k) {
        lengths.push_back(output.positive("length" + std::to_string(k)));
        if (k > 1 && !(lengths[k - 1] > lengths[k - 2]))
            throw std::runtime_error("FastCap2 output's lengths do not grow: " + format("%g", lengths[k - 2]) +
                                     " um, then " + format("%g", lengths[k - 1]) + " um");
    }

    for (std::size_t level = 1; level <= run.refinement.levels.size(); ++level) {
        std::string prefix = level_prefix(level);
        LineLevel entry;
        entry.step = run.refinement.levels[level - 1];
        for (std::size_t k = 1; k <= lengths.size(); ++k) {
            std::string suffix = std::to_string(k);
            entry.totals.push_back({lengths[k - 1], output.positive(prefix + "total" + suffix)});
            entry.panels.push_back(output.whole(prefix + "panels" + suffix, 1));
            entry.depths.push_back(static_cast<int>(output.whole(prefix + "depth" + suffix, 1)));
        }
        entry.per_length = per_unit_length(entry.totals[1], entry.totals[2]);
        entry.short_per_length = per_unit_length(entry.totals[0], entry.totals[1]);
        for (double value : {entry.per_length, entry.short_per_length})
            if (!(value > 0.0))
                throw std::runtime_error("FastCap2 output's totals at level " + std::to_string(level) + " give " +
                                         format("%g", value) + " aF/um");
        require_printed(prefix + "per_length", output.positive(prefix + "per_length"), entry.per_length);
        require_printed(prefix + "short_per_length", output.positive(prefix + "short_per_length"),
                        entry.short_per_length);
        run.levels.push_back(entry);
    }

    const LineLevel& last = run.levels.back();
    run.per_length = last.per_length;
    run.short_per_length = last.short_per_length;
    require_printed("per_length", output.positive("per_length"), run.per_length);
    require_printed("short_per_length", output.positive("short_per_length"), run.short_per_length);
    if (output.positive("per_length") != output.positive(level_prefix(run.levels.size()) + "per_length"))
        throw std::runtime_error("FastCap2 output's final figures are not those of its last level");
    run.end_change_pct = 100.0 * std::abs(run.short_per_length - run.per_length) / run.per_length;
    if (std::abs(output.take("end_change_pct") - run.end_change_pct) > 0.01)
        throw std::runtime_error("FastCap2 output gives end_change_pct = " + format("%g", output.take("end_change_pct")) +
                                 ", but its figures give " + format("%.4f", run.end_change_pct));
    return run;
}

LineFastCapRun run_line_fastcap(const std::string& python, const std::string& script, const WidthLine& line,
                                const std::string& log) {
    std::string lengths;
    for (double length : kWidthLengths) lengths += (lengths.empty() ? "" : ",") + format("%g", length);
    std::string output = run_fastcap_script(
        python, script,
        {"--line", format("%.6g", line.width) + "," + format("%.6g", line.bottom) + "," + format("%.6g", line.thickness),
         "--lengths", lengths, "--end-settle", format("%g", kWidthEndSettle), "--tolerance",
         format("%g", kWidthTolerance)},
        log, width_name(line));
    try {
        LineFastCapRun run = parse_line_fastcap(output);
        for (std::size_t k = 0; k < kWidthLengths.size(); ++k)
            if (run.levels.front().totals[k].length != kWidthLengths[k])
                throw std::runtime_error("the script solved " + format("%g", run.levels.front().totals[k].length) +
                                         " um where " + format("%g", kWidthLengths[k]) + " um was asked for");
        return run;
    } catch (const std::exception& error) {
        throw std::runtime_error("FastCap2 on " + width_name(line) + ": " + error.what());
    }
}

double plate_gain(double added_width, double height) {
    if (!std::isfinite(added_width) || !std::isfinite(height) || !(height > 0.0))
        throw std::invalid_argument("plate figure of " + format("%g", added_width) + " um over " +
                                    format("%g", height) + " um");
    return field::kEpsilon0 * added_width / height;
}

double WidthComparison::difference_pct() const { return bench::difference_pct(ours.per_length, fastcap.per_length); }

WorstWidth worst_width_difference(const std::vector<WidthComparison>& widths) {
    if (widths.empty()) throw std::runtime_error("no widths to compare");
    WorstWidth worst;
    bool first = true;
    for (const auto& compared : widths) {
        double difference = compared.difference_pct();
        if (first || std::abs(difference) > std::abs(worst.difference_pct)) worst = {difference, compared.line.multiple};
        first = false;
    }
    return worst;
}

std::vector<WidthGain> width_gains(const std::vector<WidthComparison>& widths) {
    const WidthComparison& narrow = at_multiple(widths, 1);
    std::vector<WidthGain> gains;
    for (int multiple : {3, 5}) {
        const WidthComparison& wide = at_multiple(widths, multiple);
        gains.push_back({multiple, wide.fastcap.per_length - narrow.fastcap.per_length,
                         wide.ours.per_length - narrow.ours.per_length,
                         plate_gain(wide.line.width - narrow.line.width, narrow.line.bottom)});
    }
    return gains;
}

std::string width_section(const std::vector<WidthComparison>& widths, double seconds) {
    WorstWidth worst = worst_width_difference(widths);
    const WidthComparison& narrow = at_multiple(widths, 1);
    const LineFastCapRun& sample = narrow.fastcap;
    auto um = [](double width) { return format("%.2f", width); };
    std::ostringstream text;

    text << "## Width against FastCap2\n\n"
            "An isolated "
         << kWidthLayer << " line over the substrate, in vacuum (eps_r 1 everywhere), is solved at one, two, three "
         << "and five times its minimum width of " << um(narrow.line.width)
         << " um by our 2D solver and by FastCap2 (the PyPI package `fastcap2` " << sample.refinement.version
         << "). Its bottom at " << format("%.4f", narrow.line.bottom) << " um and its thickness of "
         << format("%.4f", narrow.line.thickness)
         << " um come from the layer table. The two capacitances per um must agree within "
         << format("%g", kWidthLimit) << "%.\n\n";
    text << "| Width (um) | Times minimum | FastCap2 (aF/um) | Ours (aF/um) | Difference |\n|---|---|---|---|---|\n";
    for (const auto& compared : widths)
        text << "| " << um(compared.line.width) << " | " << compared.line.multiple << " | "
             << format("%.2f", compared.fastcap.per_length) << " | " << format("%.2f", compared.ours.per_length)
             << " | " << format("%+.2f%%", compared.difference_pct()) << " |\n";
    text << "\nThe worst difference is " << format("%+.2f%%", worst.difference_pct) << " at " << worst.multiple
         << " times minimum width, so the check "
         << (within_limit(worst.difference_pct, kWidthLimit) ? "passes" : "fails") << ".\n\n";

    text << "The gain with width is set beside the plate figure, eps0 times the added width over the line's height "
            "of "
         << format("%.4f", narrow.line.bottom)
         << " um above the substrate. Magic's model adds exactly the plate figure, so where the field solves gain "
            "more, a wider line reads above Magic.\n\n";
    text << "| From (um) | To (um) | FastCap2 gain (aF/um) | Our gain (aF/um) | Plate figure (aF/um) |\n"
            "|---|---|---|---|---|\n";
    for (const auto& gain : width_gains(widths))
        text << "| " << um(narrow.line.width) << " | " << um(at_multiple(widths, gain.multiple).line.width) << " | "
             << format("%.2f", gain.fastcap) << " | " << format("%.2f", gain.ours) << " | "
             << format("%.2f", gain.plate) << " |\n";

    std::string lengths;
    for (std::size_t k = 0; k < kWidthLengths.size(); ++k)
        lengths += (k == 0 ? "" : k + 1 == kWidthLengths.size() ? " and " : ", ") + format("%g", kWidthLengths[k]);
    double most_end = 0.0;
    for (const auto& compared : widths) most_end = std::max(most_end, compared.fastcap.end_change_pct);
    text << "\n### FastCap2 line\n\n"
            "FastCap2 solves in free space, so the substrate is taken by an image of the line below z = 0, as on "
            "the crossing pairs of `reports/second-solver.md`. Every face is cut into quads 0.02 um wide at each "
            "edge, growing by 1.3 up to 0.5 um. Each width is solved at "
         << lengths << " um, and the capacitance per um is the difference of the two longest totals over their "
         << "difference in length, where both ends cancel. The two shortest show what the ends leave: they read "
         << "at most " << format("%.2f%%", most_end)
         << " above the two longest. That remainder falls by more than half with each doubling of the lengths, "
            "so the figure used keeps less of it than the move, and the script fails at a move of "
         << format("%g", kWidthEndSettle)
         << "%. The cube divisions (FastCap2's partitioning depth) are set so that the smallest cubes are at "
            "least half the largest panel, because FastCap2's own choice sometimes stops one division short and "
            "then runs more than ten times longer. The iteration tolerance is "
         << format("%g", kWidthTolerance) << " and the multipole order " << sample.refinement.order
         << ", which must move no figure by 0.2% or more against one order higher on the first level's panels (";
    for (std::size_t k = 0; k < widths.size(); ++k)
        text << (k == 0 ? "" : ", ") << um(widths[k].line.width) << " um "
             << format("%.3f%%", widths[k].fastcap.refinement.order_change_pct);
    text << "). Each level halves every panel, and the run stops at the first level from the second on where no "
            "figure per um moved by 0.2% or more. Panels count the line and its image, at each length.\n\n";
    text << "| Width (um) | Level | Panel scale | Panels | Cube divisions | Per um, " << format("%g", kWidthLengths[1])
         << " and " << format("%g", kWidthLengths[2]) << " um (aF/um) | Per um, " << format("%g", kWidthLengths[0])
         << " and " << format("%g", kWidthLengths[1]) << " um (aF/um) | Move | Seconds |\n"
         << "|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& compared : widths)
        for (std::size_t k = 0; k < compared.fastcap.levels.size(); ++k) {
            const LineLevel& level = compared.fastcap.levels[k];
            std::string panels, depths;
            for (std::size_t n = 0; n < level.panels.size(); ++n) {
                panels += (n == 0 ? "" : ", ") + std::to_string(level.panels[n]);
                depths += (n == 0 ? "" : ", ") + std::to_string(level.depths[n]);
            }
            text << "| " << um(compared.line.width) << " | " << k + 1 << " | " << format("%g", level.step.scale)
                 << " | " << panels << " | " << depths << " | " << format("%.4f", level.per_length) << " | "
                 << format("%.4f", level.short_per_length) << " | "
                 << (k == 0 ? std::string("") : format("%.3f%%", level.step.change_pct)) << " | "
                 << format("%.1f", level.step.seconds) << " |\n";
        }

    field::Limits limits = width_limits();
    double least_walls = widths.front().ours.walls_change_pct(), most_walls = least_walls;
    for (const auto& compared : widths) {
        least_walls = std::min(least_walls, compared.ours.walls_change_pct());
        most_walls = std::max(most_walls, compared.ours.walls_change_pct());
    }
    text << "\n### Our 2D line\n\n"
            "Our solver takes the line alone in a cross-section of vacuum, with its walls where every extraction "
            "has them: zero flux "
         << format("%g", limits.side_margin) << " um either side and " << format("%g", limits.top_factor)
         << " times the line's top above it. Every solve meets charge against energy within "
         << format("%g", 100.0 * limits.charge_energy)
         << "%. The walls hold the field in, so each line is solved again with them twice as far, which moves it "
         << format("%+.2f", least_walls) << " to " << format("%+.2f%%", most_walls) << ".\n\n";
    text << "| Width (um) | Unknowns | Halvings | Charge/energy | Per um (aF/um) | Walls twice as far (aF/um) | Move | "
            "Seconds |\n|---|---|---|---|---|---|---|---|\n";
    for (const auto& compared : widths) {
        const OurWidthSolve& ours = compared.ours;
        text << "| " << um(compared.line.width) << " | " << ours.checks.unknowns << " | " << ours.checks.halvings
             << " | " << format("%.3f%%", 100.0 * ours.checks.worst_charge_energy) << " | "
             << format("%.4f", ours.per_length) << " | " << format("%.4f", ours.far_per_length) << " | "
             << format("%+.3f%%", ours.walls_change_pct()) << " | " << format("%.1f", ours.seconds) << " |\n";
    }
    text << "\nThe width check took " << format("%.0f", seconds) << " s of wall time, " << kWidthJobs
         << " solves at once.\n";
    return text.str();
}

WidthCheck run_width_check(const stack::Stack& stack, const std::string& python, const std::string& script,
                           const std::string& work) {
    auto started = std::chrono::steady_clock::now();
    probe_fastcap(python, script);
    std::filesystem::create_directories(work);

    WidthCheck check;
    for (const auto& line : width_lines(stack)) check.widths.push_back({line, {}, {}});

    // the widest FastCap2 runs are the longest, so they start first
    WidthProgress progress(2 * check.widths.size());
    std::vector<std::function<void()>> tasks;
    for (std::size_t k = check.widths.size(); k-- > 0;)
        tasks.push_back([&, k] {
            WidthComparison& compared = check.widths[k];
            std::string name = "FastCap2 on " + width_name(compared.line);
            progress.start(name);
            std::string log =
                (std::filesystem::path(work) / (kWidthLayer + "_x" + std::to_string(compared.line.multiple) +
                                                ".fastcap.log"))
                    .string();
            compared.fastcap = run_line_fastcap(python, script, compared.line, log);
            progress.done(name);
        });
    for (std::size_t k = 0; k < check.widths.size(); ++k)
        tasks.push_back([&, k] {
            WidthComparison& compared = check.widths[k];
            std::string name = "our 2D solve of " + width_name(compared.line);
            progress.start(name);
            compared.ours = solve_width(compared.line);
            progress.done(name);
        });
    run_tasks(tasks, kWidthJobs);

    check.worst = worst_width_difference(check.widths);
    check.seconds = seconds_since(started);
    check.section = width_section(check.widths, check.seconds);
    return check;
}

}  // namespace xtalk::bench
