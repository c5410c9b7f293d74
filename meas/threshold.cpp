#include "threshold.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace lichen {

ThresholdFit effective_threshold(const std::vector<Decision>& decisions)
{
    if (decisions.size() < 2)
        throw std::runtime_error("threshold: fewer than two decisions");
    double tap_sum = 0;
    for (const auto& decision : decisions) {
        if (!std::isfinite(decision.v_in) || !std::isfinite(decision.tap))
            throw std::runtime_error("threshold: non-finite input or tap");
        if (decision.bit != 0 && decision.bit != 1)
            throw std::runtime_error("threshold: decision " + std::to_string(decision.bit));
        tap_sum += decision.tap;
    }

    std::vector<Decision> sorted = decisions;
    std::stable_sort(sorted.begin(), sorted.end(),
                     [](const Decision& a, const Decision& b) { return a.v_in < b.v_in; });

    // split after sorted[n - 1]: ones below it and zeros above it disagree
    std::size_t ones_total = 0;
    for (const auto& decision : sorted)
        ones_total += decision.bit;
    std::size_t ones_below = 0, zeros_below = 0;
    std::size_t best = sorted.size() + 1;
    double level_sum = 0;
    int ties = 0;
    for (std::size_t n = 1; n < sorted.size(); ++n) {
        ones_below += sorted[n - 1].bit;
        zeros_below += 1 - sorted[n - 1].bit;
        if (sorted[n].v_in == sorted[n - 1].v_in)
            continue;
        std::size_t zeros_above = (sorted.size() - n) - (ones_total - ones_below);
        std::size_t wrong = ones_below + zeros_above;
        double level = (sorted[n - 1].v_in + sorted[n].v_in) / 2;
        if (wrong < best) {
            best = wrong;
            level_sum = level;
            ties = 1;
        } else if (wrong == best) {
            level_sum += level;
            ++ties;
        }
    }
    if (ties == 0)
        throw std::runtime_error("threshold: every decision was taken at one input level");

    ThresholdFit fit{level_sum / ties, 0, best, decisions.size()};
    fit.offset = fit.threshold - tap_sum / static_cast<double>(decisions.size());

    std::size_t zeros_under = 0, ones_over = 0;
    for (const auto& decision : sorted) {
        zeros_under += decision.v_in < fit.threshold && decision.bit == 0;
        ones_over += decision.v_in > fit.threshold && decision.bit == 1;
    }
    if (zeros_under == 0 || ones_over == 0)
        throw std::runtime_error("threshold: the slicer's threshold lies outside its input window");
    return fit;
}

} // namespace lichen
