// Threshold crossings of sampled waveforms
#include "rc/waveform.h"

#include <fmt/format.h>

#include <cmath>
#include <stdexcept>

namespace huceff::rc {

double crossing(const Waveform& waveform, double level) {
    const auto& time = waveform.time;
    const auto& value = waveform.value;

    // Samples
    if (time.empty() || time.size() != value.size())
        throw std::runtime_error(
            fmt::format("a waveform of {} times and {} values has no crossing", time.size(), value.size()));
    for (size_t k = 0; k < time.size(); ++k) {
        if (!std::isfinite(time[k]) || !std::isfinite(value[k]))
            throw std::runtime_error(fmt::format("waveform sample {} is ({}, {})", k, time[k], value[k]));
        if (k > 0 && !(time[k] > time[k - 1]))
            throw std::runtime_error(fmt::format("waveform sample {} at {} s is not after the one at {} s", k,
                                                 time[k], time[k - 1]));
    }

    // First sample at or above the level
    if (value[0] >= level)
        return time[0];
    for (size_t k = 1; k < time.size(); ++k)
        if (value[k] >= level) {
            double share = (level - value[k - 1]) / (value[k] - value[k - 1]);
            return time[k - 1] + share * (time[k] - time[k - 1]);
        }
    throw std::runtime_error(fmt::format("the waveform never reaches {} (its last value is {} at {} s)", level,
                                         value.back(), time.back()));
}

}  // namespace huceff::rc
