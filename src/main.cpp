#include <CLI/CLI.hpp>

#include <unistd.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <mutex>
#include <set>
#include <sstream>

#include <sys/resource.h>

#include "bench/capacitance.h"
#include "bench/crossings.h"
#include "bench/delay_fit.h"
#include "bench/kit_tables.h"
#include "bench/magic_reference.h"
#include "bench/second_solver.h"
#include "bench/unequal_density.h"
#include "bench/width_check.h"
#include "layout/case.h"
#include "reference/worker.h"
#include "layout/cell_pins.h"
#include "layout/generator.h"
#include "layout/verilog.h"
#include "project/pending.h"
#include "quasi3d/extract.h"
#include "quasi3d/fringe.h"
#include "quasi3d/window3d.h"
#include "stack/calibrate.h"
#include "stack/calibration_cache.h"
#include "stack/stack.h"
#include "xtalk/cost.h"
#include "xtalk/sweep_command.h"
#include "spice/cell_compare.h"
#include "spice/cell_extraction.h"
#include "spice/deck.h"
#include "spice/run_cache.h"
#include "spice/session.h"
#include "views/magic_netlist.h"
#include "views/opensta.h"
#include "views/spef.h"
#include "views/spef_coupling.h"

namespace fs = std::filesystem;
using namespace xtalk;

namespace {

const char* const kFittedPermittivity =
    "Each of li1 to met3 carries fitted permittivities. Every line has a sidewall shell half the minimum spacing "
    "wide on either side, from the bottom of its level to the bottom of the level above, so two lines at minimum "
    "spacing fill the gap between them with their shells. The shells are set so that a minimum-width pair at minimum "
    "spacing reproduces Magic's `defaultsidewall` coupling, and the rest of the level's band so that an isolated "
    "minimum-width line reproduces Magic's `defaultareacap` x width + 2 x `defaultperimeter`. li1 has one value for "
    "its shells and band, set on its sidewall figure alone, because its band would need about 17 to carry its "
    "perimeter figure. met4 and met5 carry no case wire and keep the permittivity of the gap below them. The fits are "
    "repeated until no value moves by more than 1e-4, on grids refined to 0.2% between charge and energy. A fitted "
    "value outside 2.5 to 8 stops the run.";

const std::vector<std::string> kCells = {"dfrtp_4", "dlxtp_1", "sdfxbp_1", "edfxtp_1", "dlclkp_1", "sdlclkp_4"};

std::string pdk_root() {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set");
    return root;
}

struct Setup {
    stack::Stack stack;
    std::vector<stack::Calibration> calibrations;
};

const std::string kCrossingTable = "tech/sky130/crossing-extension.csv";

// The tool's own tree holds its tables, scripts, decks and default case lists.
// It is set in main, and --data names another copy.
std::string tree;

// The tree that holds the running binary, else the source root CMake built
// in. A copy of the project with its build folder, as signoff makes for each
// fault, so reads its own files even when its binary is not rebuilt.
std::string default_tree() {
    std::error_code error;
    fs::path self = fs::read_symlink("/proc/self/exe", error);
    if (!error)
        for (fs::path folder = self.parent_path(); folder != folder.parent_path(); folder = folder.parent_path())
            if (fs::is_regular_file(folder / kCrossingTable)) return folder.string();
    return XTALK_SOURCE_DIR;
}

std::string tree_file(const std::string& relative) {
    fs::path path = fs::path(tree) / relative;
    if (!fs::is_regular_file(path))
        throw std::runtime_error(path.string() + ": not found in the tool's tree " + tree +
                                 " (the tree that holds the binary, the source root it was built from, or --data)");
    return path.string();
}

// set from --cache before any command runs
std::string calibration_cache = "build/cache";

// Where a case list stands. When an error ends a command during a list, main
// prints where the list stopped and what it had written by then.
class CaseProgress {
public:
    void begin(const std::vector<std::string>& names, const std::string& folder) {
        names_ = names;
        folder_ = folder;
        index_ = 0;
        written_ = 0;
        partial_.clear();
        running_ = true;
    }

    // a case checked before any is written
    void at(std::size_t index) {
        index_ = index;
        partial_.clear();
    }

    // a case whose files are written once every case before it has been, named on stderr
    void start(std::size_t index) {
        at(index);
        written_ = index;
        std::cerr << "case " + std::to_string(index + 1) + " of " + std::to_string(names_.size()) + ": " +
                         names_[index] + "\n";
    }

    void wrote(const std::string& path) { partial_.push_back(path); }

    void finish() { running_ = false; }

    // empty when no list is running
    std::string stopped() const {
        if (!running_) return "";
        std::string text = "stopped at case " + std::to_string(index_ + 1) + " of " + std::to_string(names_.size()) +
                           " (" + names_[index_] + ")";
        if (written_ == 0 && partial_.empty()) return text + ", before any file was written";
        text += ", after writing ";
        if (written_ == 1) text += "the files of case 1 (" + names_[0] + ") in " + folder_;
        if (written_ > 1)
            text += "the files of cases 1 to " + std::to_string(written_) + " (" + names_[0] + " to " +
                    names_[written_ - 1] + ") in " + folder_;
        for (std::size_t k = 0; k < partial_.size(); ++k)
            text += (k == 0 ? (written_ > 0 ? ", and of this case " : "") : ", ") + partial_[k];
        return text;
    }

private:
    std::vector<std::string> names_;
    std::string folder_;
    std::size_t index_ = 0;
    std::size_t written_ = 0;  // cases whose files are all written
    std::vector<std::string> partial_;
    bool running_ = false;
};

CaseProgress case_progress;

Setup load_stack(const std::string& kit) {
    Setup setup;
    setup.stack = stack::read_stack(stack::kit_paths(pdk_root(), kit));
    setup.calibrations = stack::calibrate_cached(setup.stack, calibration_cache, std::cerr).calibrations;
    return setup;
}

// the committed delta_w table, refused when it was made from another kit
quasi3d::CrossingTable load_crossings(const Setup& setup, const std::string& path) {
    quasi3d::CrossingTable table = quasi3d::read_crossing_table(path);
    quasi3d::require_kit(table, setup.stack.sources);
    return table;
}

std::vector<std::string> read_list(const std::string& path) {
    std::ifstream input(path);
    if (!input) throw std::runtime_error(path + ": cannot open the case list");
    std::vector<std::string> names;
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        line.erase(0, line.find_first_not_of(" \t\r"));
        line.erase(line.find_last_not_of(" \t\r") + 1);
        // crosstalk nets are read by the sweep
        if (line.rfind("crosstalk ", 0) == 0) continue;
        if (line.find_first_of(" \t") != std::string::npos)
            throw std::runtime_error(path + ":" + std::to_string(number) + ": '" + line +
                                     "' is not a case name (one case a line, or 'crosstalk CASE VICTIM AGGRESSOR')");
        if (!line.empty()) names.push_back(line);
    }
    if (names.empty()) throw std::runtime_error(path + ": the case list is empty");
    return names;
}

std::vector<std::string> case_paths(const std::string& list) {
    std::vector<std::string> paths;
    fs::path folder = fs::path(list).parent_path();
    for (const auto& name : read_list(list)) paths.push_back((folder / (name + ".case")).string());
    return paths;
}

std::string shell_line(const std::string& command) {
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe) return "";
    char buffer[256];
    std::string text;
    while (fgets(buffer, sizeof buffer, pipe)) text += buffer;
    pclose(pipe);
    while (!text.empty() && (text.back() == '\n' || text.back() == '\r')) text.pop_back();
    return text;
}

// single-quoted for the shell
std::string shell_quoted(const std::string& text) {
    std::string result = "'";
    for (char letter : text) result += letter == '\'' ? std::string("'\\''") : std::string(1, letter);
    return result + "'";
}

// the commit of the tool's tree, wherever the tool runs from
std::string commit_name() {
    std::string git = "git -C " + shell_quoted(tree) + " ";
    std::string commit = shell_line(git + "rev-parse --short=12 HEAD 2>/dev/null");
    if (commit.empty()) return "unknown (not a git checkout)";
    if (!shell_line(git + "status --porcelain --untracked-files=no -- src tests decks sta scripts tech 2>/dev/null").empty())
        commit += " with uncommitted changes";
    return commit;
}

// a listed case, read and with its netlist made
struct ListedCase {
    std::string path;
    layout::Case layout_case;
    std::string verilog;
};

// Every case of the list is read and its netlist made before anything is
// written, so a bad cell or pin stops the list with no file written.
std::vector<ListedCase> checked_cases(const std::string& list, const layout::CellPins& pins,
                                      const std::string& folder) {
    std::vector<std::string> paths = case_paths(list);
    std::vector<std::string> names;
    for (const auto& path : paths) names.push_back(fs::path(path).stem().string());
    case_progress.begin(names, folder);
    std::vector<ListedCase> cases;
    for (std::size_t k = 0; k < paths.size(); ++k) {
        case_progress.at(k);
        ListedCase listed{paths[k], layout::read_case(paths[k]), ""};
        try {
            listed.verilog = layout::verilog_text(listed.layout_case, pins);
        } catch (const std::exception& error) {
            throw std::runtime_error(paths[k] + ": " + error.what());
        }
        cases.push_back(std::move(listed));
    }
    case_progress.finish();
    return cases;
}

struct CaseViews {
    layout::Case layout_case;
    quasi3d::Extraction extraction;
    std::string spef;
    std::string verilog;
    std::vector<xtalk::views::GroundShift> ground_shifts;
};

// Both views go to temporaries beside them and are renamed into place once
// both are whole, so a case that fails leaves neither.
CaseViews write_views(const ListedCase& listed, const Setup& setup, const quasi3d::CrossingTable& crossings,
                      quasi3d::SectionCache& cache, const fs::path& out) {
    CaseViews views;
    views.layout_case = listed.layout_case;
    const std::string& name = views.layout_case.name;
    quasi3d::ExtractOptions options;
    options.crossings = &crossings;
    views.extraction = quasi3d::extract(views.layout_case, setup.stack, cache, options);
    xtalk::views::SpefDesign design = quasi3d::assemble_spef(views.layout_case, setup.stack, views.extraction, 10.0, &views.ground_shifts);
    fs::path folder = out / name;
    stack::make_folder(folder.string(), "SPEF and Verilog of case " + name);
    views.spef = (folder / (name + ".spef")).string();
    views.verilog = (folder / (name + ".v")).string();

    const std::string part = ".part." + std::to_string(::getpid());
    try {
        xtalk::views::write_spef(design, views.spef + part);
        std::ofstream output(views.verilog + part);
        output << listed.verilog;
        output.close();
        if (!output) throw std::runtime_error(views.verilog + part + ": cannot write the Verilog netlist");
        fs::rename(views.spef + part, views.spef);
        fs::rename(views.verilog + part, views.verilog);
    } catch (...) {
        std::error_code ignored;
        fs::remove(views.spef + part, ignored);
        fs::remove(views.verilog + part, ignored);
        throw;
    }
    case_progress.wrote(views.spef);
    case_progress.wrote(views.verilog);
    return views;
}

int run_stack(const std::string& kit, const std::string& report) {
    Setup setup = load_stack(kit);
    std::string fringe = quasi3d::fringe_report(quasi3d::fringe_comparison(setup.stack));
    std::string text = stack::stack_report(setup.stack) + "\n## Fitted permittivity\n\n" + kFittedPermittivity +
                       "\n\n" + stack::calibration_report(setup.calibrations) + "\n## Fringe shielding\n\n" + fringe +
                       "\nGenerated by `xtalk stack` at commit " + commit_name() + ".\n";
    std::cout << text;
    if (!report.empty()) {
        std::ofstream output(report);
        output << text;
        if (!output) throw std::runtime_error(report + ": cannot write the report");
    }
    return 0;
}

int run_generate(const std::string& kit, const std::string& out) {
    stack::Stack stack = stack::read_stack(stack::kit_paths(pdk_root(), kit));
    std::vector<layout::LayerRule> rules;
    for (const auto& [name, horizontal] : {std::pair{"met1", true}, std::pair{"met2", false}, std::pair{"met3", true}}) {
        const stack::Layer& layer = stack.layer(name);
        rules.push_back({name, layer.min_width, layer.min_spacing, horizontal});
    }
    auto cases = layout::generate_all(rules);
    layout::write_cases(cases, out);
    std::ofstream all((fs::path(out) / "all.list").string());
    for (const auto& layout_case : cases) all << layout_case.name << "\n";
    if (!all) throw std::runtime_error(out + "/all.list: cannot write");
    std::cout << "wrote " << cases.size() << " cases into " << out << "\n";
    return 0;
}

std::string file_text(const fs::path& path) {
    std::ifstream input(path, std::ios::binary);
    if (!input) throw std::runtime_error(path.string() + ": cannot open");
    std::ostringstream text;
    text << input.rdbuf();
    return text.str();
}

// The SDF of each crosstalk case as the sweep wrote it, put beside the SPEF
// it was made with, which must equal the one just written.
void place_sdf(const std::string& case_name, const fs::path& sweeps, const CaseViews& views) {
    fs::path swept = sweeps / "views" / case_name;
    if (file_text(swept / (case_name + ".spef")) != file_text(views.spef))
        throw std::runtime_error(case_name + ": the sweep's SPEF differs from this extraction's, so run the sweep again");
    fs::path sdf = swept / (case_name + ".sdf");
    fs::path placed = fs::path(views.spef).parent_path() / (case_name + ".sdf");
    fs::remove(placed);
    if (!fs::exists(sdf)) {
        std::cout << case_name << ": no SDF, every net of the case is left out (see the sweep's output)\n";
        return;
    }
    fs::copy_file(sdf, placed.string() + ".part");
    fs::rename(placed.string() + ".part", placed);
    std::cout << case_name << ": " << placed.string() << "\n";
}

int run_sheets(const std::string& kit, const std::string& list, const std::string& out, const std::string& sweeps) {
    std::set<std::string> crosstalk_cases;
    if (!sweeps.empty())
        for (const auto& net : crosstalk::crosstalk_nets(list)) crosstalk_cases.insert(net.case_name);
    auto pins = layout::read_cell_pins(xtalk::views::kit_liberty(), kCells);
    std::vector<ListedCase> cases = checked_cases(list, pins, out);
    std::string table = tree_file(kCrossingTable);
    Setup setup = load_stack(kit);
    quasi3d::CrossingTable crossings = load_crossings(setup, table);
    quasi3d::SectionCache cache;
    std::vector<std::string> names;
    for (const auto& listed : cases) names.push_back(listed.layout_case.name);
    // largest ground moves of reciprocal coupling, in fF and as a share
    std::string by_value = "none", by_share = "none";
    double largest_value = 0.0, largest_share = 0.0;
    double femtofarads = setup.stack.liberty.cap_unit_pf * 1e3;
    case_progress.begin(names, out);
    for (std::size_t k = 0; k < cases.size(); ++k) {
        case_progress.start(k);
        CaseViews views = write_views(cases[k], setup, crossings, cache, out);
        std::cout << views.layout_case.name << ": " << views.spef << "\n";
        if (crosstalk_cases.count(views.layout_case.name)) place_sdf(views.layout_case.name, sweeps, views);
        for (const auto& shift : views.ground_shifts) {
            double share = shift.ground > 0.0 ? std::abs(shift.difference) / shift.ground : 0.0;
            char text[200];
            std::snprintf(text, sizeof text, "%s net %s, %+.4f fF of %.4f fF (%.3f%%)", views.layout_case.name.c_str(),
                          shift.net.c_str(), -shift.difference * femtofarads, shift.ground * femtofarads, 100.0 * share);
            if (std::abs(shift.difference) > largest_value) {
                largest_value = std::abs(shift.difference);
                by_value = text;
            }
            if (share > largest_share) {
                largest_share = share;
                by_share = text;
            }
        }
    }
    case_progress.finish();
    std::cout << "largest ground move in fF: " << by_value << "\n";
    std::cout << "largest ground move as a share: " << by_share << "\n";
    std::cout << "field solves " << cache.solves() << ", cache hits " << cache.hits() << "\n";
    return 0;
}

// every SPEF of a list as written by sheets, each coupling cap in both nets
int run_spef_check(const std::string& list, const std::string& folder) {
    int files = 0, pairs = 0, unreciprocal = 0, totals = 0;
    for (const auto& name : read_list(list)) {
        auto check = xtalk::views::check_spef((fs::path(folder) / name / (name + ".spef")).string());
        for (const auto& line : xtalk::views::describe(check)) std::cout << name << ": " << line << "\n";
        ++files;
        pairs += check.coupling_pairs;
        unreciprocal += check.unreciprocal();
        totals += static_cast<int>(check.totals.size());
    }
    std::printf("spef_files = %d\n", files);
    std::printf("spef_coupling_pairs = %d\n", pairs);
    std::printf("spef_unreciprocal_caps = %d\n", unreciprocal);
    std::printf("spef_total_mismatches = %d\n", totals);
    return unreciprocal == 0 && totals == 0 ? 0 : 1;
}

int run_capacitance(const std::string& kit, const std::string& list, const std::string& report,
                    const std::string& work, const std::string& python, const std::string& command) {
    auto started = std::chrono::steady_clock::now();
    bench::WidthCheck width = bench::run_width_check(stack::read_stack(stack::kit_paths(pdk_root(), kit)), python,
                                                     tree_file("scripts/fastcap_line.py"), work + "/width");
    auto pins = layout::read_cell_pins(xtalk::views::kit_liberty(), kCells);
    std::vector<ListedCase> cases = checked_cases(list, pins, work);
    std::string magic_script = tree_file("scripts/magic_extract.tcl");
    std::string sta_script = tree_file("sta/read_parasitics.tcl");
    std::string histogram_script = tree_file("scripts/histograms.py");
    std::string table = tree_file(kCrossingTable);
    Setup setup = load_stack(kit);
    quasi3d::CrossingTable crossings = load_crossings(setup, table);
    quasi3d::SectionCache cache;

    std::vector<bench::NetComparison> rows;
    std::vector<bench::PrunedRecord> pruned;
    std::vector<std::string> compared;
    int opensta_lines = 0;
    std::vector<std::string> names;
    for (const auto& listed : cases) names.push_back(listed.layout_case.name);
    case_progress.begin(names, work);
    for (std::size_t k = 0; k < cases.size(); ++k) {
        case_progress.start(k);
        CaseViews views = write_views(cases[k], setup, crossings, cache, fs::path(work) / "views");
        const layout::Case& layout_case = views.layout_case;
        compared.push_back(layout_case.name);

        std::string magic_folder = (fs::path(work) / "magic" / layout_case.name).string();
        stack::make_folder(magic_folder, "Magic's extraction of case " + layout_case.name);
        case_progress.wrote(magic_folder);
        std::string netlist = xtalk::views::run_magic(layout_case, magic_folder, magic_script);
        std::set<std::string> supplies;
        for (const auto& net : layout_case.nets)
            if (net.supply) supplies.insert(net.name);
        auto magic = xtalk::views::magic_net_totals(xtalk::views::read_ext2spice(netlist), supplies);

        for (const auto& pair : quasi3d::pruned_pairs(views.extraction))
            pruned.push_back({layout_case.name, layout_case.family, pair.objective, pair.net, pair.coupling, pair.share,
                              pair.mirrored});

        bool calibration = bench::is_calibration_case(layout_case, setup.stack);
        for (const auto& [name, ours] : views.extraction.nets) {
            auto found = magic.find(name);
            if (found == magic.end()) throw std::runtime_error(layout_case.name + ": Magic has no net " + name);
            std::string layer;
            for (const auto& rect : layout_case.rects)
                if (rect.net == name) layer = rect.layer;
            rows.push_back({layout_case.name, layout_case.family, layer, name, calibration, ours.total(), ours.ground,
                            ours.coupling_sum(), found->second.total, found->second.ground, found->second.coupling,
                            bench::width_multiple(layout_case, name, setup.stack)});
        }

        std::string sta_log = (fs::path(work) / "views" / layout_case.name / "sta.log").string();
        case_progress.wrote(sta_log);
        auto sta = xtalk::views::run_opensta(sta_script, xtalk::views::kit_liberty(), views.verilog, layout_case.name,
                                             views.spef, sta_log);
        // a failed read with no message line still counts once
        int found = static_cast<int>(sta.problems.size() + sta.unannotated_nets.size());
        if (!sta.passed() && found == 0) found = 1;
        opensta_lines += found;
        for (const auto& line : sta.problems) std::cerr << layout_case.name << ": " << line << "\n";
        for (const auto& net : sta.unannotated_nets) std::cerr << layout_case.name << ": net not annotated: " << net << "\n";
    }
    case_progress.finish();

    bench::CapacitanceSummary summary = bench::summarise(rows);
    std::optional<double> unequal_density = bench::unequal_density_error(compared, rows);
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    stack::make_folder(work, "net table of the capacitance bench");
    std::string csv = (fs::path(work) / "nets.csv").string();
    bench::write_comparison_csv(rows, csv);

    std::string commit = commit_name();
    fs::path figures = report.empty() ? fs::path(work) : fs::path(report).parent_path();
    if (figures.empty()) figures = ".";
    stack::make_folder(figures.string(), "histograms of the capacitance report");
    std::cerr << "drawing the histograms into " << figures.string() << std::endl;
    std::string families = bench::draw_histograms(bench::histogram_python(), histogram_script, csv,
                                                  figures.string(), command + " at commit " + commit);

    std::string text = bench::capacitance_report(rows, summary, families, command, commit,
                                                 stack::calibration_report(setup.calibrations), opensta_lines, seconds);
    text += "\n" + bench::virtual_ground_report(pruned, rows);
    text += "\n" + width.section;

    if (!report.empty()) {
        std::ofstream output(report);
        if (!output) throw std::runtime_error(report + ": cannot write the report");
        output << text;
    }

    std::printf("cases = %d\n", summary.cases);
    std::printf("nets = %d\n", summary.nets);
    std::printf("total_median_error_pct = %.4f\n", summary.total_median);
    std::printf("predicted_median_error_pct = %.4f\n", summary.predicted_median);
    std::printf("calibration_median_error_pct = %.4f\n", summary.calibration_median);
    std::printf("ground_median_error_pct = %.4f\n", summary.ground_median);
    std::printf("coupling_median_error_pct = %.4f\n", summary.coupling_median);
    std::printf("worst_error_pct = %.4f\n", summary.worst_total);
    if (unequal_density) std::printf("unequal_density_error_pct = %.4f\n", *unequal_density);
    std::printf("opensta_message_lines = %d\n", opensta_lines);
    std::printf("coupling_without_magic_nets = %d\n", summary.coupling_without_magic);
    std::printf("pruned_pairs = %zu\n", pruned.size());
    std::printf("field_solves = %ld\n", cache.solves());
    std::printf("width_worst_difference_pct = %.4f\n", std::abs(width.worst.difference_pct));
    return 0;
}

int run_unequal_density(const std::string& kit, const std::string& case_path, const std::string& victim,
                        const std::string& report, const std::string& work, const std::string& command) {
    std::string table = tree_file(kCrossingTable);
    std::string magic_script = tree_file("scripts/magic_extract.tcl");
    layout::Case layout_case = layout::read_case(case_path);
    Setup setup = load_stack(kit);
    quasi3d::CrossingTable crossings = load_crossings(setup, table);
    quasi3d::SectionCache cache;

    bench::UnequalDensity result;
    result.case_name = layout_case.name;
    result.victim = victim;
    quasi3d::ExtractOptions options;
    options.crossings = &crossings;
    quasi3d::Extraction extraction = quasi3d::extract(layout_case, setup.stack, cache, options);
    auto ours = extraction.nets.find(victim);
    if (ours == extraction.nets.end()) throw std::runtime_error(case_path + ": no signal net " + victim);
    result.ours_total = ours->second.total();
    result.ours_ground = ours->second.ground;
    result.ours_coupling = ours->second.coupling_sum();

    std::string netlist = xtalk::views::run_magic(layout_case, (fs::path(work) / "magic" / layout_case.name).string(),
                                                  magic_script);
    for (const auto& net : layout_case.nets)
        if (net.supply) result.supplies.insert(net.name);
    auto magic = xtalk::views::magic_net_totals(xtalk::views::read_ext2spice(netlist), result.supplies);
    auto found = magic.find(victim);
    if (found == magic.end()) throw std::runtime_error(layout_case.name + ": Magic has no net " + victim);
    result.magic_total = found->second.total;

    // At the crossings' own grading (0.15 from a 0.005 um corner) the window needs 6.4 million unknowns, past the
    // 3D limit, so the window takes a coarser grading that still meets the 1% charge check.
    field::Limits3 limits;
    limits.corner_cell = 0.01;
    limits.grading = 0.3;
    result.far = 10.0;
    result.corner_cell = limits.corner_cell;
    result.grading = limits.grading;
    std::cerr << "3D solve of the window of " << victim << " in " << layout_case.name << "\n";
    result.window = quasi3d::solve_window(setup.stack, layout_case, victim, limits, result.far);
    struct rusage usage {};
    getrusage(RUSAGE_SELF, &usage);
    result.peak_megabytes = usage.ru_maxrss / 1024.0;

    double error_3d = bench::window_error_pct(result);
    double error_magic = bench::magic_error_pct(result);
    std::string text = bench::unequal_density_report(result, command, commit_name());
    if (!report.empty()) {
        std::ofstream output(report);
        if (!output) throw std::runtime_error(report + ": cannot write the report");
        output << text;
    }
    std::printf("ours_total_ff = %.6f\n", result.ours_total);
    std::printf("window_total_ff = %.6f\n", result.window.total);
    std::printf("magic_total_ff = %.6f\n", result.magic_total);
    std::printf("window_error_pct = %.4f\n", std::abs(error_3d));
    std::printf("window_signed_error_pct = %.4f\n", error_3d);
    std::printf("magic_signed_error_pct = %.4f\n", error_magic);
    std::printf("window_unknowns = %ld\n", result.window.figures.unknowns);
    std::printf("window_charge_energy_pct = %.4f\n", 100.0 * result.window.figures.worst_charge_energy);
    std::printf("window_seconds = %.1f\n", result.window.figures.seconds);
    std::printf("peak_memory_mb = %.0f\n", result.peak_megabytes);
    return 0;
}

std::vector<quasi3d::CrossingGeometry> chosen_geometries(const stack::Stack& stack,
                                                         const std::vector<std::string>& names) {
    std::vector<quasi3d::CrossingGeometry> all = quasi3d::crossing_geometries(stack);
    if (names.empty()) return all;
    std::vector<quasi3d::CrossingGeometry> chosen;
    for (const auto& name : names) {
        auto found = std::find_if(all.begin(), all.end(), [&](const auto& geometry) { return geometry.name() == name; });
        if (found == all.end()) throw std::runtime_error("no crossing geometry " + name);
        chosen.push_back(*found);
    }
    return chosen;
}

int run_calibrate_crossings(const std::string& kit, const std::vector<std::string>& names, const std::string& out,
                            int jobs, const std::string& command) {
    auto started = std::chrono::steady_clock::now();
    Setup setup = load_stack(kit);
    auto table = bench::calibrate_crossings(setup.stack, chosen_geometries(setup.stack, names), jobs, command);
    quasi3d::write_crossing_table(table, out);
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    long largest = 0;
    double solve_seconds = 0.0;
    for (const auto& [geometry, points] : table.geometries)
        for (const auto& point : points) {
            largest = std::max(largest, point.unknowns);
            solve_seconds += point.seconds;
        }
    std::printf("geometries = %zu\n", table.geometries.size());
    std::printf("largest_unknowns = %ld\n", largest);
    std::printf("solve_seconds = %.1f\n", solve_seconds);
    std::printf("wall_seconds = %.1f\n", seconds);
    return 0;
}

// geometry:pitch, or geometry:isolated
std::pair<std::string, double> parse_point(const std::string& text) {
    auto colon = text.rfind(':');
    if (colon == std::string::npos) throw std::runtime_error("point " + text + " is not GEOMETRY:PITCH");
    std::string pitch = text.substr(colon + 1);
    if (pitch == "isolated") return {text.substr(0, colon), 0.0};
    std::size_t used = 0;
    double value = 0.0;
    try {
        value = std::stod(pitch, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != pitch.size() || !(value > 0.0)) throw std::runtime_error("point " + text + " has no valid pitch");
    return {text.substr(0, colon), value};
}

int run_filling_factor(const std::string& kit, const std::string& table_path, const std::vector<std::string>& names,
                       const std::string& recompute, const std::string& report, int jobs,
                       const std::string& command) {
    quasi3d::CrossingTable table = quasi3d::read_crossing_table(table_path);
    Setup setup = load_stack(kit);
    quasi3d::require_kit(table, setup.stack.sources);

    std::vector<quasi3d::CrossingCell> cells;
    for (const auto& geometry : chosen_geometries(setup.stack, names))
        for (const auto& cell : bench::predicted_cells(geometry)) cells.push_back(cell);

    // the table point solved afresh runs beside the cells
    std::vector<bench::CellComparison> compared(cells.size());
    quasi3d::CrossingPoint recomputed;
    double recomputed_error = 0.0;
    bool recompute_point = !recompute.empty();
    std::pair<std::string, double> point;
    if (recompute_point) point = parse_point(recompute);
    field::Limits3 limits = bench::crossing_limits();

    auto studied = chosen_geometries(setup.stack, names);
    bench::SolveProgress progress(cells.size() + studied.size() + (recompute_point ? 1 : 0));
    std::vector<std::function<void()>> tasks;
    for (std::size_t k = 0; k < cells.size(); ++k)
        tasks.push_back([&, k] {
            progress.start(cells[k].name());
            quasi3d::SectionCache cache;
            compared[k] = bench::compare_cell(setup.stack, cells[k], table, cache, limits);
            progress.done(cells[k].name());
        });
    if (recompute_point)
        tasks.push_back([&] {
            std::string name = "table point " + recompute;
            progress.start(name);
            auto geometry = chosen_geometries(setup.stack, {point.first}).front();
            recomputed = bench::table_point(setup.stack, geometry, point.second == 0.0, point.second, limits);
            progress.done(name);
        });
    std::vector<bench::ReachStudy> reaches(studied.size());
    for (std::size_t k = 0; k < studied.size(); ++k)
        tasks.insert(tasks.begin(), [&, k] {
            std::string name = studied[k].name() + " isolated, reach study";
            progress.start(name);
            reaches[k] = bench::isolated_reach(setup.stack, studied[k], limits);
            progress.done(name);
        });
    bench::run_tasks(tasks, jobs);

    if (recompute_point) {
        const auto& points = table.points(chosen_geometries(setup.stack, {point.first}).front().objective_layer,
                                          chosen_geometries(setup.stack, {point.first}).front().crossing_layer);
        auto found = std::find_if(points.begin(), points.end(), [&](const auto& entry) {
            return entry.isolated == (point.second == 0.0) && std::abs(entry.pitch - point.second) < 1e-9;
        });
        if (found == points.end()) throw std::runtime_error("the table has no point " + recompute);
        recomputed_error = bench::point_error(*found, recomputed);
    }

    auto printed = bench::printed_rows(setup.stack, table);
    std::string text = bench::filling_factor_report(table, printed, compared, recompute_point ? &recomputed : nullptr,
                                                    recomputed_error, reaches, command, commit_name());
    if (!report.empty()) {
        std::ofstream output(report);
        if (!output) throw std::runtime_error(report + ": cannot write the report");
        output << text;
    }

    int misses = 0;
    long largest = 0;
    double megabytes = 0.0;
    for (const auto& cell : compared) {
        misses += cell.miss() ? 1 : 0;
        largest = std::max(largest, cell.figures.unknowns);
        megabytes = std::max(megabytes, cell.figures.megabytes);
        std::fprintf(stderr, "cell %s total %+.2f%% coupling %+.2f%%%s\n", cell.name.c_str(), cell.total_error(),
                    cell.coupling_error(), cell.miss() ? " miss" : "");
    }
    std::printf("cells = %zu\n", compared.size());
    std::printf("cell_misses = %d\n", misses);
    std::printf("total_median_error_pct = %.4f\n", bench::median_total_error(compared));
    if (recompute_point) std::printf("table_point_error_pct = %.4f\n", recomputed_error);
    double isolated_error = 0.0;
    for (const auto& study : reaches) {
        isolated_error = std::max(isolated_error, bench::isolated_error(table, study));
        std::printf("%s_isolated_reach_um = %g\n", study.geometry.name().c_str(), study.used().reach);
    }
    if (!reaches.empty()) std::printf("isolated_point_error_pct = %.4f\n", isolated_error);
    std::printf("largest_unknowns = %ld\n", largest);
    std::printf("largest_megabytes = %.1f\n", megabytes);
    return 0;
}

// the six cells extracted from the kit's layout, once a process
std::string extracted_cells(const std::string& kit) {
    static std::map<std::string, std::string> extracted;
    auto found = extracted.find(kit);
    if (found != extracted.end()) return found->second;
    const std::string netlist = spice::extracted_cells(stack::kit_paths(pdk_root(), kit), calibration_cache,
                                                       tree_file("scripts/magic_cell_extract.tcl"));
    extracted[kit] = netlist;
    return netlist;
}

// Inside signoff our extraction must be the netlist that signoff simulates,
// so a bench stops before any run on a difference.
void require_signoff_cells(const std::string& kit, bool against_signoff) {
    if (!against_signoff) return;
    const char* signoff_netlist = std::getenv("SIGNOFF_NETLIST");
    if (!signoff_netlist || !*signoff_netlist)
        throw std::runtime_error("--against-signoff needs SIGNOFF_NETLIST, which signoff sets for a bench with cells");
    spice::compare_cell_netlists(extracted_cells(kit), signoff_netlist, spice::kKitCells);
    std::cerr << "cells: our extraction of " << spice::kKitCells.size() << " cells matches " << signoff_netlist << "\n";
}

// the tool as the sweep and cost commands see it, read once the flags are parsed
crosstalk::Tool crosstalk_tool(const std::string& kit) {
    crosstalk::Tool tool;
    tool.tree = tree;
    tool.cache = calibration_cache;
    tool.crossing_table = kCrossingTable;
    tool.file = tree_file;
    tool.stack = [kit]() { return load_stack(kit).stack; };
    tool.crossings = [](const stack::Stack& stack, const std::string& path) {
        return load_crossings({stack, {}}, path);
    };
    tool.commit = commit_name;
    tool.cell_pins = []() { return layout::read_cell_pins(xtalk::views::kit_liberty(), kCells); };
    tool.cells = [kit]() { return extracted_cells(kit); };
    return tool;
}

int run_pending_check(const std::string& config_path, const std::string& pending_path) {
    // signoff reads an include from the project's root, which is the tool's tree
    const std::string config = fs::absolute(config_path).string();
    const std::string pending = fs::absolute(pending_path).string();
    fs::current_path(tree);
    auto rows = project::read_pending(pending);
    auto specs = project::spec_rows(config);
    std::string name = project::configuration_name(config);
    auto held = project::accuracy_rows_pending(rows, specs, name);
    for (const auto& row : held)
        std::cerr << pending_path << ":" << row.line << ": accuracy row on the pending list: " << row.key << "\n";
    std::cout << rows.size() << " pending rows, " << specs.size() << " spec rows, " << held.size()
              << " accuracy rows pending\n";
    return held.empty() ? 0 : 1;
}

int run_second_solver(const std::string& kit, const std::string& python, const std::string& script,
                      const std::string& report, const std::string& work, int jobs, const std::string& command) {
    auto started = std::chrono::steady_clock::now();
    bench::probe_fastcap(python, script);
    stack::Stack stack = stack::read_stack(stack::kit_paths(pdk_root(), kit));
    fs::create_directories(work);

    std::vector<bench::PairComparison> pairs;
    for (const auto& pair : bench::second_solver_pairs(stack)) pairs.push_back({pair, {}, {}});
    field::Limits3 limits = bench::pair_limits();
    std::vector<std::function<void()>> tasks;
    for (std::size_t k = 0; k < pairs.size(); ++k) {
        tasks.push_back([&, k] { pairs[k].ours = bench::solve_pair(pairs[k].pair, limits); });
        tasks.push_back([&, k] {
            std::string log = (fs::path(work) / (pairs[k].pair.name + ".fastcap.log")).string();
            pairs[k].fastcap = bench::run_fastcap(python, script, pairs[k].pair, log);
        });
    }
    bench::run_tasks(tasks, jobs);

    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    std::string text = bench::second_solver_report(pairs, limits, command, commit_name(), seconds);
    if (!report.empty()) {
        std::ofstream output(report);
        if (!output) throw std::runtime_error(report + ": cannot write the report");
        output << text;
    }

    long largest = 0;
    for (const auto& compared : pairs) {
        const auto& ours = compared.ours.last().capacitance;
        const auto& theirs = compared.fastcap.capacitance;
        const char* name = compared.pair.name.c_str();
        std::printf("%s_mutual_fastcap_af = %.4f\n", name, theirs.mutual);
        std::printf("%s_mutual_ours_af = %.4f\n", name, ours.mutual);
        std::printf("%s_mutual_difference_pct = %.4f\n", name, compared.mutual_pct());
        std::printf("%s_lower_total_difference_pct = %.4f\n", name, compared.lower_total_pct());
        std::printf("%s_upper_total_difference_pct = %.4f\n", name, compared.upper_total_pct());
        for (const auto& step : compared.ours.steps) largest = std::max(largest, step.figures.unknowns);
    }
    bench::WorstDifferences worst = bench::worst_differences(pairs);
    std::printf("mutual_worst_difference_pct = %.4f\n", std::abs(worst.mutual_pct));
    std::printf("total_worst_difference_pct = %.4f\n", std::abs(worst.total_pct));
    std::printf("largest_unknowns = %ld\n", largest);
    std::printf("wall_seconds = %.1f\n", seconds);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    CLI::App app{"xtalk: coupled-net capacitance and crosstalk views for sky130"};
    app.require_subcommand(1);
    tree = default_tree();
    std::string kit = "sky130A";
    app.add_option("--kit", kit, "kit under PDK_ROOT");
    app.add_option("--cache", calibration_cache, "folder of the stack calibration cache and the ngspice run cache");
    app.add_option("--data", tree, "the tool's tree, which holds its tables, scripts, decks and default paths");

    std::string report;
    auto* stack_command = app.add_subcommand("stack", "read the kit files, calibrate and print the stack report");
    stack_command->add_option("--report", report, "also write the report here");

    std::string out = "tests/cases";
    auto* generate_command = app.add_subcommand("generate", "write the generated case families");
    generate_command->add_option("--out", out, "folder for the case files");

    std::string list = "tests/cases/ci.list";
    std::string sheets_out = "build/sheets";
    std::string sheets_sweeps;
    auto* sheets_command = app.add_subcommand("sheets", "write SPEF and Verilog for every listed case, and SDF for its crosstalk cases");
    sheets_command->add_option("--list", list, "case list");
    sheets_command->add_option("--out", sheets_out, "output folder");
    sheets_command->add_option("--sweeps", sheets_sweeps, "folder written by xtalk sweep, whose SDF goes beside each crosstalk case's SPEF");

    std::string check_folder = "build/sheets";
    auto* spef_check_command =
        app.add_subcommand("spef-check", "check every coupling cap in both nets, and every total, of written SPEFs");
    spef_check_command->add_option("--list", list, "case list");
    spef_check_command->add_option("--folder", check_folder, "folder written by sheets");

    std::string work = "build/capacitance";
    std::string capacitance_report = "reports/capacitance.md";
    std::string fastcap_python = "build/venv-fastcap/bin/python";
    auto* capacitance_command = app.add_subcommand("capacitance", "compare every listed case with Magic");
    capacitance_command->add_option("--list", list, "case list");
    capacitance_command->add_option("--report", capacitance_report, "report file");
    capacitance_command->add_option("--work", work, "work folder");
    capacitance_command->add_option("--python", fastcap_python, "interpreter with fastcap2 2.1, for the width check");

    std::vector<std::string> geometries;
    std::string table_path = kCrossingTable;
    int jobs = 1;
    auto* calibrate_command =
        app.add_subcommand("calibrate-crossings", "measure delta_w of each crossing geometry with 3D solves");
    calibrate_command->add_option("--geometry", geometries, "geometries to calibrate, all when none is given");
    calibrate_command->add_option("--out", table_path, "table to write");
    calibrate_command->add_option("--jobs", jobs, "solves at once, one thread each");

    std::string recompute;
    std::string filling_report = "reports/filling-factor.md";
    auto* filling_command =
        app.add_subcommand("filling-factor", "compare the blend with 3D solves of the predicted crossing cells");
    filling_command->add_option("--table", table_path, "committed delta_w table");
    filling_command->add_option("--geometry", geometries, "geometries whose cells are solved, all when none is given");
    filling_command->add_option("--recompute", recompute, "table point solved afresh, GEOMETRY:PITCH or GEOMETRY:isolated");
    filling_command->add_option("--report", filling_report, "report file");
    filling_command->add_option("--jobs", jobs, "solves at once, one thread each");

    std::string unequal_case = "tests/cases/" + bench::kUnequalDensityCase + ".case";
    std::string unequal_victim = bench::kUnequalDensityVictim;
    std::string unequal_report = "reports/unequal-density.md";
    std::string unequal_work = "build/unequal-density";
    auto* unequal_command = app.add_subcommand(
        "unequal-density", "compare the unequal-density victim with a 3D solve of its window and with Magic");
    unequal_command->add_option("--case", unequal_case, "case file");
    unequal_command->add_option("--victim", unequal_victim, "victim net");
    unequal_command->add_option("--report", unequal_report, "report file");
    unequal_command->add_option("--work", unequal_work, "work folder for Magic");

    std::string sweep_out = "build/sweeps";
    std::string run_folder = "build/runs";
    int workers = 2;
    auto* sweep_command = app.add_subcommand("sweep", "sweep the crosstalk nets of a case list in ngspice");
    sweep_command->add_option("--list", list, "case list whose 'crosstalk CASE VICTIM AGGRESSOR' lines name the nets");
    sweep_command->add_option("--out", sweep_out, "folder for decks, tasks, results and tables");
    sweep_command->add_option("--runs", run_folder, "folder of the workers' run folders");
    sweep_command->add_option("--workers", workers, "worker processes at once, one ngspice each");
    std::string sweep_report;
    sweep_command->add_option("--report", sweep_report, "short report of the worst delays and glitches");
    std::string sweep_pending = "signoff/pending";
    bool against_signoff = false;
    sweep_command->add_flag("--against-signoff", against_signoff,
                            "stop unless our extraction of the cells equals $SIGNOFF_NETLIST");
    sweep_command->add_option("--pending", sweep_pending, "pending list, whose miss:noise and miss:views rows leave nets out of the SDF");

    bench::DelayFitOptions fit;
    fit.list = "tests/cases/ci.list";
    fit.sweeps = "build/sweeps";
    fit.work = "build/delay-fit";
    fit.pending = "signoff/pending";
    fit.report = "reports/delay-fit.md";
    fit.sta_script = "sta/read_sdf.tcl";
    auto* fit_command = app.add_subcommand(
        "delay-fit", "hold the sweep's tables and SDF to direct ngspice runs at alignments the tables never saw");
    fit_command->add_option("--list", fit.list, "case list whose crosstalk nets were swept");
    fit_command->add_option("--sweeps", fit.sweeps, "folder written by xtalk sweep");
    fit_command->add_option("--work", fit.work, "folder of the direct runs and their run cache");
    fit_command->add_option("--pending", fit.pending, "pending list, whose miss:noise and miss:views rows leave nets out");
    fit_command->add_option("--report", fit.report, "report file");
    fit_command->add_option("--workers", fit.workers, "worker processes at once, one ngspice each");

    bench::ReferenceOptions reference_options;
    reference_options.list = "tests/cases/ci.list";
    reference_options.sweeps = "build/sweeps";
    reference_options.work = "build/reference";
    reference_options.pending = "signoff/pending";
    reference_options.report = "reports/reference.md";
    if (const char* header = std::getenv("SIGNOFF_HEADER")) reference_options.header = header;
    if (const char* netlist = std::getenv("SIGNOFF_NETLIST")) reference_options.netlist = netlist;
    auto* reference_command = app.add_subcommand(
        "reference", "hold the SDF and glitch tables to ngspice on Magic's pieced RC with the kit's cells");
    reference_command->add_option("--list", reference_options.list, "case list whose crosstalk nets were swept");
    reference_command->add_option("--sweeps", reference_options.sweeps, "folder written by xtalk sweep");
    reference_command->add_option("--work", reference_options.work, "folder of Magic's runs, the decks and the run cache");
    reference_command->add_option("--pending", reference_options.pending, "pending list, whose miss rows leave nets out");
    reference_command->add_option("--report", reference_options.report, "report file");
    reference_command->add_option("--header", reference_options.header, "kit model header (default: $SIGNOFF_HEADER)");
    reference_command->add_option("--netlist", reference_options.netlist, "the cells' netlist (default: $SIGNOFF_NETLIST)");
    reference_command->add_option("--workers", reference_options.workers, "worker processes at once, one ngspice each");

    std::string reference_task, reference_result;
    auto* reference_worker_command =
        app.add_subcommand("reference-worker", "one deck of the reference (started by reference)");
    reference_worker_command->add_option("--task", reference_task, "task file")->required();
    reference_worker_command->add_option("--result", reference_result, "result file")->required();

    std::string cost_report = "reports/ngspice-cost.md";
    auto* cost_command = app.add_subcommand("ngspice-cost", "measure deck loads, runs and the maximum step");
    cost_command->add_option("--list", list, "case list whose first crosstalk net is measured");
    cost_command->add_option("--report", cost_report, "report file");
    cost_command->add_option("--workers", workers, "cost workers at once, one ngspice each");

    std::string cost_task, cost_result;
    auto* cost_worker_command = app.add_subcommand("cost-worker", "one deck of the cost measurement (started by ngspice-cost)");
    cost_worker_command->add_option("--task", cost_task, "task file")->required();
    cost_worker_command->add_option("--result", cost_result, "result file")->required();

    std::string task_path, result_path;
    auto* worker_command = app.add_subcommand("sweep-worker", "one worker of a sweep (started by sweep)");
    worker_command->add_option("--task", task_path, "task file")->required();
    worker_command->add_option("--result", result_path, "result file")->required();

    bench::KitTablesOptions kit_tables;
    kit_tables.work = "build/kit-tables";
    kit_tables.report = "reports/kit-tables.md";
    auto* kit_tables_command = app.add_subcommand(
        "kit-tables", "hold each driver's launch arc on a lumped load to the kit's Liberty tables");
    kit_tables_command->add_option("--liberty", kit_tables.liberty, "the kit's tt Liberty (default: under PDK_ROOT)");
    kit_tables_command->add_option("--work", kit_tables.work, "folder of the decks, runs and run cache");
    kit_tables_command->add_option("--report", kit_tables.report, "report file");
    kit_tables_command->add_option("--library-report", kit_tables.library_report,
                                   "also run libs.tech/ngspice at each cell's 20 fF point and compare it here");
    kit_tables_command->add_option("--cell", kit_tables.cells, "driver cells to run, all six when none is given");
    kit_tables_command->add_flag("--against-signoff", against_signoff,
                                 "stop unless our extraction of the cells equals $SIGNOFF_NETLIST");
    kit_tables_command->add_option("--workers", kit_tables.workers, "worker processes at once, one ngspice each");

    std::string kit_tables_task, kit_tables_result;
    auto* kit_tables_worker_command =
        app.add_subcommand("kit-tables-worker", "one deck of kit-tables (started by kit-tables)");
    kit_tables_worker_command->add_option("--task", kit_tables_task, "task file")->required();
    kit_tables_worker_command->add_option("--result", kit_tables_result, "result file")->required();

    std::string config = "signoff/xtalk.toml";
    std::string pending = "signoff/pending";
    auto* pending_command = app.add_subcommand("pending-check", "fail when an accuracy row stands on the pending list");
    pending_command->add_option("--config", config, "signoff configuration");
    pending_command->add_option("--pending", pending, "pending list");

    std::string fastcap_script = "scripts/fastcap_crossing.py";
    std::string second_report = "reports/second-solver.md";
    std::string second_work = "build/second-solver";
    auto* second_command =
        app.add_subcommand("second-solver", "compare FastCap2 with our 3D solver on two crossing lines");
    second_command->add_option("--python", fastcap_python, "interpreter with fastcap2 2.1");
    second_command->add_option("--script", fastcap_script, "FastCap2 crossing script");
    second_command->add_option("--report", second_report, "report file");
    second_command->add_option("--work", second_work, "folder of FastCap2's logs");
    second_command->add_option("--jobs", jobs, "solves at once, one thread each");

    CLI11_PARSE(app, argc, argv);

    // A path left at its default lies in the tool's tree, and a path given on
    // the command line is taken from the current folder.
    tree = fs::absolute(tree).lexically_normal().string();
    if (!fs::is_directory(tree)) {
        std::cerr << "xtalk: " << tree << ": the tool's tree is not a folder (--data)\n";
        return 1;
    }
    const std::vector<std::pair<CLI::Option*, std::string*>> tree_defaults = {
        {app.get_option("--cache"), &calibration_cache},
        {generate_command->get_option("--out"), &out},
        {sheets_command->get_option("--list"), &list},
        {sheets_command->get_option("--out"), &sheets_out},
        {spef_check_command->get_option("--list"), &list},
        {spef_check_command->get_option("--folder"), &check_folder},
        {capacitance_command->get_option("--list"), &list},
        {capacitance_command->get_option("--report"), &capacitance_report},
        {capacitance_command->get_option("--work"), &work},
        {capacitance_command->get_option("--python"), &fastcap_python},
        {calibrate_command->get_option("--out"), &table_path},
        {filling_command->get_option("--table"), &table_path},
        {filling_command->get_option("--report"), &filling_report},
        {unequal_command->get_option("--case"), &unequal_case},
        {unequal_command->get_option("--report"), &unequal_report},
        {unequal_command->get_option("--work"), &unequal_work},
        {second_command->get_option("--python"), &fastcap_python},
        {second_command->get_option("--script"), &fastcap_script},
        {second_command->get_option("--report"), &second_report},
        {second_command->get_option("--work"), &second_work},
        {sweep_command->get_option("--list"), &list},
        {sweep_command->get_option("--out"), &sweep_out},
        {sweep_command->get_option("--runs"), &run_folder},
        {sweep_command->get_option("--pending"), &sweep_pending},
        {cost_command->get_option("--list"), &list},
        {fit_command->get_option("--list"), &fit.list},
        {fit_command->get_option("--sweeps"), &fit.sweeps},
        {fit_command->get_option("--work"), &fit.work},
        {fit_command->get_option("--pending"), &fit.pending},
        {fit_command->get_option("--report"), &fit.report},
        {reference_command->get_option("--list"), &reference_options.list},
        {reference_command->get_option("--sweeps"), &reference_options.sweeps},
        {reference_command->get_option("--work"), &reference_options.work},
        {reference_command->get_option("--pending"), &reference_options.pending},
        {reference_command->get_option("--report"), &reference_options.report},
        {cost_command->get_option("--report"), &cost_report},
        {kit_tables_command->get_option("--work"), &kit_tables.work},
        {kit_tables_command->get_option("--report"), &kit_tables.report},
        {pending_command->get_option("--config"), &config},
        {pending_command->get_option("--pending"), &pending},
    };
    std::set<std::string*> settled;
    for (const auto& [option, value] : tree_defaults)
        if (option->count() > 0) settled.insert(value);
    for (const auto& [option, value] : tree_defaults)
        if (settled.insert(value).second && !value->empty()) *value = (fs::path(tree) / *value).string();

    std::string command_line = "xtalk";
    for (int k = 1; k < argc; ++k) command_line += std::string(" ") + argv[k];

    try {
        if (*stack_command) return run_stack(kit, report);
        if (*generate_command) return run_generate(kit, out);
        if (*sheets_command) return run_sheets(kit, list, sheets_out, sheets_sweeps);
        if (*spef_check_command) return run_spef_check(list, check_folder);
        if (*capacitance_command)
            return run_capacitance(kit, list, capacitance_report, work, fastcap_python, command_line);
        if (*pending_command) return run_pending_check(config, pending);
        if (*unequal_command)
            return run_unequal_density(kit, unequal_case, unequal_victim, unequal_report, unequal_work, command_line);
        if (*sweep_command) {
            require_signoff_cells(kit, against_signoff);
            return crosstalk::run_sweep(crosstalk_tool(kit), list, sweep_out, workers, run_folder, sweep_report,
                                        sweep_pending, command_line);
        }
        if (*worker_command) return crosstalk::run_sweep_worker(task_path, result_path);
        if (*reference_worker_command) return reference::run_worker(reference_task, reference_result);
        if (*reference_command) {
            reference_options.deck_template = tree_file("decks/reference.sp");
            reference_options.magic_script = tree_file("scripts/magic_extract.tcl");
            reference_options.tech_file = (fs::path(pdk_root()) / kit / "libs.tech" / "magic" / (kit + ".tech")).string();
            reference_options.command = command_line;
            return bench::run_reference(reference_options, crosstalk_tool(kit));
        }
        if (*fit_command) {
            fit.sta_script = tree_file("sta/read_sdf.tcl");
            fit.liberty = xtalk::views::kit_liberty();
            fit.command = command_line;
            fit.commit = commit_name();
            return bench::run_delay_fit(fit);
        }
        if (*kit_tables_worker_command) return bench::run_kit_tables_worker(kit_tables_task, kit_tables_result);
        if (*kit_tables_command) {
            kit_tables.kit = stack::kit_paths(pdk_root(), kit);
            require_signoff_cells(kit, against_signoff);
            kit_tables.netlist = extracted_cells(kit);
            if (kit_tables.liberty.empty()) kit_tables.liberty = xtalk::views::kit_liberty();
            kit_tables.command = command_line;
            kit_tables.commit = commit_name();
            return bench::run_kit_tables(kit_tables);
        }
        if (*cost_command)
            return crosstalk::run_ngspice_cost(crosstalk_tool(kit), list, cost_report, command_line, workers, run_folder);
        if (*cost_worker_command) return crosstalk::run_cost_worker(cost_task, cost_result);
        if (*calibrate_command) return run_calibrate_crossings(kit, geometries, table_path, jobs, command_line);
        if (*filling_command)
            return run_filling_factor(kit, table_path, geometries, recompute, filling_report, jobs, command_line);
        if (*second_command)
            return run_second_solver(kit, fastcap_python, fastcap_script, second_report, second_work, jobs,
                                     command_line);
    } catch (const std::exception& error) {
        std::cerr << "xtalk: " << error.what() << "\n";
        if (!case_progress.stopped().empty()) std::cerr << "xtalk: " << case_progress.stopped() << "\n";
        return 1;
    }
    return 1;
}
