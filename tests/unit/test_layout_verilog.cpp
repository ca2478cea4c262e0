#include <gtest/gtest.h>

#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <string>

#include "layout/generator.h"
#include "layout/verilog.h"

namespace fs = std::filesystem;
using namespace xtalk::layout;

namespace {

std::string read_text(const fs::path& path) {
    std::ifstream input(path);
    std::ostringstream text;
    text << input.rdbuf();
    return text.str();
}

std::string kit_liberty() {
    const char* root = std::getenv("PDK_ROOT");
    if (!root) throw std::runtime_error("PDK_ROOT is not set");
    return std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
}

// pins as in the kit, cut down to two cells
CellPins small_pins() {
    CellPins pins;
    pins["dfrtp_4"] = {{"CLK", "input", true}, {"D", "input", false}, {"Q", "output", false},
                       {"RESET_B", "input", false}};
    pins["dlclkp_1"] = {{"CLK", "input", true}, {"GATE", "input", false}, {"GCLK", "output", false},
                        {"M0", "internal", false}};
    pins["sdfxbp_1"] = {{"CLK", "input", true}, {"D", "input", false}, {"Q", "output", false},
                        {"Q_N", "output", false}, {"SCD", "input", false}, {"SCE", "input", false}};
    return pins;
}

Case small_case() {
    Case layout_case;
    layout_case.name = "small";
    layout_case.family = "parallel";
    layout_case.nets = {{"V", false, {"dlclkp_1", "GCLK"}, {"dfrtp_4", "CLK"}},
                        {"A1", false, {"dfrtp_4", "Q"}, {"sdfxbp_1", "D"}},
                        {"VGND", true, {}, {}}};
    layout_case.rects = {{"met1", 0, 0, 100, 0.14, "V"}, {"met1", 0, 0.28, 100, 0.42, "A1"}};
    return layout_case;
}

class LayoutVerilog : public ::testing::Test {
protected:
    void SetUp() override {
        folder_ = fs::temp_directory_path() /
                  ("xtalk_layout_verilog_" + std::to_string(getpid()) + "_" +
                   ::testing::UnitTest::GetInstance()->current_test_info()->name());
        fs::create_directories(folder_);
    }
    void TearDown() override {
        if (!getenv("KEEP")) fs::remove_all(folder_);
    }
    fs::path folder_;
};

}  // namespace

TEST_F(LayoutVerilog, Connections) {
    const fs::path path = folder_ / "small.v";
    write_verilog(small_case(), small_pins(), path.string());
    const std::string text = read_text(path);

    EXPECT_NE(text.find("module small (clk, tie_drv_V_GATE, tie_rcv_V_D, tie_rcv_V_RESET_B, tie_drv_A1_D, "
                        "tie_drv_A1_RESET_B, tie_rcv_A1_SCD, tie_rcv_A1_SCE);"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("  wire V;\n  wire A1;\n"), std::string::npos) << text;
    EXPECT_EQ(text.find("VGND"), std::string::npos) << text;
    EXPECT_EQ(text.find("M0"), std::string::npos) << text;

    // clock gate driving a flop clock
    EXPECT_NE(text.find("sky130_fd_sc_hd__dlclkp_1 drv_V (\n    .CLK(clk),\n    .GATE(tie_drv_V_GATE),\n"
                        "    .GCLK(V)\n  );"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("sky130_fd_sc_hd__dfrtp_4 rcv_V (\n    .CLK(V),\n    .D(tie_rcv_V_D),\n    .Q(),\n"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("sky130_fd_sc_hd__sdfxbp_1 rcv_A1 (\n    .CLK(clk),\n    .D(A1),\n    .Q(),\n    .Q_N(),\n"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("\nendmodule\n"), std::string::npos) << text;
}

TEST_F(LayoutVerilog, DriverPinMustBeOutput) {
    Case layout_case = small_case();
    layout_case.nets[1].driver = {"dfrtp_4", "D"};
    const std::string path = (folder_ / "bad.v").string();
    try {
        write_verilog(layout_case, small_pins(), path);
        FAIL();
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("dfrtp_4/D of net A1 is not an output"), std::string::npos)
            << error.what();
    }
}

TEST_F(LayoutVerilog, ReceiverPinMustBeInput) {
    Case layout_case = small_case();
    layout_case.nets[1].receiver = {"sdfxbp_1", "Q_N"};
    EXPECT_THROW(write_verilog(layout_case, small_pins(), (folder_ / "bad.v").string()), std::runtime_error);
}

TEST_F(LayoutVerilog, UnknownCellAndPin) {
    Case layout_case = small_case();
    layout_case.nets[1].receiver = {"edfxtp_1", "D"};
    EXPECT_THROW(write_verilog(layout_case, small_pins(), (folder_ / "bad.v").string()), std::runtime_error);
    layout_case = small_case();
    layout_case.nets[1].receiver = {"sdfxbp_1", "DE"};
    EXPECT_THROW(write_verilog(layout_case, small_pins(), (folder_ / "bad.v").string()), std::runtime_error);
}

TEST_F(LayoutVerilog, UnknownCellAndPinAreNamedAndNothingIsWritten) {
    Case layout_case = small_case();
    layout_case.nets[1].driver = {"nocell_1", "Q"};
    const fs::path path = folder_ / "bad.v";
    try {
        write_verilog(layout_case, small_pins(), path.string());
        FAIL() << "a made-up driver cell passed";
    } catch (const std::runtime_error& error) {
        EXPECT_EQ(std::string(error.what()), "case small: driver cell nocell_1 of net A1 is not one of the cells read "
                                             "from the Liberty file (dfrtp_4, dlclkp_1, sdfxbp_1)");
    }
    EXPECT_FALSE(fs::exists(path));

    layout_case = small_case();
    layout_case.nets[0].receiver = {"dfrtp_4", "CLKX"};
    try {
        verilog_text(layout_case, small_pins());
        FAIL() << "a made-up receiver pin passed";
    } catch (const std::runtime_error& error) {
        EXPECT_EQ(std::string(error.what()),
                  "case small: receiver pin CLKX of net V is not a pin of dfrtp_4 (CLK, D, Q, RESET_B)");
    }
}

TEST_F(LayoutVerilog, NameClash) {
    Case layout_case = small_case();
    layout_case.nets[1].name = "clk";
    layout_case.rects[1].net = "clk";
    EXPECT_THROW(write_verilog(layout_case, small_pins(), (folder_ / "bad.v").string()), std::runtime_error);
}

// Every generated case links in OpenSTA against the kit's Liberty with no
// warning, and each net reaches exactly its driver and receiver pins.
TEST_F(LayoutVerilog, GeneratedCasesLinkInOpenSta) {
    const std::vector<Case> cases =
        generate_parallel({{"met1", 0.14, 0.14, true}, {"met2", 0.14, 0.14, false}, {"met3", 0.30, 0.30, true}});
    const std::string liberty = kit_liberty();
    const CellPins pins =
        read_cell_pins(liberty, {"dfrtp_4", "dlxtp_1", "sdfxbp_1", "edfxtp_1", "dlclkp_1", "sdlclkp_4"});

    std::ofstream script(folder_ / "link.tcl");
    script << "read_liberty " << liberty << "\n";
    for (const Case& layout_case : cases) {
        const fs::path netlist = folder_ / (layout_case.name + ".v");
        write_verilog(layout_case, pins, netlist.string());
        script << "read_verilog " << netlist.string() << "\n";
        script << "link_design " << layout_case.name << "\n";
        for (const Net& net : layout_case.nets) {
            if (net.supply) continue;
            script << "foreach pin [get_pins -of_objects [get_nets " << net.name << "]] "
                   << "{ puts \"" << layout_case.name << " " << net.name << " [get_full_name $pin]\" }\n";
        }
    }
    script.close();

    const fs::path log = folder_ / "sta.log";
    const std::string command =
        "sta -no_init -no_splash -exit " + (folder_ / "link.tcl").string() + " > " + log.string() + " 2>&1";
    const int status = std::system(command.c_str());
    const std::string text = read_text(log);
    ASSERT_EQ(status, 0) << command << "\n" << text;
    EXPECT_EQ(text.find("Warning"), std::string::npos) << text;
    EXPECT_EQ(text.find("Error"), std::string::npos) << text;

    std::map<std::string, std::set<std::string>> reached;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream fields(line);
        std::string name, net, pin, extra;
        if (fields >> name >> net >> pin && !(fields >> extra)) reached[name + " " + net].insert(pin);
    }
    for (const Case& layout_case : cases) {
        for (const Net& net : layout_case.nets) {
            if (net.supply) continue;
            const std::set<std::string> expected = {driver_instance(net) + "/" + net.driver.pin,
                                                    receiver_instance(net) + "/" + net.receiver.pin};
            EXPECT_EQ(reached[layout_case.name + " " + net.name], expected) << layout_case.name << " " << net.name;
        }
    }
}
