#include "edges.hpp"

#include "waveform.hpp"

#include <algorithm>
#include <cstddef>

namespace measure {

namespace {

double crossing(double t0, double v0, double t1, double v1, double threshold)
{
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0);
}

double interpolate(const std::vector<double>& time, const std::vector<double>& value,
                   double t)
{
    auto upper = std::upper_bound(time.begin(), time.end(), t);
    if (upper == time.begin())
        return value.front();
    if (upper == time.end())
        return value.back();
    std::size_t i = static_cast<std::size_t>(upper - time.begin());
    double fraction = (t - time[i - 1]) / (time[i] - time[i - 1]);
    return value[i - 1] + fraction * (value[i] - value[i - 1]);
}

}

Edges find_edges(const std::vector<double>& time, const std::vector<double>& value,
                 double threshold)
{
    Edges edges;
    for (std::size_t i = 1; i < time.size(); ++i) {
        double v0 = value[i - 1];
        double v1 = value[i];
        if (v0 < threshold && v1 >= threshold)
            edges.rising.push_back(crossing(time[i - 1], v0, time[i], v1, threshold));
        else if (v0 >= threshold && v1 < threshold)
            edges.falling.push_back(crossing(time[i - 1], v0, time[i], v1, threshold));
    }
    return edges;
}

double mean_spacing(const std::vector<double>& times)
{
    if (times.size() < 2)
        throw Error("fewer than two edges to take a period from");
    return (times.back() - times.front()) / static_cast<double>(times.size() - 1);
}

double trapezoid_mean(const std::vector<double>& time, const std::vector<double>& value,
                      double begin, double end)
{
    if (!(end > begin) || begin < time.front() || end > time.back())
        throw Error("averaging span lies outside the data");

    auto first = std::upper_bound(time.begin(), time.end(), begin);
    auto last = std::lower_bound(time.begin(), time.end(), end);

    double area = 0.0;
    double t_previous = begin;
    double v_previous = interpolate(time, value, begin);
    for (auto it = first; it != last; ++it) {
        std::size_t i = static_cast<std::size_t>(it - time.begin());
        area += 0.5 * (v_previous + value[i]) * (time[i] - t_previous);
        t_previous = time[i];
        v_previous = value[i];
    }
    area += 0.5 * (v_previous + interpolate(time, value, end)) * (end - t_previous);
    return area / (end - begin);
}

}
