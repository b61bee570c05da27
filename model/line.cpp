#include "line.hpp"

#include "table.hpp"

namespace model {

double DelayLine::delay(int band, double vctrl) const
{
    return interpolate(p_.vctrl_v, p_.delay_s.at(band), vctrl);
}

double DelayLine::vctrl_for(int band, double target) const
{
    const std::vector<double>& v = p_.vctrl_v;
    const std::vector<double>& d = p_.delay_s.at(band);
    for (std::size_t i = 1; i < v.size(); ++i) {
        double low = d[i - 1] - target;
        double high = d[i] - target;
        if (low == 0.0)
            return v[i - 1];
        if ((low < 0.0) != (high < 0.0) || high == 0.0)
            return v[i - 1] + (v[i] - v[i - 1]) * low / (low - high);
    }
    return -1.0;
}

bool DelayLine::holds(int band, double target) const
{
    double slow = delay(band, p_.window_slow_v);
    double fast = delay(band, p_.window_fast_v);
    return target <= slow && target >= fast;
}

}
