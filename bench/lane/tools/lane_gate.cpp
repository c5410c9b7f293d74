// st_gate's LOAD and GPAT sources and the capture ring's HSEL schedule for the reads of a lane segment

#include "lane.hpp"
#include "options.hpp"

#include <cstdio>

using namespace lichen;

namespace {

int run(int argc, char** argv)
{
    Options options(argc, argv);
    auto sent = read_schedule(options.text("schedule"));
    double ui = options.number("ui");
    double vdd = options.number("vdd");
    double period = options.number("rclk-period");
    double rclk_first = options.number("rclk-first");

    // the trained gate position, read latency and bit offset, or else the lane's own rule from the
    // strobe's delay to st_gate and the sampling latency
    std::vector<GateWindow> windows;
    std::vector<GroupRead> reads;
    if (options.text("gate-position", "") != "") {
        double tdqsck = options.number("tdqsck");
        windows = trained_gate_windows(sent, ui, tdqsck, static_cast<int>(options.number("gate-position")));
        reads = trained_ring_reads(sent, ui, tdqsck, static_cast<int>(options.number("read-latency")),
                                   static_cast<int>(options.number("bit-offset")), rclk_first, period);
    } else {
        windows = gate_windows(sent, ui, options.number("dqs-delay"));
        reads = ring_reads(sent, ui, options.number("latency"), static_cast<int>(options.number("framing")), rclk_first,
                           period);
    }
    auto loads = gate_loads(windows, ui);
    std::string reads_out = options.text("reads");
    options.finish();

    // the run lasts until the last read's Q is taken, half a period after its RCLK edge
    write_ring_reads(reads_out, reads, reads.back().rclk + period / 2 + 0.3e-9);
    std::printf("%s%s", gate_sources(loads, ui, vdd).c_str(), hsel_sources(reads, period, vdd).c_str());
    for (const auto& window : windows)
        std::fprintf(stderr, "gate open %.4g to %.4g ns\n", window.open * 1e9, window.close * 1e9);
    for (const auto& read : reads)
        std::fprintf(stderr, "group %d on RCLK at %.4g ns\n", read.group, read.rclk * 1e9);
    return 0;
}

} // namespace

int main(int argc, char** argv)
{
    return run_tool("lane_gate", argc, argv, run);
}
