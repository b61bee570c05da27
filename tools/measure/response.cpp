#include "response.hpp"

#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <string>

namespace measure {

namespace {

constexpr double pi = 3.14159265358979323846;

// compares after the kick that the fit needs to see the response die away
constexpr std::size_t least_compares = 8;

// share of the period by which paired compares and consecutive compares may miss
constexpr double slack = 0.1;

// least share of the response's peak at the first compare after a kick placed just after a compare
constexpr double leading = 0.25;

// share of the response's peak by which the two runs may differ before the kick
constexpr double agreement = 0.02;

std::string nanoseconds(double t)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.3f ns", t * 1e9);
    return text;
}

// index of the first compare after the kick; the run must hold one before it
std::size_t first_after(const Trajectory& run, double kick, const char* name)
{
    std::size_t first = static_cast<std::size_t>(
        std::upper_bound(run.time.begin(), run.time.end(), kick) - run.time.begin());
    if (first == 0)
        throw Error(std::string("the ") + name + " run has no compare before the kick at " + nanoseconds(kick));
    return first;
}

// one pole carries a response that it fits within this share of the peak
constexpr double one_pole = 1e-3;

double magnitude(const LoopResponse& loop, double theta)
{
    double g = loop.gain, f = loop.flight_share;
    std::complex<double> z = std::polar(1.0, theta);
    std::complex<double> closed = g * (f * z + 1.0 - f) / (z * z - (1.0 - g * f) * z + g * (1.0 - f));
    return std::abs(closed);
}

}

LoopResponse fit_response(const std::vector<double>& response, double floor)
{
    if (response.empty())
        throw Error("no response to fit");
    for (double value : response)
        if (!std::isfinite(value))
            throw Error("the response holds a value that is not finite");

    auto largest = std::max_element(response.begin(), response.end(),
                                    [](double a, double b) { return std::fabs(a) < std::fabs(b); });
    double peak = std::fabs(*largest);
    if (!(peak > 0.0))
        throw Error("the response is zero throughout");
    std::size_t count = response.size();
    while (count > 0 && std::fabs(response[count - 1]) < floor * peak)
        --count;
    if (count < 5)
        throw Error("the response stays above its floor for " + std::to_string(count) +
                    " samples, and the fit needs five");

    double cross = 0.0, square = 0.0;
    for (std::size_t n = 0; n + 1 < count; ++n) {
        cross += response[n + 1] * response[n];
        square += response[n] * response[n];
    }
    double single = cross / square;
    double single_miss = 0.0;
    for (std::size_t n = 0; n + 1 < count; ++n)
        single_miss += std::pow(response[n + 1] - single * response[n], 2);

    double c1 = single, c0 = 0.0;
    if (std::sqrt(single_miss / static_cast<double>(count - 1)) > one_pole * peak) {
        double s11 = 0.0, s10 = 0.0, s00 = 0.0, b1 = 0.0, b0 = 0.0;
        for (std::size_t n = 0; n + 2 < count; ++n) {
            double x1 = response[n + 1], x0 = response[n], y = response[n + 2];
            s11 += x1 * x1;
            s10 += x1 * x0;
            s00 += x0 * x0;
            b1 += y * x1;
            b0 += y * x0;
        }
        double det = s11 * s00 - s10 * s10;
        if (!(det > 0.0))
            throw Error("the response's two-pole fit is singular");
        c1 = (b1 * s00 - b0 * s10) / det;
        c0 = (s11 * b0 - s10 * b1) / det;
    }

    LoopResponse loop{};
    double discriminant = c1 * c1 + 4.0 * c0;
    if (discriminant >= 0.0) {
        double root = std::sqrt(discriminant);
        double high = 0.5 * (c1 + root), low = 0.5 * (c1 - root);
        loop.dominant_pole = std::fabs(high) >= std::fabs(low) ? high : low;
        loop.fast_pole = std::fabs(high) >= std::fabs(low) ? low : high;
    } else {
        loop.dominant_pole = std::sqrt(-c0);
        loop.fast_pole = loop.dominant_pole;
    }
    if (!(loop.dominant_pole > 0.0 && loop.dominant_pole < 1.0))
        throw Error("the fitted dominant pole " + std::to_string(loop.dominant_pole) + " does not decay");
    loop.gain = 1.0 - c1 - c0;
    if (!(loop.gain > 0.0))
        throw Error("the fitted gain " + std::to_string(loop.gain) + " is not positive");
    loop.flight_share = (1.0 - c1) / loop.gain;

    double residual = 0.0;
    for (std::size_t n = 0; n + 2 < count; ++n) {
        double miss = response[n + 2] - c1 * response[n + 1] - c0 * response[n];
        residual += miss * miss;
    }
    loop.points = count;
    loop.rms = std::sqrt(residual / static_cast<double>(count - 2));
    return loop;
}

std::vector<double> kick_difference(const Trajectory& plus, const Trajectory& minus, double kick,
                                    double period)
{
    if (!(period > 0.0))
        throw Error("the reference period must be positive");
    std::size_t plus_first = first_after(plus, kick, "plus");
    std::size_t minus_first = first_after(minus, kick, "minus");
    std::size_t count = plus.time.size() - plus_first;
    if (minus.time.size() - minus_first != count)
        throw Error("the plus run has " + std::to_string(count) + " compares after the kick and the minus run " +
                    std::to_string(minus.time.size() - minus_first));
    if (count < least_compares)
        throw Error("only " + std::to_string(count) + " compares after the kick, and the fit needs " +
                    std::to_string(least_compares));

    std::vector<double> response;
    for (std::size_t i = 0; i < count; ++i) {
        double t = plus.time[plus_first + i];
        double other = minus.time[minus_first + i];
        if (std::fabs(t - other) > slack * period)
            throw Error("the compare at " + nanoseconds(t) + " in the plus run has no partner in the minus run");
        bool missing = i == 0 ? t - kick > (1.0 + slack) * period
                              : std::fabs(t - plus.time[plus_first + i - 1] - period) > slack * period;
        if (missing)
            throw Error("a compare is missing before " + nanoseconds(t));
        response.push_back(0.5 * (plus.error[plus_first + i] - minus.error[minus_first + i]));
    }

    auto largest = std::max_element(response.begin(), response.end(),
                                    [](double a, double b) { return std::fabs(a) < std::fabs(b); });
    if (!(*largest < 0.0))
        throw Error("fb did not move earlier after the positive kick, so the runs are swapped or the kick missed");

    if (std::fabs(response.front()) < leading * std::fabs(*largest)) {
        char share[16];
        std::snprintf(share, sizeof share, "%.3f", std::fabs(response.front() / *largest));
        throw Error("the first compare after the kick holds " + std::string(share) +
                    " of the response's peak, so the kick came later than " + nanoseconds(kick));
    }

    // the runs are the same deck until the kick
    double before_plus = plus.time[plus_first - 1];
    double before_minus = minus.time[minus_first - 1];
    double before = 0.5 * (plus.error[plus_first - 1] - minus.error[minus_first - 1]);
    if (std::fabs(before_plus - before_minus) > slack * period)
        throw Error("the last compares before the kick are at " + nanoseconds(before_plus) + " and " +
                    nanoseconds(before_minus));
    if (std::fabs(before) > agreement * std::fabs(*largest))
        throw Error("the runs differ by " + std::to_string(2e12 * before) +
                    " ps at the compare before the kick, against a response of " +
                    std::to_string(1e12 * std::fabs(*largest)) + " ps");
    return response;
}

double pole_bandwidth(double pole, double reference_hz)
{
    if (!(pole > 0.0 && pole < 1.0))
        throw Error("pole " + std::to_string(pole) + " is outside (0, 1)");
    return -std::log(pole) * reference_hz / (2.0 * pi);
}

double closed_loop_bandwidth(const LoopResponse& loop, double reference_hz)
{
    // the first fall through -3 dB, past any peaking, then bisection
    const double target = 1.0 / std::sqrt(2.0);
    const int steps = 4000;
    double below = -1.0;
    for (int k = 1; k <= steps; ++k) {
        double theta = pi * k / steps;
        if (magnitude(loop, theta) < target) {
            below = theta;
            break;
        }
    }
    if (below < 0.0)
        throw Error("the closed loop stays above -3 dB up to half the reference rate");
    double above = below - pi / steps;
    for (int k = 0; k < 60; ++k) {
        double middle = 0.5 * (above + below);
        (magnitude(loop, middle) < target ? below : above) = middle;
    }
    return 0.5 * (above + below) * reference_hz / (2.0 * pi);
}

}
