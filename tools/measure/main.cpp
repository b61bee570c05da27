#include "edges.hpp"
#include "loop.hpp"
#include "response.hpp"
#include "settling.hpp"
#include "waveform.hpp"

#include <cerrno>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <map>
#include <set>
#include <string>
#include <vector>

namespace {

struct Arguments {
    std::string file;
    std::map<std::string, std::string> options;

    const std::string& option(const std::string& name) const
    {
        auto found = options.find(name);
        if (found == options.end())
            throw measure::Error("missing --" + name);
        return found->second;
    }
};

Arguments parse(int argc, char** argv, const std::set<std::string>& allowed)
{
    Arguments arguments;
    for (int i = 2; i < argc; ++i) {
        std::string word = argv[i];
        if (word.rfind("--", 0) != 0) {
            if (!arguments.file.empty())
                throw measure::Error("more than one input file: " + word);
            arguments.file = word;
            continue;
        }
        std::string name = word.substr(2);
        if (!allowed.count(name))
            throw measure::Error("unknown option " + word);
        if (i + 1 >= argc)
            throw measure::Error(word + " needs a value");
        arguments.options[name] = argv[++i];
    }
    if (arguments.file.empty())
        throw measure::Error("no input file");
    return arguments;
}

double positive_number(const std::string& text, const std::string& name)
{
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0' || errno == ERANGE || !(value > 0.0))
        throw measure::Error("--" + name + " needs a positive number, not '" + text + "'");
    return value;
}

std::size_t positive_count(const std::string& text, const std::string& name)
{
    errno = 0;
    char* end = nullptr;
    long value = std::strtol(text.c_str(), &end, 10);
    if (end == text.c_str() || *end != '\0' || errno == ERANGE || value <= 0)
        throw measure::Error("--" + name + " needs a positive whole number, not '" + text + "'");
    return static_cast<std::size_t>(value);
}

int run_loop(const Arguments& arguments)
{
    measure::LoopSettings settings;
    settings.vdd = positive_number(arguments.option("vdd"), "vdd");
    if (arguments.options.count("cycles"))
        settings.cycles = positive_count(arguments.option("cycles"), "cycles");
    if (arguments.options.count("per-ref"))
        settings.per_ref = positive_count(arguments.option("per-ref"), "per-ref");

    measure::Waveform wave = measure::Waveform::read(arguments.file);
    const std::vector<double>& time = wave.time();
    double threshold = 0.5 * settings.vdd;
    measure::Edges ref = measure::find_edges(time, wave.column(arguments.option("ref")), threshold);
    measure::Edges fb = measure::find_edges(time, wave.column(arguments.option("fb")), threshold);
    measure::Edges out = measure::find_edges(time, wave.column(arguments.option("out")), threshold);
    const std::vector<double>& supply = wave.column(arguments.option("supply"));

    measure::LoopFigures figures = measure::measure_loop({ref, fb, out, time, supply}, settings);

    std::printf("start_error_ps = %.4f\n", figures.start_error * 1e12);
    std::printf("static_phase_error_ps = %.4f\n", figures.static_phase_error * 1e12);
    std::printf("lock_error_ps = %.4f\n", figures.lock_error * 1e12);
    std::printf("duty_min_pct = %.4f\n", figures.duty_min * 100.0);
    std::printf("duty_max_pct = %.4f\n", figures.duty_max * 100.0);
    std::printf("period_error_ps = %.4f\n", figures.period_error * 1e12);
    std::printf("power_mw = %.4f\n", figures.power * 1e3);
    std::printf("cycles = %zu\n", figures.cycles);
    std::printf("pairs = %zu\n", figures.pairs);
    return 0;
}

int run_phase(const Arguments& arguments)
{
    double vdd = positive_number(arguments.option("vdd"), "vdd");
    measure::Waveform wave = measure::Waveform::read(arguments.file);
    const std::vector<double>& time = wave.time();
    measure::Edges ref = measure::find_edges(time, wave.column(arguments.option("ref")), 0.5 * vdd);
    measure::Edges fb = measure::find_edges(time, wave.column(arguments.option("fb")), 0.5 * vdd);

    std::vector<measure::Pair> pairs = measure::find_pairs(ref.rising, fb.rising, time.back());
    if (pairs.empty())
        throw measure::Error("no ref edge has a fb edge within half a period");
    for (const measure::Pair& pair : pairs)
        std::printf("%.6f %.4f\n", pair.time * 1e9, pair.error * 1e12);
    return 0;
}

int run_compare(const Arguments& arguments)
{
    measure::Trajectory transistor = measure::read_trajectory(arguments.file, 2, 1e-9, 1e-12);
    measure::Trajectory model = measure::read_trajectory(arguments.option("model"), 3, 1.0, 1.0);
    double enable = positive_number(arguments.option("enable"), "enable") * 1e-9;
    double model_end = positive_number(arguments.option("model-end"), "model-end") * 1e-9;
    measure::Settling settling = measure::compare_settling(transistor, model, enable, model_end);

    std::printf("step_mismatch_pct = %.4f\n", settling.mismatch * 100.0);
    std::printf("tau_transistor_ns = %.4f\n", settling.tau_transistor * 1e9);
    std::printf("tau_model_ns = %.4f\n", settling.tau_model * 1e9);
    std::printf("compared_points = %zu\n", settling.points);
    return 0;
}

int run_response(const Arguments& arguments)
{
    measure::Trajectory plus = measure::read_trajectory(arguments.file, 2, 1e-9, 1e-12);
    measure::Trajectory minus = measure::read_trajectory(arguments.option("minus"), 2, 1e-9, 1e-12);
    double kick = positive_number(arguments.option("kick"), "kick") * 1e-9;
    double rate = positive_number(arguments.option("rate"), "rate") * 1e9;

    std::vector<double> response = measure::kick_difference(plus, minus, kick, 1.0 / rate);
    for (double& value : response)
        value *= 1e12;
    measure::LoopResponse loop = measure::fit_response(response);

    std::printf("bandwidth_mhz = %.4f\n", measure::pole_bandwidth(loop.dominant_pole, rate) / 1e6);
    std::printf("bandwidth_3db_mhz = %.4f\n", measure::closed_loop_bandwidth(loop, rate) / 1e6);
    std::printf("gain = %.5f\n", loop.gain);
    std::printf("flight_share = %.5f\n", loop.flight_share);
    std::printf("dominant_pole = %.5f\n", loop.dominant_pole);
    std::printf("fast_pole = %.5f\n", loop.fast_pole);
    std::printf("first_ps = %.4f\n", response.front());
    std::printf("fit_rms_ps = %.5f\n", loop.rms);
    std::printf("points = %zu\n", loop.points);
    return 0;
}

}

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::fputs("measure: usage: measure loop|phase|compare|response FILE ...\n", stderr);
        return 2;
    }

    try {
        std::string command = argv[1];
        if (command == "loop")
            return run_loop(parse(argc, argv, {"ref", "fb", "out", "supply", "vdd", "cycles", "per-ref"}));
        if (command == "phase")
            return run_phase(parse(argc, argv, {"ref", "fb", "vdd"}));
        if (command == "compare")
            return run_compare(parse(argc, argv, {"model", "enable", "model-end"}));
        if (command == "response")
            return run_response(parse(argc, argv, {"minus", "kick", "rate"}));
        throw measure::Error("unknown command '" + command + "'");
    } catch (const std::exception& error) {
        std::fprintf(stderr, "measure: %s\n", error.what());
        return 2;
    }
}
