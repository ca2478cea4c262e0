#include <gtest/gtest.h>

#include <cmath>

#include "bench/magic_judge.h"

using namespace xtalk;

namespace {

// twelve different members: IOPATH and INTERCONNECT of both edges
views::SdfArc iopath() { return {{250e-12, 380e-12, 380e-12}, {300e-12, 420e-12, 470e-12}}; }
views::SdfArc interconnect() { return {{1.5e-12, 10.3e-12, 165e-12}, {-2.4e-12, 9.9e-12, 35e-12}}; }

crosstalk::GlitchTable table() {
    return {{0.06e-9, 0.1e-9, 0.3e-9, 1.0e-9}, {0.6, 0.44, 0.156, 0.045}};
}

}  // namespace

TEST(MagicJudge, StageTriplesPairWithTheReferenceByEdgeAndMember) {
    bench::ReferenceStage rise{251.5e-12, 390.3e-12, 545e-12};
    bench::ReferenceStage fall{297.6e-12, 429.9e-12, 505e-12};
    auto points = bench::judge_stage("par/V", iopath(), interconnect(), rise, fall, 60e-12);
    ASSERT_EQ(points.size(), 6u);
    EXPECT_EQ(points[0].edge, "rise");
    EXPECT_EQ(points[0].member, "min");
    EXPECT_NEAR(points[0].predicted, 251.5e-12, 1e-18);
    EXPECT_NEAR(points[2].predicted, 545e-12, 1e-18);
    EXPECT_EQ(points[5].edge, "fall");
    EXPECT_NEAR(points[5].predicted, 505e-12, 1e-18);
    for (const auto& point : points) EXPECT_NEAR(point.ratio(), 0.0, 1e-6) << point.edge << " " << point.member;

    // min and max swapped in the reference, or the edges swapped, fail by far
    bench::ReferenceStage swapped{545e-12, 390.3e-12, 251.5e-12};
    auto wrong = bench::judge_stage("par/V", iopath(), interconnect(), swapped, fall, 60e-12);
    EXPECT_GT(bench::worst_point(wrong).ratio(), 5.0);
    auto crossed = bench::judge_stage("par/V", iopath(), interconnect(), fall, rise, 60e-12);
    EXPECT_GT(bench::worst_point(crossed).ratio(), 1.0);

    bench::ReferenceStage broken{std::nan(""), 390.3e-12, 545e-12};
    EXPECT_THROW(bench::judge_stage("par/V", iopath(), interconnect(), broken, fall, 60e-12), std::runtime_error);
}

TEST(MagicJudge, GlitchBetweenTheTablesSlewsAndJustPastTheBound) {
    // at 80 ps the table reads log-log between 60 and 100 ps
    double expected = 0.6 * std::pow(0.44 / 0.6, std::log(80.0 / 60.0) / std::log(100.0 / 60.0));
    auto points = bench::judge_glitch("par/V", "high", table(), {0.08e-9, 0.3e-9}, {expected + 0.02501, 0.156 - 0.02499});
    ASSERT_EQ(points.size(), 2u);
    EXPECT_NEAR(points[0].predicted, expected, 1e-12);
    EXPECT_GT(std::abs(points[0].error()), bench::kGlitchBound);
    EXPECT_LT(std::abs(points[1].error()), bench::kGlitchBound);
    EXPECT_EQ(&bench::worst_glitch(points), &points[0]);
    std::reverse(points.begin(), points.end());
    EXPECT_NEAR(bench::worst_glitch(points).slew, 0.08e-9, 1e-18);
}

TEST(MagicJudge, GarbledGlitchInputFails) {
    EXPECT_THROW(bench::judge_glitch("par/V", "low", table(), {0.08e-9}, {}), std::runtime_error);
    EXPECT_THROW(bench::judge_glitch("par/V", "low", table(), {}, {}), std::runtime_error);
    EXPECT_THROW(bench::judge_glitch("par/V", "low", table(), {0.08e-9}, {std::nan("")}), std::runtime_error);
    EXPECT_ANY_THROW(bench::judge_glitch("par/V", "low", table(), {0.05e-9}, {0.5}));
    EXPECT_ANY_THROW(bench::judge_glitch("par/V", "low", table(), {1.2e-9}, {0.03}));
    EXPECT_THROW(bench::worst_glitch({}), std::runtime_error);
}
