// Thevenin driver, charge ratio and Ceff solve against closed forms and our own integration
#include "ceff/ceff.h"
#include "liberty/library.h"
#include "made_table.h"
#include "nldm/lookup.h"
#include "rc/waveform.h"

#include <gtest/gtest.h>

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <memory>
#include <string>
#include <vector>

using namespace huceff;
using namespace huceff::ceff;

namespace {

constexpr double fF = 1e-15;
constexpr double ps = 1e-12;
constexpr double kohm = 1e3;
const double ln4 = std::log(4.0);

// One arc's delay and slew tables looked up at one input slew, keeping every load asked for
struct TableArc {
    liberty::Table delay, slew;
    double input_slew = 0.1;  // ns
    std::vector<double> loads;  // farad

    ArcAtSlew arc() {
        auto look = [this](const liberty::Table& table) {
            return [this, &table](double load) {
                loads.push_back(load);
                return nldm::lookup(table, input_slew, load / 1e-12).value * 1e-9;
            };
        };
        return {look(delay), look(slew), slew.indexes[1].front() * 1e-12, slew.indexes[1].back() * 1e-12};
    }
};

// Bilinear in slew and load, with four differing corners
std::unique_ptr<TableArc> bilinear_arc(double slew_base, double slew_by_slew, double slew_by_load,
                                       double slew_by_both) {
    auto arc = std::make_unique<TableArc>();
    std::vector<double> slews = {0.01, 1.5}, loads = {0.0005, 0.2};
    arc->delay = make_table(slews, loads, [](double s, double c) { return 0.015 + 0.2 * s + 2.5 * c + 1.0 * s * c; });
    arc->slew = make_table(slews, loads, [=](double s, double c) {
        return slew_base + slew_by_slew * s + (slew_by_load + slew_by_both * s) * c;
    });
    return arc;
}

// S = 0.02 + 0.3 s + (4.0 + 2.0 s) C in ns and pF, so 4.2 ns/pF (4.2 kOhm) at 0.1 ns
std::unique_ptr<TableArc> plain_arc() {
    return bilinear_arc(0.02, 0.3, 4.0, 2.0);
}

rc::PiModel pi_of(double c1, double r, double c2) {
    rc::PiModel pi;
    pi.c1 = c1;
    pi.r = r;
    pi.c2 = c2;
    return pi;
}

rc::PiModel lumped_of(double c) {
    rc::PiModel pi = pi_of(c, 0, 0);
    pi.lumped = true;
    return pi;
}

Driver driver_of(double rd, double start, double duration) {
    Driver driver;
    driver.rd = rd;
    driver.ramp_start = start;
    driver.ramp_duration = duration;
    return driver;
}

// Our own fourth-order Runge-Kutta run of the ramp through Rd into C1, R and C2 (C2 = 0 for a plain
// capacitor), with steps that land on the ramp's corners. Gives v(C1) and v(C2).
struct Integrated {
    rc::Waveform pin, far;
};

Integrated integrate(const Driver& driver, const rc::PiModel& pi, double until) {
    double shortest = driver.ramp_duration;
    for (double time_constant : {driver.rd * pi.c1, pi.r * pi.c2})
        if (time_constant > 0)
            shortest = std::min(shortest, time_constant);
    int per_ramp = static_cast<int>(std::ceil(200 * driver.ramp_duration / shortest));
    double step = driver.ramp_duration / per_ramp;

    // Without Rd the pin is the source itself
    auto source = [&](double time) {
        return std::clamp((time - driver.ramp_start) / driver.ramp_duration, 0.0, 1.0);
    };
    auto pin_at = [&](double time, double pin) { return driver.rd > 0 ? pin : source(time); };
    auto slope = [&](double time, double pin, double far, double& dpin, double& dfar) {
        double node = pin_at(time, pin);
        double through_r = pi.c2 > 0 ? (node - far) / pi.r : 0;
        dpin = driver.rd > 0 ? ((source(time) - node) / driver.rd - through_r) / pi.c1 : 0;
        dfar = pi.c2 > 0 ? through_r / pi.c2 : 0;
    };

    Integrated result;
    double time = driver.ramp_start, pin = 0, far = 0;
    while (time < until) {
        result.pin.time.push_back(time);
        result.pin.value.push_back(pin_at(time, pin));
        result.far.time.push_back(time);
        result.far.value.push_back(pi.c2 > 0 ? far : pin_at(time, pin));

        double k1p, k1f, k2p, k2f, k3p, k3f, k4p, k4f;
        slope(time, pin, far, k1p, k1f);
        slope(time + step / 2, pin + step / 2 * k1p, far + step / 2 * k1f, k2p, k2f);
        slope(time + step / 2, pin + step / 2 * k2p, far + step / 2 * k2f, k3p, k3f);
        slope(time + step, pin + step * k3p, far + step * k3f, k4p, k4f);
        pin += step / 6 * (k1p + 2 * k2p + 2 * k3p + k4p);
        far += step / 6 * (k1f + 2 * k2f + 2 * k3f + k4f);
        time += step;
    }
    return result;
}

// Linear interpolation of a sampled waveform at one time
double value_at(const rc::Waveform& waveform, double time) {
    auto after = std::upper_bound(waveform.time.begin(), waveform.time.end(), time);
    size_t k = static_cast<size_t>(after - waveform.time.begin());
    if (k == 0)
        return waveform.value.front();
    if (k == waveform.time.size())
        return waveform.value.back();
    double share = (time - waveform.time[k - 1]) / (waveform.time[k] - waveform.time[k - 1]);
    return waveform.value[k - 1] + share * (waveform.value[k] - waveform.value[k - 1]);
}

void expect_relative(double value, double expected, double share, const std::string& what = "") {
    EXPECT_NEAR(value, expected, share * std::fabs(expected)) << what;
}

// The message of a CeffError, so that any other exception fails the test
std::string ceff_error(const std::function<void()>& action) {
    try {
        action();
    } catch (const CeffError& error) {
        return error.what();
    }
    return "no error";
}

}  // namespace

// Charge ratio

TEST(ChargeRatio, RampFormulaWithoutRd) {
    // tau = 1 kOhm * 30 fF = 30 ps, T = 100 ps, T/(2 tau) = 5/3, e^(-5/3) = 0.188876,
    // F = 10 + 30 * (1 - 0.6 * (1 - 0.188876)) = 10 + 30 * 0.513325 = 25.39976 fF
    double ratio = charge_ratio(driver_of(0, 20 * ps, 100 * ps), pi_of(10 * fF, 1 * kohm, 30 * fF), rc::Thresholds{});
    EXPECT_NEAR(ratio, 25.39976 * fF, 1e-5 * fF);
}

TEST(ChargeRatio, MatchesIntegrationWithRd) {
    struct Case {
        double rd, c1, r, c2, duration;
    };
    for (const Case& net : {Case{2 * kohm, 10 * fF, 1 * kohm, 30 * fF, 100 * ps},
                            Case{0.5 * kohm, 40 * fF, 4 * kohm, 5 * fF, 30 * ps},
                            Case{6 * kohm, 5 * fF, 4.5 * kohm, 80 * fF, 250 * ps}}) {
        Driver driver = driver_of(net.rd, 0, net.duration);
        rc::PiModel pi = pi_of(net.c1, net.r, net.c2);
        double until = 4 * net.duration + 5 * (net.rd * (net.c1 + net.c2) + net.r * net.c2);
        Integrated run = integrate(driver, pi, until);

        // Q(t50) / v1(t50) = C1 + C2 v2 / v1
        double time = rc::crossing(run.pin, 0.5);
        double expected = net.c1 + net.c2 * value_at(run.far, time) / 0.5;
        expect_relative(charge_ratio(driver, pi, rc::Thresholds{}), expected, 1e-5,
                        "Rd " + std::to_string(net.rd));
    }
}

TEST(ChargeRatio, LumpedAndLimits) {
    Driver driver = driver_of(3 * kohm, 0, 80 * ps);
    EXPECT_DOUBLE_EQ(charge_ratio(driver, lumped_of(25 * fF), rc::Thresholds{}), 25 * fF);
    EXPECT_DOUBLE_EQ(charge_ratio(driver, pi_of(10 * fF, 0, 15 * fF), rc::Thresholds{}), 25 * fF);

    // A C1 of zero or below takes the form without the pin's own pole, which a C1 just above zero meets
    double without = charge_ratio(driver, pi_of(0, 2 * kohm, 30 * fF), rc::Thresholds{});
    double small = charge_ratio(driver, pi_of(1e-6 * fF, 2 * kohm, 30 * fF), rc::Thresholds{});
    EXPECT_DOUBLE_EQ(charge_ratio(driver, pi_of(-1e-3 * fF, 2 * kohm, 30 * fF), rc::Thresholds{}), without);
    expect_relative(small, without, 1e-6);
    EXPECT_GT(without, 0);
    EXPECT_LT(without, 30 * fF);
}

TEST(ChargeRatio, RefusesGarbledInput) {
    rc::PiModel pi = pi_of(10 * fF, 1 * kohm, 30 * fF);
    rc::Thresholds swapped;
    swapped.lower = 0.8;
    swapped.upper = 0.2;
    EXPECT_NE(ceff_error([&] { charge_ratio(driver_of(1 * kohm, 0, 50 * ps), pi, swapped); }), "no error");
    EXPECT_NE(ceff_error([&] { charge_ratio(driver_of(1 * kohm, 0, 0), pi, {}); }), "no error");
    EXPECT_NE(ceff_error([&] { charge_ratio(driver_of(-1, 0, 50 * ps), pi, {}); }), "no error");
    EXPECT_NE(ceff_error([&] { charge_ratio(driver_of(1 * kohm, 0, 50 * ps), pi_of(10 * fF, -1, 30 * fF), {}); }),
              "no error");
    EXPECT_NE(ceff_error([&] { charge_ratio(driver_of(1 * kohm, 0, 50 * ps), pi_of(std::nan(""), 1, 30 * fF), {}); }),
              "no error");
}

// Thevenin driver

TEST(Thevenin, RdIsTheSlewSlopeOverTheThresholdLog) {
    auto table = plain_arc();
    Driver driver = thevenin(table->arc(), 20 * fF, rc::Thresholds{});

    // 4.0 + 2.0 * 0.1 = 4.2 ns/pF, over ln 4 = 1.386294: 3.029660 kOhm
    EXPECT_NEAR(driver.rd, 3.029660 * kohm, 1e-6 * kohm);
    EXPECT_FALSE(driver.floored || driver.capped || driver.one_sided);

    // 10 and 90 % thresholds: over ln 9 = 2.197225, 1.911502 kOhm
    rc::Thresholds wide;
    wide.lower = 0.1;
    wide.upper = 0.9;
    EXPECT_NEAR(thevenin(table->arc(), 20 * fF, wide).rd, 1.911502 * kohm, 1e-6 * kohm);

    // The secant runs from C/1.2 to 1.2 C
    std::vector<double> loads(table->loads.end() - 4, table->loads.end());
    std::sort(loads.begin(), loads.end());
    EXPECT_NEAR(loads.front(), 20 * fF / 1.2, 1e-9 * fF);
    EXPECT_NEAR(loads.back(), 20 * fF * 1.2, 1e-9 * fF);
}

TEST(Thevenin, CappedWhereNoRampFits) {
    // S = 0.0011 + 4.1 C at 0.1 ns. Rd = 4.1 ns/pF / ln 4 meets 0.98 S/(ln 4 C) at
    // 0.02 * 4.1 C = 0.98 * 0.0011, C = 49 * 0.0011 / 4.1 = 13.1463 fF
    auto table = bilinear_arc(0.0001, 0.01, 4.0, 1.0);
    double edge = 49 * 0.0011 / 4.1 * 1e3 * fF;
    for (double load : {1.01 * edge, 4 * edge}) {
        Driver driver = thevenin(table->arc(), load, rc::Thresholds{});
        double slew = (0.0011 + 4.1 * load / 1e-12) * 1e-9;
        EXPECT_TRUE(driver.capped) << load;
        EXPECT_NEAR(driver.rd, 0.98 * slew / (ln4 * load), 1e-9 * driver.rd);
    }
    Driver inside = thevenin(table->arc(), 0.99 * edge, rc::Thresholds{});
    EXPECT_FALSE(inside.capped);
    EXPECT_NEAR(inside.rd, 4.1 * kohm / ln4, 1e-9 * kohm);
}

TEST(Thevenin, FlooredOnAFallingSlope) {
    // Slope -0.001 + 0.01 s ns/pF: -0.0001 at 0.09 ns, +0.0001 at 0.11 ns
    auto table = bilinear_arc(0.05, 0.2, -0.001, 0.01);
    table->input_slew = 0.09;
    Driver floored = thevenin(table->arc(), 30 * fF, rc::Thresholds{});
    EXPECT_TRUE(floored.floored);
    EXPECT_EQ(floored.rd, 0);

    // With Rd = 0 the ramp is the slew over 0.6
    double slew = (0.05 + 0.2 * 0.09 - 0.0001 * 0.03) * 1e-9;
    EXPECT_NEAR(floored.ramp_duration, slew / 0.6, 1e-12 * ps);

    table->input_slew = 0.11;
    Driver rising = thevenin(table->arc(), 30 * fF, rc::Thresholds{});
    EXPECT_FALSE(rising.floored);
    EXPECT_NEAR(rising.rd, 0.1 / ln4, 1e-9);
}

TEST(Thevenin, OneSidedNearTheTopOfTheIndex) {
    // Loads to 100 fF with a kink at 90 fF, so the one-sided secant differs from a centred one
    auto table = std::make_unique<TableArc>();
    std::vector<double> slews = {0.01, 1.0}, loads = {0.001, 0.05, 0.09, 0.1};
    auto slew_of = [](double s, double c) { return 0.3 + 0.3 * s + c + 10 * c * c + s * c; };
    table->delay = make_table(slews, loads, [](double s, double c) { return 0.01 + 0.2 * s + 2 * c + s * c; });
    table->slew = make_table(slews, loads, slew_of);
    double top = table->arc().load_max;

    // Just past 100/1.2 fF: one-sided, and no lookup past 100 fF
    for (double load : {top / 1.2 * 1.001, 95 * fF, top}) {
        table->loads.clear();
        Driver driver = thevenin(table->arc(), load, rc::Thresholds{});
        EXPECT_TRUE(driver.one_sided) << load;
        EXPECT_FALSE(driver.capped) << load;
        EXPECT_LE(*std::max_element(table->loads.begin(), table->loads.end()), top) << load;

        auto arc = table->arc();
        double expected = (arc.slew(load) - arc.slew(load / 1.2)) / (load - load / 1.2) / ln4;
        double centred = (arc.slew(1.2 * load) - arc.slew(load / 1.2)) / (1.2 * load - load / 1.2) / ln4;
        EXPECT_NEAR(driver.rd, expected, 1e-9 * expected) << load;
        EXPECT_GT(std::fabs(centred - expected), 0.01 * expected) << load;
    }

    // Just below it: centred, reaching 1.2 C inside the index
    table->loads.clear();
    Driver centred = thevenin(table->arc(), top / 1.2 * 0.999, rc::Thresholds{});
    EXPECT_FALSE(centred.one_sided);
    EXPECT_NEAR(*std::max_element(table->loads.begin(), table->loads.end()), top * 0.999, 1e-9 * fF);
}

TEST(Thevenin, ReproducesTheTableIntoItsLoad) {
    // Plain, capped and floored drivers into their own load
    auto plain = plain_arc();
    auto steep = bilinear_arc(0.0001, 0.01, 4.0, 1.0);
    auto falling = bilinear_arc(0.05, 0.2, -0.5, 0.01);
    struct Case {
        TableArc* table;
        double load;
    };
    for (const Case& item : {Case{plain.get(), 20 * fF}, Case{plain.get(), 150 * fF}, Case{steep.get(), 50 * fF},
                             Case{falling.get(), 30 * fF}}) {
        ArcAtSlew arc = item.table->arc();
        Driver driver = thevenin(arc, item.load, rc::Thresholds{});
        double delay = arc.delay(item.load), slew = arc.slew(item.load);

        Integrated run = integrate(driver, pi_of(item.load, 0, 0), driver.ramp_start + 30 * slew);
        double lower = rc::crossing(run.pin, 0.2), middle = rc::crossing(run.pin, 0.5);
        double upper = rc::crossing(run.pin, 0.8);
        expect_relative(upper - lower, slew, 1e-4, "slew at " + std::to_string(item.load));
        expect_relative(middle, delay, 1e-4, "delay at " + std::to_string(item.load));

        // The sampled pin waveform into a lumped load gives the same
        rc::Waveform pin = pin_waveform(driver, lumped_of(item.load));
        expect_relative(rc::crossing(pin, 0.8) - rc::crossing(pin, 0.2), slew, 1e-4);
        expect_relative(rc::crossing(pin, 0.5), delay, 1e-4);
    }
}

TEST(Thevenin, RefusesGarbledInput) {
    auto table = plain_arc();
    ArcAtSlew arc = table->arc();
    EXPECT_NE(ceff_error([&] { thevenin(arc, 0, {}); }), "no error");
    EXPECT_NE(ceff_error([&] { thevenin(arc, -1 * fF, {}); }), "no error");
    EXPECT_NE(ceff_error([&] { thevenin(arc, std::nan(""), {}); }), "no error");

    rc::Thresholds late;
    late.delay = 0.9;
    EXPECT_NE(ceff_error([&] { thevenin(arc, 20 * fF, late); }), "no error");

    ArcAtSlew broken = arc;
    broken.delay = [](double) { return std::nan(""); };
    EXPECT_NE(ceff_error([&] { thevenin(broken, 20 * fF, {}); }), "no error");
    broken = arc;
    broken.slew = [](double) { return 0.0; };
    EXPECT_NE(ceff_error([&] { thevenin(broken, 20 * fF, {}); }), "no error");
    broken = arc;
    broken.slew = nullptr;
    EXPECT_NE(ceff_error([&] { thevenin(broken, 20 * fF, {}); }), "no error");
    broken = arc;
    broken.load_max = broken.load_min / 2;
    EXPECT_NE(ceff_error([&] { thevenin(broken, 20 * fF, {}); }), "no error");
}

// Waveforms

TEST(PiWaveform, SamplesMatchIntegration) {
    struct Case {
        double rd, c1, r, c2, duration;
    };
    for (const Case& net : {Case{2 * kohm, 10 * fF, 3 * kohm, 30 * fF, 100 * ps},
                            Case{0.5 * kohm, 40 * fF, 4 * kohm, 5 * fF, 30 * ps},
                            Case{6 * kohm, 5 * fF, 4.5 * kohm, 80 * fF, 250 * ps},
                            Case{0.2 * kohm, 20 * fF, 5 * kohm, 60 * fF, 400 * ps}}) {
        Driver driver = driver_of(net.rd, 15 * ps, net.duration);
        rc::PiModel pi = pi_of(net.c1, net.r, net.c2);
        rc::Waveform pin = pin_waveform(driver, pi), far = far_waveform(driver, pi);
        double until = 15 * ps + 2 * net.duration + 5 * (net.rd * (net.c1 + net.c2) + net.r * net.c2);
        Integrated run = integrate(driver, pi, until);
        std::string name = "Rd " + std::to_string(net.rd);

        // Start, order and settling
        ASSERT_EQ(pin.time, far.time);
        EXPECT_EQ(pin.time.front(), 15 * ps);
        EXPECT_EQ(pin.value.front(), 0);
        EXPECT_TRUE(std::is_sorted(pin.time.begin(), pin.time.end()));
        EXPECT_GT(pin.value.back(), 1 - 1e-6) << name;
        EXPECT_GT(far.value.back(), 1 - 1e-6) << name;

        // Within 1e-5 of the swing at every step of the integration
        double pin_error = 0, far_error = 0;
        for (size_t k = 0; k < run.pin.time.size(); ++k) {
            double time = run.pin.time[k];
            pin_error = std::max(pin_error, std::fabs(value_at(pin, time) - run.pin.value[k]));
            far_error = std::max(far_error, std::fabs(value_at(far, time) - run.far.value[k]));
        }
        EXPECT_LT(pin_error, 1e-5) << name;
        EXPECT_LT(far_error, 1e-5) << name;

        // The charge ratio from the samples
        double middle = rc::crossing(pin, 0.5);
        expect_relative(net.c1 + net.c2 * value_at(far, middle) / 0.5, charge_ratio(driver, pi, {}), 1e-4, name);
    }
}

// Brent's method

TEST(FallingRoot, EvaluationLimitIsAParameter) {
    // Values of +1 and -1 leave no ratio to interpolate, so every step bisects [1, 2]. After k
    // evaluations the bracket is 2^-k wide. 2^-12 = 2.44e-4 is not below 1e-4 * 1.7 and 2^-13 =
    // 1.22e-4 is below 1e-4 * 1.3, so a root at either needs exactly 13.
    for (double root : {1.3, 1.7}) {
        std::vector<double> points;
        auto step = [&](double x) {
            points.push_back(x);
            return x < root ? 1.0 : -1.0;
        };
        Root found = falling_root(step, 1, 2, 1e-4, 13);
        EXPECT_EQ(found.evaluations, 13);
        EXPECT_NEAR(found.at, root, 1.3e-4);
        EXPECT_EQ(std::count(points.begin(), points.end(), 1.0) + std::count(points.begin(), points.end(), 2.0), 0);

        std::string error = ceff_error([&] { falling_root(step, 1, 2, 1e-4, 12); });
        EXPECT_NE(error.find("no root after 12 evaluations, with the bracket ["), std::string::npos) << error;
    }
}

TEST(FallingRoot, ConvergesOnSmoothFunctionsFromEitherSide) {
    // Fewer evaluations than bisection, which needs log2(1/(1e-4 root)): 19 for 0.02, 15 for 0.5 and 14 for 0.98
    for (double root : {0.02, 0.5, 0.98}) {
        auto cubic = [&](double x) { return root * root * root - x * x * x; };
        Root found = falling_root(cubic, 0, 1, 1e-4, 30);
        EXPECT_NEAR(found.at, root, 1e-4 * root) << root;
        EXPECT_LT(found.evaluations, std::ceil(std::log2(1 / (1e-4 * root)))) << root;
    }

    // A value of exactly zero ends the search
    Root exact = falling_root([](double x) { return 0.5 - x; }, 0, 1, 1e-4, 30);
    EXPECT_EQ(exact.at, 0.5);
    EXPECT_EQ(exact.evaluations, 1);
}

TEST(FallingRoot, RootWithinToleranceOfAnEnd) {
    // Bisections at 1.5 and 1.75 (or 1.25), then the secant points past three quarters of the way to
    // the end, so the third point lies one tolerance inside it and closes the bracket there
    for (double root : {1 + 1e-6, 2 - 1e-6}) {
        std::vector<double> points;
        auto line = [&](double x) {
            points.push_back(x);
            return root - x;
        };
        Root found = falling_root(line, 1, 2, 1e-4, 30);
        EXPECT_EQ(found.evaluations, 3) << root;
        EXPECT_NEAR(found.at, root, 1e-4 * root) << root;
        EXPECT_EQ(std::count(points.begin(), points.end(), 1.0) + std::count(points.begin(), points.end(), 2.0), 0);
    }
}

TEST(FallingRoot, RefusesGarbledInput) {
    auto line = [](double x) { return 0.3 - x; };
    EXPECT_NE(ceff_error([&] { falling_root(line, 1, 0, 1e-4, 30); }), "no error");
    EXPECT_NE(ceff_error([&] { falling_root(line, 0, std::nan(""), 1e-4, 30); }), "no error");
    EXPECT_NE(ceff_error([&] { falling_root(line, 0, 1, 0, 30); }), "no error");
    EXPECT_NE(ceff_error([&] { falling_root([](double) { return std::nan(""); }, 0, 1, 1e-4, 30); }), "no error");
    EXPECT_NE(ceff_error([&] { falling_root(line, 0, 1, 1e-4, 0); }), "no error");
}

// Ceff

TEST(SolveCeff, LumpedNetIsCtotalWithoutASolve) {
    auto table = plain_arc();
    Solution solution = solve_ceff(table->arc(), lumped_of(45 * fF), rc::Thresholds{});
    EXPECT_EQ(solution.ceff, 45 * fF);
    EXPECT_EQ(solution.evaluations, 0);
    EXPECT_DOUBLE_EQ(solution.delay, table->arc().delay(45 * fF));
    EXPECT_DOUBLE_EQ(solution.slew, table->arc().slew(45 * fF));

    // R or C2 zero is lumped too
    EXPECT_DOUBLE_EQ(solve_ceff(table->arc(), pi_of(15 * fF, 0, 30 * fF), {}).ceff, 45 * fF);
    EXPECT_DOUBLE_EQ(solve_ceff(table->arc(), pi_of(45 * fF, 2 * kohm, 0), {}).ceff, 45 * fF);
}

TEST(SolveCeff, TendsToCtotalAsRFallsAndToC1AsRGrows) {
    auto table = plain_arc();
    auto ceff_over = [&](const std::vector<double>& resistances) {
        std::vector<double> ceffs;
        for (double r : resistances)
            ceffs.push_back(solve_ceff(table->arc(), pi_of(15 * fF, r, 30 * fF), {}).ceff);
        return ceffs;
    };

    std::vector<double> falling = ceff_over({1000.0, 100.0, 10.0, 1.0, 1e-3});
    EXPECT_TRUE(std::is_sorted(falling.begin(), falling.end()));
    EXPECT_NEAR(falling.back(), 45 * fF, 1e-4 * 45 * fF);

    std::vector<double> growing = ceff_over({1e9, 1e6, 1e5, 1e4, 1e3});
    EXPECT_TRUE(std::is_sorted(growing.begin(), growing.end()));
    EXPECT_NEAR(growing.front(), 15 * fF, 1e-4 * 15 * fF);
}

TEST(SolveCeff, SolvesTheChargeMatch) {
    auto table = plain_arc();
    rc::PiModel shielded = pi_of(20 * fF, 4 * kohm, 60 * fF);
    Solution solution = solve_ceff(table->arc(), shielded, {});
    std::vector<double> solver_loads = table->loads;

    // F(Ceff) = Ceff, and the driver and table values are those at Ceff
    Driver driver = thevenin(table->arc(), solution.ceff, {});
    expect_relative(charge_ratio(driver, shielded, {}), solution.ceff, 1e-4);
    EXPECT_EQ(solution.driver.rd, driver.rd);
    EXPECT_EQ(solution.driver.ramp_duration, driver.ramp_duration);
    EXPECT_EQ(solution.delay, table->arc().delay(solution.ceff));
    EXPECT_EQ(solution.slew, table->arc().slew(solution.ceff));
    EXPECT_GT(solution.ceff, 20 * fF);
    EXPECT_LT(solution.ceff, 80 * fF);

    // Four lookups an evaluation, none of them at an end
    EXPECT_EQ(solver_loads.size(), 4u * solution.evaluations);
    EXPECT_EQ(std::count(solver_loads.begin(), solver_loads.end(), 20 * fF), 0);
    EXPECT_EQ(std::count(solver_loads.begin(), solver_loads.end(), 20 * fF + 60 * fF), 0);
}

TEST(SolveCeff, FewEvaluationsAcrossNets) {
    // Fewer than bisection alone, which needs log2(C2 / (1e-4 Ceff)), and at most 8
    auto table = plain_arc();
    for (double r : {1.0, 10.0, 100.0, 1e3, 3.5e3, 5e3, 1e4, 1e5, 1e6})
        for (double total : {20 * fF, 150 * fF})
            for (double far : {0.05, 0.5, 0.67, 0.95}) {
                rc::PiModel pi = pi_of((1 - far) * total, r, far * total);
                Solution solution = solve_ceff(table->arc(), pi, {});
                std::string name = fmt::format("R {} ohm, Ctotal {} fF, far share {}", r, total / fF, far);
                EXPECT_LE(solution.evaluations, 8) << name;
                EXPECT_LT(solution.evaluations, std::ceil(std::log2(pi.c2 / (1e-4 * solution.ceff)))) << name;
                expect_relative(charge_ratio(solution.driver, pi, {}), solution.ceff, 1e-4, name);
            }
}

TEST(SolveCeff, EvaluationLimitIsAParameter) {
    auto table = plain_arc();
    rc::PiModel shielded = pi_of(20 * fF, 4 * kohm, 60 * fF);
    Solution solution = solve_ceff(table->arc(), shielded, {});
    int needed = solution.evaluations;
    EXPECT_EQ(solve_ceff(table->arc(), shielded, {}, needed).ceff, solution.ceff);

    std::string error = ceff_error([&] { solve_ceff(table->arc(), shielded, {}, needed - 1); });
    EXPECT_NE(error.find("Ceff on the pi model C1 = 2e-14 F, R = 4000 ohm, C2 = 6e-14 F: no root after"),
              std::string::npos)
        << error;
}

TEST(SolveCeff, NegativeC1CountsAsZero) {
    auto table = plain_arc();
    Solution zero = solve_ceff(table->arc(), pi_of(0, 3 * kohm, 40 * fF), {});
    Solution below = solve_ceff(table->arc(), pi_of(-1e-6 * fF, 3 * kohm, 40 * fF), {});
    EXPECT_EQ(below.ceff, zero.ceff);
    EXPECT_GT(zero.ceff, 0);
    EXPECT_LT(zero.ceff, 40 * fF);
}

TEST(SolveCeff, RefusesGarbledInput) {
    auto table = plain_arc();
    ArcAtSlew broken = table->arc();
    broken.slew = [](double) { return std::nan(""); };
    EXPECT_NE(ceff_error([&] { solve_ceff(broken, pi_of(10 * fF, 1 * kohm, 30 * fF), {}); }), "no error");
    EXPECT_NE(ceff_error([&] { solve_ceff(table->arc(), pi_of(10 * fF, -1, 30 * fF), {}); }), "no error");
    EXPECT_NE(ceff_error([&] { solve_ceff(table->arc(), pi_of(0, 1 * kohm, 0), {}); }), "no error");
    EXPECT_NE(ceff_error([&] { solve_ceff(table->arc(), lumped_of(0), {}); }), "no error");
}
