#include "check.hpp"
#include "lane.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>

using namespace lichen;

namespace {

const double ps = 1e-12;
const double mv = 1e-3;
const double ui = 625 * ps;

Pulse pulse_from(const std::vector<double>& cursor_values, double t0)
{
    // piecewise linear through cursor values placed a UI apart from t0
    Pulse pulse;
    pulse.baseline = 0;
    pulse.time.push_back(t0 - 3 * ui);
    pulse.volts.push_back(0);
    for (std::size_t k = 0; k < cursor_values.size(); ++k) {
        pulse.time.push_back(t0 + static_cast<double>(k) * ui - 2 * ui);
        pulse.volts.push_back(cursor_values[k]);
    }
    pulse.time.push_back(pulse.time.back() + 3 * ui);
    pulse.volts.push_back(0);
    return pulse;
}

// h[-2] .. h[8]
const std::vector<double> known = {0, 10 * mv, 150 * mv, 60 * mv, 20 * mv, 0, 0, 0, 0, 0, 0};

} // namespace

TEST_CASE(cursors_and_centres)
{
    Pulse pulse = pulse_from(known, 1000 * ps);
    Cursors c = cursors(pulse, 1000 * ps, ui, 2, 8);
    CHECK_NEAR(c[0], 150 * mv, 1e-9);
    CHECK_NEAR(c[1], 60 * mv, 1e-9);
    CHECK_NEAR(c[-1], 10 * mv, 1e-9);
    CHECK_NEAR(dfe_eye(c), 120 * mv, 1e-9);
    CHECK_NEAR(conditional_centre(c, 5 * mv, 1), 155 * mv, 1e-9);
    CHECK_NEAR(conditional_centre(c, 5 * mv, 0), 95 * mv, 1e-9);
}

TEST_CASE(dfe_eye_counts_negative_cursors)
{
    std::vector<double> values = known;
    values[4] = -20 * mv;
    Cursors c = cursors(pulse_from(values, 1000 * ps), 1000 * ps, ui, 2, 8);
    CHECK_NEAR(dfe_eye(c), 120 * mv, 1e-9);
    CHECK_NEAR(conditional_centre(c, 0, 1), 60 * mv + 70 * mv, 1e-9);
}

TEST_CASE(sampling_time_at_widest_eye)
{
    Pulse symmetric = pulse_from({0, 0, 200 * mv, 0, 0, 0, 0, 0, 0, 0, 0}, 1000 * ps);
    CHECK_NEAR(best_sampling_time(symmetric, ui, 1 * ps), 1000 * ps, 1.01 * ps);

    // the same pulse arriving 100 ps later is sampled 100 ps later
    Pulse late = pulse_from({0, 0, 200 * mv, 0, 0, 0, 0, 0, 0, 0, 0}, 1100 * ps);
    CHECK_NEAR(best_sampling_time(late, ui, 1 * ps), 1100 * ps, 1.01 * ps);
}

TEST_CASE(sampling_time_needs_a_pulse)
{
    Pulse flat = pulse_from({0, 0, -10 * mv, 0, 0, 0, 0, 0, 0, 0, 0}, 1000 * ps);
    CHECK_THROWS(best_sampling_time(flat, ui, 1 * ps));
}

TEST_CASE(transfer_curve)
{
    Transfer transfer({0.0, 0.1, 0.2, 0.3}, {0.1, 0.2, 0.4, 0.5});
    CHECK_NEAR(transfer(0.15), 0.3, 1e-12);
    CHECK_NEAR(transfer(0.0), 0.1, 1e-12);
    CHECK_THROWS(transfer(0.31));
    CHECK_THROWS(Transfer({0.0, 0.1}, {0.5, 0.4}));
    CHECK_THROWS(Transfer({0.1, 0.0}, {0.1, 0.2}));
    CHECK_THROWS(Transfer({0.0}, {0.1}));
}

TEST_CASE(nearest_tap_both_sides)
{
    std::vector<double> taps;
    for (int n = 0; n < 64; ++n)
        taps.push_back(0.165 + n * 4.3 * mv);
    CHECK(nearest_tap(taps, 0.165 + 10.4 * 4.3 * mv) == 10);
    CHECK(nearest_tap(taps, 0.165 + 10.6 * 4.3 * mv) == 11);
    CHECK(nearest_tap(taps, taps.back()) == 63);
    CHECK_THROWS(nearest_tap(taps, 0.1));
    std::swap(taps[3], taps[4]);
    CHECK_THROWS(nearest_tap(taps, 0.2));
}

TEST_CASE(strobe_code_nearest_target)
{
    std::vector<double> coarse;
    for (int c = 0; c < 16; ++c)
        coarse.push_back(500 * ps + c * 80 * ps);
    StrobeCode code = choose_strobe_code(coarse, 75 * ps, {1000 * ps});
    CHECK(code.coarse == 6);
    CHECK(code.fine == 4);
    CHECK_NEAR(code.delay, 1000 * ps, 1 * ps);

    // of two targets, the one a code can reach more closely wins
    code = choose_strobe_code(coarse, 75 * ps, {100 * ps, 1900 * ps});
    CHECK_NEAR(code.target, 1900 * ps, 1e-15);
    CHECK(code.coarse == 15);
    CHECK_THROWS(choose_strobe_code({1, 2, 3}, 75 * ps, {1000 * ps}));
    CHECK_THROWS(choose_strobe_code(coarse, 75 * ps, {}));
}

TEST_CASE(energy_shares_the_strobe_path)
{
    CHECK_NEAR(energy_per_bit(1e-3, 1.6e-3, 16, 1.6e9), 0.6875e-12, 1e-17);
    CHECK_NEAR(energy_per_bit(1.6e-3, 1e-3, 16, 1.6e9), 1.0390625e-12, 1e-17);
    CHECK_THROWS(energy_per_bit(-1e-3, 1e-3, 16, 1.6e9));
    CHECK_THROWS(energy_per_bit(1e-3, 1e-3, 0, 1.6e9));
}

TEST_CASE(schedule_reading)
{
    {
        std::ofstream file("schedule_good.txt");
        file << "# read index launch value kind\n0 0 2e-9 1 c\n0 1 2.625e-9 0 c\n1 0 3e-8 1 s\n";
    }
    auto bits = read_schedule("schedule_good.txt");
    CHECK(bits.size() == 3);
    CHECK(bits[1].value == 0 && bits[1].compared);
    CHECK(!bits[2].compared && bits[2].read == 1);

    {
        std::ofstream file("schedule_bad.txt");
        file << "0 0 2e-9 2 c\n";
    }
    CHECK_THROWS(read_schedule("schedule_bad.txt"));
    {
        std::ofstream file("schedule_garbled.txt");
        file << "0 0 2e-9x 1 c\n";
    }
    CHECK_THROWS(read_schedule("schedule_garbled.txt"));
    {
        std::ofstream file("schedule_order.txt");
        file << "0 0 3e-9 1 c\n0 1 2e-9 0 c\n";
    }
    CHECK_THROWS(read_schedule("schedule_order.txt"));
    CHECK_THROWS(read_schedule("no_such_schedule.txt"));
}

namespace {

// A lane run made by hand: two reads, clocks sampling every bit at launch + latency, sampler input
// at 0.3 V +- 50 mV for the bit and +- 40 mV for the previous bit, words on RCLK three bits late.
struct SyntheticLane {
    std::vector<SentBit> sent;
    double latency = 1000 * ps;
    double vdd = 1.2;
    int framing = 3;
    double th_offset[4] = {0, 0, 0, 0};
    int flip_word = -1;

    Waveform build() const
    {
        const double step = 25 * ps, stop = 70e-9;
        std::vector<double> time;
        for (double t = 0; t < stop; t += step)
            time.push_back(t);
        std::vector<std::string> names = {"xpin.ck0", "xpin.ck1", "xpin.outp", "xpin.th0", "xpin.th1",
                                          "xpin.th2", "xpin.th3", "rclk"};
        for (int n = 0; n < 8; ++n)
            names.push_back("q" + std::to_string(n));
        std::vector<std::vector<double>> columns(names.size(), std::vector<double>(time.size(), 0));

        double t0 = 2e-9 + latency;
        std::vector<std::vector<int>> streams(2);
        for (int read = 0; read < 2; ++read) {
            streams[read].assign(static_cast<std::size_t>(framing), 0);
            for (const auto& bit : sent)
                if (bit.read == read)
                    streams[read].push_back(bit.value);
        }
        double word_base[2] = {3e-9, 33e-9};
        std::size_t words[2] = {2, 6};

        for (std::size_t n = 0; n < time.size(); ++n) {
            double t = time[n];
            double phase = std::fmod(t - t0 + 100 * ui, 2 * ui);
            columns[0][n] = phase < ui - step / 2 ? vdd : 0;
            columns[1][n] = phase >= ui - step / 2 && phase < 2 * ui - step / 2 ? vdd : 0;
            double v = 0.3;
            for (std::size_t b = 0; b < sent.size(); ++b)
                if (std::fabs(t - sent[b].launch - latency) < ui / 2) {
                    int previous = sent[b].index == 0 ? 0 : sent[b - 1].value;
                    v += (sent[b].value ? 50 * mv : -50 * mv) + (previous ? 40 * mv : -40 * mv);
                }
            columns[2][n] = v;
            columns[3][n] = 0.34 + th_offset[0];
            columns[4][n] = 0.26 + th_offset[1];
            columns[5][n] = 0.34 + th_offset[2];
            columns[6][n] = 0.26 + th_offset[3];
            for (int read = 0; read < 2; ++read)
                for (std::size_t j = 0; j < words[read]; ++j) {
                    double edge = word_base[read] + j * 5e-9;
                    if (t >= edge && t < edge + 2.5e-9)
                        columns[7][n] = vdd;
                    if (t > edge - 2.5e-9 && t <= edge + 2.5e-9)
                        for (int q = 0; q < 8; ++q) {
                            std::size_t at = j * 8 + static_cast<std::size_t>(q);
                            int bit = at < streams[read].size() ? streams[read][at] : 0;
                            if (read == 1 && static_cast<int>(j) == flip_word && q == 2)
                                bit = 1 - bit;
                            columns[8 + q][n] = bit ? vdd : 0;
                        }
                }
        }
        return Waveform(time, names, columns);
    }
};

SyntheticLane synthetic()
{
    SyntheticLane lane;
    auto bits0 = std::vector<int>{1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0, 0, 1, 0, 1, 1};
    for (long k = 0; k < 16; ++k)
        lane.sent.push_back({0, k, 2e-9 + k * ui, bits0[static_cast<std::size_t>(k)], true});
    unsigned state = 5;
    for (long k = 0; k < 48; ++k) {
        state = (state * 1103515245u + 12345u) & 0x7fffffffu;
        lane.sent.push_back({1, k, 32e-9 + k * ui, static_cast<int>((state >> 16) & 1), k >= 8});
    }
    return lane;
}

LaneNames names()
{
    LaneNames n{"xpin.ck0", "xpin.ck1", "xpin.outp", "rclk", {}, {}};
    for (int k = 0; k < 4; ++k)
        n.th.push_back("xpin.th" + std::to_string(k));
    for (int k = 0; k < 8; ++k)
        n.q.push_back("q" + std::to_string(k));
    return n;
}

} // namespace

TEST_CASE(lane_clean_run)
{
    SyntheticLane lane = synthetic();
    LaneFigures figures = evaluate_lane(lane.build(), names(), lane.sent, lane.vdd, ui, lane.latency);
    CHECK(figures.framing == 3);
    CHECK(figures.errors == 0);
    CHECK(figures.burst_bits_captured == 13);
    CHECK(figures.bits == 13 + 37);
    CHECK(figures.burst_bit0_errors == 0);
    CHECK_NEAR(figures.inner_eye, 100 * mv, 0.5 * mv);
}

TEST_CASE(lane_counts_a_wrong_word_bit)
{
    SyntheticLane lane = synthetic();
    lane.flip_word = 3;
    LaneFigures figures = evaluate_lane(lane.build(), names(), lane.sent, lane.vdd, ui, lane.latency);
    CHECK(figures.errors == 1);
    CHECK(figures.framing == 3);
}

TEST_CASE(lane_eye_against_threshold_in_use)
{
    // one threshold 15 mV high: its slicer's eye is 70 mV and it is the worst, whichever it is
    for (int slicer : {0, 3}) {
        SyntheticLane lane = synthetic();
        lane.th_offset[slicer] = 15 * mv;
        LaneFigures figures = evaluate_lane(lane.build(), names(), lane.sent, lane.vdd, ui, lane.latency);
        CHECK_NEAR(figures.inner_eye, 70 * mv, 0.5 * mv);
        CHECK(figures.worst_slicer == slicer);
    }
}

TEST_CASE(lane_missing_column_fails)
{
    SyntheticLane lane = synthetic();
    LaneNames bad = names();
    bad.rclk = "no_such_clock";
    CHECK_THROWS(evaluate_lane(lane.build(), bad, lane.sent, lane.vdd, ui, lane.latency));
}

int main(int argc, char** argv) { return check::run(argc, argv); }
