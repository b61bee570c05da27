#pragma once

#include "settling.hpp"

#include <cstddef>
#include <vector>

namespace measure {

// A first-order loop whose line delay follows the control through one lag a per reference cycle:
// e[n+2] = (1 + a - g (1 - a)) e[n+1] - a e[n], with the per-cycle gain g.
struct LoopResponse {
    double gain;
    double lag_pole;
    double dominant_pole;
    double fast_pole;
    double rms;
    std::size_t points;
};

// fits the loop to a response from its first sample after a control step up to its last sample
// above floor times its largest magnitude
LoopResponse fit_response(const std::vector<double>& response, double floor = 0.02);

// half the difference of two runs kicked with opposite charges on the control, at every compare
// after the kick; the runs must agree before it and hold the same compares after it. A positive
// charge shortens the line, so the difference must be negative at its largest.
std::vector<double> kick_difference(const Trajectory& plus, const Trajectory& minus, double kick,
                                    double period);

// -ln(pole) fref / 2 pi
double pole_bandwidth(double pole, double reference_hz);

// -3 dB frequency of the closed loop from the reference phase to the line's output phase
double closed_loop_bandwidth(const LoopResponse& loop, double reference_hz);

}
