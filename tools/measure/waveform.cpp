#include "waveform.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace measure {

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

bool blank(const std::string& line)
{
    return std::all_of(line.begin(), line.end(),
                       [](unsigned char c) { return std::isspace(c); });
}

std::vector<std::string> split(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

double number(const std::string& field, const std::string& where)
{
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(field.c_str(), &end);
    if (end == field.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw Error(where + ": not a number: '" + field + "'");
    return value;
}

}

Waveform Waveform::read(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot open");

    std::string line;
    std::size_t line_number = 0;
    Waveform wave;

    // header
    while (std::getline(file, line)) {
        ++line_number;
        if (!blank(line))
            break;
    }
    if (blank(line))
        throw Error(path + ": empty file");
    for (const std::string& name : split(line))
        wave.names_.push_back(lower(name));
    if (wave.names_.front() != "time")
        throw Error(path + ": first column is '" + wave.names_.front() + "', expected 'time'");
    wave.columns_.resize(wave.names_.size());

    // rows
    while (std::getline(file, line)) {
        ++line_number;
        if (blank(line))
            continue;
        std::string where = path + ":" + std::to_string(line_number);
        std::vector<std::string> fields = split(line);
        if (fields.size() != wave.names_.size())
            throw Error(where + ": " + std::to_string(fields.size()) + " fields, expected "
                        + std::to_string(wave.names_.size()));
        for (std::size_t column = 0; column < fields.size(); ++column)
            wave.columns_[column].push_back(number(fields[column], where));
        const std::vector<double>& time = wave.columns_.front();
        if (time.size() > 1 && time.back() <= time[time.size() - 2])
            throw Error(where + ": time does not increase");
    }
    if (file.bad())
        throw Error(path + ": read failed");
    if (wave.rows() < 2)
        throw Error(path + ": fewer than two data rows");
    return wave;
}

const std::vector<double>& Waveform::column(const std::string& name) const
{
    auto found = std::find(names_.begin(), names_.end(), lower(name));
    if (found == names_.end())
        throw Error("no column '" + name + "'");
    return columns_[static_cast<std::size_t>(found - names_.begin())];
}

}
