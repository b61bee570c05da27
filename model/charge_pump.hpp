#pragma once

#include "parameters.hpp"

namespace model {

enum class Hold { none, fast, slow };

// vctrl on the integrating capacitor, driven by the pump or pulled by a hold
class ChargePump {
public:
    ChargePump(const Parameters& parameters, double vctrl) : p_(parameters), vctrl_(vctrl) {}

    double vctrl() const { return vctrl_; }
    void set_vctrl(double vctrl) { vctrl_ = vctrl; }

    void set_up(bool up) { up_ = up; }
    bool pumping() const { return (up_ || down_) && !forced_ && hold_ == Hold::none; }
    void set_down(bool down) { down_ = down; }
    void set_hold(Hold hold) { hold_ = hold; }
    void set_forced(bool forced) { forced_ = forced; }

    // hold levels at 0 V, as before the supply has brought them up
    void set_levels_up(bool up) { levels_up_ = up; }

    double up_current(double vctrl) const;
    double down_current(double vctrl) const;

    // fixed net charge of one compare, as a time of mean pump current
    void add_charge_time(double seconds);

    void advance(double dt);

private:
    double slope(double vctrl) const;
    void clamp();

    const Parameters& p_;
    double vctrl_;
    bool up_ = false;
    bool down_ = false;
    bool forced_ = false;
    bool levels_up_ = true;
    Hold hold_ = Hold::none;
};

}
