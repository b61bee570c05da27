#include "parameters.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

namespace model {

namespace {

struct Entry {
    std::vector<std::string> words;
    int line = 0;
};

class Reader {
public:
    Reader(std::map<std::string, Entry> entries, std::string source)
        : entries_(std::move(entries)), source_(std::move(source))
    {
    }

    const Entry& entry(const std::string& key)
    {
        auto found = entries_.find(key);
        if (found == entries_.end())
            throw Error(source_ + ": missing key " + key);
        return found->second;
    }

    std::vector<double> numbers(const std::string& key, std::size_t count = 0)
    {
        const Entry& found = entry(key);
        if (count && found.words.size() != count)
            throw Error(place(found) + key + " needs " + std::to_string(count) + " values, has "
                        + std::to_string(found.words.size()));
        if (found.words.empty())
            throw Error(place(found) + key + " has no value");
        std::vector<double> values;
        for (const std::string& word : found.words)
            values.push_back(number(word, key, found));
        return values;
    }

    double number(const std::string& key) { return numbers(key, 1)[0]; }

    std::string word(const std::string& key)
    {
        const Entry& found = entry(key);
        if (found.words.size() != 1)
            throw Error(place(found) + key + " needs one word");
        return found.words[0];
    }

    std::string place(const Entry& found) const
    {
        return source_ + ":" + std::to_string(found.line) + ": ";
    }

private:
    double number(const std::string& word, const std::string& key, const Entry& found) const
    {
        errno = 0;
        char* end = nullptr;
        double value = std::strtod(word.c_str(), &end);
        if (end == word.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
            throw Error(place(found) + key + " has a value that is not a number: '" + word + "'");
        return value;
    }

    std::map<std::string, Entry> entries_;
    std::string source_;
};

std::map<std::string, Entry> split(const std::string& text, const std::string& source)
{
    std::map<std::string, Entry> entries;
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        line = line.substr(0, line.find('#'));
        std::istringstream words(line);
        std::string key;
        if (!(words >> key))
            continue;
        std::string equals;
        if (!(words >> equals) || equals != "=")
            throw Error(source + ":" + std::to_string(number) + ": expected 'name = value'");
        Entry entry;
        entry.line = number;
        for (std::string word; words >> word;)
            entry.words.push_back(word);
        if (entry.words.empty())
            throw Error(source + ":" + std::to_string(number) + ": " + key + " has no value");
        if (entries.count(key))
            throw Error(source + ":" + std::to_string(number) + ": " + key + " given twice");
        entries[key] = entry;
    }
    return entries;
}

template <std::size_t N>
std::array<double, N> fixed(Reader& reader, const std::string& key)
{
    std::vector<double> values = reader.numbers(key, N);
    std::array<double, N> result{};
    for (std::size_t i = 0; i < N; ++i)
        result[i] = values[i];
    return result;
}

void require(bool ok, const std::string& source, const std::string& message)
{
    if (!ok)
        throw Error(source + ": " + message);
}

}

Parameters parse_parameters(const std::string& text, const std::string& source, Scope scope)
{
    Reader reader(split(text, source), source);
    Parameters p;

    p.corner = reader.word("corner");
    p.vdd = reader.number("vdd");
    p.vctrl_v = reader.numbers("vctrl_v");
    std::size_t points = p.vctrl_v.size();
    std::vector<double> window = reader.numbers("window_v", 2);
    p.window_slow_v = window[0];
    p.window_fast_v = window[1];
    for (int band = 0; band < band_count; ++band)
        p.delay_s[band] = reader.numbers("delay_band" + std::to_string(band) + "_s", points);
    p.pump_up_a = reader.numbers("pump_up_a", points);
    p.pump_down_a = reader.numbers("pump_down_a", points);
    p.capacitor_f = reader.number("capacitor_f");
    p.line_lag_s = reader.number("line_lag_s");
    p.launch_lead_s = reader.number("launch_lead_s");
    p.pfd_reset_s = reader.number("pfd_reset_s");
    p.pfd_offset_s = reader.number("pfd_offset_s");
    p.race_threshold_s = reader.number("race_threshold_s");
    p.lock_window_s = reader.number("lock_window_s");
    p.hold_fast_v = reader.number("hold_fast_v");
    p.hold_slow_v = reader.number("hold_slow_v");
    p.hold_tau_s = reader.number("hold_tau_s");
    p.refmon_trip_s = reader.number("refmon_trip_s");
    p.clock_to_output_s = reader.number("clock_to_output_s");
    if (scope == Scope::whole) {
        p.trim_rise_s = fixed<code_count>(reader, "trim_rise_s");
        p.trim_fall_s = fixed<code_count>(reader, "trim_fall_s");
        p.edge_offset_s = fixed<8>(reader, "edge_offset_s");
        p.detector_slope_v_per_s = reader.number("detector_slope_v_per_s");
        p.detector_offset_v = reader.number("detector_offset_v");
        p.detector_offset_after_high_v = reader.number("detector_offset_after_high_v");
        p.offset_step_v = reader.number("offset_step_v");
        p.detector_noise_v = reader.number("detector_noise_v");
        p.select_threshold_s = fixed<4>(reader, "select_threshold_s");
    }

    // sanity of the measured values
    require(points >= 2, source, "vctrl_v needs at least two points");
    for (std::size_t i = 1; i < points; ++i)
        require(p.vctrl_v[i] > p.vctrl_v[i - 1], source, "vctrl_v must rise");
    require(p.vdd > 0.0, source, "vdd must be positive");
    require(p.window_slow_v < p.window_fast_v, source, "window_v must run from the slow end to the fast end");
    for (int band = 0; band < band_count; ++band)
        for (double delay : p.delay_s[band])
            require(delay > 0.0, source, "line delays must be positive");
    for (std::size_t i = 0; i < points; ++i)
        require(p.pump_up_a[i] > 0.0 && p.pump_down_a[i] > 0.0, source, "pump currents must be positive");
    require(p.capacitor_f > 0.0, source, "capacitor_f must be positive");
    require(p.line_lag_s >= 0.0, source, "line_lag_s must not be negative");
    require(p.launch_lead_s >= 0.0, source, "launch_lead_s must not be negative");
    require(p.pfd_reset_s > 0.0, source, "pfd_reset_s must be positive");
    require(p.lock_window_s > 0.0, source, "lock_window_s must be positive");
    require(p.hold_tau_s > 0.0, source, "hold_tau_s must be positive");
    require(p.refmon_trip_s > 0.0, source, "refmon_trip_s must be positive");
    require(p.clock_to_output_s >= 0.0, source, "clock_to_output_s must not be negative");
    if (scope == Scope::whole) {
        require(p.detector_slope_v_per_s > 0.0, source, "detector_slope_v_per_s must be positive");
        require(p.offset_step_v > 0.0, source, "offset_step_v must be positive");
        require(p.detector_noise_v >= 0.0, source, "detector_noise_v must not be negative");
    }
    return p;
}

Parameters read_parameters(const std::string& path, Scope scope)
{
    std::ifstream file(path);
    if (!file)
        throw Error("cannot read " + path);
    std::stringstream text;
    text << file.rdbuf();
    return parse_parameters(text.str(), path, scope);
}

}
