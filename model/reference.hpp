#pragma once

namespace model {

struct ReferenceSettings {
    double period_s = 1e-9;
    double change_time_s = -1.0;
    double change_period_s = 0.0;
    double stop_time_s = -1.0;
    double stop_length_s = 0.0;
    double jump_periods = 0.0;
    double step_time_s = -1.0;
    double step_s = 0.0;
};

// rises on a grid of the period, with a rate change, a stop and phase moves
class Reference {
public:
    explicit Reference(const ReferenceSettings& settings)
        : settings_(settings), period_(settings.period_s)
    {
    }

    double period() const { return period_; }

    double next()
    {
        double t = grid_ + shift_;
        if (!stepped_ && settings_.step_time_s >= 0.0 && t >= settings_.step_time_s) {
            shift_ += settings_.step_s;
            stepped_ = true;
        }
        if (!stopped_ && settings_.stop_time_s >= 0.0 && t >= settings_.stop_time_s) {
            while (grid_ + shift_ < settings_.stop_time_s + settings_.stop_length_s)
                grid_ += period_;
            shift_ += settings_.jump_periods * period_;
            stopped_ = true;
        }
        if (!changed_ && settings_.change_time_s >= 0.0 && t >= settings_.change_time_s) {
            period_ = settings_.change_period_s;
            changed_ = true;
        }
        t = grid_ + shift_;
        grid_ += period_;
        return t;
    }

private:
    ReferenceSettings settings_;
    double period_;
    double grid_ = 0.0;
    double shift_ = 0.0;
    bool stepped_ = false;
    bool stopped_ = false;
    bool changed_ = false;
};

}
