#include "check.hpp"
#include "model.hpp"
#include "prbs7.hpp"
#include "synthetic.hpp"

#include <cmath>
#include <functional>

using namespace lichen::model;

namespace {

const double ui = 625e-12;
const double step = 10e-12;
const double mv = 1e-3;
const double pi = 3.14159265358979323846;

// A square-law stage whose gain halves over the PAD swing, behind 43 ps and a
// 1.1 GHz pole like rx_amp's, both off the fit's coarse grid
double square_law(double v) { return 0.08 + 1.8 * v - 1.5 * v * v; }
const double true_delay = 43e-12;
const double true_pole = 1.1e9;
const double tau = 1 / (2 * pi * true_pole);

// PAD pulse: one UI with 40 ps Gaussian edges, and a slow tail that peaks at 30 mV
double pad_pulse(double t)
{
    const double start = 1e-9, edge = 40e-12;
    auto phi = [](double x) { return 0.5 * std::erfc(-x / std::sqrt(2.0)); };
    double pulse = 0.22 * (phi((t - start) / edge) - phi((t - start - ui) / edge));
    double u = (t - start) / 0.6e-9;
    if (u > 0)
        pulse += 0.030 * u * std::exp(1 - u);
    return pulse;
}

// The stage itself: PAD delayed, through the pole by RK4 in 0.5 ps steps, then the curve
std::vector<double> direct(const std::function<double(double)>& pad, double from, double to, double every)
{
    const double h = 0.5e-12;
    auto slope = [&](double t, double y) { return (pad(t - true_delay) - y) / tau; };
    std::vector<double> out;
    double y = pad(from - true_delay), t = from;
    long steps = std::lround((to - from) / h);
    long stride = std::lround(every / h);
    for (long n = 0; n <= steps; ++n) {
        t = from + static_cast<double>(n) * h;
        if (n % stride == 0)
            out.push_back(square_law(y));
        double k1 = slope(t, y), k2 = slope(t + h / 2, y + h / 2 * k1), k3 = slope(t + h / 2, y + h / 2 * k2),
               k4 = slope(t + h, y + h * k3);
        y += h / 6 * (k1 + 2 * k2 + 2 * k3 + k4);
    }
    return out;
}

Params square_law_corner()
{
    Params p = synthetic::corner(step);
    synthetic::set_transfer(p, square_law, -0.1, 0.55, 66);
    p.pad_pulse.clear();
    for (int n = 0; n <= 1000; ++n)
        p.pad_pulse.push_back(pad_pulse(n * step));
    auto outp = direct(pad_pulse, 0, 10e-9, step);
    for (double& v : outp)
        v -= square_law(0);
    p.outp_pulse = outp;
    p.vss_pulse.assign(p.pad_pulse.size(), 0.0);
    return p;
}

std::vector<Launch> prbs_stream(int count)
{
    std::vector<Launch> bits;
    auto values = lichen::prbs7_bits(lichen::prbs7_pin_seed(0), static_cast<std::size_t>(count));
    for (int n = 0; n < count; ++n)
        bits.push_back({n * ui, values[static_cast<std::size_t>(n)]});
    return bits;
}

} // namespace

TEST_CASE(fit_finds_delay_and_pole)
{
    Amplifier amplifier(square_law_corner());
    CHECK_NEAR(amplifier.delay(), true_delay, 1e-12);
    CHECK_NEAR(amplifier.pole_hz(), true_pole, 0.03 * true_pole);
    CHECK(amplifier.fit_error() < 0.5 * mv);
}

TEST_CASE(square_law_stage_matches_direct)
{
    // R9: the model filters PAD and then applies the curve, which the direct evaluation of the
    // stage over the whole stream must reproduce within 2 mV
    Params p = square_law_corner();
    Amplifier amplifier(p);
    Pin pin(p, amplifier, PinSkew{});
    auto bits = prbs_stream(80);
    pin.set_bits(bits);

    auto stream_pad = [&](double t) {
        double sum = 0;
        for (const auto& bit : bits)
            if (bit.value && t - bit.time > -1e-9 && t - bit.time < 11e-9)
                sum += pad_pulse(t - bit.time);
        return sum;
    };
    const double from = 3e-9, to = 50e-9, every = 5e-12;
    auto wanted = direct(stream_pad, 0, to, every);

    double worst = 0, worst_superposed = 0;
    for (std::size_t n = static_cast<std::size_t>(std::lround(from / every)); n < wanted.size(); ++n) {
        double t = static_cast<double>(n) * every;
        worst = std::max(worst, std::fabs(pin.outp_at(t) - wanted[n]));

        // superposed OUTP pulses, as a model that skipped the curve would give
        double superposed = square_law(0);
        for (const auto& bit : bits) {
            double u = (t - bit.time) / step;
            if (bit.value && u >= 0 && u < 1000) {
                auto i = static_cast<std::size_t>(u);
                superposed += p.outp_pulse[i] + (u - static_cast<double>(i)) * (p.outp_pulse[i + 1] - p.outp_pulse[i]);
            }
        }
        worst_superposed = std::max(worst_superposed, std::fabs(superposed - wanted[n]));
    }
    CHECK(worst < 2 * mv);
    CHECK(worst_superposed > 20 * mv);
    std::printf("largest OUTP difference %.3f mV, %.1f mV for superposed OUTP pulses\n", worst / mv,
                worst_superposed / mv);
}

TEST_CASE(transfer_and_inverse)
{
    Params p = square_law_corner();
    Amplifier amplifier(p);
    CHECK_NEAR(amplifier.transfer(0.2), square_law(0.2), 0.05 * mv);
    CHECK_NEAR(amplifier.inverse(square_law(0.3)), 0.3, 0.1 * mv);
    // beyond the sweep, along the end segments
    double slope = (square_law(0.55) - square_law(0.54)) / 0.01;
    CHECK_NEAR(amplifier.transfer(0.57), square_law(0.55) + 0.02 * slope, 0.01 * mv);
}

int main(int argc, char** argv) { return check::run(argc, argv); }
