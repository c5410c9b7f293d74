#include "delay_table.hpp"

#include "text.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <stdexcept>

namespace lichen {

DelayTable::DelayTable(std::vector<DelayPoint> points) : points_(std::move(points))
{
    if (points_.size() < 2)
        throw std::runtime_error("delay table needs at least two codes");

    std::sort(points_.begin(), points_.end(),
              [](const DelayPoint& a, const DelayPoint& b) { return a.code < b.code; });
    for (std::size_t i = 0; i < points_.size(); ++i) {
        if (points_[i].code < 0)
            throw std::runtime_error("delay table: negative code " + std::to_string(points_[i].code));
        if (!std::isfinite(points_[i].delay))
            throw std::runtime_error("delay table: non-finite delay at code " + std::to_string(points_[i].code));
        if (i > 0 && points_[i].code == points_[i - 1].code)
            throw std::runtime_error("delay table: code " + std::to_string(points_[i].code) + " appears twice");
    }
}

DelayTable DelayTable::read(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error(path + ": cannot open");
    return parse(in, path);
}

DelayTable DelayTable::parse(std::istream& in, const std::string& source)
{
    std::vector<DelayPoint> points;
    std::string line;
    std::size_t line_number = 0;

    while (std::getline(in, line)) {
        ++line_number;
        line = line.substr(0, line.find('#'));
        std::vector<std::string> fields = split_fields(line);
        if (fields.empty())
            continue;

        std::string where = source + ":" + std::to_string(line_number);
        if (fields.size() != 2)
            throw std::runtime_error(where + ": expected 'code delay', found " + std::to_string(fields.size())
                                     + " fields");
        points.push_back({parse_integer(fields[0], where), parse_number(fields[1], where)});
    }

    if (points.empty())
        throw std::runtime_error(source + ": no delay points");
    try {
        return DelayTable(std::move(points));
    } catch (const std::runtime_error& error) {
        throw std::runtime_error(source + ": " + error.what());
    }
}

double DelayTable::range() const
{
    return points_.back().delay - points_.front().delay;
}

std::size_t DelayTable::reversals() const
{
    std::size_t count = 0;
    for (std::size_t i = 1; i < points_.size(); ++i)
        count += !(points_[i].delay > points_[i - 1].delay);
    return count;
}

double DelayTable::step_max() const
{
    double largest = 0.0;
    for (std::size_t i = 1; i < points_.size(); ++i)
        largest = std::max(largest, std::fabs(points_[i].delay - points_[i - 1].delay));
    return largest;
}

FineSummary DelayTable::fine(int fine_bits) const
{
    if (fine_bits < 1 || fine_bits > 16)
        throw std::runtime_error("delay table: fine bits " + std::to_string(fine_bits) + " out of 1..16");
    const long fine_count = 1L << fine_bits;

    if (points_.front().code % fine_count != 0 || (points_.back().code + 1) % fine_count != 0)
        throw std::runtime_error("delay table: codes " + std::to_string(points_.front().code) + ".."
                                 + std::to_string(points_.back().code) + " are not whole coarse groups of "
                                 + std::to_string(fine_count));
    for (std::size_t i = 1; i < points_.size(); ++i)
        if (points_[i].code != points_[i - 1].code + 1)
            throw std::runtime_error("delay table: code " + std::to_string(points_[i - 1].code + 1) + " missing");

    std::size_t groups = points_.size() / static_cast<std::size_t>(fine_count);
    if (groups < 2)
        throw std::runtime_error("delay table: one coarse group gives no coarse step");

    auto delay_of = [&](std::size_t coarse, long fine) {
        return points_[coarse * static_cast<std::size_t>(fine_count) + static_cast<std::size_t>(fine)].delay;
    };

    FineSummary summary{0.0, 0.0, 0.0, groups - 1};
    for (std::size_t coarse = 0; coarse < groups; ++coarse)
        for (long fine = 1; fine < fine_count; ++fine)
            summary.step_max = std::max(summary.step_max, std::fabs(delay_of(coarse, fine) - delay_of(coarse, fine - 1)));

    for (std::size_t coarse = 0; coarse + 1 < groups; ++coarse) {
        double full_scale = delay_of(coarse, fine_count - 1) - delay_of(coarse, 0);
        double coarse_step = delay_of(coarse + 1, 0) - delay_of(coarse, 0);
        if (coarse_step == 0.0)
            throw std::runtime_error("delay table: coarse step " + std::to_string(coarse) + " is zero");

        double ratio = full_scale / coarse_step;
        if (coarse == 0 || ratio < summary.fullscale_ratio_min)
            summary.fullscale_ratio_min = ratio;
        if (coarse == 0 || ratio > summary.fullscale_ratio_max)
            summary.fullscale_ratio_max = ratio;
    }
    return summary;
}

} // namespace lichen
