#include "analysis.hpp"
#include "experiments.hpp"
#include "verilated_logic.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <map>
#include <set>
#include <string>
#include <vector>

using namespace model;

namespace {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;
constexpr double us = 1e-6;
const double end_rates[] = {0.875e9, 1.25e9};
const double start_length = 20e-6;

struct Arguments {
    std::map<std::string, std::string> options;

    const std::string& option(const std::string& name) const
    {
        auto found = options.find(name);
        if (found == options.end())
            throw Error("missing --" + name);
        return found->second;
    }

    double number(const std::string& name) const
    {
        const std::string& text = option(name);
        errno = 0;
        char* end = nullptr;
        double value = std::strtod(text.c_str(), &end);
        if (end == text.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
            throw Error("--" + name + " needs a number, not '" + text + "'");
        return value;
    }

    double number(const std::string& name, double otherwise) const
    {
        return options.count(name) ? number(name) : otherwise;
    }
};

Arguments parse(int argc, char** argv, const std::set<std::string>& allowed)
{
    Arguments arguments;
    for (int i = 3; i < argc; ++i) {
        std::string word = argv[i];
        std::string name = word.rfind("--", 0) == 0 ? word.substr(2) : "";
        if (!allowed.count(name))
            throw Error("unknown option " + word);
        if (i + 1 >= argc)
            throw Error(word + " needs a value");
        arguments.options[name] = argv[++i];
    }
    return arguments;
}

std::string rate_name(double rate)
{
    return std::to_string(static_cast<int>(std::lround(rate / 1e6)));
}

double rate_option(const Arguments& arguments)
{
    double rate = arguments.number("rate") * 1e9;
    if (rate < 0.5e9 || rate > 2e9)
        throw Error("--rate is in GHz, between 0.5 and 2");
    return rate;
}

void figure(const std::string& name, double value)
{
    std::printf("%s = %.6g\n", name.c_str(), value);
}

// --pump-scale multiplies both pump currents, as a mismatch of the pump mirror would
int run_bandwidth(const Parameters& measured, const Arguments& arguments)
{
    double step = arguments.number("step", 3.0) * ps;
    double scale = arguments.number("pump-scale", 1.0);
    if (!(scale > 0.0))
        throw Error("--pump-scale must be positive");
    Parameters parameters = measured;
    for (double& current : parameters.pump_up_a)
        current *= scale;
    for (double& current : parameters.pump_down_a)
        current *= scale;
    DelayLine line(parameters);
    std::vector<BandwidthPoint> points;
    for (double rate : end_rates)
        for (int band = 0; band < band_count; ++band) {
            if (!line.holds(band, 1.0 / rate))
                continue;
            BandwidthPoint point = measure_bandwidth(parameters, 1.0 / rate, band, step);
            figure("bandwidth_" + rate_name(rate) + "_band" + std::to_string(band) + "_mhz", point.bandwidth / 1e6);
            points.push_back(point);
        }
    if (points.empty())
        throw Error("no band holds either end rate inside the control window");

    std::vector<double> bandwidths;
    for (const BandwidthPoint& point : points)
        bandwidths.push_back(point.bandwidth);
    Extremes spread = extremes(bandwidths);
    figure("bandwidth_min_mhz", spread.min / 1e6);
    figure("bandwidth_max_mhz", spread.max / 1e6);
    const BandwidthPoint& highest = points[spread.max_index];
    figure("bandwidth_3db_max_mhz", highest.closed_loop_3db / 1e6);
    figure("gain_max", highest.gain);
    figure("flight_share_max", highest.flight_share);
    return 0;
}

Scenario cold_start(double rate)
{
    Scenario scenario;
    scenario.reference.period_s = 1.0 / rate;
    return scenario;
}

void print_start(const std::string& tag, const StartResult& result)
{
    figure("lock_time_" + tag + "_us", result.lock_time / us);
    figure("calibration_time_" + tag + "_us", result.calibration_time / us);
    figure("band_" + tag, result.band);
    figure("vctrl_" + tag + "_v", result.vctrl);
    figure("static_phase_error_" + tag + "_ps", result.static_error / ps);
    figure("period_error_" + tag + "_ps", result.period_error / ps);
    figure("cal_done_" + tag, result.cal_done ? 1 : 0);
    figure("cal_fail_" + tag, result.cal_fail ? 1 : 0);
    std::printf("codes_%s =", tag.c_str());
    for (int code : result.codes)
        std::printf(" %d", code);
    std::printf("\n");
}

bool finished(const StartResult& result)
{
    return result.locked && result.cal_done && !result.cal_fail && result.lock_time >= 0.0
           && result.calibration_time >= 0.0;
}

int run_start(const Parameters& parameters, const Arguments&)
{
    double lock_worst = 0.0;
    double calibration_worst = 0.0;
    bool ok = true;
    for (double rate : end_rates) {
        VerilatedLogic logic;
        Loop loop(parameters, cold_start(rate), logic);
        StartResult result = run_start(loop, start_length);
        std::string tag = rate_name(rate);
        print_start(tag, result);
        if (!finished(result)) {
            std::fprintf(stderr, "model: the start at %s MHz did not end locked and calibrated\n", tag.c_str());
            ok = false;
        }
        lock_worst = std::max(lock_worst, result.lock_time);
        calibration_worst = std::max(calibration_worst, result.calibration_time);
    }
    if (!ok)
        return 1;
    figure("lock_time_us", lock_worst / us);
    figure("calibration_time_us", calibration_worst / us);
    return 0;
}

int run_calibrate(const Parameters& parameters, const Arguments& arguments)
{
    double rate = rate_option(arguments);
    VerilatedLogic logic;
    Loop loop(parameters, cold_start(rate), logic);
    StartResult result = run_start(loop, start_length);
    print_start(rate_name(rate), result);
    if (!finished(result))
        throw Error("the start did not end locked and calibrated");

    std::ofstream out(arguments.option("out"));
    out << "band = " << result.band << "\n";
    out << "vctrl_v = " << result.vctrl << "\n";
    out << "codes =";
    for (int code : result.codes)
        out << " " << code;
    out << "\n";
    if (!out)
        throw Error("cannot write " + arguments.option("out"));
    return 0;
}

int run_step(const Parameters& parameters, const Arguments& arguments)
{
    double rate = rate_option(arguments);
    double band = arguments.number("band");
    if (band < 0 || band >= band_count || band != std::floor(band))
        throw Error("--band needs a whole number from 0 to 15");
    double enable = arguments.number("enable") * ns;
    double length = arguments.number("length", enable / ns + 400.0) * ns;
    if (enable < 0.0 || length <= enable)
        throw Error("--enable must be at least 0 and before the end of the run");

    LogicOutputs outputs = closed_loop(static_cast<int>(band));
    outputs.pfd_en = false;
    FixedLogic logic(outputs);
    Scenario scenario;
    scenario.reference.period_s = 1.0 / rate;
    scenario.start_vctrl_v = arguments.number("vctrl");
    Loop loop(parameters, scenario, logic);

    loop.run_until(enable);
    logic.outputs().pfd_en = true;
    loop.drive(logic.outputs());
    loop.run_until(length);

    std::FILE* out = std::fopen(arguments.option("out").c_str(), "w");
    if (!out)
        throw Error("cannot write " + arguments.option("out"));
    for (const CycleError& error : cycle_errors(loop))
        std::fprintf(out, "%ld %.9e %.6e\n", error.cycle, error.time, error.error);
    if (std::fclose(out) != 0)
        throw Error("cannot write " + arguments.option("out"));
    figure("final_error_ps", loop.compares.empty() ? 0.0 : loop.compares.back().error / ps);
    return 0;
}

}

int main(int argc, char** argv)
{
    try {
        if (argc < 3)
            throw Error("usage: model PARAMETERS bandwidth|start|calibrate|step [OPTIONS]");
        std::string command = argv[2];
        std::map<std::string, std::set<std::string>> allowed = {
            {"bandwidth", {"step", "pump-scale"}},
            {"start", {}},
            {"calibrate", {"rate", "out"}},
            {"step", {"rate", "band", "vctrl", "enable", "out", "length"}},
        };
        if (!allowed.count(command))
            throw Error("unknown command " + command);
        Arguments arguments = parse(argc, argv, allowed[command]);
        // the bandwidth runs the loop on fixed logic, so it needs the loop's parameters only
        Parameters parameters = read_parameters(argv[1], command == "bandwidth" ? Scope::loop : Scope::whole);

        if (command == "bandwidth")
            return run_bandwidth(parameters, arguments);
        if (command == "start")
            return run_start(parameters, arguments);
        if (command == "calibrate")
            return run_calibrate(parameters, arguments);
        return run_step(parameters, arguments);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "model: %s\n", error.what());
        return 1;
    }
}
