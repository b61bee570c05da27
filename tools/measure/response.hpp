#pragma once

#include "settling.hpp"

#include <cstddef>
#include <vector>

namespace measure {

// A first-order loop in which the charge of compare n moves the edge then in the line by the share f
// of the line ahead of it and every later edge by the whole: e[n+2] = (1 - g f) e[n+1] - g (1 - f) e[n],
// with the per-cycle gain g. A loop whose charge lands before the next launch has f = 1 and one pole.
struct LoopResponse {
    double gain;
    double flight_share;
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
