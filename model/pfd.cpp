#include "pfd.hpp"

namespace model {

void Pfd::set_enabled(bool enabled)
{
    enabled_ = enabled;
    if (!enabled_) {
        up_ = false;
        down_ = false;
    }
}

bool Pfd::reference(double t)
{
    if (!enabled_ || resetting_ || up_)
        return false;
    up_ = true;
    up_time_ = t;
    resetting_ = down_;
    return resetting_;
}

bool Pfd::feedback(double t)
{
    if (!enabled_ || resetting_ || down_)
        return false;
    down_ = true;
    down_time_ = t;
    resetting_ = up_;
    return resetting_;
}

void Pfd::finish_reset()
{
    up_ = false;
    down_ = false;
    resetting_ = false;
}

}
