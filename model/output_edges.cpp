#include "output_edges.hpp"

#include <algorithm>
#include <cmath>

namespace model {

double OutputCycles::peak_period_error(double period) const
{
    double peak = 0.0;
    for (double length : cycle)
        peak = std::max(peak, std::fabs(length - period / 4.0));
    return peak;
}

OutputCycles output_cycles(const Parameters& parameters, const LogicOutputs& outputs, double line_delay,
                           double period, const std::array<double, 8>& mismatch)
{
    // the edge offsets hold each path at mid-code, so a code adds its step from there
    std::array<double, 9> tap{};
    for (int n = 1; n <= 8; ++n) {
        const std::array<double, code_count>& trim = n % 2 == 0 ? parameters.trim_rise_s : parameters.trim_fall_s;
        double step = trim[outputs.code(n)] - trim[code_count / 2];
        tap[n] = n * line_delay / 8.0 + parameters.edge_offset_s[n - 1] + step + mismatch[n - 1];
    }

    std::array<double, 5> rise = {tap[2], tap[4], tap[6], tap[8], tap[2] + period};
    std::array<double, 4> fall = {tap[3], tap[5], tap[7], tap[1] + period};
    OutputCycles result;
    for (int k = 0; k < 4; ++k) {
        result.cycle[k] = rise[k + 1] - rise[k];
        result.high[k] = fall[k] - rise[k];
        result.low[k] = rise[k + 1] - fall[k];
    }
    return result;
}

}
