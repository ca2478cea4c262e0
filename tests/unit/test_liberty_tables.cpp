#include <gtest/gtest.h>
#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "bench/liberty_tables.h"
#include "views/opensta.h"

using namespace xtalk;
namespace fs = std::filesystem;

namespace {

// Every corner of each table differs, so a swapped axis or a wrong interval
// gives another value. index_1 is transition, index_2 load.
const std::string kLibrary = R"(library (testlib) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1.0, "pf");
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  default_operating_conditions : "tt";
  operating_conditions ("tt") {
    voltage : 1.8;
    temperature : 25;
    process : 1;
  }
  lu_table_template ("delay_3_3") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  lu_table_template ("swapped_3_3") {
    variable_1 : "total_output_net_capacitance";
    variable_2 : "input_net_transition";
  }
  cell ("other") {
    pin ("Q") { direction : "output"; }
  }
  cell ("testcell") {
    area : 10;
    pin ("CLK") { direction : "input"; capacitance : 0.002; }
    pin ("Q") {
      direction : "output";
      timing () {
        cell_rise ("delay_3_3") {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.05");
          values ("1.0, 2.0, 4.0", \
                  "1.5, 3.0, 7.0", \
                  "2.5, 5.5, 9.0");
        }
        /* a comment between tables */
        cell_fall ("delay_3_3") {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.05");
          values ("11, 12, 14", "15, 17, 20", "21, 24, 30");
        }
        related_pin : "CLK";
        rise_transition ("delay_3_3") {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.05");
          values ("0.1, 0.2, 0.4", "0.15, 0.3, 0.7", "0.25, 0.55, 0.9");
        }
        fall_transition ("delay_3_3") {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.05");
          values ("0.11, 0.12, 0.14", "0.15, 0.17, 0.2", "0.21, 0.24, 0.3");
        }
        timing_sense : "non_unate";
        timing_type : "rising_edge";
      }
      timing () {
        cell_rise ("delay_3_3") {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ("31, 32", "33, 34");
        }
        cell_fall ("delay_3_3") {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ("41, 42", "43, 44");
        }
        rise_transition ("delay_3_3") {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ("51, 52", "53, 54");
        }
        fall_transition ("delay_3_3") {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ("61, 62", "63, 64");
        }
        related_pin : "RESET_B";
        timing_type : "clear";
      }
    }
  }
}
)";

const stack::ArcRequest kClockArc{"testcell", "Q", "CLK", "rising_edge"};

fs::path written(const std::string& name, const std::string& text) {
    fs::path path = fs::temp_directory_path() / ("xtalk-liberty-" + name + "-" + std::to_string(::getpid()) + ".lib");
    std::ofstream(path) << text;
    return path;
}

// the library text with one piece replaced, which must be there
std::string changed(const std::string& from, const std::string& to, std::string text = kLibrary) {
    const std::size_t at = text.find(from);
    if (at == std::string::npos) throw std::logic_error("the test library has no '" + from + "'");
    return text.replace(at, from.size(), to);
}

int line_of(const std::string& text, const std::string& piece) {
    const std::size_t at = text.find(piece);
    if (at == std::string::npos) throw std::logic_error("the test library has no '" + piece + "'");
    return 1 + static_cast<int>(std::count(text.begin(), text.begin() + at, '\n'));
}

std::string failure_of(const std::string& name, const std::string& text, const stack::ArcRequest& arc = kClockArc) {
    const fs::path path = written(name, text);
    try {
        stack::read_arc_tables(path.string(), arc);
    } catch (const std::runtime_error& failure) {
        fs::remove(path);
        return failure.what();
    }
    fs::remove(path);
    return "";
}

void expect_failure(const std::string& name, const std::string& text, const std::string& part, int line,
                    const stack::ArcRequest& arc = kClockArc) {
    const std::string failure = failure_of(name, text, arc);
    EXPECT_NE(failure.find(part), std::string::npos) << name << ": '" << failure << "'";
    const std::string where = "xtalk-liberty-" + name + "-" + std::to_string(::getpid()) + ".lib" +
                              (line > 0 ? ":" + std::to_string(line) + ":" : ":");
    EXPECT_NE(failure.find(where), std::string::npos) << name << " names no file and line " << line << ": '"
                                                      << failure << "'";
}

}  // namespace

TEST(LibertyTables, ReadsTheArcAndItsFourTables) {
    const fs::path path = written("good", kLibrary);
    const stack::ArcTables tables = stack::read_arc_tables(path.string(), kClockArc);
    fs::remove(path);
    EXPECT_EQ(tables.line, line_of(kLibrary, "timing () {"));
    EXPECT_EQ(tables.cell_rise.line, line_of(kLibrary, "cell_rise"));
    EXPECT_EQ(tables.cell_rise.transitions, (std::vector<double>{0.1, 0.2, 0.4}));
    EXPECT_EQ(tables.cell_rise.loads, (std::vector<double>{0.01, 0.02, 0.05}));
    EXPECT_EQ(tables.cell_rise.values[1], (std::vector<double>{1.5, 3.0, 7.0}));
    EXPECT_EQ(tables.cell_fall.values[2][1], 24.0);
    EXPECT_EQ(tables.rise_transition.values[2][0], 0.25);
    EXPECT_EQ(tables.fall_transition.values[0][2], 0.14);
}

TEST(LibertyTables, PicksTheTimingGroupOfTheRelatedPinAndType) {
    const fs::path path = written("clear", kLibrary);
    const stack::ArcTables clear = stack::read_arc_tables(path.string(), {"testcell", "Q", "RESET_B", "clear"});
    fs::remove(path);
    EXPECT_EQ(clear.cell_rise.values[1][1], 34.0);
    EXPECT_EQ(clear.fall_transition.values[0][0], 61.0);
}

TEST(LibertyTables, BilinearOffTheGridInBothAxes) {
    const fs::path path = written("interpolate", kLibrary);
    const stack::LibertyTable table = stack::read_arc_tables(path.string(), kClockArc).cell_rise;
    fs::remove(path);

    // on the grid, the values themselves
    EXPECT_DOUBLE_EQ(table.at(0.1, 0.01), 1.0);
    EXPECT_DOUBLE_EQ(table.at(0.2, 0.05), 7.0);
    EXPECT_DOUBLE_EQ(table.at(0.4, 0.05), 9.0);

    // first interval in both axes, a quarter along transition and 0.7 along load:
    // 1.0 + 0.7 * 1.0 = 1.7 at 0.1 ns, 1.5 + 0.7 * 1.5 = 2.55 at 0.2 ns, 1.7 + 0.25 * 0.85
    EXPECT_NEAR(table.at(0.125, 0.017), 1.9125, 1e-12);

    // last interval in both axes, 0.75 along transition and 0.8 along load:
    // 3.0 + 0.8 * 4.0 = 6.2 at 0.2 ns, 5.5 + 0.8 * 3.5 = 8.3 at 0.4 ns, 6.2 + 0.75 * 2.1
    EXPECT_NEAR(table.at(0.35, 0.044), 7.775, 1e-12);

    // on an index line in one axis only
    EXPECT_NEAR(table.at(0.2, 0.035), 5.0, 1e-12);
    EXPECT_NEAR(table.at(0.3, 0.02), 4.25, 1e-12);
}

TEST(LibertyTables, PointOutsideEitherIndexThrows) {
    const fs::path path = written("outside", kLibrary);
    const stack::LibertyTable table = stack::read_arc_tables(path.string(), kClockArc).cell_rise;
    fs::remove(path);
    for (auto [transition, load] : std::vector<std::pair<double, double>>{
             {0.0999, 0.02}, {0.4001, 0.02}, {0.2, 0.0099}, {0.2, 0.0501}, {0.5, 0.06}}) {
        try {
            table.at(transition, load);
            ADD_FAILURE() << transition << " ns and " << load << " pF read " << table.at(transition, load);
        } catch (const std::runtime_error& failure) {
            EXPECT_NE(std::string(failure.what()).find("outside"), std::string::npos) << failure.what();
            EXPECT_NE(std::string(failure.what()).find(":" + std::to_string(table.line) + ":"), std::string::npos)
                << failure.what();
        }
    }
}

TEST(LibertyTables, LibraryUnitsBecomeNanosecondsAndPicofarads) {
    std::string text = changed("time_unit : \"1ns\";", "time_unit : \"1ps\";");
    text = changed("capacitive_load_unit (1.0, \"pf\");", "capacitive_load_unit (1.0, \"ff\");", text);
    const fs::path path = written("units", text);
    const stack::LibertyTable table = stack::read_arc_tables(path.string(), kClockArc).cell_rise;
    fs::remove(path);
    EXPECT_DOUBLE_EQ(table.transitions.back(), 0.4e-3);
    EXPECT_DOUBLE_EQ(table.loads.back(), 0.05e-3);
    EXPECT_DOUBLE_EQ(table.values[2][2], 9.0e-3);
}

TEST(LibertyTables, MissingPartsFail) {
    const std::string absent = [] {
        try {
            stack::read_arc_tables("/nonexistent/nokit.lib", kClockArc);
        } catch (const std::runtime_error& error) {
            return std::string(error.what());
        }
        return std::string();
    }();
    EXPECT_NE(absent.find("/nonexistent/nokit.lib"), std::string::npos) << absent;

    expect_failure("no cell", kLibrary, "no cell nocell", 0, {"nocell", "Q", "CLK", "rising_edge"});
    expect_failure("no pin", kLibrary, "has no pin GCLK", line_of(kLibrary, "cell (\"testcell\")"),
                   {"testcell", "GCLK", "CLK", "rising_edge"});
    expect_failure("no timing group", kLibrary, "no timing group for testcell Q from D",
                   line_of(kLibrary, "pin (\"Q\") {\n      direction : \"output\";\n      timing"),
                   {"testcell", "Q", "D", "rising_edge"});
    expect_failure("wrong timing type", kLibrary, "no timing group", 0, {"testcell", "Q", "CLK", "combinational"});

    const std::string fall_table = "        cell_fall (\"delay_3_3\") {\n"
                                   "          index_1 (\"0.1, 0.2, 0.4\");\n"
                                   "          index_2 (\"0.01, 0.02, 0.05\");\n"
                                   "          values (\"11, 12, 14\", \"15, 17, 20\", \"21, 24, 30\");\n"
                                   "        }\n";
    expect_failure("no cell_fall", changed(fall_table, ""), "has no cell_fall table", line_of(kLibrary, "timing () {"));
    expect_failure("no values", changed("values (\"11, 12, 14\", \"15, 17, 20\", \"21, 24, 30\");", ""),
                   "cell_fall has no values", line_of(kLibrary, "cell_fall"));
    expect_failure("no index_2",
                   changed("index_2 (\"0.01, 0.02, 0.05\");\n          values (\"11", "values (\"11"),
                   "cell_fall has no index_2 of its own", line_of(kLibrary, "cell_fall"));
    expect_failure("no template", changed("cell_fall (\"delay_3_3\")", "cell_fall (\"delay_9_9\")"),
                   "template delay_9_9, which the library lacks", line_of(kLibrary, "cell_fall"));
    expect_failure("no related pin", changed("        related_pin : \"CLK\";\n", ""), "without a related_pin",
                   line_of(kLibrary, "timing () {"));
}

TEST(LibertyTables, GarbledPartsFail) {
    const int fall_values = line_of(kLibrary, "values (\"11, 12, 14\"");
    expect_failure("short row", changed("\"15, 17, 20\"", "\"15, 17\""), "row 2 has 2 values for 3 points",
                   fall_values);
    expect_failure("long row", changed("\"15, 17, 20\"", "\"15, 17, 20, 22\""), "row 2 has 4 values", fall_values);
    expect_failure("missing row", changed(", \"21, 24, 30\");", ");"), "2 rows of values for 3 points", fall_values);
    expect_failure("extra row", changed(", \"21, 24, 30\");", ", \"21, 24, 30\", \"1, 2, 3\");"),
                   "4 rows of values", fall_values);
    expect_failure("garbled value", changed("\"15, 17, 20\"", "\"15, 1x7, 20\""), "'1x7' is not a number",
                   fall_values);
    expect_failure("empty value", changed("\"15, 17, 20\"", "\"15, , 20\""), "'' is not a number", fall_values);
    expect_failure("falling index", changed("index_2 (\"0.01, 0.02, 0.05\");\n          values (\"11",
                                            "index_2 (\"0.01, 0.05, 0.02\");\n          values (\"11"),
                   "index_2 does not rise strictly", fall_values - 1);
    expect_failure("one point index", changed("index_1 (\"0.1, 0.2, 0.4\");\n          index_2 (\"0.01, 0.02, 0.05\");\n"
                                              "          values (\"11",
                                              "index_1 (\"0.1\");\n          index_2 (\"0.01, 0.02, 0.05\");\n"
                                              "          values (\"11"),
                   "index_1 has fewer than two points", fall_values - 2);
    expect_failure("swapped template", changed("cell_fall (\"delay_3_3\")", "cell_fall (\"swapped_3_3\")"),
                   "does not put input_net_transition on index_1", line_of(kLibrary, "lu_table_template (\"swapped"));
    expect_failure("second cell_fall",
                   changed("        related_pin : \"CLK\";\n",
                           "        related_pin : \"CLK\";\n        cell_fall (\"delay_3_3\") { }\n"),
                   "second cell_fall", line_of(kLibrary, "        related_pin : \"CLK\";") + 1);
    expect_failure("second timing group",
                   changed("        related_pin : \"RESET_B\";\n        timing_type : \"clear\";",
                           "        related_pin : \"CLK\";\n        timing_type : \"rising_edge\";"),
                   "second timing group for testcell Q from CLK", 0);
    expect_failure("second values",
                   changed("values (\"11, 12, 14\", \"15, 17, 20\", \"21, 24, 30\");",
                           "values (\"11, 12, 14\", \"15, 17, 20\", \"21, 24, 30\");\nvalues (\"1, 2, 3\");"),
                   "second values", fall_values + 1);
    expect_failure("unclosed group", kLibrary.substr(0, kLibrary.find("        fall_transition")), "is not closed", 0);
    expect_failure("unclosed comment", changed("between tables */", "between tables"), "comment is not closed",
                   line_of(kLibrary, "/* a comment"));
    expect_failure("stray character", changed("area : 10;", "area : 10; @"), "unexpected '@'",
                   line_of(kLibrary, "area : 10;"));
    expect_failure("stray brace", changed("area : 10;", "area : 10; }}"), "text after the library group", 0);
    expect_failure("unclosed list", changed("(\"0.1, 0.2, 0.4\");\n          index_2 (\"0.01, 0.02, 0.05\");\n          values (\"11",
                                            "(\"0.1, 0.2, 0.4\";\n          index_2 (\"0.01, 0.02, 0.05\");\n          values (\"11"),
                   "inside an argument list", 0);
}

// One arc of the kit's own Liberty, its value checked against the file's text.
TEST(LibertyTables, KitArcMatchesTheFileText) {
    const std::string path = views::kit_liberty();
    const stack::ArcTables tables = stack::read_arc_tables(path, {"sky130_fd_sc_hd__dfrtp_4", "Q", "CLK", "rising_edge"});
    ASSERT_EQ(tables.cell_rise.transitions.size(), 7u);
    ASSERT_EQ(tables.cell_rise.loads.size(), 7u);

    std::ifstream input(path);
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(input, line)) lines.push_back(line);
    ASSERT_GT(lines.size(), static_cast<std::size_t>(tables.cell_rise.line));

    // the timing group relates to CLK before the next group opens
    bool related = false;
    for (std::size_t k = tables.line; k < lines.size() && lines[k].find("timing ()") == std::string::npos; ++k)
        related = related || lines[k].find("related_pin : \"CLK\";") != std::string::npos;
    EXPECT_TRUE(related);

    // values row 4 (1-based), column 5, taken from the text after the table's own line
    const std::size_t table_line = static_cast<std::size_t>(tables.cell_rise.line) - 1;
    EXPECT_NE(lines[table_line].find("cell_rise"), std::string::npos) << lines[table_line];
    std::size_t values_line = table_line;
    while (lines[values_line].find("values") == std::string::npos) ++values_line;
    const std::string& row = lines[values_line + 3];
    const std::size_t open = row.find('"');
    std::stringstream fields(row.substr(open + 1, row.find('"', open + 1) - open - 1));
    std::string field;
    for (int column = 0; column < 5; ++column) std::getline(fields, field, ',');
    const double from_text = std::stod(field);
    EXPECT_EQ(tables.cell_rise.values[3][4], from_text) << row;
    EXPECT_EQ(tables.cell_rise.at(tables.cell_rise.transitions[3], tables.cell_rise.loads[4]), from_text);

    // the last corner, inclusive
    EXPECT_EQ(tables.cell_rise.at(tables.cell_rise.transitions.back(), tables.cell_rise.loads.back()),
              tables.cell_rise.values.back().back());
}
