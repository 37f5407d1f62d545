// Sampled waveforms of a rising edge, as shares of the swing
#pragma once

#include <vector>

namespace huceff::rc {

// Library thresholds as shares of the swing: slew from lower to upper, delay at delay
struct Thresholds {
    double lower = 0.2;
    double upper = 0.8;
    double delay = 0.5;
};

// A rising edge from 0 to 1 sampled at increasing times in seconds. A falling edge is mirrored
// (1 - v) by the caller, so every routine here sees a rising one.
struct Waveform {
    std::vector<double> time;
    std::vector<double> value;
};

// First time the waveform reaches `level`, interpolated linearly between samples. Throws
// std::runtime_error when it never does or the samples are not in time order.
double crossing(const Waveform& waveform, double level);

}  // namespace huceff::rc
