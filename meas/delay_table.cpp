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
    for_each_record(in, source, [&](std::vector<std::string>& fields, const std::string& where) {
        if (fields.size() != 2)
            throw std::runtime_error(where + ": expected 'code delay', found " + std::to_string(fields.size())
                                     + " fields");
        points.push_back({parse_integer(fields[0], where), parse_number(fields[1], where)});
    });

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

std::vector<StrobeCode> read_strobe_codes(std::istream& in, const std::string& source)
{
    static const std::vector<std::string> header = {"code", "rise", "fall", "duty"};
    std::vector<StrobeCode> codes;
    bool header_seen = false;
    for_each_record(in, source, [&](std::vector<std::string>& fields, const std::string& where) {
        if (!header_seen) {
            for (auto& field : fields)
                field = lowercase(field);
            if (fields != header)
                throw std::runtime_error(where + ": expected the header 'code rise fall duty'");
            header_seen = true;
            return;
        }
        if (fields.size() != header.size())
            throw std::runtime_error(where + ": expected 'code rise fall duty', found " + std::to_string(fields.size())
                                     + " fields");

        double code = parse_number(fields[0], where);
        if (code != std::floor(code) || code < 0 || code > 1e9)
            throw std::runtime_error(where + ": code '" + fields[0] + "' is not a whole number");
        codes.push_back({static_cast<long>(code), parse_number(fields[1], where), parse_number(fields[2], where),
                         parse_number(fields[3], where)});
    });

    if (codes.empty())
        throw std::runtime_error(source + ": no codes");
    return codes;
}

std::vector<StrobeCode> read_strobe_codes(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error(path + ": cannot open");
    return read_strobe_codes(in, path);
}

StrobeFigures strobe_figures(std::vector<StrobeCode> codes, long count, int fine_bits)
{
    if (fine_bits < 1 || fine_bits > 16)
        throw std::runtime_error("strobe codes: fine bits " + std::to_string(fine_bits) + " out of 1..16");
    const long fine_count = 1L << fine_bits;
    if (count < 2 * fine_count || count % fine_count != 0)
        throw std::runtime_error("strobe codes: " + std::to_string(count) + " codes are not two or more coarse groups of "
                                 + std::to_string(fine_count));

    std::sort(codes.begin(), codes.end(), [](const StrobeCode& a, const StrobeCode& b) { return a.code < b.code; });
    for (std::size_t i = 0; i < codes.size(); ++i) {
        if (codes[i].code >= count)
            throw std::runtime_error("strobe codes: code " + std::to_string(codes[i].code) + " is beyond the last code "
                                     + std::to_string(count - 1));
        if (codes[i].code > static_cast<long>(i))
            throw std::runtime_error("strobe codes: code " + std::to_string(i) + " missing");
        if (codes[i].code < static_cast<long>(i))
            throw std::runtime_error("strobe codes: code " + std::to_string(codes[i].code) + " appears twice");
    }
    if (static_cast<long>(codes.size()) != count)
        throw std::runtime_error("strobe codes: code " + std::to_string(codes.size()) + " missing");

    StrobeFigures figures{};
    figures.last_code = count - 1;
    figures.first_rise = codes.front().rise;
    figures.last_rise = codes.back().rise;
    figures.range = codes.back().rise - codes.front().rise;
    figures.range_fall = codes.back().fall - codes.front().fall;
    figures.duty_first = codes.front().duty;
    figures.duty_last = codes.back().duty;

    figures.step_max = codes[1].rise - codes[0].rise;
    for (std::size_t i = 1; i < codes.size(); ++i) {
        double rise_step = codes[i].rise - codes[i - 1].rise;
        double fall_step = codes[i].fall - codes[i - 1].fall;
        figures.reversals += !(rise_step > 0) || !(fall_step > 0);
        figures.step_max = std::max({figures.step_max, rise_step, fall_step});
    }

    figures.duty_highest = codes.front().duty;
    figures.duty_lowest = codes.front().duty;
    for (const StrobeCode& one : codes) {
        figures.rise_fall_difference_max = std::max(figures.rise_fall_difference_max, std::fabs(one.rise - one.fall));
        figures.duty_max = std::max(figures.duty_max, std::fabs(one.duty));
        figures.duty_highest = std::max(figures.duty_highest, one.duty);
        figures.duty_lowest = std::min(figures.duty_lowest, one.duty);
    }

    for (long coarse = 0; coarse + 1 < count / fine_count; ++coarse) {
        const StrobeCode* group = &codes[static_cast<std::size_t>(coarse * fine_count)];
        double coarse_step = group[fine_count].rise - group[0].rise;
        if (coarse_step == 0.0)
            throw std::runtime_error("strobe codes: coarse step " + std::to_string(coarse) + " is zero");

        double ratio = (group[fine_count - 1].rise - group[0].rise) / coarse_step;
        if (coarse == 0 || ratio < figures.fine_ratio_min)
            figures.fine_ratio_min = ratio;
        if (coarse == 0 || ratio > figures.fine_ratio_max)
            figures.fine_ratio_max = ratio;
    }
    return figures;
}

} // namespace lichen
