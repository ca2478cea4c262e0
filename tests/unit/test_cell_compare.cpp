#include <gtest/gtest.h>
#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "spice/cell_compare.h"
#include "stack/text.h"

using namespace xtalk;
namespace fs = std::filesystem;

namespace {

const std::string kNetlists = std::string(XTALK_SOURCE_DIR) + "/tests/cases/cell-netlists";
const std::string kSignoff = kNetlists + "/signoff.sp";  // sign-off form, dfrtp_4 and dlclkp_1
const std::string kMagic = kNetlists + "/dfrtp_4.spice";  // ext2spice form, dfrtp_4 only
constexpr auto npos = std::string::npos;

std::string text_of(const std::string& path) {
    std::ifstream input(path);
    std::stringstream text;
    text << input.rdbuf();
    return text.str();
}

std::string failure_of(const std::string& ours, const std::string& theirs,
                       const std::vector<std::string>& cells = {"dfrtp_4"}) {
    try {
        spice::compare_cell_netlists(ours, theirs, cells);
    } catch (const std::runtime_error& failure) {
        return failure.what();
    }
    return "";
}

}  // namespace

class CellCompare : public testing::Test {
  protected:
    void SetUp() override {
        folder_ = fs::temp_directory_path() / ("xtalk-cell-compare-" + std::to_string(::getpid()));
        fs::create_directories(folder_);
    }

    void TearDown() override { fs::remove_all(folder_); }

    std::string written(const std::string& name, const std::string& text) {
        const fs::path path = folder_ / (name + ".spice");
        std::ofstream(path) << text;
        return path.string();
    }

    // the Magic fixture with one piece of text replaced, which must occur exactly once
    std::string edited(const std::string& name, const std::string& from, const std::string& to) {
        std::string text = text_of(kMagic);
        const auto at = text.find(from);
        EXPECT_NE(at, npos) << from;
        EXPECT_EQ(text.find(from, at + 1), npos) << from;
        if (at != npos) text.replace(at, from.size(), to);
        return written(name, text);
    }

    fs::path folder_;
};

TEST_F(CellCompare, TwoFormsOfOneCellAgree) {
    EXPECT_EQ(failure_of(kMagic, kSignoff), "");
    EXPECT_EQ(failure_of(kSignoff, kMagic), "");
    EXPECT_EQ(failure_of(kSignoff, kSignoff, {"dfrtp_4", "dlclkp_1"}), "");

    // keys are lowered and values read as numbers
    const std::string printed = edited("printed", "ps=0.91 w=0.64", "ps=0.910 W=6.4e-1");
    EXPECT_EQ(failure_of(printed, kSignoff), "");
}

TEST_F(CellCompare, CapacitanceOffByTwoPartsPerMillionFails) {
    for (const double factor : {1 + 2e-6, 1 - 2e-6}) {
        const std::string ours = edited("off", "0.29563f", stack::text::format("%.12gf", 0.29563 * factor));
        const std::string failure = failure_of(ours, kSignoff);
        EXPECT_NE(failure.find("dfrtp_4: capacitance Q VGND is "), npos) << failure;
        EXPECT_NE(failure.find(" F in " + kSignoff), npos) << failure;
    }
}

TEST_F(CellCompare, CapacitanceOffByHalfAPartPerMillionPasses) {
    for (const double factor : {1 + 0.5e-6, 1 - 0.5e-6}) {
        const std::string ours = edited("near", "0.29563f", stack::text::format("%.12gf", 0.29563 * factor));
        EXPECT_EQ(failure_of(ours, kSignoff), "");
    }
}

TEST_F(CellCompare, MissingDeviceFails) {
    const std::string without = edited("without", "X3 VGND RESET_B a_805_47# VNB sky130_fd_pr__nfet_01v8 ad=0.1346 "
                                                  "pd=1.15 as=0.0441 ps=0.63 w=0.42 l=0.15\n", "");
    std::string failure = failure_of(without, kSignoff);
    EXPECT_NE(failure.find("dfrtp_4: device VGND RESET_B a_805_47 VNB sky130_fd_pr__nfet_01v8 ad=0.1346"), npos)
        << failure;
    EXPECT_NE(failure.find("is in " + kSignoff + " and not in " + without), npos) << failure;

    // one of two equal fingers
    const std::string finger = edited("finger", "X7 Q a_1283_21# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 "
                                                "as=0.08775 ps=0.92 w=0.65 l=0.15\n", "");
    failure = failure_of(finger, kSignoff);
    EXPECT_NE(failure.find("dfrtp_4: device Q a_1283_21 VGND VNB"), npos) << failure;
    EXPECT_NE(failure.find(kSignoff + " twice and in " + finger + " once"), npos) << failure;
}

TEST_F(CellCompare, ExtraDeviceFails) {
    const std::string ours = edited("extra", "C0 ",
                                    "X8 a_639_47# RESET_B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0441 pd=0.63 "
                                    "as=0.1346 ps=1.15 w=0.42 l=0.15\nC0 ");
    const std::string failure = failure_of(ours, kSignoff);
    EXPECT_NE(failure.find("dfrtp_4: device a_639_47 RESET_B VGND VNB"), npos) << failure;
    EXPECT_NE(failure.find("(line 12) is in " + ours + " and not in " + kSignoff), npos) << failure;
}

TEST_F(CellCompare, ChangedWidthFails) {
    const std::string ours = edited("width", "w=0.42 l=0.15\nX1", "w=0.5 l=0.15\nX1");
    const std::string failure = failure_of(ours, kSignoff);
    EXPECT_NE(failure.find("dfrtp_4: device a_805_47 a_761_289 a_639_47 VNB"), npos) << failure;
    EXPECT_NE(failure.find("w=0.5 l=0.15 (line 4)"), npos) << failure;
}

TEST_F(CellCompare, ChangedModelFails) {
    const std::string ours =
        edited("model", "a_761_289# VNB sky130_fd_pr__special_nfet_01v8", "a_761_289# VNB sky130_fd_pr__nfet_01v8");
    const std::string failure = failure_of(ours, kSignoff);
    EXPECT_NE(failure.find("dfrtp_4: device a_1108_47 a_27_47 a_761_289 VNB sky130_fd_pr__nfet_01v8"), npos)
        << failure;
}

TEST_F(CellCompare, ChangedTerminalFails) {
    const std::string ours = edited("terminal", "VGND RESET_B a_805_47#", "VGND RESET_B a_639_47#");
    const std::string failure = failure_of(ours, kSignoff);
    EXPECT_NE(failure.find("dfrtp_4: device VGND RESET_B a_639_47 VNB"), npos) << failure;
}

TEST_F(CellCompare, CapacitancePairOnOneSideFails) {
    const std::string extra = edited("extra-pair", "C1 RESET_B D 0", "C1 RESET_B D 0.004f");
    std::string failure = failure_of(extra, kSignoff);
    EXPECT_NE(failure.find("dfrtp_4: capacitance D RESET_B of 4e-18 F is in " + extra + " and not in " + kSignoff),
              npos)
        << failure;

    const std::string lost = edited("lost-pair", "C6 D VPB 0.13812f\n", "");
    failure = failure_of(lost, kSignoff);
    EXPECT_NE(failure.find("dfrtp_4: capacitance D VPB of 1.3812e-16 F is in " + kSignoff + " and not in " + lost),
              npos)
        << failure;
}

TEST_F(CellCompare, PortsInAnotherOrderFail) {
    const std::string ours = edited("ports", "dfrtp_4 CLK D RESET_B", "dfrtp_4 D CLK RESET_B");
    const std::string failure = failure_of(ours, kSignoff);
    EXPECT_NE(failure.find("dfrtp_4: ports D CLK RESET_B"), npos) << failure;
}

TEST_F(CellCompare, MissingCellFails) {
    const std::vector<std::string> both = {"dfrtp_4", "dlclkp_1"};
    EXPECT_NE(failure_of(kMagic, kSignoff, both).find(kMagic + ": dlclkp_1: no .subckt sky130_fd_sc_hd__dlclkp_1"),
              npos);
    EXPECT_NE(failure_of(kSignoff, kMagic, both).find(kMagic + ": dlclkp_1: no .subckt"), npos);
    EXPECT_NE(failure_of(kSignoff, kSignoff, {"dfxtp_1"}).find("dfxtp_1: no .subckt"), npos);
}

TEST_F(CellCompare, CellDefinedTwiceFails) {
    const std::string twice = written("twice", text_of(kMagic) + text_of(kMagic));
    const std::string failure = failure_of(kSignoff, twice);
    EXPECT_NE(failure.find(twice + ":26: dfrtp_4: second .subckt"), npos) << failure;
    EXPECT_NE(failure.find("the first is at line 3"), npos) << failure;
}

TEST_F(CellCompare, BadValueSuffixFails) {
    for (const std::string value : {"0.00171x", "0.00171ff", "0.00171meg", "0.00171f0", "f"}) {
        const std::string ours = edited("suffix", "0.00171f", value);
        const std::string failure = failure_of(ours, kSignoff);
        EXPECT_NE(failure.find(ours + ":14: dfrtp_4: capacitor C2 value " + value), npos) << failure;
    }
}

TEST_F(CellCompare, CapacitorWithThreeFieldsFails) {
    const std::string ours = edited("three", "C2 a_543_47# a_805_47# 0.00171f", "C2 a_543_47# 0.00171f");
    const std::string failure = failure_of(ours, kSignoff);
    EXPECT_NE(failure.find(ours + ":14: dfrtp_4: capacitor C2 has 3 fields"), npos) << failure;
}

TEST_F(CellCompare, UnknownElementLetterFails) {
    const std::string ours = edited("resistor", "C0 ", "R0 a_543_47# a_805_47# 12.5\nC0 ");
    const std::string failure = failure_of(ours, kSignoff);
    EXPECT_NE(failure.find(ours + ":12: dfrtp_4: R0 is neither"), npos) << failure;
}

TEST_F(CellCompare, ParameterThatIsNotKeyAndNumberFails) {
    const std::string bare = edited("bare", "pd=0.63 as=0.1401", "pd=0.63 as 0.1401");
    std::string failure = failure_of(bare, kSignoff);
    EXPECT_NE(failure.find(bare + ":4: dfrtp_4: parameter as of device X0 is not key=value"), npos) << failure;

    const std::string word = edited("word", "ps=1.1 w=0.42", "ps=1.1 w=narrow");
    failure = failure_of(word, kSignoff);
    EXPECT_NE(failure.find(word + ":4: dfrtp_4: parameter w=narrow of device X0 is not a number"), npos) << failure;
}

TEST_F(CellCompare, MissingFileFails) {
    const std::string missing = kNetlists + "/no_such_cells.spice";
    EXPECT_NE(failure_of(missing, kSignoff).find(missing + ": cannot open"), npos);
    EXPECT_NE(failure_of(kSignoff, missing).find(missing + ": cannot open"), npos);
}

TEST_F(CellCompare, CellWithoutEndsFails) {
    const std::string ours = edited("open", ".ends\n", "");
    const std::string failure = failure_of(ours, kSignoff);
    EXPECT_NE(failure.find(ours + ":3: dfrtp_4: the file ends before the .ends"), npos) << failure;
}

// a hand edit that mixes both spellings of one node
TEST_F(CellCompare, NodesEqualWithoutHashFail) {
    const std::string ours = edited("merged", "C7 a_27_47# a_1283_21# 0", "C7 a_27_47 a_1283_21# 0");
    const std::string failure = failure_of(ours, kSignoff);
    EXPECT_NE(failure.find(ours + ":19: dfrtp_4: nodes a_27_47# (line 6) and a_27_47 are one node"), npos) << failure;
}
