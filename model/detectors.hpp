#pragma once

namespace model {

// first edge launched after arming against the reference rise that follows it
class RaceDetector {
public:
    explicit RaceDetector(double threshold) : threshold_(threshold) {}

    void set_armed(bool armed);
    void reference(double t);
    void launch(double t);
    void feedback(double t);

    bool late() const { return late_; }
    double launch_time() const { return launch_; }

private:
    void decide();

    double threshold_;
    bool armed_ = false;
    bool decided_ = false;
    bool late_ = false;
    double launch_ = -1.0;
    double reference_ = -1.0;
    double feedback_ = -1.0;
};

// a feedback edge within the window after a reference rise compares with it, any other with the next rise
class LockDetector {
public:
    explicit LockDetector(double window) : window_(window) {}

    void reference(double t);
    void feedback(double t);

    bool window() const { return in_window_; }

private:
    void compare(double error);

    double window_;
    bool in_window_ = false;
    double reference_ = -1.0;
    double pending_ = -1.0;
    double last_feedback_ = -1.0;
};

class RefMonitor {
public:
    explicit RefMonitor(double trip) : trip_(trip) {}

    void reference(double t)
    {
        last_ = t;
        lost_ = false;
    }

    // true when lost has just risen
    bool check(double t)
    {
        if (lost_ || t < last_ + trip_)
            return false;
        lost_ = true;
        return true;
    }

    bool lost() const { return lost_; }

private:
    double trip_;
    double last_ = 0.0;
    bool lost_ = false;
};

}
