#include "model.hpp"
#include "pin_view.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <random>
#include <stdexcept>

namespace lichen::model {

namespace {

constexpr double pi = 3.14159265358979323846;

// Linear between the points and along the end segments outside them. A long run of ones can ring
// a little past the DC sweep, and training must not stop on that.
double piecewise(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    auto upper = std::upper_bound(x.begin(), x.end(), at);
    std::size_t n = static_cast<std::size_t>(upper - x.begin());
    n = std::clamp<std::size_t>(n, 1, x.size() - 1);
    return y[n - 1] + (at - x[n - 1]) * (y[n] - y[n - 1]) / (x[n] - x[n - 1]);
}

// sample of a pulse on its grid, zero outside it
inline double pulse_at(const std::vector<double>& pulse, double step, double t)
{
    double u = t / step;
    if (u < 0 || u > static_cast<double>(pulse.size() - 1))
        return 0;
    std::size_t i = static_cast<std::size_t>(u);
    if (i + 1 >= pulse.size())
        return pulse.back();
    double fraction = u - static_cast<double>(i);
    return pulse[i] + fraction * (pulse[i + 1] - pulse[i]);
}

// Sum of one pulse over the ones launched within its length before t
double superpose(const std::vector<double>& ones, const std::vector<double>& pulse, double step, double t)
{
    double length = step * static_cast<double>(pulse.size() - 1);
    auto first = std::lower_bound(ones.begin(), ones.end(), t - length);
    auto last = std::upper_bound(first, ones.end(), t);
    double sum = 0;
    for (auto it = first; it != last; ++it)
        sum += pulse_at(pulse, step, t - *it);
    return sum;
}

// Input delayed by `delay` and passed through one pole of time constant `tau`. The input is taken
// as linear between samples, and the pole is solved exactly over each step of that ramp.
void delay_and_pole(const std::vector<double>& input, double step, double delay, double tau,
                    std::vector<double>& output)
{
    std::size_t count = input.size();
    output.resize(count);
    std::vector<double> delayed(count);
    for (std::size_t n = 0; n < count; ++n) {
        double t = static_cast<double>(n) * step - delay;
        delayed[n] = t > step * static_cast<double>(count - 1) ? input.back() : pulse_at(input, step, t);
    }

    if (tau < 1e-3 * step) {
        output = delayed;
        return;
    }
    double decay = std::exp(-step / tau);
    output[0] = delayed[0];
    for (std::size_t n = 1; n < count; ++n) {
        double slope_tau = (delayed[n] - delayed[n - 1]) / step * tau;
        output[n] = delayed[n] - slope_tau + (output[n - 1] - delayed[n - 1] + slope_tau) * decay;
    }
}

double golden_minimum(double low, double high, int iterations, const std::function<double(double)>& cost,
                      double& best_cost)
{
    const double ratio = (std::sqrt(5.0) - 1) / 2;
    double a = high - ratio * (high - low), b = low + ratio * (high - low);
    double cost_a = cost(a), cost_b = cost(b);
    for (int i = 0; i < iterations; ++i) {
        if (cost_a < cost_b) {
            high = b;
            b = a;
            cost_b = cost_a;
            a = high - ratio * (high - low);
            cost_a = cost(a);
        } else {
            low = a;
            a = b;
            cost_a = cost_b;
            b = low + ratio * (high - low);
            cost_b = cost(b);
        }
    }
    best_cost = std::min(cost_a, cost_b);
    return cost_a < cost_b ? a : b;
}

} // namespace

Amplifier::Amplifier(const Params& params)
    : transfer_pad_(params.transfer_pad), transfer_outp_(params.transfer_outp)
{
    const auto& pad = params.pad_pulse;
    const auto& outp = params.outp_pulse;
    if (pad.size() < 2 || pad.size() != outp.size())
        throw std::runtime_error("amplifier fit needs PAD and OUTP pulses of the same length");
    if (transfer_pad_.size() < 2 || transfer_pad_.size() != transfer_outp_.size())
        throw std::runtime_error("amplifier needs a transfer curve of two or more points");
    if (!(params.pulse_step > 0))
        throw std::runtime_error("amplifier fit needs a positive pulse step");

    double step = params.pulse_step;
    double base = transfer(params.pad_baseline);
    std::vector<double> filtered;
    auto rms = [&](double delay, double log_pole) {
        delay_and_pole(pad, step, delay, 1 / (2 * pi * std::pow(10.0, log_pole)), filtered);
        double sum = 0;
        for (std::size_t n = 0; n < pad.size(); ++n) {
            double miss = transfer(params.pad_baseline + filtered[n]) - base - outp[n];
            sum += miss * miss;
        }
        return std::sqrt(sum / static_cast<double>(pad.size()));
    };

    // For each delay the best pole, scanned from 0.1 GHz to 1 THz and then refined. The delay and
    // the pole trade against each other, so the pole is found afresh for every delay.
    const double log_low = 8, log_high = 12, log_step = 0.1;
    auto pole_for = [&](double delay, double& cost) {
        double best_log = log_low;
        cost = INFINITY;
        for (int n = 0; n <= 40; ++n) {
            double log_pole = log_low + n * log_step, miss = rms(delay, log_pole);
            if (miss < cost) {
                cost = miss;
                best_log = log_pole;
            }
        }
        double refined = 0;
        double log_pole = golden_minimum(std::max(log_low, best_log - log_step), std::min(log_high, best_log + log_step),
                                         40, [&](double at) { return rms(delay, at); }, refined);
        if (refined < cost) {
            cost = refined;
            best_log = log_pole;
        }
        return best_log;
    };

    // Delay from -100 to 400 ps in 5 ps steps, then refined within a step each way. It may come out
    // below zero, because on a slow amplifier the pole carries most of the lag.
    const double delay_step = 5e-12, delay_min = -100e-12, delay_max = 400e-12;
    double best_delay = delay_min, best = INFINITY;
    for (int n = 0; n <= 100; ++n) {
        double delay = delay_min + n * delay_step, cost = 0;
        pole_for(delay, cost);
        if (cost < best) {
            best = cost;
            best_delay = delay;
        }
    }
    double refined_cost = 0;
    double delay = golden_minimum(std::max(delay_min, best_delay - delay_step), std::min(delay_max, best_delay + delay_step),
                                  40,
                                  [&](double at) {
                                      double cost = 0;
                                      pole_for(at, cost);
                                      return cost;
                                  },
                                  refined_cost);
    if (refined_cost > best)
        delay = best_delay;
    double log_pole = pole_for(delay, refined_cost);

    delay_ = delay;
    pole_hz_ = std::pow(10.0, log_pole);
    fit_error_ = rms(delay_, log_pole);
    delay_and_pole(pad, step, delay_, 1 / (2 * pi * pole_hz_), filtered_);
}

double Amplifier::delay() const { return delay_; }
double Amplifier::pole_hz() const { return pole_hz_; }
double Amplifier::fit_error() const { return fit_error_; }
const std::vector<double>& Amplifier::filtered_pulse() const { return filtered_; }

double Amplifier::transfer(double pad) const
{
    return piecewise(transfer_pad_, transfer_outp_, pad);
}

double Amplifier::inverse(double outp) const
{
    const auto& x = transfer_pad_;
    const auto& y = transfer_outp_;
    for (std::size_t n = 1; n < x.size(); ++n)
        if (outp >= y[n - 1] && outp <= y[n] && y[n] > y[n - 1])
            return x[n - 1] + (outp - y[n - 1]) / (y[n] - y[n - 1]) * (x[n] - x[n - 1]);

    // past either end, along the end segment if it rises
    std::size_t n = outp < y.front() ? 1 : x.size() - 1;
    if (y[n] > y[n - 1] && (outp < y.front() || outp > y.back()))
        return x[n - 1] + (outp - y[n - 1]) / (y[n] - y[n - 1]) * (x[n] - x[n - 1]);
    throw std::runtime_error("the transfer curve does not rise through " + std::to_string(outp) + " V");
}

std::array<PinSkew, pin_count> seeded_skews(unsigned seed)
{
    // Uniform values straight from the generator's words, because the standard distributions
    // differ between libraries and the skews must not.
    std::mt19937 generator(seed);
    auto uniform = [&](double half_range) {
        double unit = (static_cast<double>(generator()) + 0.5) / 4294967296.0;
        return (2 * unit - 1) * half_range;
    };
    std::array<PinSkew, pin_count> skews{};
    for (int pin = 1; pin < pin_count; ++pin) {
        PinSkew& skew = skews[static_cast<std::size_t>(pin)];
        skew.data = uniform(50e-12);
        for (double& offset : skew.offset)
            offset = uniform(20e-3);
    }
    return skews;
}

Pin::Pin(const Params& params, const Amplifier& amplifier, const PinSkew& skew)
    : params_(params), amplifier_(amplifier), skew_(skew)
{
    if (amplifier_.filtered_pulse().size() != params_.pad_pulse.size())
        throw std::runtime_error("the amplifier was fitted to another parameter set");
    if (params_.taps.size() != static_cast<std::size_t>(threshold_codes) || params_.coarse.size() != 16
        || params_.fine.size() != 16 || params_.deskew.size() != static_cast<std::size_t>(deskew_codes))
        throw std::runtime_error("pin needs 64 taps and full delay tables");
}

void Pin::set_bits(std::vector<Launch> bits)
{
    ones_.clear();
    for (const auto& bit : bits) {
        if (bit.value != 0 && bit.value != 1)
            throw std::runtime_error("a bit must be 0 or 1");
        if (!std::isfinite(bit.time))
            throw std::runtime_error("a bit needs a finite launch time");
        if (bit.value)
            ones_.push_back(bit.time + skew_.data);
    }
    std::sort(ones_.begin(), ones_.end());
}

double Pin::pad_at(double t) const
{
    return params_.pad_baseline + superpose(ones_, params_.pad_pulse, params_.pulse_step, t);
}

double Pin::outp_at(double t) const
{
    return amplifier_.transfer(params_.pad_baseline
                               + superpose(ones_, amplifier_.filtered_pulse(), params_.pulse_step, t));
}

double Pin::threshold(int slicer, int code) const
{
    if (slicer < 0 || slicer >= slicer_count || code < 0 || code >= threshold_codes)
        throw std::out_of_range("slicer " + std::to_string(slicer) + " code " + std::to_string(code));
    double tap = params_.taps[static_cast<std::size_t>(code)];
    auto k = static_cast<std::size_t>(slicer);
    return tap + params_.offset[k].at(tap) + skew_.offset[k];
}

double Pin::clock_at(double dqs_launch, int strobe_code, int deskew_code, double vss) const
{
    if (strobe_code < 0 || strobe_code > 255 || deskew_code < 0 || deskew_code >= deskew_codes)
        throw std::out_of_range("strobe code " + std::to_string(strobe_code) + " deskew code "
                                + std::to_string(deskew_code));
    return dqs_launch + params_.strobe_path + params_.coarse[static_cast<std::size_t>(strobe_code >> 4)]
           + params_.fine[static_cast<std::size_t>(strobe_code & 15)]
           + params_.deskew[static_cast<std::size_t>(deskew_code)] + params_.supply_delay_per_v * vss;
}

const Params& Pin::params() const { return params_; }
const PinSkew& Pin::skew() const { return skew_; }

Bounce::Bounce(const Params& params) : pulse_(params.vss_pulse), step_(params.pulse_step)
{
    if (pulse_.size() < 2 || !(step_ > 0))
        throw std::runtime_error("bounce needs a VSS pulse and a positive step");
}

void Bounce::set_bits(const std::array<std::vector<Launch>, pin_count>& bits)
{
    ones_.clear();
    for (const auto& pin : bits)
        for (const auto& bit : pin) {
            if (bit.value != 0 && bit.value != 1)
                throw std::runtime_error("a bit must be 0 or 1");
            if (bit.value)
                ones_.push_back(bit.time);
        }
    std::sort(ones_.begin(), ones_.end());
}

double Bounce::at(double t) const
{
    return superpose(ones_, pulse_, step_, t);
}

} // namespace lichen::model
