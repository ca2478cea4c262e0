#include <gtest/gtest.h>

#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "extracted_cells.h"

namespace fs = std::filesystem;

namespace {

const std::string kSource = XTALK_SOURCE_DIR;
const std::string kBinary = XTALK_BINARY;
const std::string kGoodCase = "par_met1_s1_l100_a1";

struct Outcome {
    int status = -1;
    std::string out;
    std::string err;
};

std::string read_text(const fs::path& path) {
    std::ifstream input(path);
    std::ostringstream text;
    text << input.rdbuf();
    return text.str();
}

// runs the binary with arguments (no quoting needed) in folder
Outcome run(const fs::path& folder, const std::string& arguments, const std::string& binary = kBinary) {
    const fs::path out = folder.parent_path() / (folder.filename().string() + ".out");
    const fs::path err = folder.parent_path() / (folder.filename().string() + ".err");
    const std::string command = "cd '" + folder.string() + "' && '" + binary + "' " + arguments + " > '" +
                                out.string() + "' 2> '" + err.string() + "'";
    Outcome result;
    const int status = std::system(command.c_str());
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    result.out = read_text(out);
    result.err = read_text(err);
    return result;
}

// every file under folder, relative to it
std::vector<std::string> files_under(const fs::path& folder) {
    std::vector<std::string> files;
    if (!fs::exists(folder)) return files;
    for (const auto& entry : fs::recursive_directory_iterator(folder))
        if (entry.is_regular_file()) files.push_back(fs::relative(entry.path(), folder).string());
    return files;
}

std::string joined(const std::vector<std::string>& files) {
    std::string text;
    for (const auto& file : files) text += file + "\n";
    return text;
}

class CommandLine : public ::testing::Test {
protected:
    void SetUp() override {
        folder_ = fs::temp_directory_path() / ("xtalk_command_line_" + std::to_string(getpid()) + "_" +
                                               ::testing::UnitTest::GetInstance()->current_test_info()->name());
        fs::remove_all(folder_);
        fs::create_directories(folder_ / "cases");
        fs::create_directories(folder_ / "work");
        fs::copy_file(fs::path(kSource) / "tests/cases" / (kGoodCase + ".case"),
                      folder_ / "cases" / (kGoodCase + ".case"));
    }
    void TearDown() override {
        if (!std::getenv("KEEP")) fs::remove_all(folder_);
    }

    // the good case with each edit applied as a whole-line replacement, under name
    void write_case(const std::string& name, const std::vector<std::pair<std::string, std::string>>& edits) {
        std::string text = read_text(folder_ / "cases" / (kGoodCase + ".case"));
        const std::string header = "case " + kGoodCase + "\n";
        text.replace(text.find(header), header.size(), "case " + name + "\n");
        for (const auto& [from, to] : edits) {
            const auto at = text.find(from + "\n");
            ASSERT_NE(at, std::string::npos) << from;
            text.replace(at, from.size(), to);
        }
        std::ofstream(folder_ / "cases" / (name + ".case")) << text;
    }

    void write_list(const std::vector<std::string>& names) {
        std::ofstream list(folder_ / "cases" / "run.list");
        for (const auto& name : names) list << name << "\n";
    }

    fs::path folder_;
};

}  // namespace

// Outcome from a folder outside the tree, with the default cache, the tool finds
// its own table, writes where it is told and leaves no build folder behind.
// A second run whose views folder is blocked by a file stops with the folder,
// what it was for and the case it stopped at.
TEST_F(CommandLine, SheetsRunFromAnotherFolder) {
    write_list({kGoodCase});
    Outcome first = run(folder_ / "work", "sheets --list ../cases/run.list --out views");
    ASSERT_EQ(first.status, 0) << first.err;
    EXPECT_NE(first.err.find("case 1 of 1: " + kGoodCase + "\n"), std::string::npos) << first.err;
    EXPECT_EQ(joined(files_under(folder_ / "work")),
              joined({"views/" + kGoodCase + "/" + kGoodCase + ".spef", "views/" + kGoodCase + "/" + kGoodCase + ".v"}));
    EXPECT_FALSE(fs::exists(folder_ / "work" / "build"));
    bool entry = false;
    for (const auto& file : files_under(fs::path(kSource) / "build" / "cache"))
        entry = entry || file.rfind("calibration-", 0) == 0;
    EXPECT_TRUE(entry) << "no calibration entry in the tree's build/cache";

    write_case("second", {});
    write_list({kGoodCase, "second"});
    fs::remove_all(folder_ / "work" / "views");
    fs::create_directories(folder_ / "work" / "views");
    std::ofstream(folder_ / "work" / "views" / "second") << "a file where the case folder goes\n";
    Outcome blocked = run(folder_ / "work", "sheets --list ../cases/run.list --out views");
    EXPECT_EQ(blocked.status, 1);
    EXPECT_NE(blocked.err.find("xtalk: views/second: cannot make the folder for the SPEF and Verilog of case second: "),
              std::string::npos)
        << blocked.err;
    EXPECT_NE(blocked.err.find("xtalk: stopped at case 2 of 2 (second), after writing the files of case 1 (" +
                               kGoodCase + ") in views\n"),
              std::string::npos)
        << blocked.err;
    EXPECT_EQ(joined(files_under(folder_ / "work")),
              joined({"views/" + kGoodCase + "/" + kGoodCase + ".spef", "views/" + kGoodCase + "/" + kGoodCase + ".v",
                      "views/second"}));
}

// Defaults lie in the tool's tree: the signoff configuration and pending list
// are found from another folder.
TEST_F(CommandLine, DefaultPathsLieInTheTree) {
    Outcome result = run(folder_ / "work", "pending-check");
    EXPECT_NE(result.out.find(" pending rows, "), std::string::npos) << result.out << result.err;
    EXPECT_EQ(result.err.find("cannot open"), std::string::npos) << result.err;
    EXPECT_TRUE(files_under(folder_ / "work").empty());
}

// A tree without the tool's files fails on the first it needs, before the
// calibration, and nothing is made in it.
TEST_F(CommandLine, DataFolderWithoutTheTablesFails) {
    write_list({kGoodCase});
    fs::create_directories(folder_ / "empty");
    Outcome empty = run(folder_ / "work", "--data ../empty sheets --list ../cases/run.list --out views");
    EXPECT_EQ(empty.status, 1);
    EXPECT_NE(empty.err.find((folder_ / "empty" / "tech/sky130/crossing-extension.csv").string() +
                             ": not found in the tool's tree"),
              std::string::npos)
        << empty.err;
    EXPECT_TRUE(files_under(folder_ / "empty").empty());
    EXPECT_TRUE(files_under(folder_ / "work").empty());

    Outcome absent = run(folder_ / "work", "--data ../absent sheets --list ../cases/run.list --out views");
    EXPECT_EQ(absent.status, 1);
    EXPECT_NE(absent.err.find("absent: the tool's tree is not a folder (--data)"), std::string::npos) << absent.err;
    EXPECT_FALSE(fs::exists(folder_ / "absent"));
}

TEST_F(CommandLine, BadDriverCellLeavesNoViews) {
    write_case("badcell", {{"net V signal dfrtp_4 Q dlxtp_1 D", "net V signal nocell_1 Q dlxtp_1 D"}});
    write_list({kGoodCase, "badcell"});
    Outcome result = run(folder_ / "work", "sheets --list ../cases/run.list --out views");
    EXPECT_EQ(result.status, 1);
    EXPECT_NE(result.err.find("xtalk: ../cases/badcell.case: case badcell: driver cell nocell_1 of net V is not one "
                              "of the cells read from the Liberty file (dfrtp_4, dlclkp_1, dlxtp_1, edfxtp_1, "
                              "sdfxbp_1, sdlclkp_4)\n"),
              std::string::npos)
        << result.err;
    EXPECT_NE(result.err.find("xtalk: stopped at case 2 of 2 (badcell), before any file was written\n"),
              std::string::npos)
        << result.err;
    EXPECT_TRUE(files_under(folder_ / "work").empty()) << joined(files_under(folder_ / "work"));
}

TEST_F(CommandLine, BadPinLeavesNoViews) {
    write_case("badpin", {{"net A1 signal sdfxbp_1 Q dlclkp_1 GATE", "net A1 signal sdfxbp_1 Q dlclkp_1 GATEX"}});
    write_list({"badpin", kGoodCase});
    Outcome result = run(folder_ / "work", "sheets --list ../cases/run.list --out views");
    EXPECT_EQ(result.status, 1);
    EXPECT_NE(result.err.find("xtalk: ../cases/badpin.case: case badpin: receiver pin GATEX of net A1 is not a pin of "
                              "dlclkp_1 (CLK, GATE, GCLK)\n"),
              std::string::npos)
        << result.err;
    EXPECT_NE(result.err.find("xtalk: stopped at case 1 of 2 (badpin), before any file was written\n"),
              std::string::npos)
        << result.err;
    EXPECT_TRUE(files_under(folder_ / "work").empty()) << joined(files_under(folder_ / "work"));
}

// Garbled and short case lines fail naming the file and line, before anything is written.
TEST_F(CommandLine, GarbledCaseLinesFailWithTheirPlace) {
    const std::vector<std::pair<std::vector<std::pair<std::string, std::string>>, std::string>> inputs = {
        {{{"net V signal dfrtp_4 Q dlxtp_1 D", "net V signal dfrtp_4 Q"}},
         "../cases/garbled.case:4: signal net V lacks its receiver cell, receiver pin (net NAME signal DRIVER_CELL "
         "DRIVER_PIN RECEIVER_CELL RECEIVER_PIN)"},
        {{{"rect met1 0.00 0.28 100.00 0.42 A1", "rect met1 0.00 0.28"}},
         "../cases/garbled.case:8: 'rect' takes 6 fields (rect LAYER X0 Y0 X1 Y1 NET), found 3"},
        {{{"rect met1 0.00 0.28 100.00 0.42 A1", "rect met9 0.00 0.28 100.00 0.42 A1"}},
         "../cases/garbled.case:8: unknown layer 'met9' (the layers taken are li1, met1, met2, met3, met4, met5)"},
    };
    for (const auto& [edits, message] : inputs) {
        write_case("garbled", edits);
        write_list({kGoodCase, "garbled"});
        Outcome result = run(folder_ / "work", "sheets --list ../cases/run.list --out views");
        EXPECT_EQ(result.status, 1);
        EXPECT_NE(result.err.find("xtalk: " + message + "\n"), std::string::npos) << result.err;
        EXPECT_NE(result.err.find("xtalk: stopped at case 2 of 2 (garbled), before any file was written\n"),
                  std::string::npos)
            << result.err;
        EXPECT_TRUE(files_under(folder_ / "work").empty());
    }
}

TEST_F(CommandLine, CaseListLineThatIsNoCaseNameIsPlaced) {
    std::ofstream(folder_ / "cases" / "run.list") << kGoodCase << "\n" << kGoodCase << " extra\n";
    Outcome result = run(folder_ / "work", "sheets --list ../cases/run.list --out views");
    EXPECT_EQ(result.status, 1);
    EXPECT_NE(result.err.find("xtalk: ../cases/run.list:2: '" + kGoodCase + " extra' is not a case name"),
              std::string::npos)
        << result.err;
}

// A binary inside a copy of the tree, as signoff copies the project with its
// build folder for each fault, reads the copy's files and not those of the
// tree it was built from.
TEST_F(CommandLine, BinaryInACopyOfTheTreeReadsTheCopy) {
    const fs::path copy = folder_ / "copy";
    fs::create_directories(copy / "build" / "cmake");
    fs::create_directories(copy / "tech" / "sky130");
    fs::copy_file(kBinary, copy / "build" / "cmake" / "xtalk");
    fs::copy_file(fs::path(kSource) / "tech/sky130/crossing-extension.csv", copy / "tech/sky130/crossing-extension.csv");
    Outcome result = run(folder_ / "work", "pending-check", (copy / "build" / "cmake" / "xtalk").string());
    EXPECT_EQ(result.status, 1);
    EXPECT_NE(result.err.find((copy / "signoff" / "pending").string() + ": cannot open the pending list"),
              std::string::npos)
        << result.err;
}

// --against-signoff cannot pass without signoff's netlist, and a netlist one
// cap away from ours stops the bench before any deck is written.
TEST_F(CommandLine, AgainstSignoffNeedsItsNetlistAndAnEqualOne) {
    const char* before = std::getenv("SIGNOFF_NETLIST");
    const std::string saved = before ? before : "";
    unsetenv("SIGNOFF_NETLIST");
    const Outcome unset = run(folder_, "kit-tables --against-signoff --work work --report kit.md");
    EXPECT_EQ(unset.status, 1);
    EXPECT_NE(unset.err.find("needs SIGNOFF_NETLIST"), std::string::npos) << unset.err;
    const Outcome sweep = run(folder_, "sweep --against-signoff --list cases/run.list --out sweeps");
    EXPECT_EQ(sweep.status, 1);
    EXPECT_NE(sweep.err.find("needs SIGNOFF_NETLIST"), std::string::npos) << sweep.err;

    // our own extraction, in the tree's cache as the tool keeps it, with one cap of dfrtp_4 moved by 2e-6
    std::istringstream lines(read_text(extracted_cells()));
    std::string text;
    std::string line;
    bool in_cell = false;
    bool moved = false;
    while (std::getline(lines, line)) {
        if (line.rfind(".subckt sky130_fd_sc_hd__dfrtp_4 ", 0) == 0) in_cell = true;
        if (in_cell && !moved && line.rfind("C", 0) == 0) {
            const auto space = line.rfind(' ');
            const double value = std::stod(line.substr(space + 1));
            std::ostringstream number;
            number.precision(17);
            number << value * (1 + 2e-6);
            line = line.substr(0, space + 1) + number.str();
            moved = true;
        }
        text += line + "\n";
    }
    ASSERT_TRUE(moved);
    const fs::path theirs = folder_ / "signoff-cells.spice";
    std::ofstream(theirs) << text;
    setenv("SIGNOFF_NETLIST", theirs.c_str(), 1);
    const Outcome differs = run(folder_, "kit-tables --against-signoff --work work --report kit.md");
    EXPECT_EQ(differs.status, 1);
    EXPECT_NE(differs.err.find("dfrtp_4: capacitance"), std::string::npos) << differs.err;
    EXPECT_FALSE(fs::exists(folder_ / "work" / "decks"));
    EXPECT_FALSE(fs::exists(folder_ / "kit.md"));

    if (before)
        setenv("SIGNOFF_NETLIST", saved.c_str(), 1);
    else
        unsetenv("SIGNOFF_NETLIST");
}
