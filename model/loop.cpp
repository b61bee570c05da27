#include "loop.hpp"

#include <algorithm>
#include <cmath>

namespace model {

namespace {

// largest step of the edges' progress while the pump or the line's control moves
constexpr double flight_step = 5e-12;

}

Loop::Loop(const Parameters& parameters, const Scenario& scenario, Logic& logic)
    : p_(parameters),
      scenario_(scenario),
      logic_(logic),
      line_(parameters),
      pump_(parameters, scenario.start_vctrl_v >= 0.0 ? scenario.start_vctrl_v : parameters.window_slow_v),
      race_(parameters.race_threshold_s),
      lock_(parameters.lock_window_s),
      refmon_(parameters.refmon_trip_s),
      detector_(parameters, scenario.seed),
      reference_(scenario.reference)
{
    line_vctrl_ = pump_.vctrl();
    fall_launch_.fill(-1.0);
    inputs_.rst_n = false;
    applied_ = logic_.settle(inputs_);
    retime();

    schedule(reference_.next(), Kind::reference);
    schedule(scenario_.reset_release_s, Kind::release);
    if (scenario_.slip_time_s >= 0.0)
        schedule(scenario_.slip_time_s, Kind::slip);
    if (scenario_.force_start_s >= 0.0) {
        schedule(scenario_.force_start_s, Kind::force_on);
        schedule(scenario_.force_start_s + scenario_.force_length_s, Kind::force_off);
    }
    if (scenario_.hold_levels_up_s > 0.0) {
        pump_.set_levels_up(false);
        schedule(scenario_.hold_levels_up_s, Kind::levels_up);
    }
}

void Loop::schedule(double time, Kind kind, int tap, long flight)
{
    events_.push(Event{time, order_++, kind, tap, flight});
}

double Loop::drift(double t) const
{
    if (scenario_.drift_start_s < 0.0 || t <= scenario_.drift_start_s)
        return 1.0;
    double ramp = std::min(1.0, (t - scenario_.drift_start_s) / scenario_.drift_ramp_s);
    return 1.0 + scenario_.drift_fraction * ramp;
}

// the line's bias lags vctrl, and without a lag it takes every jump of vctrl at once
double Loop::line_vctrl() const
{
    return p_.line_lag_s > 0.0 ? line_vctrl_ : pump_.vctrl();
}

double Loop::line_delay() const
{
    return line_.delay(applied_.band, line_vctrl()) * drift(now_);
}

OutputCycles Loop::cycles() const
{
    return output_cycles(p_, in_place(), line_delay() + scenario_.static_error_s, period(), scenario_.tap_mismatch_s);
}

// the outputs with the codes that the trim registers hold
LogicOutputs Loop::in_place() const
{
    LogicOutputs outputs = applied_;
    outputs.codes = line_codes_;
    return outputs;
}

void Loop::drive(const LogicOutputs& outputs)
{
    pending_.push_back(outputs);
    schedule(now_, Kind::apply);
}

// Every edge in the line moves on at the line's present rate, so a change of vctrl acts on the stages
// ahead of an edge in flight as well as on later edges.
void Loop::advance(double t)
{
    while (pump_time_ < t) {
        double dt = t - pump_time_;
        double step = p_.line_lag_s > 0.0 ? std::min(flight_step, 0.5 * p_.line_lag_s) : flight_step;
        bool whole = flights_.empty() || line_settled() || dt <= step;
        if (!whole)
            dt = step;
        double from = pump_.vctrl();
        double before = line_rate(pump_time_);
        pump_.advance(dt);
        follow_line(from, dt);
        pump_time_ = whole ? t : pump_time_ + dt;
        double after = line_rate(pump_time_);
        for (Flight& flight : flights_)
            flight.progress += 0.5 * dt * (before + after);
    }
}

bool Loop::line_settled() const
{
    return !pump_.pumping() && std::fabs(line_vctrl() - pump_.vctrl()) < 1e-9;
}

// The pfd compares a reference launch_lead_s after the edge entered the line, so an edge's flight is its delay
// from refs to fb and the lead, and it has the lead behind it at its reference event.
double Loop::line_rate(double t) const
{
    return 1.0 / (line_.delay(applied_.band, line_vctrl()) * drift(t) + p_.launch_lead_s);
}

void Loop::launch(double t)
{
    double rate = line_rate(t);
    double progress = p_.launch_lead_s * rate;
    flights_.push_back(Flight{progress, ++stamp_, t + (1.0 - progress) / rate});
    schedule(flights_.back().arrival, Kind::feedback, 0, flights_.back().stamp);
}

// false for an arrival that a change of the line's rate has moved since it was scheduled
bool Loop::arrive(long stamp)
{
    auto found = std::find_if(flights_.begin(), flights_.end(),
                              [stamp](const Flight& flight) { return flight.stamp == stamp; });
    if (found == flights_.end())
        return false;
    flights_.erase(found);
    return true;
}

void Loop::reschedule()
{
    double rate = line_rate(now_);
    for (Flight& flight : flights_) {
        double arrival = now_ + std::max(0.0, 1.0 - flight.progress) / rate;
        if (std::fabs(arrival - flight.arrival) > 1e-17) {
            flight.arrival = arrival;
            flight.stamp = ++stamp_;
            schedule(arrival, Kind::feedback, 0, flight.stamp);
        }
    }
}

// one lag behind vctrl, exact for a straight ramp of vctrl over the interval
void Loop::follow_line(double from, double dt)
{
    double to = pump_.vctrl();
    if (p_.line_lag_s <= 0.0) {
        line_vctrl_ = to;
        return;
    }
    if (dt <= 0.0)
        return;
    double lag = (to - from) / dt * p_.line_lag_s;
    line_vctrl_ = to - lag + (line_vctrl_ - from + lag) * std::exp(-dt / p_.line_lag_s);
}

void Loop::run_until(double end)
{
    while (!events_.empty() && events_.top().time <= end) {
        Event event = events_.top();
        events_.pop();
        now_ = event.time;
        advance(now_);

        switch (event.kind) {
        case Kind::reference:
            on_reference(now_);
            break;
        case Kind::reference_fall:
            reference_low_ = true;
            retime();
            break;
        case Kind::feedback:
            if (arrive(event.flight))
                on_feedback(now_);
            break;
        case Kind::pfd_reset:
            pfd_.finish_reset();
            follow_pfd();
            break;
        case Kind::refmon:
            if (refmon_.check(now_))
                settle_logic(now_);
            break;
        case Kind::apply:
            apply();
            break;
        case Kind::release:
            inputs_.rst_n = true;
            released_ = true;
            settle_logic(now_);
            break;
        case Kind::slip:
            detector_.slip();
            break;
        case Kind::force_on:
            pump_.set_vctrl(scenario_.force_level_v);
            pump_.set_forced(true);
            break;
        case Kind::force_off:
            pump_.set_forced(false);
            break;
        case Kind::line_fall:
            on_line_fall(event.tap);
            break;
        case Kind::levels_up:
            pump_.set_levels_up(true);
            break;
        }
        reschedule();
    }
    now_ = end;
    advance(now_);
    reschedule();
}

void Loop::on_reference(double t)
{
    reference_times.push_back(t);

    bool was_lost = refmon_.lost();
    refmon_.reference(t);
    schedule(t + p_.refmon_trip_s, Kind::refmon);
    if (was_lost)
        settle_logic(t);

    lock_.reference(t);
    reference_low_ = false;
    schedule(t + 0.5 * reference_.period(), Kind::reference_fall);

    race_.reference(t);
    if (pfd_.reference(t))
        on_compare(t);
    follow_pfd();

    if (enable_) {
        launch(t);
        race_.launch(t);
        launch_times.push_back(t);
        if (watching())
            schedule_falls(t);
    }

    if (released_ && ++divider_ % 4 == 0)
        clock_logic(t);

    schedule(reference_.next(), Kind::reference);
}

void Loop::on_feedback(double t)
{
    feedback_times.push_back(t);
    lock_.feedback(t);
    race_.feedback(t);
    if (pfd_.feedback(t))
        on_compare(t);
    follow_pfd();
}

void Loop::on_compare(double t)
{
    compares.push_back(Compare{t, pfd_.error()});
    pump_.add_charge_time(p_.pfd_offset_s);
    schedule(t + p_.pfd_reset_s, Kind::pfd_reset);
}

// the enable latches are transparent while ref is low, so a change then acts at once
void Loop::retime()
{
    enable_ = applied_.en;
    race_.set_armed(applied_.arm);
    pfd_.set_enabled(applied_.pfd_en);
    follow_pfd();
}

void Loop::follow_pfd()
{
    pump_.set_up(pfd_.up());
    pump_.set_down(pfd_.down());
}

void Loop::clock_logic(double t)
{
    inputs_.late = race_.late();
    inputs_.window = lock_.window();
    inputs_.lost = refmon_.lost();
    inputs_.decision = detector_.decision();
    inputs_.reg_write = false;
    if (on_clock)
        on_clock(*this, inputs_);
    ++clocks_;
    pending_.push_back(logic_.clock(inputs_));
    schedule(t + p_.clock_to_output_s, Kind::apply);
    inputs_.reg_write = false;
}

void Loop::settle_logic(double t)
{
    inputs_.lost = refmon_.lost();
    pending_.push_back(logic_.settle(inputs_));
    schedule(t + p_.clock_to_output_s, Kind::apply);
}

void Loop::apply()
{
    LogicOutputs before = applied_;
    applied_ = pending_.front();
    pending_.pop_front();

    if (reference_low_)
        retime();
    pump_.set_hold(applied_.hold_fast ? Hold::fast : applied_.hold_slow ? Hold::slow : Hold::none);
    if (applied_.align)
        detector_.align();
    if (applied_.charge_selected || applied_.charge_mean)
        detector_.charge(in_place());

    // falls of edges launched before apply rose can still come after it
    if (applied_.apply && !before.apply) {
        auto recent = std::lower_bound(launch_times.begin(), launch_times.end(), now_ - 3.0 * period());
        for (; recent != launch_times.end(); ++recent)
            schedule_falls(*recent);
    }
    if (applied_.strobe && !before.strobe)
        detector_.decide(line_delay() + scenario_.static_error_s, period(), scenario_.tap_mismatch_s);

    if (on_apply)
        on_apply(*this, before, applied_);
}

// the odd lines fall on their trimmed edge, the even lines half a period after their trimmed rise
double Loop::line_fall_delay(int tap) const
{
    double delay = tap * line_delay() / 8.0 + p_.edge_offset_s[tap - 1] + scenario_.tap_mismatch_s[tap - 1];
    if (tap % 2 == 0)
        return delay + 0.5 * period();
    int code = line_code(tap);
    return delay + p_.trim_fall_s[code] - p_.trim_fall_s[code_count / 2];
}

bool Loop::watching() const
{
    return applied_.apply || std::find(line_apply_.begin(), line_apply_.end(), true) != line_apply_.end();
}

// one fall a line for each launch, so that no register is clocked twice by the same edge
void Loop::schedule_falls(double launch)
{
    for (int tap = 1; tap <= 8; ++tap) {
        double fall = launch + line_fall_delay(tap);
        if (launch > fall_launch_[tap - 1] && fall > now_) {
            fall_launch_[tap - 1] = launch;
            schedule(fall, Kind::line_fall, tap);
        }
    }
}

// apply passes one flop on the line's own fall, and the five bits are taken at the next
void Loop::on_line_fall(int tap)
{
    if (line_apply_[tap - 1] && applied_.code(tap) != line_code(tap)) {
        int shift = 5 * (tap - 1);
        line_codes_ = (line_codes_ & ~(std::uint64_t{31} << shift))
                      | (static_cast<std::uint64_t>(applied_.code(tap)) << shift);
        if (applied_.charge_selected || applied_.charge_mean)
            ++integration_loads_;
    }
    line_apply_[tap - 1] = applied_.apply;
}

}
