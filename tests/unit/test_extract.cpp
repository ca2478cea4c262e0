#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>

#include "quasi3d/extract.h"
#include "quasi3d/section_cache.h"
#include "views/spef.h"
#include "kit_stack.h"

using namespace xtalk;

namespace {

layout::Case met3_pair(double length) {
    layout::Case pair;
    pair.name = "met3_pair";
    pair.family = "parallel";
    pair.nets = {{"V", false, {"dfrtp_4", "Q"}, {"dlxtp_1", "D"}}, {"A1", false, {"sdfxbp_1", "Q"}, {"edfxtp_1", "D"}}};
    pair.rects = {{"met3", 0.0, 0.0, length, 0.30, "V"}, {"met3", 0.0, 0.60, length, 0.90, "A1"}};
    return pair;
}

field::CrossSection two_lines(const stack::Stack& stack, const std::string& layer_name, double width, double gap,
                              bool met1_plane) {
    const stack::Layer& layer = stack.layer(layer_name);
    field::CrossSection section;
    section.bands = stack.bands();
    if (met1_plane) {
        const stack::Layer& met1 = stack.layer("met1");
        section.conductors.push_back({"plane", {{0, 0, met1.bottom, met1.top()}}, true});
    }
    section.conductors.push_back({"left", {{0.0, width, layer.bottom, layer.top()}}, false});
    section.conductors.push_back({"right", {{width + gap, 2 * width + gap, layer.bottom, layer.top()}}, false});
    section.regions = stack.shells(layer_name, {section.conductors[section.conductors.size() - 2].boxes[0],
                                                section.conductors.back().boxes[0]});
    return section;
}

}  // namespace

// R1 of the design review: with nothing on met1 or met2 the met3 pair sees
// the substrate and the open top, never a met1 plane.
TEST(Extract, Met3PairOverEmptyMet1IsThePlainSolve) {
    const stack::Stack& stack = kit_stack();
    quasi3d::SectionCache cache;
    quasi3d::Extraction extraction = quasi3d::extract(met3_pair(100.0), stack, cache);

    field::Solution plain = field::solve(two_lines(stack, "met3", 0.30, 0.30, false));
    const quasi3d::NetCapacitance& victim = extraction.nets.at("V");
    double coupling = -plain.maxwell(0, 1) * 100.0 * 1e-3;
    double ground = (plain.maxwell(0, 0) + plain.maxwell(0, 1)) * 100.0 * 1e-3;
    EXPECT_NEAR(victim.coupling.at("A1"), coupling, 1e-9 * coupling);
    EXPECT_NEAR(victim.ground, ground, 1e-9 * ground);

    field::Solution over_plane = field::solve(two_lines(stack, "met3", 0.30, 0.30, true));
    EXPECT_GT(over_plane.maxwell(1, 1), 1.05 * plain.maxwell(0, 0));
}

TEST(Extract, SpefTotalIsTheEngineRow) {
    const stack::Stack& stack = kit_stack();
    quasi3d::SectionCache cache;
    layout::Case pair = met3_pair(45.0);
    quasi3d::Extraction extraction = quasi3d::extract(pair, stack, cache);
    views::SpefDesign design = quasi3d::assemble_spef(pair, stack, extraction, 10.0);

    auto path = std::filesystem::temp_directory_path() / "xtalk_extract_pair.spef";
    views::write_spef(design, path.string());
    for (const auto& total : views::read_spef_totals(path.string())) {
        double engine_pf = extraction.nets.at(total.net).total() * 1e-3;
        EXPECT_NEAR(total.written_total, engine_pf, 1e-6 * engine_pf) << total.net;
        EXPECT_NEAR(total.cap_sum, engine_pf, 1e-6 * engine_pf) << total.net;
    }

    // 45 um at 10 um at most gives five pi-sections and four inner nodes
    const views::SpefNet& victim = design.nets.front().name == "V" ? design.nets.front() : design.nets.back();
    EXPECT_EQ(victim.resistors.size(), 5u);
    double resistance = 0.0;
    for (const auto& resistor : victim.resistors) resistance += resistor.value;
    EXPECT_NEAR(resistance, stack.layer("met3").sheet_resistance * 45.0 / 0.30, 1e-9);
}

TEST(Extract, UnequalNeighboursInBothOrders) {
    const stack::Stack& stack = kit_stack();
    quasi3d::SectionCache cache;
    layout::Case three = met3_pair(100.0);
    three.nets.push_back({"A2", false, {"dlclkp_1", "GCLK"}, {"dfrtp_4", "CLK"}});
    three.rects.push_back({"met3", 0.0, -1.20, 100.0, -0.90, "A2"});
    quasi3d::Extraction near_above = quasi3d::extract(three, stack, cache);
    EXPECT_GT(near_above.nets.at("V").coupling.at("A1"), near_above.nets.at("V").coupling.at("A2"));

    three.rects[1] = {"met3", 0.0, 1.20, 100.0, 1.50, "A1"};
    three.rects[2] = {"met3", 0.0, -0.60, 100.0, -0.30, "A2"};
    quasi3d::Extraction near_below = quasi3d::extract(three, stack, cache);
    EXPECT_LT(near_below.nets.at("V").coupling.at("A1"), near_below.nets.at("V").coupling.at("A2"));
    EXPECT_NEAR(near_below.nets.at("V").coupling.at("A2"), near_above.nets.at("V").coupling.at("A1"), 1e-6);
}

TEST(Extract, UnknownLayerFails) {
    const stack::Stack& stack = kit_stack();
    quasi3d::SectionCache cache;
    layout::Case pair = met3_pair(100.0);
    pair.rects[0].layer = "met9";
    EXPECT_THROW(quasi3d::extract(pair, stack, cache), std::runtime_error);
}

// Second review, case 1: two runs alike but for a met1 plane below must not
// share matrices, whichever is solved first.
TEST(SectionCache, PlaneChangesTheKey) {
    const stack::Stack& stack = kit_stack();
    EXPECT_NE(quasi3d::SectionCache::key(two_lines(stack, "met3", 0.3, 0.3, false)),
              quasi3d::SectionCache::key(two_lines(stack, "met3", 0.3, 0.3, true)));
}

TEST(SectionCache, BothOrdersGiveFreshResults) {
    const stack::Stack& stack = kit_stack();
    field::CrossSection open = two_lines(stack, "met3", 0.3, 0.3, false);
    field::CrossSection planed = two_lines(stack, "met3", 0.3, 0.3, true);
    double open_fresh = field::solve(open).maxwell(0, 0);
    double planed_fresh = field::solve(planed).maxwell(1, 1);

    quasi3d::SectionCache first_open;
    EXPECT_DOUBLE_EQ(first_open.solve(open).maxwell(0, 0), open_fresh);
    EXPECT_DOUBLE_EQ(first_open.solve(planed).maxwell(1, 1), planed_fresh);

    quasi3d::SectionCache first_planed;
    EXPECT_DOUBLE_EQ(first_planed.solve(planed).maxwell(1, 1), planed_fresh);
    EXPECT_DOUBLE_EQ(first_planed.solve(open).maxwell(0, 0), open_fresh);
    EXPECT_EQ(first_planed.solves(), 2);

    first_planed.solve(open);
    EXPECT_EQ(first_planed.hits(), 1);
}
