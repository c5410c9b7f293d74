// Logic bench: the Verilated training logic closing its loops around the link model

#include "session.hpp"

#include <array>
#include <cmath>
#include <cstdio>
#include <functional>
#include <string>
#include <vector>

using namespace lichen::model;

namespace {

constexpr long train_limit = 12000; // past the 8000-cycle watchdog, so that its flag is seen

struct Bench {
    std::vector<std::string> misses;
    int checks = 0;

    void expect(bool condition, const std::string& what)
    {
        ++checks;
        std::fprintf(stderr, "%s: %s\n", condition ? "pass" : "MISS", what.c_str());
        if (!condition)
            misses.push_back(what);
    }
};

std::string describe(const ReadCheck& check)
{
    std::string text = std::to_string(check.reads) + " reads, " + std::to_string(check.words_received) + " words";
    for (std::size_t n = 0; n < check.misses.size() && n < 4; ++n)
        text += "; " + check.misses[n];
    return text;
}

// The trained ±h1 codes against the model's conditional-eye centres on a stream of 15 reads from
// its first bit, within 4 ladder steps. A checker that counted the wrong class (R3) collapses the h1
// split of about 9 steps, and the bound is half of that, because the strobe and deskew are
// recentred after the threshold search and move the eye that the search saw by up to 3 steps.
void threshold_centres(Bench& bench, Link& link, const Codes& codes, const std::string& corner)
{
    std::vector<long> commands;
    for (long r = 0; r < 15; ++r)
        commands.push_back(2 * r);
    controller_reads(link, commands);
    auto samples = link.stream_samples(0, 1, 240);
    const Pin& pin = link.pin(0);
    for (int slicer = 0; slicer < slicer_count; ++slicer) {
        int phase = slicer / 2, previous = slicer % 2 == 0 ? 1 : 0;
        double lowest_one = 1e9, highest_zero = -1e9;
        for (const auto& s : samples) {
            if (s.phase != phase || s.previous != previous)
                continue;
            double v = pin.outp_at(s.time);
            if (s.value)
                lowest_one = std::min(lowest_one, v);
            else
                highest_zero = std::max(highest_zero, v);
        }
        double centre = (lowest_one + highest_zero) / 2;
        int code = codes.pin[0].threshold[static_cast<std::size_t>(slicer)];
        double step = (link.params().taps.back() - link.params().taps.front()) / 63;
        double error = pin.threshold(slicer, code) - centre;
        char text[160];
        std::snprintf(text, sizeof text, "%s: pin 0 slicer %d code %d is %.1f mV from its conditional-eye centre",
                      corner.c_str(), slicer, code, error * 1e3);
        bench.expect(std::fabs(error) <= 4 * step, text);
    }
}

void corner_cases(Bench& bench, const std::string& corner, const Params& params)
{
    Link link(params, Scenario{}, make_verilated_logic());
    TrainResult trained = train(link, train_limit);
    char text[200];
    std::snprintf(text, sizeof text, "%s: training from reset ends done (%.2f us, step %d)", corner.c_str(),
                  trained.microseconds(), trained.failed_step);
    bench.expect(trained.done && !trained.timeout, text);
    bench.expect(!trained.framing_error, corner + ": no framing error after training");
    Codes codes = read_codes(link);
    std::fprintf(stderr, "%s: strobe %d/%d, gate %d, pin 0 deskew %d, latency %d, offset %d, thresholds %d %d %d %d\n",
                 corner.c_str(), codes.strobe >> 4, codes.strobe & 15, codes.gate, codes.pin[0].deskew,
                 codes.pin[0].latency, codes.pin[0].bit_offset, codes.pin[0].threshold[0], codes.pin[0].threshold[1],
                 codes.pin[0].threshold[2], codes.pin[0].threshold[3]);

    auto isolated = controller_reads(link, {0, 10});
    bench.expect(isolated.misses.empty() && isolated.reads == 2, corner + ": isolated reads, " + describe(isolated));
    auto gap = controller_reads(link, {0, 3, 6});
    bench.expect(gap.misses.empty() && gap.reads == 3, corner + ": reads after the shortest gap, " + describe(gap));
    std::vector<long> seamless;
    for (long r = 0; r < 8; ++r)
        seamless.push_back(2 * r);
    auto stream = controller_reads(link, seamless);
    bench.expect(stream.misses.empty() && stream.reads == 8, corner + ": seamless stream, " + describe(stream));

    if (corner == "slow")
        threshold_centres(bench, link, codes, corner);

    // A gate one cycle late must be rejected (R2). The trained gate opens in the first half of the
    // static preamble, so 2 steps later it opens while the toggling preamble is high, which makes a
    // runt first edge that may still sample bit 0; that case is printed and not judged. 3 steps
    // later it opens after the preamble's falling edge, so the preamble's edge pair is lost.
    link.write_register(reg::gate, static_cast<std::uint32_t>(codes.gate + 2));
    std::fprintf(stderr, "note: %s: a gate 2 steps late (runt first edge) is %s by the check\n", corner.c_str(),
                 check_fails(link, 400) ? "rejected" : "passed");
    link.write_register(reg::gate, static_cast<std::uint32_t>(codes.gate + 3));
    bench.expect(check_fails(link, 400), corner + ": a gate that misses the preamble's toggling cycle is rejected");
    link.write_register(reg::gate, static_cast<std::uint32_t>(codes.gate));
    bench.expect(!check_fails(link, 400), corner + ": the trained gate passes the same check");

    auto changes = link.code_changes_while_open();
    std::string first = changes.empty() ? "" : " (first at cycle " + std::to_string(changes.front().cycle) + ": "
                                                   + changes.front().what + ")";
    bench.expect(changes.empty(), corner + ": no code changes with the gate open, " + std::to_string(changes.size())
                                      + " seen" + first);
}

} // namespace

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::fprintf(stderr, "usage: logic_bench TT_PARAMS SLOW_PARAMS FAST_PARAMS\n");
        return 1;
    }
    try {
        Bench bench;
        const char* names[3] = {"tt", "slow", "fast"};
        std::vector<Params> corners;
        for (int c = 0; c < 3; ++c)
            corners.push_back(Params::read(argv[c + 1]));
        for (int c = 0; c < 3; ++c)
            corner_cases(bench, names[c], corners[static_cast<std::size_t>(c)]);

        // a slicer 70 mV off, inside its trim range, must still train (training order)
        {
            Scenario off;
            off.extra_offset[5][0] = 70e-3;
            Link link(corners[0], off, make_verilated_logic());
            TrainResult trained = train(link, train_limit);
            bench.expect(trained.done, "tt: training with pin 5's Vref+h1 slicer 70 mV off ends done");
            auto stream = controller_reads(link, {0, 2, 4, 6});
            bench.expect(stream.misses.empty(), "tt: reads after training with a slicer 70 mV off, " + describe(stream));
        }

        // pin 0's codes must not depend on the other pins' seeds (R8)
        {
            std::array<Codes, 2> codes;
            for (unsigned seed = 1; seed <= 2; ++seed) {
                Scenario seeded;
                seeded.skew_seed = seed;
                Link link(corners[0], seeded, make_verilated_logic());
                train(link, train_limit);
                codes[seed - 1] = read_codes(link);
            }
            const auto& a = codes[0].pin[0];
            const auto& b = codes[1].pin[0];
            bench.expect(codes[0].strobe == codes[1].strobe && codes[0].gate == codes[1].gate && a.deskew == b.deskew
                             && a.threshold == b.threshold && a.latency == b.latency && a.bit_offset == b.bit_offset,
                         "tt: pin 0's codes are the same with other seeds for pins 1 to 15");
        }

        // a channel beyond reach must end in the time-out flag
        int unreachable_timeout = 0;
        {
            Scenario lossy;
            lossy.pulse_scale = 0.02;
            Link link(corners[0], lossy, make_verilated_logic());
            TrainResult trained = train(link, train_limit);
            unreachable_timeout = trained.timeout && !trained.done ? 1 : 0;
            bench.expect(unreachable_timeout == 1, "tt: a channel at 2 % of its pulse ends training in the time-out flag");
        }

        std::fprintf(stderr, "%d checks, %zu missed\n", bench.checks, bench.misses.size());
        for (const auto& miss : bench.misses)
            std::fprintf(stderr, "missed: %s\n", miss.c_str());
        std::printf("failures = %zu\n", bench.misses.size());
        std::printf("unreachable_timeout = %d\n", unreachable_timeout);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 1;
    }
}
