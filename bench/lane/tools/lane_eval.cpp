// Errors, compared bits, inner eye and energy of a segmented transistor lane

#include "lane.hpp"
#include "options.hpp"

#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>

using namespace lichen;

namespace {

// "name = value" lines of a segment's power.txt
std::map<std::string, double> read_power(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read " + path);
    std::map<std::string, double> values;
    std::string line;
    while (std::getline(file, line)) {
        std::istringstream fields(line);
        std::string name, equals, value;
        if (!(fields >> name >> equals >> value) || equals != "=")
            throw std::runtime_error("garbled line in " + path + ": " + line);
        char* end = nullptr;
        double number = std::strtod(value.c_str(), &end);
        if (*end != '\0' || !std::isfinite(number))
            throw std::runtime_error("not a number in " + path + ": " + line);
        values[name] = number;
    }
    for (const char* name : {"pin_amps", "strobe_amps", "bias_amps", "window_s"})
        if (!values.count(name))
            throw std::runtime_error(path + " has no " + name);
    return values;
}

int run(int argc, char** argv)
{
    Options options(argc, argv);
    std::string prefix = options.text("prefix", "xpin.");
    LaneNames names = slice_names(prefix, options.text("clocks", prefix));
    names.rclk = options.text("rclk", "rclk");
    names.gate = options.text("gate", "gate");
    for (int n = 0; n < 8; ++n)
        names.q.push_back("q" + std::to_string(n));
    for (int n = 0; n < 2; ++n)
        names.hsel.push_back("hsel" + std::to_string(n));

    double vdd = options.number("vdd");
    double ui = options.number("ui");
    double latency = options.number("latency");
    double rclk_period = options.number("rclk-period");
    std::vector<double> offsets = options.numbers("offsets");
    if (offsets.size() != 4)
        throw std::runtime_error("--offsets takes one offset a slicer, four in all");

    // segments, and the stream's power weighted by each segment's compared window
    std::vector<SegmentResult> segments;
    double window = 0, pin_joules = 0, shared_joules = 0;
    for (const auto& folder : options.list("segments")) {
        Waveform wave = Waveform::read_wrdata(folder + "/lane.txt");
        auto sent = read_schedule(folder + "/stim/schedule.txt");
        auto reads = read_ring_reads(folder + "/reads.txt");
        segments.push_back(evaluate_segment(wave, names, sent, reads, vdd, ui, latency, rclk_period));
        std::ifstream power(folder + "/power.txt");
        if (power) {
            auto values = read_power(folder + "/power.txt");
            window += values["window_s"];
            pin_joules += -values["pin_amps"] * vdd * values["window_s"];
            shared_joules += -(values["strobe_amps"] + values["bias_amps"]) * vdd * values["window_s"];
        }
        std::fprintf(stderr, "%s: %zu bits, %zu eye samples\n", folder.c_str(), sent.size(),
                     segments.back().samples.size());
    }
    if (window <= 0)
        throw std::runtime_error("no segment holds a stream window for the energy figure");
    LaneFigures figures = merge_segments(segments, offsets, static_cast<int>(options.number("framing")));
    if (figures.isolated_reads != 2)
        throw std::runtime_error("the lane needs its two isolated reads");
    double energy = energy_per_bit(pin_joules / window, shared_joules / window, 16, 1 / ui);
    options.finish();

    std::printf("errors = %zu\n", figures.errors);
    std::printf("bits = %zu\n", figures.bits);
    std::printf("isolated_bits = %zu\n", figures.isolated_bits);
    std::printf("read_errors = %zu\n", figures.read_errors);
    std::printf("burst_bit0_errors = %zu\n", figures.burst_bit0_errors);
    std::printf("inner_eye_mv = %.2f\n", figures.inner_eye * 1e3);
    std::printf("energy_pj_per_bit = %.4f\n", energy * 1e12);
    std::fprintf(stderr, "framing offset %d; %zu stream bits; eye per slicer (mV):", figures.framing,
                 figures.stream_bits);
    for (double eye : figures.slicer_eye)
        std::fprintf(stderr, " %.1f", eye * 1e3);
    std::fprintf(stderr, "; worst slicer %d\n", figures.worst_slicer);
    for (const auto& bit : figures.wrong)
        std::fprintf(stderr, "error at read:bit %s\n", bit.c_str());
    return 0;
}

} // namespace

int main(int argc, char** argv)
{
    return run_tool("lane_eval", argc, argv, run);
}
