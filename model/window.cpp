#include "model.hpp"
#include "pin_view.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace lichen::model {

namespace {

constexpr double sqrt_half = 0.70710678118654752440;
constexpr double gauss_reach = 8; // standard deviations, leaving under 1e-15 beyond
constexpr double offset_step = 0.5e-12;

// Probability that a unit Gaussian falls in [a, b], accurate in either tail
double gauss_mass(double a, double b)
{
    if (a >= 0)
        return 0.5 * (std::erfc(a * sqrt_half) - std::erfc(b * sqrt_half));
    if (b <= 0)
        return 0.5 * (std::erfc(-b * sqrt_half) - std::erfc(-a * sqrt_half));
    return 1 - 0.5 * std::erfc(-a * sqrt_half) - 0.5 * std::erfc(b * sqrt_half);
}

// Sum of the cursors, each times an independent equiprobable bit, on an even voltage grid. A
// cursor that falls between two bins is shared between them, so the mean stays exact.
struct Distribution {
    double low = 0;
    double width = 1;
    std::vector<double> mass;
};

Distribution isi_distribution(const std::vector<double>& cursors)
{
    double low = 0, high = 0;
    for (double h : cursors) {
        low += std::min(0.0, h);
        high += std::max(0.0, h);
    }
    Distribution d;
    d.width = std::max(20e-6, (high - low) / 1024);
    const int margin = static_cast<int>(cursors.size()) + 2;
    d.low = low - margin * d.width;
    std::size_t size = static_cast<std::size_t>(std::ceil((high - low) / d.width)) + 2 * static_cast<std::size_t>(margin);
    d.mass.assign(size, 0.0);

    auto place = [&](std::vector<double>& to, double position, double mass) {
        double floor_position = std::floor(position);
        auto i = static_cast<std::size_t>(floor_position);
        double fraction = position - floor_position;
        to[i] += mass * (1 - fraction);
        if (fraction > 0)
            to[i + 1] += mass * fraction;
    };
    place(d.mass, -d.low / d.width, 1.0);

    std::vector<double> next(size);
    for (double h : cursors) {
        if (h == 0)
            continue;
        std::fill(next.begin(), next.end(), 0.0);
        double shift = h / d.width;
        for (std::size_t i = 0; i < size; ++i) {
            if (d.mass[i] == 0)
                continue;
            next[i] += 0.5 * d.mass[i];
            place(next, static_cast<double>(i) + shift, 0.5 * d.mass[i]);
        }
        d.mass.swap(next);
    }
    return d;
}

class Estimate {
public:
    Estimate(const Pin& pin, double sample_after_launch, int phase, const std::array<int, slicer_count>& codes,
             double noise_rms)
        : pin_(pin), amplifier_(PinView::amplifier(pin)), noise_(noise_rms)
    {
        // The pin's bits arrive `skew.data` late, so its cursors are read that much earlier.
        centre_ = sample_after_launch - pin.skew().data;
        for (int s = 0; s < 2; ++s) {
            int slicer = 2 * phase + s;
            threshold_[s] = pin.threshold(slicer, codes[static_cast<std::size_t>(slicer)]);
        }
    }

    // Error ratio of the phase's Vref+h1 slicer (after a 1) and Vref-h1 slicer (after a 0), with the
    // sampling instant moved by `offset`, before jitter
    std::array<double, 2> errors(double offset) const
    {
        const auto& pulse = amplifier_.filtered_pulse();
        double step = pin_.params().pulse_step, ui = pin_.params().ui;
        double length = step * static_cast<double>(pulse.size() - 1);
        double t = centre_ + offset;

        auto cursor = [&](int k) {
            double u = (t + k * ui) / step;
            if (u < 0 || u > static_cast<double>(pulse.size() - 1))
                return 0.0;
            auto i = static_cast<std::size_t>(u);
            if (i + 1 >= pulse.size())
                return pulse.back();
            return pulse[i] + (u - static_cast<double>(i)) * (pulse[i + 1] - pulse[i]);
        };
        int first = static_cast<int>(std::ceil(-t / ui)), last = static_cast<int>(std::floor((length - t) / ui));
        std::vector<double> others;
        for (int k = first; k <= last; ++k)
            if (k != 0 && k != 1)
                others.push_back(cursor(k));
        double h0 = cursor(0), h1 = cursor(1);
        Distribution isi = isi_distribution(others);

        std::array<double, 2> ratio{};
        double base = pin_.params().pad_baseline;
        for (int s = 0; s < 2; ++s) {
            double previous = s == 0 ? h1 : 0.0;
            double wrong_one = 0, wrong_zero = 0;
            for (std::size_t i = 0; i < isi.mass.size(); ++i) {
                double mass = isi.mass[i];
                if (mass == 0)
                    continue;
                double v = base + previous + isi.low + static_cast<double>(i) * isi.width;
                wrong_one += mass * below(amplifier_.transfer(v + h0) - threshold_[s]);
                wrong_zero += mass * below(threshold_[s] - amplifier_.transfer(v));
            }
            ratio[static_cast<std::size_t>(s)] = 0.5 * (wrong_one + wrong_zero);
        }
        return ratio;
    }

private:
    // chance that noise takes a margin below zero
    double below(double margin) const
    {
        if (noise_ > 0)
            return 0.5 * std::erfc(margin / noise_ * sqrt_half);
        return margin < 0 ? 1.0 : (margin == 0 ? 0.5 : 0.0);
    }

    const Pin& pin_;
    const Amplifier& amplifier_;
    double noise_;
    double centre_ = 0;
    double threshold_[2] = {0, 0};
};

} // namespace

WindowFigures sampling_window(const Pin& pin, double sample_after_launch, int phase,
                              const std::array<int, slicer_count>& codes, double noise_rms, double rj_rms,
                              double dj_pp, double ber)
{
    if (phase != 0 && phase != 1)
        throw std::out_of_range("phase " + std::to_string(phase));
    if (!(noise_rms >= 0) || !(rj_rms >= 0) || !(dj_pp >= 0) || !std::isfinite(noise_rms) || !std::isfinite(rj_rms)
        || !std::isfinite(dj_pp))
        throw std::runtime_error("noise and jitter must be finite and not negative");
    if (!(ber > 0 && ber < 0.5))
        throw std::runtime_error("the error ratio must lie between 0 and 0.5");
    if (!std::isfinite(sample_after_launch))
        throw std::runtime_error("the sampling instant must be finite");

    Estimate estimate(pin, sample_after_launch, phase, codes, noise_rms);
    const double step = offset_step, ui = pin.params().ui;
    const long scan = std::lround(ui / step);
    const long reach = static_cast<long>(std::ceil((dj_pp / 2 + gauss_reach * rj_rms) / step)) + 3;
    const long extent = scan + reach;

    // error ratios before jitter on the offset grid, worked out as the scan needs them
    std::vector<std::array<double, 2>> voltage(static_cast<std::size_t>(2 * extent + 1));
    std::vector<bool> known(voltage.size(), false);
    auto at = [&](long i) -> const std::array<double, 2>& {
        auto n = static_cast<std::size_t>(i + extent);
        if (!known[n]) {
            voltage[n] = estimate.errors(static_cast<double>(i) * step);
            known[n] = true;
        }
        return voltage[n];
    };

    // Random jitter weights for each Dirac, by grid distance. Each grid value stands for its own
    // bin, so a weight is the Gaussian mass over that bin.
    long spread = static_cast<long>(std::ceil(gauss_reach * rj_rms / step)) + 1;
    std::array<std::vector<double>, 2> weight;
    std::array<long, 2> whole{};
    for (int d = 0; d < 2; ++d) {
        double centre = (d == 0 ? -1 : 1) * dj_pp / 2;
        whole[d] = std::lround(centre / step);
        double rest = centre - static_cast<double>(whole[d]) * step;
        if (rj_rms > 0)
            for (long j = -spread; j <= spread; ++j) {
                double low = (static_cast<double>(j) * step - step / 2 - rest) / rj_rms;
                weight[d].push_back(gauss_mass(low, low + step / rj_rms));
            }
    }

    auto jittered = [&](long i) {
        double worst = 0;
        for (int s = 0; s < 2; ++s) {
            double sum = 0;
            for (int d = 0; d < 2; ++d) {
                double centre = (d == 0 ? -1 : 1) * dj_pp / 2;
                if (rj_rms > 0) {
                    for (long j = -spread; j <= spread; ++j)
                        sum += 0.5 * weight[d][static_cast<std::size_t>(j + spread)] * at(i + whole[d] + j)[s];
                } else {
                    double position = static_cast<double>(i) + centre / step;
                    long below = static_cast<long>(std::floor(position));
                    double fraction = position - static_cast<double>(below);
                    sum += 0.5 * ((1 - fraction) * at(below)[s] + (fraction > 0 ? fraction * at(below + 1)[s] : 0.0));
                }
            }
            worst = std::max(worst, sum);
        }
        return worst;
    };

    WindowFigures figures;
    double centre_ratio = jittered(0);
    if (centre_ratio > ber)
        return figures;

    // walk out each way, ends interpolated on the log ratio
    auto edge = [&](int direction) {
        long i = 0;
        double inside = centre_ratio;
        while (i * direction < scan) {
            double next = jittered(i + direction);
            if (next > ber) {
                double a = std::log(std::max(inside, 1e-300)), b = std::log(next);
                double fraction = (std::log(ber) - a) / (b - a);
                return (static_cast<double>(i) + direction * fraction) * step;
            }
            inside = next;
            i += direction;
        }
        return static_cast<double>(i) * step;
    };
    figures.left_s = edge(-1);
    figures.right_s = edge(1);
    figures.width_ui = (figures.right_s - figures.left_s) / ui;
    return figures;
}

} // namespace lichen::model
