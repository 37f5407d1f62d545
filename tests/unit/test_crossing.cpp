// Threshold crossings of sampled waveforms
#include "rc/waveform.h"

#include <gtest/gtest.h>

#include <cmath>
#include <stdexcept>

using namespace huceff;

namespace {

constexpr double ps = 1e-12;

}  // namespace

TEST(CrossingOfSamples, InterpolatesBetweenSamples) {
    rc::Waveform waveform{{0, 1 * ps, 2 * ps}, {0, 0.4, 1.0}};

    // 1 ps + (0.5 - 0.4) / (1.0 - 0.4) ps = 1.1667 ps
    EXPECT_NEAR(rc::crossing(waveform, 0.5), 1.1666667 * ps, 1e-7 * ps);
    EXPECT_DOUBLE_EQ(rc::crossing(waveform, 0.4), 1 * ps);
    EXPECT_DOUBLE_EQ(rc::crossing(waveform, 0.0), 0);
    EXPECT_DOUBLE_EQ(rc::crossing(waveform, 1.0), 2 * ps);
}

TEST(CrossingOfSamples, TakesTheFirstCrossing) {
    rc::Waveform waveform{{0, 1 * ps, 2 * ps, 3 * ps}, {0, 0.6, 0.2, 0.9}};
    EXPECT_NEAR(rc::crossing(waveform, 0.5), 0.8333333 * ps, 1e-7 * ps);
}

TEST(CrossingOfSamples, FailsWhereTheLevelIsNeverReached) {
    rc::Waveform waveform{{0, 1 * ps}, {0, 0.9}};
    EXPECT_DOUBLE_EQ(rc::crossing(waveform, 0.9), 1 * ps);
    EXPECT_THROW(rc::crossing(waveform, 0.9000001), std::runtime_error);
    EXPECT_THROW(rc::crossing(waveform, std::nan("")), std::runtime_error);
}

TEST(CrossingOfSamples, RefusesGarbledSamples) {
    EXPECT_THROW(rc::crossing({{}, {}}, 0.5), std::runtime_error);
    EXPECT_THROW(rc::crossing({{0, 1 * ps}, {0}}, 0.5), std::runtime_error);
    EXPECT_THROW(rc::crossing({{0, 2 * ps, 1 * ps}, {0, 0.2, 1}}, 0.5), std::runtime_error);
    EXPECT_THROW(rc::crossing({{0, 1 * ps, 1 * ps}, {0, 0.2, 1}}, 0.5), std::runtime_error);
    EXPECT_THROW(rc::crossing({{0, 1 * ps}, {0, std::nan("")}}, 0.5), std::runtime_error);
}
