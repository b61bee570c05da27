#include "charge_pump.hpp"

#include "table.hpp"

#include <algorithm>
#include <cmath>

namespace model {

namespace {

constexpr double substep = 5e-12;

}

double ChargePump::up_current(double vctrl) const
{
    return interpolate(p_.vctrl_v, p_.pump_up_a, vctrl);
}

double ChargePump::down_current(double vctrl) const
{
    return interpolate(p_.vctrl_v, p_.pump_down_a, vctrl);
}

double ChargePump::slope(double vctrl) const
{
    double current = (up_ ? up_current(vctrl) : 0.0) - (down_ ? down_current(vctrl) : 0.0);
    return current / p_.capacitor_f;
}

void ChargePump::add_charge_time(double seconds)
{
    if (forced_ || hold_ != Hold::none)
        return;
    double current = 0.5 * (up_current(vctrl_) + down_current(vctrl_));
    vctrl_ += current * seconds / p_.capacitor_f;
    clamp();
}

void ChargePump::advance(double dt)
{
    if (dt <= 0.0 || forced_)
        return;

    if (hold_ != Hold::none) {
        double level = !levels_up_ ? 0.0 : hold_ == Hold::fast ? p_.hold_fast_v : p_.hold_slow_v;
        vctrl_ = level + (vctrl_ - level) * std::exp(-dt / p_.hold_tau_s);
        return;
    }
    if (!up_ && !down_)
        return;

    // midpoint steps, because the currents follow vctrl
    int steps = std::max(1, static_cast<int>(std::ceil(dt / substep)));
    double h = dt / steps;
    for (int i = 0; i < steps; ++i) {
        double half = vctrl_ + 0.5 * h * slope(vctrl_);
        vctrl_ += h * slope(half);
        clamp();
    }
}

void ChargePump::clamp()
{
    vctrl_ = std::clamp(vctrl_, 0.0, p_.vdd);
}

}
