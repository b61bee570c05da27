#pragma once

#include <vector>

namespace measure {

struct Edges {
    std::vector<double> rising;
    std::vector<double> falling;
};

Edges find_edges(const std::vector<double>& time, const std::vector<double>& value,
                 double threshold);

double mean_spacing(const std::vector<double>& times);

double trapezoid_mean(const std::vector<double>& time, const std::vector<double>& value,
                      double begin, double end);

}
