#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <stdexcept>

#include "xtalk/measure.h"

using namespace xtalk::crosstalk;

namespace {

constexpr double kNaN = std::numeric_limits<double>::quiet_NaN();

// rises through 0.5 V at 0.5, falls at 1.625, rises again at 2.3
Waveform two_rises() { return {{0.0, 1.0, 2.0, 3.0, 4.0}, {0.0, 1.0, 0.2, 1.2, 1.0}}; }

// linear ramp between the rails whose 20-80% time is the given slew
Waveform ramp(double start, double slew, double vdd, Edge edge) {
    double end = start + slew / 0.6;
    double from = edge == Edge::rise ? 0.0 : vdd;
    double to = edge == Edge::rise ? vdd : 0.0;
    return {{0.0, start, end, end + 1.0}, {from, from, to, to}};
}

xtalk::stack::LibertyHeader header_50_20_80() {
    xtalk::stack::LibertyHeader header;
    header.voltage = 1.8;
    header.input_threshold_rise = header.input_threshold_fall = 50.0;
    header.output_threshold_rise = header.output_threshold_fall = 50.0;
    header.slew_lower_rise = header.slew_lower_fall = 20.0;
    header.slew_upper_rise = header.slew_upper_fall = 80.0;
    return header;
}

}  // namespace

// crossings
TEST(Crossing, FirstAndLastOfTwoRises) {
    Waveform wave = two_rises();
    EXPECT_DOUBLE_EQ(*first_crossing(wave, 0.5, Edge::rise), 0.5);
    EXPECT_DOUBLE_EQ(*last_crossing(wave, 0.5, Edge::rise), 2.3);
}

TEST(Crossing, FallBetweenTheRises) {
    Waveform wave = two_rises();
    EXPECT_DOUBLE_EQ(*first_crossing(wave, 0.5, Edge::fall), 1.625);
    EXPECT_DOUBLE_EQ(*last_crossing(wave, 0.5, Edge::fall), 1.625);
}

TEST(Crossing, InterpolatesBetweenPoints) {
    Waveform wave{{1.0, 1.5}, {1.8, 0.0}};
    EXPECT_NEAR(*first_crossing(wave, 0.9, Edge::fall), 1.25, 1e-15);
    EXPECT_NEAR(*first_crossing(wave, 0.36, Edge::fall), 1.4, 1e-15);
    EXPECT_FALSE(first_crossing(wave, 0.9, Edge::rise));
}

TEST(Crossing, SearchStartsAtOrAfterTheGivenTime) {
    Waveform wave = two_rises();
    EXPECT_DOUBLE_EQ(*first_crossing(wave, 0.5, Edge::rise, 0.5), 0.5);
    EXPECT_DOUBLE_EQ(*first_crossing(wave, 0.5, Edge::rise, 0.5 + 1e-9), 2.3);
    EXPECT_DOUBLE_EQ(*last_crossing(wave, 0.5, Edge::rise, 2.3), 2.3);
    EXPECT_FALSE(last_crossing(wave, 0.5, Edge::rise, 2.3 + 1e-9));
    EXPECT_FALSE(first_crossing(wave, 0.5, Edge::fall, 1.625 + 1e-9));
}

TEST(Crossing, NeverCrossing) {
    Waveform wave{{0.0, 1.0, 2.0}, {0.0, 0.4, 0.3}};
    EXPECT_FALSE(first_crossing(wave, 0.5, Edge::rise));
    EXPECT_FALSE(last_crossing(wave, 0.5, Edge::rise));
    EXPECT_FALSE(first_crossing(wave, 0.5, Edge::fall));
    EXPECT_FALSE(last_crossing(wave, 0.5, Edge::fall));
}

TEST(Crossing, TouchingTheLevelRisesAndFallsThere) {
    Waveform wave{{0.0, 1.0, 2.0}, {0.0, 0.5, 0.0}};
    EXPECT_DOUBLE_EQ(*first_crossing(wave, 0.5, Edge::rise), 1.0);
    EXPECT_DOUBLE_EQ(*first_crossing(wave, 0.5, Edge::fall), 1.0);
}

TEST(Crossing, GarbledWaveformFails) {
    EXPECT_THROW(first_crossing({{0.0, 1.0, 2.0}, {0.0, 1.0}}, 0.5, Edge::rise), std::invalid_argument);
    EXPECT_THROW(last_crossing({{0.0, 1.0}, {0.0, 1.0, 2.0}}, 0.5, Edge::rise), std::invalid_argument);
    EXPECT_THROW(first_crossing({{0.0, 1.0, 1.0}, {0.0, 1.0, 0.0}}, 0.5, Edge::rise), std::invalid_argument);
    EXPECT_THROW(last_crossing({{0.0, 2.0, 1.0}, {0.0, 1.0, 0.0}}, 0.5, Edge::rise), std::invalid_argument);
    EXPECT_THROW(first_crossing({{0.0, 1.0, 2.0}, {0.0, kNaN, 1.0}}, 0.5, Edge::rise), std::invalid_argument);
    EXPECT_THROW(first_crossing({{0.0, kNaN, 2.0}, {0.0, 0.2, 1.0}}, 0.5, Edge::rise), std::invalid_argument);
    EXPECT_THROW(first_crossing({{}, {}}, 0.5, Edge::rise), std::invalid_argument);
    EXPECT_THROW(first_crossing({{0.0}, {1.0}}, 0.5, Edge::rise), std::invalid_argument);
}

TEST(Crossing, GarbledLevelOrStartFails) {
    Waveform wave = two_rises();
    EXPECT_THROW(first_crossing(wave, kNaN, Edge::rise), std::invalid_argument);
    EXPECT_THROW(last_crossing(wave, 0.5, Edge::rise, kNaN), std::invalid_argument);
    EXPECT_THROW(first_crossing(wave, 0.5, Edge::rise, std::numeric_limits<double>::infinity()),
                 std::invalid_argument);
}

// slew
TEST(Slew, RampEqualsItsRequestedSlew) {
    for (Edge edge : {Edge::rise, Edge::fall}) {
        EXPECT_NEAR(slew(ramp(0.5, 0.08, 1.8, edge), 0.36, 1.44, edge), 0.08, 1e-12);
        EXPECT_NEAR(slew(ramp(0.5, 0.6, 1.8, edge), 0.36, 1.44, edge), 0.6, 1e-12);
    }
}

TEST(Slew, HandRampOfFourPoints) {
    Waveform rise{{0.0, 1.0, 2.0, 3.0}, {0.0, 0.0, 1.8, 1.8}};
    EXPECT_NEAR(slew(rise, 0.36, 1.44, Edge::rise), 0.6, 1e-12);
}

TEST(Slew, RiseThatDipsStartsAtTheLastLowCrossing) {
    // low 0.36 V is crossed rising at 0.72 and again at 2.1, high 1.44 V at 2.775
    Waveform wave{{0.0, 1.0, 2.0, 3.0}, {0.0, 0.5, 0.2, 1.8}};
    EXPECT_NEAR(slew(wave, 0.36, 1.44, Edge::rise), 0.675, 1e-12);
}

TEST(Slew, FallThatBouncesStartsAtTheLastHighCrossing) {
    // high 1.44 V is crossed falling at 0.6 and again at 2.1, low 0.36 V at 2.775
    Waveform wave{{0.0, 1.0, 2.0, 3.0}, {1.8, 1.2, 1.6, 0.0}};
    EXPECT_NEAR(slew(wave, 0.36, 1.44, Edge::fall), 0.675, 1e-12);
}

TEST(Slew, LaterEdgeAfterAGivenTime) {
    Waveform wave{{0.0, 1.0, 2.0, 3.0, 4.0, 6.0}, {0.0, 1.8, 1.8, 0.0, 0.0, 1.8}};
    EXPECT_NEAR(slew(wave, 0.36, 1.44, Edge::rise), 0.6, 1e-12);
    EXPECT_NEAR(slew(wave, 0.36, 1.44, Edge::rise, 2.0), 1.2, 1e-12);
}

TEST(Slew, AbsentEdgeFails) {
    Waveform short_of_high{{0.0, 1.0, 2.0}, {0.0, 1.0, 1.0}};
    EXPECT_THROW(slew(short_of_high, 0.36, 1.44, Edge::rise), std::invalid_argument);
    Waveform starts_above_low{{0.0, 1.0, 2.0}, {0.5, 1.8, 1.8}};
    EXPECT_THROW(slew(starts_above_low, 0.36, 1.44, Edge::rise), std::invalid_argument);
    EXPECT_THROW(slew(ramp(0.5, 0.08, 1.8, Edge::rise), 0.36, 1.44, Edge::fall), std::invalid_argument);
    EXPECT_THROW(slew(ramp(0.5, 0.08, 1.8, Edge::rise), 0.36, 1.44, Edge::rise, 1.0), std::invalid_argument);
}

TEST(Slew, LevelsOutOfOrderFail) {
    Waveform wave = ramp(0.5, 0.08, 1.8, Edge::rise);
    EXPECT_THROW(slew(wave, 1.44, 0.36, Edge::rise), std::invalid_argument);
    EXPECT_THROW(slew(wave, 0.9, 0.9, Edge::rise), std::invalid_argument);
    EXPECT_THROW(slew(wave, kNaN, 1.44, Edge::rise), std::invalid_argument);
}

// peak excursion
TEST(PeakExcursion, LargestDistanceFromTheRail) {
    Waveform wave{{0.0, 1.0, 2.0, 3.0, 4.0}, {0.0, 0.3, -0.1, 0.05, 0.0}};
    EXPECT_DOUBLE_EQ(peak_excursion(wave, 0.0), 0.3);
    EXPECT_NEAR(peak_excursion(wave, 0.0, 1.25), 0.2, 1e-15);
    EXPECT_NEAR(peak_excursion(wave, 0.0, 2.0), 0.1, 1e-15);
}

TEST(PeakExcursion, UnequalPeaksInBothOrders) {
    Waveform up_first{{0.0, 1.0, 2.0, 3.0}, {1.8, 2.0, 1.5, 1.8}};
    Waveform down_first{{0.0, 1.0, 2.0, 3.0}, {1.8, 1.5, 2.0, 1.8}};
    EXPECT_NEAR(peak_excursion(up_first, 1.8), 0.3, 1e-15);
    EXPECT_NEAR(peak_excursion(down_first, 1.8), 0.3, 1e-15);
    Waveform small_then_large{{0.0, 1.0, 2.0}, {0.0, 0.1, 0.4}};
    Waveform large_then_small{{0.0, 1.0, 2.0}, {0.0, 0.4, 0.1}};
    EXPECT_DOUBLE_EQ(peak_excursion(small_then_large, 0.0), 0.4);
    EXPECT_DOUBLE_EQ(peak_excursion(large_then_small, 0.0), 0.4);
}

TEST(PeakExcursion, StartPastTheEndFails) {
    Waveform wave{{0.0, 1.0, 2.0}, {0.0, 0.3, 0.0}};
    EXPECT_DOUBLE_EQ(peak_excursion(wave, 0.0, 2.0), 0.0);
    EXPECT_THROW(peak_excursion(wave, 0.0, 2.0 + 1e-9), std::invalid_argument);
    EXPECT_THROW(peak_excursion(wave, kNaN), std::invalid_argument);
    EXPECT_THROW(peak_excursion({{0.0, 1.0}, {0.0}}, 0.0), std::invalid_argument);
}

// stage delay
TEST(StageDelay, MinTakesTheFirstCrossingAndMaxTheLast) {
    Waveform clock{{0.0, 0.05, 0.15, 1.0}, {0.0, 0.0, 1.8, 1.8}};
    // a glitch through 0.9 V before launch, then a crossing at 0.3 pulled back at 0.45 and a last one at 0.6
    Waveform receiver{{0.0, 0.04, 0.08, 0.2, 0.4, 0.5, 0.7, 1.0},
                      {0.0, 1.0, 0.0, 0.0, 1.8, 0.0, 1.8, 1.8}};
    EXPECT_NEAR(stage_delay(clock, Edge::rise, 0.9, receiver, Edge::rise, 0.9, Corner::min), 0.2, 1e-12);
    EXPECT_NEAR(stage_delay(clock, Edge::rise, 0.9, receiver, Edge::rise, 0.9, Corner::typ), 0.5, 1e-12);
    EXPECT_NEAR(stage_delay(clock, Edge::rise, 0.9, receiver, Edge::rise, 0.9, Corner::max), 0.5, 1e-12);
}

TEST(StageDelay, FallingArrival) {
    Waveform clock{{0.0, 0.05, 0.15, 1.0}, {0.0, 0.0, 1.8, 1.8}};
    Waveform receiver{{0.0, 0.2, 0.4, 1.0}, {1.8, 1.8, 0.0, 0.0}};
    EXPECT_NEAR(stage_delay(clock, Edge::rise, 0.9, receiver, Edge::fall, 0.9, Corner::max), 0.2, 1e-12);
    EXPECT_THROW(stage_delay(clock, Edge::rise, 0.9, receiver, Edge::rise, 0.9, Corner::max), std::invalid_argument);
}

TEST(StageDelay, MissingCrossingFails) {
    Waveform flat{{0.0, 1.0}, {0.0, 0.0}};
    Waveform clock{{0.0, 0.05, 0.15, 1.0}, {0.0, 0.0, 1.8, 1.8}};
    EXPECT_THROW(stage_delay(flat, Edge::rise, 0.9, clock, Edge::rise, 0.9, Corner::min), std::invalid_argument);
    EXPECT_THROW(stage_delay(clock, Edge::rise, 0.9, flat, Edge::rise, 0.9, Corner::min), std::invalid_argument);
    Waveform early{{0.0, 0.02, 1.0}, {0.0, 1.8, 1.8}};
    EXPECT_THROW(stage_delay(clock, Edge::rise, 0.9, early, Edge::rise, 0.9, Corner::min), std::invalid_argument);
}

// alignment window
TEST(AlignmentWindow, HandCalculation) {
    // victim 20% at 1.00 and 80% at 1.10, aggressor slew 0.04: overlap from 0.98 to 1.12, margin 0.04 each side
    Window window = alignment_window(1.0, 1.1, 0.04);
    EXPECT_NEAR(window.first, 0.94, 1e-12);
    EXPECT_NEAR(window.last, 1.16, 1e-12);
}

TEST(AlignmentWindow, FallingVictimGivesTheSameWindow) {
    Window window = alignment_window(1.1, 1.0, 0.04);
    EXPECT_NEAR(window.first, 0.94, 1e-12);
    EXPECT_NEAR(window.last, 1.16, 1e-12);
}

TEST(AlignmentWindow, BadSlewOrTimeFails) {
    EXPECT_NO_THROW(alignment_window(1.0, 1.1, 1e-12));
    EXPECT_THROW(alignment_window(1.0, 1.1, 0.0), std::invalid_argument);
    EXPECT_THROW(alignment_window(1.0, 1.1, -0.04), std::invalid_argument);
    EXPECT_THROW(alignment_window(kNaN, 1.1, 0.04), std::invalid_argument);
    EXPECT_THROW(alignment_window(1.0, 1.1, kNaN), std::invalid_argument);
}

// Liberty levels
TEST(LibertyLevels, FractionsOfTheSupply) {
    for (Edge edge : {Edge::rise, Edge::fall}) {
        Levels levels = liberty_levels(header_50_20_80(), edge);
        EXPECT_NEAR(levels.low, 0.36, 1e-12);
        EXPECT_NEAR(levels.middle, 0.9, 1e-12);
        EXPECT_NEAR(levels.high, 1.44, 1e-12);
    }
}

TEST(LibertyLevels, EachEdgeReadsItsOwnThresholds) {
    xtalk::stack::LibertyHeader header = header_50_20_80();
    header.slew_lower_fall = 10.0;
    header.slew_upper_fall = 90.0;
    EXPECT_NEAR(liberty_levels(header, Edge::fall).low, 0.18, 1e-12);
    EXPECT_NEAR(liberty_levels(header, Edge::fall).high, 1.62, 1e-12);
    EXPECT_NEAR(liberty_levels(header, Edge::rise).low, 0.36, 1e-12);
}

TEST(LibertyLevels, BadHeaderFails) {
    xtalk::stack::LibertyHeader unequal = header_50_20_80();
    unequal.output_threshold_fall = 45.0;
    EXPECT_NO_THROW(liberty_levels(unequal, Edge::rise));
    EXPECT_THROW(liberty_levels(unequal, Edge::fall), std::invalid_argument);

    xtalk::stack::LibertyHeader full = header_50_20_80();
    full.slew_upper_rise = 100.0;
    EXPECT_THROW(liberty_levels(full, Edge::rise), std::invalid_argument);

    xtalk::stack::LibertyHeader reversed = header_50_20_80();
    reversed.slew_lower_rise = 60.0;
    EXPECT_THROW(liberty_levels(reversed, Edge::rise), std::invalid_argument);

    xtalk::stack::LibertyHeader unpowered = header_50_20_80();
    unpowered.voltage = 0.0;
    EXPECT_THROW(liberty_levels(unpowered, Edge::rise), std::invalid_argument);

    EXPECT_THROW(liberty_levels(xtalk::stack::LibertyHeader{}, Edge::rise), std::invalid_argument);
}
