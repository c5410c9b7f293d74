#include "check.hpp"
#include "eye.hpp"

#include <algorithm>
#include <cmath>

using namespace lichen;

namespace {

const double mv = 1e-3;

// ones at +70 mV and zeros at -70 mV around zero: a 140 mV eye
std::vector<SlicerSample> eye_140mv(int slicer, double threshold, bool ones_first)
{
    std::vector<SlicerSample> samples;
    for (int i = 0; i < 4; ++i)
        samples.push_back({slicer, 70 * mv, threshold, 1});
    for (int i = 0; i < 4; ++i)
        samples.push_back({slicer, -70 * mv, threshold, 0});
    if (!ones_first)
        std::reverse(samples.begin(), samples.end());
    return samples;
}

std::vector<SlicerSample> join(std::vector<SlicerSample> first, const std::vector<SlicerSample>& second)
{
    first.insert(first.end(), second.begin(), second.end());
    return first;
}

} // namespace

TEST_CASE(centred_threshold)
{
    EyeReport report = eye_per_slicer(eye_140mv(0, 0.0, true));
    CHECK_NEAR(report.worst.eye, 140 * mv, 1e-9);
    CHECK(report.slicers.size() == 1);
}

TEST_CASE(threshold_high_ones_first)
{
    EyeReport report = eye_per_slicer(eye_140mv(0, 40 * mv, true));
    CHECK_NEAR(report.worst.eye, 60 * mv, 1e-9);
    CHECK_NEAR(report.worst.margin_one, 30 * mv, 1e-9);
    CHECK_NEAR(report.worst.margin_zero, 110 * mv, 1e-9);
    CHECK(report.worst.ones == 4 && report.worst.zeros == 4);
}

TEST_CASE(threshold_high_zeros_first)
{
    EyeReport report = eye_per_slicer(eye_140mv(0, 40 * mv, false));
    CHECK_NEAR(report.worst.eye, 60 * mv, 1e-9);
    CHECK_NEAR(report.worst.margin_one, 30 * mv, 1e-9);
}

TEST_CASE(threshold_low_both_orders)
{
    for (bool ones_first : {true, false}) {
        EyeReport report = eye_per_slicer(eye_140mv(0, -40 * mv, ones_first));
        CHECK_NEAR(report.worst.eye, 60 * mv, 1e-9);
        CHECK_NEAR(report.worst.margin_zero, 30 * mv, 1e-9);
        CHECK_NEAR(report.worst.margin_one, 110 * mv, 1e-9);
    }
}

TEST_CASE(closed_eye_is_negative)
{
    EyeReport report = eye_per_slicer(eye_140mv(0, 80 * mv, true));
    CHECK_NEAR(report.worst.eye, -20 * mv, 1e-9);
}

TEST_CASE(worst_sample_sets_margin)
{
    std::vector<SlicerSample> samples{
        {0, 90 * mv, 0.0, 1}, {0, 50 * mv, 0.0, 1}, {0, 70 * mv, 0.0, 1},
        {0, -80 * mv, 0.0, 0}, {0, -65 * mv, 0.0, 0}, {0, -90 * mv, 0.0, 0},
    };
    EyeReport report = eye_per_slicer(samples);
    CHECK_NEAR(report.worst.margin_one, 50 * mv, 1e-9);
    CHECK_NEAR(report.worst.margin_zero, 65 * mv, 1e-9);
    CHECK_NEAR(report.worst.eye, 100 * mv, 1e-9);
}

TEST_CASE(threshold_in_use_per_sample)
{
    // a threshold that moves with bounce is judged at each sample, not at its average
    std::vector<SlicerSample> samples{
        {0, 70 * mv, 10 * mv, 1}, {0, 70 * mv, -10 * mv, 1},
        {0, -70 * mv, 10 * mv, 0}, {0, -70 * mv, -10 * mv, 0},
    };
    EyeReport report = eye_per_slicer(samples);
    CHECK_NEAR(report.worst.eye, 120 * mv, 1e-9);
}

TEST_CASE(two_slicers_worst_first)
{
    EyeReport report = eye_per_slicer(join(eye_140mv(2, 40 * mv, true), eye_140mv(3, 20 * mv, false)));
    CHECK(report.slicers.size() == 2);
    CHECK(report.worst.slicer == 2);
    CHECK_NEAR(report.worst.eye, 60 * mv, 1e-9);
    CHECK_NEAR(report.slicers.at(1).eye, 100 * mv, 1e-9);
}

TEST_CASE(two_slicers_worst_second)
{
    EyeReport report = eye_per_slicer(join(eye_140mv(2, 20 * mv, true), eye_140mv(3, -40 * mv, false)));
    CHECK(report.worst.slicer == 3);
    CHECK_NEAR(report.worst.eye, 60 * mv, 1e-9);
    CHECK_NEAR(report.slicers.at(0).eye, 100 * mv, 1e-9);
}

TEST_CASE(interleaved_slicers)
{
    std::vector<SlicerSample> first = eye_140mv(0, 30 * mv, true);
    std::vector<SlicerSample> second = eye_140mv(1, -10 * mv, true);
    std::vector<SlicerSample> mixed;
    for (std::size_t i = 0; i < first.size(); ++i) {
        mixed.push_back(second[i]);
        mixed.push_back(first[i]);
    }
    EyeReport report = eye_per_slicer(mixed);
    CHECK(report.worst.slicer == 0);
    CHECK_NEAR(report.worst.eye, 80 * mv, 1e-9);
    CHECK_NEAR(report.slicers.at(1).eye, 120 * mv, 1e-9);
}

TEST_CASE(slicer_without_zeros_fails)
{
    std::vector<SlicerSample> samples = eye_140mv(0, 0.0, true);
    samples.push_back({1, 70 * mv, 0.0, 1});
    CHECK_THROWS(eye_per_slicer(samples));
}

TEST_CASE(slicer_without_ones_fails)
{
    std::vector<SlicerSample> samples = eye_140mv(0, 0.0, true);
    samples.push_back({1, -70 * mv, 0.0, 0});
    CHECK_THROWS(eye_per_slicer(samples));
}

TEST_CASE(garbled_samples_fail)
{
    CHECK_THROWS(eye_per_slicer({}));

    std::vector<SlicerSample> samples = eye_140mv(0, 0.0, true);
    samples.push_back({0, 70 * mv, 0.0, 2});
    CHECK_THROWS(eye_per_slicer(samples));

    samples = eye_140mv(0, 0.0, true);
    samples.push_back({0, std::nan(""), 0.0, 1});
    CHECK_THROWS(eye_per_slicer(samples));

    samples = eye_140mv(0, 0.0, true);
    samples.push_back({0, 70 * mv, std::nan(""), 1});
    CHECK_THROWS(eye_per_slicer(samples));
}

TEST_CASE(effective_threshold_below_tap)
{
    // taps centred on a 140 mV eye, but slicer 0 switches 24 mV below its tap: 92 mV
    for (bool ones_first : {true, false}) {
        EyeReport report = eye_per_slicer(eye_140mv(0, 0.0, ones_first), {-24 * mv});
        CHECK_NEAR(report.worst.eye, 92 * mv, 1e-9);
        CHECK_NEAR(report.worst.margin_one, 94 * mv, 1e-9);
        CHECK_NEAR(report.worst.margin_zero, 46 * mv, 1e-9);
    }
}

TEST_CASE(offset_moves_tap_back_to_centre)
{
    // a tap set 24 mV high for a slicer that switches 24 mV low reads the whole eye
    EyeReport report = eye_per_slicer(eye_140mv(0, 24 * mv, true), {-24 * mv});
    CHECK_NEAR(report.worst.eye, 140 * mv, 1e-9);
}

TEST_CASE(offsets_pick_the_worst_slicer_both_orders)
{
    EyeReport first = eye_per_slicer(join(eye_140mv(0, 0.0, true), eye_140mv(1, 0.0, false)), {-24 * mv, 10 * mv});
    CHECK(first.worst.slicer == 0);
    CHECK_NEAR(first.worst.eye, 92 * mv, 1e-9);
    CHECK_NEAR(first.slicers.at(1).eye, 120 * mv, 1e-9);
    EyeReport second = eye_per_slicer(join(eye_140mv(0, 0.0, true), eye_140mv(1, 0.0, false)), {10 * mv, -24 * mv});
    CHECK(second.worst.slicer == 1);
    CHECK_NEAR(second.worst.eye, 92 * mv, 1e-9);
}

TEST_CASE(missing_offset_fails)
{
    CHECK_THROWS(eye_per_slicer(join(eye_140mv(0, 0.0, true), eye_140mv(1, 0.0, true)), {0.0}));
    CHECK_THROWS(eye_per_slicer(eye_140mv(0, 0.0, true), {std::nan("")}));
}

int main(int argc, char** argv) { return check::run(argc, argv); }
