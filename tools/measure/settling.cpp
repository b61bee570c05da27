#include "settling.hpp"

#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

namespace measure {

namespace {

double final_value(const Trajectory& trajectory, std::size_t points)
{
    if (trajectory.error.size() < 2 * points)
        throw Error("a trajectory of " + std::to_string(trajectory.error.size()) +
                    " points is too short to settle over its last " + std::to_string(points));
    double sum = 0.0;
    for (std::size_t i = trajectory.error.size() - points; i < trajectory.error.size(); ++i)
        sum += trajectory.error[i];
    return sum / static_cast<double>(points);
}

double interval(const Trajectory& trajectory)
{
    return (trajectory.time.back() - trajectory.time.front()) /
           static_cast<double>(trajectory.time.size() - 1);
}

}

Trajectory read_trajectory(const std::string& path, std::size_t columns, double time_unit,
                           double error_unit)
{
    std::ifstream file(path);
    if (!file)
        throw Error("cannot read " + path);

    Trajectory trajectory;
    std::string line;
    std::size_t number = 0;
    while (std::getline(file, line)) {
        ++number;
        std::istringstream words(line);
        std::vector<double> values;
        std::string word;
        while (words >> word) {
            std::size_t used = 0;
            double value = 0.0;
            try {
                value = std::stod(word, &used);
            } catch (const std::exception&) {
                used = 0;
            }
            if (used != word.size() || !std::isfinite(value))
                throw Error(path + ":" + std::to_string(number) + ": not a number: " + word);
            values.push_back(value);
        }
        if (values.empty())
            continue;
        if (values.size() != columns)
            throw Error(path + ":" + std::to_string(number) + ": expected " +
                        std::to_string(columns) + " columns");
        double time = values[columns - 2] * time_unit;
        if (!trajectory.time.empty() && !(time > trajectory.time.back()))
            throw Error(path + ":" + std::to_string(number) + ": time does not rise");
        trajectory.time.push_back(time);
        trajectory.error.push_back(values[columns - 1] * error_unit);
    }
    if (trajectory.time.size() < 3)
        throw Error(path + ": fewer than three points");
    return trajectory;
}

// least-squares fit of log|x| against time from the first point at or after from, while |x| stays
// above a tenth of its value there
double settling_tau(const Trajectory& trajectory, double final_error, double from)
{
    auto first = std::lower_bound(trajectory.time.begin(), trajectory.time.end(), from);
    if (first == trajectory.time.end())
        throw Error("no point after " + std::to_string(from * 1e9) + " ns to fit a decay to");
    std::size_t begin = static_cast<std::size_t>(first - trajectory.time.begin());
    double start = trajectory.error[begin] - final_error;
    if (start == 0.0)
        throw Error("no starting phase error to settle");
    double sum_t = 0.0, sum_y = 0.0, sum_tt = 0.0, sum_ty = 0.0;
    std::size_t n = 0;
    for (std::size_t i = begin; i < trajectory.error.size(); ++i) {
        double ratio = (trajectory.error[i] - final_error) / start;
        if (ratio < 0.1)
            break;
        double t = trajectory.time[i] - trajectory.time[begin];
        double y = std::log(ratio);
        sum_t += t;
        sum_y += y;
        sum_tt += t * t;
        sum_ty += t * y;
        ++n;
    }
    if (n < 3)
        throw Error("fewer than three points above a tenth of the starting error");
    double slope = (n * sum_ty - sum_t * sum_y) / (n * sum_tt - sum_t * sum_t);
    if (!(slope < 0.0))
        throw Error("the phase error does not decay");
    return -1.0 / slope;
}

// rms difference of the two settling responses, each less its own final value, over the
// rms of the transistor response
Settling compare_settling(const Trajectory& transistor, const Trajectory& model, double enable,
                          double model_end, std::size_t final_points)
{
    double half_period = 0.5 * interval(model);
    if (model.time.back() > model_end)
        throw Error("a model point at " + std::to_string(model.time.back() * 1e9) +
                    " ns lies past the end of the model run");
    if (!(enable < transistor.time.back()))
        throw Error("the pfd enable at " + std::to_string(enable * 1e9) +
                    " ns is past the transistor run");

    // model points inside both runs
    // A reference edge within half a period of the model's end has its own feedback edge past the
    // end, so its error would be read against the previous feedback. It is dropped, and so is every
    // model point outside the transistor run, so that both final values cover the same cycles.
    Trajectory inside;
    for (std::size_t j = 0; j < model.time.size(); ++j) {
        double t = model.time[j];
        if (t > model_end - half_period || t < transistor.time.front() - half_period ||
            t > transistor.time.back() + half_period)
            continue;
        inside.time.push_back(t);
        inside.error.push_back(model.error[j]);
    }
    if (inside.time.empty())
        throw Error("no model point lies inside the transistor run");

    double transistor_final = final_value(transistor, final_points);
    double model_final = final_value(inside, final_points);

    double difference = 0.0, response = 0.0;
    std::size_t points = 0;
    for (std::size_t i = 0; i < transistor.time.size(); ++i) {
        double t = transistor.time[i];
        auto upper = std::lower_bound(inside.time.begin(), inside.time.end(), t);
        std::size_t j = static_cast<std::size_t>(upper - inside.time.begin());
        if (j == inside.time.size() || (j > 0 && t - inside.time[j - 1] < inside.time[j] - t))
            --j;
        if (std::fabs(inside.time[j] - t) > half_period)
            throw Error("no model point within half a period of " + std::to_string(t * 1e9) + " ns");
        double x_transistor = transistor.error[i] - transistor_final;
        double x_model = inside.error[j] - model_final;
        difference += (x_model - x_transistor) * (x_model - x_transistor);
        response += x_transistor * x_transistor;
        ++points;
    }
    if (response == 0.0)
        throw Error("the transistor trajectory has no settling response");

    Settling settling;
    settling.mismatch = std::sqrt(difference / response);
    settling.tau_transistor = settling_tau(transistor, transistor_final, enable);
    settling.tau_model = settling_tau(inside, model_final, enable);
    settling.start_error = transistor.error.front();
    settling.points = points;
    return settling;
}

}
