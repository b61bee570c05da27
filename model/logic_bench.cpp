#include "analysis.hpp"
#include "experiments.hpp"
#include "verilated_logic.hpp"

#include "Vsendclock_logic.h"
#include "Vsendclock_logic___024root.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <deque>
#include <functional>
#include <random>
#include <sstream>
#include <string>
#include <vector>

using namespace model;

namespace {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;
constexpr double us = 1e-6;

// registers
constexpr int control_address = 0x0;
constexpr int status_address = 0x1;
constexpr int band_address = 0x2;
constexpr int offset_address = 0x3;
constexpr int range_address = 0x4;
constexpr int code_address = 0x8;

constexpr int enable_bit = 1 << 0;
constexpr int hold_on_loss_bit = 1 << 1;
constexpr int restart_bit = 1 << 2;
constexpr int manual_band_bit = 1 << 3;
constexpr int manual_codes_bit = 1 << 4;
constexpr int skip_calibration_bit = 1 << 5;

constexpr int status_locked = 1 << 0;
constexpr int status_loss_of_lock = 1 << 1;
constexpr int status_cal_done = 1 << 3;
constexpr int status_cal_fail = 1 << 4;
constexpr int status_cal_limit = 1 << 7;

constexpr int search_address = 0x6;
constexpr int search_band_refused = 1 << 0;
constexpr int search_held = 1 << 1;

constexpr int rounds_address = 0x5;
constexpr int round_limit = 42;

constexpr double lock_time_limit = 1.5e-6;
constexpr double calibration_time_limit = 8e-6;
// 7 us at 0.875 GHz
constexpr long calibration_budget_cycles = 1531;
constexpr double slowest_rate = 0.875e9;
constexpr double at_period = 10e-12;
constexpr int statistic_draws = 200;
constexpr double end_rates[] = {0.875e9, 1.25e9};

struct Corner {
    std::string name;
    Parameters parameters;
};

// holds the round counter at zero, so that neither the settle test nor the round limit ends calibration
class EndlessCalibration : public VerilatedLogic {
public:
    LogicOutputs clock(const LogicInputs& inputs) override
    {
        LogicOutputs outputs = VerilatedLogic::clock(inputs);
        unsigned char& rounds = top().rootp->sendclock_logic__DOT__rounds;
        if (rounds != 0) {
            ++total;
            rounds = 0;
        }
        return outputs;
    }

    int total = 0;
};

// forces the duty decisions of falls 0 and 1 into move patterns of period four that never net to zero
// in the same pair of rounds, so calibration can only end at its round limit
class UnsettledDuty : public VerilatedLogic {
public:
    LogicOutputs clock(const LogicInputs& inputs) override
    {
        auto& root = *top().rootp;
        bool round_end = root.sendclock_logic__DOT__calibration__DOT__state == 3
                         && root.sendclock_logic__DOT__calibration__DOT__tail
                         && root.sendclock_logic__DOT__calibration__DOT__phase == 1;
        if (round_end) {
            // fall 0 moves +1 +1 -1 -1, fall 1 moves -1 +1 +1 -1, and a duty decision of 1 moves down
            int turn = root.sendclock_logic__DOT__rounds % 4;
            unsigned char& duty = root.sendclock_logic__DOT__calibration__DOT__duty;
            duty = (duty & 4) | (turn >= 2 ? 1 : 0) | (turn == 0 || turn == 3 ? 2 : 0);
        }
        return VerilatedLogic::clock(inputs);
    }
};

std::string number(double value, int digits = 3)
{
    std::ostringstream text;
    text.precision(digits);
    text << value;
    return text.str();
}

// code protocol record of every bench in a case
struct Protocol {
    std::vector<std::string> misses;
    int applies = 0;

    void miss(const std::string& what)
    {
        if (misses.size() < 3)
            misses.push_back(what);
    }
};

Protocol protocol;

// the loop with the logic, the register port and a record of status changes
class Bench {
public:
    Bench(const Parameters& parameters, const Scenario& scenario, VerilatedLogic* logic = nullptr)
        : owned_(logic ? nullptr : new VerilatedLogic), logic_(logic ? *logic : *owned_),
          loop_(parameters, scenario, logic_)
    {
        // the first clocks pass the reset synchronizer, which would drop a write
        loop_.on_clock = [this](Loop& loop, LogicInputs& inputs) {
            if (on_clock)
                on_clock(loop, inputs);
            if (writes_.empty() || loop.logic_clocks() < 4)
                return;
            inputs.reg_addr = writes_.front().first;
            inputs.reg_wdata = writes_.front().second;
            inputs.reg_write = true;
            writes_.pop_front();
        };
        loop_.on_apply = [this](Loop& loop, const LogicOutputs& before, const LogicOutputs& after) {
            record(loop.now(), before, after);
            check_protocol(loop, before, after);
        };
    }

    ~Bench()
    {
        if (loop_.integration_loads() > 0)
            protocol.miss(std::to_string(loop_.integration_loads()) + " codes taken during an integration");
    }

    Loop& loop() { return loop_; }
    const LogicOutputs& outputs() const { return loop_.outputs(); }

    void write(int address, int data) { writes_.emplace_back(address, data); }

    // read data is combinational, so a read needs no clock
    int read(int address)
    {
        LogicInputs inputs = loop_.inputs();
        inputs.reg_addr = address;
        inputs.reg_write = false;
        return logic_.settle(inputs).reg_rdata;
    }

    void run_until(double t) { loop_.run_until(t); }

    bool run_until(const std::function<bool()>& done, double limit)
    {
        while (loop_.now() < limit) {
            loop_.run_until(std::min(limit, loop_.now() + 10 * ns));
            if (done())
                return true;
        }
        return false;
    }

    bool locked_at_period() const
    {
        return outputs().locked && std::fabs(loop_.line_delay() - loop_.period()) < at_period;
    }

    // a case can watch the loop or change the analog inputs before each clk_logic rise
    std::function<void(Loop&, LogicInputs&)> on_clock;

    double first_lock = -1.0;
    double last_lock = -1.0;
    double lock_fall = -1.0;
    double cal_done = -1.0;
    double cal_fail = -1.0;
    double no_band = -1.0;
    double loss_of_lock = -1.0;
    double last_test = -1.0;
    int lock_falls = 0;
    int tests_after_lock = 0;
    int slow_tests = 0;
    std::uint64_t codes_at_lock = 0;
    double rise_mean_low = 99.0;
    double rise_mean_high = -99.0;
    bool calibrating = false;

private:
    void record(double t, const LogicOutputs& before, const LogicOutputs& after)
    {
        if (after.locked && !before.locked) {
            if (first_lock < 0.0)
                first_lock = t;
            last_lock = t;
            codes_at_lock = after.codes;
        }
        if (after.hold_slow && !before.hold_slow)
            ++slow_tests;
        if (!after.locked && before.locked) {
            ++lock_falls;
            lock_fall = t;
        }
        if (after.hold_fast && !before.hold_fast) {
            last_test = t;
            if (first_lock >= 0.0)
                ++tests_after_lock;
        }
        if (after.cal_done && !before.cal_done)
            cal_done = t;
        if (after.cal_fail && !before.cal_fail && cal_fail < 0.0)
            cal_fail = t;
        if (after.no_band && !before.no_band && no_band < 0.0)
            no_band = t;
        if (after.loss_of_lock && !before.loss_of_lock && loss_of_lock < 0.0)
            loss_of_lock = t;

        if (after.detector_resetb)
            calibrating = true;
        if (calibrating) {
            double mean = (after.code(2) + after.code(4) + after.code(6) + after.code(8)) / 4.0;
            rise_mean_low = std::min(rise_mean_low, mean);
            rise_mean_high = std::max(rise_mean_high, mean);
        }
    }

    // staged codes hold while apply is high and in the cycle in which it falls, apply rises on the
    // clock after every change for exactly one cycle, and lines that ran through it hold the codes by its fall
    void check_protocol(const Loop& loop, const LogicOutputs& before, const LogicOutputs& after)
    {
        long clock = loop.logic_clocks();
        auto when = [&] { return " at " + number(loop.now() / us, 4) + " us"; };
        bool changed = after.codes != before.codes;
        bool rise = after.apply && !before.apply;
        bool fall = before.apply && !after.apply;

        if (changed && (before.apply || after.apply))
            protocol.miss("staged codes changed with apply high or falling" + when());
        if (awaiting_apply_ && clock > change_clock_) {
            if (!rise || clock != change_clock_ + 1)
                protocol.miss("no apply on the clock after a code change" + when());
            awaiting_apply_ = false;
        }
        if (changed) {
            change_clock_ = clock;
            awaiting_apply_ = true;
        }
        if (rise) {
            ++protocol.applies;
            rise_clock_ = clock;
            lines_ran_ = before.en && after.en;
        }
        if (fall) {
            if (clock != rise_clock_ + 1)
                protocol.miss("apply high for " + std::to_string(clock - rise_clock_) + " cycles" + when());
            if (lines_ran_ && before.en && loop.line_codes() != after.codes)
                protocol.miss("codes not in place when apply fell" + when());
        }
    }

    long change_clock_ = -1;
    long rise_clock_ = -1;
    bool awaiting_apply_ = false;
    bool lines_ran_ = false;

    std::unique_ptr<VerilatedLogic> owned_;
    VerilatedLogic& logic_;
    Loop loop_;
    std::deque<std::pair<int, int>> writes_;
};

// the case passes when every requirement holds
class Checks {
public:
    void require(bool ok, const std::string& what)
    {
        if (!ok)
            misses_.push_back(what);
    }

    void note(const std::string& what) { notes_.push_back(what); }

    bool passed() const { return misses_.empty(); }

    std::string text() const
    {
        std::string result;
        for (const std::string& part : misses_)
            result += (result.empty() ? "" : "; ") + part;
        for (const std::string& part : notes_)
            result += (result.empty() ? "" : "; ") + part;
        return result;
    }

private:
    std::vector<std::string> misses_;
    std::vector<std::string> notes_;
};

Scenario at_rate(double rate)
{
    Scenario scenario;
    scenario.reference.period_s = 1.0 / rate;
    return scenario;
}

std::string rate_tag(double rate)
{
    return std::to_string(static_cast<int>(std::lround(rate / 1e6)));
}

double trim_step(const Parameters& p)
{
    double rise = (p.trim_rise_s[code_count - 1] - p.trim_rise_s[0]) / (code_count - 1);
    double fall = (p.trim_fall_s[code_count - 1] - p.trim_fall_s[0]) / (code_count - 1);
    return std::max(rise, fall);
}

// one offset-trim step and three sigma of noise, as cycle error
double detector_error(const Parameters& p)
{
    return (p.offset_step_v + 3.0 * p.detector_noise_v) / p.detector_slope_v_per_s;
}

double period_error_limit(const Parameters& p)
{
    return 2.0 * trim_step(p) + detector_error(p);
}

void check_calibration(Checks& checks, const Parameters& p, Bench& bench)
{
    const LogicOutputs& outputs = bench.outputs();
    checks.require(bench.cal_done >= 0.0 && !outputs.cal_fail, "no cal_done");
    if (bench.cal_done >= 0.0 && bench.last_lock >= 0.0) {
        double time = bench.cal_done - bench.last_lock;
        checks.require(time <= calibration_time_limit, "calibration took " + number(time / us) + " us");
        checks.note("calibration " + number(time / us) + " us");
    }
    int low = 31;
    int high = 0;
    for (int tap = 1; tap <= 8; ++tap) {
        low = std::min(low, outputs.code(tap));
        high = std::max(high, outputs.code(tap));
    }
    checks.require(low >= 4 && high <= 27, "codes " + std::to_string(low) + " to " + std::to_string(high));
    double error = bench.loop().cycles().peak_period_error(bench.loop().period());
    double limit = period_error_limit(p);
    checks.require(error <= limit, "period error " + number(error / ps) + " ps over " + number(limit / ps) + " ps");
    checks.note("period error " + number(error / ps) + " ps");
}

void check_locked(Checks& checks, Bench& bench, const std::string& when)
{
    Loop& loop = bench.loop();
    checks.require(bench.outputs().locked, "not locked " + when);
    double offset = loop.line_delay() - loop.period();
    checks.require(std::fabs(offset) < at_period, "line " + number(offset / ps) + " ps from T " + when);
}

bool finished(Bench& bench)
{
    const LogicOutputs& outputs = bench.outputs();
    return outputs.cal_done || outputs.cal_fail || outputs.no_band;
}

// cases

Checks cold_start(const Parameters& p, double rate)
{
    Checks checks;
    Bench bench(p, at_rate(rate));
    bench.run_until([&] { return finished(bench); }, 20 * us);
    bench.run_until(bench.loop().now() + 200 * ns);

    check_locked(checks, bench, "at the end");
    double settled = settle_time(bench.loop().compares, 0.0, lock_limit);
    double lock_time = settled - bench.loop().reset_release();
    checks.require(settled >= 0.0 && lock_time <= lock_time_limit, "lock time " + number(lock_time / us) + " us");
    checks.note("lock " + number(lock_time / us) + " us");
    check_calibration(checks, p, bench);
    return checks;
}

int harmonic_band(const Parameters& p, double period)
{
    DelayLine line(p);
    double middle = 0.5 * (p.window_slow_v + p.window_fast_v);
    int best = -1;
    for (int band = 0; band < band_count; ++band) {
        if (!line.holds(band, 2 * period))
            continue;
        if (best < 0 || std::fabs(line.delay(band, middle) - 2 * period)
                            < std::fabs(line.delay(best, middle) - 2 * period))
            best = band;
    }
    return best;
}

// a manual band on the second harmonic first, then a search from there
Checks harmonic_preset(const Parameters& p, int band)
{
    Checks checks;
    double rate = 1.25e9;
    Bench bench(p, at_rate(rate));

    // the logic refuses a manual band that tests late, so the preset needs a race detector that
    // reads early at the test level and late at the slow level
    bool forced = true;
    bench.on_clock = [&](Loop& loop, LogicInputs& inputs) {
        if (forced)
            inputs.late = loop.outputs().hold_slow;
    };
    bench.write(band_address, band);
    bench.write(control_address, enable_bit | manual_band_bit | skip_calibration_bit);
    bench.run_until(3 * us);
    forced = false;
    double preset = bench.loop().line_delay() / bench.loop().period();
    checks.note("preset band " + std::to_string(band) + " ran at " + number(preset) + " T");
    checks.require(std::fabs(preset - 2.0) < 0.05, "preset did not run at 2T");

    bench.write(control_address, enable_bit | skip_calibration_bit | restart_bit);
    bench.run_until(6 * us);
    check_locked(checks, bench, "after the search");
    checks.require(DelayLine(p).holds(bench.outputs().band, bench.loop().period()), "band does not hold T");
    return checks;
}

Checks no_band_fast(const Parameters& p)
{
    Checks checks;
    double fastest = DelayLine(p).delay(0, p.window_fast_v);
    Bench bench(p, at_rate(1.1 / fastest));
    bench.run_until([&] { return bench.outputs().no_band; }, 3 * us);
    double time = bench.no_band - bench.loop().reset_release();
    checks.require(bench.no_band >= 0.0 && time <= 2 * us, "no_band after " + number(time / us) + " us");
    checks.require(!bench.outputs().locked, "locked");
    checks.note("no_band " + number(time / us) + " us");
    return checks;
}

Checks reference_stop(const Parameters& p)
{
    Checks checks;
    Scenario scenario = at_rate(1.25e9);
    scenario.reference.stop_time_s = 1.0 * us;
    scenario.reference.stop_length_s = 200 * ns;
    scenario.reference.jump_periods = 0.3;
    Bench bench(p, scenario);

    bench.run_until(scenario.reference.stop_time_s);
    double last_rise = bench.loop().reference_times.back();
    checks.require(bench.outputs().locked, "not locked before the stop");
    bench.run_until(scenario.reference.stop_time_s + 100 * ns);
    double fall = bench.lock_fall - last_rise;
    checks.require(bench.lock_fall > last_rise && fall <= 10 * ns, "locked fell " + number(fall / ns) + " ns after the last edge");
    checks.require(!bench.outputs().pfd_en && bench.outputs().hold_fast, "pump not held while stopped");
    checks.note("locked fell " + number(fall / ns) + " ns after the last edge");

    bench.run_until(6 * us);
    checks.require(bench.tests_after_lock > 0, "no search after the return");
    check_locked(checks, bench, "after the return");
    return checks;
}

Checks drift(const Parameters& p, double fraction)
{
    Checks checks;
    Scenario scenario = at_rate(1.0e9);
    scenario.drift_start_s = 1.6 * us;
    scenario.drift_ramp_s = 2 * us;
    scenario.drift_fraction = fraction;
    Bench bench(p, scenario);
    bench.run_until(scenario.drift_start_s);
    check_locked(checks, bench, "before the drift");
    int tests = bench.tests_after_lock;
    int falls = bench.lock_falls;
    bench.run_until(5 * us);
    checks.require(bench.tests_after_lock == tests && bench.lock_falls == falls, "lock lost or band searched again");
    check_locked(checks, bench, "after the drift");
    double v = bench.loop().vctrl();
    checks.require(v >= p.window_slow_v && v <= p.window_fast_v, "vctrl " + number(v) + " V outside the window");
    return checks;
}

Checks slip(const Parameters& p)
{
    Checks checks;
    Scenario scenario = at_rate(1.25e9);
    scenario.slip_time_s = 100 * ns;
    Bench bench(p, scenario);
    bench.run_until(scenario.slip_time_s + 10 * ns);
    checks.require(bench.loop().detector().slips() == 1, "no slip");
    bench.run_until([&] { return bench.outputs().detector_resetb; }, 5 * us);
    checks.require(bench.loop().detector().slips() == 0, "counter not aligned before calibration");
    bench.run_until([&] { return finished(bench); }, 20 * us);
    check_calibration(checks, p, bench);
    return checks;
}

struct SweepPoint {
    bool ok;
    std::string why;
};

SweepPoint sweep_point(const Parameters& p, double rate, double fraction)
{
    Scenario scenario = at_rate(rate);
    scenario.drift_start_s = 1.6 * us;
    scenario.drift_ramp_s = 1 * us;
    scenario.drift_fraction = fraction;
    Bench bench(p, scenario);
    bench.write(control_address, enable_bit | skip_calibration_bit);
    bench.run_until(scenario.drift_start_s);
    if (!bench.locked_at_period())
        return {false, "no lock at D = T"};
    int band = bench.outputs().band;
    int tests = bench.tests_after_lock;
    bench.run_until(3 * us);
    double v = bench.loop().vctrl();
    if (bench.tests_after_lock != tests || bench.outputs().band != band)
        return {false, "searched again"};
    if (!bench.locked_at_period())
        return {false, "lock lost in the drift"};
    if (v < p.window_slow_v || v > p.window_fast_v)
        return {false, "vctrl " + number(v) + " V out of the window"};
    return {true, ""};
}

Checks sweep(const Parameters& p)
{
    Checks checks;
    int points = 0;
    int missed = 0;
    for (double output = 3.5e9; output <= 5.0e9 * 1.0001; output *= 1.01) {
        for (double fraction : {0.03, -0.03}) {
            SweepPoint point = sweep_point(p, output / 4.0, fraction);
            ++points;
            if (point.ok)
                continue;
            if (++missed <= 4)
                checks.require(false, number(output / 1e9, 4) + " GHz drift " + number(fraction * 100) + "%: " + point.why);
        }
    }
    checks.require(missed == 0, std::to_string(missed) + " of " + std::to_string(points) + " points missed");
    checks.note(std::to_string(points) + " points");
    return checks;
}

std::array<double, 8> mismatch(unsigned seed, double sigma)
{
    std::mt19937_64 generator(seed);
    std::normal_distribution<double> gauss;
    std::array<double, 8> taps{};
    for (double& tap : taps)
        tap = sigma * gauss(generator);
    return taps;
}

// comparator threshold after a high decision less that after a low one, as the detector bench measures it
double memory(const Parameters& p)
{
    return p.detector_offset_after_high_v - p.detector_offset_v;
}

void set_offset(Parameters& p, double offset)
{
    double shift = memory(p);
    p.detector_offset_v = offset;
    p.detector_offset_after_high_v = offset + shift;
}

Parameters noisy(Parameters p)
{
    p.detector_noise_v = 0.3 * ps * p.detector_slope_v_per_s;
    set_offset(p, 3e-3);
    return p;
}

Checks calibration(const Parameters& base, double error)
{
    Checks checks;
    Parameters p = noisy(base);
    for (double rate : end_rates) {
        Scenario scenario = at_rate(rate);
        scenario.static_error_s = error;
        scenario.tap_mismatch_s = mismatch(7, 1 * ps);
        scenario.seed = 11;
        Bench bench(p, scenario);
        bench.run_until([&] { return finished(bench); }, 20 * us);
        Checks one;
        check_calibration(one, p, bench);
        checks.require(one.passed(), rate_tag(rate) + " MHz: " + one.text());
        if (one.passed())
            checks.note(rate_tag(rate) + " MHz: " + one.text());
    }
    return checks;
}

Checks extra_rounds(const Parameters& base)
{
    Checks checks;
    Parameters p = noisy(base);
    Scenario scenario = at_rate(1.25e9);
    scenario.static_error_s = 8 * ps;
    scenario.tap_mismatch_s = mismatch(7, 1 * ps);
    EndlessCalibration logic;
    Bench bench(p, scenario, &logic);
    bench.run_until([&] { return logic.total >= 248 || finished(bench); }, 80 * us);
    checks.require(logic.total >= 248, "calibration ended after " + std::to_string(logic.total) + " rounds");
    checks.require(!bench.outputs().cal_fail, "cal_fail");
    checks.require(bench.rise_mean_low >= 13.5 && bench.rise_mean_high <= 17.5,
                   "mean rise code " + number(bench.rise_mean_low) + " to " + number(bench.rise_mean_high));
    checks.note(std::to_string(logic.total) + " rounds, mean rise code " + number(bench.rise_mean_low) + " to "
                + number(bench.rise_mean_high));
    return checks;
}

Checks code_at_end(const Parameters& p)
{
    Checks checks;
    Scenario scenario = at_rate(1.25e9);
    scenario.tap_mismatch_s[3] = 25 * ps;
    Bench bench(p, scenario);
    bench.run_until([&] { return finished(bench); }, 20 * us);
    checks.require(bench.outputs().cal_fail, "no cal_fail");
    checks.require(!bench.outputs().cal_done, "cal_done with a code at an end");
    return checks;
}

Checks launch_delay(const Parameters& base)
{
    Checks checks;

    // one Verilated model at a time, because destroying one beside another hangs in Verilator's scope table
    int nominal_band = 0;
    {
        Bench nominal(base, at_rate(1.25e9));
        nominal.run_until(3 * us);
        nominal_band = nominal.outputs().band;
    }
    for (double delay : {0.23 * ns, 0.6 * ns}) {
        Parameters p = base;
        p.clock_to_output_s = delay;
        Bench bench(p, at_rate(1.25e9));
        bench.run_until(3 * us);
        std::string tag = " with " + number(delay / ns) + " ns";
        check_locked(checks, bench, tag);
        checks.require(bench.outputs().band == nominal_band, "band " + std::to_string(bench.outputs().band) + tag);
        const std::vector<double>& references = bench.loop().reference_times;
        double launch = bench.loop().launch_times.front();
        checks.require(std::find(references.begin(), references.end(), launch) != references.end(),
                       "launch off a reference rise" + tag);
    }
    return checks;
}

Checks stuck_vctrl(const Parameters& p)
{
    Checks checks;
    Scenario scenario = at_rate(1.0e9);
    scenario.force_start_s = 1.0 * us;
    scenario.force_length_s = 100 * ns;
    scenario.force_level_v = 0.0;
    Bench bench(p, scenario);
    bench.run_until(scenario.force_start_s - 1 * ns);
    check_locked(checks, bench, "before the force");
    bench.run_until(8 * us);
    checks.require(bench.loss_of_lock >= scenario.force_start_s, "loss of lock not flagged");
    checks.require(bench.tests_after_lock > 0, "no new search");
    check_locked(checks, bench, "at the end");
    checks.require(bench.read(status_address) & status_loss_of_lock, "status loss of lock clear");
    return checks;
}

Checks registers(const Parameters& p)
{
    Checks checks;
    Bench bench(p, at_rate(1.25e9));
    bench.run_until([&] { return finished(bench); }, 20 * us);
    checks.require(bench.outputs().cal_done, "no cal_done before the writes");
    checks.require(bench.read(status_address) & status_locked, "status does not read locked");
    int band = bench.outputs().band;

    // manual band and codes, then a restart that keeps them
    const int codes[8] = {9, 10, 11, 12, 20, 21, 22, 23};
    bench.write(band_address, band);
    bench.write(offset_address, 40);
    bench.write(range_address, 2);
    for (int tap = 1; tap <= 8; ++tap)
        bench.write(code_address + tap - 1, codes[tap - 1]);
    bench.write(control_address, enable_bit | manual_band_bit | manual_codes_bit);
    bench.run_until(bench.loop().now() + 100 * ns);
    const LogicOutputs& outputs = bench.outputs();
    bool codes_out = true;
    bool codes_read = true;
    for (int tap = 1; tap <= 8; ++tap) {
        codes_out = codes_out && outputs.code(tap) == codes[tap - 1];
        codes_read = codes_read && bench.read(code_address + tap - 1) == codes[tap - 1];
    }
    checks.require(codes_out, "manual codes not on the outputs");
    checks.require(codes_read, "manual codes do not read back");
    checks.require(outputs.offset == 40 && outputs.range == 2, "manual offset or range not on the outputs");
    checks.require(bench.read(band_address) == band, "band does not read back");

    bench.write(control_address, enable_bit | manual_band_bit | manual_codes_bit | restart_bit);
    double restart = bench.loop().now();
    bench.run_until(restart + 3 * us);
    checks.require(bench.last_test > restart, "restart started no search");
    check_locked(checks, bench, "on the manual band");
    checks.require(bench.outputs().band == band && bench.outputs().code(5) == codes[4], "manual settings lost in the restart");

    // back to the search and calibration
    bench.write(control_address, enable_bit | restart_bit);
    double second = bench.loop().now();
    bench.run_until([&] { return bench.last_lock > second && finished(bench); }, second + 20 * us);
    check_locked(checks, bench, "after the second restart");
    check_calibration(checks, p, bench);
    return checks;
}

bool codes_are(std::uint64_t codes, const int (&values)[8])
{
    for (int tap = 1; tap <= 8; ++tap)
        if (LogicOutputs::code_of(codes, tap) != values[tap - 1])
            return false;
    return true;
}

// manual codes written on consecutive clocks in lock, then written with the launch disabled
Checks manual_codes(const Parameters& p)
{
    Checks checks;
    Bench bench(p, at_rate(1.25e9));
    bench.run_until([&] { return finished(bench); }, 20 * us);
    checks.require(bench.outputs().cal_done, "no cal_done before the writes");

    const int first[8] = {3, 28, 7, 24, 11, 20, 15, 16};
    bench.write(control_address, enable_bit | manual_codes_bit);
    for (int tap = 1; tap <= 8; ++tap)
        bench.write(code_address + tap - 1, first[tap - 1]);
    bench.run_until(bench.loop().now() + 200 * ns);
    checks.require(codes_are(bench.outputs().codes, first), "written codes not staged");
    checks.require(codes_are(bench.loop().line_codes(), first), "written codes not in the trim registers");
    check_locked(checks, bench, "after the writes");

    // with no launches the trim outputs never fall, so the codes wait for the lines to run
    const int second[8] = {12, 13, 14, 15, 17, 18, 19, 20};
    bench.write(control_address, manual_codes_bit);
    for (int tap = 1; tap <= 8; ++tap)
        bench.write(code_address + tap - 1, second[tap - 1]);
    bench.run_until(bench.loop().now() + 200 * ns);
    checks.require(!bench.outputs().en, "launch still enabled");
    checks.require(codes_are(bench.outputs().codes, second), "codes written while disabled not staged");
    checks.require(codes_are(bench.loop().line_codes(), first), "trim registers took codes with no launches");

    bench.write(control_address, enable_bit | manual_codes_bit);
    bench.run_until(bench.loop().now() + 3 * us);
    check_locked(checks, bench, "after the enable");
    checks.require(codes_are(bench.loop().line_codes(), second), "codes written while disabled never taken");
    return checks;
}

// recovery cases

// race test outcome as the model's race detector gives it with vctrl settled at a hold level
bool early_at(const Parameters& p, int band, double level, double period)
{
    return DelayLine(p).delay(band, level) - period <= p.race_threshold_s;
}

// a reference 1% slower than band 15's slow end gives no_band, one inside band 15 locks there
Checks beyond_slowest(const Parameters& p)
{
    Checks checks;
    double slow_end = DelayLine(p).delay(band_count - 1, p.window_slow_v);
    {
        Bench bench(p, at_rate(1.0 / (1.01 * slow_end)));
        bench.write(control_address, enable_bit | skip_calibration_bit);
        bench.run_until([&] { return bench.outputs().no_band; }, 3 * us);
        double time = bench.no_band - bench.loop().reset_release();
        checks.require(bench.no_band >= 0.0 && time <= 2 * us, "no_band after " + number(time / us) + " us");
        checks.note("no_band " + number(time / us) + " us");

        // three retries 256 logic cycles apart, then the sequencer stops
        double cycle = 4.0 * bench.loop().period();
        bench.run_until(bench.loop().now() + 4 * 400 * cycle);
        int search = bench.read(search_address);
        checks.require(bench.first_lock < 0.0, "locked beyond the slowest band");
        checks.require(bench.outputs().no_band, "no_band cleared");
        checks.require(bench.slow_tests == 4, std::to_string(bench.slow_tests) + " slow-level tests of band 15 against 4");
        checks.require(((search >> 2) & 3) == 0, std::to_string((search >> 2) & 3) + " retries left at the end");
        checks.require(bench.outputs().band == band_count - 1, "band " + std::to_string(bench.outputs().band));
    }
    {
        double middle = 0.5 * (p.hold_fast_v + p.hold_slow_v);
        Bench bench(p, at_rate(1.0 / DelayLine(p).delay(band_count - 1, middle)));
        bench.write(control_address, enable_bit | skip_calibration_bit);
        bench.run_until(4 * us);
        check_locked(checks, bench, "inside band 15");
        checks.require(bench.outputs().band == band_count - 1, "inside band 15 locked in band " + std::to_string(bench.outputs().band));
        checks.require(bench.no_band < 0.0, "no_band inside band 15");
        checks.require(bench.slow_tests == 1, std::to_string(bench.slow_tests) + " slow-level tests inside band 15");
    }
    return checks;
}

// a manual band written in lock is race-tested, and one that the tests refuse leaves the loop at T
Checks manual_band(const Parameters& p, int distance)
{
    Checks checks;
    double rate = 1.0e9;
    double period = 1.0 / rate;
    Bench bench(p, at_rate(rate));
    bench.write(control_address, enable_bit | skip_calibration_bit);
    bench.run_until(3 * us);
    check_locked(checks, bench, "before the write");
    int searched = bench.outputs().band;
    int target = searched + distance < band_count ? searched + distance : searched - distance;
    bool accept = early_at(p, target, p.hold_fast_v, period) && !early_at(p, target, p.hold_slow_v, period);
    checks.note("band " + std::to_string(searched) + " to " + std::to_string(target) + (accept ? " accepted" : " refused"));

    double written = bench.loop().now();
    bench.write(band_address, target);
    bench.write(control_address, enable_bit | skip_calibration_bit | manual_band_bit);
    bench.run_until(written + 4 * us);
    checks.require(bench.last_test > written, "no race test after the write");
    bool refused = bench.read(search_address) & search_band_refused;
    checks.require(refused == !accept, refused ? "refused a band that tests early and late" : "took a band that fails its race test");
    check_locked(checks, bench, "after the write");
    int band = bench.outputs().band;
    checks.require(bench.read(band_address) == band, "band reads " + std::to_string(bench.read(band_address)));
    if (accept)
        checks.require(band == target, "band " + std::to_string(band) + " against " + std::to_string(target));
    else
        checks.require(band != target && DelayLine(p).holds(band, period), "band " + std::to_string(band) + " after the refusal");

    // another manual value clears the refusal
    bench.write(band_address, band);
    bench.run_until(bench.loop().now() + 100 * ns);
    checks.require(!(bench.read(search_address) & search_band_refused), "refusal held after a new manual band");
    check_locked(checks, bench, "at the end");
    return checks;
}

// a manual band written before the enable, with T in the middle of its race-test levels, is taken
Checks manual_band_start(const Parameters& p)
{
    Checks checks;
    const int band = 7;
    double period = DelayLine(p).delay(band, 0.5 * (p.hold_fast_v + p.hold_slow_v));
    bool accept = early_at(p, band, p.hold_fast_v, period) && !early_at(p, band, p.hold_slow_v, period);
    checks.require(accept, "band " + std::to_string(band) + " fails its own race tests in the model");
    Bench bench(p, at_rate(1.0 / period));
    bench.write(control_address, 0);
    bench.write(band_address, band);
    bench.write(control_address, enable_bit | skip_calibration_bit | manual_band_bit);
    bench.run_until(3 * us);
    checks.require(bench.slow_tests >= 1, "no race test at the slow level");
    checks.require(!(bench.read(search_address) & search_band_refused), "manual band refused");
    checks.require(bench.outputs().band == band, "band " + std::to_string(bench.outputs().band));
    check_locked(checks, bench, "on the manual band");
    return checks;
}

// two reference edges missing in lock, under ref_monitor's trip
Checks gap_in_lock(const Parameters& p, bool hold)
{
    Checks checks;
    Scenario scenario = at_rate(1.25e9);
    double period = scenario.reference.period_s;
    scenario.reference.stop_time_s = 12 * us + 0.5 * period;
    scenario.reference.stop_length_s = 2 * period;
    Bench bench(p, scenario);
    if (hold)
        bench.write(control_address, enable_bit | hold_on_loss_bit);

    // first clock out of the window, the pump frozen, and the search after it
    long out_clock = -1;
    long frozen_clock = -1;
    long held_clock = -1;
    long search_clock = -1;
    double frozen_vctrl = -1.0;
    bool held_read = false;
    double drift_vctrl = 0.0;
    bool pulled = false;
    bench.on_clock = [&](Loop& loop, LogicInputs&) {
        if (loop.now() < scenario.reference.stop_time_s)
            return;
        const LogicOutputs& outputs = loop.outputs();
        long clock = loop.logic_clocks();
        if (out_clock < 0 && !loop.window())
            out_clock = clock;
        if (search_clock >= 0)
            return;

        // a search empties the line as it sets the hold, a hold switch in lock leaves it running
        if (outputs.hold_fast && !outputs.en) {
            search_clock = clock;
            return;
        }
        pulled = pulled || outputs.hold_fast || outputs.hold_slow;
        if (frozen_clock < 0 && out_clock >= 0 && !outputs.pfd_en) {
            frozen_clock = clock;
            frozen_vctrl = loop.vctrl();
        }
        if (frozen_clock >= 0 && !outputs.pfd_en)
            drift_vctrl = std::max(drift_vctrl, std::fabs(loop.vctrl() - frozen_vctrl));
        if (held_clock < 0 && !outputs.locked && bench.first_lock >= 0.0) {
            held_clock = clock;
            held_read = bench.read(search_address) & search_held;
        }
    };

    bench.run_until([&] { return finished(bench); }, scenario.reference.stop_time_s);
    checks.require(bench.outputs().cal_done, "no cal_done before the gap");
    check_locked(checks, bench, "before the gap");
    int band = bench.outputs().band;
    std::uint64_t calibrated = bench.outputs().codes;
    int falls = bench.lock_falls;

    // cal_done stays high through a hold, so the end is looked for after the hold and a relock
    bench.run_until(scenario.reference.stop_time_s + 2 * us);
    bench.run_until([&] { return bench.outputs().cal_done || bench.outputs().cal_fail || bench.outputs().no_band; },
                    scenario.reference.stop_time_s + 12 * us);
    bench.run_until(bench.loop().now() + 20 * ns);
    bool lost = bench.lock_falls > falls;
    checks.note(out_clock < 0 ? "window kept" : lost ? "lock lost" : "window lost, lock kept");
    checks.require(!bench.loop().lost(), "ref_monitor tripped");

    if (hold && out_clock >= 0) {
        // the window input passes two synchronizer flops and the sequencer's own register
        long delay = frozen_clock - out_clock;
        checks.require(frozen_clock >= 0 && delay <= 4, "pump frozen " + std::to_string(delay) + " logic cycles after the window fell");
        checks.require(!pulled, "hold switch on while held");
        checks.require(drift_vctrl < 1e-3, "vctrl moved " + number(drift_vctrl * 1e3) + " mV while frozen");
        if (lost) {
            long hold_time = search_clock - held_clock;
            checks.require(search_clock >= 0 && hold_time <= 132, "band search " + std::to_string(hold_time) + " logic cycles after the hold");
            checks.note("held " + std::to_string(hold_time) + " logic cycles");
            checks.require(held_read, "held status clear in the hold");
        }
    }
    if (!hold && out_clock >= 0 && lost) {
        checks.require(search_clock >= 0, "no band search after the loss");
        checks.require(!held_read, "held status set without hold on loss");
    }
    checks.require(bench.outputs().loss_of_lock == lost, "loss_of_lock does not follow locked");

    check_locked(checks, bench, "after the gap");
    if (lost && bench.outputs().band == band)
        checks.require(bench.codes_at_lock == calibrated, "calibrated codes not kept on relocking in band " + std::to_string(band));
    check_calibration(checks, p, bench);
    return checks;
}

// the hold levels stay at 0 V for the first searches, so no_band rises and a retry finds the band
Checks hold_levels_zero(const Parameters& p)
{
    Checks checks;
    Scenario scenario = at_rate(1.0e9);
    scenario.hold_levels_up_s = 2 * us;
    Bench bench(p, scenario);
    bench.run_until([&] { return bench.outputs().cal_done || bench.outputs().cal_fail; }, 30 * us);
    bench.run_until(bench.loop().now() + 20 * ns);
    checks.require(bench.no_band >= 0.0 && bench.no_band < scenario.hold_levels_up_s, "no_band not raised before the levels came up");
    checks.require(bench.first_lock < 0.0 || bench.first_lock > scenario.hold_levels_up_s, "locked with the levels at 0 V");
    checks.require(!bench.outputs().no_band, "no_band still set after the lock");
    double relock = bench.last_lock - scenario.hold_levels_up_s;
    checks.require(bench.last_lock >= 0.0 && relock <= 2 * us, "lock " + number(relock / us) + " us after the levels came up");
    checks.note("no_band at " + number(bench.no_band / us) + " us, lock " + number(relock / us) + " us after the levels");
    check_locked(checks, bench, "at the end");
    check_calibration(checks, p, bench);
    return checks;
}

// trim tables rescaled about mid-code to an exact step
Parameters with_step(Parameters p, double step)
{
    for (std::array<double, code_count>* trim : {&p.trim_rise_s, &p.trim_fall_s}) {
        double middle = (*trim)[code_count / 2];
        double scale = step * (code_count - 1) / ((*trim)[code_count - 1] - (*trim)[0]);
        for (double& delay : *trim)
            delay = middle + (delay - middle) * scale;
    }
    return p;
}

// taps placed so that the four cycles start at the given errors, each fall in the middle of its cycle
std::array<double, 8> placed_cycles(const Parameters& p, const std::array<double, 4>& error)
{
    std::array<double, 5> rise = {0.0, error[0], error[0] + error[1], error[0] + error[1] + error[2], 0.0};
    std::array<double, 8> taps{};
    for (int m = 0; m < 4; ++m) {
        taps[2 * m + 1] = rise[m];
        taps[(2 * m + 2) % 8] = 0.5 * (rise[m] + rise[m + 1]);
    }
    for (int n = 0; n < 8; ++n)
        taps[n] -= p.edge_offset_s[n];
    return taps;
}

// cycle errors that a settle test on same-way moves ends after two rounds, 3.8 ps off, with exact
// decisions at 0.70 ps a step
Checks rotation(const Parameters& base)
{
    Checks checks;
    const double step = 0.70 * ps;
    Parameters p = with_step(base, step);
    p.detector_noise_v = 0.0;
    set_offset(p, 0.0);
    p.offset_step_v = 0.2 * ps * p.detector_slope_v_per_s;
    for (double rate : end_rates) {
        Scenario scenario = at_rate(rate);
        scenario.tap_mismatch_s = placed_cycles(p, {0.5 * step, 6.2 * step, 0.5 * step, -7.2 * step});
        Bench bench(p, scenario);
        bench.run_until([&] { return finished(bench); }, 20 * us);
        bench.run_until(bench.loop().now() + 20 * ns);
        Checks one;
        check_calibration(one, p, bench);
        int rounds = bench.read(rounds_address);
        bool limit = bench.read(status_address) & status_cal_limit;
        one.note(std::to_string(rounds) + " rounds" + (limit ? " to the limit" : ""));
        checks.require(one.passed(), rate_tag(rate) + " MHz: " + one.text());
        if (one.passed())
            checks.note(rate_tag(rate) + " MHz: " + one.text());
    }
    return checks;
}

// a calibration held off its settle test ends at the round limit within the time budget
Checks round_limit_end(const Parameters& base)
{
    Checks checks;
    Parameters p = noisy(base);
    Scenario scenario = at_rate(slowest_rate);
    scenario.tap_mismatch_s = mismatch(7, 1 * ps);
    UnsettledDuty logic;
    Bench bench(p, scenario, &logic);
    bench.run_until([&] { return finished(bench); }, 20 * us);
    bench.run_until(bench.loop().now() + 20 * ns);

    int status = bench.read(status_address);
    int rounds = bench.read(rounds_address);
    checks.require((status & status_cal_done) && (status & status_cal_limit), "status " + std::to_string(status));
    checks.require(!(status & status_cal_fail), "cal_fail");
    checks.require(rounds == round_limit, std::to_string(rounds) + " rounds");
    checks.require(bench.outputs().code(3) == 18 && bench.outputs().code(5) == 16,
                   "fall codes " + std::to_string(bench.outputs().code(3)) + " and " + std::to_string(bench.outputs().code(5))
                       + " against 18 and 16");
    if (bench.cal_done >= 0.0 && bench.last_lock >= 0.0) {
        double time = bench.cal_done - bench.last_lock;
        long cycles = std::lround(time / (4.0 * bench.loop().period()));
        checks.require(cycles <= calibration_budget_cycles, "lock to cal_done " + std::to_string(cycles) + " logic cycles");
        checks.note(std::to_string(cycles) + " logic cycles, " + number(time / us) + " us");
    } else {
        checks.require(false, "no time from lock to cal_done");
    }

    // a restart clears the status with the calibration
    bench.write(control_address, enable_bit | restart_bit);
    bench.run_until(bench.loop().now() + 100 * ns);
    checks.require(!(bench.read(status_address) & status_cal_limit), "cal_limit held through a restart");
    return checks;
}

// stage spread per corner, so that the worst period error of eight draws before calibration sits near
// the 7.34, 8.50 and 7.61 ps of the mismatch bench at tt, ss and ff
double stage_sigma(const std::string& corner)
{
    return corner == "ss" ? 3.06 * ps : corner == "ff" ? 2.74 * ps : 2.64 * ps;
}

struct Statistic {
    int draws = 0;
    int settled = 0;
    int at_limit = 0;
    int failed = 0;
    int over_limit = 0;
    double worst_error = -1.0;
    double worst_limit_error = -1.0;
    long worst_cycles = -1;
    int protocol_misses = 0;
    int applies = 0;
    std::vector<double> before;
};

Statistic calibration_statistic(const Corner& corner, int draws)
{
    Statistic statistic;
    for (int draw = 0; draw < draws; ++draw) {
        Parameters p = noisy(corner.parameters);
        set_offset(p, draw % 2 == 0 ? 3e-3 : -3e-3);
        Scenario scenario = at_rate(end_rates[(draw / 2) % 2]);
        scenario.tap_mismatch_s = stage_spread(1000 + draw, stage_sigma(corner.name));
        scenario.seed = 5000 + draw;
        LogicOutputs middle;
        middle.codes = uniform_codes(16);
        double period = scenario.reference.period_s;
        statistic.before.push_back(
            output_cycles(p, middle, period, period, scenario.tap_mismatch_s).peak_period_error(period));

        {
            Bench bench(p, scenario);
            bench.run_until([&] { return finished(bench); }, 20 * us);
            bench.run_until(bench.loop().now() + 20 * ns);

            ++statistic.draws;
            const LogicOutputs& outputs = bench.outputs();
            bool limit = bench.read(status_address) & status_cal_limit;
            if (!outputs.cal_done || outputs.cal_fail) {
                ++statistic.failed;
            } else {
                if (limit)
                    ++statistic.at_limit;
                else
                    ++statistic.settled;
                double error = bench.loop().cycles().peak_period_error(bench.loop().period());
                double& worst = limit ? statistic.worst_limit_error : statistic.worst_error;
                worst = std::max(worst, error);
                if (error > period_error_limit(p))
                    ++statistic.over_limit;
            }
            double end = outputs.cal_done ? bench.cal_done : bench.cal_fail;
            if (end >= 0.0 && bench.last_lock >= 0.0)
                statistic.worst_cycles = std::max(statistic.worst_cycles,
                                                  std::lround((end - bench.last_lock) / (4.0 * bench.loop().period())));
        }

        // the bench adds its integration loads to the protocol record as it goes out of scope
        if (!protocol.misses.empty())
            ++statistic.protocol_misses;
        statistic.applies += protocol.applies;
        protocol = Protocol();
    }
    return statistic;
}

std::string picoseconds(double value)
{
    return value < 0.0 ? "none" : number(value / ps) + " ps";
}

void print_statistic(const Corner& corner, const Statistic& statistic)
{
    double worst_time = statistic.worst_cycles * 4.0 / slowest_rate;
    std::printf("statistic_%s: %d draws, comparator memory %.3f mV, %d settled, %d at the round limit, %d failed; period error before calibration "
                "%s (median of the worst of eight); at cal_done at most %s settled and %s at the limit, %d over two "
                "steps and the detector error; lock to the end at most %ld logic cycles, %s us at 0.875 GHz; %d draws "
                "with a code protocol miss\n",
                corner.name.c_str(), statistic.draws, memory(corner.parameters) * 1e3, statistic.settled, statistic.at_limit, statistic.failed,
                picoseconds(median_of_worst(statistic.before, 8)).c_str(), picoseconds(statistic.worst_error).c_str(),
                picoseconds(statistic.worst_limit_error).c_str(), statistic.over_limit, statistic.worst_cycles,
                number(worst_time / us).c_str(), statistic.protocol_misses);

    // a figure with no draw behind it is left out
    auto figure = [&](const std::string& name, double value) {
        if (value >= 0.0)
            std::printf("statistic_%s_%s = %s\n", corner.name.c_str(), name.c_str(), number(value, 4).c_str());
    };
    figure("settled", statistic.settled);
    figure("round_limit", statistic.at_limit);
    figure("failed", statistic.failed);
    figure("period_error_ps", std::max(statistic.worst_error, statistic.worst_limit_error) / ps);
    if (statistic.worst_cycles >= 0)
        figure("time_875_us", worst_time / us);
    std::fflush(stdout);
}

int failures = 0;
int cases = 0;

void report(const std::string& name, Checks checks)
{
    for (const std::string& miss : protocol.misses)
        checks.require(false, miss);
    checks.note(std::to_string(protocol.applies) + " applies");
    protocol = Protocol();
    ++cases;
    if (!checks.passed())
        ++failures;
    std::printf("%s %s%s%s\n", name.c_str(), checks.passed() ? "pass" : "miss", checks.text().empty() ? "" : ": ",
                checks.text().c_str());
    std::fflush(stdout);
}

}

int main(int argc, char** argv)
{
    try {
        if (argc != 2)
            throw Error("usage: logic_bench PARAMETER_FOLDER");
        std::string folder = argv[1];
        std::vector<Corner> corners;
        for (const char* name : {"tt", "ss", "ff"})
            corners.push_back(Corner{name, read_parameters(folder + "/" + name + ".params")});

        for (const Corner& corner : corners)
            for (double rate : end_rates)
                report("cold_start_" + rate_tag(rate) + "_" + corner.name, cold_start(corner.parameters, rate));

        for (const Corner& corner : corners) {
            const Parameters& p = corner.parameters;
            int band = harmonic_band(p, 0.8 * ns);
            if (band >= 0)
                report("harmonic_preset_" + corner.name, harmonic_preset(p, band));
            else
                std::printf("note: harmonic_preset_%s is not run, because no band of the set reaches 2T at 1.25 GHz\n",
                            corner.name.c_str());
            report("no_band_fast_" + corner.name, no_band_fast(p));
            report("reference_stop_" + corner.name, reference_stop(p));
            report("drift_up_" + corner.name, drift(p, 0.03));
            report("drift_down_" + corner.name, drift(p, -0.03));
            report("slip_in_search_" + corner.name, slip(p));
            report("sweep_" + corner.name, sweep(p));
        }

        for (const Corner& corner : corners) {
            if (corner.name == "tt")
                continue;
            for (double error : {0.0, 4 * ps, -4 * ps, 8 * ps, -8 * ps})
                report("calibration_" + corner.name + "_" + number(error / ps) + "ps", calibration(corner.parameters, error));
        }

        for (const Corner& corner : corners) {
            const Parameters& p = corner.parameters;
            report("extra_rounds_" + corner.name, extra_rounds(p));
            report("code_at_end_" + corner.name, code_at_end(p));
            report("launch_delay_" + corner.name, launch_delay(p));
            report("stuck_vctrl_" + corner.name, stuck_vctrl(p));
            report("registers_" + corner.name, registers(p));
            report("manual_codes_" + corner.name, manual_codes(p));
        }

        for (const Corner& corner : corners) {
            const Parameters& p = corner.parameters;
            report("beyond_slowest_" + corner.name, beyond_slowest(p));
            report("manual_band_start_" + corner.name, manual_band_start(p));
            report("manual_band_2_" + corner.name, manual_band(p, 2));
            report("manual_band_8_" + corner.name, manual_band(p, 8));
            report("gap_in_lock_" + corner.name, gap_in_lock(p, false));
            report("gap_in_lock_held_" + corner.name, gap_in_lock(p, true));
            report("hold_levels_zero_" + corner.name, hold_levels_zero(p));
        }

        report("rotation_ss", rotation(corners[1].parameters));
        report("round_limit_end_ss", round_limit_end(corners[1].parameters));

        // the counts are printed, not gated, and only the code protocol must hold in every draw
        Checks statistic_protocol;
        int applies = 0;
        for (const Corner& corner : corners) {
            Statistic statistic = calibration_statistic(corner, statistic_draws);
            print_statistic(corner, statistic);
            statistic_protocol.require(statistic.protocol_misses == 0, corner.name + ": "
                                       + std::to_string(statistic.protocol_misses) + " draws with a code protocol miss");
            applies += statistic.applies;
        }
        protocol.applies = applies;
        report("statistic_protocol", statistic_protocol);

        std::printf("cases = %d\n", cases);
        std::printf("failures = %d\n", failures);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 1;
    }
}
