#include "cycle_detector.hpp"

namespace model {

bool CycleDetector::decide(double line_delay, double period, const std::array<double, 8>& mismatch)
{
    OutputCycles cycles = output_cycles(p_, charged_, line_delay, period, mismatch);
    int select = charged_.select & 3;
    int measured = (select + slip_) % 4;

    double signal = 0.0;
    if (charged_.mode == period_mode)
        signal = cycles.cycle[measured] - period / 4.0 - p_.select_threshold_s[select];
    else if (charged_.mode == duty_mode)
        signal = cycles.high[measured] - cycles.low[measured] - p_.select_threshold_s[select];

    // the comparator's threshold follows the decision that its latch still holds
    double offset = decision_ ? p_.detector_offset_after_high_v : p_.detector_offset_v;
    double noise = p_.detector_noise_v > 0.0 ? p_.detector_noise_v * gauss_(noise_) : 0.0;
    double level = p_.detector_slope_v_per_s * signal + offset + p_.offset_step_v * (charged_.offset - 32) + noise;
    decision_ = level > 0.0;
    return decision_;
}

}
