#pragma once

#include "logic.hpp"
#include "output_edges.hpp"
#include "parameters.hpp"

#include <array>
#include <random>

namespace model {

enum DetectorMode { period_mode = 0, duty_mode = 1, zero_mode = 2 };

class CycleDetector {
public:
    CycleDetector(const Parameters& parameters, unsigned seed) : p_(parameters), noise_(seed) {}

    // the counter runs one cycle ahead after a slip, until align
    void slip() { slip_ = (slip_ + 1) % 4; }
    void align() { slip_ = 0; }
    int slips() const { return slip_; }

    // settings as they stood while the windows were integrated
    void charge(const LogicOutputs& outputs) { charged_ = outputs; }

    bool decide(double line_delay, double period, const std::array<double, 8>& mismatch);
    bool decision() const { return decision_; }

private:
    const Parameters& p_;
    std::mt19937_64 noise_;
    std::normal_distribution<double> gauss_;
    LogicOutputs charged_;
    int slip_ = 0;
    bool decision_ = false;
};

}
