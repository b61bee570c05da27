#pragma once

#include "parameters.hpp"

namespace model {

class DelayLine {
public:
    explicit DelayLine(const Parameters& parameters) : p_(parameters) {}

    double delay(int band, double vctrl) const;

    // vctrl at which the band's delay equals target, or a negative value outside the table
    double vctrl_for(int band, double target) const;

    bool holds(int band, double target) const;

private:
    const Parameters& p_;
};

}
