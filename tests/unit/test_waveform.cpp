// First crossings of sampled waveforms, and the waveforms they refuse
#include "error_text.h"
#include "rc/waveform.h"

#include <gtest/gtest.h>

#include <cmath>
#include <limits>

using namespace huceff::rc;

namespace {

constexpr double ps = 1e-12;

}  // namespace

TEST(Crossing, InterpolatesBetweenSamples) {
    Waveform waveform = {{0, 1 * ps, 2 * ps, 3 * ps}, {0, 0.2, 0.6, 1.0}};

    // 0.5 lies 0.3 / 0.4 of the way from 1 to 2 ps
    EXPECT_NEAR(crossing(waveform, 0.5), 1.75 * ps, 1e-12 * ps);
    EXPECT_EQ(crossing(waveform, 0.2), 1 * ps);
    EXPECT_EQ(crossing(waveform, 1.0), 3 * ps);
    EXPECT_EQ(crossing(waveform, 0.0), 0);
}

TEST(Crossing, TakesTheFirstOfTwoCrossings) {
    // The higher excursion first, then second: 0.5 / 0.9 of 1 ps, then 2 + 0.2 / 0.4 ps
    Waveform higher_first = {{0, 1 * ps, 2 * ps, 3 * ps}, {0, 0.9, 0.3, 0.7}};
    Waveform higher_second = {{0, 1 * ps, 2 * ps, 3 * ps, 4 * ps}, {0, 0.4, 0.3, 0.7, 1.0}};
    EXPECT_NEAR(crossing(higher_first, 0.5), 0.5 / 0.9 * ps, 1e-12 * ps);
    EXPECT_NEAR(crossing(higher_second, 0.5), 2.5 * ps, 1e-12 * ps);
}

TEST(Crossing, StepAtOneTime) {
    Waveform step = {{0, 4 * ps, 4 * ps, 9 * ps}, {0, 0, 1, 1}};
    EXPECT_EQ(crossing(step, 0.5), 4 * ps);
}

TEST(Crossing, LevelNeverReachedThrows) {
    Waveform waveform = {{0, 1 * ps, 2 * ps}, {0, 0.8, 0.7}};
    EXPECT_EQ(error_of([&] { crossing(waveform, 0.81); }), "waveform never reaches 0.81, its greatest value is 0.8");
}

// The level is crossed before the samples fall out of order, which still throws
TEST(Crossing, UnsortedTimesThrow) {
    Waveform waveform = {{0, 2 * ps, 1 * ps, 3 * ps}, {0, 0.2, 0.6, 1.0}};
    EXPECT_EQ(error_of([&] { crossing(waveform, 0.1); }),
              "waveform time 1e-12 s of sample 2 is before 2e-12 s of sample 1");
}

TEST(Crossing, GarbledWaveformThrows) {
    EXPECT_EQ(error_of([] { crossing({{0, 1 * ps}, {0}}, 0.5); }), "waveform has 2 times and 1 values");
    EXPECT_EQ(error_of([] { crossing({{0}, {0}}, 0.5); }), "waveform has 1 samples, fewer than two");
    EXPECT_EQ(error_of([] { crossing({{0, 1 * ps}, {0, std::nan("")}}, 0.5); }),
              "waveform sample 1 is not finite (1e-12 s, nan)");
    EXPECT_EQ(error_of([] { crossing({{0, std::numeric_limits<double>::infinity()}, {0, 1}}, 0.5); }),
              "waveform sample 1 is not finite (inf s, 1)");
    EXPECT_EQ(error_of([] { crossing({{0, 1 * ps}, {0, 1}}, std::nan("")); }), "crossing of a level of nan");

    // A waveform above the level at its first sample crossed it at a time not sampled
    EXPECT_EQ(error_of([] { crossing({{0, 1 * ps}, {0.3, 1}}, 0.2); }),
              "waveform starts at 0.3 at 0 s, above the level 0.2");
}
