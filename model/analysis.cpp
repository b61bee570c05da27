#include "analysis.hpp"

#include <algorithm>
#include <cmath>
#include <random>

namespace model {

double mean_error(const std::vector<Compare>& compares, double from, double to)
{
    double sum = 0.0;
    int count = 0;
    for (const Compare& compare : compares)
        if (compare.time >= from && compare.time <= to) {
            sum += compare.error;
            ++count;
        }
    if (!count)
        throw Error("no compares in the averaging interval");
    return sum / count;
}

double settle_time(const std::vector<Compare>& compares, double from, double limit)
{
    double settled = -1.0;
    for (const Compare& compare : compares) {
        if (compare.time < from)
            continue;
        if (std::fabs(compare.error) > limit)
            settled = -1.0;
        else if (settled < 0.0)
            settled = compare.time;
    }
    return settled;
}

Extremes extremes(const std::vector<double>& values)
{
    if (values.empty())
        throw Error("no values to pick from");
    Extremes result;
    for (std::size_t i = 0; i < values.size(); ++i) {
        if (result.min_index < 0 || values[i] < result.min) {
            result.min = values[i];
            result.min_index = static_cast<int>(i);
        }
        if (result.max_index < 0 || values[i] > result.max) {
            result.max = values[i];
            result.max_index = static_cast<int>(i);
        }
    }
    return result;
}

std::array<double, 8> stage_spread(unsigned seed, double sigma)
{
    std::mt19937_64 generator(seed);
    std::normal_distribution<double> gauss;
    std::array<double, 8> taps{};
    double sum = 0.0;
    for (double& tap : taps) {
        sum += sigma * gauss(generator);
        tap = sum;
    }
    for (int n = 0; n < 8; ++n)
        taps[n] -= sum * (n + 1) / 8.0;
    return taps;
}

double median_of_worst(const std::vector<double>& values, std::size_t group)
{
    if (group == 0 || values.size() < group)
        throw Error("fewer values than one group");
    std::vector<double> worst;
    for (std::size_t first = 0; first + group <= values.size(); first += group)
        worst.push_back(*std::max_element(values.begin() + first, values.begin() + first + group));
    std::sort(worst.begin(), worst.end());
    std::size_t middle = worst.size() / 2;
    return worst.size() % 2 == 1 ? worst[middle] : 0.5 * (worst[middle - 1] + worst[middle]);
}

}
