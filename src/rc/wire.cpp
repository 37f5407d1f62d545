// Two-pole transfer fit, receiver waveforms, wire delay and the slew handed on
//
// The transfer function to a receiver is the [1/2] Pade approximant of its moments. Its response
// to the driver pin is summed from the exact response of each pole to a piecewise-linear input,
// so apart from rounding the only error is that of linear interpolation between samples, which
// we bound by adding samples where a chord strays from the response.
#include "rc/wire.h"
#include "rc/waveform_check.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace huceff::rc {

namespace {

constexpr double near_singular_share = 1e-6;
constexpr double double_pole_share = 1e-5;
constexpr double chord_tolerance = 1e-6;
constexpr double settled_tolerance = 1e-9;
constexpr double half_swing = 0.5;

// State of one term, x1 = u / (1 + tau s) and x2 = x1 / (1 + tau s)
struct State {
    double first = 0;
    double second = 0;
};

// Exact response of one term over `step` to an input that starts at `start` and rises at `rate`.
// Written in 1 - e^(-x) from expm1 so that short steps lose no digits.
State advance(const Transfer::Term& term, const State& state, double start, double rate, double step) {
    double tau = term.time_constant;
    double x = step / tau;
    double rise = -std::expm1(-x);

    State next;
    next.first = state.first + (start - state.first) * rise + rate * (step - tau * rise);
    if (term.order == 2) {
        // x e^(-x), which is 0 rather than NaN where x overflows
        double decay = std::exp(-x);
        double weighted = decay > 0 ? x * decay : 0;
        double lag = state.first - start + rate * tau;
        next.second = state.second + (start - state.second) * rise + rate * (step - 2 * tau * rise) + lag * weighted;
    }
    return next;
}

class Integrator {
public:
    Integrator(const Transfer& transfer, double initial)
        : transfer_(transfer), states_(transfer.terms.size(), State{initial, initial}) {}

    // Responses from `from` to `to` under an input from `start` to `end`
    void span(double from, double to, double start, double end) {
        if (to == from)
            return;
        states_ = split(from, to, states_, start, (end - start) / (to - from));
    }

    // Distance of the terms from the held input, weighted by their residues
    double unsettled(double input) const {
        double distance = 0;
        for (size_t k = 0; k < states_.size(); ++k) {
            const auto& term = transfer_.terms[k];
            double apart = std::fabs(states_[k].first - input);
            if (term.order == 2)
                apart += std::fabs(states_[k].second - input);
            distance += std::fabs(term.residue) * apart;
        }
        return distance;
    }

    void sample(double time) {
        waveform_.time.push_back(time);
        waveform_.value.push_back(output(states_));
    }

    const Waveform& waveform() const { return waveform_; }

private:
    using States = std::vector<State>;

    States advance_all(const States& states, double start, double rate, double step) const {
        States next(states.size());
        for (size_t k = 0; k < states.size(); ++k)
            next[k] = advance(transfer_.terms[k], states[k], start, rate, step);
        return next;
    }

    double output(const States& states) const {
        double value = 0;
        for (size_t k = 0; k < states.size(); ++k) {
            const auto& term = transfer_.terms[k];
            value += term.residue * (term.order == 2 ? states[k].second : states[k].first);
        }
        return value;
    }

    // Under a fitted transfer the chord's error is a line and two exponential terms, which
    // vanish at both ends and at most once between, so it is not zero at all three inner points
    bool straight(double step, const States& states, double start, double rate, double first, double last) const {
        for (double share : {0.25, 0.5, 0.75}) {
            double inner = output(advance_all(states, start, rate, share * step));
            if (std::fabs(inner - (first + share * (last - first))) > chord_tolerance)
                return false;
        }
        return true;
    }

    // Appends the samples after `from` up to `to`, halving until every chord is straight
    States split(double from, double to, const States& states, double start, double rate) {
        double step = to - from;
        States end = advance_all(states, start, rate, step);
        double first = output(states), last = output(end);

        // A span too short to halve in floating point is taken as it is
        double middle = from + step / 2;
        if (middle > from && middle < to && !straight(step, states, start, rate, first, last)) {
            States half = split(from, middle, states, start, rate);
            return split(middle, to, half, start + rate * (middle - from), rate);
        }

        waveform_.time.push_back(to);
        waveform_.value.push_back(last);
        return end;
    }

    const Transfer& transfer_;
    States states_;
    Waveform waveform_;
};

void check_transfer(const Transfer& transfer) {
    for (const auto& term : transfer.terms)
        if (!std::isfinite(term.time_constant) || term.time_constant <= 0 || !std::isfinite(term.residue) ||
            (term.order != 1 && term.order != 2))
            throw std::runtime_error(fmt::format("transfer term of time constant {} s, residue {} and order {}",
                                                 term.time_constant, term.residue, term.order));
}

void check_thresholds(const Thresholds& thresholds) {
    double lower = thresholds.lower, upper = thresholds.upper, delay = thresholds.delay;
    if (!(0 < lower && lower < upper && upper < 1 && upper > half_swing && 0 < delay && delay < 1))
        throw std::runtime_error(fmt::format(
            "thresholds of lower {}, upper {} and delay {} are not 0 < lower < upper < 1 with upper above "
            "0.5 and 0 < delay < 1",
            lower, upper, delay));
}

}  // namespace

Transfer fit_transfer(const Moments::Receiver& moments) {
    double m1 = moments.m1, m2 = moments.m2, m3 = moments.m3;
    if (!std::isfinite(m1) || !std::isfinite(m2) || !std::isfinite(m3) || (m1 >= 0 && (m1 != 0 || m2 != 0 || m3 != 0)))
        throw std::runtime_error(fmt::format(
            "no transfer of m1 = {:.6g}, m2 = {:.6g}, m3 = {:.6g}, not moments of an RC network", m1, m2, m3));

    // Lumped net, or a receiver on the driver's node
    if (m1 == 0)
        return {};

    Transfer elmore;
    elmore.terms = {{-m1, 1, 1}};
    elmore.elmore = true;

    // Near singular. For residues k1 and k2, m1^2 - m2 = -k1 k2 (tau1 - tau2)^2, which is zero
    // for one pole.
    double spread = m1 * m1 - m2;
    if (std::fabs(spread) <= near_singular_share * m1 * m1) {
        elmore.reason = fmt::format("near singular, m1^2 - m2 is {:.6g} of m1^2, within {:g}", spread / (m1 * m1),
                                    near_singular_share);
        return elmore;
    }

    // (1 + a1 s + a2 s^2) H(s) = 1 + b1 s has no s^2 and no s^3 term
    double a1 = (m3 - m1 * m2) / spread;
    double a2 = (m2 * m2 - m1 * m3) / spread;
    double b1 = m1 + a1;

    // Poles
    if (!(a1 > 0 && a2 > 0 && std::isfinite(a1) && std::isfinite(a2))) {
        elmore.reason = fmt::format("a pole that is not negative and finite (a1 = {:.6g} s, a2 = {:.6g} s^2)", a1, a2);
        return elmore;
    }

    // Time constants that differ by a small share of their sum, real or complex, are merged at
    // their mean. The residues of two poles grow as the inverse of their distance and cancel in
    // the sum, and rounding alone makes a double pole complex. The merge changes a2 by only the
    // square of the share.
    double discriminant = a1 * a1 - 4 * a2;
    double root = std::sqrt(std::fabs(discriminant));
    Transfer transfer;
    if (root <= double_pole_share * a1) {
        double tau = a1 / 2;
        transfer.terms = {{tau, b1 / tau, 1}, {tau, 1 - b1 / tau, 2}};
        return transfer;
    }
    if (discriminant < 0) {
        elmore.reason = fmt::format("complex poles (a1^2 - 4 a2 is {:.6g} of a1^2)", discriminant / (a1 * a1));
        return elmore;
    }

    // Two poles, the fast one from the product a2 to avoid cancellation
    double slow = (a1 + root) / 2;
    double fast = a2 / slow;
    transfer.terms = {{slow, (slow - b1) / (slow - fast), 1}, {fast, (fast - b1) / (fast - slow), 1}};
    return transfer;
}

Waveform receiver_waveform(const Waveform& pin, const Transfer& transfer) {
    check_waveform(pin);
    check_transfer(transfer);
    if (transfer.terms.empty())
        return pin;

    // Pin intervals
    Integrator integrator(transfer, pin.value.front());
    integrator.sample(pin.time.front());
    for (size_t k = 1; k < pin.time.size(); ++k)
        integrator.span(pin.time[k - 1], pin.time[k], pin.value[k - 1], pin.value[k]);

    // Tail under the held input, in spans of the slowest time constant. Ends are counted from the
    // last pin time, so a span shorter than the time's rounding still moves on.
    double hold = pin.value.back();
    double slowest = 0;
    for (const auto& term : transfer.terms)
        slowest = std::max(slowest, term.time_constant);
    double from = pin.time.back();
    double unsettled = integrator.unsettled(hold);
    for (int spans = 1; std::isfinite(unsettled) && unsettled > settled_tolerance; ++spans) {
        double to = pin.time.back() + spans * slowest;
        integrator.span(from, to, hold, hold);
        from = to;
        unsettled = integrator.unsettled(hold);
    }

    // Times so small or so far apart that the rates overflow
    if (!std::isfinite(unsettled))
        throw std::runtime_error(fmt::format("the receiver waveform of a pin from {} s to {} s is not finite",
                                             pin.time.front(), pin.time.back()));
    return integrator.waveform();
}

double wire_delay(const Waveform& pin, const Waveform& receiver, const Thresholds& thresholds) {
    check_thresholds(thresholds);
    return crossing(receiver, thresholds.delay) - crossing(pin, thresholds.delay);
}

double handed_on_slew(const Waveform& waveform, const Thresholds& thresholds) {
    check_thresholds(thresholds);
    double upper = thresholds.upper, lower = thresholds.lower;
    return (crossing(waveform, upper) - crossing(waveform, half_swing)) * (upper - lower) / (upper - half_swing);
}

}  // namespace huceff::rc
