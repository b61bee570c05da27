#pragma once

#include <cstddef>
#include <vector>

namespace model {

// linear in x, held flat outside the table
inline double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    if (at <= x.front())
        return y.front();
    if (at >= x.back())
        return y.back();
    std::size_t i = 1;
    while (x[i] < at)
        ++i;
    double fraction = (at - x[i - 1]) / (x[i] - x[i - 1]);
    return y[i - 1] + fraction * (y[i] - y[i - 1]);
}

}
