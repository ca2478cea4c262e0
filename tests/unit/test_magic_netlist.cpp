#include <gtest/gtest.h>

#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <string>

#include "views/magic_netlist.h"

namespace fs = std::filesystem;
using namespace xtalk::views;

namespace {

class MagicNetlist : public ::testing::Test {
protected:
    void TearDown() override {
        if (!path_.empty()) fs::remove(path_);
    }

    std::string write(const std::string& text) {
        path_ = (fs::temp_directory_path() /
                 ("xtalk_magic_netlist_" + std::to_string(getpid()) + "_" +
                  ::testing::UnitTest::GetInstance()->current_test_info()->name() + ".spice"))
                    .string();
        std::ofstream(path_) << text;
        return path_;
    }

    void expect_error(const std::string& text, int line) {
        const std::string path = write(text);
        try {
            read_ext2spice(path);
            FAIL() << "no error for:\n" << text;
        } catch (const std::runtime_error& error) {
            EXPECT_NE(std::string(error.what()).find(path + ":" + std::to_string(line) + ":"), std::string::npos)
                << error.what();
        }
    }

    std::string path_;
};

}  // namespace

TEST_F(MagicNetlist, ReadsMagicOutput) {
    const std::vector<MagicCap> caps = read_ext2spice(
        write("* NGSPICE file created from two.ext - technology: sky130A\n"
              "\n"
              ".option scale=1e-6\n"
              ".subckt two A B\n"
              "C0 B A 11.3636f\n"
              "C1 B VSUBS 4.14926f\n"
              "c2 A VSUBS 4.14926F\n"
              ".ends\n"
              ".end\n"));
    ASSERT_EQ(caps.size(), 3u);
    EXPECT_EQ(caps[0].node, "B");
    EXPECT_EQ(caps[0].other, "A");
    EXPECT_DOUBLE_EQ(caps[0].value, 11.3636);
    EXPECT_EQ(caps[2].other, "VSUBS");
    EXPECT_DOUBLE_EQ(caps[2].value, 4.14926);
}

TEST_F(MagicNetlist, Suffixes) {
    const std::vector<MagicCap> caps = read_ext2spice(
        write("C0 A B 250a\n"
              "C1 A B 1.5f\n"
              "C2 A B 0.002p\n"
              "C3 A B 3e-6n\n"
              "C4 A B 4e-9u\n"
              "C5 A B 5e-12m\n"
              "C6 A B 6e-15\n"
              "C7 A B 7.5E-15\n"
              "C8 A B 2P\n"));
    const double expected[] = {0.25, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0, 7.5, 2000.0};
    ASSERT_EQ(caps.size(), 9u);
    for (std::size_t index = 0; index < caps.size(); ++index) {
        EXPECT_NEAR(caps[index].value, expected[index], expected[index] * 1e-12) << index;
    }
}

TEST_F(MagicNetlist, GarbledLine) { expect_error("C0 A B 11.3636f\nC1 A VSUBS 4.1x4926f\n", 2); }

// Magic's netlist of a lone met1 wire, 0.14 by 100 um, labelled V
TEST(MagicNetlistFixture, FloatingNetComment) {
    const std::vector<MagicCap> caps =
        read_ext2spice(std::string(XTALK_SOURCE_DIR) + "/tests/fixtures/magic_isolated_met1.spice");
    ASSERT_EQ(caps.size(), 1u);
    EXPECT_EQ(caps[0].node, "V");
    EXPECT_EQ(caps[0].other, "VSUBS");
    EXPECT_DOUBLE_EQ(caps[0].value, 8.48628);
}

TEST_F(MagicNetlist, Comments) {
    const std::vector<MagicCap> caps = read_ext2spice(write("C0 A VSUBS 1.5f $no space after\n"
                                                           "$ whole line\n"
                                                           "C1 B VSUBS 2.5f\t$ tab before\n"));
    ASSERT_EQ(caps.size(), 2u);
    EXPECT_DOUBLE_EQ(caps[0].value, 1.5);
    EXPECT_EQ(caps[1].node, "B");
    EXPECT_DOUBLE_EQ(caps[1].value, 2.5);
}

TEST_F(MagicNetlist, GarbledBeforeComment) {
    expect_error("C0 A B 1f\nC0 V VSUBS 8.4x8628f $ **FLOATING\n", 2);
    expect_error("C0 V VSUBS $ 8.48628f\n", 1);
    expect_error("C0 V 8.48628f $ **FLOATING\n", 1);
    expect_error("R0 V VSUBS 8.48628f $ **FLOATING\n", 1);
}

TEST_F(MagicNetlist, UnknownSuffix) {
    expect_error("C0 A B 1meg\n", 1);
    expect_error("C0 A B 1ff\n", 1);
    expect_error("C0 A B f\n", 1);
}

TEST_F(MagicNetlist, WrongFieldCount) {
    expect_error("C0 A B\n", 1);
    expect_error("* header\nC0 A B 1f 2f\n", 2);
}

TEST_F(MagicNetlist, ResistorAndDeviceLines) {
    expect_error("C0 A B 1f\nR0 A B 12.5\n", 2);
    expect_error("X0 A B VSUBS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n", 1);
    expect_error("+ continued\n", 1);
}

TEST_F(MagicNetlist, MissingFile) {
    const std::string path = (fs::temp_directory_path() / "xtalk_absent_nokit.spice").string();
    try {
        read_ext2spice(path);
        FAIL();
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find(path), std::string::npos);
    }
}

TEST(MagicNetTotals, UnequalCaps) {
    // V between A1 (3 fF) and A2 (5 fF), a shield VGND, and the substrate
    const std::vector<MagicCap> caps = {
        {"V", "A1", 3.0}, {"A2", "V", 5.0}, {"V", "VSUBS", 2.0}, {"VGND", "V", 0.5},
        {"A1", "VSUBS", 4.0}, {"A2", "VGND", 1.0}, {"VGND", "VSUBS", 9.0},
    };
    const auto totals = magic_net_totals(caps, {"VGND"});
    ASSERT_EQ(totals.size(), 3u);

    EXPECT_DOUBLE_EQ(totals.at("V").total, 10.5);
    EXPECT_DOUBLE_EQ(totals.at("V").coupling, 8.0);
    EXPECT_DOUBLE_EQ(totals.at("V").ground, 2.5);
    EXPECT_DOUBLE_EQ(totals.at("A1").total, 7.0);
    EXPECT_DOUBLE_EQ(totals.at("A1").coupling, 3.0);
    EXPECT_DOUBLE_EQ(totals.at("A1").ground, 4.0);
    EXPECT_DOUBLE_EQ(totals.at("A2").total, 6.0);
    EXPECT_DOUBLE_EQ(totals.at("A2").coupling, 5.0);
    EXPECT_DOUBLE_EQ(totals.at("A2").ground, 1.0);
    EXPECT_EQ(totals.count("VGND"), 0u);
    EXPECT_EQ(totals.count("VSUBS"), 0u);
}

TEST(MagicNetTotals, SupplyListDecidesGround) {
    const std::vector<MagicCap> caps = {{"V", "VPWR", 1.0}, {"V", "VSUBS", 2.0}};
    const auto as_supply = magic_net_totals(caps, {"VPWR"});
    EXPECT_DOUBLE_EQ(as_supply.at("V").ground, 3.0);
    EXPECT_DOUBLE_EQ(as_supply.at("V").coupling, 0.0);

    const auto as_signal = magic_net_totals(caps, {});
    EXPECT_DOUBLE_EQ(as_signal.at("V").ground, 2.0);
    EXPECT_DOUBLE_EQ(as_signal.at("V").coupling, 1.0);
    EXPECT_DOUBLE_EQ(as_signal.at("VPWR").coupling, 1.0);
}

TEST(MagicNetTotals, SelfCapacitor) {
    EXPECT_THROW(magic_net_totals({{"V", "V", 1.0}}, {}), std::runtime_error);
}
