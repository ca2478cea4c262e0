#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <sstream>

#include "quasi3d/filling.h"
#include "quasi3d/planes.h"
#include "stack/calibration_cache.h"

using namespace xtalk;

namespace {

const stack::Stack& calibrated_stack() {
    static stack::Stack stack = [] {
        const char* root = std::getenv("PDK_ROOT");
        if (!root) throw std::runtime_error("PDK_ROOT is not set");
        stack::Stack kit = stack::read_stack(stack::kit_paths(root, "sky130A"));
        std::ostringstream log;
        stack::calibrate_cached(kit, std::string(XTALK_SOURCE_DIR) + "/build/cache-test", log);
        return kit;
    }();
    return stack;
}

// minimum-width met2 victim V alone, with its crossings as planes
field::CrossSection met2_victim() {
    const stack::Stack& stack = calibrated_stack();
    const stack::Layer& met2 = stack.layer("met2");
    field::CrossSection section;
    section.bands = stack.bands();
    section.conductors.push_back({"V", {{0.0, met2.min_width, met2.bottom, met2.top()}}, false});
    section.regions = stack.shells("met2", {section.conductors[0].boxes[0]});
    return section;
}

struct Shift {
    double total = 0.0;  // aF/um
    double swapped_total = 0.0;
    double relative = 0.0;
};

// The eta_swapped patch leaves the roles alone and feeds 1 - eta to the
// weights, so the swapped total keeps the roles and swaps only the etas.
Shift victim_shift(double eta_below, double eta_above) {
    const stack::Stack& stack = calibrated_stack();
    int met2 = stack.index("met2");
    quasi3d::Roles roles = quasi3d::assign_roles(
        met2, static_cast<int>(stack.layers.size()), {{stack.index("met1"), eta_below}, {stack.index("met3"), eta_above}});
    EXPECT_EQ(roles.near_below, stack.index("met1"));
    EXPECT_EQ(roles.near_above, stack.index("met3"));
    EXPECT_EQ(roles.far_below, quasi3d::kSubstrate);
    EXPECT_EQ(roles.far_above, quasi3d::kOpenTop);

    quasi3d::Roles swapped = roles;
    swapped.eta_below = 1.0 - roles.eta_below;
    swapped.eta_above = 1.0 - roles.eta_above;

    quasi3d::SectionCache cache;
    field::CrossSection section = met2_victim();
    Shift shift;
    shift.total = quasi3d::blended_row(section, "V", stack, roles, cache).row.at("V");
    shift.swapped_total = quasi3d::blended_row(section, "V", stack, swapped, cache).row.at("V");
    shift.relative = std::abs(shift.swapped_total - shift.total) / shift.total;
    std::printf("eta below %.2f, above %.2f: victim total %.2f aF/um, with 1 - eta %.2f aF/um, shift %.1f%%\n",
                eta_below, eta_above, shift.total, shift.swapped_total, 100.0 * shift.relative);
    return shift;
}

}  // namespace

// The etas are those crs_met2_unequal is laid out for (0.1 below from met1
// lines, 0.5 above from met3 lines), not yet computed from the case through
// tech/sky130/crossing-extension.csv, because the case file is not committed.
TEST(EtaShift, UnequalDensityVictimMovesPastTwentyPercent) {
    Shift shift = victim_shift(0.1, 0.5);
    EXPECT_GT(shift.total, 0.0);
    EXPECT_GT(shift.relative, 0.20);
}

// Where the etas sum to 1, 1 - eta only trades the weights of the two mixed
// terms, (i-1, i+2) and (i-2, i+1), so such a case would hide the fault
// inside the blend's own error.
TEST(EtaShift, EtasSummingToOneMoveUnderTenPercent) {
    Shift shift = victim_shift(0.3, 0.7);
    EXPECT_GT(shift.total, 0.0);
    EXPECT_LT(shift.relative, 0.10);
}
