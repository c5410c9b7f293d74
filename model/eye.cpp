#include "model.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>

namespace lichen::model {

EyeFigures inner_eye(const Pin& pin, const std::vector<Sample>& samples, const std::array<int, slicer_count>& codes)
{
    constexpr double none = std::numeric_limits<double>::infinity();
    std::array<double, slicer_count> margin_one, margin_zero, threshold;
    margin_one.fill(none);
    margin_zero.fill(none);
    for (int k = 0; k < slicer_count; ++k)
        threshold[static_cast<std::size_t>(k)] = pin.threshold(k, codes[static_cast<std::size_t>(k)]);

    // slicer 2 phase + 0 after a 1, + 1 after a 0
    for (const auto& sample : samples) {
        if ((sample.phase != 0 && sample.phase != 1) || (sample.previous != 0 && sample.previous != 1)
            || (sample.value != 0 && sample.value != 1))
            throw std::runtime_error("eye sample with a phase or bit other than 0 or 1");
        auto k = static_cast<std::size_t>(2 * sample.phase + (sample.previous ? 0 : 1));
        double outp = pin.outp_at(sample.time);
        if (sample.value)
            margin_one[k] = std::min(margin_one[k], outp - threshold[k]);
        else
            margin_zero[k] = std::min(margin_zero[k], threshold[k] - outp);
    }

    EyeFigures figures;
    for (int k = 0; k < slicer_count; ++k) {
        auto n = static_cast<std::size_t>(k);
        if (margin_one[n] == none || margin_zero[n] == none)
            throw std::runtime_error("eye: slicer " + std::to_string(k) + " sees no "
                                     + (margin_one[n] == none ? "ones" : "zeros"));
        figures.slicer_eye[n] = 2 * std::min(margin_one[n], margin_zero[n]);
        if (figures.worst_slicer < 0 || figures.slicer_eye[n] < figures.inner_eye) {
            figures.inner_eye = figures.slicer_eye[n];
            figures.worst_slicer = k;
        }
    }
    return figures;
}

} // namespace lichen::model
