#pragma once

#include <array>
#include <stdexcept>
#include <string>
#include <vector>

namespace model {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

constexpr int band_count = 16;
constexpr int code_count = 32;

struct Parameters {
    std::string corner;
    double vdd = 0.0;
    std::vector<double> vctrl_v;
    double window_slow_v = 0.0;
    double window_fast_v = 0.0;
    std::array<std::vector<double>, band_count> delay_s;
    std::vector<double> pump_up_a;
    std::vector<double> pump_down_a;
    double capacitor_f = 0.0;
    double line_lag_s = 0.0;
    double launch_lead_s = 0.0;
    double pfd_reset_s = 0.0;
    double pfd_offset_s = 0.0;
    double race_threshold_s = 0.0;
    double lock_window_s = 0.0;
    double hold_fast_v = 0.0;
    double hold_slow_v = 0.0;
    double hold_tau_s = 0.0;
    double refmon_trip_s = 0.0;
    std::array<double, code_count> trim_rise_s{};
    std::array<double, code_count> trim_fall_s{};
    std::array<double, 8> edge_offset_s{};
    double detector_slope_v_per_s = 0.0;
    double detector_offset_v = 0.0;
    double detector_offset_after_high_v = 0.0;
    double offset_step_v = 0.0;
    double detector_noise_v = 0.0;
    std::array<double, 4> select_threshold_s{};
    double clock_to_output_s = 0.0;
};

// loop: the line, pump, pfd, holds, monitors and logic timing, without trims, edges and detector
enum class Scope { whole, loop };

Parameters read_parameters(const std::string& path, Scope scope = Scope::whole);
Parameters parse_parameters(const std::string& text, const std::string& source, Scope scope = Scope::whole);

}
