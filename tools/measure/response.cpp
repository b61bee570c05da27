#include "response.hpp"

#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <string>

namespace measure {

namespace {

constexpr double pi = 3.14159265358979323846;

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
