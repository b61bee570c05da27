#pragma once

#include "edges.hpp"

#include <cstddef>
#include <vector>

namespace measure {

struct Pair {
    double time;
    double error;
    std::size_t ref_index;
};

std::vector<Pair> find_pairs(const std::vector<double>& ref_rising,
                             const std::vector<double>& fb_rising, double data_end);

struct LoopSignals {
    const Edges& ref;
    const Edges& fb;
    const Edges& out;
    const std::vector<double>& time;
    const std::vector<double>& supply;
};

struct LoopSettings {
    std::size_t cycles = 20;
    std::size_t per_ref = 4;
    double vdd = 0.0;
};

struct LoopFigures {
    double start_error;
    double static_phase_error;
    double lock_error;
    double duty_min;
    double duty_max;
    double period_error;
    double power;
    std::size_t cycles;
    std::size_t pairs;
};

LoopFigures measure_loop(const LoopSignals& signals, const LoopSettings& settings);

}
