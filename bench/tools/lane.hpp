// First codes from the lane's characterisation, and the lane's own figures
#pragma once

#include "waveform.hpp"

#include <cstddef>
#include <string>
#include <vector>

namespace lichen {

// Bits as the DRAM sends them, from bench/stim's schedule.txt
struct SentBit {
    int read;
    long index;
    double launch;
    int value;
    bool compared;
};

std::vector<SentBit> read_schedule(const std::string& path);

// Pulse response of one isolated 1 at PAD, baseline removed
struct Pulse {
    std::vector<double> time;  // from the pulse bit's launch at the DRAM
    std::vector<double> volts;
    double baseline;

    double at(double t) const;
};

Pulse read_pulse(const Waveform& wave, const std::string& column, double launch);

// Cursors h[k] at t + k UI for k = -pre .. post
struct Cursors {
    int pre;
    std::vector<double> h;

    double operator[](int k) const { return h.at(static_cast<std::size_t>(k + pre)); }
    int post() const { return static_cast<int>(h.size()) - pre - 1; }
};

Cursors cursors(const Pulse& pulse, double t, double ui, int pre, int post);

// Worst-case eye with h1 cancelled by the unrolled tap: h0 less every other cursor's magnitude
double dfe_eye(const Cursors& c);

// Sampling instant (from launch) with the widest DFE eye, searched over the UI around the peak
double best_sampling_time(const Pulse& pulse, double ui, double step);

// Centre of the conditional eye whose previous bit is `previous`, at PAD
double conditional_centre(const Cursors& c, double baseline, int previous);

// Monotonic DC transfer curve, PAD to OUTP
class Transfer {
public:
    Transfer(std::vector<double> input, std::vector<double> output);
    double operator()(double input) const;

private:
    std::vector<double> input_;
    std::vector<double> output_;
};

// Index of the tap nearest to v; the taps must rise with the index
int nearest_tap(const std::vector<double>& taps, double v);

// Strobe code 16 C + F whose delay is nearest to one of the targets, from the coarse delays at F = 0
// and the fine full scale, with the fine steps taken as even.
struct StrobeCode {
    int coarse;
    int fine;
    double delay;
    double target;
};

StrobeCode choose_strobe_code(const std::vector<double>& coarse_delay, double fine_fullscale,
                              const std::vector<double>& targets);

// Energy per bit per pin: the pin's own power plus the shared power over 16 pins
double energy_per_bit(double pin_watts, double shared_watts, double pins, double bit_rate);

// Sampler-input eye and PRBS errors of a lane run
struct LaneFigures {
    std::size_t errors;
    std::size_t bits;
    double inner_eye;
    int worst_slicer;
    std::vector<double> slicer_eye;
    std::size_t burst_bits_captured;
    std::size_t burst_bit0_errors;
    int framing;
};

struct LaneNames {
    std::string ck0, ck1, in, rclk;
    std::vector<std::string> th;  // TH0..TH3
    std::vector<std::string> q;   // Q0..Q7
};

LaneFigures evaluate_lane(const Waveform& wave, const LaneNames& names, const std::vector<SentBit>& sent,
                          double vdd, double ui, double latency);

} // namespace lichen
