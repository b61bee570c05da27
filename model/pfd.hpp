#pragma once

namespace model {

// two flops on the ordered edges, cleared together after the reset pulse
class Pfd {
public:
    void set_enabled(bool enabled);

    // each returns true when the edge completes a compare, so the reset starts
    bool reference(double t);
    bool feedback(double t);
    void finish_reset();

    bool up() const { return up_; }
    bool down() const { return down_; }
    double error() const { return down_time_ - up_time_; }

private:
    bool enabled_ = false;
    bool up_ = false;
    bool down_ = false;
    bool resetting_ = false;
    double up_time_ = 0.0;
    double down_time_ = 0.0;
};

}
