// Threshold crossings of sampled waveforms
#include "rc/waveform.h"
#include "rc/waveform_check.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace huceff::rc {

void check_waveform(const Waveform& waveform) {
    const auto& time = waveform.time;
    const auto& value = waveform.value;
    if (time.size() != value.size())
        throw std::runtime_error(fmt::format("waveform has {} times and {} values", time.size(), value.size()));
    if (time.size() < 2)
        throw std::runtime_error(fmt::format("waveform has {} samples, fewer than two", time.size()));

    for (size_t k = 0; k < time.size(); ++k) {
        if (!std::isfinite(time[k]) || !std::isfinite(value[k]))
            throw std::runtime_error(
                fmt::format("waveform sample {} is not finite ({} s, {})", k, time[k], value[k]));
        if (k > 0 && time[k] < time[k - 1])
            throw std::runtime_error(fmt::format("waveform time {} s of sample {} is before {} s of sample {}",
                                                 time[k], k, time[k - 1], k - 1));
    }
}

double crossing(const Waveform& waveform, double level) {
    check_waveform(waveform);
    const auto& time = waveform.time;
    const auto& value = waveform.value;

    // A waveform that starts above the level crossed it before its first sample, at a time we
    // do not know
    if (!std::isfinite(level))
        throw std::runtime_error(fmt::format("crossing of a level of {}", level));
    if (value[0] > level)
        throw std::runtime_error(
            fmt::format("waveform starts at {} at {} s, above the level {}", value[0], time[0], level));

    // First sample at or above the level
    for (size_t k = 0; k < value.size(); ++k) {
        if (value[k] < level)
            continue;
        if (value[k] == level)
            return time[k];
        double share = (level - value[k - 1]) / (value[k] - value[k - 1]);
        return time[k - 1] + share * (time[k] - time[k - 1]);
    }
    throw std::runtime_error(fmt::format("waveform never reaches {}, its greatest value is {}", level,
                                         *std::max_element(value.begin(), value.end())));
}

}  // namespace huceff::rc
