#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <sstream>
#include <vector>

#include "layout/case.h"
#include "quasi3d/crossing_table.h"
#include "quasi3d/extract.h"
#include "quasi3d/filling.h"
#include "quasi3d/planes.h"
#include "stack/calibration_cache.h"

using namespace xtalk;

namespace {

const std::string kSource = XTALK_SOURCE_DIR;

const stack::Stack& calibrated_stack() {
    static stack::Stack stack = [] {
        const char* root = std::getenv("PDK_ROOT");
        if (!root) throw std::runtime_error("PDK_ROOT is not set");
        stack::Stack kit = stack::read_stack(stack::kit_paths(root, "sky130A"));
        std::ostringstream log;
        stack::calibrate_cached(kit, kSource + "/build/cache-test", log);
        return kit;
    }();
    return stack;
}

const quasi3d::CrossingTable& committed_table() {
    static quasi3d::CrossingTable table = [] {
        quasi3d::CrossingTable read = quasi3d::read_crossing_table(kSource + "/tech/sky130/crossing-extension.csv");
        quasi3d::require_kit(read, calibrated_stack().sources);
        return read;
    }();
    return table;
}

// The victim V of crs_met2_unequal with the etas of its met1 and met3
// crossings over the whole wire, taken as the extraction takes them.
struct UnequalDensity {
    layout::Case layout_case;
    field::CrossSection section;  // V alone, with its crossings as planes
    double length = 0.0;          // um
    double eta_below = 0.0;
    double eta_above = 0.0;
};

UnequalDensity unequal_density() {
    const stack::Stack& stack = calibrated_stack();
    UnequalDensity result;
    result.layout_case = layout::read_case(kSource + "/tests/cases/crs_met2_unequal.case");

    const layout::Rect* victim = nullptr;
    for (const auto& rect : result.layout_case.rects)
        if (rect.net == "V") {
            if (victim) throw std::runtime_error("crs_met2_unequal has more than one rect of V");
            victim = &rect;
        }
    if (!victim || victim->layer != "met2") throw std::runtime_error("crs_met2_unequal has no met2 victim V");
    bool horizontal = victim->x1 - victim->x0 >= victim->y1 - victim->y0;
    double start = horizontal ? victim->x0 : victim->y0;
    double end = horizontal ? victim->x1 : victim->y1;
    double lateral0 = horizontal ? victim->y0 : victim->x0;
    double lateral1 = horizontal ? victim->y1 : victim->x1;
    result.length = end - start;

    // crossing lines by layer, as extents along the victim
    std::map<std::string, std::vector<quasi3d::CrossingLine>> lines;
    for (const auto& rect : result.layout_case.rects) {
        if (&rect == victim) continue;
        double across0 = horizontal ? rect.y0 : rect.x0;
        double across1 = horizontal ? rect.y1 : rect.x1;
        if (rect.layer == "met2" || across0 > lateral0 || across1 < lateral1)
            throw std::runtime_error("crs_met2_unequal: a " + rect.layer + " rect of " + rect.net +
                                     " does not cross the victim");
        lines[rect.layer].push_back({rect.net, horizontal ? rect.x0 : rect.y0, horizontal ? rect.x1 : rect.y1});
    }
    if (lines.size() != 2 || !lines.count("met1") || !lines.count("met3"))
        throw std::runtime_error("crs_met2_unequal needs crossings on met1 and met3 alone");

    auto eta = [&](const std::string& layer) {
        const auto& points = committed_table().points("met2", layer);
        return quasi3d::filling_factor(start, end, lines.at(layer), [&](double gap) {
                   return quasi3d::interpolate_delta_w(points, gap);
               }).eta;
    };
    result.eta_below = eta("met1");
    result.eta_above = eta("met3");

    const stack::Layer& met2 = stack.layer("met2");
    result.section.bands = stack.bands();
    result.section.conductors.push_back({"V", {{0.0, lateral1 - lateral0, met2.bottom, met2.top()}}, false});
    result.section.regions = stack.shells("met2", {result.section.conductors[0].boxes[0]});
    return result;
}

struct Shift {
    double total = 0.0;  // aF/um
    double swapped_total = 0.0;
    double relative = 0.0;
};

// The eta_swapped patch leaves the roles alone and feeds 1 - eta to the
// weights, so the swapped total keeps the roles and swaps only the etas.
Shift victim_shift(const field::CrossSection& section, double eta_below, double eta_above) {
    const stack::Stack& stack = calibrated_stack();
    quasi3d::Roles roles = quasi3d::assign_roles(
        stack.index("met2"), static_cast<int>(stack.layers.size()),
        {{stack.index("met1"), eta_below}, {stack.index("met3"), eta_above}});
    EXPECT_EQ(roles.near_below, stack.index("met1"));
    EXPECT_EQ(roles.near_above, stack.index("met3"));
    EXPECT_EQ(roles.far_below, quasi3d::kSubstrate);
    EXPECT_EQ(roles.far_above, quasi3d::kOpenTop);

    quasi3d::Roles swapped = roles;
    swapped.eta_below = 1.0 - roles.eta_below;
    swapped.eta_above = 1.0 - roles.eta_above;

    quasi3d::SectionCache cache;
    Shift shift;
    shift.total = quasi3d::blended_row(section, "V", stack, roles, cache).row.at("V");
    shift.swapped_total = quasi3d::blended_row(section, "V", stack, swapped, cache).row.at("V");
    shift.relative = std::abs(shift.swapped_total - shift.total) / shift.total;
    std::printf("eta below %.4f, above %.4f: victim total %.2f aF/um, with 1 - eta %.2f aF/um, shift %.1f%%\n",
                eta_below, eta_above, shift.total, shift.swapped_total, 100.0 * shift.relative);
    return shift;
}

}  // namespace

TEST(EtaShift, UnequalDensityVictimMovesPastTwentyPercent) {
    UnequalDensity victim = unequal_density();
    Shift shift = victim_shift(victim.section, victim.eta_below, victim.eta_above);
    EXPECT_GT(shift.total, 0.0);
    EXPECT_GT(shift.relative, 0.20);
}

// The section and etas above must be those of the extraction, or the shift
// would be shown on some other victim.
TEST(EtaShift, ExtractionGivesTheSameVictimTotal) {
    UnequalDensity victim = unequal_density();
    Shift shift = victim_shift(victim.section, victim.eta_below, victim.eta_above);

    quasi3d::SectionCache cache;
    quasi3d::ExtractOptions options;
    options.crossings = &committed_table();
    quasi3d::Extraction extraction = quasi3d::extract(victim.layout_case, calibrated_stack(), cache, options);
    ASSERT_EQ(extraction.nets.count("V"), 1u);
    double expected = shift.total * victim.length * 1e-3;  // fF
    EXPECT_NEAR(extraction.nets.at("V").total(), expected, 1e-6 * expected);
}

// Where the etas sum to 1, 1 - eta only trades the weights of the two mixed
// terms, (i-1, i+2) and (i-2, i+1), so such a case would hide the fault
// inside the blend's own error.
TEST(EtaShift, EtasSummingToOneMoveUnderTenPercent) {
    Shift shift = victim_shift(unequal_density().section, 0.3, 0.7);
    EXPECT_GT(shift.total, 0.0);
    EXPECT_LT(shift.relative, 0.10);
}
