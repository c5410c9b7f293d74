#include "waveform.hpp"

#include "text.hpp"

#include <algorithm>
#include <fstream>
#include <stdexcept>

namespace lichen {

namespace {

std::string column_key(const std::string& name)
{
    std::string key = lowercase(name);
    bool voltage = key.size() > 3 && key.compare(0, 2, "v(") == 0 && key.back() == ')';
    if (voltage) {
        std::string inner = key.substr(2, key.size() - 3);
        if (inner.find_first_of("(),") == std::string::npos)
            return inner;
    }
    return key;
}

} // namespace

Waveform::Waveform(std::vector<double> time, std::vector<std::string> names,
                   std::vector<std::vector<double>> columns)
    : time_(std::move(time)), names_(std::move(names)), columns_(std::move(columns))
{
    if (time_.size() < 2)
        throw std::runtime_error("waveform needs at least two time points");
    if (names_.size() != columns_.size())
        throw std::runtime_error("waveform has " + std::to_string(names_.size()) + " names for "
                                 + std::to_string(columns_.size()) + " columns");

    for (std::size_t i = 1; i < time_.size(); ++i)
        if (!(time_[i] > time_[i - 1]))
            throw std::runtime_error("time does not increase at row " + std::to_string(i + 1));

    for (std::size_t c = 0; c < columns_.size(); ++c) {
        if (columns_[c].size() != time_.size())
            throw std::runtime_error("column '" + names_[c] + "' has " + std::to_string(columns_[c].size())
                                     + " values for " + std::to_string(time_.size()) + " time points");
        std::string key = column_key(names_[c]);
        if (std::find(keys_.begin(), keys_.end(), key) != keys_.end())
            throw std::runtime_error("column '" + names_[c] + "' appears twice");
        keys_.push_back(key);
    }
}

Waveform Waveform::read_wrdata(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error(path + ": cannot open");
    return parse_wrdata(in, path);
}

Waveform Waveform::parse_wrdata(std::istream& in, const std::string& source)
{
    std::vector<std::string> header;
    std::vector<std::vector<double>> table;
    std::string line;
    std::size_t line_number = 0;

    while (std::getline(in, line)) {
        ++line_number;
        std::vector<std::string> fields = split_fields(line);
        if (fields.empty())
            continue;
        std::string where = source + ":" + std::to_string(line_number);

        if (header.empty()) {
            header = fields;
            if (header.size() < 2)
                throw std::runtime_error(where + ": header names no signal column");
            continue;
        }

        if (fields.size() != header.size())
            throw std::runtime_error(where + ": " + std::to_string(fields.size()) + " fields, header has "
                                     + std::to_string(header.size()));
        std::vector<double> row;
        for (const auto& field : fields)
            row.push_back(parse_number(field, where));
        table.push_back(std::move(row));
    }

    if (header.empty())
        throw std::runtime_error(source + ": empty file");

    // Without wr_vecnames the first line is data, which we refuse rather than guess names for.
    bool numeric_header = true;
    try {
        parse_number(header.front(), source);
    } catch (const std::runtime_error&) {
        numeric_header = false;
    }
    if (numeric_header)
        throw std::runtime_error(source + ": first line is data, not vector names (set wr_vecnames)");
    for (std::size_t c = 1; c < header.size(); ++c)
        if (lowercase(header[c]) == lowercase(header[0]))
            throw std::runtime_error(source + ": scale '" + header[0] + "' repeated (set wr_singlescale)");
    if (table.size() < 2)
        throw std::runtime_error(source + ": fewer than two data rows");

    std::vector<double> time;
    std::vector<std::vector<double>> columns(header.size() - 1);
    for (const auto& row : table) {
        time.push_back(row[0]);
        for (std::size_t c = 1; c < row.size(); ++c)
            columns[c - 1].push_back(row[c]);
    }
    std::vector<std::string> names(header.begin() + 1, header.end());

    try {
        return Waveform(std::move(time), std::move(names), std::move(columns));
    } catch (const std::runtime_error& error) {
        throw std::runtime_error(source + ": " + error.what());
    }
}

std::size_t Waveform::index_of(const std::string& name) const
{
    auto found = std::find(keys_.begin(), keys_.end(), column_key(name));
    if (found == keys_.end())
        return keys_.size();
    return static_cast<std::size_t>(found - keys_.begin());
}

bool Waveform::has(const std::string& name) const
{
    return index_of(name) < keys_.size();
}

const std::vector<double>& Waveform::column(const std::string& name) const
{
    std::size_t index = index_of(name);
    if (index == keys_.size())
        throw std::runtime_error("no column '" + name + "'");
    return columns_[index];
}

double Waveform::at(const std::string& name, double t) const
{
    return interpolate(time_, column(name), t);
}

double interpolate(const std::vector<double>& time, const std::vector<double>& values, double t)
{
    if (time.empty() || time.size() != values.size())
        throw std::runtime_error("interpolation over mismatched or empty vectors");
    if (!(t >= time.front() && t <= time.back()))
        throw std::out_of_range("time " + std::to_string(t) + " outside the waveform");

    auto upper = std::upper_bound(time.begin(), time.end(), t);
    if (upper == time.end())
        return values.back();
    std::size_t i = static_cast<std::size_t>(upper - time.begin());
    double fraction = (t - time[i - 1]) / (time[i] - time[i - 1]);
    return values[i - 1] + fraction * (values[i] - values[i - 1]);
}

} // namespace lichen
