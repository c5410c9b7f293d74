#include "eye.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>
#include <stdexcept>
#include <string>

namespace lichen {

EyeReport eye_per_slicer(const std::vector<SlicerSample>& samples)
{
    if (samples.empty())
        throw std::runtime_error("eye: no samples");

    constexpr double none = std::numeric_limits<double>::infinity();
    std::map<int, SlicerEye> per_slicer;

    for (const auto& sample : samples) {
        if (!std::isfinite(sample.v_in) || !std::isfinite(sample.threshold))
            throw std::runtime_error("eye: non-finite sample on slicer " + std::to_string(sample.slicer));
        if (sample.expected != 0 && sample.expected != 1)
            throw std::runtime_error("eye: expected bit " + std::to_string(sample.expected) + " on slicer "
                                     + std::to_string(sample.slicer));

        auto inserted = per_slicer.try_emplace(sample.slicer, SlicerEye{sample.slicer, none, none, 0.0, 0, 0});
        SlicerEye& slicer = inserted.first->second;
        if (sample.expected == 1) {
            slicer.margin_one = std::min(slicer.margin_one, sample.v_in - sample.threshold);
            ++slicer.ones;
        } else {
            slicer.margin_zero = std::min(slicer.margin_zero, sample.threshold - sample.v_in);
            ++slicer.zeros;
        }
    }

    EyeReport report;
    for (auto& entry : per_slicer) {
        SlicerEye& slicer = entry.second;
        if (slicer.ones == 0 || slicer.zeros == 0)
            throw std::runtime_error("eye: slicer " + std::to_string(slicer.slicer) + " has "
                                     + std::to_string(slicer.ones) + " ones and " + std::to_string(slicer.zeros)
                                     + " zeros");
        slicer.eye = 2.0 * std::min(slicer.margin_one, slicer.margin_zero);
        report.slicers.push_back(slicer);
    }

    report.worst = *std::min_element(report.slicers.begin(), report.slicers.end(),
                                     [](const SlicerEye& a, const SlicerEye& b) { return a.eye < b.eye; });
    return report;
}

EyeReport eye_per_slicer(std::vector<SlicerSample> samples, const std::vector<double>& offsets)
{
    for (auto& sample : samples) {
        if (sample.slicer < 0 || static_cast<std::size_t>(sample.slicer) >= offsets.size())
            throw std::runtime_error("eye: no threshold offset for slicer " + std::to_string(sample.slicer));
        if (!std::isfinite(offsets[static_cast<std::size_t>(sample.slicer)]))
            throw std::runtime_error("eye: non-finite offset for slicer " + std::to_string(sample.slicer));
        sample.threshold += offsets[static_cast<std::size_t>(sample.slicer)];
    }
    return eye_per_slicer(samples);
}

} // namespace lichen
