#include "detectors.hpp"

namespace model {

void RaceDetector::set_armed(bool armed)
{
    armed_ = armed;
    if (armed_)
        return;
    decided_ = false;
    late_ = false;
    launch_ = -1.0;
    reference_ = -1.0;
    feedback_ = -1.0;
}

void RaceDetector::reference(double t)
{
    if (!armed_ || launch_ < 0.0 || reference_ >= 0.0 || t <= launch_)
        return;
    reference_ = t;
    decide();
}

void RaceDetector::launch(double t)
{
    if (armed_ && launch_ < 0.0)
        launch_ = t;
}

void RaceDetector::feedback(double t)
{
    if (!armed_ || launch_ < 0.0 || feedback_ >= 0.0 || t <= launch_)
        return;
    feedback_ = t;
    decide();
}

// an arbiter decides as soon as the order against the threshold is known
void RaceDetector::decide()
{
    if (decided_)
        return;
    if (reference_ >= 0.0 && feedback_ >= 0.0)
        late_ = feedback_ - reference_ > threshold_;
    else if (reference_ >= 0.0 && threshold_ <= 0.0)
        late_ = true;
    else if (feedback_ >= 0.0 && threshold_ >= 0.0)
        late_ = false;
    else
        return;
    decided_ = true;
}

// a period with no edge near it clears the window, so an empty line reads out of lock
void LockDetector::reference(double t)
{
    if (pending_ >= 0.0)
        compare(pending_ - t);
    else if (reference_ >= 0.0 && last_feedback_ < reference_ - window_)
        in_window_ = false;
    pending_ = -1.0;
    reference_ = t;
}

void LockDetector::feedback(double t)
{
    last_feedback_ = t;
    if (reference_ >= 0.0 && t - reference_ < window_)
        compare(t - reference_);
    else
        pending_ = t;
}

void LockDetector::compare(double error)
{
    in_window_ = error < window_ && error > -window_;
}

}
