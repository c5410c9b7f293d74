// First codes for the transistor lane from the corner's characterisation runs.
//
// Sampling instant: the widest DFE eye of the PAD pulse response (h1 cancelled, every other cursor
// against it), moved to OUTP by the amplifier's delay. Thresholds: the centre of each conditional
// eye at PAD, taken through rx_amp's DC transfer curve and rounded to the nearest ladder tap.
// Strobe code: the delay from a DQS launch to CK0 nearest to that instant plus one or two UI, so that
// the two edges of the toggling preamble sample bit 0 (DQS edge j samples bit j+1 or j+2).

#include "crossings.hpp"
#include "lane.hpp"
#include "options.hpp"

#include <cstdio>
#include <iostream>

using namespace lichen;

namespace {

double first_rise_after(const Waveform& wave, const std::string& column, double level, double after)
{
    for (double t : crossings(wave, column, level, Edge::rise))
        if (t > after)
            return t;
    throw std::runtime_error("no rising edge of " + column + " after the strobe launch");
}

int run(int argc, char** argv)
{
    Options options(argc, argv);
    double ui = options.number("ui");
    double vdd = options.number("vdd");
    std::string pad = options.text("pad", "pad");
    std::string outp = options.text("outp", "xpin.outp");
    
    // sampling instant
    Waveform pulse_wave = Waveform::read_wrdata(options.text("pulse"));
    double launch = options.number("pulse-launch");
    Pulse pad_pulse = read_pulse(pulse_wave, pad, launch);
    Pulse outp_pulse = read_pulse(pulse_wave, outp, launch);
    double t_pad = best_sampling_time(pad_pulse, ui, 2e-12);
    double t_outp = best_sampling_time(outp_pulse, ui, 2e-12);
    Cursors c = cursors(pad_pulse, t_pad, ui, 2, 8);

    // thresholds
    Waveform transfer_wave = Waveform::read_wrdata(options.text("transfer"));
    Transfer transfer(transfer_wave.column(pad), transfer_wave.column(outp));
    Waveform taps_wave = Waveform::read_wrdata(options.text("taps"));
    std::vector<double> taps;
    for (int n = 0; n < 64; ++n)
        taps.push_back(taps_wave.column("xpin.tap" + std::to_string(n)).front());
    double upper = transfer(conditional_centre(c, pad_pulse.baseline, 1));
    double lower = transfer(conditional_centre(c, pad_pulse.baseline, 0));
    int sel_upper = nearest_tap(taps, upper);
    int sel_lower = nearest_tap(taps, lower);

    // strobe code: the path at code 0, moved by st_delay's own change with code
    double strobe_launch = options.number("strobe-launch");
    Waveform path = Waveform::read_wrdata(options.text("path"));
    double path_delay = first_rise_after(path, "ck0", vdd / 2, strobe_launch) - strobe_launch;
    double dqs_delay = first_rise_after(path, "xstrobe.dqs", vdd / 2, strobe_launch) - strobe_launch;
    std::string folder = options.text("table");
    auto table_delay = [&](const std::string& name) {
        Waveform wave = Waveform::read_wrdata(folder + "/" + name + ".txt");
        double in = first_rise_after(wave, "in", vdd / 2, 0);
        return first_rise_after(wave, "out", vdd / 2, in) - in;
    };
    std::vector<double> coarse;
    for (int code = 0; code < 16; ++code)
        coarse.push_back(table_delay("coarse" + std::to_string(code)));
    double fine_fullscale = table_delay("fine15") - coarse[0];
    double offset = path_delay - coarse[0];
    for (double& delay : coarse)
        delay += offset;
    std::vector<double> targets;
    for (int n = 1; n <= 2; ++n)
        targets.push_back(t_outp + n * ui);
    StrobeCode strobe = choose_strobe_code(coarse, fine_fullscale, targets);
    options.finish();

    std::printf("sel0=%d\nsel1=%d\nsel2=%d\nsel3=%d\n", sel_upper, sel_lower, sel_upper, sel_lower);
    std::printf("coarse=%d\nfine=%d\n", strobe.coarse, strobe.fine);
    std::printf("latency=%.6g\ndqs_delay=%.6g\nstrobe_delay=%.6g\n", t_outp, dqs_delay, strobe.delay);
    std::fprintf(stderr, "pad sampling %.1f ps, outp sampling %.1f ps after launch\n", t_pad * 1e12, t_outp * 1e12);
    std::fprintf(stderr, "cursors at PAD (mV):");
    for (double h : c.h)
        std::fprintf(stderr, " %.1f", h * 1e3);
    std::fprintf(stderr, "\nDFE eye at PAD %.1f mV, baseline %.1f mV\n", dfe_eye(c) * 1e3, pad_pulse.baseline * 1e3);
    std::fprintf(stderr, "thresholds at OUTP %.1f and %.1f mV, taps %d (%.1f mV) and %d (%.1f mV)\n", upper * 1e3,
                 lower * 1e3, sel_upper, taps[sel_upper] * 1e3, sel_lower, taps[sel_lower] * 1e3);
    std::fprintf(stderr, "strobe coarse delays (ps):");
    for (double d : coarse)
        std::fprintf(stderr, " %.0f", d * 1e12);
    std::fprintf(stderr, "\nfine full scale %.1f ps; code %d/%d gives %.1f ps for %.1f ps\n", fine_fullscale * 1e12,
                 strobe.coarse, strobe.fine, strobe.delay * 1e12, strobe.target * 1e12);
    return 0;
}

} // namespace

int main(int argc, char** argv)
{
    try {
        return run(argc, argv);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "lane_codes: %s\n", error.what());
        return 1;
    }
}
