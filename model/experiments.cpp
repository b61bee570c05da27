#include "experiments.hpp"

#include "analysis.hpp"
#include "response.hpp"

#include <cmath>

namespace model {

LogicOutputs closed_loop(int band)
{
    LogicOutputs outputs;
    outputs.en = true;
    outputs.pfd_en = true;
    outputs.band = band;
    outputs.codes = uniform_codes(16);
    outputs.offset = 32;
    outputs.detector_resetb = true;
    return outputs;
}

BandwidthPoint measure_bandwidth(const Parameters& parameters, double period, int band, double step)
{
    DelayLine line(parameters);
    double vctrl = line.vctrl_for(band, period);
    if (vctrl < 0.0)
        throw Error("band " + std::to_string(band) + " does not reach " + std::to_string(period * 1e12) + " ps");

    // the pfd is enabled once the first edge is in the line, as the sequencer enables it, because a pfd
    // enabled with the line empty pumps up for a whole period and the edges in flight take that charge
    LogicOutputs outputs = closed_loop(band);
    outputs.pfd_en = false;
    FixedLogic logic(outputs);
    Scenario scenario;
    scenario.start_vctrl_v = vctrl;
    scenario.reference.period_s = period;
    Loop loop(parameters, scenario, logic);
    loop.run_until(1.5 * period);
    logic.outputs().pfd_en = true;
    loop.drive(logic.outputs());
    loop.run_until(400.5 * period);

    // a reference phase step passes straight through the line, so the step is made in the line delay
    BandwidthPoint point;
    point.band = band;
    point.period = period;
    point.static_error = mean_error(loop.compares, 300.0 * period, 400.0 * period);
    // The step moves the error away from zero, because the charge of a late fb lands after the next launch
    // and that of an early one before it, so a response through zero would mix the two loops.
    double away = point.static_error > 0.1e-12 ? step : -step;
    double stepped = line.vctrl_for(band, loop.line_delay() + away);
    if (stepped < 0.0)
        throw Error("band " + std::to_string(band) + " has no room for the step");
    loop.set_vctrl(stepped);
    loop.run_until(800.0 * period);

    // the first compare after the step is that of the edge launched at 401 periods
    std::vector<double> deviations;
    for (const Compare& compare : loop.compares)
        if (compare.time >= 401.5 * period)
            deviations.push_back(compare.error - point.static_error);
    measure::LoopResponse response = measure::fit_response(deviations);
    point.gain = response.gain;
    point.flight_share = response.flight_share;
    point.dominant_pole = response.dominant_pole;
    point.bandwidth = measure::pole_bandwidth(response.dominant_pole, 1.0 / period);
    point.closed_loop_3db = measure::closed_loop_bandwidth(response, 1.0 / period);
    return point;
}

std::vector<CycleError> cycle_errors(const Loop& loop)
{
    std::vector<CycleError> errors;
    const std::vector<double>& feedback = loop.feedback_times;
    std::size_t next = 0;
    if (feedback.empty())
        return errors;
    // rises before the first edge leaves the line have no phase error
    double first = feedback.front() - 0.5 * loop.period();
    for (std::size_t n = 0; n < loop.reference_times.size(); ++n) {
        double t = loop.reference_times[n];
        if (t < first)
            continue;
        while (next + 1 < feedback.size() && feedback[next + 1] <= t)
            ++next;
        double best = feedback[next] - t;
        if (next + 1 < feedback.size() && std::fabs(feedback[next + 1] - t) < std::fabs(best))
            best = feedback[next + 1] - t;
        errors.push_back(CycleError{static_cast<long>(n), t, best});
    }
    return errors;
}

StartResult run_start(Loop& loop, double end)
{
    StartResult result;
    loop.on_apply = [&](Loop& running, const LogicOutputs& before, const LogicOutputs& after) {
        if (after.locked && !before.locked)
            result.locked_time = running.now();
        if (after.cal_done && !before.cal_done && result.locked_time >= 0.0)
            result.calibration_time = running.now() - result.locked_time;
    };

    const double chunk = 100e-9;
    while (loop.now() < end) {
        loop.run_until(std::min(end, loop.now() + chunk));
        const LogicOutputs& outputs = loop.outputs();
        if (outputs.cal_done || outputs.cal_fail || outputs.no_band)
            break;
    }
    // settle a little past the end of calibration for the lock figure
    loop.run_until(loop.now() + 200e-9);

    const LogicOutputs& outputs = loop.outputs();
    result.locked = outputs.locked;
    result.cal_done = outputs.cal_done;
    result.cal_fail = outputs.cal_fail;
    result.band = outputs.band;
    result.vctrl = loop.vctrl();
    for (int tap = 1; tap <= 8; ++tap)
        result.codes[tap - 1] = loop.line_code(tap);
    result.period_error = loop.cycles().peak_period_error(loop.period());
    if (!loop.compares.empty()) {
        double last = loop.compares.back().time;
        result.static_error = mean_error(loop.compares, last - 100e-9, last);
    }
    double settled = settle_time(loop.compares, 0.0, lock_limit);
    if (settled >= 0.0 && result.locked)
        result.lock_time = settled - loop.reset_release();
    return result;
}

}
