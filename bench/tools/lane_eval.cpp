// Errors, compared bits, inner eye and energy of one transistor lane run

#include "lane.hpp"
#include "options.hpp"

#include <cstdio>

using namespace lichen;

namespace {

int run(int argc, char** argv)
{
    Options options(argc, argv);
    LaneNames names;
    std::string prefix = options.text("prefix", "xpin.");
    names.ck0 = prefix + "ck0";
    names.ck1 = prefix + "ck1";
    names.in = prefix + "outp";
    names.rclk = options.text("rclk", "rclk");
    for (int n = 0; n < 4; ++n)
        names.th.push_back(prefix + "th" + std::to_string(n));
    for (int n = 0; n < 8; ++n)
        names.q.push_back("q" + std::to_string(n));

    Waveform wave = Waveform::read_wrdata(options.text("wave"));
    auto sent = read_schedule(options.text("schedule"));
    double vdd = options.number("vdd");
    double ui = options.number("ui");
    LaneFigures figures = evaluate_lane(wave, names, sent, vdd, ui, options.number("latency"));
    double energy = energy_per_bit(options.number("pin-watts"), options.number("shared-watts"), 16, 1 / ui);
    options.finish();

    std::printf("errors = %zu\n", figures.errors);
    std::printf("bits = %zu\n", figures.bits);
    std::printf("inner_eye_mv = %.2f\n", figures.inner_eye * 1e3);
    std::printf("energy_pj_per_bit = %.4f\n", energy * 1e12);
    std::printf("burst_bits_captured = %zu\n", figures.burst_bits_captured);
    std::printf("burst_bit0_errors = %zu\n", figures.burst_bit0_errors);
    std::fprintf(stderr, "framing offset %d; eye per slicer (mV):", figures.framing);
    for (double eye : figures.slicer_eye)
        std::fprintf(stderr, " %.1f", eye * 1e3);
    std::fprintf(stderr, "; worst slicer %d\n", figures.worst_slicer);
    return 0;
}

} // namespace

int main(int argc, char** argv)
{
    try {
        return run(argc, argv);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "lane_eval: %s\n", error.what());
        return 1;
    }
}
