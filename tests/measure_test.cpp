#include "check.hpp"
#include "edges.hpp"
#include "loop.hpp"
#include "response.hpp"
#include "settling.hpp"
#include "waveform.hpp"

#include <sys/wait.h>

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iterator>
#include <map>
#include <random>
#include <sstream>
#include <string>
#include <vector>

namespace {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;
constexpr double pi = 3.14159265358979323846;

std::string program = "build/bin/measure";
std::string cases = "tests/cases/measure";
std::string scratch = "build/measure/cases";
using checks::check;
using checks::check_near;

// running the program
struct Run {
    int status = -1;
    std::string out;
    std::vector<std::string> err;
};

std::string quote(const std::string& word)
{
    return "'" + word + "'";
}

std::string slurp(const std::string& path)
{
    std::ifstream file(path);
    return std::string(std::istreambuf_iterator<char>(file), std::istreambuf_iterator<char>());
}

Run run(const std::vector<std::string>& arguments)
{
    std::string out_path = scratch + "/stdout.txt";
    std::string err_path = scratch + "/stderr.txt";
    std::string command = quote(program);
    for (const std::string& argument : arguments)
        command += " " + quote(argument);
    command += " >" + quote(out_path) + " 2>" + quote(err_path);

    Run result;
    int status = std::system(command.c_str());
    if (status != -1 && WIFEXITED(status))
        result.status = WEXITSTATUS(status);
    result.out = slurp(out_path);
    std::istringstream err(slurp(err_path));
    for (std::string line; std::getline(err, line);)
        result.err.push_back(line);
    return result;
}

std::map<std::string, double> figures(const std::string& text)
{
    std::map<std::string, double> values;
    std::istringstream lines(text);
    for (std::string line; std::getline(lines, line);) {
        std::istringstream fields(line);
        std::string name;
        std::string equals;
        double value = 0.0;
        if (fields >> name >> equals >> value && equals == "=")
            values[name] = value;
    }
    return values;
}

void expect_failure(const std::string& name, const std::vector<std::string>& arguments)
{
    Run result = run(arguments);
    check(result.status == 2, name + ": status", "got " + std::to_string(result.status));
    check(result.out.empty(), name + ": nothing printed", result.out);
    check(result.err.size() == 1 && result.err.front().rfind("measure: ", 0) == 0,
          name + ": one line of reason", std::to_string(result.err.size()) + " lines");
}

// synthetic waveforms
class Trace {
public:
    Trace(double vdd, double edge) : vdd_(vdd), edge_(edge) {}

    void rise(double t) { step(t, vdd_); }
    void fall(double t) { step(t, 0.0); }

    double at(double t) const
    {
        auto upper = std::upper_bound(points_.begin(), points_.end(), t,
                                      [](double x, const Point& point) { return x < point.time; });
        if (upper == points_.begin())
            return 0.0;
        if (upper == points_.end())
            return points_.back().value;
        const Point& left = *(upper - 1);
        const Point& right = *upper;
        return left.value + (t - left.time) * (right.value - left.value) / (right.time - left.time);
    }

private:
    struct Point {
        double time;
        double value;
    };

    void step(double center, double level)
    {
        double from = points_.empty() ? 0.0 : points_.back().value;
        points_.push_back({center - 0.5 * edge_, from});
        points_.push_back({center + 0.5 * edge_, level});
    }

    double vdd_;
    double edge_;
    std::vector<Point> points_;
};

double settling(int n)
{
    return (3.0 + 57.0 * std::exp(-n / 5.0)) * ps;
}

double settling_early(int n)
{
    return -settling(n);
}

double ringing(int n)
{
    return (3.0 + 57.0 * std::exp(-n / 8.0) * std::cos(1.3 * n)) * ps;
}

struct Scenario {
    double vdd = 0.7;
    double period = 800 * ps;
    double first = 100 * ps;
    int ref_edges = 41;
    double tail = 500 * ps;
    std::function<double(int)> error = settling;
    int fb_from = 0;
    int fb_missing = -1;
    std::array<double, 4> duty = {0.47, 0.50, 0.52, 0.51};
    std::array<double, 4> offset = {0.0, 201 * ps, 399 * ps, 603 * ps};
    double out_delay = 25 * ps;
    double wobble = 0.004;
    double current = 1.5e-3;
    double ripple = 0.5e-3;
    double start_current = 2e-3;

    double ref_edge(int n) const { return first + n * period; }
    double end() const { return ref_edge(ref_edges - 1) + tail; }
    double out_period(std::size_t k) const
    {
        return (k + 1 < offset.size() ? offset[k + 1] : period) - offset[k];
    }

    double supply(double t) const
    {
        double settle = t < 10 * ns ? 1.0 : t < 11 * ns ? (11 * ns - t) / ns : 0.0;
        return -(current + ripple * std::sin(2.0 * pi * (t - first) / period)
                 + start_current * settle);
    }
};

void write_waveform(const Scenario& scenario, const std::string& path)
{
    Trace ref(scenario.vdd, 20 * ps);
    Trace fb(scenario.vdd, 20 * ps);
    Trace out(scenario.vdd, 16 * ps);
    for (int n = 0; n < scenario.ref_edges; ++n) {
        double t = scenario.ref_edge(n);
        ref.rise(t);
        ref.fall(t + 0.5 * scenario.period);

        if (n >= scenario.fb_from && n != scenario.fb_missing) {
            double e = scenario.error(n);
            fb.rise(t + e);
            fb.fall(t + e + 0.5 * scenario.period);
        }

        for (std::size_t k = 0; k < scenario.offset.size(); ++k) {
            double duty = scenario.duty[k] + (n % 2 ? -scenario.wobble : scenario.wobble);
            double rise = t + scenario.out_delay + scenario.offset[k];
            out.rise(rise);
            out.fall(rise + duty * scenario.out_period(k));
        }
    }

    // uneven steps of 0.2 to 1 ps
    std::minstd_rand random(12345);
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file) {
        check(false, "write " + path);
        return;
    }
    std::fprintf(file, " %-15s %-15s %-15s %-15s %-15s\n", "time", "v(xcore.refs)",
                 "v(xcore.fbs)", "v(clk_out)", "i(vdd)");
    double t = 0.0;
    while (true) {
        std::fprintf(file, " %.8e  %.8e  %.8e  %.8e  %.8e\n", t, ref.at(t), fb.at(t), out.at(t),
                     scenario.supply(t));
        if (t >= scenario.end())
            break;
        double unit = static_cast<double>(random() - random.min())
                      / static_cast<double>(random.max() - random.min());
        t = std::min(t + (0.2 + 0.8 * unit) * ps, scenario.end());
    }
    std::fclose(file);
}

std::string scratch_file(std::string name)
{
    std::replace(name.begin(), name.end(), ' ', '_');
    return scratch + "/" + name + ".txt";
}

std::vector<std::string> loop_arguments(const std::string& path, double vdd)
{
    return {"loop", path, "--ref", "v(xcore.refs)", "--fb", "v(xcore.fbs)", "--out",
            "v(clk_out)", "--supply", "i(vdd)", "--vdd", std::to_string(vdd)};
}

// expected figures over window cycles first..last
void check_loop(const std::string& name, const Scenario& scenario, int first, int last,
                int pairs, const std::vector<std::string>& extra = {})
{
    std::string path = scratch_file(name);
    write_waveform(scenario, path);
    std::vector<std::string> arguments = loop_arguments(path, scenario.vdd);
    arguments.insert(arguments.end(), extra.begin(), extra.end());
    Run result = run(arguments);
    check(result.status == 0, name + ": status",
          std::to_string(result.status) + " " + (result.err.empty() ? "" : result.err.front()));
    std::map<std::string, double> got = figures(result.out);
    check(got.size() == 9, name + ": nine figures", std::to_string(got.size()));

    double sum = 0.0;
    double lock = 0.0;
    double final_error = scenario.error(last);
    for (int n = first; n <= last; ++n) {
        sum += scenario.error(n);
        lock = std::max(lock, std::fabs(scenario.error(n) - final_error));
    }
    double period_error = 0.0;
    for (std::size_t k = 0; k < scenario.offset.size(); ++k)
        period_error = std::max(period_error,
                                std::fabs(scenario.out_period(k) - scenario.period / 4));
    int cycles = last - first + 1;

    check_near(name + ": start_error_ps", got["start_error_ps"],
               std::fabs(scenario.error(scenario.fb_from)) / ps, 0.01);
    check_near(name + ": static_phase_error_ps", got["static_phase_error_ps"],
               std::fabs(sum / cycles) / ps, 0.01);
    check_near(name + ": lock_error_ps", got["lock_error_ps"], lock / ps, 0.01);
    check_near(name + ": duty_min_pct", got["duty_min_pct"],
               *std::min_element(scenario.duty.begin(), scenario.duty.end()) * 100, 0.01);
    check_near(name + ": duty_max_pct", got["duty_max_pct"],
               *std::max_element(scenario.duty.begin(), scenario.duty.end()) * 100, 0.01);
    check_near(name + ": period_error_ps", got["period_error_ps"], period_error / ps, 0.01);
    check_near(name + ": power_mw", got["power_mw"], scenario.vdd * scenario.current * 1e3,
               0.0005);
    check_near(name + ": cycles", got["cycles"], cycles, 0.0);
    check_near(name + ": pairs", got["pairs"], pairs, 0.0);
}

void check_phase(const std::string& name, const Scenario& scenario)
{
    std::string path = scratch_file(name);
    write_waveform(scenario, path);
    Run result = run({"phase", path, "--ref", "v(xcore.refs)", "--fb", "v(xcore.fbs)", "--vdd",
                      std::to_string(scenario.vdd)});
    check(result.status == 0, name + ": status", std::to_string(result.status));

    std::istringstream lines(result.out);
    int n = scenario.fb_from;
    for (std::string line; std::getline(lines, line); ++n) {
        std::istringstream fields(line);
        double time_ns = 0.0;
        double error_ps = 0.0;
        std::string rest;
        bool parsed = static_cast<bool>(fields >> time_ns >> error_ps) && !(fields >> rest);
        check(parsed, name + ": line " + std::to_string(n) + " has two numbers", line);
        check_near(name + ": time of pair " + std::to_string(n), time_ns,
                   scenario.ref_edge(n) / ns, 1e-5);
        check_near(name + ": error of pair " + std::to_string(n), error_ps,
                   scenario.error(n) / ps, 0.01);
    }
    check(n == scenario.ref_edges, name + ": one line a pair", std::to_string(n) + " lines");
}

// library pieces
void test_edges()
{
    std::vector<double> time = {0, 1, 2, 3, 4, 5, 6};
    std::vector<double> value = {0, 0.2, 0.8, 1, 0.4, 0, 0.5};
    measure::Edges edges = measure::find_edges(time, value, 0.5);
    check(edges.rising.size() == 2 && edges.falling.size() == 1, "edges: counts");
    if (edges.rising.size() == 2 && edges.falling.size() == 1) {
        check_near("edges: first rising", edges.rising[0], 1.5, 1e-12);
        check_near("edges: rising on a sample", edges.rising[1], 6.0, 1e-12);
        check_near("edges: falling", edges.falling[0], 3.0 + 5.0 / 6.0, 1e-12);
    }
}

void test_average()
{
    std::vector<double> time = {0, 1, 3, 4};
    std::vector<double> value = {0, 2, 2, 0};
    check_near("average: uneven steps", measure::trapezoid_mean(time, value, 0, 4), 1.5, 1e-12);
    check_near("average: span between samples", measure::trapezoid_mean(time, value, 0.5, 3.5),
               (0.75 + 4.0 + 0.75) / 3, 1e-12);
}

void test_pairs()
{
    std::vector<double> ref = {100, 900, 1700, 2500};
    std::vector<double> fb = {1000, 1690, 2530};
    std::vector<measure::Pair> pairs;
    try {
        pairs = measure::find_pairs(ref, fb, 3000);
    } catch (const measure::Error& error) {
        check(false, "pairs: found", error.what());
    }
    check(pairs.size() == 3 && pairs.front().ref_index == 1, "pairs: skipped before the first");
    if (pairs.size() == 3) {
        check_near("pairs: late", pairs[0].error, 100, 1e-12);
        check_near("pairs: early", pairs[1].error, -10, 1e-12);
    }

    bool thrown = false;
    try {
        measure::find_pairs(ref, {1000, 2530}, 3000);
    } catch (const measure::Error&) {
        thrown = true;
    }
    check(thrown, "pairs: a missing fb edge after the first pair is an error");
}

// hand-written files, vdd 1 V
void test_small_files()
{
    std::vector<std::string> phase = {"--ref", "v(refs)", "--fb", "v(fbs)", "--vdd", "1"};
    std::vector<std::string> loop = {"--ref", "v(refs)", "--fb", "v(fbs)", "--out",
                                     "v(clk_out)", "--supply", "i(vdd)", "--vdd", "1"};
    auto with = [&](const std::string& command, const std::string& file,
                    const std::vector<std::string>& options) {
        std::vector<std::string> arguments = {command, cases + "/" + file};
        arguments.insert(arguments.end(), options.begin(), options.end());
        return arguments;
    };

    Run result = run(with("phase", "few_edges.txt", phase));
    check(result.status == 0, "small: phase status", std::to_string(result.status));
    check(result.out == "0.150000 100.0000\n0.950000 60.0000\n", "small: phase lines", result.out);

    // the phase command reads few_edges.txt cleanly, so each of these fails on its fault alone
    expect_failure("missing file", with("phase", "no_such_file.txt", phase));
    expect_failure("empty file", with("phase", "empty.txt", phase));
    expect_failure("header only", with("phase", "header_only.txt", phase));
    expect_failure("garbled number", with("phase", "garbled.txt", phase));
    expect_failure("short row", with("phase", "short_row.txt", phase));
    expect_failure("time backwards", with("phase", "backwards.txt", phase));
    expect_failure("too few edges", with("loop", "few_edges.txt", loop));

    std::vector<std::string> missing = phase;
    missing[3] = "v(nothere)";
    expect_failure("missing column", with("phase", "few_edges.txt", missing));
    missing = loop;
    missing[7] = "i(vnothere)";
    expect_failure("missing supply column", with("loop", "few_edges.txt", missing));
    expect_failure("no command", {});
    expect_failure("unknown option", with("phase", "few_edges.txt", {"--ref", "v(refs)", "--speed", "1"}));
}

void test_waveforms()
{
    Scenario late;
    check_loop("late", late, 20, 39, 41);
    check_phase("late phase", late);

    Scenario early;
    early.error = settling_early;
    check_loop("early", early, 20, 39, 41);
    check_phase("early phase", early);

    Scenario ring;
    ring.error = ringing;
    ring.duty = {0.525, 0.495, 0.51, 0.465};
    ring.offset = {0.0, 199 * ps, 402 * ps, 597 * ps};
    check_loop("ringing", ring, 20, 39, 41);

    Scenario last_high;
    last_high.duty = {0.50, 0.49, 0.505, 0.535};
    last_high.vdd = 0.665;
    check_loop("largest duty last", last_high, 20, 39, 41);

    check_loop("ten cycles", late, 30, 39, 41, {"--cycles", "10"});

    Scenario late_fb;
    late_fb.fb_from = 3;
    check_loop("fb from cycle 3", late_fb, 20, 39, 38);

    Scenario short_tail;
    short_tail.tail = 2 * ps;
    check_loop("run ends at a ref edge", short_tail, 19, 38, 40);

    Scenario gap;
    gap.fb_missing = 25;
    std::string gap_path = scratch_file("gap");
    write_waveform(gap, gap_path);
    expect_failure("fb edge missing after lock", loop_arguments(gap_path, gap.vdd));

    std::string late_path = scratch_file("late");
    std::vector<std::string> wrong_ratio = loop_arguments(late_path, late.vdd);
    wrong_ratio.insert(wrong_ratio.end(), {"--per-ref", "2"});
    expect_failure("output edges per period", wrong_ratio);
    std::vector<std::string> too_many = loop_arguments(late_path, late.vdd);
    too_many.insert(too_many.end(), {"--cycles", "41"});
    expect_failure("window longer than the run", too_many);
}

// settling comparison
measure::Trajectory decay(double tau, double start, double final_error, double offset = 0.0)
{
    measure::Trajectory trajectory;
    for (int n = 0; n < 400; ++n) {
        double t = 2 * ns + n * 0.8 * ns + offset;
        trajectory.time.push_back(t);
        trajectory.error.push_back(final_error + start * std::exp(-(n * 0.8 * ns) / tau));
    }
    return trajectory;
}

// rms difference over rms response of two sampled exponentials, from their geometric sums
double exponential_mismatch(double tau_reference, double tau_other)
{
    double a = std::exp(-0.8 * ns / tau_reference);
    double b = std::exp(-0.8 * ns / tau_other);
    double response = 1.0 / (1.0 - a * a);
    double difference = response + 1.0 / (1.0 - b * b) - 2.0 / (1.0 - a * b);
    return std::sqrt(difference / response);
}

void write_trajectory(const measure::Trajectory& trajectory, const std::string& path, bool model)
{
    std::ofstream file(path);
    for (std::size_t i = 0; i < trajectory.time.size(); ++i) {
        char line[128];
        if (model)
            std::snprintf(line, sizeof line, "%zu %.12e %.12e\n", i, trajectory.time[i], trajectory.error[i]);
        else
            std::snprintf(line, sizeof line, "%.6f %.6f\n", trajectory.time[i] / ns, trajectory.error[i] / ps);
        file << line;
    }
}

// a trajectory that holds its start until the enable and decays from the first point after it
measure::Trajectory held_decay(double tau, double start, double final_error, double enable)
{
    measure::Trajectory trajectory = decay(tau, start, final_error);
    for (std::size_t i = 0; i < trajectory.time.size(); ++i) {
        double since = trajectory.time[i] - enable;
        double x = since < 0.0 ? start : start * std::exp(-(std::ceil(since / (0.8 * ns)) * 0.8 * ns) / tau);
        trajectory.error[i] = final_error + x;
    }
    return trajectory;
}

void test_settling()
{
    measure::Trajectory fast = decay(6 * ns, 60 * ps, 3 * ps);
    measure::Trajectory slow = decay(12 * ns, 60 * ps, -1 * ps, 0.1 * ns);
    const double start = 1.9 * ns;
    const double end = 400 * ns;

    measure::Settling same = measure::compare_settling(fast, fast, start, end);
    check_near("settling: same trajectory", same.mismatch, 0.0, 1e-12);
    check_near("settling: tau fit", same.tau_transistor / ns, 6.0, 0.01);
    check_near("settling: start error", same.start_error / ps, 63.0, 1e-9);

    measure::Settling twice = measure::compare_settling(fast, slow, start, end);
    check_near("settling: model twice as slow", twice.mismatch, exponential_mismatch(6 * ns, 12 * ns), 0.002);
    check_near("settling: model tau", twice.tau_model / ns, 12.0, 0.02);
    measure::Settling half = measure::compare_settling(slow, fast, start, end);
    check_near("settling: model twice as fast", half.mismatch, exponential_mismatch(12 * ns, 6 * ns), 0.002);
    check(half.mismatch < twice.mismatch, "settling: normalised by the transistor response");

    measure::Trajectory near = decay(6.6 * ns, 60 * ps, 0.0);
    check_near("settling: ten percent slower", measure::compare_settling(fast, near, start, end).mismatch,
               exponential_mismatch(6 * ns, 6.6 * ns), 0.002);

    measure::Trajectory inverted = decay(6 * ns, -60 * ps, 3 * ps);
    check_near("settling: inverted sign", measure::compare_settling(fast, inverted, start, end).mismatch, 2.0, 1e-9);

    // the flat cycles before the enable stay out of the fit
    const double enable = 9.9 * ns;
    measure::Trajectory held_fast = held_decay(6 * ns, 60 * ps, 3 * ps, enable);
    measure::Trajectory held_slow = held_decay(12 * ns, 60 * ps, -1 * ps, enable);
    measure::Settling held = measure::compare_settling(held_fast, held_slow, enable, end);
    check_near("settling: transistor tau after the enable", held.tau_transistor / ns, 6.0, 0.01);
    check_near("settling: model tau after the enable", held.tau_model / ns, 12.0, 0.02);
    measure::Settling held_swapped = measure::compare_settling(held_slow, held_fast, enable, end);
    check_near("settling: swapped transistor tau", held_swapped.tau_transistor / ns, 12.0, 0.02);
    check_near("settling: swapped model tau", held_swapped.tau_model / ns, 6.0, 0.01);
    measure::Settling early = measure::compare_settling(held_fast, held_slow, start, end);
    check(early.tau_transistor > 6.6 * ns, "settling: a fit from the start includes the flat cycles",
          std::to_string(early.tau_transistor / ns));

    // a model reference edge exactly at the end of its run, read against the previous feedback edge
    measure::Trajectory aligned = decay(12 * ns, 60 * ps, -1 * ps);
    measure::Trajectory ended;
    double model_end = 2 * ns + 310 * 0.8 * ns;
    for (std::size_t i = 0; aligned.time[i] < model_end - 0.4 * ns; ++i) {
        ended.time.push_back(aligned.time[i]);
        ended.error.push_back(aligned.error[i]);
    }
    ended.time.push_back(model_end);
    ended.error.push_back(-798 * ps);
    measure::Trajectory shorter = fast;
    while (shorter.time.back() > 230 * ns) {
        shorter.time.pop_back();
        shorter.error.pop_back();
    }
    measure::Settling clean = measure::compare_settling(shorter, aligned, start, end);
    measure::Settling trimmed = measure::compare_settling(shorter, ended, start, model_end);
    check_near("settling: last model edge dropped", trimmed.mismatch, clean.mismatch, 1e-12);
    check_near("settling: last model edge out of the tau", trimmed.tau_model / ns, clean.tau_model / ns, 1e-9);
    measure::Trajectory reaching = fast;
    while (reaching.time.back() > model_end + 0.4 * ns) {
        reaching.time.pop_back();
        reaching.error.pop_back();
    }
    bool thrown = false;
    try {
        measure::compare_settling(reaching, ended, start, model_end);
    } catch (const measure::Error&) {
        thrown = true;
    }
    check(thrown, "settling: a transistor edge paired with the model's last edge is an error");
    thrown = false;
    try {
        measure::compare_settling(shorter, ended, start, model_end - 1 * ns);
    } catch (const measure::Error&) {
        thrown = true;
    }
    check(thrown, "settling: a model point past the model end is an error");
    thrown = false;
    try {
        measure::compare_settling(shorter, slow, 231 * ns, end);
    } catch (const measure::Error&) {
        thrown = true;
    }
    check(thrown, "settling: an enable after the transistor run is an error");

    thrown = false;
    try {
        measure::compare_settling(fast, decay(6 * ns, 60 * ps, 0.0, 0.5 * ns), start, end);
    } catch (const measure::Error&) {
        thrown = true;
    }
    check(thrown, "settling: a model sampled half a period off is an error");

    thrown = false;
    try {
        measure::settling_tau(decay(6 * ns, 0.0, 1 * ps), 1 * ps, start);
    } catch (const measure::Error&) {
        thrown = true;
    }
    check(thrown, "settling: no starting error is an error");

    std::string transistor_path = scratch + "/settling_transistor.txt";
    std::string model_path = scratch + "/settling_model.txt";
    write_trajectory(fast, transistor_path, false);
    write_trajectory(slow, model_path, true);
    std::vector<std::string> compare = {"compare", transistor_path, "--model", model_path,
                                        "--enable", "1.9", "--model-end", "400"};
    Run result = run(compare);
    check(result.status == 0, "settling: compare status", std::to_string(result.status));
    std::map<std::string, double> got = figures(result.out);
    check(got.size() == 4, "settling: four figures", result.out);
    check_near("settling: printed mismatch", got["step_mismatch_pct"],
               100.0 * exponential_mismatch(6 * ns, 12 * ns), 0.2);
    check_near("settling: printed transistor tau", got["tau_transistor_ns"], 6.0, 0.02);
    check_near("settling: printed model tau", got["tau_model_ns"], 12.0, 0.05);

    std::string held_transistor_path = scratch + "/settling_held_transistor.txt";
    std::string ended_path = scratch + "/settling_ended.txt";
    measure::Trajectory held_ended = held_slow;
    while (held_ended.time.back() > model_end - 0.4 * ns) {
        held_ended.time.pop_back();
        held_ended.error.pop_back();
    }
    held_ended.time.push_back(model_end);
    held_ended.error.push_back(-798 * ps);
    measure::Trajectory held_shorter = held_fast;
    while (held_shorter.time.back() > 230 * ns) {
        held_shorter.time.pop_back();
        held_shorter.error.pop_back();
    }
    write_trajectory(held_shorter, held_transistor_path, false);
    write_trajectory(held_ended, ended_path, true);
    result = run({"compare", held_transistor_path, "--model", ended_path, "--enable", "9.9", "--model-end", "250.0"});
    check(result.status == 0, "settling: held compare status", std::to_string(result.status));
    got = figures(result.out);
    measure::Settling held_clean = measure::compare_settling(held_shorter, held_slow, enable, end);
    check_near("settling: printed mismatch with a last edge at the end", got["step_mismatch_pct"],
               100.0 * held_clean.mismatch, 1e-3);
    check_near("settling: printed transistor tau after the enable", got["tau_transistor_ns"], 6.0, 0.02);
    check_near("settling: printed model tau after the enable", got["tau_model_ns"], 12.0, 0.05);
    expect_failure("settling: last edge past the model end",
                   {"compare", held_transistor_path, "--model", ended_path, "--enable", "9.9", "--model-end", "249.9"});

    expect_failure("settling: model file missing",
                   {"compare", transistor_path, "--model", scratch + "/none.txt", "--enable", "1.9", "--model-end", "400"});
    expect_failure("settling: no model option", {"compare", transistor_path, "--enable", "1.9", "--model-end", "400"});
    expect_failure("settling: no enable option", {"compare", transistor_path, "--model", model_path, "--model-end", "400"});
    expect_failure("settling: no model end option", {"compare", transistor_path, "--model", model_path, "--enable", "1.9"});
    expect_failure("settling: garbled enable",
                   {"compare", transistor_path, "--model", model_path, "--enable", "3.9ns", "--model-end", "400"});
    expect_failure("settling: files swapped",
                   {"compare", model_path, "--model", transistor_path, "--enable", "1.9", "--model-end", "400"});
    std::string garbled_path = scratch + "/settling_garbled.txt";
    {
        std::ofstream garbled(garbled_path);
        garbled << "0 2e-9 6e-11\n1 2.8e-9 x\n2 3.6e-9 5e-11\n";
    }
    expect_failure("settling: garbled model",
                   {"compare", transistor_path, "--model", garbled_path, "--enable", "1.9", "--model-end", "400"});
    std::string backwards_path = scratch + "/settling_backwards.txt";
    {
        std::ofstream backwards(backwards_path);
        backwards << "2.0 60\n1.2 50\n2.8 40\n3.6 30\n";
    }
    expect_failure("settling: time falls",
                   {"compare", backwards_path, "--model", model_path, "--enable", "1.9", "--model-end", "400"});
}

// the loop's own recursion from two starting samples, the charge of each compare moving the edge then
// in the line by the share f and every later edge by the whole
std::vector<double> flight_loop(double gain, double share, double first, double second, int count)
{
    double c1 = 1.0 - gain * share, c0 = -gain * (1.0 - share);
    std::vector<double> response = {first, second};
    while (static_cast<int>(response.size()) < count)
        response.push_back(c1 * response[response.size() - 1] + c0 * response[response.size() - 2]);
    return response;
}

void expect_fit_failure(const std::string& name, const std::vector<double>& response)
{
    bool thrown = false;
    try {
        measure::fit_response(response);
    } catch (const measure::Error&) {
        thrown = true;
    }
    check(thrown, name);
}

void test_response()
{
    // gain 0.295 and a share of 0.628: poles 0.6445 and 0.1703, 87.41 MHz from the dominant pole and
    // 81.64 MHz at -3 dB at 1.25 GHz
    measure::LoopResponse loop = measure::fit_response(flight_loop(0.295, 0.628, 1.0, 0.8, 30));
    check_near("response: gain", loop.gain, 0.295, 1e-6);
    check_near("response: flight share", loop.flight_share, 0.628, 1e-6);
    check_near("response: dominant pole", loop.dominant_pole, 0.644457, 1e-5);
    check_near("response: fast pole", loop.fast_pole, 0.170283, 1e-5);
    check_near("response: pole bandwidth", measure::pole_bandwidth(loop.dominant_pole, 1.25e9) / 1e6, 87.405, 0.01);
    check_near("response: closed-loop bandwidth", measure::closed_loop_bandwidth(loop, 1.25e9) / 1e6, 81.641,
               0.01);

    // a negative step, and the slow and fast modes in the other proportion, give the same loop
    measure::LoopResponse negative = measure::fit_response(flight_loop(0.295, 0.628, -2.0, -1.0, 30));
    check_near("response: negative step gain", negative.gain, 0.295, 1e-6);
    check_near("response: negative step share", negative.flight_share, 0.628, 1e-6);
    measure::LoopResponse fast_first = measure::fit_response(flight_loop(0.295, 0.628, 0.2, 0.9, 30));
    check_near("response: other mode mix, dominant pole", fast_first.dominant_pole, 0.644457, 1e-5);

    // half the gain with the whole charge on the next edge: one pole at 1 - g, about g fref / 2 pi at -3 dB
    measure::LoopResponse single = measure::fit_response(flight_loop(0.166, 1.0, 1.0, 0.834, 30));
    check_near("response: single pole gain", single.gain, 0.166, 1e-6);
    check_near("response: single pole share", single.flight_share, 1.0, 1e-6);
    check_near("response: single pole", single.dominant_pole, 0.834, 1e-6);
    check_near("response: single pole bandwidth", measure::pole_bandwidth(single.dominant_pole, 1.25e9) / 1e6,
               36.113, 0.01);
    check_near("response: single pole -3 dB", measure::closed_loop_bandwidth(single, 1.25e9) / 1e6, 36.219, 0.01);

    // the floor ends the fit
    check(loop.points == 10, "response: samples above 2% of the peak", std::to_string(loop.points));

    // a response that grows, one that is too short, and a garbled one must fail
    expect_fit_failure("response: growing", flight_loop(-0.1, 0.628, 1.0, 1.1, 30));
    expect_fit_failure("response: four samples", {1.0, 0.6, 0.3, 0.1});
    std::vector<double> garbled = flight_loop(0.295, 0.628, 1.0, 0.8, 30);
    garbled[3] = std::nan("");
    expect_fit_failure("response: not a number", garbled);
    expect_fit_failure("response: empty", {});
    expect_fit_failure("response: zero", std::vector<double>(10, 0.0));
}


// two phase files of a kick at 1.25 GHz: a common settling, plus and minus the response after the kick
void write_kick(const std::string& path, const std::vector<double>& response, double sign, int skip = -1)
{
    std::ofstream file(path);
    for (int n = 0; n < 30; ++n) {
        if (n == skip)
            continue;
        double error = 6.0 * std::exp(-n / 2.3) - 0.4;
        if (n >= 10)
            error += sign * response[n - 10];
        char line[64];
        std::snprintf(line, sizeof line, "%.6f %.4f\n", 1.012 + 0.8 * n, error);
        file << line;
    }
}

std::vector<std::string> kick_arguments(const std::string& plus, const std::string& minus)
{
    return {"response", plus, "--minus", minus, "--kick", "8.35", "--rate", "1.25"};
}

void test_kick()
{
    // the gain and share of test_response, a kick that moves fb 3 ps early at the first compare
    std::vector<double> response = flight_loop(0.295, 0.628, -3.0, -2.46, 20);
    std::string plus = scratch + "/kick_plus.txt";
    std::string minus = scratch + "/kick_minus.txt";
    write_kick(plus, response, 1.0);
    write_kick(minus, response, -1.0);

    Run result = run(kick_arguments(plus, minus));
    check(result.status == 0, "kick: status", result.err.empty() ? "" : result.err.front());
    std::map<std::string, double> got = figures(result.out);
    check(got.size() == 9, "kick: nine figures", result.out);
    check_near("kick: gain", got["gain"], 0.295, 2e-4);
    check_near("kick: flight share", got["flight_share"], 0.628, 5e-4);
    check_near("kick: dominant pole", got["dominant_pole"], 0.644457, 2e-4);
    check_near("kick: fast pole", got["fast_pole"], 0.170283, 5e-4);
    check_near("kick: bandwidth", got["bandwidth_mhz"], 87.405, 0.05);
    check_near("kick: -3 dB", got["bandwidth_3db_mhz"], 81.641, 0.05);
    check_near("kick: first compare", got["first_ps"], -3.0, 1e-4);
    check(got["fit_rms_ps"] < 1e-4, "kick: rms of an exact response", std::to_string(got["fit_rms_ps"]));
    check_near("kick: points above the floor", got["points"], 10, 0);

    // a slower loop must not read as the same one
    std::vector<double> slow = flight_loop(0.148, 0.628, -3.0, -2.8, 20);
    std::string slow_plus = scratch + "/kick_slow_plus.txt";
    std::string slow_minus = scratch + "/kick_slow_minus.txt";
    write_kick(slow_plus, slow, 1.0);
    write_kick(slow_minus, slow, -1.0);
    result = run(kick_arguments(slow_plus, slow_minus));
    got = figures(result.out);
    check(result.status == 0 && got["bandwidth_mhz"] < 50.0, "kick: half the gain reads slower",
          std::to_string(got["bandwidth_mhz"]));

    expect_failure("kick: swapped runs", kick_arguments(minus, plus));
    expect_failure("kick: one run twice", kick_arguments(plus, plus));
    expect_failure("kick: minus run missing", kick_arguments(plus, scratch + "/none.txt"));
    expect_failure("kick: plus run missing", kick_arguments(scratch + "/none.txt", minus));

    std::string garbled = scratch + "/kick_garbled.txt";
    {
        std::string text = slurp(minus);
        text.replace(text.find('\n', 200) + 1, 8, "9.wrong ");
        std::ofstream(garbled) << text;
    }
    expect_failure("kick: garbled minus run", kick_arguments(plus, garbled));

    std::string gap = scratch + "/kick_gap.txt";
    write_kick(gap, response, -1.0, 14);
    expect_failure("kick: compare missing after the kick", kick_arguments(plus, gap));
    std::string shifted = scratch + "/kick_shifted.txt";
    {
        std::ofstream file(shifted);
        std::istringstream lines(slurp(minus));
        for (std::string line; std::getline(lines, line);) {
            double time_ns = 0.0, error_ps = 0.0;
            std::istringstream(line) >> time_ns >> error_ps;
            char text[64];
            std::snprintf(text, sizeof text, "%.6f %.4f\n", time_ns - 0.15, error_ps);
            file << text;
        }
    }
    expect_failure("kick: compares a fifth of a period apart", kick_arguments(plus, shifted));

    std::vector<std::string> early = kick_arguments(plus, minus);
    early[5] = "7.55";
    expect_failure("kick: kick given a cycle early, so its first compare holds nothing", early);
    std::vector<std::string> late_by_one = kick_arguments(plus, minus);
    late_by_one[5] = "9.15";
    expect_failure("kick: kick given a cycle late, so the runs differ before it", late_by_one);
    std::vector<std::string> before_all = kick_arguments(plus, minus);
    before_all[5] = "0.5";
    expect_failure("kick: kick before the first compare", before_all);
    std::vector<std::string> late = kick_arguments(plus, minus);
    late[5] = "18.75";
    expect_failure("kick: too few compares after the kick", late);
    std::vector<std::string> no_rate = kick_arguments(plus, minus);
    no_rate.resize(6);
    expect_failure("kick: no rate", no_rate);
    std::vector<std::string> no_minus = {"response", plus, "--kick", "8.35", "--rate", "1.25"};
    expect_failure("kick: no minus run", no_minus);
}

}

int main(int argc, char** argv)
{
    if (argc > 1)
        program = argv[1];
    if (argc > 2)
        cases = argv[2];
    if (argc > 3)
        scratch = argv[3];
    std::filesystem::create_directories(scratch);

    test_edges();
    test_average();
    test_pairs();
    test_small_files();
    test_waveforms();
    test_settling();
    test_response();
    test_kick();

    return checks::report();
}
