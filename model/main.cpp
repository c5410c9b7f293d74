// link_model: trains 16 pins on one corner's parameters and reports time, window, codes and eye

#include "session.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <stdexcept>
#include <string>

using namespace lichen::model;

namespace {

const char* usage = "usage: link_model --params FILE [--out DIR] [--seed N] [--eye-bits FIRST,COUNT]\n";

struct Options {
    std::string params;
    std::string out = ".";
    unsigned seed = 1;
    long eye_first = 8;
    long eye_count = 224;
};

long integer(const std::string& name, const std::string& text)
{
    char* end = nullptr;
    long value = std::strtol(text.c_str(), &end, 10);
    if (text.empty() || *end != '\0')
        throw std::runtime_error("bad integer for " + name + ": '" + text + "'");
    return value;
}

Options parse(int argc, char** argv)
{
    Options options;
    for (int i = 1; i < argc; ++i) {
        std::string name = argv[i];
        if (i + 1 >= argc)
            throw std::runtime_error("missing value for " + name);
        std::string value = argv[++i];
        if (name == "--params")
            options.params = value;
        else if (name == "--out")
            options.out = value;
        else if (name == "--seed")
            options.seed = static_cast<unsigned>(integer(name, value));
        else if (name == "--eye-bits") {
            auto comma = value.find(',');
            if (comma == std::string::npos)
                throw std::runtime_error("--eye-bits takes FIRST,COUNT");
            options.eye_first = integer(name, value.substr(0, comma));
            options.eye_count = integer(name, value.substr(comma + 1));
        } else
            throw std::runtime_error("unknown option " + name);
    }
    if (options.params.empty())
        throw std::runtime_error("--params is required");
    if (options.eye_first < 1 || options.eye_count < 16)
        throw std::runtime_error("--eye-bits needs FIRST >= 1 and COUNT >= 16");
    return options;
}

int run(int argc, char** argv)
{
    Options options = parse(argc, argv);
    Params params = Params::read(options.params);
    Scenario scenario;
    scenario.skew_seed = options.seed;
    Link link(params, scenario, make_verilated_logic());

    // training from reset, with room past the watchdog so that its flag is seen
    TrainResult trained = train(link, 12000);
    std::fprintf(stderr, "training: %s after %ld cycles%s\n",
                 trained.done ? "done" : (trained.timeout ? "timed out" : "still running"), trained.cycles,
                 trained.framing_error ? ", framing error flagged" : "");
    const auto& changes = link.code_changes_while_open();
    if (!changes.empty())
        std::fprintf(stderr, "%zu code changes with the gate open, the first at cycle %ld (%s)\n", changes.size(),
                     changes.front().cycle, changes.front().what.c_str());
    // pin 0's errors through training, one line a gate opening
    std::string trace_path = options.out + "/trace.txt";
    std::ofstream trace(trace_path);
    trace << "# pin 0 through training, one gate opening a line, written by link_model from " << options.params
          << "\n# cycle strobe_code deskew th0 th1 th2 th3 force force_value errors decisions\n";
    for (const auto& point : link.trace())
        trace << point.cycle << ' ' << point.strobe_code << ' ' << point.deskew << ' ' << point.threshold[0] << ' '
              << point.threshold[1] << ' ' << point.threshold[2] << ' ' << point.threshold[3] << ' ' << point.force
              << ' ' << point.force_value << ' ' << point.errors << ' ' << point.decisions << '\n';
    trace.close();
    if (!trace)
        throw std::runtime_error("cannot write " + trace_path);

    // Training that ends in its time-out gives neither a time nor codes, so no figure is printed
    // and the rows that read them fail as not measured.
    if (!trained.done) {
        std::fprintf(stderr, "link_model: training ended in its time-out flag (step %d) after %.3f us\n",
                     trained.failed_step, trained.microseconds());
        return 2;
    }
    std::printf("training_us = %.3f\n", trained.microseconds());
    Codes codes = read_codes(link);


    // Pin 0's eye over the bits that the transistor lane compares: two isolated reads, the second
    // after the shortest gap, and bits FIRST to FIRST + COUNT - 1 of a seamless stream of 15 reads
    // from the seeds, which also gives the bounce term.
    std::size_t before = link.sent().size();
    ReadCheck isolated = controller_reads(link, {0, 3});
    std::vector<long> commands;
    for (long r = 0; r < 15; ++r)
        commands.push_back(2 * r);
    ReadCheck stream = controller_reads(link, commands);
    std::printf("stream_word_errors = %zu\n", isolated.misses.size() + stream.misses.size());

    const auto& sent = link.sent();
    const double ui = params.ui;
    std::vector<Sample> samples;
    for (std::size_t r = before; r < before + 2; ++r) {
        auto read = link.pin0_samples(sent[r].first_bit, sent[r].first_bit + 15 * ui);
        samples.insert(samples.end(), read.begin(), read.end());
    }
    double stream_first = sent[before + 2].first_bit;
    auto streamed = link.pin0_samples(stream_first + static_cast<double>(options.eye_first) * ui,
                                      stream_first + static_cast<double>(options.eye_first + options.eye_count - 1) * ui);
    samples.insert(samples.end(), streamed.begin(), streamed.end());

    std::array<int, slicer_count> pin0_codes = codes.pin[0].threshold;
    EyeFigures eye = inner_eye(link.pin(0), samples, pin0_codes);
    std::printf("model_inner_eye_mv = %.2f\n", eye.inner_eye * 1e3);
    std::fprintf(stderr, "pin 0 eye per slicer (mV): %.1f %.1f %.1f %.1f over %zu samples (%zu of the isolated reads)\n",
                 eye.slicer_eye[0] * 1e3, eye.slicer_eye[1] * 1e3, eye.slicer_eye[2] * 1e3, eye.slicer_eye[3] * 1e3,
                 samples.size(), samples.size() - streamed.size());

    // window, worst over pins and phases
    double dj = link.bounce_delay_pp();
    double worst = 1e9;
    int worst_pin = -1, worst_phase = -1;
    for (int p = 0; p < pin_count; ++p) {
        const auto& pin = codes.pin[static_cast<std::size_t>(p)];
        for (int phase = 0; phase < 2; ++phase) {
            WindowFigures window = sampling_window(link.pin(p), link.sample_after_launch(p, pin.bit_offset), phase,
                                                   pin.threshold, 2e-3, 8e-12, dj, 1e-12);
            if (window.width_ui < worst) {
                worst = window.width_ui;
                worst_pin = p;
                worst_phase = phase;
            }
        }
    }
    std::printf("window_ui = %.4f\n", worst);

    // bathtub of the worst pin and phase: the window's edges against the error ratio
    {
        const auto& pin = codes.pin[static_cast<std::size_t>(worst_pin)];
        std::string bathtub_path = options.out + "/bathtub.txt";
        std::ofstream bathtub(bathtub_path);
        bathtub << "# pin " << worst_pin << " phase " << worst_phase << ", 2 mV rms noise, 8 ps rms jitter, "
                << dj * 1e12 << " ps of bounce jitter; written by link_model from " << options.params
                << "\n# error_ratio left_s right_s\n";
        for (int exponent = 3; exponent <= 15; ++exponent) {
            double ber = std::pow(10.0, -exponent);
            WindowFigures window = sampling_window(link.pin(worst_pin), link.sample_after_launch(worst_pin, pin.bit_offset),
                                                   worst_phase, pin.threshold, 2e-3, 8e-12, dj, ber);
            bathtub << ber << ' ' << window.left_s << ' ' << window.right_s << '\n';
        }
        bathtub.close();
        if (!bathtub)
            throw std::runtime_error("cannot write " + bathtub_path);
    }
    std::fprintf(stderr, "window (estimate at 1e-12, 2 mV rms noise, 8 ps rms jitter, %.1f ps of bounce jitter): "
                 "%.3f UI at pin %d phase %d\n", dj * 1e12, worst, worst_pin, worst_phase);

    // pin 0's codes and read schedule, for the transistor lane
    const auto& pin0 = codes.pin[0];
    std::string path = options.out + "/trained.env";
    std::ofstream env(path);
    if (!env)
        throw std::runtime_error("cannot write " + path);
    env << "# pin 0's trained codes, written by link_model from " << options.params << "\n"
        << "coarse=" << (codes.strobe >> 4) << "\nfine=" << (codes.strobe & 15) << "\ndeskew=" << pin0.deskew << "\n";
    for (int k = 0; k < slicer_count; ++k)
        env << "sel" << k << "=" << pin0.threshold[static_cast<std::size_t>(k)] << "\n";
    env << "gate_position=" << codes.gate << "\nread_latency=" << pin0.latency << "\nbit_offset=" << pin0.bit_offset
        << "\n";
    env.close();
    if (!env)
        throw std::runtime_error("cannot write " + path);
    std::fprintf(stderr, "pin 0: strobe %d/%d, deskew %d, thresholds %d %d %d %d, gate %d, latency %d, offset %d\n",
                 codes.strobe >> 4, codes.strobe & 15, pin0.deskew, pin0.threshold[0], pin0.threshold[1],
                 pin0.threshold[2], pin0.threshold[3], codes.gate, pin0.latency, pin0.bit_offset);
    for (const auto& miss : isolated.misses)
        std::fprintf(stderr, "isolated read miss: %s\n", miss.c_str());
    for (const auto& miss : stream.misses)
        std::fprintf(stderr, "stream miss: %s\n", miss.c_str());
    return 0;
}

} // namespace

int main(int argc, char** argv)
{
    try {
        return run(argc, argv);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "link_model: %s\n%s", error.what(), usage);
        return 1;
    }
}
