#pragma once

#include "logic.hpp"
#include "parameters.hpp"

#include <array>

namespace model {

// the four output cycles of one reference period, rise k to rise k+1
struct OutputCycles {
    std::array<double, 4> cycle{};
    std::array<double, 4> high{};
    std::array<double, 4> low{};

    double peak_period_error(double period) const;
};

// tap n fires at n/8 of the line delay plus its mismatch and its trim
OutputCycles output_cycles(const Parameters& parameters, const LogicOutputs& outputs, double line_delay,
                           double period, const std::array<double, 8>& mismatch);

}
