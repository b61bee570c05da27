#pragma once

#include "charge_pump.hpp"
#include "cycle_detector.hpp"
#include "detectors.hpp"
#include "line.hpp"
#include "logic.hpp"
#include "output_edges.hpp"
#include "parameters.hpp"
#include "pfd.hpp"
#include "reference.hpp"

#include <array>
#include <deque>
#include <functional>
#include <queue>
#include <vector>

namespace model {

struct Scenario {
    ReferenceSettings reference;
    double start_vctrl_v = -1.0;
    double reset_release_s = 10e-9;
    unsigned seed = 1;

    // the pfd sees the line this much short of the output taps
    double static_error_s = 0.0;
    std::array<double, 8> tap_mismatch_s{};

    double drift_start_s = -1.0;
    double drift_ramp_s = 1e-6;
    double drift_fraction = 0.0;

    double slip_time_s = -1.0;

    double force_start_s = -1.0;
    double force_length_s = 0.0;
    double force_level_v = 0.0;

    // both hold levels sit at 0 V until this time
    double hold_levels_up_s = -1.0;
};

struct Compare {
    double time;
    double error;
};

class Loop {
public:
    Loop(const Parameters& parameters, const Scenario& scenario, Logic& logic);

    void run_until(double end);

    // outputs taken from now on, as if the logic had changed them
    void drive(const LogicOutputs& outputs);
    void set_vctrl(double vctrl) { pump_.set_vctrl(vctrl); }

    double now() const { return now_; }
    double vctrl() const { return pump_.vctrl(); }
    double period() const { return reference_.period(); }
    double drift(double t) const;
    double line_vctrl() const;
    double line_delay() const;
    const LogicOutputs& outputs() const { return applied_; }
    std::uint64_t line_codes() const { return line_codes_; }
    int line_code(int tap) const { return LogicOutputs::code_of(line_codes_, tap); }
    long integration_loads() const { return integration_loads_; }
    const LogicInputs& inputs() const { return inputs_; }
    OutputCycles cycles() const;
    const CycleDetector& detector() const { return detector_; }
    const Parameters& parameters() const { return p_; }
    const DelayLine& line() const { return line_; }
    bool lost() const { return refmon_.lost(); }
    bool late() const { return race_.late(); }
    bool window() const { return lock_.window(); }
    double race_launch_time() const { return race_.launch_time(); }
    long logic_clocks() const { return clocks_; }
    double reset_release() const { return scenario_.reset_release_s; }

    // a case can set the register port before each clk_logic rise
    std::function<void(Loop&, LogicInputs&)> on_clock;
    // called with the outputs before and after every change
    std::function<void(Loop&, const LogicOutputs&, const LogicOutputs&)> on_apply;

    std::vector<Compare> compares;
    std::vector<double> reference_times;
    std::vector<double> feedback_times;
    std::vector<double> launch_times;

private:
    enum class Kind {
        reference, reference_fall, feedback, pfd_reset, refmon, apply, release, slip, force_on, force_off, line_fall,
        levels_up
    };

    struct Event {
        double time;
        long order;
        Kind kind;
        int tap;
        long flight;
    };

    // an edge in the line, as the share of the line behind it
    struct Flight {
        double progress;
        long stamp;
        double arrival;
    };

    struct Later {
        bool operator()(const Event& a, const Event& b) const
        {
            return a.time != b.time ? a.time > b.time : a.order > b.order;
        }
    };

    void schedule(double time, Kind kind, int tap = 0, long flight = 0);
    void advance(double t);
    void follow_line(double from, double dt);
    bool line_settled() const;
    double line_rate(double t) const;
    void launch(double t);
    bool arrive(long stamp);
    void reschedule();
    void on_reference(double t);
    void on_feedback(double t);
    void on_compare(double t);
    void clock_logic(double t);
    void settle_logic(double t);
    void apply();
    void follow_pfd();
    void retime();
    LogicOutputs in_place() const;
    double line_fall_delay(int tap) const;
    bool watching() const;
    void schedule_falls(double launch);
    void on_line_fall(int tap);

    const Parameters& p_;
    Scenario scenario_;
    Logic& logic_;
    DelayLine line_;
    ChargePump pump_;
    Pfd pfd_;
    RaceDetector race_;
    LockDetector lock_;
    RefMonitor refmon_;
    CycleDetector detector_;
    Reference reference_;

    std::priority_queue<Event, std::vector<Event>, Later> events_;
    long order_ = 0;
    double now_ = 0.0;
    double pump_time_ = 0.0;
    double line_vctrl_ = 0.0;
    std::deque<Flight> flights_;
    long stamp_ = 0;

    LogicInputs inputs_;
    LogicOutputs applied_;
    std::deque<LogicOutputs> pending_;
    bool released_ = false;
    bool enable_ = false;
    bool reference_low_ = true;
    long divider_ = 0;
    long clocks_ = 0;

    // trim registers
    std::uint64_t line_codes_ = uniform_codes(16);
    std::array<bool, 8> line_apply_{};
    std::array<double, 8> fall_launch_{};
    long integration_loads_ = 0;
};

}
