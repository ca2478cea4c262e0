#include <gtest/gtest.h>

#include <unistd.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <set>
#include <sstream>
#include <string>

#include "layout/case.h"
#include "reference/magic_rc.h"
#include "views/magic_netlist.h"

namespace fs = std::filesystem;
using namespace xtalk::layout;
using namespace xtalk::reference;
using xtalk::views::MagicCap;

namespace {

const std::string kScript = std::string(XTALK_SOURCE_DIR) + "/scripts/magic_extract.tcl";

std::string kit_tech() {
    const char* pdk_root = std::getenv("PDK_ROOT");
    return std::string(pdk_root ? pdk_root : "") + "/sky130A/libs.tech/magic/sky130A.tech";
}

Case one_wire(const std::string& layer, double x0, double y0, double x1, double y1) {
    Case layout_case;
    layout_case.name = "wire";
    layout_case.family = "parallel";
    layout_case.nets = {{"V", false, {"dfrtp_4", "Q"}, {"sdfxbp_1", "D"}}, {"VGND", true, {}, {}}};
    layout_case.rects = {{layer, x0, y0, x1, y1, "V"}};
    return layout_case;
}

std::vector<Piece> signal_pieces(const Case& layout_case) {
    std::vector<Piece> signal;
    for (const Piece& piece : cut_pieces(layout_case)) {
        if (piece.index > 0) signal.push_back(piece);
    }
    return signal;
}

void expect_throw_with(const std::function<void()>& action, const std::string& text) {
    try {
        action();
        ADD_FAILURE() << "no error, expected one naming '" << text << "'";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find(text), std::string::npos) << error.what();
    }
}

class MagicRcFiles : public ::testing::Test {
protected:
    void SetUp() override {
        folder_ = fs::temp_directory_path() /
                  ("xtalk_magic_rc_" + std::to_string(getpid()) + "_" +
                   ::testing::UnitTest::GetInstance()->current_test_info()->name());
        fs::remove_all(folder_);
        fs::create_directories(folder_);
    }
    void TearDown() override { fs::remove_all(folder_); }

    std::string write(const std::string& name, const std::string& text) {
        const std::string path = (folder_ / name).string();
        std::ofstream(path) << text;
        return path;
    }

    fs::path folder_;
};

// resist lines per variant, default block placed first or last
std::string tech_text(const std::string& default_block, bool default_first) {
    const std::string corner =
        " variants (hrhc)\n"
        " resist (allm1)/metal1 145\n"
        " resist (allm2)/metal2 145\n"
        " resist (allm3)/metal3 56\n"
        " resist (allm4)/metal4 56\n"
        " resist (allm5)/metal5 36\n";
    const std::string nominal = " variants (),(orig)\n" + default_block;
    return "tech\n format 35\n sky130A\nend\n\n"
           "extract\n style ngspice variants (),(orig),(hrhc)\n cscale 1\n"
           " resist (allli)/locali 12800\n" +
           (default_first ? nominal + corner : corner + nominal) + " variants *\n units microns\nend\n";
}

const std::string kNominal =
    " resist (allm1)/metal1\t\t   125\n"
    " resist (allm2)/metal2 125\n"
    " resist (allm3)/metal3 47\n"
    " resist (allm4)/metal4 47\n"
    " resist (allm5)/metal5 29\n";

std::string without_line(const std::string& text, const std::string& start) {
    std::istringstream input(text);
    std::string line;
    std::string kept;
    while (std::getline(input, line)) {
        if (line.find(start) == std::string::npos) kept += line + "\n";
    }
    return kept;
}

}  // namespace

// cutting

TEST(MagicRcCut, FourHundredMicronWire) {
    const std::vector<Piece> pieces = signal_pieces(one_wire("met1", 0.0, 0.0, 400.0, 0.14));
    ASSERT_EQ(pieces.size(), 80u);
    for (std::size_t index = 0; index < pieces.size(); ++index) {
        const Piece& piece = pieces[index];
        EXPECT_EQ(piece.index, static_cast<int>(index) + 1);
        EXPECT_EQ(piece.label, "V_" + std::to_string(index + 1));
        EXPECT_EQ(piece.x0, static_cast<long>(500 * index));
        EXPECT_EQ(piece.x1, static_cast<long>(500 * index + 499));
        EXPECT_EQ(piece.y0, 0);
        EXPECT_EQ(piece.y1, 14);
        EXPECT_DOUBLE_EQ(piece.length(), 4.99);
        EXPECT_DOUBLE_EQ(piece.width(), 0.14);
    }
}

TEST(MagicRcCut, TwelveMicronWire) {
    const std::vector<Piece> pieces = signal_pieces(one_wire("met2", 0.0, 0.0, 12.0, 0.14));
    ASSERT_EQ(pieces.size(), 3u);
    EXPECT_DOUBLE_EQ(pieces[0].length(), 4.99);
    EXPECT_DOUBLE_EQ(pieces[1].length(), 4.99);
    EXPECT_DOUBLE_EQ(pieces[2].length(), 1.99);
    EXPECT_EQ(pieces[2].x0, 1000);
    EXPECT_EQ(pieces[2].x1, 1199);
}

// Every piece is followed by its gap, so a 0.01 um tail holds no piece and
// a 0.02 um tail holds one of 0.01 um.
TEST(MagicRcCut, PastEachPitch) {
    EXPECT_EQ(signal_pieces(one_wire("met1", 0.0, 0.0, 5.00, 0.14)).size(), 1u);
    EXPECT_EQ(signal_pieces(one_wire("met1", 0.0, 0.0, 5.01, 0.14)).size(), 1u);
    const std::vector<Piece> past = signal_pieces(one_wire("met1", 0.0, 0.0, 5.02, 0.14));
    ASSERT_EQ(past.size(), 2u);
    EXPECT_DOUBLE_EQ(past[1].length(), 0.01);

    EXPECT_EQ(signal_pieces(one_wire("met1", 0.0, 0.0, 10.00, 0.14)).size(), 2u);
    const std::vector<Piece> tail = signal_pieces(one_wire("met1", 0.0, 0.0, 10.01, 0.14));
    ASSERT_EQ(tail.size(), 2u);
    EXPECT_EQ(tail[1].x1, 999);
    EXPECT_EQ(signal_pieces(one_wire("met1", 0.0, 0.0, 10.02, 0.14)).size(), 3u);

    EXPECT_EQ(signal_pieces(one_wire("met1", 0.0, 0.0, 0.02, 0.01)).size(), 1u);
    expect_throw_with([] { cut_pieces(one_wire("met1", 0.0, 0.0, 0.01, 0.01)); }, "too short");
}

TEST(MagicRcCut, VerticalWireFromLeastY) {
    const std::vector<Piece> pieces = signal_pieces(one_wire("met2", 3.0, -2.0, 3.14, 10.0));
    ASSERT_EQ(pieces.size(), 3u);
    for (const Piece& piece : pieces) {
        EXPECT_TRUE(piece.vertical);
        EXPECT_EQ(piece.x0, 300);
        EXPECT_EQ(piece.x1, 314);
        EXPECT_DOUBLE_EQ(piece.width(), 0.14);
    }
    EXPECT_EQ(pieces[0].label, "V_1");
    EXPECT_EQ(pieces[0].y0, -200);
    EXPECT_EQ(pieces[0].y1, 299);
    EXPECT_EQ(pieces[2].y0, 800);
    EXPECT_EQ(pieces[2].y1, 999);
}

TEST(MagicRcCut, HorizontalWireFromLeastX) {
    const std::vector<Piece> pieces = signal_pieces(one_wire("met1", 100.0, 7.0, 112.0, 7.14));
    ASSERT_EQ(pieces.size(), 3u);
    EXPECT_FALSE(pieces[0].vertical);
    EXPECT_EQ(pieces[0].x0, 10000);
    EXPECT_EQ(pieces[2].x1, 11199);
}

// The long side sets the axis, in both orders, and a square runs along x.
TEST(MagicRcCut, AxisFromLongSide) {
    EXPECT_TRUE(signal_pieces(one_wire("met3", 0.0, 0.0, 0.30, 0.31))[0].vertical);
    EXPECT_FALSE(signal_pieces(one_wire("met3", 0.0, 0.0, 0.31, 0.30))[0].vertical);
    EXPECT_FALSE(signal_pieces(one_wire("met3", 0.0, 0.0, 0.30, 0.30))[0].vertical);
}

TEST(MagicRcCut, SupplyRectsWhole) {
    Case layout_case = one_wire("met1", 0.0, 0.0, 12.0, 0.14);
    layout_case.rects.push_back({"met1", 0.0, 0.28, 12.0, 0.42, "VGND"});
    layout_case.rects.push_back({"met1", 0.0, -0.28, 12.0, -0.14, "VGND"});
    const std::vector<Piece> pieces = cut_pieces(layout_case);
    ASSERT_EQ(pieces.size(), 5u);
    int supply = 0;
    for (const Piece& piece : pieces) {
        if (piece.net != "VGND") continue;
        ++supply;
        EXPECT_EQ(piece.index, 0);
        EXPECT_EQ(piece.label, "VGND");
        EXPECT_EQ(piece.x1 - piece.x0, 1200);
    }
    EXPECT_EQ(supply, 2);
}

TEST_F(MagicRcFiles, LayoutOnGrid) {
    Case layout_case = one_wire("met1", 0.0, 0.0, 12.0, 0.14);
    layout_case.nets.push_back({"A1", false, {"sdfxbp_1", "Q"}, {"dfrtp_4", "D"}});
    layout_case.rects.push_back({"met2", 0.42, 0.07, 0.56, 7.07, "A1"});
    layout_case.rects.push_back({"met1", 0.0, 0.28, 12.0, 0.42, "VGND"});
    const std::string path = (folder_ / "wire.mag").string();
    write_pieced_mag(cut_pieces(layout_case), path);

    std::ifstream input(path);
    std::string line;
    std::getline(input, line);
    EXPECT_EQ(line, "magic");
    std::getline(input, line);
    EXPECT_EQ(line, "tech sky130A");
    std::multiset<std::string> labels;
    int rects = 0;
    while (std::getline(input, line)) {
        EXPECT_EQ(line.find("magscale"), std::string::npos);
        std::istringstream fields(line);
        std::string keyword;
        fields >> keyword;
        if (keyword != "rect" && keyword != "rlabel") continue;
        if (keyword == "rlabel") fields >> keyword;
        for (int corner = 0; corner < 4; ++corner) {
            std::string value;
            fields >> value;
            EXPECT_EQ(value.find_first_not_of("-0123456789"), std::string::npos) << line;
        }
        if (line.rfind("rect", 0) == 0) {
            ++rects;
            continue;
        }
        std::string rotation;
        std::string label;
        fields >> rotation >> label;
        labels.insert(label);
    }
    EXPECT_EQ(rects, 6);
    EXPECT_EQ(labels, (std::multiset<std::string>{"V_1", "V_2", "V_3", "A1_1", "A1_2", "VGND"}));

    const std::string text = [&] {
        std::ifstream again(path);
        std::ostringstream all;
        all << again.rdbuf();
        return all.str();
    }();
    EXPECT_NE(text.find("rlabel metal2 42 507 56 706 0 A1_2\n"), std::string::npos) << text;
    EXPECT_NE(text.find("rlabel metal1 1000 0 1199 14 0 V_3\n"), std::string::npos) << text;
}

TEST(MagicRcCut, GarbledCasesFail) {
    Case no_rect = one_wire("met1", 0.0, 0.0, 12.0, 0.14);
    no_rect.nets.push_back({"A1", false, {"sdfxbp_1", "Q"}, {"dfrtp_4", "D"}});
    expect_throw_with([&] { cut_pieces(no_rect); }, "signal net A1 has no rect");

    expect_throw_with([] { cut_pieces(one_wire("poly", 0.0, 0.0, 12.0, 0.14)); }, "unknown layer 'poly'");
    expect_throw_with([] { cut_pieces(one_wire("met6", 0.0, 0.0, 12.0, 0.14)); }, "unknown layer 'met6'");

    Case undeclared = one_wire("met1", 0.0, 0.0, 12.0, 0.14);
    undeclared.rects.push_back({"met1", 0.0, 0.28, 12.0, 0.42, "A9"});
    expect_throw_with([&] { cut_pieces(undeclared); }, "A9");

    Case two_rects = one_wire("met1", 0.0, 0.0, 12.0, 0.14);
    two_rects.rects.push_back({"met1", 12.0, 0.0, 20.0, 0.14, "V"});
    expect_throw_with([&] { cut_pieces(two_rects); }, "has 2 rects");

    expect_throw_with([] { cut_pieces(one_wire("met1", 0.0, 0.0, 12.005, 0.14)); }, "off the 0.01 um grid");
    expect_throw_with([] { cut_pieces(one_wire("met1", 0.0, 0.14, 12.0, 0.14)); }, "no area");

    // supply net named like a piece
    Case taken = one_wire("met1", 0.0, 0.0, 12.0, 0.14);
    taken.nets.push_back({"V_2", true, {}, {}});
    taken.rects.push_back({"met1", 0.0, 0.28, 12.0, 0.42, "V_2"});
    expect_throw_with([&] { cut_pieces(taken); }, "label V_2");

    Case odd_name = one_wire("met1", 0.0, 0.0, 12.0, 0.14);
    odd_name.nets[0].name = "V.1";
    odd_name.rects[0].net = "V.1";
    expect_throw_with([&] { cut_pieces(odd_name); }, "V.1");
}

// resistance

TEST(MagicRcResistance, KitSheetResistance) {
    const auto sheet = read_sheet_resistance(kit_tech());
    ASSERT_EQ(sheet.size(), 5u);
    EXPECT_DOUBLE_EQ(sheet.at("met1"), 0.125);
    EXPECT_DOUBLE_EQ(sheet.at("met2"), 0.125);
    EXPECT_DOUBLE_EQ(sheet.at("met3"), 0.047);
    EXPECT_DOUBLE_EQ(sheet.at("met4"), 0.047);
    EXPECT_DOUBLE_EQ(sheet.at("met5"), 0.029);
}

// 0.125 ohm/sq * 4.99 / 0.14 = 4.455357 ohm, and 0.047 * 4.99 / 0.30 = 0.781767 ohm
TEST(MagicRcResistance, FullPieces) {
    const auto sheet = read_sheet_resistance(kit_tech());
    const Piece met1 = signal_pieces(one_wire("met1", 0.0, 0.0, 12.0, 0.14))[0];
    const Piece met2 = signal_pieces(one_wire("met2", 0.0, 0.0, 0.14, 12.0))[0];
    const Piece met3 = signal_pieces(one_wire("met3", 0.0, 0.0, 12.0, 0.30))[0];
    EXPECT_NEAR(piece_resistance(met1, sheet), 4.455357142857, 1e-9);
    EXPECT_NEAR(piece_resistance(met2, sheet), 4.455357142857, 1e-9);
    EXPECT_NEAR(piece_resistance(met3, sheet), 0.781766666667, 1e-9);

    const Piece local = signal_pieces(one_wire("li1", 0.0, 0.0, 12.0, 0.17))[0];
    expect_throw_with([&] { piece_resistance(local, sheet); }, "no sheet resistance for layer li1");
}

TEST(MagicRcResistance, ChainSumsToWire) {
    const auto sheet = read_sheet_resistance(kit_tech());
    for (const double length : {12.0, 400.0}) {
        const Case layout_case = one_wire("met1", 0.0, 0.0, length, 0.14);
        const std::vector<Piece> pieces = cut_pieces(layout_case);
        std::vector<MagicCap> caps;
        for (const Piece& piece : pieces) caps.push_back({piece.label, "VSUBS", 0.03});
        const RcNetwork network = build_rc(layout_case, pieces, caps, sheet);

        // drawn length is the wire less one gap per piece
        const double drawn = length - 0.01 * std::ceil(length / 5.0);
        EXPECT_NEAR(network.resistance.at("V"), 0.125 * drawn / 0.14, 1e-9) << length;

        double sum = 0.0;
        int resistors = 0;
        for (const std::string& line : network.lines) {
            if (line.rfind("rm_", 0) != 0) continue;
            ++resistors;
            sum += std::stod(line.substr(line.rfind(' ') + 1));
        }
        EXPECT_EQ(resistors, static_cast<int>(std::ceil(length / 5.0)) + 1);
        EXPECT_NEAR(sum, 0.125 * drawn / 0.14, 1e-6) << length;
    }
}

TEST(MagicRcResistance, ChainHalves) {
    const Case layout_case = one_wire("met1", 0.0, 0.0, 12.0, 0.14);
    const std::vector<Piece> pieces = cut_pieces(layout_case);
    std::vector<MagicCap> caps;
    for (const Piece& piece : pieces) caps.push_back({piece.label, "VSUBS", 0.03});
    const RcNetwork network = build_rc(layout_case, pieces, caps, read_sheet_resistance(kit_tech()));

    const double full = 0.125 * 4.99 / 0.14;
    const double last = 0.125 * 1.99 / 0.14;
    const std::vector<std::string> expected_nodes = {"m_v_drv m_v_1", "m_v_1 m_v_2", "m_v_2 m_v_3", "m_v_3 m_v_rcv"};
    const std::vector<double> expected_values = {full / 2, full, (full + last) / 2, last / 2};
    std::vector<std::string> resistors;
    for (const std::string& line : network.lines) {
        if (line.rfind("rm_", 0) == 0) resistors.push_back(line);
    }
    ASSERT_EQ(resistors.size(), 4u);
    for (std::size_t index = 0; index < resistors.size(); ++index) {
        std::istringstream fields(resistors[index]);
        std::string name;
        std::string from;
        std::string to;
        double value = 0.0;
        fields >> name >> from >> to >> value;
        EXPECT_EQ(from + " " + to, expected_nodes[index]);
        EXPECT_NEAR(value, expected_values[index], 1e-6);
    }
    EXPECT_EQ(network.driver_node.at("V"), "m_v_drv");
    EXPECT_EQ(network.receiver_node.at("V"), "m_v_rcv");
}

// sheet resistance reader

TEST_F(MagicRcFiles, DefaultVariantInEitherOrder) {
    for (const bool first : {true, false}) {
        const auto sheet = read_sheet_resistance(write("order.tech", tech_text(kNominal, first)));
        EXPECT_DOUBLE_EQ(sheet.at("met1"), 0.125) << first;
        EXPECT_DOUBLE_EQ(sheet.at("met3"), 0.047) << first;
        EXPECT_DOUBLE_EQ(sheet.at("met5"), 0.029) << first;
    }
}

TEST_F(MagicRcFiles, ResistLineMissing) {
    const std::string text = tech_text(without_line(kNominal, "metal3"), true);
    expect_throw_with([&] { read_sheet_resistance(write("missing.tech", text)); }, "no resist line of met3");

    // a line of another variant does not stand in
    const std::string corner_only = tech_text(without_line(kNominal, "metal1"), false);
    expect_throw_with([&] { read_sheet_resistance(write("corner.tech", corner_only)); }, "no resist line of met1");
}

TEST_F(MagicRcFiles, ResistValueGarbled) {
    for (const std::string value : {"12x5", "abc", "-125", "0", "nan"}) {
        std::string block = kNominal;
        block.replace(block.find("47"), 2, value);
        expect_throw_with([&] { read_sheet_resistance(write("garbled.tech", tech_text(block, true))); },
                          "'" + value + "' of met3");
    }
    std::string extra = kNominal;
    extra.replace(extra.find("125\n"), 4, "125 0.5\n");
    expect_throw_with([&] { read_sheet_resistance(write("extra.tech", tech_text(extra, true))); }, "is not 'resist TYPE/PLANE VALUE'");

    std::string empty = kNominal;
    empty.replace(empty.find("\t\t   125"), 8, "");
    expect_throw_with([&] { read_sheet_resistance(write("empty.tech", tech_text(empty, true))); }, "is not 'resist TYPE/PLANE VALUE'");
}

TEST_F(MagicRcFiles, ResistLineTwice) {
    const std::string block = kNominal + " resist (allm2)/metal2 130\n";
    expect_throw_with([&] { read_sheet_resistance(write("twice.tech", tech_text(block, true))); },
                      "second resist line of met2");
}

TEST_F(MagicRcFiles, TechFileWithoutSection) {
    expect_throw_with([&] { read_sheet_resistance((folder_ / "absent.tech").string()); }, "cannot open");
    expect_throw_with([&] { read_sheet_resistance(write("bare.tech", "tech\n sky130A\nend\n")); },
                      "no extract section");

    std::string other_style = tech_text(kNominal, true);
    other_style.replace(other_style.find("style ngspice"), 13, "style magicsp");
    expect_throw_with([&] { read_sheet_resistance(write("style.tech", other_style)); }, "no extract style ngspice");
}

// capacitors

namespace {

Case two_nets() {
    Case layout_case = one_wire("met1", 0.0, 0.0, 12.0, 0.14);
    layout_case.nets.push_back({"A1", false, {"sdfxbp_1", "Q"}, {"dfrtp_4", "D"}});
    layout_case.rects.push_back({"met1", 0.0, 0.42, 8.0, 0.56, "A1"});
    layout_case.rects.push_back({"met1", 0.0, -0.28, 12.0, -0.14, "VGND"});
    return layout_case;
}

std::vector<MagicCap> two_net_caps() {
    return {{"V_1", "V_2", 0.5},    {"V_1", "VSUBS", 0.25},  {"VGND", "V_2", 1.0},   {"V_3", "VSUBS", 0.125},
            {"V_1", "A1_1", 2.0},   {"A1_1", "V_1", 0.0625}, {"V_2", "A1_2", 4.0},  {"A1_1", "VSUBS", 0.375},
            {"A1_2", "A1_1", 8.0},  {"VGND", "VSUBS", 16.0}, {"A1_2", "VSUBS", 0.5}};
}

}  // namespace

TEST(MagicRcCaps, GroundCouplingAndDropped) {
    const Case layout_case = two_nets();
    const RcNetwork network =
        build_rc(layout_case, cut_pieces(layout_case), two_net_caps(), read_sheet_resistance(kit_tech()));

    EXPECT_NEAR(network.ground.at("V"), (0.25 + 1.0 + 0.125) * 1e-15, 1e-24);
    EXPECT_NEAR(network.ground.at("A1"), (0.375 + 0.5) * 1e-15, 1e-24);
    EXPECT_NEAR(network.coupling.at("V").at("A1"), (2.0 + 0.0625 + 4.0) * 1e-15, 1e-24);
    EXPECT_NEAR(network.coupling.at("A1").at("V"), (2.0 + 0.0625 + 4.0) * 1e-15, 1e-24);
    EXPECT_EQ(network.coupling.size(), 2u);

    // one element per piece to ground and per pair of pieces
    std::set<std::string> pairs;
    for (const std::string& line : network.lines) {
        std::istringstream fields(line);
        std::string name;
        std::string from;
        std::string to;
        fields >> name >> from >> to;
        EXPECT_EQ(from.rfind("m_", 0), 0u) << line;
        EXPECT_TRUE(to == "0" || to.rfind("m_", 0) == 0) << line;
        for (const char character : line) EXPECT_FALSE(std::isupper(static_cast<unsigned char>(character))) << line;
        if (name.rfind("cm_", 0) == 0) EXPECT_TRUE(pairs.insert(from + " " + to).second) << line;
    }
    EXPECT_EQ(pairs, (std::set<std::string>{"m_v_1 0", "m_v_2 0", "m_v_3 0", "m_a1_1 0", "m_a1_2 0",
                                            "m_a1_1 m_v_1", "m_a1_2 m_v_2"}));
}

TEST(MagicRcCaps, GarbledNetlistFails) {
    const Case layout_case = two_nets();
    const std::vector<Piece> pieces = cut_pieces(layout_case);
    const auto sheet = read_sheet_resistance(kit_tech());

    std::vector<MagicCap> stray = two_net_caps();
    stray.push_back({"V_4", "VSUBS", 0.1});
    expect_throw_with([&] { build_rc(layout_case, pieces, stray, sheet); }, "Magic node V_4");

    std::vector<MagicCap> whole_name = two_net_caps();
    whole_name.push_back({"V", "VSUBS", 0.1});
    expect_throw_with([&] { build_rc(layout_case, pieces, whole_name, sheet); }, "Magic node V ");

    std::vector<MagicCap> self = two_net_caps();
    self.push_back({"V_1", "V_1", 0.1});
    expect_throw_with([&] { build_rc(layout_case, pieces, self, sheet); }, "to itself");

    std::vector<MagicCap> negative = two_net_caps();
    negative.push_back({"V_1", "VSUBS", -0.1});
    expect_throw_with([&] { build_rc(layout_case, pieces, negative, sheet); }, "capacitor V_1 VSUBS");

    std::vector<MagicCap> bare;
    for (const MagicCap& cap : two_net_caps()) {
        if (cap.node != "V_3" && cap.other != "V_3") bare.push_back(cap);
    }
    expect_throw_with([&] { build_rc(layout_case, pieces, bare, sheet); }, "piece V_3 has no capacitor");
}

TEST(MagicRcCaps, LowerCaseClash) {
    Case layout_case = two_nets();
    layout_case.nets.push_back({"v", false, {"sdfxbp_1", "Q"}, {"dfrtp_4", "D"}});
    layout_case.rects.push_back({"met1", 0.0, 0.84, 4.0, 0.98, "v"});
    std::vector<MagicCap> caps = two_net_caps();
    caps.push_back({"v_1", "VSUBS", 0.1});
    expect_throw_with([&] { build_rc(layout_case, cut_pieces(layout_case), caps, read_sheet_resistance(kit_tech())); },
                      "two nets give SPICE node m_v_1");
}

// Magic runs

TEST_F(MagicRcFiles, PiecedAgainstWholeWire) {
    const Case layout_case = read_case(std::string(XTALK_SOURCE_DIR) + "/tests/cases/par_met1_s2_l400_a1.case");
    const MagicRc pieced = pieced_rc(layout_case, (folder_ / "pieced").string(), kScript, kit_tech());
    EXPECT_EQ(pieced.piece_count, 160);
    EXPECT_FALSE(pieced.magic_version.empty());
    EXPECT_NEAR(pieced.network.resistance.at("V"), 0.125 * 399.2 / 0.14, 1e-9);

    const auto whole = xtalk::views::magic_net_totals(
        xtalk::views::read_ext2spice(xtalk::views::run_magic(layout_case, (folder_ / "whole").string(), kScript)),
        {"VGND"});
    for (const char* net : {"V", "A1"}) {
        const double ground = pieced.network.ground.at(net) * 1e15;
        const double coupling = pieced.network.coupling.at(net).at(net == std::string("V") ? "A1" : "V") * 1e15;
        const double total = ground + coupling;
        const double error = (total - whole.at(net).total) / whole.at(net).total;
        std::cout << "magic " << pieced.magic_version << ", " << net << ": pieced ground " << ground
                  << " fF, coupling " << coupling << " fF, total " << total << " fF; whole ground "
                  << whole.at(net).ground << " fF, coupling " << whole.at(net).coupling << " fF, total "
                  << whole.at(net).total << " fF; total error " << 100.0 * error << "%, coupling error "
                  << 100.0 * (coupling - whole.at(net).coupling) / whole.at(net).coupling << "%\n";
        EXPECT_LT(std::fabs(error), 0.005) << net;
    }
}

TEST_F(MagicRcFiles, LayoutMissing) {
    expect_throw_with([&] { xtalk::views::run_magic_layout((folder_ / "absent.mag").string(), kScript); },
                      "Magic layout not found");
    expect_throw_with([&] { xtalk::views::run_magic_layout(write("wire.txt", "magic\n"), kScript); },
                      "not a Magic layout");
}

TEST_F(MagicRcFiles, TechMissingStopsBeforeMagic) {
    const Case layout_case = one_wire("met1", 0.0, 0.0, 12.0, 0.14);
    expect_throw_with([&] { pieced_rc(layout_case, (folder_ / "run").string(), kScript, (folder_ / "no.tech").string()); },
                      "cannot open");
    EXPECT_FALSE(fs::exists(folder_ / "run" / "wire.mag"));
}

// A stand-in magic on PATH prints each version line in turn.
TEST_F(MagicRcFiles, MagicVersionLine) {
    const char* saved = std::getenv("PATH");
    const std::string original = saved ? saved : "";
    const fs::path bin = folder_ / "bin";
    fs::create_directories(bin);
    setenv("PATH", bin.string().c_str(), 1);

    expect_throw_with([&] { xtalk::views::magic_version((folder_ / "none").string()); }, "exited with 127");

    const auto stand_in = [&](const std::string& text) {
        const fs::path program = bin / "magic";
        std::ofstream(program) << "#!/bin/sh\necho '" << text << "'\n";
        fs::permissions(program, fs::perms::owner_all);
        return xtalk::views::magic_version((folder_ / "run").string());
    };
    EXPECT_EQ(stand_in("8.3.629"), "8.3.629");
    for (const std::string& garbled : {"", "Magic", "8.3.629 dev", "8.3.", "v8.3.629", "8"}) {
        expect_throw_with([&] { stand_in(garbled); }, "no release number");
    }

    setenv("PATH", original.c_str(), 1);
}
