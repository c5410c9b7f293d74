// Inner eye per slicer against the threshold in use
#pragma once

#include <cstddef>
#include <vector>

namespace lichen {

struct SlicerSample {
    int slicer;
    double v_in;      // sampler input at the clock's 50 % crossing
    double threshold; // threshold in use at that instant
    int expected;
};

struct SlicerEye {
    int slicer;
    double margin_one;  // min over expected ones of v_in - threshold
    double margin_zero; // min over expected zeros of threshold - v_in
    double eye;         // 2 * min(margin_one, margin_zero), negative when closed
    std::size_t ones;
    std::size_t zeros;
};

struct EyeReport {
    std::vector<SlicerEye> slicers; // ascending slicer id
    SlicerEye worst;                // smallest eye, the lower id on a tie
};

// Each margin is taken against its own threshold, because the sum of the two margins would
// cancel the threshold and hide a threshold error. A slicer without both ones and zeros throws.
EyeReport eye_per_slicer(const std::vector<SlicerSample>& samples);

// Against effective thresholds: each sample's threshold is moved by its slicer's offset (indexed by
// slicer id), for a slicer whose decisions do not switch at its tap. A slicer without an offset throws.
EyeReport eye_per_slicer(std::vector<SlicerSample> samples, const std::vector<double>& offsets);

} // namespace lichen
