#include <gtest/gtest.h>
#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <set>

#include "layout/cell_pins.h"
#include "spice/kit_netlist.h"
#include "stack/stack.h"

using namespace xtalk;
namespace fs = std::filesystem;

namespace {

const std::string kCases = std::string(XTALK_SOURCE_DIR) + "/tests/cases";

stack::KitPaths kit_files() {
    const char* root = std::getenv("PDK_ROOT");
    if (!root) throw std::runtime_error("PDK_ROOT is not set");
    return stack::kit_paths(root, "sky130A");
}

std::string failure_of(const std::string& path, const std::vector<std::string>& cells) {
    try {
        spice::read_kit_cells(path, cells);
    } catch (const std::runtime_error& failure) {
        return failure.what();
    }
    return "";
}

fs::path written(const std::string& name, const std::string& text) {
    fs::path path = fs::temp_directory_path() / ("xtalk-kit-" + name + "-" + std::to_string(::getpid()) + ".spice");
    std::ofstream(path) << text;
    return path;
}

}  // namespace

TEST(KitNetlist, SixCellsFromTheKit) {
    const stack::KitPaths kit = kit_files();
    const auto cells = spice::read_kit_cells(kit.spice);
    ASSERT_EQ(cells.size(), spice::kKitCells.size());

    const spice::KitCell& flop = cells.at("dfrtp_4");
    EXPECT_EQ(flop.name, "sky130_fd_sc_hd__dfrtp_4");
    EXPECT_EQ(flop.ports, (std::vector<std::string>{"CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"}));
    EXPECT_EQ(flop.lines.front(), ".subckt sky130_fd_sc_hd__dfrtp_4 CLK D RESET_B VGND VNB VPB VPWR Q");
    EXPECT_EQ(flop.lines.back(), ".ends");
    EXPECT_EQ(flop.lines.size(), 36u);  // 34 transistors

    EXPECT_EQ(cells.at("sdfxbp_1").ports,
              (std::vector<std::string>{"CLK", "D", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"}));
    EXPECT_EQ(cells.at("sdlclkp_4").ports,
              (std::vector<std::string>{"CLK", "GATE", "SCE", "VGND", "VNB", "VPB", "VPWR", "GCLK"}));
}

// The Liberty file names the same signal pins as the netlist's ports.
TEST(KitNetlist, PortsMatchTheLibertyPins) {
    const stack::KitPaths kit = kit_files();
    const auto cells = spice::read_kit_cells(kit.spice);
    const layout::CellPins pins = layout::read_cell_pins(kit.liberty, spice::kKitCells);
    const std::set<std::string> supplies = {"VGND", "VNB", "VPB", "VPWR"};
    for (const auto& name : spice::kKitCells) {
        SCOPED_TRACE(name);
        std::set<std::string> signals;
        for (const auto& port : cells.at(name).ports)
            if (!supplies.count(port)) signals.insert(port);
        std::set<std::string> liberty;
        for (const auto& pin : pins.at(name))
            if (pin.direction != "internal") liberty.insert(pin.name);
        EXPECT_EQ(signals, liberty);
    }
}

TEST(KitNetlist, OneCellAlone) {
    const spice::KitCell latch = spice::read_kit_cell(kit_files().spice, "dlxtp_1");
    EXPECT_EQ(latch.ports, (std::vector<std::string>{"D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"}));
    EXPECT_GT(latch.first_line, 0);
}

TEST(KitNetlist, MissingCellFails) {
    const std::string kit = kit_files().spice;
    EXPECT_NE(failure_of(kit, {"dfrtp_4", "dfrtp_9"}).find("no .subckt sky130_fd_sc_hd__dfrtp_9"), std::string::npos);
    // the garbled file holds dlxtp_1 only
    EXPECT_NE(failure_of(kCases + "/kit_defined_twice.spice", {"dfrtp_4"}).find("no .subckt sky130_fd_sc_hd__dfrtp_4"),
              std::string::npos);
    EXPECT_THROW(spice::read_kit_cells(kCases + "/no_such_kit.spice", {"dfrtp_4"}), std::runtime_error);
}

TEST(KitNetlist, TruncatedBlockFails) {
    EXPECT_NE(failure_of(kCases + "/kit_truncated_eof.spice", {"dlxtp_1"}).find("truncated"), std::string::npos);
    EXPECT_NE(failure_of(kCases + "/kit_truncated_next.spice", {"dlxtp_1"}).find("truncated"), std::string::npos);
    EXPECT_NE(failure_of(kCases + "/kit_ends_mismatch.spice", {"dlxtp_1"}).find("closes"), std::string::npos);
}

TEST(KitNetlist, SecondDefinitionFails) {
    const std::string failure = failure_of(kCases + "/kit_defined_twice.spice", {"dlxtp_1"});
    EXPECT_NE(failure.find("second definition"), std::string::npos) << failure;
    EXPECT_NE(failure.find("line 3"), std::string::npos) << failure;
}

TEST(KitNetlist, GarbledBlocksFail) {
    EXPECT_NE(failure_of(kCases + "/kit_no_ports.spice", {"dlxtp_1"}).find("no ports"), std::string::npos);
    EXPECT_NE(failure_of(kCases + "/kit_no_devices.spice", {"dlxtp_1"}).find("no devices"), std::string::npos);
}

// A cell that is not asked for may be broken without harm, but a stray .ends
// still marks the file as garbled.
TEST(KitNetlist, OtherCellsAndContinuations) {
    const fs::path path = written("continued",
                                  ".subckt sky130_fd_sc_hd__dlxtp_1 D GATE VGND\n"
                                  "+ VNB VPB VPWR Q\n"
                                  "X0 VGND D Q VNB sky130_fd_pr__nfet_01v8\n"
                                  "+ w=420000u l=150000u\n"
                                  ".ends\n"
                                  ".subckt other A\n");
    const spice::KitCell latch = spice::read_kit_cell(path.string(), "dlxtp_1");
    EXPECT_EQ(latch.ports, (std::vector<std::string>{"D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"}));
    EXPECT_EQ(latch.lines.size(), 5u);
    EXPECT_EQ(latch.lines[3], "+ w=420000u l=150000u");

    const fs::path stray = written("stray", ".ends\n");
    EXPECT_THROW(spice::read_kit_cells(stray.string(), {"dlxtp_1"}), std::runtime_error);
    fs::remove(path);
    fs::remove(stray);
}
