#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>

#include "quasi3d/extract.h"
#include "quasi3d/virtual_ground.h"
#include "kit_stack.h"

using namespace xtalk;
using quasi3d::apply_virtual_ground;
using quasi3d::Row;

namespace {

double total(const quasi3d::VirtualGround& result) {
    double sum = result.ground;
    for (const auto& entry : result.coupling) sum += entry.second;
    return sum;
}

// met2 victim between VGND shields at minimum spacing, one aggressor outside
// each shield, and a far line F 8 um beyond A1
layout::Case shielded_met2(double length) {
    layout::Case shielded;
    shielded.name = "shielded_met2";
    shielded.family = "shielded";
    shielded.nets = {{"V", false, {"dfrtp_4", "Q"}, {"dlxtp_1", "D"}},
                     {"A1", false, {"sdfxbp_1", "Q"}, {"edfxtp_1", "D"}},
                     {"A2", false, {"dlxtp_1", "Q"}, {"dfrtp_4", "D"}},
                     {"F", false, {"dlclkp_1", "GCLK"}, {"dfrtp_4", "CLK"}},
                     {"VGND", true, {}, {}}};
    double pitch = 0.28;
    shielded.rects = {{"met2", 0.0, 0.0, 0.14, length, "A2"},
                      {"met2", pitch, 0.0, pitch + 0.14, length, "VGND"},
                      {"met2", 2 * pitch, 0.0, 2 * pitch + 0.14, length, "V"},
                      {"met2", 3 * pitch, 0.0, 3 * pitch + 0.14, length, "VGND"},
                      {"met2", 4 * pitch, 0.0, 4 * pitch + 0.14, length, "A1"},
                      {"met2", 4 * pitch + 8.0, 0.0, 4 * pitch + 8.14, length, "F"}};
    return shielded;
}

}  // namespace

TEST(VirtualGround, JustUnderTheRatioIsPruned) {
    Row row = {{"V", 100.0}, {"A", -0.999}, {"B", -30.0}};
    auto result = apply_virtual_ground(row, "V", {});
    ASSERT_EQ(result.pruned.size(), 1u);
    EXPECT_EQ(result.pruned[0].net, "A");
    EXPECT_NEAR(result.pruned[0].zeta, 0.00999, 1e-12);
    EXPECT_EQ(result.coupling.count("A"), 0u);
    EXPECT_NEAR(result.ground, 100.0 - 30.0, 1e-12);
}

TEST(VirtualGround, JustOverTheRatioIsKept) {
    Row row = {{"V", 100.0}, {"A", -1.001}};
    auto result = apply_virtual_ground(row, "V", {});
    EXPECT_TRUE(result.pruned.empty());
    EXPECT_NEAR(result.coupling.at("A"), 1.001, 1e-12);
    EXPECT_NEAR(result.ground, 100.0 - 1.001, 1e-12);
}

TEST(VirtualGround, UnequalZetasInBothOrders) {
    for (auto [first, second] : {std::pair{"A", "B"}, std::pair{"B", "A"}}) {
        Row row = {{"V", 50.0}, {first, -0.2}, {second, -20.0}};
        auto result = apply_virtual_ground(row, "V", {});
        ASSERT_EQ(result.pruned.size(), 1u) << first;
        EXPECT_EQ(result.pruned[0].net, first);
        EXPECT_EQ(result.coupling.size(), 1u);
        EXPECT_NEAR(result.coupling.at(second), 20.0, 1e-12);
    }
}

TEST(VirtualGround, TotalIsKept) {
    Row row = {{"V", 73.5}, {"A", -0.3}, {"B", -0.5}, {"C", -12.25}, {"VGND", -40.0}};
    auto pruned = apply_virtual_ground(row, "V", {"VGND"});
    auto kept = apply_virtual_ground(row, "V", {"VGND"}, 0.0);
    EXPECT_EQ(pruned.pruned.size(), 2u);
    EXPECT_TRUE(kept.pruned.empty());
    EXPECT_NEAR(total(pruned), 73.5, 1e-12);
    EXPECT_NEAR(total(kept), 73.5, 1e-12);
    EXPECT_EQ(pruned.coupling.count("VGND"), 0u);
}

TEST(VirtualGround, SupplyIsGroundNotPruned) {
    Row row = {{"V", 10.0}, {"VGND", -0.001}};
    auto result = apply_virtual_ground(row, "V", {"VGND"});
    EXPECT_TRUE(result.pruned.empty());
    EXPECT_TRUE(result.coupling.empty());
    EXPECT_NEAR(result.ground, 10.0, 1e-12);
}

TEST(VirtualGround, GarbledRowsFail) {
    EXPECT_THROW(apply_virtual_ground({{"A", -1.0}}, "V", {}), std::invalid_argument);
    EXPECT_THROW(apply_virtual_ground({{"V", 0.0}, {"A", -1.0}}, "V", {}), std::invalid_argument);
    EXPECT_THROW(apply_virtual_ground({{"V", NAN}}, "V", {}), std::invalid_argument);
    EXPECT_THROW(apply_virtual_ground({{"V", 10.0}, {"A", 1.0}}, "V", {}), std::invalid_argument);
    EXPECT_THROW(apply_virtual_ground({{"V", 10.0}, {"A", INFINITY}}, "V", {}), std::invalid_argument);
    EXPECT_THROW(apply_virtual_ground({{"V", 10.0}}, "V", {}, -0.01), std::invalid_argument);
}

// Over the open top the outer aggressors still see each other through two
// shields and the victim (zeta near 0.03 on met2), so only the far line goes.
TEST(VirtualGround, ShieldedCaseKeepsEveryTotal) {
    const stack::Stack& stack = kit_stack();
    quasi3d::SectionCache cache;
    layout::Case shielded = shielded_met2(100.0);
    quasi3d::Extraction pruned = quasi3d::extract(shielded, stack, cache);
    quasi3d::ExtractOptions none;
    none.virtual_ground = 0.0;
    quasi3d::Extraction full = quasi3d::extract(shielded, stack, cache, none);

    for (const auto& [name, net] : full.nets)
        EXPECT_NEAR(pruned.nets.at(name).total(), net.total(), 1e-9 * net.total()) << name;
    EXPECT_GT(full.nets.at("A1").coupling.at("F"), 0.0);
    EXPECT_EQ(pruned.nets.at("A1").coupling.count("F"), 0u);
    EXPECT_EQ(pruned.nets.at("F").coupling.count("A1"), 0u);
    EXPECT_EQ(pruned.nets.at("F").coupling.count("V"), 0u);
    EXPECT_GT(pruned.nets.at("A1").coupling.at("A2"), 0.0);
    EXPECT_GT(pruned.nets.at("A1").ground, full.nets.at("A1").ground);
}

// Pruned on one side only: the other side moves the same pair to ground.
TEST(VirtualGround, PairPrunedFromOneSideIsGroundOnBoth) {
    const stack::Stack& stack = kit_stack();
    quasi3d::SectionCache cache;
    layout::Case shielded = shielded_met2(100.0);
    quasi3d::Extraction full = quasi3d::extract(shielded, stack, cache, {20.0, 0.0});
    double a1_v = full.nets.at("A1").coupling.at("V");
    double v_charge = 0.0, a1_charge = 0.0;
    for (const auto& run : full.runs) {
        if (run.net == "V") v_charge += run.charge;
        if (run.net == "A1") a1_charge += run.charge;
    }
    // a ratio between the two zetas of the pair prunes it from one side only
    double zeta_v = a1_v / v_charge, zeta_a1 = a1_v / a1_charge;
    ASSERT_NE(zeta_v, zeta_a1);
    double ratio = std::sqrt(zeta_v * zeta_a1);
    quasi3d::Extraction half = quasi3d::extract(shielded, stack, cache, {20.0, ratio});
    EXPECT_EQ(half.nets.at("A1").coupling.count("V"), 0u);
    EXPECT_EQ(half.nets.at("V").coupling.count("A1"), 0u);
    for (const auto& [name, net] : full.nets)
        EXPECT_NEAR(half.nets.at(name).total(), net.total(), 1e-9 * net.total()) << name;
    bool mirrored = false;
    for (const auto& run : half.runs)
        for (const auto& line : run.pruned) mirrored = mirrored || line.mirrored;
    EXPECT_TRUE(mirrored);
}

TEST(VirtualGround, PrunedPairsSumTheMovedCoupling) {
    const stack::Stack& stack = kit_stack();
    quasi3d::SectionCache cache;
    layout::Case shielded = shielded_met2(100.0);
    quasi3d::Extraction full = quasi3d::extract(shielded, stack, cache, {20.0, 0.0});
    quasi3d::Extraction pruned = quasi3d::extract(shielded, stack, cache);
    auto pairs = quasi3d::pruned_pairs(pruned);
    ASSERT_FALSE(pairs.empty());
    bool seen_a1 = false;
    for (const auto& pair : pairs) {
        EXPECT_TRUE(pair.objective == "F" || pair.net == "F") << pair.objective << " " << pair.net;
        if (pair.objective == "A1" && pair.net == "F") {
            seen_a1 = true;
            EXPECT_FALSE(pair.mirrored);
            EXPECT_NEAR(pair.coupling, full.nets.at("A1").coupling.at("F"), 0.02 * pair.coupling);
        }
        if (pair.objective == "F" && pair.net == "A1") EXPECT_TRUE(pair.mirrored);
    }
    EXPECT_TRUE(seen_a1);
    EXPECT_TRUE(quasi3d::pruned_pairs(full).empty());
}
