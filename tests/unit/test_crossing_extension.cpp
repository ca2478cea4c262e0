#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "quasi3d/crossing_table.h"
#include "stack/calibration_cache.h"
#include "stack/stack.h"

using namespace xtalk;

namespace {

const std::string kCommitted = std::string(XTALK_SOURCE_DIR) + "/tech/sky130/crossing-extension.csv";

const quasi3d::CrossingTable& committed() {
    static quasi3d::CrossingTable table = quasi3d::read_crossing_table(kCommitted);
    return table;
}

const quasi3d::CrossingPoint& isolated(const std::string& objective, const std::string& crossing) {
    for (const auto& point : committed().points(objective, crossing))
        if (point.isolated) return point;
    throw std::runtime_error("no isolated point of " + objective + " with " + crossing);
}

}  // namespace

TEST(CrossingExtension, CommittedTableMatchesTheKit) {
    const char* root = std::getenv("PDK_ROOT");
    ASSERT_NE(root, nullptr);
    EXPECT_NO_THROW(quasi3d::require_kit(committed(), stack::kit_paths(root, "sky130A")));
}

// The header's digest is that of the file's bytes from the column line on.
TEST(CrossingExtension, CommittedTableMatchesItsRowsDigest) {
    std::ifstream input(kCommitted, std::ios::binary);
    std::stringstream buffer;
    buffer << input.rdbuf();
    std::string text = buffer.str();
    std::size_t columns = text.find("\ngeometry,");
    ASSERT_NE(columns, std::string::npos);
    EXPECT_EQ(committed().rows_sha256, stack::sha256_hex(text.substr(columns + 1)));
}

// One isolated met2 line across one isolated met3 line is the same solve
// whichever of the two is the objective, so the couplings must agree.
TEST(CrossingExtension, IsolatedCrossingsAreReciprocal) {
    for (auto [lower, upper] : {std::pair{"met2", "met3"}, std::pair{"met1", "met2"}}) {
        double seen_from_lower = isolated(lower, upper).coupling;
        double seen_from_upper = isolated(upper, lower).coupling;
        EXPECT_NEAR(seen_from_lower, seen_from_upper, 1e-3 * seen_from_lower) << lower << " and " << upper;
    }
}

// A wider gap leaves each crossing more of the objective's field.
TEST(CrossingExtension, ExtensionGrowsWithTheGap) {
    for (const auto& [geometry, points] : committed().geometries) {
        double previous = 0.0;
        double last_gap = 0.0;
        for (const auto& point : points) {
            if (point.isolated) continue;
            EXPECT_GT(point.gap, last_gap) << geometry.name();
            EXPECT_GT(point.delta_w, previous) << geometry.name() << " at gap " << point.gap;
            previous = point.delta_w;
            last_gap = point.gap;
        }
        EXPECT_GT(quasi3d::interpolate_delta_w(points, INFINITY), previous) << geometry.name();
    }
}
