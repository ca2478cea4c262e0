#include <gtest/gtest.h>

#include "bench/magic_capacitance.h"

using namespace xtalk;

namespace {

layout::Case two_nets() {
    layout::Case layout_case;
    layout_case.name = "par";
    layout_case.nets = {{"V", false, {"dfrtp_4", "Q"}, {"sdfxbp_1", "D"}},
                        {"A1", false, {"sdfxbp_1", "Q"}, {"sdlclkp_4", "GATE"}},
                        {"VGND", true, {}, {}}};
    return layout_case;
}

// caps in pF: V ground 1.0 and 0.2 to VGND, A1 ground 0.8, 0.5 between them
views::SpefDesign spef() {
    views::SpefDesign design;
    design.design = "par";
    views::SpefNet v{"V", {{"drv_V:Q", 'O'}}, {{"V:1", "", 1.0e-3}, {"V:1", "A1:1", 0.5e-3}, {"V:1", "VGND:1", 0.2e-3}}, {}};
    views::SpefNet a1{"A1", {{"drv_A1:Q", 'O'}}, {{"A1:1", "", 0.8e-3}, {"A1:1", "V:1", 0.5e-3}}, {}};
    views::SpefNet ground{"VGND", {}, {{"VGND:1", "V:1", 0.2e-3}}, {}};
    design.nets = {v, a1, ground};
    return design;
}

double cap(const views::SpefDesign& design, const std::string& net, const std::string& node, const std::string& other) {
    for (const auto& entry : design.nets)
        if (entry.name == net)
            for (const auto& cap : entry.caps)
                if (cap.node == node && cap.other == other) return cap.value;
    return -1.0;
}

}  // namespace

TEST(MagicCapacitance, TotalsBecomeMagicsAndCouplingStaysReciprocal) {
    bench::MagicCaps magic;
    magic.ground = {{"V", 2.4}, {"A1", 0.4}};
    magic.coupling = {{{"A1", "V"}, 0.75}};
    views::SpefDesign scaled = bench::with_magic_capacitance(spef(), two_nets(), magic);
    EXPECT_NEAR(cap(scaled, "V", "V:1", ""), 2.0e-3, 1e-15);
    EXPECT_NEAR(cap(scaled, "V", "V:1", "VGND:1"), 0.4e-3, 1e-15);
    EXPECT_NEAR(cap(scaled, "VGND", "VGND:1", "V:1"), 0.4e-3, 1e-15);
    EXPECT_NEAR(cap(scaled, "V", "V:1", "A1:1"), 0.75e-3, 1e-15);
    EXPECT_NEAR(cap(scaled, "A1", "A1:1", "V:1"), 0.75e-3, 1e-15);
    EXPECT_NEAR(cap(scaled, "A1", "A1:1", ""), 0.4e-3, 1e-15);
}

TEST(MagicCapacitance, MagicCapsSplitGroundAndPairs) {
    std::vector<views::MagicCap> caps = {{"V", "VSUBS", 1.5}, {"V", "A1", 0.25}, {"A1", "V", 0.5}, {"VGND", "A1", 0.3},
                                         {"A1", "VSUBS", 0.1}};
    bench::MagicCaps magic = bench::magic_caps(caps, {"VGND"});
    EXPECT_NEAR(magic.ground.at("V"), 1.5, 1e-12);
    EXPECT_NEAR(magic.ground.at("A1"), 0.4, 1e-12);
    EXPECT_NEAR(magic.coupling.at({"A1", "V"}), 0.75, 1e-12);
    EXPECT_THROW(bench::magic_caps({{"V", "V", 1.0}}, {}), std::runtime_error);
}

TEST(MagicCapacitance, MissingOrUnmatchedNetsFail) {
    bench::MagicCaps no_a1;
    no_a1.ground = {{"V", 2.4}};
    no_a1.coupling = {{{"A1", "V"}, 0.75}};
    EXPECT_THROW(bench::with_magic_capacitance(spef(), two_nets(), no_a1), std::runtime_error);

    bench::MagicCaps extra_pair;
    extra_pair.ground = {{"V", 2.4}, {"A1", 0.4}, {"A2", 0.3}};
    extra_pair.coupling = {{{"A1", "V"}, 0.75}, {{"A2", "V"}, 0.1}};
    EXPECT_THROW(bench::with_magic_capacitance(spef(), two_nets(), extra_pair), std::runtime_error);

    views::SpefDesign femto = spef();
    femto.cap_unit = "1 KF";
    bench::MagicCaps magic;
    magic.ground = {{"V", 2.4}, {"A1", 0.4}};
    magic.coupling = {{{"A1", "V"}, 0.75}};
    EXPECT_THROW(bench::with_magic_capacitance(femto, two_nets(), magic), std::runtime_error);
}
