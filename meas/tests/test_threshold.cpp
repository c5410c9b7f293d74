#include "check.hpp"
#include "threshold.hpp"

#include <algorithm>
#include <cmath>

using namespace lichen;

namespace {

const double mv = 1e-3;

// a ramp from `from` in `step` increments with the tap at 300 mV, deciding 1 above `at`
std::vector<Decision> ramp(double from, double step, int count, double at)
{
    std::vector<Decision> decisions;
    for (int n = 0; n < count; ++n) {
        double v = from + n * step;
        decisions.push_back({v, 300 * mv, v > at ? 1 : 0});
    }
    return decisions;
}

} // namespace

TEST_CASE(rising_ramp)
{
    // effective threshold 24 mV below its tap, inputs every 1 mV
    ThresholdFit fit = effective_threshold(ramp(250 * mv, 1 * mv, 60, 276.2 * mv));
    CHECK_NEAR(fit.threshold, 276.5 * mv, 1e-9);
    CHECK_NEAR(fit.offset, -23.5 * mv, 1e-9);
    CHECK(fit.disagreements == 0);
    CHECK(fit.decisions == 60);
}

TEST_CASE(falling_ramp_same_answer)
{
    auto decisions = ramp(250 * mv, 1 * mv, 60, 276.2 * mv);
    std::reverse(decisions.begin(), decisions.end());
    CHECK_NEAR(effective_threshold(decisions).threshold, 276.5 * mv, 1e-9);
}

TEST_CASE(threshold_above_tap)
{
    ThresholdFit fit = effective_threshold(ramp(290 * mv, 0.5 * mv, 60, 310.1 * mv));
    CHECK_NEAR(fit.threshold, 310.25 * mv, 1e-9);
    CHECK_NEAR(fit.offset, 10.25 * mv, 1e-9);
}

TEST_CASE(reversal_is_averaged)
{
    // decisions 0 0 1 0 1 1 at 1 mV steps: two equal splits, 2.5 and 4.5 mV, give 3.5 mV
    std::vector<Decision> decisions;
    int bits[] = {0, 0, 1, 0, 1, 1};
    for (int n = 0; n < 6; ++n)
        decisions.push_back({(n + 1) * mv, 0.0, bits[n]});
    ThresholdFit fit = effective_threshold(decisions);
    CHECK_NEAR(fit.threshold, 3.5 * mv, 1e-9);
    CHECK(fit.disagreements == 1);
    std::reverse(decisions.begin(), decisions.end());
    CHECK_NEAR(effective_threshold(decisions).threshold, 3.5 * mv, 1e-9);
}

TEST_CASE(threshold_outside_window_fails)
{
    CHECK_THROWS(effective_threshold(ramp(250 * mv, 1 * mv, 20, 400 * mv)));
    CHECK_THROWS(effective_threshold(ramp(250 * mv, 1 * mv, 20, 100 * mv)));
}

TEST_CASE(garbled_decisions_fail)
{
    CHECK_THROWS(effective_threshold({}));
    CHECK_THROWS(effective_threshold({{0.1, 0.1, 0}}));
    auto decisions = ramp(250 * mv, 1 * mv, 20, 260 * mv);
    decisions[3].bit = 2;
    CHECK_THROWS(effective_threshold(decisions));
    decisions = ramp(250 * mv, 1 * mv, 20, 260 * mv);
    decisions[5].v_in = std::nan("");
    CHECK_THROWS(effective_threshold(decisions));
    decisions = ramp(250 * mv, 1 * mv, 20, 260 * mv);
    decisions[5].tap = std::nan("");
    CHECK_THROWS(effective_threshold(decisions));
    CHECK_THROWS(effective_threshold({{0.1, 0.1, 0}, {0.1, 0.1, 1}}));
}

int main(int argc, char** argv) { return check::run(argc, argv); }
