// Thevenin driver, ramp response of the pi model and the Ceff solve
#include "ceff/ceff.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <limits>
#include <utility>
#include <vector>

namespace huceff::ceff {

namespace {

constexpr double secant_factor = 1.2;
constexpr double cap_share = 0.98;
constexpr double ceff_share = 1e-4;
constexpr double sample_growth = 0.005;
constexpr double settled_time_constants = 20;
constexpr double shortest_share = 1e-9;  // of the waveform's span, the least step scale
constexpr double inner_share = 1e-12;  // of a crossing time or a ramp duration
constexpr int search_limit = 400;
constexpr double unknown = std::numeric_limits<double>::quiet_NaN();

// H(s) = direct + sum of share / (1 + s·time_constant), from the ramp source to one node
struct Mode {
    double share = 0;
    double time_constant = 0;
};
struct Response {
    double direct = 0;
    std::vector<Mode> modes;
};
struct PiResponse {
    Response pin, far;
};

struct Ramp {
    double start = 0;
    double duration = 0;
};

// Checks

void check_thresholds(const rc::Thresholds& thresholds) {
    if (!(0 < thresholds.lower && thresholds.lower < thresholds.delay && thresholds.delay < thresholds.upper &&
          thresholds.upper < 1))
        throw CeffError(fmt::format("thresholds lower {}, delay {} and upper {} are not in order between 0 and 1",
                                    thresholds.lower, thresholds.delay, thresholds.upper));
}

void check_pi(const rc::PiModel& pi) {
    if (!std::isfinite(pi.c1) || !std::isfinite(pi.r) || !std::isfinite(pi.c2) || pi.r < 0 || pi.c2 < 0)
        throw CeffError(fmt::format("the pi model C1 = {} F, R = {} ohm, C2 = {} F is not an RC network", pi.c1,
                                    pi.r, pi.c2));
}

void check_driver(const Driver& driver) {
    if (!std::isfinite(driver.rd) || driver.rd < 0 || !std::isfinite(driver.ramp_start) ||
        !std::isfinite(driver.ramp_duration) || driver.ramp_duration <= 0)
        throw CeffError(fmt::format("the driver Rd = {} ohm with a ramp from {} s over {} s cannot be applied",
                                    driver.rd, driver.ramp_start, driver.ramp_duration));
}

bool is_lumped(const rc::PiModel& pi) {
    return pi.lumped || pi.r == 0 || pi.c2 == 0;
}

double near_capacitance(const rc::PiModel& pi) {
    return std::max(pi.c1, 0.0);
}

double slew_log(const rc::Thresholds& thresholds) {
    return std::log((1 - thresholds.lower) / (1 - thresholds.upper));
}

// Responses

Response single_pole(double time_constant) {
    Response response;
    if (time_constant > 0)
        response.modes = {{1, time_constant}};
    else
        response.direct = 1;
    return response;
}

PiResponse pi_response(double rd, const rc::PiModel& pi) {
    double near = near_capacitance(pi);
    if (is_lumped(pi)) {
        Response one = single_pole(rd * (near + pi.c2));
        return {one, one};
    }

    double far_time = pi.r * pi.c2;
    if (rd == 0)
        return {single_pole(0), single_pole(far_time)};

    // Without C1 the pin divides between Rd and R
    if (near == 0) {
        double time_constant = (rd + pi.r) * pi.c2;
        Response pin;
        pin.direct = pi.r / (rd + pi.r);
        pin.modes = {{rd / (rd + pi.r), time_constant}};
        return {pin, single_pole(time_constant)};
    }

    // Poles of 1 + (R C2 + Rd C1 + Rd C2) s + R C2 Rd C1 s^2. The discriminant is written as a sum
    // of terms that are not negative, so the poles stay real and apart after rounding.
    double x = far_time, y = rd * near, z = rd * pi.c2;
    double gap = std::sqrt((x - y) * (x - y) + z * z + 2 * z * (x + y));
    double slow = 0.5 * (x + y + z + gap);
    double fast = x * y / slow;

    // Far node 1/((1 + s slow)(1 + s fast)), pin (1 + s R C2) times that
    PiResponse response;
    response.far.modes = {{slow / gap, slow}, {-fast / gap, fast}};
    response.pin.modes = {{(slow - far_time) / gap, slow}, {(far_time - fast) / gap, fast}};
    return response;
}

double ramp_value(const Response& response, const Ramp& ramp, double time) {
    double since = time - ramp.start;
    if (since <= 0)
        return 0;

    // On the ramp
    if (since <= ramp.duration) {
        double sum = response.direct * since;
        for (const auto& mode : response.modes) {
            double tau = mode.time_constant;
            sum += mode.share * (since + tau * std::expm1(-since / tau));
        }
        return sum / ramp.duration;
    }

    // After it
    double remainder = 0;
    for (const auto& mode : response.modes) {
        double tau = mode.time_constant;
        remainder += mode.share * tau / ramp.duration * -std::expm1(-ramp.duration / tau) *
                     std::exp(-(since - ramp.duration) / tau);
    }
    return 1 - remainder;
}

// Where a function rising from below `level` at zero reaches it, searching from [0, first]
double reach(const std::function<double(double)>& rising, double level, double first, const char* what) {
    double high = first;
    for (int k = 0; rising(high) < level; ++k) {
        if (k == search_limit)
            throw CeffError(fmt::format("{} never reaches {}", what, level));
        high *= 2;
    }
    auto below = [&](double x) { return level - rising(x); };
    return falling_root(below, 0, high, inner_share, search_limit).at;
}

double ramp_crossing(const Response& response, const Ramp& ramp, double level) {
    auto rising = [&](double since) { return ramp_value(response, ramp, ramp.start + since); };
    return ramp.start + reach(rising, level, ramp.duration, "the ramp response");
}

// Samples every mode and corner of the ramp finely, and the slow tail coarsely
std::vector<double> sample_times(const PiResponse& response, const Ramp& ramp) {
    double shortest = ramp.duration, longest = 0;
    for (const auto* node : {&response.pin, &response.far})
        for (const auto& mode : node->modes) {
            shortest = std::min(shortest, mode.time_constant);
            longest = std::max(longest, mode.time_constant);
        }
    double end = ramp.start + ramp.duration + settled_time_constants * longest;
    shortest = std::max(shortest, shortest_share * (end - ramp.start));

    std::vector<double> times = {ramp.start};
    double corner = ramp.start, top = ramp.start + ramp.duration;
    double time = ramp.start;
    while (time < end) {
        double step = sample_growth * (shortest + time - corner);
        if (time < top && time + step >= top) {
            time = top;
            corner = top;
        } else {
            time += step;
        }
        times.push_back(time);
    }
    return times;
}

rc::Waveform sampled(const Driver& driver, const rc::PiModel& pi, bool far) {
    check_driver(driver);
    check_pi(pi);
    PiResponse response = pi_response(driver.rd, pi);
    Ramp ramp{driver.ramp_start, driver.ramp_duration};

    rc::Waveform waveform;
    waveform.time = sample_times(response, ramp);
    for (double time : waveform.time)
        waveform.value.push_back(ramp_value(far ? response.far : response.pin, ramp, time));
    return waveform;
}

// Thevenin fit

struct Fit {
    Driver driver;
    double delay = 0, slew = 0;
};

double looked_up(const std::function<double(double)>& table, double load, const char* what) {
    double value = table(load);
    if (!std::isfinite(value))
        throw CeffError(fmt::format("the {} at a load of {} F is {}", what, load, value));
    return value;
}

double slew_into(double time_constant, double duration, const rc::Thresholds& thresholds) {
    Response response = single_pole(time_constant);
    Ramp ramp{0, duration};
    return ramp_crossing(response, ramp, thresholds.upper) - ramp_crossing(response, ramp, thresholds.lower);
}

// The slew into C grows with the ramp's duration from time_constant·ln((1 - l)/(1 - u)) for a
// step, which the cap keeps below the table slew, towards (u - l)·duration
double fitted_duration(double time_constant, double slew, const rc::Thresholds& thresholds) {
    double plain = slew / (thresholds.upper - thresholds.lower);
    if (time_constant == 0)
        return plain;
    auto rising = [&](double duration) { return slew_into(time_constant, duration, thresholds); };
    return reach(rising, slew, plain, "the slew of a ramp into its load");
}

Fit fit_driver(const ArcAtSlew& arc, double load, const rc::Thresholds& thresholds) {
    check_thresholds(thresholds);
    if (!arc.delay || !arc.slew)
        throw CeffError("the arc has no delay or slew lookup");
    if (!std::isfinite(arc.load_min) || !std::isfinite(arc.load_max) || arc.load_min > arc.load_max)
        throw CeffError(fmt::format("the load index runs from {} F to {} F", arc.load_min, arc.load_max));
    if (!std::isfinite(load) || load <= 0)
        throw CeffError(fmt::format("no driver can be fitted at a load of {} F", load));

    // Table values at the load
    Fit fit;
    fit.delay = looked_up(arc.delay, load, "delay");
    fit.slew = looked_up(arc.slew, load, "slew");
    if (fit.slew <= 0)
        throw CeffError(fmt::format("the slew at a load of {} F is {} s", load, fit.slew));

    // Secant of the slew table, one-sided inside the index near its top
    Driver& driver = fit.driver;
    double low = load / secant_factor, high = load * secant_factor;
    double slew_high = 0;
    if (high > arc.load_max) {
        driver.one_sided = true;
        high = load;
        slew_high = fit.slew;
    } else {
        slew_high = looked_up(arc.slew, high, "slew");
    }
    double slope = (slew_high - looked_up(arc.slew, low, "slew")) / (high - low);
    driver.rd = slope / slew_log(thresholds);

    // Floor and cap
    double largest = cap_share * fit.slew / (slew_log(thresholds) * load);
    if (driver.rd < 0) {
        driver.rd = 0;
        driver.floored = true;
    } else if (driver.rd > largest) {
        driver.rd = largest;
        driver.capped = true;
    }

    // Ramp through Rd into the load
    double time_constant = driver.rd * load;
    driver.ramp_duration = fitted_duration(time_constant, fit.slew, thresholds);
    Ramp ramp{0, driver.ramp_duration};
    driver.ramp_start = fit.delay - ramp_crossing(single_pole(time_constant), ramp, thresholds.delay);
    return fit;
}

std::string value_text(double value) {
    return std::isnan(value) ? std::string("unknown") : fmt::format("{:.6g}", value);
}

}  // namespace

Driver thevenin(const ArcAtSlew& arc, double load, const rc::Thresholds& thresholds) {
    return fit_driver(arc, load, thresholds).driver;
}

rc::Waveform pin_waveform(const Driver& driver, const rc::PiModel& pi) {
    return sampled(driver, pi, false);
}

rc::Waveform far_waveform(const Driver& driver, const rc::PiModel& pi) {
    return sampled(driver, pi, true);
}

double charge_ratio(const Driver& driver, const rc::PiModel& pi, const rc::Thresholds& thresholds) {
    check_thresholds(thresholds);
    check_driver(driver);
    check_pi(pi);
    PiResponse response = pi_response(driver.rd, pi);
    Ramp ramp{driver.ramp_start, driver.ramp_duration};

    double time = ramp_crossing(response.pin, ramp, thresholds.delay);
    double pin = ramp_value(response.pin, ramp, time);
    double far = ramp_value(response.far, ramp, time);
    return near_capacitance(pi) + pi.c2 * far / pin;
}

Solution solve_ceff(const ArcAtSlew& arc, const rc::PiModel& pi, const rc::Thresholds& thresholds,
                    int max_evaluations) {
    check_pi(pi);
    double near = near_capacitance(pi), total = near + pi.c2;
    if (!(total > 0))
        throw CeffError(fmt::format("the pi model C1 = {} F, C2 = {} F has no capacitance", pi.c1, pi.c2));

    // Lumped
    if (is_lumped(pi)) {
        Fit fit = fit_driver(arc, total, thresholds);
        return {total, 0, fit.driver, fit.delay, fit.slew};
    }

    // F(C) - C, keeping each fit so that the root's needs no second lookup
    std::vector<std::pair<double, Fit>> fits;
    auto excess = [&](double load) {
        fits.emplace_back(load, fit_driver(arc, load, thresholds));
        return charge_ratio(fits.back().second.driver, pi, thresholds) - load;
    };

    Root root;
    try {
        root = falling_root(excess, near, total, ceff_share, max_evaluations);
    } catch (const CeffError& error) {
        throw CeffError(fmt::format("Ceff on the pi model C1 = {:.6g} F, R = {:.6g} ohm, C2 = {:.6g} F: {}", pi.c1,
                                    pi.r, pi.c2, error.what()));
    }

    auto found = std::find_if(fits.begin(), fits.end(), [&](const auto& fit) { return fit.first == root.at; });
    const Fit& fit = found->second;
    return {root.at, root.evaluations, fit.driver, fit.delay, fit.slew};
}

// Follows Brent's zeroin, except that the value at c may be unknown while c is an end of the
// first bracket. Interpolation then runs through a and b alone, and b and c are not exchanged.
Root falling_root(const std::function<double(double)>& f, double low, double high, double share,
                  int max_evaluations) {
    if (!std::isfinite(low) || !std::isfinite(high) || low > high || !(share > 0))
        throw CeffError(fmt::format("no root search on [{}, {}] to a share of {}", low, high, share));

    // b is the best point, a the one before it, c the other end of the bracket
    double a = low, fa = unknown, b = high, fb = unknown, c = low, fc = unknown;
    bool c_positive = true;
    int evaluations = 0;
    auto evaluate = [&](double x) {
        if (evaluations >= max_evaluations)
            throw CeffError(fmt::format("no root after {} evaluations, with the bracket [{:.6g}, {:.6g}] at "
                                        "values {} and {}",
                                        evaluations, std::min(b, c), std::max(b, c),
                                        value_text(b < c ? fb : fc), value_text(b < c ? fc : fb)));
        ++evaluations;
        double value = f(x);
        if (!std::isfinite(value))
            throw CeffError(fmt::format("the value at {:.6g} is {}", x, value));
        return value;
    };

    // First bisection, with c the end on the far side of the root
    double middle = 0.5 * (low + high);
    fb = evaluate(middle);
    b = middle;
    c = fb > 0 ? high : low;
    c_positive = !(fb > 0);
    a = c;
    double step = c - b, previous = step;

    for (;;) {
        // Best point into b
        if (!std::isnan(fc) && std::fabs(fc) < std::fabs(fb)) {
            a = b;
            fa = fb;
            b = c;
            fb = fc;
            c = a;
            fc = fa;
            c_positive = fc > 0;
        }

        double least = 2 * std::numeric_limits<double>::epsilon() * std::fabs(b) + 0.5 * share * std::fabs(b);
        double half = 0.5 * (c - b);
        if (std::fabs(c - b) < share * std::fabs(b) || fb == 0)
            return {b, fb, evaluations};

        // Secant or inverse quadratic step where it falls well inside the bracket, else bisection
        bool interpolate = std::fabs(previous) >= least && !std::isnan(fa) && std::fabs(fa) > std::fabs(fb);
        if (interpolate) {
            double s = fb / fa, p = 0, q = 0;
            if (a == c || std::isnan(fc)) {
                p = (a - b) * s;
                q = 1 - s;
            } else {
                double qa = fa / fc, r = fb / fc;
                p = s * (2 * half * qa * (qa - r) - (b - a) * (r - 1));
                q = (qa - 1) * (r - 1) * (s - 1);
            }
            if (p > 0)
                q = -q;
            p = std::fabs(p);
            bool inside = 2 * p < 3 * half * q - std::fabs(least * q);
            bool shrinking = p < std::fabs(0.5 * previous * q);
            interpolate = inside && shrinking;
            if (interpolate) {
                previous = step;
                step = p / q;
            }

            // A step past three quarters of the way to an end of unknown value tries one tolerance
            // inside that end instead, which either closes the bracket there or gives that side a value
            if (!inside && std::isnan(fc) && q * half > 0) {
                interpolate = true;
                previous = step;
                step = c - b - std::copysign(least, half);
            }
        }
        if (!interpolate) {
            step = half;
            previous = step;
        }

        // Next point, at least `least` from b
        double next = b + (std::fabs(step) > least ? step : std::copysign(least, half));
        double value = evaluate(next);
        a = b;
        fa = fb;
        b = next;
        fb = value;
        if ((fb > 0) == c_positive && fb != 0) {
            c = a;
            fc = fa;
            c_positive = fc > 0;
            step = b - a;
            previous = step;
        }
    }
}

}  // namespace huceff::ceff
