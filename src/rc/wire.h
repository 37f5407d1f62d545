// Receiver waveforms through the transfer function fitted to the moments, wire delay and slew
#pragma once

#include "rc/network.h"
#include "rc/waveform.h"

#include <string>
#include <vector>

namespace huceff::rc {

// H(s) as the sum of residue / (1 + time_constant s)^order over the terms. Two poles are two
// terms of order 1, a double pole a term of order 1 and one of order 2 with one time constant,
// and H = 1 (the receiver sees the pin) has no terms.
struct Transfer {
    struct Term {
        double time_constant = 0;  // second, -1 / pole
        double residue = 0;
        int order = 1;
    };
    std::vector<Term> terms;  // slowest first
    bool elmore = false;  // one pole at the Elmore delay -m1 in place of the fit
    std::string reason;  // why, empty otherwise
};

// H(s) = (1 + b1 s) / (1 + a1 s + a2 s^2) with the receiver's m1, m2 and m3.
// - m1 = m2 = m3 = 0 (a lumped net, or a receiver on the driver's node) gives H = 1.
// - The fit is near singular where |m1^2 - m2| is at most 1e-6 of m1^2 (one resistor has
//   m2 = m1^2), and takes the Elmore pole.
// - Time constants, real or complex, that differ by at most 1e-5 of their sum become a double
//   pole at their mean.
// - Poles that are further apart and complex, or not both negative and finite, take the Elmore
//   pole.
// Throws std::runtime_error on a moment that is not finite, a positive m1, or m1 = 0 with m2 or
// m3 nonzero.
Transfer fit_transfer(const Moments::Receiver& moments);

// The receiver's response to the pin waveform, which rests at its first value before its first
// sample and holds its last value after the last. Each term's response to the piecewise-linear
// pin is exact at every sample. Samples are added inside a pin interval until linear
// interpolation between them is within 1e-6 of the swing at a quarter, half and three quarters
// of every interval, and after the pin's last sample until the response is within 1e-9 of the
// last value. With no terms the pin waveform is returned.
// Throws std::runtime_error on a garbled pin waveform or a term whose time constant is not
// positive, whose residue is not finite or whose order is not 1 or 2.
Waveform receiver_waveform(const Waveform& pin, const Transfer& transfer);

// The receiver's delay-threshold crossing less the pin's. Throws std::runtime_error on
// thresholds outside 0 < lower < upper < 1 with upper above 0.5 and 0 < delay < 1, and where
// crossing throws.
double wire_delay(const Waveform& pin, const Waveform& receiver, const Thresholds& thresholds);

// Ramp slew equivalent to the upper half of the waveform, (t_upper - t_50) (upper - lower) /
// (upper - 0.5) from the first crossings, which is 2 (t80 - t50) for 20 and 80 %. Throws as
// wire_delay does.
double handed_on_slew(const Waveform& waveform, const Thresholds& thresholds);

}  // namespace huceff::rc
