#include "loop.hpp"

#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace measure {

namespace {

std::string nanoseconds(double t)
{
    return std::to_string(t * 1e9) + " ns";
}

const double* nearest(const std::vector<double>& times, double t)
{
    auto upper = std::lower_bound(times.begin(), times.end(), t);
    const double* best = nullptr;
    if (upper != times.end())
        best = &*upper;
    if (upper != times.begin()) {
        const double* before = &*(upper - 1);
        if (!best || t - *before < *best - t)
            best = before;
    }
    return best;
}

struct Window {
    std::size_t first;
    std::size_t last;
    double begin;
    double end;
};

Window last_cycles(const std::vector<Pair>& pairs, const std::vector<double>& ref_rising,
                   std::size_t cycles, double data_end)
{
    // end the window half a period before the run does, so that the output edge
    // closing its last cycle is in the data
    double half = 0.5 * mean_spacing(ref_rising);
    auto whole = [&](const Pair& pair) {
        return pair.ref_index + 1 < ref_rising.size()
               && ref_rising[pair.ref_index + 1] + half <= data_end;
    };

    std::size_t complete = pairs.size();
    while (complete > 0 && !whole(pairs[complete - 1]))
        --complete;
    if (complete < cycles)
        throw Error("only " + std::to_string(complete)
                    + " whole reference cycles have a pair, " + std::to_string(cycles)
                    + " needed");

    Window window;
    window.first = complete - cycles;
    window.last = complete - 1;
    window.begin = ref_rising[pairs[window.first].ref_index];
    window.end = ref_rising[pairs[window.last].ref_index + 1];
    return window;
}

}

std::vector<Pair> find_pairs(const std::vector<double>& ref_rising,
                             const std::vector<double>& fb_rising, double data_end)
{
    double half = 0.5 * mean_spacing(ref_rising);
    std::vector<Pair> pairs;
    for (std::size_t i = 0; i < ref_rising.size(); ++i) {
        double t = ref_rising[i];
        const double* fb = nearest(fb_rising, t);
        if (fb && std::fabs(*fb - t) <= half) {
            pairs.push_back({t, *fb - t, i});
            continue;
        }
        if (pairs.empty())
            continue;

        // stop here rather than fail, since near the end of the run
        // the fb edge may lie past the last sample
        if (t + half > data_end)
            break;
        throw Error("ref edge at " + nanoseconds(t) + " has no fb edge within half a period");
    }
    return pairs;
}

LoopFigures measure_loop(const LoopSignals& signals, const LoopSettings& settings)
{
    if (settings.cycles == 0 || settings.per_ref == 0)
        throw Error("cycles and output edges per reference period must be positive");

    double data_end = signals.time.back();
    std::vector<Pair> pairs = find_pairs(signals.ref.rising, signals.fb.rising, data_end);
    if (pairs.empty())
        throw Error("no ref edge has a fb edge within half a period");
    Window window = last_cycles(pairs, signals.ref.rising, settings.cycles, data_end);

    LoopFigures figures{};
    figures.cycles = settings.cycles;
    figures.pairs = pairs.size();

    // phase error
    figures.start_error = std::fabs(pairs.front().error);
    double final_error = pairs[window.last].error;
    double error_sum = 0.0;
    for (std::size_t i = window.first; i <= window.last; ++i) {
        error_sum += pairs[i].error;
        figures.lock_error = std::max(figures.lock_error, std::fabs(pairs[i].error - final_error));
    }
    figures.static_phase_error = std::fabs(error_sum / static_cast<double>(settings.cycles));

    // output cycles
    const std::vector<double>& rising = signals.out.rising;
    const std::vector<double>& falling = signals.out.falling;
    auto first = std::upper_bound(rising.begin(), rising.end(), window.begin);
    auto last = std::lower_bound(rising.begin(), rising.end(), window.end);
    std::size_t count = static_cast<std::size_t>(last - first);
    std::size_t expected = settings.cycles * settings.per_ref;
    if (count != expected)
        throw Error("out has " + std::to_string(count) + " rising edges in the window, "
                    + std::to_string(expected) + " expected");
    if (last == rising.end())
        throw Error("out has no rising edge after the window");

    std::vector<double> duty_sum(settings.per_ref, 0.0);
    std::vector<double> period_sum(settings.per_ref, 0.0);
    double period_total = 0.0;
    for (std::size_t n = 0; n < count; ++n) {
        double rise = *(first + static_cast<std::ptrdiff_t>(n));
        double next = *(first + static_cast<std::ptrdiff_t>(n) + 1);
        auto fall = std::upper_bound(falling.begin(), falling.end(), rise);
        if (fall == falling.end() || *fall >= next)
            throw Error("out does not fall in the cycle at " + nanoseconds(rise));
        std::size_t k = n % settings.per_ref;
        duty_sum[k] += (*fall - rise) / (next - rise);
        period_sum[k] += next - rise;
        period_total += next - rise;
    }

    double cycles = static_cast<double>(settings.cycles);
    double period_mean = period_total / static_cast<double>(count);
    figures.duty_min = *std::min_element(duty_sum.begin(), duty_sum.end()) / cycles;
    figures.duty_max = *std::max_element(duty_sum.begin(), duty_sum.end()) / cycles;
    for (double sum : period_sum)
        figures.period_error = std::max(figures.period_error, std::fabs(sum / cycles - period_mean));

    // supply power
    double current = trapezoid_mean(signals.time, signals.supply, window.begin, window.end);
    figures.power = -settings.vdd * current;
    return figures;
}

}
