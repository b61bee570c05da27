#pragma once

#include "loop.hpp"

#include <array>
#include <vector>

namespace model {

double mean_error(const std::vector<Compare>& compares, double from, double to);

// first compare after which every error stays within limit, or a negative value
double settle_time(const std::vector<Compare>& compares, double from, double limit);

struct Extremes {
    double min = 0.0;
    double max = 0.0;
    int min_index = -1;
    int max_index = -1;
};

Extremes extremes(const std::vector<double>& values);

// tap offsets of a line whose stage delays spread by sigma, locked on tap 8
std::array<double, 8> stage_spread(unsigned seed, double sigma);

// median over consecutive groups of the worst value of each group
double median_of_worst(const std::vector<double>& values, std::size_t group);

}
