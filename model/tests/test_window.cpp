#include "check.hpp"
#include "model.hpp"
#include "synthetic.hpp"

#include <cmath>
#include <functional>

using namespace lichen::model;

namespace {

const double ui = 625e-12;
const double step = ui / 100;
const double mv = 1e-3;
const double ps = 1e-12;
const double ber = 1e-12;

double gain(double v) { return 0.08 + 1.5 * v; }

// A 200 mV pulse of exactly one UI at half height (PWL between samples 199 to 200 and 299 to
// 300), plus optional flat cursors h1 and h2, through an amplifier of 250 ps and gain 1.5. At
// OUTP the cursor is 300 mV and code 26 (230 mV) sits at its middle.
struct Channel {
    Params params;
    Amplifier amplifier;
    Pin pin;
    double centre; // mid-UI of h0 at OUTP after the launch

    Channel(double h1, double h2)
        : params(make(h1, h2)), amplifier(params), pin(params, amplifier, PinSkew{}),
          centre(249.5 * step + 40 * step)
    {
    }

    static Params make(double h1, double h2)
    {
        Params p = synthetic::corner(step);
        std::vector<double> pad(900, 0.0);
        for (int n = 0; n < 100; ++n) {
            pad[static_cast<std::size_t>(200 + n)] = 0.200;
            pad[static_cast<std::size_t>(300 + n)] = h1;
            pad[static_cast<std::size_t>(400 + n)] = h2;
        }
        synthetic::set_transfer(p, gain, -0.2, 0.6, 81);
        synthetic::set_pulses(p, pad, gain, 40);
        return p;
    }
};

double q(double x) { return 0.5 * std::erfc(x / std::sqrt(2.0)); }

// Error ratio of the ideal channel: 0.5 beyond either edge of the UI (an unseen bit), so each
// Dirac adds a quarter of the Gaussian tail past each edge
double ideal_ratio(double offset, double right_edge, double left_edge, double rj, double dj)
{
    double sum = 0;
    for (double side : {-1.0, 1.0}) {
        double at = offset + side * dj / 2;
        sum += 0.25 * (q((right_edge - at) / rj) + q((at - left_edge) / rj));
    }
    return sum;
}

double solve(const std::function<double(double)>& f, double low, double high)
{
    for (int i = 0; i < 200; ++i) {
        double middle = (low + high) / 2;
        ((f(low) < 0) == (f(middle) < 0) ? low : high) = middle;
    }
    return (low + high) / 2;
}

const std::array<int, slicer_count> centred = {26, 26, 26, 26};

} // namespace

TEST_CASE(ideal_channel_dual_dirac)
{
    // The trained instant sits 0.25 ps late, so the edges of the UI fall at +312.25 and -312.75 ps.
    Channel channel(0, 0);
    const double rj = 8 * ps, dj = 20 * ps;
    const double right_edge = 312.25 * ps, left_edge = -312.75 * ps;
    double right = solve([&](double d) { return ideal_ratio(d, right_edge, left_edge, rj, dj) - ber; }, 0, right_edge);
    double left = solve([&](double d) { return ideal_ratio(d, right_edge, left_edge, rj, dj) - ber; }, left_edge, 0);
    // about 495.6 ps, or 0.793 UI
    CHECK_NEAR(right - left, 495.6 * ps, 0.1 * ps);

    for (int phase = 0; phase < 2; ++phase) {
        WindowFigures window = sampling_window(channel.pin, channel.centre + 0.25 * ps, phase, centred, 0, rj, dj, ber);
        CHECK_NEAR(window.right_s, right, 0.6 * ps);
        CHECK_NEAR(window.left_s, left, 0.6 * ps);
        CHECK_NEAR(window.width_ui, (right - left) / ui, 1.0 * ps / ui);
    }
}

TEST_CASE(ideal_channel_deterministic_only)
{
    // without random jitter the window is the UI less dj_pp: 585 ps
    Channel channel(0, 0);
    WindowFigures window = sampling_window(channel.pin, channel.centre + 0.25 * ps, 0, centred, 0, 0, 40 * ps, ber);
    CHECK_NEAR(window.right_s, 292.25 * ps, 0.6 * ps);
    CHECK_NEAR(window.left_s, -292.75 * ps, 0.6 * ps);
    CHECK_NEAR(window.width_ui, 585 * ps / ui, 1.0 * ps / ui);
}

TEST_CASE(ideal_channel_off_centre)
{
    // trained 100.25 ps early: the same run, seen from another instant
    Channel channel(0, 0);
    WindowFigures window = sampling_window(channel.pin, channel.centre - 100.25 * ps, 1, centred, 0, 0, 40 * ps, ber);
    CHECK_NEAR(window.right_s, 392.75 * ps, 0.6 * ps);
    CHECK_NEAR(window.left_s, -192.25 * ps, 0.6 * ps);
}

TEST_CASE(data_skew_moves_the_window)
{
    // a pin launched 100 ps late, sampled 100.25 ps late, sees the run of the unskewed pin
    Channel channel(0, 0);
    PinSkew late;
    late.data = 100 * ps;
    Pin pin(channel.params, channel.amplifier, late);
    WindowFigures window = sampling_window(pin, channel.centre + 100.25 * ps, 0, centred, 0, 0, 40 * ps, ber);
    CHECK_NEAR(window.right_s, 292.25 * ps, 0.6 * ps);
    CHECK_NEAR(window.left_s, -292.75 * ps, 0.6 * ps);
}

TEST_CASE(noise_closes_the_window)
{
    // 150 mV from the threshold to each level at OUTP: 15 mV rms is 10 sigma and leaves the
    // window open, 30 mV is 5 sigma (3e-7) and closes it
    Channel channel(0, 0);
    WindowFigures open = sampling_window(channel.pin, channel.centre, 0, centred, 15 * mv, 8 * ps, 20 * ps, ber);
    CHECK(open.width_ui > 0.75);
    WindowFigures closed = sampling_window(channel.pin, channel.centre, 0, centred, 30 * mv, 8 * ps, 20 * ps, ber);
    CHECK(closed.width_ui == 0 && closed.left_s == 0 && closed.right_s == 0);
}

TEST_CASE(isi_counts_in_the_statistical_eye)
{
    // h2 of -50 mV at PAD leaves a one 75 mV above the threshold at OUTP half the time: 12 mV rms
    // (6.25 sigma, 5e-11) closes it, and 9 mV (8.3 sigma) does not
    Channel channel(0, -0.050);
    WindowFigures closed = sampling_window(channel.pin, channel.centre, 0, centred, 12 * mv, 0, 0, ber);
    CHECK(closed.width_ui == 0);
    WindowFigures open = sampling_window(channel.pin, channel.centre, 0, centred, 9 * mv, 0, 0, ber);
    CHECK(open.width_ui > 0.5);
}

TEST_CASE(dfe_condition_picks_the_slicer)
{
    // h1 of 100 mV at PAD moves the eye after a 1 up by 150 mV at OUTP, to code 56 (380 mV). Phase
    // 0 has its slicers right and phase 1 has them swapped.
    Channel channel(0.100, 0);
    const std::array<int, slicer_count> codes = {56, 26, 26, 56};
    WindowFigures right = sampling_window(channel.pin, channel.centre, 0, codes, 10 * mv, 8 * ps, 20 * ps, ber);
    CHECK(right.width_ui > 0.5);
    WindowFigures swapped = sampling_window(channel.pin, channel.centre, 1, codes, 10 * mv, 8 * ps, 20 * ps, ber);
    CHECK(swapped.width_ui == 0);
}

TEST_CASE(window_refuses_bad_arguments)
{
    Channel channel(0, 0);
    CHECK_THROWS(sampling_window(channel.pin, channel.centre, 2, centred, 0, 0, 0, ber));
    CHECK_THROWS(sampling_window(channel.pin, channel.centre, 0, centred, -1e-3, 0, 0, ber));
    CHECK_THROWS(sampling_window(channel.pin, channel.centre, 0, centred, 0, 0, 0, 0));
    CHECK_THROWS(sampling_window(channel.pin, channel.centre, 0, centred, 0, NAN, 0, ber));
}

int main(int argc, char** argv) { return check::run(argc, argv); }
