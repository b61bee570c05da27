#pragma once

#include <cstddef>
#include <stdexcept>
#include <string>
#include <vector>

namespace measure {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

class Waveform {
public:
    static Waveform read(const std::string& path);

    const std::vector<double>& time() const { return columns_.front(); }
    const std::vector<double>& column(const std::string& name) const;
    std::size_t rows() const { return columns_.front().size(); }

private:
    std::vector<std::string> names_;
    std::vector<std::vector<double>> columns_;
};

}
