#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <map>
#include <numeric>
#include <stdexcept>

#include "extracted_cells.h"
#include "spice/cell_extraction.h"
#include "spice/kit_netlist.h"
#include "stack/text.h"

using namespace xtalk;
namespace fs = std::filesystem;

namespace {

const std::string kSource = XTALK_SOURCE_DIR;
const std::string kFixture = kSource + "/tests/cases/cell-netlists/magic_dlxtp_1.spice";

fs::path scratch() {
    const fs::path folder = fs::temp_directory_path() / "xtalk_test_cell_extraction";
    fs::create_directories(folder);
    return folder;
}

std::string write_file(const std::string& name, const std::string& text) {
    const fs::path path = scratch() / name;
    std::ofstream(path) << text;
    return path.string();
}

std::string failure_of(const std::string& text) {
    try {
        spice::cell_subckt(write_file("garbled.spice", text), "dlxtp_1");
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "";
}

stack::KitPaths kit() {
    const char* root = std::getenv("PDK_ROOT");
    if (!root) throw std::runtime_error("PDK_ROOT is not set");
    return stack::kit_paths(root, "sky130A");
}

const std::string kHead = ".subckt sky130_fd_sc_hd__dlxtp_1 D GATE VGND VNB VPB VPWR Q\n";
const std::string kDevice = "X0 a_27_47# GATE VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 w=0.42 l=0.15\n";

}  // namespace

TEST(CellExtraction, MagicNetlistBecomesTheSubckt) {
    const std::vector<std::string> expected = {
        ".subckt sky130_fd_sc_hd__dlxtp_1 D GATE VGND VNB VPB VPWR Q",
        "X0 a_27_47 GATE VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15",
        "X1 Q a_27_47 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15",
        "C0 Q a_27_47 0.00171e-15",
        "C1 VGND a_27_47 0.25704e-15",
        ".ends sky130_fd_sc_hd__dlxtp_1"};
    EXPECT_EQ(spice::cell_subckt(kFixture, "dlxtp_1"), expected);
}

TEST(CellExtraction, GarbledNetlistsFail) {
    EXPECT_NE(failure_of(kHead + kDevice + "C0 a_27_47# Q 0.1p\n.ends\n").find("not a value in fF"), std::string::npos);
    EXPECT_NE(failure_of(kHead + kDevice + "C0 a_27_47# Q 1e-16\n.ends\n").find("no unit"), std::string::npos);
    EXPECT_NE(failure_of(kHead + kDevice + "C0 a_27_47# Q\n.ends\n").find("two nodes and a value"), std::string::npos);
    EXPECT_NE(failure_of(kHead + kDevice + "R0 a_27_47# Q 5\n.ends\n").find("no device or capacitor"), std::string::npos);
    EXPECT_NE(failure_of(kHead + "X0 a GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 0.15\n.ends\n").find("has no value"),
              std::string::npos);
    EXPECT_NE(failure_of(kHead + "X0 a GATE VGND\n.ends\n").find("too few fields"), std::string::npos);
    EXPECT_NE(failure_of(kHead + kDevice).find("no .ends"), std::string::npos);
    EXPECT_NE(failure_of(kHead + kDevice + kHead + ".ends\n").find("second .subckt"), std::string::npos);
    EXPECT_NE(failure_of(".subckt sky130_fd_sc_hd__dfrtp_4 CLK\n" + kDevice + ".ends\n").find("opens no .subckt"),
              std::string::npos);
    EXPECT_NE(failure_of(kHead + ".ends\n").find("holds no devices"), std::string::npos);
    EXPECT_NE(failure_of(kDevice + kHead + ".ends\n").find("outside the .subckt"), std::string::npos);
    EXPECT_NE(failure_of(kHead + kDevice + "C0 a_27_47 Q 0.1f\n.ends\n").find("both a_27_47 without '#'"),
              std::string::npos);
    EXPECT_NE(failure_of(kHead + kDevice + ".ends\nX1 Q D VGND VNB m w=1\n").find("after the .ends"), std::string::npos);
    EXPECT_THROW(spice::cell_subckt((scratch() / "absent.spice").string(), "dlxtp_1"), std::runtime_error);
}

TEST(CellExtraction, LayoutOfAnUnknownCellFails) {
    EXPECT_NE(spice::cell_layout(kit(), "dfrtp_4").find("/mag/sky130_fd_sc_hd__dfrtp_4.mag"), std::string::npos);
    EXPECT_THROW(spice::cell_layout(kit(), "nocell_1"), std::runtime_error);
}

// The kit's layout of dfrtp_4 gives the 34 devices and 98 non-zero caps,
// 16.557 fF in all, that signoff's extraction of the same cell holds.
TEST(CellExtraction, SixCellsFromTheKitLayout) {
    const std::map<std::string, spice::KitCell> extracted = spice::read_kit_cells(extracted_cells());
    const std::map<std::string, spice::KitCell> plain = spice::read_kit_cells(kit().spice);
    ASSERT_EQ(extracted.size(), 6u);
    for (const auto& [cell, netlist] : extracted) EXPECT_EQ(netlist.ports, plain.at(cell).ports) << cell;

    int devices = 0;
    int caps = 0;
    double total = 0.0;
    for (const auto& line : extracted.at("dfrtp_4").lines) {
        const std::vector<std::string> tokens = stack::text::words(line);
        if (tokens.front().front() == 'X') ++devices;
        if (tokens.front().front() == 'C') {
            ++caps;
            total += std::stod(tokens[3]);
        }
    }
    EXPECT_EQ(devices, 34);
    EXPECT_EQ(caps, 98);
    EXPECT_NEAR(total, 16.55711e-15, 1e-21);
}

TEST(CellExtraction, CacheKeyFollowsTheScript) {
    const std::string cached = extracted_cells();
    const std::string script = kSource + "/scripts/magic_cell_extract.tcl";
    EXPECT_EQ(spice::extracted_cells(kit(), kSource + "/build/cache", script), cached);

    // an edited script extracts afresh into a folder of its own
    std::ifstream input(script);
    std::string text((std::istreambuf_iterator<char>(input)), std::istreambuf_iterator<char>());
    const std::string edited = write_file("edited_extract.tcl", "# edited\n" + text);
    const fs::path cache = scratch() / "cache";
    fs::remove_all(cache);
    const std::string fresh = spice::extracted_cells(kit(), cache.string(), edited, {"dlxtp_1"});
    EXPECT_NE(fresh, cached);
    EXPECT_EQ(spice::read_kit_cells(fresh, {"dlxtp_1"}).at("dlxtp_1").lines,
              spice::read_kit_cells(cached, {"dlxtp_1"}).at("dlxtp_1").lines);
}
