// Effective threshold of a slicer from its decisions on a slow input ramp
#pragma once

#include <cstddef>
#include <vector>

namespace lichen {

struct Decision {
    double v_in; // sampler input at the clock's 50 % crossing
    double tap;  // threshold node at that instant
    int bit;     // the slicer's decision
};

struct ThresholdFit {
    double threshold;          // input level that splits the 0 decisions from the 1 decisions
    double offset;             // threshold less the mean tap
    std::size_t disagreements; // decisions on the wrong side of the threshold
    std::size_t decisions;
};

// The split with the fewest decisions on the wrong side wins, and the threshold is the midpoint of
// the two inputs either side of it. Equal splits are averaged, so the order of the decisions never
// matters. A threshold outside the range of inputs (no 0 below it or no 1 above it) throws.
ThresholdFit effective_threshold(const std::vector<Decision>& decisions);

} // namespace lichen
