// Validation of a sampled waveform, shared by the crossings and the receiver waveforms
#pragma once

#include "rc/waveform.h"

namespace huceff::rc {

// Throws std::runtime_error on unequal counts of times and values, fewer than two samples, a
// sample that is not finite or a time before the one ahead of it. Equal times are a step.
void check_waveform(const Waveform& waveform);

}  // namespace huceff::rc
