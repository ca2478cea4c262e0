#include <gtest/gtest.h>

#include <unistd.h>

#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <set>
#include <string>

#include "layout/generator.h"
#include "views/magic_netlist.h"

namespace fs = std::filesystem;
using namespace xtalk::layout;
using namespace xtalk::views;

namespace {

const std::string kScript = std::string(XTALK_SOURCE_DIR) + "/scripts/magic_extract.tcl";

Case generated(const std::string& name) {
    for (const Case& layout_case :
         generate_parallel({{"met1", 0.14, 0.14, true}, {"met2", 0.14, 0.14, false}, {"met3", 0.30, 0.30, true}})) {
        if (layout_case.name == name) return layout_case;
    }
    throw std::runtime_error("case " + name + " not generated");
}

class MagicRun : public ::testing::Test {
protected:
    void SetUp() override {
        folder_ = fs::temp_directory_path() /
                  ("xtalk_magic_run_" + std::to_string(getpid()) + "_" +
                   ::testing::UnitTest::GetInstance()->current_test_info()->name());
        fs::remove_all(folder_);
    }
    void TearDown() override { fs::remove_all(folder_); }
    fs::path folder_;
};

}  // namespace

// Magic's own sidewall rule for met2 is 50 / (s + 0.3) aF/um, 113.6 aF/um at
// the minimum spacing, and its extraction of the pair must give that back.
TEST_F(MagicRun, Met2PairAtMinimumSpacing) {
    const Case layout_case = generated("par_met2_s1_l100_a1");
    const auto start = std::chrono::steady_clock::now();
    const std::string spice = run_magic(layout_case, folder_.string(), kScript);
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    EXPECT_EQ(spice, (folder_ / "par_met2_s1_l100_a1.spice").string());

    const auto totals = magic_net_totals(read_ext2spice(spice), {"VGND"});
    ASSERT_EQ(totals.size(), 2u);
    const double per_length = totals.at("V").coupling / 100.0 * 1000.0;  // aF/um
    const double expected = 50.0 / (0.14 + 0.3);
    EXPECT_NEAR(per_length, expected, 0.01 * expected);
    EXPECT_DOUBLE_EQ(totals.at("A1").coupling, totals.at("V").coupling);
    EXPECT_GT(totals.at("V").ground, 0.0);
    std::cout << "met2 pair at 0.14 um: coupling " << per_length << " aF/um, ground "
              << totals.at("V").ground / 100.0 * 1000.0 << " aF/um, Magic run " << seconds << " s\n";
}

TEST_F(MagicRun, UnlabelledPieceFails) {
    Case layout_case = generated("par_met2_s1_l100_a1");
    layout_case.rects.push_back({"met2", 0.56, 0.0, 0.70, 100.0, "A1"});
    try {
        run_magic(layout_case, folder_.string(), kScript);
        FAIL() << "a second A1 piece passed";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("is not a net of case par_met2_s1_l100_a1"), std::string::npos)
            << error.what();
    }
}

TEST_F(MagicRun, SupplyPiecesJoined) {
    Case layout_case = generated("par_met2_s1_l100_a1");
    layout_case.rects.push_back({"met2", 0.56, 0.0, 0.70, 100.0, "VGND"});
    layout_case.rects.push_back({"met2", -0.28, 0.0, -0.14, 100.0, "VGND"});
    const std::string spice = run_magic(layout_case, folder_.string(), kScript);
    EXPECT_EQ(spice, (folder_ / "par_met2_s1_l100_a1.spice").string());

    // Magic's own netlist carries the second piece as VGND_2
    const std::vector<MagicCap> pieces = read_ext2spice((folder_ / "par_met2_s1_l100_a1.pieces.spice").string());
    std::set<std::string> piece_nodes;
    for (const MagicCap& cap : pieces) piece_nodes.insert({cap.node, cap.other});
    EXPECT_EQ(piece_nodes, (std::set<std::string>{"V", "A1", "VGND", "VGND_2", "VSUBS"}));

    std::set<std::string> nodes;
    const std::vector<MagicCap> joined = read_ext2spice(spice);
    for (const MagicCap& cap : joined) nodes.insert({cap.node, cap.other});
    EXPECT_EQ(nodes, (std::set<std::string>{"V", "A1", "VGND", "VSUBS"}));

    // same signal totals, with VGND_2 counted as ground
    const auto before = magic_net_totals(pieces, {"VGND", "VGND_2"});
    const auto after = magic_net_totals(joined, {"VGND"});
    ASSERT_EQ(after.size(), 2u);
    for (const char* net : {"V", "A1"}) {
        EXPECT_DOUBLE_EQ(after.at(net).total, before.at(net).total) << net;
        EXPECT_DOUBLE_EQ(after.at(net).ground, before.at(net).ground) << net;
        EXPECT_DOUBLE_EQ(after.at(net).coupling, before.at(net).coupling) << net;
    }
    EXPECT_GT(after.at("V").ground, after.at("V").coupling);
    EXPECT_GT(after.at("A1").ground, after.at("A1").coupling);
}

// Two neighbouring pieces couple in Magic's netlist, and the joined netlist
// drops that capacitor since the pieces are one net.
TEST_F(MagicRun, CouplingBetweenPiecesDropped) {
    Case layout_case = generated("par_met2_s1_l100_a1");
    layout_case.rects.push_back({"met2", 0.56, 0.0, 0.70, 100.0, "VGND"});
    layout_case.rects.push_back({"met2", 0.84, 0.0, 0.98, 100.0, "VGND"});
    const std::string spice = run_magic(layout_case, folder_.string(), kScript);

    int between = 0;
    for (const MagicCap& cap : read_ext2spice((folder_ / "par_met2_s1_l100_a1.pieces.spice").string())) {
        if ((cap.node == "VGND" && cap.other == "VGND_2") || (cap.node == "VGND_2" && cap.other == "VGND")) ++between;
    }
    EXPECT_EQ(between, 1);

    const std::vector<MagicCap> joined = read_ext2spice(spice);
    for (const MagicCap& cap : joined) EXPECT_NE(cap.node, cap.other) << cap.node;
    EXPECT_NO_THROW(magic_net_totals(joined, {"VGND"}));
}

// With Magic's met2 sidewall rule of 50 / (s + 0.3) aF/um, the victim sees
// that figure twice, to its two shields, and no signal coupling.
TEST_F(MagicRun, ShieldedMet2) {
    Case layout_case;
    for (const Case& shielded :
         generate_shielded({{"met1", 0.14, 0.14, true}, {"met2", 0.14, 0.14, false}, {"met3", 0.30, 0.30, true}})) {
        if (shielded.name == "shd_met2_l100") layout_case = shielded;
    }
    ASSERT_EQ(layout_case.name, "shd_met2_l100");
    const std::vector<MagicCap> caps = read_ext2spice(run_magic(layout_case, folder_.string(), kScript));
    const auto totals = magic_net_totals(caps, {"VGND"});
    ASSERT_EQ(totals.size(), 3u);
    for (const char* net : {"V", "A1", "A2"}) EXPECT_DOUBLE_EQ(totals.at(net).coupling, 0.0) << net;

    double to_shields = 0.0;
    for (const MagicCap& cap : caps) {
        if ((cap.node == "V" && cap.other == "VGND") || (cap.node == "VGND" && cap.other == "V")) {
            to_shields += cap.value;
        }
    }
    const double expected = 2 * 50.0 / (0.14 + 0.3) * 100.0 / 1000.0;  // fF
    EXPECT_NEAR(to_shields, expected, 0.01 * expected);
    EXPECT_GT(totals.at("V").ground, to_shields);
}

TEST_F(MagicRun, PieceLabelTaken) {
    Case layout_case = generated("par_met2_s1_l100_a1");
    layout_case.rects.push_back({"met2", 0.56, 0.0, 0.70, 100.0, "VGND"});
    layout_case.rects.push_back({"met2", -0.28, 0.0, -0.14, 100.0, "VGND"});
    layout_case.nets.push_back({"VGND_2", true, {}, {}});
    try {
        run_magic(layout_case, folder_.string(), kScript);
        FAIL() << "a case net named like a supply piece passed";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("VGND_2"), std::string::npos) << error.what();
    }
}

TEST_F(MagicRun, ScriptFailureShowsLog) {
    fs::create_directories(folder_);
    const std::string script = (folder_ / "stop.tcl").string();
    std::ofstream(script) << "puts stderr \"stopping on purpose\"\nexit 2\n";
    try {
        run_magic(generated("par_met1_s1_l100_a1"), (folder_ / "run").string(), script);
        FAIL();
    } catch (const std::runtime_error& error) {
        const std::string message = error.what();
        EXPECT_NE(message.find("exited with 2"), std::string::npos) << message;
        EXPECT_NE(message.find("stopping on purpose"), std::string::npos) << message;
    }
}

TEST_F(MagicRun, NoNetlistShowsLog) {
    fs::create_directories(folder_);
    const std::string script = (folder_ / "idle.tcl").string();
    std::ofstream(script) << "puts \"doing nothing\"\nquit -noprompt\n";
    try {
        run_magic(generated("par_met1_s1_l100_a1"), (folder_ / "run").string(), script);
        FAIL();
    } catch (const std::runtime_error& error) {
        const std::string message = error.what();
        EXPECT_NE(message.find("wrote no"), std::string::npos) << message;
        EXPECT_NE(message.find("doing nothing"), std::string::npos) << message;
    }
}

TEST_F(MagicRun, MissingScript) {
    EXPECT_THROW(run_magic(generated("par_met1_s1_l100_a1"), folder_.string(), (folder_ / "absent.tcl").string()),
                 std::runtime_error);
}

TEST_F(MagicRun, KitMissing) {
    const char* saved = std::getenv("PDK_ROOT");
    const std::string original = saved ? saved : "";
    const Case layout_case = generated("par_met1_s1_l100_a1");

    setenv("PDK_ROOT", (folder_ / "nokit").string().c_str(), 1);
    try {
        run_magic(layout_case, folder_.string(), kScript);
        ADD_FAILURE() << "ran without a kit";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("sky130A.magicrc"), std::string::npos) << error.what();
    }

    unsetenv("PDK_ROOT");
    EXPECT_THROW(run_magic(layout_case, folder_.string(), kScript), std::runtime_error);

    if (saved) setenv("PDK_ROOT", original.c_str(), 1);
}
