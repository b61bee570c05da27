#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace measure {

struct Trajectory {
    std::vector<double> time;
    std::vector<double> error;
};

// columns are whitespace separated; the last two are time and error
Trajectory read_trajectory(const std::string& path, std::size_t columns, double time_unit,
                           double error_unit);

struct Settling {
    double mismatch;
    double tau_transistor;
    double tau_model;
    double start_error;
    std::size_t points;
};

// enable is the time at which the pfd starts, and model_end the end of the model's run, both on
// the transistor time axis
Settling compare_settling(const Trajectory& transistor, const Trajectory& model, double enable,
                          double model_end, std::size_t final_points = 10);

double settling_tau(const Trajectory& trajectory, double final_error, double from);

}
