#pragma once

#include "loop.hpp"

#include <array>
#include <string>
#include <vector>

namespace model {

LogicOutputs closed_loop(int band);

struct BandwidthPoint {
    int band = 0;
    double period = 0.0;
    double gain = 0.0;
    double flight_share = 0.0;
    double dominant_pole = 0.0;
    double bandwidth = 0.0;
    double closed_loop_3db = 0.0;
    double static_error = 0.0;
};

// a leading phase step on a loop locked without the search
BandwidthPoint measure_bandwidth(const Parameters& parameters, double period, int band, double step);

struct CycleError {
    long cycle;
    double time;
    double error;
};

// each reference rise against the nearest feedback edge
std::vector<CycleError> cycle_errors(const Loop& loop);

struct StartResult {
    double lock_time = -1.0;
    double locked_time = -1.0;
    double calibration_time = -1.0;
    bool locked = false;
    bool cal_done = false;
    bool cal_fail = false;
    int band = -1;
    double vctrl = 0.0;
    double static_error = 0.0;
    double period_error = 0.0;
    std::array<int, 8> codes{};
};

constexpr double lock_limit = 5e-12;

// from reset until cal_done, cal_fail or no_band, or the end
StartResult run_start(Loop& loop, double end);

}
