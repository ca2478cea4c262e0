#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>

#include "quasi3d/extract.h"
#include "quasi3d/filling.h"
#include "quasi3d/planes.h"
#include "views/spef.h"
#include "views/spef_coupling.h"
#include "kit_stack.h"

using namespace xtalk;

namespace {

const quasi3d::CrossingTable& table() {
    static quasi3d::CrossingTable committed =
        quasi3d::read_crossing_table(std::string(XTALK_SOURCE_DIR) + "/tech/sky130/crossing-extension.csv");
    return committed;
}

quasi3d::ExtractOptions with_table() {
    quasi3d::ExtractOptions options;
    options.crossings = &table();
    return options;
}

// a vertical met2 victim from y = 0 to 40 under horizontal met3 signal lines
// at y = 5, 13, 20.5, 28 and 34, each 10 um past the victim on both sides
layout::Case met2_under_met3() {
    layout::Case crossing;
    crossing.name = "met2_under_met3";
    crossing.family = "crossing";
    crossing.nets = {{"V", false, {"dfrtp_4", "Q"}, {"dlxtp_1", "D"}}};
    crossing.rects = {{"met2", 0.0, 0.0, 0.14, 40.0, "V"}};
    int index = 1;
    for (double y : {5.0, 13.0, 20.5, 28.0, 34.0}) {
        std::string net = "X" + std::to_string(index++);
        crossing.nets.push_back({net, false, {"sdfxbp_1", "Q"}, {"edfxtp_1", "D"}});
        crossing.rects.push_back({"met3", -10.0, y, 10.14, y + 0.30, net});
    }
    return crossing;
}

// a horizontal met3 victim over VGND met1 lines at a 1 um pitch, or over nothing
layout::Case met3_over_met1(bool dense) {
    layout::Case crossing;
    crossing.name = dense ? "met3_over_dense_met1" : "met3_bare";
    crossing.family = "crossing";
    crossing.nets = {{"V", false, {"dfrtp_4", "Q"}, {"dlxtp_1", "D"}}, {"VGND", true, {}, {}}};
    crossing.rects = {{"met3", 0.0, 0.0, 30.0, 0.30, "V"}};
    if (dense)
        for (int k = 0; k <= 30; ++k) crossing.rects.push_back({"met1", k - 0.07, -10.0, k + 0.07, 10.3, "VGND"});
    return crossing;
}

}  // namespace

TEST(ExtractCrossings, CrossingWithoutTheTableFails) {
    quasi3d::SectionCache cache;
    EXPECT_THROW(quasi3d::extract(met2_under_met3(), kit_stack(), cache), std::runtime_error);
}

// The victim's row is the blend of equation 6 with eta from the table, and the
// charge on the met3 plane is shared among the crossings.
TEST(ExtractCrossings, VictimIsTheBlendOfItsRun) {
    const stack::Stack& stack = kit_stack();
    quasi3d::SectionCache cache;
    layout::Case crossing = met2_under_met3();
    quasi3d::Extraction extraction = quasi3d::extract(crossing, stack, cache, with_table());

    const auto& points = table().points("met2", "met3");
    std::vector<quasi3d::CrossingLine> lines;
    for (std::size_t k = 1; k < crossing.rects.size(); ++k)
        lines.push_back({crossing.rects[k].net, crossing.rects[k].y0, crossing.rects[k].y1});
    double eta = quasi3d::filling_factor(0.0, 40.0, lines, [&](double gap) {
                     return quasi3d::interpolate_delta_w(points, gap);
                 }).eta;
    EXPECT_GT(eta, 0.2);
    EXPECT_LT(eta, 0.6);

    const stack::Layer& met2 = stack.layer("met2");
    field::CrossSection alone;
    alone.bands = stack.bands();
    alone.conductors.push_back({"V", {{0.0, 0.14, met2.bottom, met2.top()}}, false});
    alone.regions = stack.shells("met2", alone.conductors[0].boxes);
    quasi3d::Roles roles = quasi3d::assign_roles(stack.index("met2"), static_cast<int>(stack.layers.size()),
                                                 {{stack.index("met3"), eta}});
    quasi3d::Row row = quasi3d::blended_row(alone, "V", stack, roles, cache).row;

    // the charge of the victim's own view, which the mean coupling leaves alone
    double charge = 0.0;
    for (const auto& run : extraction.runs)
        if (run.net == "V") charge += run.charge;
    EXPECT_NEAR(charge, row.at("V") * 40.0 * 1e-3, 1e-9 * charge);
    const quasi3d::NetCapacitance& victim = extraction.nets.at("V");
    EXPECT_NEAR(victim.total(), charge, 1e-12 * charge);
    EXPECT_NEAR(victim.coupling_sum(), -row.at("plane:met3") * 40.0 * 1e-3, 0.15 * victim.coupling_sum());
    for (int k = 1; k <= 5; ++k) EXPECT_GT(victim.coupling.at("X" + std::to_string(k)), 0.0) << k;
}

TEST(ExtractCrossings, CouplingIsTheSameFromBothSides) {
    quasi3d::SectionCache cache;
    quasi3d::Extraction extraction = quasi3d::extract(met2_under_met3(), kit_stack(), cache, with_table());
    for (int k = 1; k <= 5; ++k) {
        std::string net = "X" + std::to_string(k);
        EXPECT_NEAR(extraction.nets.at("V").coupling.at(net), extraction.nets.at(net).coupling.at("V"), 1e-12) << net;
    }
}

TEST(ExtractCrossings, SpefPutsEachCrossingAtItsNearestNodes) {
    const stack::Stack& stack = kit_stack();
    quasi3d::SectionCache cache;
    layout::Case crossing = met2_under_met3();
    quasi3d::Extraction extraction = quasi3d::extract(crossing, stack, cache, with_table());
    views::SpefDesign design = quasi3d::assemble_spef(crossing, stack, extraction, 10.0);

    // V has nodes every 10 um; X2 at y = 13.15 sits nearest node V:1 (y = 10)
    const views::SpefNet* victim = nullptr;
    for (const auto& net : design.nets)
        if (net.name == "V") victim = &net;
    ASSERT_NE(victim, nullptr);
    bool found = false;
    for (const auto& cap : victim->caps)
        if (cap.node == "V:1" && cap.other.rfind("X2", 0) == 0) found = true;
    EXPECT_TRUE(found);

    auto path = std::filesystem::temp_directory_path() / "xtalk_extract_crossings.spef";
    views::write_spef(design, path.string());
    for (const auto& total : views::read_spef_totals(path.string())) {
        double engine_pf = extraction.nets.at(total.net).total() * 1e-3;
        EXPECT_NEAR(total.cap_sum, engine_pf, 1e-6 * engine_pf) << total.net;
    }
    std::filesystem::remove(path);
}

// second review, case 1: the cache keys on the planes, so order does not matter
TEST(ExtractCrossings, DenseAndBareRunsInBothOrders) {
    const stack::Stack& stack = kit_stack();
    auto total = [&](const layout::Case& layout_case, quasi3d::SectionCache& cache) {
        return quasi3d::extract(layout_case, stack, cache, with_table()).nets.at("V").total();
    };
    quasi3d::SectionCache fresh_dense, fresh_bare;
    double dense = total(met3_over_met1(true), fresh_dense);
    double bare = total(met3_over_met1(false), fresh_bare);
    EXPECT_GT(dense, 1.2 * bare);

    quasi3d::SectionCache dense_first;
    EXPECT_DOUBLE_EQ(total(met3_over_met1(true), dense_first), dense);
    EXPECT_DOUBLE_EQ(total(met3_over_met1(false), dense_first), bare);
    quasi3d::SectionCache bare_first;
    EXPECT_DOUBLE_EQ(total(met3_over_met1(false), bare_first), bare);
    EXPECT_DOUBLE_EQ(total(met3_over_met1(true), bare_first), dense);
}

// a line whose near edge lies 0.5 um past the victim's end counts its overlap
// from the victim's side, and sees nothing from its own
TEST(ExtractCrossings, LineJustBeyondTheEndCountsItsOverlap) {
    quasi3d::SectionCache cache;
    layout::Case crossing = met2_under_met3();
    crossing.nets.push_back({"B", false, {"dlxtp_1", "Q"}, {"sdfxbp_1", "D"}});
    crossing.rects.push_back({"met3", -10.0, 40.5, 10.14, 40.8, "B"});
    quasi3d::Extraction extraction = quasi3d::extract(crossing, kit_stack(), cache, with_table());
    double beyond = extraction.nets.at("V").coupling.at("B");
    EXPECT_GT(beyond, 0.0);
    EXPECT_LT(beyond, 0.5 * extraction.nets.at("V").coupling.at("X3"));
}

// The same line is written in both nets at half of V's view, and B's ground
// gives up that half, so each SPEF total is the net's own charge.
TEST(ExtractCrossings, OneSidedCrossingIsWrittenInBothNetsAtHalf) {
    const stack::Stack& stack = kit_stack();
    quasi3d::SectionCache cache;
    layout::Case crossing = met2_under_met3();
    crossing.nets.push_back({"B", false, {"dlxtp_1", "Q"}, {"sdfxbp_1", "D"}});
    crossing.rects.push_back({"met3", -10.0, 40.5, 10.14, 40.8, "B"});
    quasi3d::Extraction extraction = quasi3d::extract(crossing, stack, cache, with_table());

    double seen_by_victim = 0.0;
    std::map<std::string, double> charge;
    for (const auto& run : extraction.runs) {
        charge[run.net] += run.charge;
        for (const auto& line : run.crossings) {
            EXPECT_FALSE(run.net == "B" && line.net == "V") << "B sees V";
            if (run.net == "V" && line.net == "B") seen_by_victim += line.value;
        }
    }
    ASSERT_GT(seen_by_victim, 0.0);
    EXPECT_NEAR(extraction.nets.at("B").coupling.at("V"), 0.5 * seen_by_victim, 1e-12);

    // B also couples to the met3 lines beside it, whose views differ too
    std::vector<views::GroundShift> shifts;
    views::SpefDesign design = quasi3d::assemble_spef(crossing, stack, extraction, 10.0, &shifts);
    double femtofarads = stack.liberty.cap_unit_pf * 1e3;
    ASSERT_EQ(shifts.size(), design.nets.size());
    for (std::size_t n = 0; n < shifts.size(); ++n) {
        const std::string& name = shifts[n].net;
        double ground = 0.0, to_victim = 0.0;
        for (const auto& cap : design.nets[n].caps) {
            if (cap.other.empty()) ground += cap.value * femtofarads;
            if (cap.other.rfind("V:", 0) == 0 || cap.other.rfind("drv_V:", 0) == 0 || cap.other.rfind("rcv_V:", 0) == 0)
                to_victim += cap.value * femtofarads;
        }
        EXPECT_NEAR(ground, extraction.nets.at(name).ground, 1e-9 * ground) << name;
        EXPECT_NEAR((shifts[n].ground - shifts[n].difference) * femtofarads, ground, 1e-9 * ground) << name;
        if (name == "B") EXPECT_NEAR(to_victim, 0.5 * seen_by_victim, 1e-9 * seen_by_victim);
    }

    auto path = std::filesystem::temp_directory_path() / "xtalk_one_sided_crossing.spef";
    views::write_spef(design, path.string());
    views::SpefCheck check = views::check_spef(path.string());
    EXPECT_TRUE(check.passed()) << (describe(check).empty() ? "" : describe(check).front());
    EXPECT_GE(check.coupling_pairs, 6);
    for (const auto& total : views::read_spef_totals(path.string()))
        EXPECT_NEAR(total.cap_sum * femtofarads, charge.at(total.net), 1e-9 * charge.at(total.net)) << total.net;
    std::filesystem::remove(path);
}
