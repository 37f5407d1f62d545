// Effective capacitance of one driver arc into a pi model, by charge matching
//
// At a trial load C we fit a Thevenin driver to the arc's tables (a ramp behind Rd whose output
// into C has the table's delay and slew), apply it to the pi model and divide the charge it has
// delivered at the pin's delay crossing by the pin voltage there. That ratio F(C) is Qian, Pullela
// and Pillage's effective capacitance, and Ceff is the root of F(C) = C between C1 and Ctotal.
#pragma once

#include "rc/network.h"
#include "rc/waveform.h"

#include <functional>
#include <stdexcept>

namespace huceff::ceff {

// A driver that cannot be fitted, a garbled input or a solve that does not converge
class CeffError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Table delay D(C) and slew S(C) of one arc at the stage's input slew, in seconds for a load in
// farad, and the load index's range in farad. The caller's functions do the lookups and keep their
// extrapolation flags, because every lookup made here goes through them.
struct ArcAtSlew {
    std::function<double(double)> delay, slew;
    double load_min, load_max;
};

// A ramp from 0 to 1 behind the resistance rd (ohm), starting ramp_start seconds after the input's
// delay crossing and lasting ramp_duration seconds. floored says that the secant slope of the slew
// table was negative and rd was set to zero. capped says that rd was held at 0.98 of the largest
// resistance through which a ramp can still give the table slew. one_sided says that the secant
// ran from C/1.2 to C because 1.2·C lies past the load index.
struct Driver {
    double rd = 0, ramp_start = 0, ramp_duration = 0;
    bool floored = false, capped = false, one_sided = false;
};

// Fits the driver to D(load) and S(load). Rd is the secant slope of S over [load/1.2, 1.2·load]
// divided by ln((1 - lower)/(1 - upper)). The ramp's duration gives the slew S(load) through Rd
// into the load, and its start puts the delay crossing there at D(load). Throws CeffError on a
// load that is not positive, a lookup that is not finite, a slew that is not positive or garbled
// thresholds.
Driver thevenin(const ArcAtSlew& arc, double load, const rc::Thresholds& thresholds);

// Pin voltage v(C1) and far voltage v(C2) of the driver into the pi model, from the closed form of
// the ramp response. The samples start at the ramp's start and run until every mode has decayed to
// e^-20. Each step is 0.5 % of the shortest time constant (or of the ramp, where that is shorter)
// plus 0.5 % of the time since the last corner of the ramp, and linear interpolation between the
// samples stays within 1e-5 of the swing on the unit test's nets. A lumped pi model (or R or C2
// zero) is one capacitor C1 + C2, and both waveforms are then the same.
rc::Waveform pin_waveform(const Driver& driver, const rc::PiModel& pi);
rc::Waveform far_waveform(const Driver& driver, const rc::PiModel& pi);

// F(C): the charge the driver has delivered into the pi model at the pin's delay crossing, over the
// pin voltage there, which is C1 + C2·v2/v1 at that time. C1 below zero counts as zero.
double charge_ratio(const Driver& driver, const rc::PiModel& pi, const rc::Thresholds& thresholds);

struct Solution {
    double ceff = 0;
    int evaluations = 0;  // of F, none for a lumped pi model
    Driver driver;  // fitted at ceff
    double delay = 0, slew = 0;  // D(ceff) and S(ceff) from that fit's lookups
};

// Ceff = F(Ceff) on [C1, Ctotal] with C1 clamped at zero and Ctotal = C1 + C2, by falling_root with
// a share of 1e-4. A lumped pi model (or R or C2 zero) gives Ctotal without a solve. Throws
// CeffError with the pi model, the last bracket and its values when max_evaluations are spent.
Solution solve_ceff(const ArcAtSlew& arc, const rc::PiModel& pi, const rc::Thresholds& thresholds,
                    int max_evaluations = 30);

struct Root {
    double at = 0;
    double value = 0;  // f(at)
    int evaluations = 0;
};

// Brent's method for a root of f on [low, high] where f(low) >= 0 >= f(high) is known, so neither
// end is evaluated. The first step bisects, and an end's side enters an interpolation only through
// points evaluated there. Where an interpolation points past three quarters of the way to an end
// of unknown value, the next point is one tolerance inside that end. Stops when the bracket is
// narrower than share·|root| or f is exactly zero. Throws CeffError with the last bracket and its
// values instead of evaluation max_evaluations + 1, and on a value that is not finite.
Root falling_root(const std::function<double(double)>& f, double low, double high, double share,
                  int max_evaluations);

}  // namespace huceff::ceff
