// st_gate's LOAD and GPAT sources for the reads of a lane segment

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
    auto windows = gate_windows(sent, ui, options.number("dqs-delay"));
    auto loads = gate_loads(windows, ui);
    options.finish();

    std::printf("%s", gate_sources(loads, ui, vdd).c_str());
    for (const auto& window : windows)
        std::fprintf(stderr, "gate open %.4g to %.4g ns\n", window.open * 1e9, window.close * 1e9);
    return 0;
}

} // namespace

int main(int argc, char** argv)
{
    try {
        return run(argc, argv);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "lane_gate: %s\n", error.what());
        return 1;
    }
}
