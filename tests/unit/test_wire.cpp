// The transfer fit, receiver waveforms, wire delay and the slew handed on against closed forms
#include "error_text.h"
#include "rc/network.h"
#include "rc/waveform.h"
#include "rc/wire.h"

#include <gtest/gtest.h>

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <iostream>
#include <limits>

using namespace huceff::rc;

namespace {

constexpr double fF = 1e-15;
constexpr double ps = 1e-12;

struct Pole {
    double time_constant;
    double residue;
};

// m_n of the sum of residue / (1 + time_constant s)
Moments::Receiver moments_of(const std::vector<Pole>& poles) {
    Moments::Receiver moments;
    for (const auto& pole : poles) {
        double tau = pole.time_constant;
        moments.m1 -= pole.residue * tau;
        moments.m2 += pole.residue * tau * tau;
        moments.m3 -= pole.residue * tau * tau * tau;
    }
    return moments;
}

Moments::Receiver moments_of(const Transfer& transfer) {
    std::vector<Pole> poles;
    for (const auto& term : transfer.terms) {
        EXPECT_EQ(term.order, 1);
        poles.push_back({term.time_constant, term.residue});
    }
    return moments_of(poles);
}

// (1 + b1 s) / (1 + a1 s + a2 s^2), from 1 / (1 + a1 s + a2 s^2) = 1 + c1 s + c2 s^2 + c3 s^3 with
// c1 = -a1, c2 = a1^2 - a2 and c3 = -(a1^3 - 2 a1 a2)
Moments::Receiver moments_of_rational(double b1, double a1, double a2) {
    double c1 = -a1, c2 = a1 * a1 - a2, c3 = -(a1 * a1 * a1 - 2 * a1 * a2);
    return {c1 + b1, c2 + b1 * c1, c3 + b1 * c2};
}

Waveform sampled(const std::function<double(double)>& value, double end, int count) {
    Waveform waveform;
    for (int k = 0; k <= count; ++k) {
        double time = end * k / count;
        waveform.time.push_back(time);
        waveform.value.push_back(value(time));
    }
    return waveform;
}

// Ideal step at `at`, two samples at one time
Waveform step_at(double at) { return {{at, at}, {0, 1}}; }

// First time a rising closed form reaches `level`, by bisection
double closed_crossing(const std::function<double(double)>& value, double level, double high) {
    double low = 0;
    for (int k = 0; k < 200; ++k) {
        double middle = (low + high) / 2;
        (value(middle) < level ? low : high) = middle;
    }
    return (low + high) / 2;
}

double largest_miss(const Waveform& waveform, const std::function<double(double)>& expected) {
    double miss = 0;
    for (size_t k = 0; k < waveform.time.size(); ++k)
        miss = std::max(miss, std::fabs(waveform.value[k] - expected(waveform.time[k])));
    return miss;
}

void expect_relative(double value, double expected, double share, const std::string& what) {
    EXPECT_NEAR(value, expected, share * std::fabs(expected)) << what;
}

void expect_elmore(const Transfer& transfer, double tau, const std::string& reason) {
    EXPECT_TRUE(transfer.elmore);
    ASSERT_EQ(transfer.terms.size(), 1u);
    expect_relative(transfer.terms[0].time_constant, tau, 1e-15, "Elmore time constant");
    EXPECT_EQ(transfer.terms[0].residue, 1);
    EXPECT_EQ(transfer.terms[0].order, 1);
    EXPECT_NE(transfer.reason.find(reason), std::string::npos) << transfer.reason;
}

}  // namespace

// Slew handed on

TEST(HandedOnSlew, RampGivesItsOwnSlew) {
    // From 0 at 40 ps to 1 at 140 ps: 20 to 80 % is 60 ps, 10 to 90 % is 80 ps
    Waveform ramp = {{0, 40 * ps, 140 * ps, 200 * ps}, {0, 0, 1, 1}};
    EXPECT_NEAR(handed_on_slew(ramp, {0.2, 0.8, 0.5}), 60 * ps, 1e-9 * ps);
    EXPECT_NEAR(handed_on_slew(ramp, {0.1, 0.9, 0.5}), 80 * ps, 1e-9 * ps);

    // The delay threshold plays no part
    EXPECT_NEAR(handed_on_slew(ramp, {0.2, 0.8, 0.3}), 60 * ps, 1e-9 * ps);
}

// 1 - e^(-t/tau) reaches v at tau ln(1 / (1 - v)), so t80 - t50 = tau ln(5/2) and t90 - t50 = tau ln 5.
// With tau = 10 ps, 2 tau ln(5/2) = 18.3258 ps and 2 tau ln 5 = 32.1888 ps.
TEST(HandedOnSlew, SinglePoleExponential) {
    const double tau = 10 * ps;
    Waveform exponential = sampled([&](double t) { return 1 - std::exp(-t / tau); }, 20 * tau, 20000);

    double slew = handed_on_slew(exponential, {0.2, 0.8, 0.5});
    double ten_ninety = handed_on_slew(exponential, {0.1, 0.9, 0.5});
    std::cout << fmt::format("slew handed on {:.6f} ps (2 tau ln 2.5 = {:.6f} ps), 10 and 90 % {:.6f} ps "
                             "(2 tau ln 5 = {:.6f} ps)\n",
                             slew / ps, 2 * tau * std::log(2.5) / ps, ten_ninety / ps, 2 * tau * std::log(5.0) / ps);
    expect_relative(slew, 2 * tau * std::log(2.5), 1e-6, "20 and 80 %");
    expect_relative(slew, 18.3258 * ps, 1e-5, "20 and 80 % in ps");

    // (t90 - t50) (0.9 - 0.1) / (0.9 - 0.5)
    expect_relative(ten_ninety, 2 * tau * std::log(5.0), 1e-6, "10 and 90 %");
    expect_relative(ten_ninety, 32.1888 * ps, 1e-5, "10 and 90 % in ps");
}

TEST(HandedOnSlew, GarbledThresholdsThrow) {
    Waveform ramp = {{0, 100 * ps}, {0, 1}};
    for (Thresholds thresholds : {Thresholds{0, 0.8, 0.5}, Thresholds{0.8, 0.2, 0.5}, Thresholds{0.2, 1, 0.5},
                                  Thresholds{0.1, 0.5, 0.3}, Thresholds{0.2, 0.8, 0}, Thresholds{0.2, 0.8, 1},
                                  Thresholds{std::nan(""), 0.8, 0.5}}) {
        std::string message = error_of([&] { handed_on_slew(ramp, thresholds); });
        EXPECT_NE(message.find("are not 0 < lower < upper < 1"), std::string::npos) << message;
        message = error_of([&] { wire_delay(ramp, ramp, thresholds); });
        EXPECT_NE(message.find("are not 0 < lower < upper < 1"), std::string::npos) << message;
    }

    // Just inside every limit
    EXPECT_NEAR(handed_on_slew(ramp, {1e-6, 0.5 + 1e-6, 0.5}), 50 * ps, 1e-6 * ps);
    EXPECT_NEAR(wire_delay(ramp, ramp, {0.2, 0.8, 1e-6}), 0, 1e-6 * ps);
    EXPECT_NEAR(wire_delay(ramp, ramp, {0.2, 0.8, 1 - 1e-6}), 0, 1e-6 * ps);
    EXPECT_NEAR(handed_on_slew(ramp, {0.2, 1 - 1e-6, 0.5}), (0.8 - 1e-6) * 100 * ps, 1e-6 * ps);
}

TEST(HandedOnSlew, UpperNeverReachedThrows) {
    Waveform short_of_upper = {{0, 100 * ps}, {0, 0.79}};
    EXPECT_EQ(error_of([&] { handed_on_slew(short_of_upper, {}); }),
              "waveform never reaches 0.8, its greatest value is 0.79");
}

// Wire delay

// d (2 fF) -- 1 kohm -- n (20 fF) from a step at 30 ps: the far node is 1 - e^(-t/RC) with
// RC = 20 ps, so 50 % comes ln 2 x 20 ps = 13.8629 ps after the step
TEST(WireDelay, OneResistorStepIsLn2TimesElmore) {
    Network network;
    network.name = "one";
    network.nodes = {"d", "n"};
    network.capacitance = {2 * fF, 20 * fF};
    network.resistors = {{0, 1, 1000}};
    network.receivers = {{"u1/A", 1}};
    Moments moments = compute_moments(network);
    Transfer transfer = fit_transfer(moments.receivers[0]);
    EXPECT_TRUE(transfer.elmore);
    EXPECT_NE(transfer.reason.find("near singular"), std::string::npos) << transfer.reason;

    Waveform pin = step_at(30 * ps);
    Waveform receiver = receiver_waveform(pin, transfer);
    double delay = wire_delay(pin, receiver, {});
    std::cout << fmt::format("one resistor: wire delay {:.6f} ps, ln 2 x Elmore {:.6f} ps, {:+.2e}\n", delay / ps,
                             std::log(2.0) * 20, delay / (std::log(2.0) * 20 * ps) - 1);
    expect_relative(delay, std::log(2.0) * 20 * ps, 1e-5, "wire delay");
    expect_relative(delay, 13.8629 * ps, 1e-5, "wire delay in ps");

    // The slew handed on is 2 RC ln(5/2) = 36.6516 ps
    expect_relative(handed_on_slew(receiver, {}), 36.6516 * ps, 1e-5, "slew handed on");
}

// d -- R1 -- n1 (C1) -- R2 -- n2 (C2) has exactly two poles, with denominator 1 + a1 s + a2 s^2,
// a1 = R1 (C1 + C2) + R2 C2 and a2 = R1 R2 C1 C2. n2 has no zero and n1 the zero of R2 C2. The fit
// to the solved moments must give back this transfer function.
TEST(WireDelay, TwoPoleLadderAgainstItsStepResponse) {
    const double r1 = 500, c1 = 10 * fF, r2 = 1500, c2 = 30 * fF;
    Network network;
    network.name = "ladder";
    network.nodes = {"d", "n1", "n2"};
    network.capacitance = {1 * fF, c1, c2};
    network.resistors = {{0, 1, r1}, {1, 2, r2}};
    network.receivers = {{"u1/A", 1}, {"u2/A", 2}};
    Moments moments = compute_moments(network);

    // a1 = 500 x 40 fF + 1500 x 30 fF = 65 ps, a2 = 500 x 1500 x 10 fF x 30 fF = 225 ps^2,
    // tau = (65 +- sqrt(65^2 - 900)) / 2 = (65 +- 57.6628) / 2 = 61.3314 ps and 3.66859 ps
    double a1 = r1 * (c1 + c2) + r2 * c2, a2 = r1 * r2 * c1 * c2;
    double slow = (a1 + std::sqrt(a1 * a1 - 4 * a2)) / 2, fast = a2 / slow;
    expect_relative(slow, 61.3314 * ps, 1e-5, "slow");
    expect_relative(fast, 3.66859 * ps, 1e-5, "fast");

    // Step response 1 - sum of k_i e^(-t/tau_i), k_i = (tau_i - b1) / (tau_i - tau_other)
    Waveform pin = step_at(0);
    for (size_t k = 0; k < 2; ++k) {
        double zero = k == 0 ? r2 * c2 : 0;
        double k_slow = (slow - zero) / (slow - fast), k_fast = (fast - zero) / (fast - slow);
        auto closed = [&](double t) { return 1 - k_slow * std::exp(-t / slow) - k_fast * std::exp(-t / fast); };

        Transfer transfer = fit_transfer(moments.receivers[k]);
        EXPECT_FALSE(transfer.elmore) << transfer.reason;
        ASSERT_EQ(transfer.terms.size(), 2u);
        expect_relative(transfer.terms[0].time_constant, slow, 1e-9, "slow of the fit");
        expect_relative(transfer.terms[1].time_constant, fast, 1e-9, "fast of the fit");
        expect_relative(transfer.terms[0].residue, k_slow, 1e-9, "slow residue");
        expect_relative(transfer.terms[1].residue, k_fast, 1e-9, "fast residue");

        Waveform receiver = receiver_waveform(pin, transfer);
        double delay = wire_delay(pin, receiver, {});
        double expected = closed_crossing(closed, 0.5, 20 * slow);
        std::cout << fmt::format("{}: wire delay {:.6f} ps, closed form {:.6f} ps, {:+.2e}; Elmore {:.6f} ps\n",
                                 network.receivers[k].pin, delay / ps, expected / ps, delay / expected - 1,
                                 -moments.receivers[k].m1 / ps);
        expect_relative(delay, expected, 0.001, "wire delay");
        EXPECT_LT(largest_miss(receiver, closed), 1e-12);

        // The slew handed on from the closed form's crossings
        double handed_on = 2 * (closed_crossing(closed, 0.8, 20 * slow) - expected);
        expect_relative(handed_on_slew(receiver, {}), handed_on, 0.001, "slew handed on");
    }
}

// The fit

TEST(TransferFit, ReproducesTwoPolesAndResidues) {
    // Residues of both signs (m2 < m1^2), then both positive (m2 > m1^2), each in both orders
    const std::vector<std::vector<Pole>> cases = {{{20 * ps, 1.2}, {3 * ps, -0.2}}, {{3 * ps, -0.2}, {20 * ps, 1.2}},
                                                  {{20 * ps, 0.3}, {3 * ps, 0.7}}, {{3 * ps, 0.7}, {20 * ps, 0.3}}};
    for (const auto& poles : cases) {
        const Pole& slow = poles[0].time_constant > poles[1].time_constant ? poles[0] : poles[1];
        const Pole& fast = &slow == &poles[0] ? poles[1] : poles[0];
        Transfer transfer = fit_transfer(moments_of(poles));
        EXPECT_FALSE(transfer.elmore) << transfer.reason;
        ASSERT_EQ(transfer.terms.size(), 2u);
        expect_relative(transfer.terms[0].time_constant, slow.time_constant, 1e-12, "slow");
        expect_relative(transfer.terms[1].time_constant, fast.time_constant, 1e-12, "fast");
        expect_relative(transfer.terms[0].residue, slow.residue, 1e-12, "slow residue");
        expect_relative(transfer.terms[1].residue, fast.residue, 1e-12, "fast residue");
    }
}

TEST(TransferFit, OneResistorTakesTheElmorePole) {
    // m2 = m1^2 and m3 = -m1^3 exactly
    const double tau = 20 * ps;
    expect_elmore(fit_transfer({-tau, tau * tau, -tau * tau * tau}), tau, "near singular, m1^2 - m2 is 0 of m1^2");
}

TEST(TransferFit, ComplexPolesTakeTheElmorePole) {
    // a1 = 10 ps, a2 = 50 ps^2, a1^2 - 4 a2 = -100 ps^2, which is -1 of a1^2
    expect_elmore(fit_transfer(moments_of_rational(0, 10 * ps, 50 * ps * ps)), 10 * ps,
                  "complex poles (a1^2 - 4 a2 is -1 of a1^2)");
}

TEST(TransferFit, PositivePoleTakesTheElmorePole) {
    // 1 / ((1 + 10 ps s) (1 - 2 ps s)) has a1 = 8 ps and a2 = -20 ps^2
    expect_elmore(fit_transfer(moments_of_rational(0, 8 * ps, -20 * ps * ps)), 8 * ps, "not negative and finite");

    // Both poles positive, a1 = -8 ps and a2 = 12 ps^2, with the zero b1 = -10 ps making m1 = -2 ps
    expect_elmore(fit_transfer(moments_of_rational(-10 * ps, -8 * ps, 12 * ps * ps)), 2 * ps,
                  "a pole that is not negative and finite (a1 = -8e-12 s, a2 = 1.2e-23 s^2)");
}

// With m1 = -10 ps, m2 = (1 - g) 100 ps^2 and m3 = -(1 - 2.5 g) 1000 ps^3 the fit has a1 = 15 ps,
// a2 = (0.5 + g) 100 ps^2 and b1 = 5 ps, poles near 10 and 5 ps, and m1^2 - m2 is g of m1^2
TEST(TransferFit, NearSingularJustPastEachSide) {
    auto moments = [](double g) {
        return Moments::Receiver{-10 * ps, (1 - g) * 100 * ps * ps, -(1 - 2.5 * g) * 1000 * ps * ps * ps};
    };
    for (double sign : {1.0, -1.0}) {
        expect_elmore(fit_transfer(moments(sign * 0.999e-6)), 10 * ps, "near singular");

        Moments::Receiver past = moments(sign * 1.001e-6);
        Transfer transfer = fit_transfer(past);
        EXPECT_FALSE(transfer.elmore) << transfer.reason;
        ASSERT_EQ(transfer.terms.size(), 2u);
        expect_relative(transfer.terms[0].time_constant, 10 * ps, 1e-5, "slow");
        expect_relative(transfer.terms[1].time_constant, 5 * ps, 1e-5, "fast");

        // The single pole would miss m2 by a share of 1e-6
        Moments::Receiver fitted = moments_of(transfer);
        expect_relative(fitted.m1, past.m1, 1e-9, "m1");
        expect_relative(fitted.m2, past.m2, 1e-9, "m2");
        expect_relative(fitted.m3, past.m3, 1e-9, "m3");
    }
}

// 1 / ((1 + tau (1 + e) s) (1 + tau (1 - e) s)) with tau = 10 ps, merged into a double pole for
// e up to 1e-5. Either way the step response is the distinct poles' closed form to 1e-9.
TEST(TransferFit, DoublePoleJustPastEachSide) {
    const double tau = 10 * ps;
    for (double share : {1.001e-5, 0.999e-5}) {
        double slow = tau * (1 + share), fast = tau * (1 - share);
        Transfer transfer = fit_transfer(moments_of_rational(0, slow + fast, slow * fast));
        EXPECT_FALSE(transfer.elmore) << transfer.reason;
        ASSERT_EQ(transfer.terms.size(), 2u);
        if (share > 1e-5) {
            EXPECT_EQ(transfer.terms[1].order, 1);
            expect_relative(transfer.terms[0].time_constant, slow, 1e-9, "slow");
            expect_relative(transfer.terms[1].time_constant, fast, 1e-9, "fast");
        } else {
            EXPECT_EQ(transfer.terms[1].order, 2);
            expect_relative(transfer.terms[0].time_constant, tau, 1e-12, "double");
            expect_relative(transfer.terms[1].time_constant, tau, 1e-12, "double");
        }

        auto closed = [&](double t) {
            return 1 - (slow * std::exp(-t / slow) - fast * std::exp(-t / fast)) / (slow - fast);
        };
        double miss = largest_miss(receiver_waveform(step_at(0), transfer), closed);
        std::cout << fmt::format("separation {:g}: largest miss {:.3g}\n", share, miss);
        EXPECT_LT(miss, 1e-9);
    }
}

// Complex time constants tau (1 +- i e) have a1 = 2 tau and a2 = tau^2 (1 + e^2). For e up to 1e-5
// they are the double pole of 1 / (1 + tau s)^2 to 1e-9 in the step response, past it complex.
TEST(TransferFit, ComplexDoublePoleJustPastEachSide) {
    const double tau = 10 * ps;
    Transfer near = fit_transfer(moments_of_rational(0, 2 * tau, tau * tau * (1 + 0.999e-5 * 0.999e-5)));
    EXPECT_FALSE(near.elmore) << near.reason;
    ASSERT_EQ(near.terms.size(), 2u);
    EXPECT_EQ(near.terms[1].order, 2);
    auto closed = [&](double t) { return 1 - (1 + t / tau) * std::exp(-t / tau); };
    EXPECT_LT(largest_miss(receiver_waveform(step_at(0), near), closed), 1e-9);

    expect_elmore(fit_transfer(moments_of_rational(0, 2 * tau, tau * tau * (1 + 1.001e-5 * 1.001e-5))), 2 * tau,
                  "complex poles");
}

// (1 + b1 s) / (1 + tau s)^2 = (b1 / tau) / (1 + tau s) + (1 - b1 / tau) / (1 + tau s)^2, whose step
// response is 1 - (1 + (1 - b1 / tau) t / tau) e^(-t/tau). Moments from
// 1 / (1 + tau s)^2 = 1 - 2 tau s + 3 tau^2 s^2 - 4 tau^3 s^3.
TEST(TransferFit, ExactDoublePole) {
    const double tau = 10 * ps, zero = 4 * ps;
    Moments::Receiver moments = {-2 * tau + zero, 3 * tau * tau - 2 * tau * zero,
                                 -4 * tau * tau * tau + 3 * tau * tau * zero};
    Transfer transfer = fit_transfer(moments);
    EXPECT_FALSE(transfer.elmore) << transfer.reason;
    ASSERT_EQ(transfer.terms.size(), 2u);
    expect_relative(transfer.terms[0].residue, 0.4, 1e-12, "order 1 residue");
    expect_relative(transfer.terms[1].residue, 0.6, 1e-12, "order 2 residue");
    EXPECT_EQ(transfer.terms[1].order, 2);

    auto closed = [&](double t) { return 1 - (1 + 0.6 * t / tau) * std::exp(-t / tau); };
    EXPECT_LT(largest_miss(receiver_waveform(step_at(0), transfer), closed), 1e-12);
}

TEST(TransferFit, LumpedNetIsTheIdentity) {
    Transfer transfer = fit_transfer({0, 0, 0});
    EXPECT_TRUE(transfer.terms.empty());
    EXPECT_FALSE(transfer.elmore);
    EXPECT_TRUE(transfer.reason.empty());

    Waveform pin = {{0, 10 * ps, 50 * ps}, {0, 0.4, 1}};
    Waveform receiver = receiver_waveform(pin, transfer);
    EXPECT_EQ(receiver.time, pin.time);
    EXPECT_EQ(receiver.value, pin.value);
    EXPECT_EQ(wire_delay(pin, receiver, {}), 0);
}

TEST(TransferFit, GarbledMomentsThrow) {
    EXPECT_THROW(fit_transfer({std::nan(""), 1e-22, -1e-33}), std::runtime_error);
    EXPECT_THROW(fit_transfer({-1e-11, std::numeric_limits<double>::infinity(), -1e-33}), std::runtime_error);
    EXPECT_THROW(fit_transfer({-1e-11, 1e-22, std::nan("")}), std::runtime_error);
    EXPECT_THROW(fit_transfer({0, 1e-22, 0}), std::runtime_error);
    EXPECT_THROW(fit_transfer({0, 0, -1e-33}), std::runtime_error);
    EXPECT_EQ(error_of([] { fit_transfer({1e-11, 1e-22, -1e-33}); }),
              "no transfer of m1 = 1e-11, m2 = 1e-22, m3 = -1e-33, not moments of an RC network");
}

// Receiver waveforms

// A ramp from 0 at t0 to 1 at t0 + T through 1 / (1 + tau s). With x = t - t0, the response is
// (x - tau (1 - e^(-x/tau))) / T on the ramp and 1 - (tau / T) (e^(T/tau) - 1) e^(-x/tau) after it.
TEST(ReceiverWaveform, RampThroughOnePole) {
    const double tau = 10 * ps, start = 5 * ps, span = 30 * ps;
    auto closed = [&](double t) {
        double x = t - start;
        if (x <= 0)
            return 0.0;
        if (x <= span)
            return (x - tau * (1 - std::exp(-x / tau))) / span;
        return 1 - tau / span * std::expm1(span / tau) * std::exp(-x / tau);
    };
    Waveform pin = {{0, start, start + span / 3, start + 2 * span / 3, start + span},
                    {0, 0, 1.0 / 3, 2.0 / 3, 1}};
    Transfer transfer;
    transfer.terms = {{tau, 1, 1}};
    Waveform receiver = receiver_waveform(pin, transfer);

    // Every pin time is a sample, with samples inside the last interval and after it
    for (double time : pin.time)
        ASSERT_NE(std::find(receiver.time.begin(), receiver.time.end(), time), receiver.time.end()) << time;
    auto count_between = [&](double from, double to) {
        return std::count_if(receiver.time.begin(), receiver.time.end(), [&](double t) { return t > from && t < to; });
    };
    EXPECT_GT(count_between(start + 2 * span / 3, start + span), 0);
    EXPECT_GT(count_between(start + span, 1), 0);

    // At the pin's times 15, 25 and 35 ps, the last the end of the last interval, where
    // (30 - 10 (1 - e^-3)) / 30 = 0.683262
    auto value_at = [&](double time) {
        return receiver.value[std::find(receiver.time.begin(), receiver.time.end(), time) - receiver.time.begin()];
    };
    for (size_t k = 2; k < pin.time.size(); ++k)
        EXPECT_NEAR(value_at(pin.time[k]), closed(pin.time[k]), 1e-12) << pin.time[k];
    EXPECT_NEAR(value_at(pin.time.back()), 0.683262, 1e-6);
    EXPECT_LT(largest_miss(receiver, closed), 1e-12);
    EXPECT_NEAR(receiver.value.back(), 1, 1e-9);
    EXPECT_LT(receiver.time.back(), start + span + 40 * tau);

    // Linear interpolation between the samples, on a grid of 0.01 ps
    double miss = 0;
    for (double time = 0; time < receiver.time.back(); time += 0.01 * ps) {
        size_t k = std::upper_bound(receiver.time.begin(), receiver.time.end(), time) - receiver.time.begin();
        double share = (time - receiver.time[k - 1]) / (receiver.time[k] - receiver.time[k - 1]);
        double value = receiver.value[k - 1] + share * (receiver.value[k] - receiver.value[k - 1]);
        miss = std::max(miss, std::fabs(value - closed(time)));
    }
    std::cout << fmt::format("{} samples, largest miss of linear interpolation {:.3g}\n", receiver.time.size(), miss);
    EXPECT_LT(miss, 1.1e-6);

    // Wire delay of the ramp. On the ramp x + 10 ps e^(-x / 10 ps) = 25 ps at x = 24.1020 ps, so
    // 50 % comes at 29.1020 ps, 9.1020 ps after the pin's at 20 ps.
    // Interpolation within 1e-6 moves 50 % by at most 1e-6 over the slope there,
    // (1 - e^-2.41020) / 30 ps = 0.0303 per ps, so by 3.3e-5 ps.
    double expected = closed_crossing(closed, 0.5, 200 * ps) - 20 * ps;
    EXPECT_NEAR(expected, 9.1020 * ps, 1e-4 * ps);
    double delay = wire_delay(pin, receiver, {});
    std::cout << fmt::format("ramp: wire delay {:.6f} ps, closed form {:.6f} ps\n", delay / ps, expected / ps);
    EXPECT_NEAR(delay, expected, 3.3e-5 * ps);
}

TEST(ReceiverWaveform, TermsInEitherOrder) {
    Transfer forward, backward;
    forward.terms = {{20 * ps, 1.2, 1}, {3 * ps, -0.2, 1}};
    backward.terms = {forward.terms[1], forward.terms[0]};
    Waveform pin = {{0, 50 * ps}, {0, 1}};
    Waveform first = receiver_waveform(pin, forward), second = receiver_waveform(pin, backward);
    ASSERT_EQ(first.time, second.time);
    for (size_t k = 0; k < first.value.size(); ++k)
        EXPECT_NEAR(first.value[k], second.value[k], 1e-15);
    EXPECT_NEAR(first.value.back(), 1, 1e-9);
}

TEST(ReceiverWaveform, SpanTooShortToHalve) {
    // One ulp of time at 1 s through a pole of 1e-17 s, far faster than the span
    Transfer transfer;
    transfer.terms = {{1e-17, 1, 1}};
    Waveform receiver = receiver_waveform({{1.0, std::nextafter(1.0, 2.0)}, {0, 1}}, transfer);
    for (double value : receiver.value)
        EXPECT_TRUE(std::isfinite(value));
    EXPECT_NEAR(receiver.value.back(), 1, 1e-9);
}

TEST(ReceiverWaveform, GarbledInputThrows) {
    Transfer transfer;
    transfer.terms = {{10 * ps, 1, 1}};
    EXPECT_EQ(error_of([&] { receiver_waveform({{0, 2 * ps, 1 * ps}, {0, 0.5, 1}}, transfer); }),
              "waveform time 1e-12 s of sample 2 is before 2e-12 s of sample 1");
    EXPECT_EQ(error_of([&] { receiver_waveform({{0}, {0}}, transfer); }), "waveform has 1 samples, fewer than two");

    Waveform pin = {{0, 10 * ps}, {0, 1}};
    using Term = Transfer::Term;
    for (Term term : {Term{0, 1, 1}, Term{-10 * ps, 1, 1}, Term{std::nan(""), 1, 1}, Term{10 * ps, std::nan(""), 1},
                      Term{10 * ps, 1, 3}, Term{10 * ps, 1, 0}}) {
        Transfer garbled;
        garbled.terms = {term};
        std::string message = error_of([&] { receiver_waveform(pin, garbled); });
        EXPECT_EQ(message.find("transfer term of time constant"), 0u) << message;
    }

    // A rate that overflows
    EXPECT_EQ(error_of([&] { receiver_waveform({{0, 5e-324}, {0, 1}}, transfer); }),
              "the receiver waveform of a pin from 0 s to 5e-324 s is not finite");
}
