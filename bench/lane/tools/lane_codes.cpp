// First codes for the transistor lane from the corner's characterisation runs.
//
// Sampling instant: the widest DFE eye of the PAD pulse response (h1 cancelled, every other cursor
// against it), moved to OUTP by the amplifier's delay. Thresholds: the centre of each conditional
// eye at PAD, taken through rx_amp's DC transfer curve. Each slicer's effective threshold is
// measured at two codes, and it gets the code whose tap plus its offset lands nearest the centre.
// Strobe code: the delay from a DQS launch to CK0 nearest to that instant plus one or two UI, so that
// the two edges of the toggling preamble sample bit 0 (DQS edge j samples bit j+1 or j+2).

#include "crossings.hpp"
#include "lane.hpp"
#include "options.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <sstream>

using namespace lichen;

namespace {

// "slicer tap offset" lines of lane_thresholds, in volts
std::vector<std::pair<double, double>> read_threshold_table(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read " + path);
    std::vector<std::pair<double, double>> table(4, {std::nan(""), std::nan("")});
    std::string line;
    int rows = 0;
    while (std::getline(file, line)) {
        std::istringstream fields(line);
        int slicer;
        double tap, offset;
        std::string rest;
        if (!(fields >> slicer >> tap >> offset) || (fields >> rest) || slicer < 0 || slicer > 3
            || !std::isfinite(tap) || !std::isfinite(offset))
            throw std::runtime_error("garbled line in " + path + ": " + line);
        table[static_cast<std::size_t>(slicer)] = {tap, offset};
        ++rows;
    }
    if (rows != 4 || std::any_of(table.begin(), table.end(), [](const auto& row) { return std::isnan(row.first); }))
        throw std::runtime_error(path + " needs one line for each of the four slicers");
    return table;
}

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
    // Without measured thresholds, two code sets to measure them at: the taps nearest the centres,
    // and taps a guessed offset higher, so that the final code is usually one of the two measured.
    const double guessed_offset = -30e-3;
    bool measured = options.text("thresholds", "") != "";
    int sel[4], sel_b[4];
    double offset[4] = {0, 0, 0, 0};
    std::vector<OffsetLine> lines;
    if (measured) {
        auto files = options.list("thresholds");
        if (files.size() != 2)
            throw std::runtime_error("--thresholds takes the tables of two code sets");
        auto a = read_threshold_table(files[0]), b = read_threshold_table(files[1]);
        for (std::size_t k = 0; k < 4; ++k)
            lines.push_back({a[k].first, a[k].second, b[k].first, b[k].second});
    }
    // given codes (the trained ones) take the rule's place, and only their offsets are worked out
    std::vector<double> given;
    if (options.text("codes", "") != "") {
        given = options.numbers("codes");
        if (!measured || given.size() != 4)
            throw std::runtime_error("--codes takes four threshold codes, with --thresholds");
    }
    for (int k = 0; k < 4; ++k) {
        double target = k % 2 == 0 ? upper : lower;
        if (measured) {
            sel[k] = given.empty() ? code_for_target(taps, lines[static_cast<std::size_t>(k)], target)
                                   : static_cast<int>(given[static_cast<std::size_t>(k)]);
            if (sel[k] < 0 || sel[k] > 63)
                throw std::runtime_error("threshold code out of range");
            offset[k] = lines[static_cast<std::size_t>(k)].at(taps[static_cast<std::size_t>(sel[k])]);
        } else {
            sel[k] = nearest_tap(taps, target);
            sel_b[k] = nearest_tap(taps, target - guessed_offset);
        }
    }

    // One ramp of the DRAM drive serves both code sets. It goes through the channel like the DC
    // sweep, so the channel's divider is the same. The window reaches further above the centres,
    // because the clocked OUTP settles up to 14 mV below the DC transfer during the ramp.
    double tck = 2 * ui;
    Transfer drive(transfer_wave.time(), transfer_wave.column(outp));
    auto ramp = threshold_ramp(drive, {lower, upper}, 50e-3, 45e-3, 6e-3, tck, 2 * tck);

    // strobe code: the path at code 0, moved by st_delay's own change with code
    double strobe_launch = options.number("strobe-launch");
    Waveform path = Waveform::read_wrdata(options.text("path"));
    double path_delay = first_rise_after(path, "xpin.ck0", vdd / 2, strobe_launch) - strobe_launch;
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
    double path_offset = path_delay - coarse[0];
    for (double& delay : coarse)
        delay += path_offset;
    std::vector<double> targets;
    for (int n = 1; n <= 2; ++n)
        targets.push_back(t_outp + n * ui);
    StrobeCode strobe = choose_strobe_code(coarse, fine_fullscale, targets);
    std::string ramp_out = options.text("ramp-out", "");
    options.finish();
    if (!ramp_out.empty())
        write_ramp_source(ramp_out, ramp, ramp.back().time + 2 * tck);

    if (measured) {
        std::printf("sel0=%d\nsel1=%d\nsel2=%d\nsel3=%d\n", sel[0], sel[1], sel[2], sel[3]);
        std::printf("offset0=%.6g\noffset1=%.6g\noffset2=%.6g\noffset3=%.6g\n", offset[0], offset[1], offset[2],
                    offset[3]);
    } else {
        std::printf("sel_a0=%d\nsel_a1=%d\nsel_a2=%d\nsel_a3=%d\n", sel[0], sel[1], sel[2], sel[3]);
        std::printf("sel_b0=%d\nsel_b1=%d\nsel_b2=%d\nsel_b3=%d\n", sel_b[0], sel_b[1], sel_b[2], sel_b[3]);
    }
    std::printf("coarse=%d\nfine=%d\n", strobe.coarse, strobe.fine);
    std::printf("latency=%.6g\ndqs_delay=%.6g\nstrobe_delay=%.6g\n", t_outp, dqs_delay, strobe.delay);
    std::fprintf(stderr, "pad sampling %.1f ps, outp sampling %.1f ps after launch\n", t_pad * 1e12, t_outp * 1e12);
    std::fprintf(stderr, "cursors at PAD (mV):");
    for (double h : c.h)
        std::fprintf(stderr, " %.1f", h * 1e3);
    std::fprintf(stderr, "\nDFE eye at PAD %.1f mV, baseline %.1f mV\n", dfe_eye(c) * 1e3, pad_pulse.baseline * 1e3);
    std::fprintf(stderr, "thresholds at OUTP %.1f and %.1f mV; taps", upper * 1e3, lower * 1e3);
    for (int k = 0; k < 4; ++k)
        std::fprintf(stderr, " %d (%.1f mV, offset %.1f mV)", sel[k], taps[static_cast<std::size_t>(sel[k])] * 1e3,
                     offset[k] * 1e3);
    std::fprintf(stderr, "\n");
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
    return run_tool("lane_codes", argc, argv, run);
}
