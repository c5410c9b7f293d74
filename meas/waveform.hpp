// Named columns over one time scale, read from ngspice wrdata output
#pragma once

#include <cstddef>
#include <istream>
#include <string>
#include <vector>

namespace lichen {

class Waveform {
public:
    Waveform(std::vector<double> time, std::vector<std::string> names,
             std::vector<std::vector<double>> columns);

    // The file must come from wrdata with wr_singlescale and wr_vecnames set.
    static Waveform read_wrdata(const std::string& path);
    static Waveform parse_wrdata(std::istream& in, const std::string& source);

    const std::vector<double>& time() const { return time_; }
    const std::vector<std::string>& names() const { return names_; }
    std::size_t rows() const { return time_.size(); }

    // Names match without case, and "v(out)" and "out" are the same column.
    bool has(const std::string& name) const;
    const std::vector<double>& column(const std::string& name) const;
    double at(const std::string& name, double t) const;

private:
    std::size_t index_of(const std::string& name) const;

    std::vector<double> time_;
    std::vector<std::string> names_;
    std::vector<std::string> keys_;
    std::vector<std::vector<double>> columns_;
};

double interpolate(const std::vector<double>& time, const std::vector<double>& values, double t);

} // namespace lichen
