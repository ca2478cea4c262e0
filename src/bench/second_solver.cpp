#include "bench/second_solver.h"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

#include "stack/text.h"

namespace xtalk::bench {

namespace {

using stack::text::format;

std::string line_argument(const PairLine& line) {
    return format("%.6g", line.width) + "," + format("%.6g", line.bottom) + "," + format("%.6g", line.thickness);
}

double largest_move(const PairCapacitance& before, const PairCapacitance& after) {
    double moved = 0.0;
    for (auto [old_value, new_value] : {std::pair{before.lower_total, after.lower_total},
                                        std::pair{before.upper_total, after.upper_total},
                                        std::pair{before.mutual, after.mutual}})
        moved = std::max(moved, std::abs(new_value - old_value) / std::abs(old_value));
    return 100.0 * moved;
}

std::string line_name(const CrossingPair& pair, bool upper) {
    return (upper ? pair.upper.layer : pair.lower.layer) + " of " + pair.name;
}

}  // namespace

std::vector<CrossingPair> second_solver_pairs(const stack::Stack& stack) {
    auto line = [&](const std::string& name) {
        const stack::Layer& layer = stack.layer(name);
        return PairLine{name, layer.min_width, layer.bottom, layer.thickness};
    };
    return {{"met2_over_met1", line("met1"), line("met2")}, {"met3_over_met2", line("met2"), line("met3")}};
}

field::Section3 pair_section(const CrossingPair& pair, double far) {
    for (double value : {pair.lower.width, pair.lower.thickness, pair.upper.width, pair.upper.thickness, pair.length,
                         far})
        if (!std::isfinite(value) || !(value > 0.0))
            throw std::invalid_argument("pair " + pair.name + ": a width, thickness, length or reach of " +
                                        format("%g", value) + " um is not positive");
    if (!(pair.upper.bottom >= pair.lower.top()))
        throw std::invalid_argument("pair " + pair.name + ": " + pair.upper.layer + " at " +
                                    format("%g", pair.upper.bottom) + " um does not sit above " + pair.lower.layer +
                                    ", whose top is at " + format("%g", pair.lower.top()) + " um");

    // one dielectric, so one band up to the upper line's top and on to the open top
    field::Section3 section;
    section.bands = {{0.0, pair.upper.top(), 1.0}};
    double half = 0.5 * pair.length;
    section.domain = {0.0, half + far, 0.0, half + far};
    section.conductors.push_back(
        {pair.lower.layer, {{0.0, half, 0.0, 0.5 * pair.lower.width, pair.lower.bottom, pair.lower.top()}}, false});
    section.conductors.push_back(
        {pair.upper.layer, {{0.0, 0.5 * pair.upper.width, 0.0, half, pair.upper.bottom, pair.upper.top()}}, false});
    return section;
}

PairCapacitance pair_capacitance(const field::Solution3& solution) {
    if (solution.driven != std::vector<int>{0, 1} || solution.rows.rows() != 2 || solution.rows.cols() < 2)
        throw std::runtime_error("the pair solve must drive both lines, lower first");
    PairCapacitance result;
    result.lower_total = 4.0 * solution.rows(0, 0);
    result.upper_total = 4.0 * solution.rows(1, 1);
    result.mutual = -2.0 * (solution.rows(0, 1) + solution.rows(1, 0));
    for (double value : {result.lower_total, result.upper_total, result.mutual})
        if (!std::isfinite(value) || !(value > 0.0))
            throw std::runtime_error("pair solve gave totals " + format("%g", result.lower_total) + " and " +
                                     format("%g", result.upper_total) + " aF and mutual " +
                                     format("%g", result.mutual) + " aF; each must be positive");
    return result;
}

field::Limits3 pair_limits() {
    field::Limits3 limits;
    limits.corner_cell = 0.01;
    limits.grading = 0.2;
    return limits;
}

OurPairSolve solve_pair(const CrossingPair& pair, const field::Limits3& limits) {
    OurPairSolve result;
    double far = kPairFirstReach;
    for (int step = 0; step < kMostReaches; ++step, far *= 2.0) {
        field::Solution3 solution = field::solve3d(pair_section(pair, far), {0, 1}, limits);
        result.steps.push_back({far, pair_capacitance(solution), solution.figures});
        if (result.steps.size() < 2) continue;
        result.change_pct = largest_move(result.steps[result.steps.size() - 2].capacitance, result.last().capacitance);
        if (result.change_pct <= 100.0 * kPairReachSettle) return result;
    }
    throw std::runtime_error("pair " + pair.name + ": a figure still moved " + format("%.3f", result.change_pct) +
                             "% when the walls went out to " + format("%g", result.last().far) + " um");
}

FastCapRun parse_fastcap(const std::string& text) {
    FastCapOutput output(text);
    FastCapRefinement refinement = read_refinement(output);
    auto capacitance = [&](const std::string& prefix) {
        return PairCapacitance{output.positive(prefix + "lower_total"), output.positive(prefix + "upper_total"),
                               output.positive(prefix + "mutual")};
    };

    FastCapRun run;
    run.version = refinement.version;
    run.order = refinement.order;
    run.order_change_pct = refinement.order_change_pct;
    for (std::size_t k = 0; k < refinement.levels.size(); ++k) {
        const FastCapStep& step = refinement.levels[k];
        run.levels.push_back({step.scale, step.panels, step.seconds, capacitance(level_prefix(k + 1)), step.change_pct});
    }
    run.capacitance = capacitance("");
    run.change_pct = refinement.change_pct;
    run.seconds = refinement.seconds;
    const PairCapacitance& last = run.levels.back().capacitance;
    if (run.capacitance.lower_total != last.lower_total || run.capacitance.upper_total != last.upper_total ||
        run.capacitance.mutual != last.mutual)
        throw std::runtime_error("FastCap2 output's final figures are not those of its last level");
    return run;
}

FastCapRun run_fastcap(const std::string& python, const std::string& script, const CrossingPair& pair,
                       const std::string& log) {
    std::string output = run_fastcap_script(
        python, script,
        {"--lower", line_argument(pair.lower), "--upper", line_argument(pair.upper), "--length",
         format("%.6g", pair.length)},
        log, pair.name);
    try {
        return parse_fastcap(output);
    } catch (const std::exception& error) {
        throw std::runtime_error("FastCap2 on " + pair.name + ": " + error.what());
    }
}

double PairComparison::mutual_pct() const {
    return difference_pct(ours.last().capacitance.mutual, fastcap.capacitance.mutual);
}
double PairComparison::lower_total_pct() const {
    return difference_pct(ours.last().capacitance.lower_total, fastcap.capacitance.lower_total);
}
double PairComparison::upper_total_pct() const {
    return difference_pct(ours.last().capacitance.upper_total, fastcap.capacitance.upper_total);
}

WorstDifferences worst_differences(const std::vector<PairComparison>& pairs) {
    if (pairs.empty()) throw std::runtime_error("no pairs to compare");
    WorstDifferences worst;
    bool first = true;
    for (const PairComparison& compared : pairs) {
        double mutual = compared.mutual_pct();
        if (first || std::abs(mutual) > std::abs(worst.mutual_pct)) {
            worst.mutual_pct = mutual;
            worst.mutual_pair = compared.pair.name;
        }
        for (bool upper : {false, true}) {
            double total = upper ? compared.upper_total_pct() : compared.lower_total_pct();
            if (first || std::abs(total) > std::abs(worst.total_pct)) {
                worst.total_pct = total;
                worst.total_line = line_name(compared.pair, upper);
            }
            first = false;
        }
    }
    return worst;
}

std::string second_solver_report(const std::vector<PairComparison>& pairs, const field::Limits3& limits,
                                 const std::string& command, const std::string& commit, double wall_seconds) {
    WorstDifferences worst = worst_differences(pairs);
    std::ostringstream text;
    text << "# Second solver\n\n";
    text << "Two lines 10 um long cross at their middles in vacuum (eps_r 1) over the substrate, and FastCap2 "
            "(the PyPI package `fastcap2` "
         << pairs.front().fastcap.version
         << ") and our 3D finite-volume solver each find the Maxwell matrix with the substrate as ground. Each line "
            "has its layer's minimum width, and its bottom and thickness from the layer table that "
            "`stack::read_stack` derives from the kit's Magic technology file (the `extract` section). Mutual "
            "and both totals must agree within "
         << format("%g", kSecondSolverLimit) << "%.\n\n";

    text << "| Pair | Line | Width (um) | Bottom (um) | Thickness (um) |\n|---|---|---|---|---|\n";
    for (const PairComparison& compared : pairs)
        for (const PairLine* line : {&compared.pair.lower, &compared.pair.upper})
            text << "| " << compared.pair.name << " | " << line->layer << " | " << format("%g", line->width) << " | "
                 << format("%.4f", line->bottom) << " | " << format("%.4f", line->thickness) << " |\n";

    text << "\n## Results\n\n";
    text << "| Pair | Figure | FastCap2 (aF) | Ours (aF) | Difference |\n|---|---|---|---|---|\n";
    for (const PairComparison& compared : pairs) {
        const PairCapacitance& ours = compared.ours.last().capacitance;
        const PairCapacitance& theirs = compared.fastcap.capacitance;
        text << "| " << compared.pair.name << " | mutual | " << format("%.2f", theirs.mutual) << " | "
             << format("%.2f", ours.mutual) << " | " << format("%+.2f%%", compared.mutual_pct()) << " |\n";
        text << "| " << compared.pair.name << " | total " << compared.pair.lower.layer << " | "
             << format("%.2f", theirs.lower_total) << " | " << format("%.2f", ours.lower_total) << " | "
             << format("%+.2f%%", compared.lower_total_pct()) << " |\n";
        text << "| " << compared.pair.name << " | total " << compared.pair.upper.layer << " | "
             << format("%.2f", theirs.upper_total) << " | " << format("%.2f", ours.upper_total) << " | "
             << format("%+.2f%%", compared.upper_total_pct()) << " |\n";
    }
    text << "\nThe worst mutual difference is " << format("%+.2f%%", worst.mutual_pct) << " (" << worst.mutual_pair
         << ") and the worst total difference " << format("%+.2f%%", worst.total_pct) << " (" << worst.total_line
         << "), so the check "
         << (within_limit(worst.mutual_pct, kSecondSolverLimit) && within_limit(worst.total_pct, kSecondSolverLimit)
                 ? "passes"
                 : "fails")
         << ".\n";

    text << "\n## FastCap2\n\n"
            "FastCap2 solves in free space, so the substrate is taken by images: each line has a mirror copy "
            "below z = 0, and the half-space entry between lines i and j is the free-space entry of i and j "
            "less that of i and the image of j. Every face of a line is cut into quads 0.02 um wide at each edge and at the edges of the "
            "other line above or below, growing by 1.3 up to 0.5 um. Each level halves every panel size, and the "
            "run stops at the first level from the third on where no figure moved by 0.2% or more. The "
            "iteration tolerance is 1e-3 and the multipole expansion order "
         << pairs.front().fastcap.order << ", which must move no figure by 0.2% or more against one order higher "
            "on the first level's panels (" ;
    for (std::size_t k = 0; k < pairs.size(); ++k)
        text << (k == 0 ? "" : ", ") << pairs[k].pair.name << " "
             << format("%.3f%%", pairs[k].fastcap.order_change_pct);
    text << "). Panels count the lines and their images.\n\n";
    text << "| Pair | Level | Panel scale | Panels | Mutual (aF) | Total lower (aF) | Total upper (aF) | Move | "
            "Seconds |\n|---|---|---|---|---|---|---|---|---|\n";
    for (const PairComparison& compared : pairs)
        for (std::size_t k = 0; k < compared.fastcap.levels.size(); ++k) {
            const FastCapLevel& level = compared.fastcap.levels[k];
            text << "| " << compared.pair.name << " | " << k + 1 << " | " << format("%g", level.scale) << " | "
                 << level.panels << " | " << format("%.3f", level.capacitance.mutual) << " | "
                 << format("%.3f", level.capacitance.lower_total) << " | "
                 << format("%.3f", level.capacitance.upper_total) << " | "
                 << (k == 0 ? std::string("") : format("%.3f%%", level.change_pct)) << " | "
                 << format("%.1f", level.seconds) << " |\n";
        }

    text << "\n## Our 3D solver\n\n"
            "Both lines cross at their middles, so the mirror planes through both middles cut the domain to a "
            "quarter and the charges are multiplied by 4. The grid starts from a corner cell of "
         << format("%g", limits.corner_cell) << " um with a grading of " << format("%g", limits.grading)
         << ", and every solve meets charge against energy within " << format("%g", 100.0 * limits.charge_energy)
         << "% with at most " << limits.max_unknowns
         << " unknowns. Iterations are those of the conjugate gradient for each line driven. The side walls and the top carry no flux, so the walls are moved out, doubling their "
            "reach past the line ends from "
         << format("%g", kPairFirstReach) << " um, until no figure moves by more than "
         << format("%g", 100.0 * kPairReachSettle) << "% (the last doubling moved ";
    for (std::size_t k = 0; k < pairs.size(); ++k)
        text << (k == 0 ? "" : ", ") << pairs[k].pair.name << " " << format("%.3f%%", pairs[k].ours.change_pct);
    text << ").\n\n";
    text << "| Pair | Reach (um) | Unknowns | Iterations | Charge/energy | Mutual (aF) | Total lower (aF) | Total "
            "upper (aF) | Seconds | MB |\n|---|---|---|---|---|---|---|---|---|---|\n";
    for (const PairComparison& compared : pairs)
        for (const PairReachStep& step : compared.ours.steps) {
            std::string iterations;
            for (int count : step.figures.iterations) iterations += (iterations.empty() ? "" : ", ") + std::to_string(count);
            text << "| " << compared.pair.name << " | " << format("%g", step.far) << " | " << step.figures.unknowns
                 << " | " << iterations << " | " << format("%.3f%%", 100.0 * step.figures.worst_charge_energy)
                 << " | " << format("%.3f", step.capacitance.mutual) << " | "
                 << format("%.3f", step.capacitance.lower_total) << " | "
                 << format("%.3f", step.capacitance.upper_total) << " | " << format("%.1f", step.figures.seconds)
                 << " | " << format("%.0f", step.figures.megabytes) << " |\n";
        }

    text << "\nGenerated by `" << command << "` at commit " << commit << " in " << format("%.0f", wall_seconds)
         << " s of wall time.\n";
    return text.str();
}

}  // namespace xtalk::bench
