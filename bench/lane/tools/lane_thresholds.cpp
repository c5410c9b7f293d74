// Effective threshold of each slicer from a threshold ramp, as an offset from its tap

#include "lane.hpp"
#include "options.hpp"

#include <cstdio>

using namespace lichen;

namespace {

int run(int argc, char** argv)
{
    Options options(argc, argv);
    std::string prefix = options.text("prefix", "xpin.");
    LaneNames names = slice_names(prefix, options.text("clocks", prefix));
    std::vector<std::string> latches;
    for (int n = 0; n < 4; ++n)
        latches.push_back(prefix + "xslice.q" + std::to_string(n));
    Waveform wave = Waveform::read_wrdata(options.text("wave"));
    auto decisions = slicer_decisions(wave, names, latches, options.number("vdd"), options.number("ui"),
                                      options.number("from"));
    options.finish();

    // one "slicer tap offset" line a slicer, in volts
    for (std::size_t slicer = 0; slicer < 4; ++slicer) {
        ThresholdFit fit;
        try {
            fit = effective_threshold(decisions[slicer]);
        } catch (const std::exception& error) {
            throw std::runtime_error("slicer " + std::to_string(slicer) + ": " + error.what());
        }
        std::printf("%zu %.6g %.6g\n", slicer, fit.threshold - fit.offset, fit.offset);
        std::fprintf(stderr, "slicer %zu: effective threshold %.2f mV, %.2f mV from its tap, %zu decisions, %zu on the "
                             "wrong side\n",
                     slicer, fit.threshold * 1e3, fit.offset * 1e3, fit.decisions, fit.disagreements);
    }
    return 0;
}

} // namespace

int main(int argc, char** argv)
{
    return run_tool("lane_thresholds", argc, argv, run);
}
