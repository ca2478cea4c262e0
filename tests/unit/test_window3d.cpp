#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <limits>
#include <utility>

#include "quasi3d/window3d.h"
#include "kit_stack.h"

using namespace xtalk;
using quasi3d::MirrorUse;

namespace {

layout::Net signal(const std::string& name) { return {name, false, {"dfrtp_4", "Q"}, {"dfrtp_4", "D"}}; }

layout::Net supply(const std::string& name) {
    layout::Net net;
    net.name = name;
    net.supply = true;
    return net;
}

// a 20 um met2 line along x under three met3 VGND lines that run 15 um past it on both sides
layout::Case three_crossings() {
    layout::Case result;
    result.name = "window_three_crossings";
    result.family = "crossing";
    result.nets = {signal("V"), supply("VGND")};
    result.rects = {{"met2", 0.0, 0.0, 20.0, 0.14, "V"},
                    {"met3", 4.85, -15.0, 5.15, 15.14, "VGND"},
                    {"met3", 9.85, -15.0, 10.15, 15.14, "VGND"},
                    {"met3", 14.85, -15.0, 15.15, 15.14, "VGND"}};
    return result;
}

layout::Case transposed(const layout::Case& source) {
    layout::Case result = source;
    for (layout::Rect& rect : result.rects) {
        std::swap(rect.x0, rect.y0);
        std::swap(rect.x1, rect.y1);
    }
    return result;
}

void expect_box(const field::Box3& box, double x0, double x1, double y0, double y1, double z0, double z1) {
    EXPECT_NEAR(box.x0, x0, 1e-9);
    EXPECT_NEAR(box.x1, x1, 1e-9);
    EXPECT_NEAR(box.y0, y0, 1e-9);
    EXPECT_NEAR(box.y1, y1, 1e-9);
    EXPECT_NEAR(box.z0, z0, 1e-9);
    EXPECT_NEAR(box.z1, z1, 1e-9);
}

bool overlaps(double low_a, double high_a, double low_b, double high_b) {
    return std::min(high_a, high_b) - std::max(low_a, low_b) > 1e-9;
}

bool cuts(const field::Box3& a, const field::Box3& b) {
    return overlaps(a.x0, a.x1, b.x0, b.x1) && overlaps(a.y0, a.y1, b.y0, b.y1) && overlaps(a.z0, a.z1, b.z0, b.z1);
}

void expect_clear_shells(const field::Section3& section) {
    for (const auto& region : section.regions)
        for (const auto& conductor : section.conductors)
            for (const auto& box : conductor.boxes)
                EXPECT_FALSE(cuts(region.box, box)) << "a shell cuts into " << conductor.name;
}

}  // namespace

TEST(Window3d, ThreeCrossingsBoxesDomainAndMirrors) {
    const auto& stack = kit_stack();
    const auto& met2 = stack.layer("met2");
    const auto& met3 = stack.layer("met3");
    const auto& met4 = stack.layer("met4");
    quasi3d::Mirrors mirrors;
    auto section = quasi3d::window_section(stack, three_crossings(), "V", 5.0, mirrors);

    // a quarter: above the centre line and past the middle crossing's centre
    EXPECT_TRUE(mirrors.centre_line);
    EXPECT_TRUE(mirrors.middle);
    EXPECT_DOUBLE_EQ(mirrors.factor(), 4.0);
    EXPECT_DOUBLE_EQ(section.domain.x0, 10.0);
    EXPECT_DOUBLE_EQ(section.domain.x1, 25.0);
    EXPECT_DOUBLE_EQ(section.domain.y0, 0.07);
    EXPECT_DOUBLE_EQ(section.domain.y1, 5.14);

    ASSERT_EQ(section.conductors.size(), 2u);
    EXPECT_EQ(section.conductors[0].name, "V");
    EXPECT_EQ(section.conductors[1].name, "VGND");
    EXPECT_FALSE(section.conductors[1].plane);
    ASSERT_EQ(section.conductors[0].boxes.size(), 1u);
    expect_box(section.conductors[0].boxes[0], 10.0, 20.0, 0.07, 0.14, met2.bottom, met2.top());
    ASSERT_EQ(section.conductors[1].boxes.size(), 2u);
    expect_box(section.conductors[1].boxes[0], 10.0, 10.15, 0.07, 5.14, met3.bottom, met3.top());
    expect_box(section.conductors[1].boxes[1], 14.85, 15.15, 0.07, 5.14, met3.bottom, met3.top());

    // the victim's shell on the kept side, and the crossings' shells past the middle
    double victim_shell = 0.5 * met2.min_spacing;
    double crossing_shell = 0.5 * met3.min_spacing;
    ASSERT_EQ(section.regions.size(), 4u);
    expect_box(section.regions[0].box, 10.0, 20.0, 0.14, 0.14 + victim_shell, met2.bottom, met3.bottom);
    EXPECT_DOUBLE_EQ(section.regions[0].eps_r, met2.eps_between);
    expect_box(section.regions[1].box, 10.15, 10.15 + crossing_shell, 0.07, 5.14, met3.bottom, met4.bottom);
    expect_box(section.regions[2].box, 14.85 - crossing_shell, 14.85, 0.07, 5.14, met3.bottom, met4.bottom);
    expect_box(section.regions[3].box, 15.15, 15.15 + crossing_shell, 0.07, 5.14, met3.bottom, met4.bottom);
    for (size_t k = 1; k < 4; ++k) EXPECT_DOUBLE_EQ(section.regions[k].eps_r, met3.eps_between);
    EXPECT_NO_THROW(field::build_grid3(section, {}));
}

TEST(Window3d, OffCentreCrossingKeepsOnlyTheCentreLine) {
    const auto& stack = kit_stack();
    const auto& met3 = stack.layer("met3");
    layout::Case layout_case = three_crossings();
    layout_case.rects[3].x0 += 0.5;
    layout_case.rects[3].x1 += 0.5;
    quasi3d::Mirrors mirrors;
    auto section = quasi3d::window_section(stack, layout_case, "V", 5.0, mirrors);
    EXPECT_TRUE(mirrors.centre_line);
    EXPECT_FALSE(mirrors.middle);
    EXPECT_DOUBLE_EQ(mirrors.factor(), 2.0);
    EXPECT_DOUBLE_EQ(section.domain.x0, -5.0);
    EXPECT_DOUBLE_EQ(section.domain.x1, 25.0);
    EXPECT_DOUBLE_EQ(section.domain.y0, 0.07);
    ASSERT_EQ(section.conductors[1].boxes.size(), 3u);
    expect_box(section.conductors[1].boxes[2], 15.35, 15.65, 0.07, 5.14, met3.bottom, met3.top());
    EXPECT_EQ(section.regions.size(), 7u);
}

TEST(Window3d, WithoutTheMirrorTheWholeWindow) {
    quasi3d::Mirrors mirrors;
    auto section = quasi3d::window_section(kit_stack(), three_crossings(), "V", 5.0, mirrors, MirrorUse::never);
    EXPECT_FALSE(mirrors.centre_line);
    EXPECT_FALSE(mirrors.middle);
    EXPECT_DOUBLE_EQ(mirrors.factor(), 1.0);
    EXPECT_DOUBLE_EQ(section.domain.x0, -5.0);
    EXPECT_DOUBLE_EQ(section.domain.y0, -5.0);
    EXPECT_DOUBLE_EQ(section.domain.y1, 5.14);
    expect_box(section.conductors[0].boxes[0], 0.0, 20.0, 0.0, 0.14, kit_stack().layer("met2").bottom,
               kit_stack().layer("met2").top());
    EXPECT_EQ(section.regions.size(), 8u);
}

TEST(Window3d, CrossingEndingInsideTheWindowLosesTheCentreLine) {
    layout::Case layout_case = three_crossings();
    layout_case.rects[2].y0 = -3.0;
    quasi3d::Mirrors mirrors;
    auto section = quasi3d::window_section(kit_stack(), layout_case, "V", 5.0, mirrors);
    EXPECT_FALSE(mirrors.centre_line);
    EXPECT_TRUE(mirrors.middle);
    EXPECT_DOUBLE_EQ(section.domain.x0, 10.0);
    EXPECT_DOUBLE_EQ(section.domain.y0, -5.0);
    expect_box(section.conductors[1].boxes[0], 10.0, 10.15, -3.0, 5.14, kit_stack().layer("met3").bottom,
               kit_stack().layer("met3").top());
}

TEST(Window3d, CrossingShiftedOneGridStepLosesItsMirror) {
    // each crossing drawn as two halves meeting at the centre line
    layout::Case layout_case = three_crossings();
    layout_case.rects.resize(1);
    for (double x0 : {4.85, 9.85, 14.85}) {
        layout_case.rects.push_back({"met3", x0, 0.07, x0 + 0.3, 15.14, "VGND"});
        layout_case.rects.push_back({"met3", x0, -15.0, x0 + 0.3, 0.07, "VGND"});
    }
    quasi3d::Mirrors mirrors;
    quasi3d::window_section(kit_stack(), layout_case, "V", 5.0, mirrors);
    EXPECT_TRUE(mirrors.centre_line);
    EXPECT_TRUE(mirrors.middle);

    // the lower half of the last crossing a step along x
    layout_case.rects[6].x0 += 0.01;
    layout_case.rects[6].x1 += 0.01;
    quasi3d::window_section(kit_stack(), layout_case, "V", 5.0, mirrors);
    EXPECT_FALSE(mirrors.centre_line);
    EXPECT_FALSE(mirrors.middle);

    // and the upper half with it
    layout_case.rects[5].x0 += 0.01;
    layout_case.rects[5].x1 += 0.01;
    quasi3d::window_section(kit_stack(), layout_case, "V", 5.0, mirrors);
    EXPECT_TRUE(mirrors.centre_line);
    EXPECT_FALSE(mirrors.middle);
}

TEST(Window3d, VerticalVictimIsTransposed) {
    quasi3d::Mirrors mirrors;
    auto along_x = quasi3d::window_section(kit_stack(), three_crossings(), "V", 5.0, mirrors);
    auto along_y = quasi3d::window_section(kit_stack(), transposed(three_crossings()), "V", 5.0, mirrors);
    EXPECT_TRUE(mirrors.centre_line);
    EXPECT_TRUE(mirrors.middle);
    EXPECT_DOUBLE_EQ(along_y.domain.x0, along_x.domain.x0);
    EXPECT_DOUBLE_EQ(along_y.domain.x1, along_x.domain.x1);
    EXPECT_DOUBLE_EQ(along_y.domain.y0, along_x.domain.y0);
    EXPECT_DOUBLE_EQ(along_y.domain.y1, along_x.domain.y1);
    ASSERT_EQ(along_y.conductors.size(), along_x.conductors.size());
    for (size_t c = 0; c < along_x.conductors.size(); ++c) {
        ASSERT_EQ(along_y.conductors[c].boxes.size(), along_x.conductors[c].boxes.size());
        for (size_t b = 0; b < along_x.conductors[c].boxes.size(); ++b) {
            const auto& box = along_x.conductors[c].boxes[b];
            expect_box(along_y.conductors[c].boxes[b], box.x0, box.x1, box.y0, box.y1, box.z0, box.z1);
        }
    }
    EXPECT_EQ(along_y.regions.size(), along_x.regions.size());
}

TEST(Window3d, VictimFirstAndSupplyNetsByName) {
    layout::Case layout_case = three_crossings();
    layout_case.nets = {supply("VGND"), supply("VPWR"), signal("A"), signal("V")};
    layout_case.rects[1].net = "VPWR";
    layout_case.rects.push_back({"met2", 0.0, 1.0, 20.0, 1.14, "A"});
    quasi3d::Mirrors mirrors;
    auto section = quasi3d::window_section(kit_stack(), layout_case, "V", 5.0, mirrors);
    EXPECT_FALSE(mirrors.centre_line);
    EXPECT_FALSE(mirrors.middle);
    ASSERT_EQ(section.conductors.size(), 4u);
    EXPECT_EQ(section.conductors[0].name, "V");
    EXPECT_EQ(section.conductors[1].name, "VGND");
    EXPECT_EQ(section.conductors[2].name, "VPWR");
    EXPECT_EQ(section.conductors[3].name, "A");
    EXPECT_EQ(section.conductors[1].boxes.size(), 2u);
    EXPECT_EQ(section.conductors[2].boxes.size(), 1u);
}

TEST(Window3d, ReachLimitInPlan) {
    // one rect a grid step inside each wall, one touching each wall from outside
    layout::Case layout_case;
    layout_case.name = "window_reach";
    layout_case.family = "crossing";
    layout_case.nets = {signal("V"), signal("IN"), signal("OUT")};
    layout_case.rects = {{"met2", 0.0, 0.0, 20.0, 0.14, "V"},
                         {"met2", 0.0, 5.13, 20.0, 5.27, "IN"},
                         {"met2", 0.0, 5.14, 20.0, 5.28, "OUT"},
                         {"met1", 24.99, -2.0, 25.16, 2.0, "IN"},
                         {"met1", 25.0, -2.0, 25.17, 2.0, "OUT"},
                         {"met1", -5.16, -2.0, -4.99, 2.0, "IN"},
                         {"met1", -5.17, -2.0, -5.0, 2.0, "OUT"},
                         {"met2", 0.0, -5.13, 20.0, -4.99, "IN"},
                         {"met2", 0.0, -5.14, 20.0, -5.0, "OUT"}};
    quasi3d::Mirrors mirrors;
    auto section = quasi3d::window_section(kit_stack(), layout_case, "V", 5.0, mirrors, MirrorUse::never);
    ASSERT_EQ(section.conductors.size(), 2u);
    EXPECT_EQ(section.conductors[1].name, "IN");
    ASSERT_EQ(section.conductors[1].boxes.size(), 4u);
    for (const auto& box : section.conductors[1].boxes) {
        double size = std::min(box.x1 - box.x0, box.y1 - box.y0);
        EXPECT_NEAR(size, 0.01, 1e-9);
    }
}

TEST(Window3d, CloseNeighbourShellsStayOutOfConductors) {
    // a neighbour under the minimum spacing, and a same-layer line across the neighbour's end
    layout::Case layout_case = three_crossings();
    layout_case.nets.push_back(signal("A"));
    layout_case.nets.push_back(signal("B"));
    layout_case.rects.push_back({"met2", 2.0, 0.24, 12.0, 0.38, "A"});
    layout_case.rects.push_back({"met2", 12.05, 0.3, 12.19, 4.0, "B"});
    quasi3d::Mirrors mirrors;
    auto section = quasi3d::window_section(kit_stack(), layout_case, "V", 5.0, mirrors);
    EXPECT_FALSE(mirrors.centre_line);
    EXPECT_FALSE(mirrors.middle);
    expect_clear_shells(section);
    EXPECT_NO_THROW(field::build_grid3(section, {}));

    // the gap between V and A is all shell, sampled across it at x = 5 um
    const auto& met2 = kit_stack().layer("met2");
    double z = 0.5 * (met2.bottom + met2.top());
    for (double y = 0.1405; y < 0.24; y += 0.001) {
        bool covered = false;
        for (const auto& region : section.regions) {
            const auto& box = region.box;
            if (box.x0 < 5.0 && box.x1 > 5.0 && box.y0 < y && box.y1 > y && box.z0 < z && box.z1 > z)
                covered = covered || region.eps_r == met2.eps_between;
        }
        EXPECT_TRUE(covered) << "y = " << y;
    }
}

TEST(Window3d, MissingVictimFails) {
    quasi3d::Mirrors mirrors;
    EXPECT_THROW(quasi3d::window_section(kit_stack(), three_crossings(), "X", 5.0, mirrors), std::invalid_argument);

    layout::Case no_rect = three_crossings();
    no_rect.nets.push_back(signal("X"));
    EXPECT_THROW(quasi3d::window_section(kit_stack(), no_rect, "X", 5.0, mirrors), std::invalid_argument);
}

TEST(Window3d, VictimWithTwoRectsFails) {
    layout::Case layout_case = three_crossings();
    layout_case.rects.push_back({"met2", 20.0, 0.0, 30.0, 0.14, "V"});
    quasi3d::Mirrors mirrors;
    EXPECT_THROW(quasi3d::window_section(kit_stack(), layout_case, "V", 5.0, mirrors), std::invalid_argument);
}

TEST(Window3d, GarbledRectsFail) {
    quasi3d::Mirrors mirrors;
    layout::Case undeclared = three_crossings();
    undeclared.rects.push_back({"met1", 0.0, 2.0, 20.0, 2.14, "Z"});
    EXPECT_THROW(quasi3d::window_section(kit_stack(), undeclared, "V", 5.0, mirrors), std::invalid_argument);

    layout::Case unknown_layer = three_crossings();
    unknown_layer.rects[1].layer = "poly";
    EXPECT_THROW(quasi3d::window_section(kit_stack(), unknown_layer, "V", 5.0, mirrors), std::invalid_argument);

    // another net touching the victim
    layout::Case touching = three_crossings();
    touching.nets.push_back(signal("A"));
    touching.rects.push_back({"met2", 0.0, 0.14, 20.0, 0.28, "A"});
    auto section = quasi3d::window_section(kit_stack(), touching, "V", 5.0, mirrors);
    EXPECT_THROW(field::build_grid3(section, {}), std::invalid_argument);
}

TEST(Window3d, ReachMustBePositive) {
    quasi3d::Mirrors mirrors;
    for (double far : {0.0, -1.0, std::numeric_limits<double>::quiet_NaN(), std::numeric_limits<double>::infinity()})
        EXPECT_THROW(quasi3d::window_section(kit_stack(), three_crossings(), "V", far, mirrors),
                     std::invalid_argument)
            << far;
    EXPECT_NO_THROW(quasi3d::window_section(kit_stack(), three_crossings(), "V", 0.01, mirrors));
}

TEST(Window3d, SymmetryPartnerPrefersSignalNets) {
    layout::Case layout_case = three_crossings();
    layout_case.nets = {supply("VGND"), signal("A"), signal("V")};
    layout_case.rects.push_back({"met2", 0.0, 1.0, 20.0, 1.14, "A"});
    quasi3d::Mirrors mirrors;
    auto section = quasi3d::window_section(kit_stack(), layout_case, "V", 5.0, mirrors);
    EXPECT_EQ(section.conductors[static_cast<size_t>(quasi3d::symmetry_partner(layout_case, section))].name, "A");

    layout_case.nets = {signal("V"), signal("A"), supply("VGND")};
    section = quasi3d::window_section(kit_stack(), layout_case, "V", 5.0, mirrors);
    EXPECT_EQ(section.conductors[static_cast<size_t>(quasi3d::symmetry_partner(layout_case, section))].name, "A");

    // a signal net outside the window does not count
    layout_case.rects.back().y0 = 30.0;
    layout_case.rects.back().y1 = 30.14;
    section = quasi3d::window_section(kit_stack(), layout_case, "V", 5.0, mirrors);
    EXPECT_EQ(section.conductors[static_cast<size_t>(quasi3d::symmetry_partner(layout_case, section))].name, "VGND");

    layout_case.rects.resize(1);
    section = quasi3d::window_section(kit_stack(), layout_case, "V", 5.0, mirrors);
    EXPECT_EQ(quasi3d::symmetry_partner(layout_case, section), -1);
}

TEST(Window3d, MirroredSolveMatchesTheWholeWindow) {
    // a 5 um met2 line under one met3 crossing
    layout::Case layout_case;
    layout_case.name = "window_short";
    layout_case.family = "crossing";
    layout_case.nets = {signal("V"), signal("C")};
    layout_case.rects = {{"met2", 0.0, 0.0, 5.0, 0.14, "V"}, {"met3", 2.35, -5.0, 2.65, 5.14, "C"}};
    const double far = 3.0;

    auto quarter = quasi3d::solve_window(kit_stack(), layout_case, "V", {}, far);
    auto whole = quasi3d::solve_window(kit_stack(), layout_case, "V", {}, far, MirrorUse::never);
    EXPECT_TRUE(quarter.mirrors.centre_line);
    EXPECT_TRUE(quarter.mirrors.middle);
    EXPECT_DOUBLE_EQ(whole.mirrors.factor(), 1.0);
    EXPECT_EQ(quarter.partner, "C");
    EXPECT_DOUBLE_EQ(quarter.length, 5.0);
    ASSERT_EQ(quarter.coupling.size(), 1u);
    ASSERT_EQ(whole.coupling.size(), 1u);
    EXPECT_NEAR(quarter.total, quarter.ground + quarter.coupling.at("C"), 1e-12);
    EXPECT_GT(quarter.ground, 0.0);
    EXPECT_GT(quarter.coupling.at("C"), 0.0);
    EXPECT_LT(quarter.figures.unknowns, whole.figures.unknowns);

    EXPECT_NEAR(quarter.total / whole.total, 1.0, 0.01);
    EXPECT_NEAR(quarter.ground / whole.ground, 1.0, 0.01);
    EXPECT_NEAR(quarter.coupling.at("C") / whole.coupling.at("C"), 1.0, 0.01);
    std::printf("window_short: total %.5f / %.5f fF, ground %.5f / %.5f fF, coupling %.5f / %.5f fF, unknowns %ld / %ld, "
                "%.1f / %.1f s\n",
                quarter.total, whole.total, quarter.ground, whole.ground, quarter.coupling.at("C"), whole.coupling.at("C"),
                quarter.figures.unknowns, whole.figures.unknowns, quarter.figures.seconds, whole.figures.seconds);
}
