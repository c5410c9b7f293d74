#include "check.hpp"
#include "model.hpp"
#include "synthetic.hpp"

#include <algorithm>
#include <cmath>

using namespace lichen::model;

namespace {

const double ui = 625e-12;
const double step = ui / 100;
const double mv = 1e-3;

// Cursors h-1..h3 of 10, 200, 60, -20 and 8 mV at PAD, each held for one UI, so that the pulse
// sampled mid-UI gives them exactly. h0 is sampled 1.5625 ns after the launch at PAD, and the
// amplifier adds 250 ps and a gain of 1.5 over 80 mV.
const double cursors[] = {0.010, 0.200, 0.060, -0.020, 0.008};
const double pad_instant = 250 * step;
const double amp_delay = 40 * step;
const double outp_instant = pad_instant + amp_delay;

double gain(double v) { return 0.08 + 1.5 * v; }

Params staircase()
{
    Params p = synthetic::corner(step);
    std::vector<double> pad(1000, 0.0);
    for (int k = -1; k <= 3; ++k)
        for (int n = 0; n < 100; ++n)
            pad[static_cast<std::size_t>(200 + 100 * k + n)] = cursors[k + 1];
    synthetic::set_transfer(p, gain, -0.1, 0.5, 61);
    synthetic::set_pulses(p, pad, gain, 40);
    return p;
}

const int bits[] = {1, 0, 1, 1, 0, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0};
const int bit_count = 16;

std::vector<Launch> stream(double start)
{
    std::vector<Launch> launches;
    for (int n = 0; n < bit_count; ++n)
        launches.push_back({start + n * ui, bits[n]});
    return launches;
}

// PAD at each bit's instant, summed from the cursors:
// bit 3, for example, is h0 + h1 (bit 2) + h3 (bit 0) = 200 + 60 + 8 = 268 mV.
const double pad_from_cursors[] = {0.200, 0.070, 0.190, 0.268, 0.040, -0.002, 0.208, 0.060,
                              -0.010, 0.218, 0.270, 0.240, 0.058, 0.188, 0.068, -0.020};

std::vector<Sample> samples(double start)
{
    std::vector<Sample> list;
    for (int n = 0; n < bit_count; ++n)
        list.push_back({start + n * ui + outp_instant, n % 2, n > 0 ? bits[n - 1] : 0, bits[n]});
    return list;
}

// Slicer 0 has equal taps (mean offset -30 mV) and slicer 2 a sloped line (-22.5 mV at 325 mV).
Params with_offsets()
{
    Params p = staircase();
    p.offset[0] = {0.3, -0.02, 0.3, -0.04};
    p.offset[2] = {0.2, -0.01, 0.4, -0.03};
    return p;
}

} // namespace

TEST_CASE(amplifier_fits_pure_delay)
{
    Params p = staircase();
    Amplifier amplifier(p);
    CHECK_NEAR(amplifier.delay(), amp_delay, 0.5e-12);
    // The fit's fastest pole (1 THz) still lags a 300 mV step in 6.25 ps by 7.6 mV at the step,
    // which leaves about 0.3 mV rms.
    CHECK(amplifier.pole_hz() > 300e9);
    CHECK(amplifier.fit_error() < 0.5 * mv);
}

TEST_CASE(outp_at_cursor_sums)
{
    Params p = staircase();
    Amplifier amplifier(p);
    Pin pin(p, amplifier, PinSkew{});
    const double start = 3e-9;
    pin.set_bits(stream(start));
    for (int n = 0; n < bit_count; ++n) {
        double t = start + n * ui;
        CHECK_NEAR(pin.pad_at(t + pad_instant), pad_from_cursors[n], 1e-9);
        CHECK_NEAR(pin.outp_at(t + outp_instant), gain(pad_from_cursors[n]), 0.05 * mv);
    }
    CHECK_NEAR(pin.outp_at(start - 1e-9), gain(0), 1e-9);
}

TEST_CASE(outp_at_ignores_order_and_zeros)
{
    Params p = staircase();
    Amplifier amplifier(p);
    Pin pin(p, amplifier, PinSkew{});
    auto launches = stream(0);
    std::reverse(launches.begin(), launches.end());
    pin.set_bits(launches);
    CHECK_NEAR(pin.outp_at(3 * ui + outp_instant), gain(0.268), 0.05 * mv);
}

TEST_CASE(data_skew_delays_the_pin)
{
    // 200 ps late: 150 ps before bit 3's unskewed instant now reads bit 2 (190 mV), and 200 ps
    // after it reads bit 3 (268 mV), where an early pin would read bit 4 (40 mV)
    Params p = staircase();
    Amplifier amplifier(p);
    PinSkew late;
    late.data = 200e-12;
    Pin pin(p, amplifier, late);
    pin.set_bits(stream(0));
    CHECK_NEAR(pin.pad_at(3 * ui + pad_instant + 200e-12), 0.268, 1e-9);
    CHECK_NEAR(pin.pad_at(3 * ui + pad_instant - 150e-12), 0.190, 1e-9);
    CHECK_NEAR(pin.outp_at(3 * ui + outp_instant + 200e-12), gain(0.268), 0.05 * mv);
    CHECK_NEAR(pin.outp_at(3 * ui + outp_instant - 150e-12), gain(0.190), 0.05 * mv);
}

TEST_CASE(thresholds_take_offsets)
{
    Params p = with_offsets();
    Amplifier amplifier(p);
    PinSkew skew;
    skew.offset = {0.001, -0.002, 0.003, -0.004};
    Pin pin(p, amplifier, skew);
    CHECK_NEAR(pin.threshold(0, 44), 0.320 - 0.030 + 0.001, 1e-12);
    CHECK_NEAR(pin.threshold(1, 26), 0.230 - 0.002, 1e-12);
    CHECK_NEAR(pin.threshold(2, 45), 0.325 - 0.0225 + 0.003, 1e-12);
    CHECK_NEAR(pin.threshold(3, 27), 0.235 - 0.004, 1e-12);
    CHECK_THROWS(pin.threshold(4, 0));
    CHECK_THROWS(pin.threshold(0, 64));
}

TEST_CASE(inner_eye_known_answer)
{
    // Thresholds 290, 230, 302.5 and 235 mV. Slicer 0 (after a 1, phase 0) sees ones at 485 mV
    // and zeros up to 182 mV, so its margins are 195 and 108 mV and its eye 216 mV.
    Params p = with_offsets();
    Amplifier amplifier(p);
    Pin pin(p, amplifier, PinSkew{});
    pin.set_bits(stream(0));
    EyeFigures eye = inner_eye(pin, samples(0), {44, 26, 45, 27});
    CHECK_NEAR(eye.slicer_eye[0], 216 * mv, 0.1 * mv);
    CHECK_NEAR(eye.slicer_eye[1], 270 * mv, 0.1 * mv);
    CHECK_NEAR(eye.slicer_eye[2], 235 * mv, 0.1 * mv);
    CHECK_NEAR(eye.slicer_eye[3], 254 * mv, 0.1 * mv);
    CHECK_NEAR(eye.inner_eye, 216 * mv, 0.1 * mv);
    CHECK(eye.worst_slicer == 0);
}

TEST_CASE(inner_eye_worst_is_last_slicer)
{
    // slicer 3 at 300 mV: its lowest one is 362 mV, so its eye is 124 mV
    Params p = with_offsets();
    Amplifier amplifier(p);
    Pin pin(p, amplifier, PinSkew{});
    pin.set_bits(stream(0));
    EyeFigures eye = inner_eye(pin, samples(0), {44, 26, 45, 40});
    CHECK_NEAR(eye.inner_eye, 124 * mv, 0.1 * mv);
    CHECK(eye.worst_slicer == 3);
}

TEST_CASE(inner_eye_closed_is_negative)
{
    // slicer 1 at 400 mV, above its lowest one at 365 mV
    Params p = with_offsets();
    Amplifier amplifier(p);
    Pin pin(p, amplifier, PinSkew{});
    pin.set_bits(stream(0));
    EyeFigures eye = inner_eye(pin, samples(0), {44, 60, 45, 27});
    CHECK_NEAR(eye.inner_eye, -70 * mv, 0.1 * mv);
    CHECK(eye.worst_slicer == 1);
}

TEST_CASE(inner_eye_needs_ones_and_zeros)
{
    Params p = staircase();
    Amplifier amplifier(p);
    Pin pin(p, amplifier, PinSkew{});
    pin.set_bits(stream(0));
    auto list = samples(0);
    list.erase(std::remove_if(list.begin(), list.end(), [](const Sample& s) { return s.value == 0; }), list.end());
    CHECK_THROWS(inner_eye(pin, list, {44, 26, 45, 27}));
}

TEST_CASE(clock_at_sums_the_path)
{
    // Code 0x53 is coarse 5 (500 ps) and fine 3 (18 ps), deskew 7 adds 28 ps and 20 mV of bounce
    // 20 ps.
    Params p = staircase();
    Amplifier amplifier(p);
    Pin pin(p, amplifier, PinSkew{});
    CHECK_NEAR(pin.clock_at(1e-9, 0x53, 7, 0.020), 1e-9 + 2.4e-9 + 500e-12 + 18e-12 + 28e-12 + 20e-12, 1e-15);
    CHECK_NEAR(pin.clock_at(1e-9, 0, 0, -0.010), 1e-9 + 2.4e-9 - 10e-12, 1e-15);
    CHECK_THROWS(pin.clock_at(0, 256, 0, 0));
    CHECK_THROWS(pin.clock_at(0, 0, 32, 0));
}

TEST_CASE(bounce_sums_every_pin)
{
    // The VSS pulse is a tenth of PAD. At bit 0's instant, pin 0's and pin 9's h0 and pin 9's
    // h-1 of its second bit give 41 mV.
    Params p = staircase();
    Bounce bounce(p);
    std::array<std::vector<Launch>, pin_count> bits;
    bits[0] = {{0, 1}, {ui, 0}};
    bits[9] = {{0, 1}, {ui, 1}};
    bounce.set_bits(bits);
    CHECK_NEAR(bounce.at(pad_instant), 0.1 * (2 * 0.200 + 0.010), 1e-9);
    CHECK_NEAR(bounce.at(ui + pad_instant), 0.1 * (0.200 + 2 * 0.060), 1e-9);
    CHECK_NEAR(bounce.at(-1e-9), 0.0, 1e-12);
}

TEST_CASE(seeded_skews_spare_pin_zero)
{
    auto skews = seeded_skews(1);
    CHECK(skews[0].data == 0);
    for (double offset : skews[0].offset)
        CHECK(offset == 0);

    double data_low = 1, data_high = -1, offset_low = 1, offset_high = -1;
    for (int pin = 1; pin < pin_count; ++pin) {
        const PinSkew& skew = skews[static_cast<std::size_t>(pin)];
        data_low = std::min(data_low, skew.data);
        data_high = std::max(data_high, skew.data);
        for (double offset : skew.offset) {
            offset_low = std::min(offset_low, offset);
            offset_high = std::max(offset_high, offset);
        }
    }
    CHECK(data_low >= -50e-12 && data_high <= 50e-12);
    CHECK(offset_low >= -20e-3 && offset_high <= 20e-3);
    // 15 and 60 draws fill most of each range, both signs
    CHECK(data_low < -20e-12 && data_high > 20e-12);
    CHECK(offset_low < -10e-3 && offset_high > 10e-3);

    auto again = seeded_skews(1), other = seeded_skews(2);
    CHECK(again[5].data == skews[5].data && again[15].offset[3] == skews[15].offset[3]);
    CHECK(other[5].data != skews[5].data);
}

int main(int argc, char** argv) { return check::run(argc, argv); }
