#include "check.hpp"
#include "analysis.hpp"
#include "experiments.hpp"

#include <cmath>
#include <cstdio>
#include <sstream>
#include <string>
#include <vector>

using namespace model;

namespace {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;

std::string cases = "tests/cases/model";
using checks::check;
using checks::check_near;

template <typename Action>
void check_throws(const std::string& name, Action action)
{
    try {
        action();
    } catch (const Error&) {
        check(true, name);
        return;
    }
    check(false, name, "no error");
}

// every band the same straight line from 0.2 V to 0.5 V
std::string synthetic(double slow, double fast, double current, double capacitor)
{
    std::ostringstream text;
    text << "corner = test\nvdd = 0.7\nvctrl_v = 0.2 0.5\nwindow_v = 0.2 0.5\n";
    for (int band = 0; band < band_count; ++band)
        text << "delay_band" << band << "_s = " << slow << " " << fast << "\n";
    text << "pump_up_a = " << current << " " << current << "\n";
    text << "pump_down_a = " << current << " " << current << "\n";
    text << "capacitor_f = " << capacitor << "\nline_lag_s = 0\nlaunch_lead_s = 0\n";
    text << "pfd_reset_s = 5e-11\npfd_offset_s = 0\nrace_threshold_s = 0\nlock_window_s = 2.5e-11\n";
    text << "hold_fast_v = 0.45\nhold_slow_v = 0.2\nhold_tau_s = 5e-9\nrefmon_trip_s = 4e-9\n";
    text << "trim_rise_s =";
    for (int code = 0; code < code_count; ++code)
        text << " " << (20 + 0.5 * code) * ps;
    text << "\ntrim_fall_s =";
    for (int code = 0; code < code_count; ++code)
        text << " " << (20 + 0.5 * code) * ps;
    text << "\nedge_offset_s = 0 0 0 0 0 0 0 0\ndetector_slope_v_per_s = 1e9\ndetector_offset_v = 0\n";
    text << "detector_offset_after_high_v = 0\noffset_step_v = 0.002\n";
    text << "detector_noise_v = 0\nselect_threshold_s = 0 0 0 0\nclock_to_output_s = 1.5e-10\n";
    return text.str();
}

std::string without(const std::string& text, const std::string& key)
{
    std::istringstream lines(text);
    std::string result;
    for (std::string line; std::getline(lines, line);)
        if (line.rfind(key + " ", 0) != 0)
            result += line + "\n";
    return result;
}

std::string replaced(const std::string& text, const std::string& key, const std::string& value)
{
    return without(text, key) + key + " = " + value + "\n";
}

// without a lag a leading step gives e(n+1) = (1 - K) e(n), K = |dD/dv| I / C
void test_bandwidth()
{
    Parameters p = parse_parameters(synthetic(1.15e-9, 0.85e-9, 50e-6, 0.5e-12), "bandwidth");
    BandwidthPoint point = measure_bandwidth(p, 1 * ns, 0, 3 * ps);
    check_near("dominant pole with K = 0.1", point.dominant_pole, 0.9, 0.003);
    check_near("gain with K = 0.1", point.gain, 0.1, 0.003);
    check_near("the whole charge on the next edge of a leading step", point.flight_share, 1.0, 0.003);
    check_near("bandwidth with K = 0.1 (MHz)", point.bandwidth / 1e6, 16.77, 0.6);
    check_near("closed loop -3 dB with K = 0.1 (MHz)", point.closed_loop_3db / 1e6, 16.79, 0.6);
    check_near("no static error without offset or mismatch (ps)", point.static_error / ps, 0.0, 0.05);

    Parameters doubled = parse_parameters(synthetic(1.15e-9, 0.85e-9, 100e-6, 0.5e-12), "bandwidth doubled");
    check_near("dominant pole with K = 0.2", measure_bandwidth(doubled, 1 * ns, 0, 3 * ps).dominant_pole, 0.8, 0.003);

    Parameters offset = parse_parameters(replaced(synthetic(1.15e-9, 0.85e-9, 50e-6, 0.5e-12), "pfd_offset_s", "2e-12"),
                                         "offset");
    check_near("up charge of 2 ps settles 2 ps early (ps)", measure_bandwidth(offset, 1 * ns, 0, 3 * ps).static_error / ps,
               -2.0, 0.1);
}

// the synthetic line of 3 ns at 0.2 V and 2 ns at 0.5 V, pfd off, with vctrl forced from 0.35 to 0.2 V at 0.5 ns
struct ForcedStep {
    static LogicOutputs outputs()
    {
        LogicOutputs idle = closed_loop(0);
        idle.pfd_en = false;
        return idle;
    }

    static Scenario scenario()
    {
        Scenario forced;
        forced.reference.period_s = 1 * ns;
        forced.start_vctrl_v = 0.35;
        forced.force_start_s = 0.5 * ns;
        forced.force_length_s = 1.0;
        forced.force_level_v = 0.2;
        return forced;
    }

    explicit ForcedStep(const Parameters& p) : logic(outputs()), loop(p, scenario(), logic) {}

    FixedLogic logic;
    Loop loop;
};

// Arrival of an edge launched at 0 on the synthetic line (3 ns at 0.2 V to 2 ns at 0.5 V) when vctrl steps
// from 0.35 to 0.2 V at 0.5 ns and the line's control follows it through tau, by fine integration of the
// line's rate
double lagged_arrival(double tau)
{
    const double step = 1e-14;
    double progress = 0.0;
    double t = 0.0;
    while (progress < 1.0) {
        double line = t < 0.5 * ns ? 0.35 : 0.2 + 0.15 * (tau > 0.0 ? std::exp(-(t - 0.5 * ns) / tau) : 0.0);
        progress += step / (3.0 * ns - (line - 0.2) / 0.3 * ns);
        t += step;
    }
    return t;
}

void test_lag()
{
    // a lag far under the period leaves the loop's pole where it was
    Parameters short_lag = parse_parameters(replaced(synthetic(1.15e-9, 0.85e-9, 50e-6, 0.5e-12), "line_lag_s", "8e-12"),
                                            "short lag");
    check_near("dominant pole with an 8 ps lag", measure_bandwidth(short_lag, 1 * ns, 0, 3 * ps).dominant_pole, 0.9,
               0.003);

    // the line's vctrl after a forced step, and the share of the line ahead of an edge in flight
    for (double tau : {0.5 * ns, 1.0 * ns}) {
        std::ostringstream lag;
        lag << tau;
        Parameters p = parse_parameters(replaced(synthetic(3.0e-9, 2.0e-9, 50e-6, 0.5e-12), "line_lag_s", lag.str()),
                                        "step");
        ForcedStep step(p);
        Loop& loop = step.loop;
        loop.run_until(1.5 * ns);
        check_near("line vctrl one second after the step, tau " + lag.str() + " s (V)", loop.line_vctrl(),
                   0.2 + 0.15 * std::exp(-1 * ns / tau), 1e-6);
        check_near("pump vctrl takes the step at once (V)", loop.vctrl(), 0.2, 1e-9);
        loop.run_until(5 * ns);
        if (loop.feedback_times.empty()) {
            check(false, "edges leave the lagged line");
            continue;
        }
        check_near("edge in flight through the lag, tau " + lag.str() + " s (ns)", loop.feedback_times[0] / ns,
                   lagged_arrival(tau) / ns, 1e-3);
    }
    // the longer lag keeps the line fast for longer
    check(lagged_arrival(0.5 * ns) - lagged_arrival(1.0 * ns) > 0.05 * ns, "twice the lag shows in the arrival",
          std::to_string((lagged_arrival(0.5 * ns) - lagged_arrival(1.0 * ns)) / ns));
}

void test_race()
{
    Parameters p = parse_parameters(synthetic(1.15e-9, 0.85e-9, 50e-6, 0.5e-12), "race");
    DelayLine line(p);
    LogicOutputs outputs = closed_loop(0);
    outputs.pfd_en = false;
    outputs.arm = true;
    for (double offset : {-3 * ps, 3 * ps}) {
        FixedLogic logic(outputs);
        Scenario scenario;
        scenario.reference.period_s = 1 * ns;
        scenario.start_vctrl_v = line.vctrl_for(0, 1 * ns + offset);
        Loop loop(p, scenario, logic);
        loop.run_until(5 * ns);
        check(loop.late() == (offset > 0.0), "race at D = T " + std::string(offset > 0.0 ? "+" : "-") + " 3 ps",
              loop.late() ? "late" : "early");
        check_near("race launch on the first reference rise (ns)", loop.race_launch_time() / ns, 0.0, 1e-6);
    }
}

// without the search, a line started near 2T pairs each reference with the edge launched two periods before
void test_harmonic()
{
    Parameters p = parse_parameters(synthetic(2.0e-9, 1.4e-9, 25e-6, 0.5e-12), "harmonic");
    DelayLine line(p);
    double period = 0.8 * ns;
    LogicOutputs outputs = closed_loop(0);
    outputs.pfd_en = false;
    FixedLogic logic(outputs);
    Scenario scenario;
    scenario.reference.period_s = period;
    scenario.start_vctrl_v = line.vctrl_for(0, 2 * period - 20 * ps);
    Loop loop(p, scenario, logic);
    loop.run_until(10 * period);
    logic.outputs().pfd_en = true;
    loop.drive(logic.outputs());
    loop.run_until(3000 * ns);
    check_near("harmonic start locks at 2T (ps)", loop.line_delay() / ps, 2 * period / ps, 1.0);
    check_near("harmonic lock shows no phase error (ps)", loop.compares.back().error / ps, 0.0, 1.0);
}

void test_in_flight()
{
    Parameters p = parse_parameters(synthetic(3.0e-9, 2.0e-9, 50e-6, 0.5e-12), "flight");
    ForcedStep step(p);
    Loop& loop = step.loop;
    loop.run_until(2.4 * ns);
    check(loop.launch_times.size() == 3 && loop.feedback_times.empty(), "three edges in flight at once");
    loop.run_until(6 * ns);
    check(loop.feedback_times.size() >= 2, "edges leave the line");
    if (loop.feedback_times.size() >= 2) {
        // a fifth of the line behind it at 2.5 ns, four fifths ahead at 3 ns
        check_near("edge in flight takes the new delay for the line ahead of it (ns)", loop.feedback_times[0] / ns,
                   0.5 + 0.8 * 3.0, 1e-6);
        check_near("edge launched after the change takes the new delay (ns)", loop.feedback_times[1] / ns, 4.0, 1e-6);
    }

    // with a lead of 0.5 ns the flight is 3 ns, a third of it behind the edge at the change, and the two
    // thirds ahead take 3.5 ns at the new delay
    Parameters led = parse_parameters(replaced(synthetic(3.0e-9, 2.0e-9, 50e-6, 0.5e-12), "launch_lead_s", "5e-10"),
                                      "lead");
    ForcedStep led_step(led);
    Loop& led_loop = led_step.loop;
    led_loop.run_until(6 * ns);
    check(led_loop.feedback_times.size() >= 2, "edges leave the line with a lead");
    if (led_loop.feedback_times.size() >= 2) {
        check_near("edge in flight with a lead (ns)", led_loop.feedback_times[0] / ns, 0.5 + 3.5 * 2.0 / 3.0, 1e-6);
        check_near("edge after the change with a lead (ns)", led_loop.feedback_times[1] / ns, 4.0, 1e-6);
    }
}

// line n falls n/8 of the line after each launch, the even lines half a period later, and takes
// its code at the second fall after apply rises
void test_code_timing()
{
    Parameters p = parse_parameters(synthetic(1.15e-9, 0.85e-9, 50e-6, 0.5e-12), "code timing");
    DelayLine line(p);
    LogicOutputs outputs = closed_loop(0);
    outputs.pfd_en = false;
    FixedLogic logic(outputs);
    Scenario scenario;
    scenario.reference.period_s = 1 * ns;
    scenario.start_vctrl_v = line.vctrl_for(0, 1 * ns);
    Loop loop(p, scenario, logic);
    loop.run_until(20.3 * ns);
    check(loop.line_codes() == uniform_codes(16), "trim registers start at mid-code");

    logic.outputs().codes = uniform_codes(24);
    logic.outputs().apply = true;
    loop.drive(logic.outputs());
    struct Load {
        int tap;
        double before;
        double after;
    };
    for (Load load : {Load{8, 21.45, 21.55}, Load{2, 21.7, 21.8}, Load{4, 21.95, 22.05}, Load{1, 22.1, 22.15}}) {
        std::string tap = "tap " + std::to_string(load.tap);
        loop.run_until(load.before * ns);
        std::string code = std::to_string(loop.line_code(load.tap));
        check(loop.line_code(load.tap) == 16, tap + " holds its code before its second fall", code);
        loop.run_until(load.after * ns);
        code = std::to_string(loop.line_code(load.tap));
        check(loop.line_code(load.tap) == 24, tap + " takes the code at its second fall", code);
    }
    loop.run_until(24.3 * ns);
    check(loop.line_codes() == uniform_codes(24), "every line takes the code while apply is high");

    logic.outputs().apply = false;
    loop.drive(logic.outputs());
    loop.run_until(25.3 * ns);
    logic.outputs().codes = uniform_codes(9);
    loop.drive(logic.outputs());
    loop.run_until(40 * ns);
    check(loop.line_codes() == uniform_codes(24), "a code staged with apply low is not taken");
}

void test_parameters()
{
    std::string good = synthetic(1.15e-9, 0.85e-9, 50e-6, 0.5e-12);
    Parameters p = parse_parameters(good, "good");
    check_near("capacitor read", p.capacitor_f, 0.5e-12, 1e-18);
    check_throws("missing key", [&] { parse_parameters(without(good, "capacitor_f"), "missing"); });
    check_throws("garbled value", [&] { parse_parameters(replaced(good, "capacitor_f", "0.5pF"), "garbled"); });
    check_throws("short trim table", [&] { parse_parameters(replaced(good, "trim_rise_s", "1e-12 2e-12"), "short"); });
    check_throws("falling vctrl table", [&] { parse_parameters(replaced(good, "vctrl_v", "0.5 0.2"), "falling"); });
    check_throws("line without an equals sign", [&] { parse_parameters(good + "capacitor 1\n", "bare"); });
    check_throws("missing key in a file", [&] { read_parameters(cases + "/missing_key.params"); });
    check_throws("garbled value in a file", [&] { read_parameters(cases + "/garbled.params"); });
    check_throws("missing file", [&] { read_parameters(cases + "/no_such.params"); });

    // loop scope
    Parameters loop = parse_parameters(without(without(good, "trim_rise_s"), "detector_slope_v_per_s"), "loop", Scope::loop);
    check_near("capacitor read in loop scope", loop.capacitor_f, 0.5e-12, 1e-18);
    check_throws("missing trim table in the whole scope",
                 [&] { parse_parameters(without(good, "trim_rise_s"), "whole"); });
    check_throws("missing pump table in loop scope", [&] { parse_parameters(without(good, "pump_up_a"), "loop", Scope::loop); });
    check_throws("missing refmon trip in loop scope",
                 [&] { parse_parameters(without(good, "refmon_trip_s"), "loop", Scope::loop); });
    check_throws("missing line lag", [&] { parse_parameters(without(good, "line_lag_s"), "whole"); });
    check_throws("missing line lag in loop scope",
                 [&] { parse_parameters(without(good, "line_lag_s"), "loop", Scope::loop); });
    check_throws("negative line lag", [&] { parse_parameters(replaced(good, "line_lag_s", "-1e-12"), "negative"); });
    check_throws("missing launch lead", [&] { parse_parameters(without(good, "launch_lead_s"), "whole"); });
    check_throws("negative launch lead",
                 [&] { parse_parameters(replaced(good, "launch_lead_s", "-1e-12"), "negative"); });
    for (const char* corner : {"tt", "ss", "ff"}) {
        try {
            Parameters set = read_parameters(cases + "/" + corner + ".params");
            check(set.corner == corner, std::string("parameter set ") + corner, set.corner);
        } catch (const Error& error) {
            check(false, std::string("parameter set ") + corner, error.what());
        }
    }
}

void test_output_cycles()
{
    Parameters p = parse_parameters(synthetic(1.15e-9, 0.85e-9, 50e-6, 0.5e-12), "cycles");
    LogicOutputs outputs = closed_loop(0);
    std::array<double, 8> none{};
    double period = 1 * ns;
    OutputCycles cycles = output_cycles(p, outputs, period + 8 * ps, period, none);
    for (int k = 0; k < 3; ++k)
        check_near("cycle " + std::to_string(k) + " is T/4 + e/4 (ps)", cycles.cycle[k] / ps, 252.0, 1e-6);
    check_near("wrap cycle is T/4 - 3e/4 (ps)", cycles.cycle[3] / ps, 244.0, 1e-6);
    check_near("peak period error (ps)", cycles.peak_period_error(period) / ps, 6.0, 1e-6);

    // a longer rise code at rise 1 lengthens cycle 0 and shortens cycle 1
    outputs.codes = uniform_codes(16) + (std::uint64_t{2} << 15);
    OutputCycles trimmed = output_cycles(p, outputs, period, period, none);
    check_near("rise code of tap 4 lengthens cycle 0 (ps)", trimmed.cycle[0] / ps, 251.0, 1e-6);
    check_near("rise code of tap 4 shortens cycle 1 (ps)", trimmed.cycle[1] / ps, 249.0, 1e-6);
    check_near("high phase 0 (ps)", trimmed.high[0] / ps, 125.0, 1e-6);
    check_near("high phase 1 (ps)", trimmed.high[1] / ps, 124.0, 1e-6);
}

void test_detector()
{
    Parameters p = parse_parameters(synthetic(1.15e-9, 0.85e-9, 50e-6, 0.5e-12), "detector");
    std::array<double, 8> none{};
    double period = 1 * ns;
    LogicOutputs outputs = closed_loop(0);
    CycleDetector detector(p, 1);
    for (int select = 0; select < 4; ++select) {
        outputs.select = select;
        detector.charge(outputs);
        bool decision = detector.decide(period + 8 * ps, period, none);
        check(decision == (select != 3), "period decision of select " + std::to_string(select));
    }

    detector.slip();
    outputs.select = 2;
    detector.charge(outputs);
    check(!detector.decide(period + 8 * ps, period, none), "after a slip select 2 measures the wrap cycle");
    detector.align();
    check(detector.decide(period + 8 * ps, period, none), "align restores select 2");

    outputs.mode = zero_mode;
    outputs.offset = 31;
    detector.charge(outputs);
    check(!detector.decide(period + 8 * ps, period, none), "zero mode below mid offset code");
    outputs.offset = 33;
    detector.charge(outputs);
    check(detector.decide(period + 8 * ps, period, none), "zero mode above mid offset code");

    // offsets of opposite sign after a low and a high decision make the decisions alternate
    p.detector_offset_v = 1e-3;
    p.detector_offset_after_high_v = -1e-3;
    CycleDetector held(p, 1);
    outputs.offset = 32;
    held.charge(outputs);
    for (int round = 0; round < 4; ++round)
        check(held.decide(period, period, none) == (round % 2 == 0), "offset follows the held decision, round "
              + std::to_string(round));
}

void test_ref_monitor()
{
    Parameters p = parse_parameters(synthetic(1.15e-9, 0.85e-9, 50e-6, 0.5e-12), "refmon");
    FixedLogic logic(closed_loop(0));
    Scenario scenario;
    scenario.reference.period_s = 1 * ns;
    scenario.reference.stop_time_s = 10.5 * ns;
    scenario.reference.stop_length_s = 50 * ns;
    scenario.start_vctrl_v = 0.35;
    Loop loop(p, scenario, logic);
    loop.run_until(13.9 * ns);
    check(!loop.lost(), "lost stays low before the trip time");
    loop.run_until(14.1 * ns);
    check(loop.lost(), "lost rises at the trip time");
    loop.run_until(61.1 * ns);
    check(!loop.lost(), "lost falls at the next reference rise");
    check_near("reference returns on its grid (ns)", loop.reference_times.back() / ns, 61.0, 1e-6);
}

void test_hold_levels()
{
    Parameters p = parse_parameters(synthetic(1.15e-9, 0.85e-9, 50e-6, 0.5e-12), "hold levels");
    LogicOutputs held = closed_loop(0);
    held.pfd_en = false;
    held.hold_fast = true;
    FixedLogic logic(held);
    Scenario scenario;
    scenario.reference.period_s = 1 * ns;
    scenario.start_vctrl_v = 0.3;
    scenario.hold_levels_up_s = 100 * ns;
    Loop loop(p, scenario, logic);
    loop.run_until(99 * ns);
    check(loop.vctrl() < 0.01, "fast hold pulls to 0 V before the levels are up", std::to_string(loop.vctrl()));
    loop.run_until(200 * ns);
    check_near("fast hold pulls to its level after (V)", loop.vctrl(), 0.45, 1e-3);

    ChargePump pump(p, 0.3);
    pump.set_hold(Hold::slow);
    pump.set_levels_up(false);
    pump.advance(5e-9);
    check_near("one time constant toward 0 V (V)", pump.vctrl(), 0.3 * std::exp(-1.0), 1e-6);
    pump.set_levels_up(true);
    pump.advance(5e-9);
    check_near("one time constant toward the slow level (V)", pump.vctrl(),
               0.2 + (0.3 * std::exp(-1.0) - 0.2) * std::exp(-1.0), 1e-6);
}

void test_missing_edges()
{
    ReferenceSettings settings;
    settings.period_s = 1 * ns;
    settings.stop_time_s = 10.5 * ns;
    settings.stop_length_s = 2 * ns;
    Reference reference(settings);
    std::vector<double> times;
    for (int n = 0; n < 14; ++n)
        times.push_back(reference.next());
    check_near("edge before the gap (ns)", times[10] / ns, 10.0, 1e-9);
    check_near("first edge after two missing (ns)", times[11] / ns, 13.0, 1e-9);
    check_near("grid kept after the gap (ns)", times[13] / ns, 15.0, 1e-9);
}

void test_lock_detector()
{
    auto run = [](const std::vector<double>& errors) {
        LockDetector detector(25 * ps);
        bool always = true;
        for (std::size_t n = 0; n < errors.size(); ++n) {
            double reference = (n + 1) * ns;
            if (errors[n] < 0.0) {
                detector.feedback(reference + errors[n]);
                detector.reference(reference);
            } else {
                detector.reference(reference);
                detector.feedback(reference + errors[n]);
            }
            if (n > 0)
                always = always && detector.window();
        }
        return always;
    };
    check(run({10 * ps, 10 * ps, 10 * ps}), "window holds 10 ps late");
    check(run({-10 * ps, -10 * ps, -10 * ps}), "window holds 10 ps early");
    check(run({-3 * ps, 3 * ps, -3 * ps, 3 * ps, -3 * ps}), "window holds through alternating signs");
    check(!run({30 * ps, 30 * ps}), "window clear 30 ps late");
    check(!run({-30 * ps, -30 * ps}), "window clear 30 ps early");

    LockDetector empty(25 * ps);
    empty.reference(1 * ns);
    empty.feedback(1 * ns + 5 * ps);
    check(empty.window(), "window set by one close edge");
    empty.reference(2 * ns);
    empty.reference(3 * ns);
    check(!empty.window(), "window clear when the line is empty");
}

void test_analysis()
{
    std::vector<Compare> settling = {{1 * ns, 9 * ps}, {2 * ns, -6 * ps}, {3 * ns, 4 * ps}, {4 * ns, -3 * ps}};
    check_near("settle time after the last large error (ns)", settle_time(settling, 0.0, 5 * ps) / ns, 3.0, 1e-9);
    std::vector<Compare> unsettled = {{1 * ns, 1 * ps}, {2 * ns, 6 * ps}};
    check(settle_time(unsettled, 0.0, 5 * ps) < 0.0, "no settle time when the last error is large");

    Extremes rising = extremes({10.0, 30.0});
    Extremes falling = extremes({30.0, 10.0});
    check(rising.min == 10.0 && rising.max == 30.0 && rising.max_index == 1, "extremes in rising order");
    check(falling.min == 10.0 && falling.max == 30.0 && falling.max_index == 0, "extremes in falling order");
    check_throws("no extremes of nothing", [] { extremes({}); });

    std::array<double, 8> one = stage_spread(3, 1 * ps);
    std::array<double, 8> two = stage_spread(3, 2 * ps);
    check_near("stage spread locked on tap 8 (ps)", one[7] / ps, 0.0, 1e-9);
    check_near("stage spread scales with sigma (ps)", two[2] / ps, 2 * one[2] / ps, 1e-9);
    bool moved = false;
    for (double tap : one)
        moved = moved || std::fabs(tap) > 0.01 * ps;
    check(moved, "stage spread moves the taps");

    check_near("median of the worst of two", median_of_worst({1.0, 5.0, 9.0, 2.0, 3.0, 4.0}, 2), 5.0, 1e-12);
    check_near("median of the worst, other order", median_of_worst({5.0, 1.0, 2.0, 9.0, 4.0, 3.0}, 2), 5.0, 1e-12);
    check_near("median of an even count of groups", median_of_worst({1.0, 7.0, 3.0, 2.0}, 1), 2.5, 1e-12);
    check_throws("no median of fewer values than a group", [] { median_of_worst({1.0}, 2); });
}

}

int main(int argc, char** argv)
{
    if (argc > 1)
        cases = argv[1];

    try {
        test_parameters();
        test_analysis();
        test_output_cycles();
        test_detector();
        test_race();
        test_lock_detector();
        test_in_flight();
        test_code_timing();
        test_ref_monitor();
        test_hold_levels();
        test_missing_edges();
        test_bandwidth();
        test_lag();
        test_harmonic();
    } catch (const std::exception& error) {
        ++checks::failed;
        std::printf("FAIL unexpected error: %s\n", error.what());
    }

    return checks::report();
}
