#include "bench/capacitance.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include <sys/wait.h>

#include "stack/text.h"

namespace xtalk::bench {

namespace {

using stack::text::format;

// hundredths of the minimum width
long width_key(double multiple) { return std::lround(100.0 * multiple); }

std::string median_text(const std::vector<double>& errors) {
    return errors.empty() ? std::string("none") : format("%.2f%%", median(errors));
}

}  // namespace

double error_pct(double ours, double magic) {
    if (!(magic > 0.0) || !std::isfinite(ours))
        throw std::runtime_error("cannot compare " + std::to_string(ours) + " fF with Magic's " + std::to_string(magic) + " fF");
    return 100.0 * (ours - magic) / magic;
}

double median(std::vector<double> values) {
    if (values.empty()) throw std::runtime_error("median of no values");
    std::sort(values.begin(), values.end());
    std::size_t middle = values.size() / 2;
    return values.size() % 2 ? values[middle] : 0.5 * (values[middle - 1] + values[middle]);
}

bool is_calibration_case(const layout::Case& layout_case, const stack::Stack& stack) {
    if (layout_case.rects.size() != 2) return false;
    const layout::Rect& a = layout_case.rects[0];
    const layout::Rect& b = layout_case.rects[1];
    if (a.layer != b.layer || stack.index(a.layer) < 0) return false;
    const stack::Layer& layer = stack.layer(a.layer);
    auto close = [](double x, double y) { return std::abs(x - y) < 1e-6; };
    bool horizontal = (a.x1 - a.x0) >= (a.y1 - a.y0);
    double width_a = horizontal ? a.y1 - a.y0 : a.x1 - a.x0;
    double width_b = horizontal ? b.y1 - b.y0 : b.x1 - b.x0;
    double gap = horizontal ? std::max(b.y0 - a.y1, a.y0 - b.y1) : std::max(b.x0 - a.x1, a.x0 - b.x1);
    return close(width_a, layer.min_width) && close(width_b, layer.min_width) && close(gap, layer.min_spacing);
}

double width_multiple(const layout::Case& layout_case, const std::string& net, const stack::Stack& stack) {
    std::optional<double> multiple;
    for (const auto& rect : layout_case.rects) {
        if (rect.net != net) continue;
        if (stack.index(rect.layer) < 0)
            throw std::runtime_error(layout_case.name + ": net " + net + " has a wire on " + rect.layer +
                                     ", which the stack lacks");
        double minimum = stack.layer(rect.layer).min_width;
        double width = std::min(rect.x1 - rect.x0, rect.y1 - rect.y0);
        if (!(width > 0.0) || !(minimum > 0.0))
            throw std::runtime_error(layout_case.name + ": net " + net + " has a wire " + format("%g", width) +
                                     " um wide on " + rect.layer + " with a minimum width of " +
                                     format("%g", minimum) + " um");
        double value = width / minimum;
        if (multiple && width_key(*multiple) != width_key(value))
            throw std::runtime_error(layout_case.name + ": net " + net + " has wires of " + width_label(*multiple) +
                                     " and " + width_label(value) + " the minimum width");
        multiple = value;
    }
    if (!multiple) throw std::runtime_error(layout_case.name + ": net " + net + " has no wire to read a width from");
    return *multiple;
}

std::string width_label(double multiple) {
    std::string text = format("%.2f", width_key(multiple) / 100.0);
    while (text.back() == '0') text.pop_back();
    if (text.back() == '.') text.pop_back();
    return text + "x";
}

std::string width_table(const std::vector<NetComparison>& rows) {
    struct Group {
        std::vector<double> total, ground, coupling;
    };
    std::map<long, Group> groups;
    for (const auto& row : rows) {
        if (!(row.width_multiple > 0.0))
            throw std::runtime_error(row.case_name + ": net " + row.net + " has no width multiple");
        Group& group = groups[width_key(row.width_multiple)];
        group.total.push_back(std::abs(error_pct(row.ours_total, row.magic_total)));
        group.ground.push_back(std::abs(error_pct(row.ours_ground, row.magic_ground)));
        if (row.magic_coupling > 0.0)
            group.coupling.push_back(std::abs(error_pct(row.ours_coupling, row.magic_coupling)));
    }
    std::ostringstream text;
    text << "| width | nets | total | ground | coupling |\n|---|---|---|---|---|\n";
    for (const auto& [key, group] : groups)
        text << "| " << width_label(key / 100.0) << " | " << group.total.size() << " | " << median_text(group.total)
             << " | " << median_text(group.ground) << " | " << median_text(group.coupling) << " |\n";
    return text.str();
}

CapacitanceSummary summarise(const std::vector<NetComparison>& rows) {
    if (rows.empty()) throw std::runtime_error("no nets were compared");
    CapacitanceSummary summary;
    std::vector<double> total, predicted, calibration, ground, coupling;
    std::map<std::string, int> cases;
    for (const auto& row : rows) {
        double error = std::abs(error_pct(row.ours_total, row.magic_total));
        total.push_back(error);
        (row.calibration ? calibration : predicted).push_back(error);
        ground.push_back(std::abs(error_pct(row.ours_ground, row.magic_ground)));
        if (row.magic_coupling > 0.0) {
            coupling.push_back(std::abs(error_pct(row.ours_coupling, row.magic_coupling)));
        } else if (row.ours_coupling > 0.0) {
            // Magic couples across no grounded shield; the field solve does, over the top
            ++summary.coupling_without_magic;
            summary.largest_coupling_without_magic =
                std::max(summary.largest_coupling_without_magic, 100.0 * row.ours_coupling / row.ours_total);
        }
        summary.worst_total = std::max(summary.worst_total, error);
        cases[row.case_name] += 1;
    }
    summary.cases = static_cast<int>(cases.size());
    summary.nets = static_cast<int>(rows.size());
    summary.predicted_nets = static_cast<int>(predicted.size());
    summary.total_median = median(total);
    summary.predicted_median = median(predicted);
    summary.calibration_median = calibration.empty() ? 0.0 : median(calibration);
    summary.ground_median = median(ground);
    summary.coupling_median = median(coupling);
    return summary;
}

std::optional<double> unequal_density_error(const std::vector<std::string>& cases,
                                            const std::vector<NetComparison>& rows) {
    if (std::find(cases.begin(), cases.end(), kUnequalDensityCase) == cases.end()) return std::nullopt;
    const NetComparison* victim = nullptr;
    for (const auto& row : rows) {
        if (row.case_name != kUnequalDensityCase || row.net != kUnequalDensityVictim) continue;
        if (victim)
            throw std::runtime_error(kUnequalDensityCase + ": more than one row for the victim " +
                                     kUnequalDensityVictim);
        victim = &row;
    }
    if (!victim)
        throw std::runtime_error(kUnequalDensityCase + " was compared but has no row for the victim " +
                                 kUnequalDensityVictim);
    return std::abs(error_pct(victim->ours_total, victim->magic_total));
}

std::vector<NetComparison> worst(const std::vector<NetComparison>& rows, std::size_t count) {
    std::vector<NetComparison> sorted = rows;
    std::stable_sort(sorted.begin(), sorted.end(), [](const NetComparison& a, const NetComparison& b) {
        return std::abs(error_pct(a.ours_total, a.magic_total)) > std::abs(error_pct(b.ours_total, b.magic_total));
    });
    if (sorted.size() > count) sorted.resize(count);
    return sorted;
}

std::string capacitance_report(const std::vector<NetComparison>& rows, const CapacitanceSummary& summary,
                               const std::string& families, const std::string& command, const std::string& commit,
                               const std::string& calibration, int opensta_lines, double seconds) {
    if (families.empty()) throw std::runtime_error("the report has no family table");
    std::ostringstream text;
    text << "# Capacitance against Magic\n\n";
    text << "Generated by `" << command << "` at commit " << commit << ", in " << format("%.0f", seconds)
         << " s. Every signal net of every listed case is extracted by our quasi-3D engine and by Magic's "
         << "`ext2spice` (style ngspice(), coupling on, cthresh 0) from the same layout, and the totals "
         << "(ground plus coupling) are compared net by net.\n\n";

    text << "| figure | value |\n|---|---|\n";
    text << "| cases | " << summary.cases << " |\n";
    text << "| signal nets | " << summary.nets << " (" << summary.predicted_nets << " predicted, "
         << summary.nets - summary.predicted_nets << " in calibration cases) |\n";
    text << "| median absolute error of the total, all nets | " << format("%.2f", summary.total_median) << "% |\n";
    text << "| the same, predicted nets alone | " << format("%.2f", summary.predicted_median) << "% |\n";
    text << "| the same, calibration cases alone | " << format("%.2f", summary.calibration_median) << "% |\n";
    text << "| median absolute error of the ground part | " << format("%.2f", summary.ground_median) << "% |\n";
    text << "| median absolute error of the coupling part | " << format("%.2f", summary.coupling_median) << "% |\n";
    text << "| worst absolute error of the total | " << format("%.2f", summary.worst_total) << "% |\n";
    text << "| nets with coupling where Magic has none | " << summary.coupling_without_magic;
    if (summary.coupling_without_magic > 0)
        text << " (at most " << format("%.2f", summary.largest_coupling_without_magic) << "% of the net's total)";
    text << " |\n";
    text << "| OpenSTA log lines with Warning or Error | " << opensta_lines << " |\n\n";

    text << "## By family\n\nThe table gives each family's median absolute error of the total, the ground part and the "
         << "coupling part. The histograms below hold the signed error of every net's ground and coupling part. A net "
         << "where Magic finds no coupling is counted on its panel and left out of the coupling histogram and "
         << "median.\n\n"
         << families << "\n";
    for (const auto& name : kHistogramFiles) text << "![" << name << "](" << name << ")\n";
    text << "\n";

    text << "## By width\n\nThe width is the net's wire width as a multiple of its layer's minimum width, and the "
         << "table gives the median absolute errors as above. Wider wires read above Magic, because Magic grows a line "
         << "with width by its plate capacitance alone and keeps its fringe per edge and its sidewall coupling as at "
         << "minimum width, where in a field solve both grow with the width.\n\n"
         << width_table(rows) << "\n";

    text << "## Calibration\n\nThe sidewall shells of each of met1 to met3 are set so that our solve of its "
         << "minimum-width pair at minimum spacing reproduces Magic's `defaultsidewall` coupling, and the rest of its "
         << "band so that an isolated minimum-width line reproduces Magic's area and perimeter figures. The isolated "
         << "line is no case. The minimum pairs are the calibration cases, listed here apart, and every other net is a "
         << "prediction.\n\n"
         << calibration << "\n";

    auto table_header = [&text]() {
        text << "| case | net | ours (fF) | Magic (fF) | error | ground error | coupling error |\n";
        text << "|---|---|---|---|---|---|---|\n";
    };
    auto table_row = [&text](const NetComparison& row) {
        text << "| " << row.case_name << " | " << row.net << " | " << format("%.3f", row.ours_total) << " | "
             << format("%.3f", row.magic_total) << " | " << format("%+.2f%%", error_pct(row.ours_total, row.magic_total))
             << " | " << format("%+.2f%%", error_pct(row.ours_ground, row.magic_ground)) << " | "
             << (row.magic_coupling > 0.0 ? format("%+.2f%%", error_pct(row.ours_coupling, row.magic_coupling)) : "none")
             << " |\n";
    };

    text << "| calibration case | net | ours (fF) | Magic (fF) | error | ground error | coupling error |\n";
    text << "|---|---|---|---|---|---|---|\n";
    for (const auto& row : rows)
        if (row.calibration) table_row(row);

    text << "\n## Worst nets\n\n";
    table_header();
    for (const auto& row : worst(rows, 10)) table_row(row);

    text << "\n## Medians by layer, width and spacing\n\n";
    // the spacing token of the case name, shorter first, so s2 comes before s14
    using Group = std::tuple<std::string, std::string, long, std::size_t, std::string>;
    std::map<Group, std::vector<double>> groups;
    for (const auto& row : rows) {
        std::string spacing;
        auto start = row.case_name.find("_s");
        if (start != std::string::npos) {
            auto end = row.case_name.find('_', start + 1);
            spacing = row.case_name.substr(start + 1, end == std::string::npos ? end : end - start - 1);
        }
        groups[{row.layer, row.family, width_key(row.width_multiple), spacing.size(), spacing}].push_back(
            std::abs(error_pct(row.ours_total, row.magic_total)));
    }
    text << "| group | nets | median absolute error |\n|---|---|---|\n";
    for (const auto& [group, errors] : groups) {
        const auto& [layer, family, width, size, spacing] = group;
        text << "| " << layer << " " << family << " " << width_label(width / 100.0) << (size ? " " + spacing : "")
             << " | " << errors.size() << " | " << format("%.2f%%", median(errors)) << " |\n";
    }
    return text.str();
}

std::string virtual_ground_report(const std::vector<PrunedRecord>& records, const std::vector<NetComparison>& rows) {
    std::map<std::string, int> count;
    std::map<std::string, const PrunedRecord*> largest;
    for (const auto& row : rows) count[row.family] += 0;
    for (const auto& record : records) {
        if (!count.count(record.family))
            throw std::runtime_error("pruned line in family " + record.family + ", which has no compared net");
        if (!(record.coupling >= 0.0) || !(record.share >= 0.0))
            throw std::runtime_error(record.case_name + "/" + record.objective + ": pruned coupling is not a number");
        ++count[record.family];
        auto& best = largest[record.family];
        if (!best || record.coupling > best->coupling) best = &record;
    }

    std::ostringstream text;
    text << "## Virtual ground\n\nA line whose coupling to the objective is under 1% of the objective's own charge "
         << "(equation 1 of the quasi-3D paper) is taken as ground, and the pair is ground on both sides. The totals "
         << "do not move. Each pruned pair is counted once from each side that holds it.\n\n";
    text << "| family | pruned pairs | largest coupling moved to ground |\n|---|---|---|\n";
    for (const auto& [family, number] : count) {
        text << "| " << family << " | " << number << " | ";
        if (largest.count(family)) {
            const PrunedRecord& record = *largest.at(family);
            text << format("%.4f", record.coupling) << " fF, " << format("%.2f", 100.0 * record.share) << "% of "
                 << record.objective << " in " << record.case_name << " (to " << record.net << ")";
        } else {
            text << "none";
        }
        text << " |\n";
    }
    return text.str();
}

void write_comparison_csv(const std::vector<NetComparison>& rows, const std::string& path) {
    std::ofstream output(path);
    if (!output) throw std::runtime_error(path + ": cannot write");
    output << "case,family,layer,net,calibration,ours_total_ff,magic_total_ff,ours_ground_ff,magic_ground_ff,"
              "ours_coupling_ff,magic_coupling_ff,width_multiple\n";
    char line[512];
    for (const auto& row : rows) {
        std::snprintf(line, sizeof line, "%s,%s,%s,%s,%d,%.6f,%.6f,%.6f,%.6f,%.6f,%.6f,%.4f\n", row.case_name.c_str(),
                      row.family.c_str(), row.layer.c_str(), row.net.c_str(), row.calibration ? 1 : 0, row.ours_total,
                      row.magic_total, row.ours_ground, row.magic_ground, row.ours_coupling, row.magic_coupling,
                      row.width_multiple);
        output << line;
    }
}

std::string histogram_python() {
    const char* python = std::getenv("XTALK_PYTHON");
    return python && *python ? python : "/usr/bin/python3";
}

std::string shell_quote(const std::string& text) {
    std::string quoted = "'";
    for (char c : text) quoted += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return quoted + "'";
}

std::string draw_histograms(const std::string& python, const std::string& script, const std::string& csv,
                            const std::string& folder, const std::string& run) {
    namespace fs = std::filesystem;
    if (!fs::is_regular_file(script)) throw std::runtime_error(script + ": no such script");
    if (!fs::is_regular_file(python)) throw std::runtime_error(python + ": no such interpreter for " + script);

    // stale figures would pass the check below after a failed run
    for (const auto& name : kHistogramFiles) fs::remove(fs::path(folder) / name);

    std::string command = shell_quote(python) + " " + shell_quote(script) + " " + shell_quote(csv) + " " +
                          shell_quote(folder) + " --run " + shell_quote(run);
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe) throw std::runtime_error("cannot start " + python);
    std::string table;
    char buffer[512];
    while (std::fgets(buffer, sizeof buffer, pipe)) table += buffer;
    int status = pclose(pipe);
    if (status == -1 || !WIFEXITED(status))
        throw std::runtime_error(script + " did not finish on " + csv);
    if (WEXITSTATUS(status) != 0)
        throw std::runtime_error(script + " failed on " + csv + " with exit status " +
                                 std::to_string(WEXITSTATUS(status)));

    if (table.rfind("| family |", 0) != 0) throw std::runtime_error(script + " printed no family table");
    for (const auto& name : kHistogramFiles)
        if (!fs::is_regular_file(fs::path(folder) / name))
            throw std::runtime_error(script + " wrote no " + (fs::path(folder) / name).string());
    return table;
}

}  // namespace xtalk::bench
