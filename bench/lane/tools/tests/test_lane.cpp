#include "check.hpp"
#include "lane.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <string>
#include <vector>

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

// the tie lines of a code that go to `node`
std::vector<std::string> tied_to(const std::string& text, const std::string& node)
{
    std::vector<std::string> lines;
    std::size_t start = 0;
    while (start < text.size()) {
        std::size_t end = text.find('\n', start);
        std::string line = text.substr(start, end - start);
        if (line.find(" " + node + " ") != std::string::npos)
            lines.push_back(line);
        start = end + 1;
    }
    return lines;
}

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

TEST_CASE(offset_line_between_two_codes)
{
    OffsetLine line{0.296, -34 * mv, 0.328, -30 * mv};
    CHECK_NEAR(line.at(0.296), -34 * mv, 1e-12);
    CHECK_NEAR(line.at(0.312), -32 * mv, 1e-12);
    CHECK_NEAR(line.at(0.344), -28 * mv, 1e-12);
    OffsetLine same{0.3, -30 * mv, 0.3, -32 * mv};
    CHECK_NEAR(same.at(0.25), -31 * mv, 1e-12);
}

TEST_CASE(code_for_effective_threshold)
{
    std::vector<double> taps;
    for (int n = 0; n < 64; ++n)
        taps.push_back(0.16 + n * 4.5 * mv);
    // tap + offset = target lands at tap 324.7 mV, between codes 36 and 37, nearer 37; either order
    for (bool swapped : {false, true}) {
        OffsetLine line = swapped ? OffsetLine{0.328, -30 * mv, 0.296, -34 * mv} : OffsetLine{0.296, -34 * mv, 0.328, -30 * mv};
        CHECK(code_for_target(taps, line, 0.2943) == 37);
    }
    // an offset above the tap moves the code down
    CHECK(code_for_target(taps, OffsetLine{0.25, 9 * mv, 0.25, 9 * mv}, 0.25) == 18);
    CHECK(nearest_tap(taps, 0.25) == 20);
    CHECK_THROWS(code_for_target(taps, OffsetLine{0.3, -30 * mv, 0.3, -30 * mv}, 0.5));
    CHECK_THROWS(code_for_target(taps, OffsetLine{0.3, std::nan(""), 0.32, -30 * mv}, 0.3));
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

TEST_CASE(code_ties_lsb_first)
{
    // deskew code 13 is 01101
    std::string text = code_ties("dsk", 13, 5, "vdd_pin", "vssd");
    CHECK(text.find("rdsk0 dsk0 vdd_pin 1k\n") != std::string::npos);
    CHECK(text.find("rdsk1 dsk1 vssd 1k\n") != std::string::npos);
    CHECK(text.find("rdsk2 dsk2 vdd_pin 1k\n") != std::string::npos);
    CHECK(text.find("rdsk3 dsk3 vdd_pin 1k\n") != std::string::npos);
    CHECK(text.find("rdsk4 dsk4 vssd 1k\n") != std::string::npos);
    CHECK(text.find("dsk5") == std::string::npos);
    CHECK_THROWS(code_ties("dsk", 32, 5, "vdd_pin", "vssd"));
    CHECK_THROWS(code_ties("dsk", -1, 5, "vdd_pin", "vssd"));
}

TEST_CASE(one_hot_ties_decode)
{
    // code 41 is group 5, switch 1; swapped levels would raise l5 and h1
    std::string text = one_hot_ties("s1", 41, "vdd_pin", "vssd");
    auto high = tied_to(text, "vdd_pin");
    CHECK(high.size() == 2);
    CHECK(text.find("rs1l1 s1l1 vdd_pin 1k\n") != std::string::npos);
    CHECK(text.find("rs1h5 s1h5 vdd_pin 1k\n") != std::string::npos);
    CHECK(text.find("rs1l5 s1l5 vssd 1k\n") != std::string::npos);
    CHECK(text.find("rs1h1 s1h1 vssd 1k\n") != std::string::npos);
    CHECK(tied_to(text, "vssd").size() == 14);

    // the two ends of the range
    high = tied_to(one_hot_ties("s0", 0, "vdd_pin", "vssd"), "vdd_pin");
    CHECK(high.size() == 2 && high[0] == "rs0l0 s0l0 vdd_pin 1k" && high[1] == "rs0h0 s0h0 vdd_pin 1k");
    high = tied_to(one_hot_ties("s3", 63, "vdd_pin", "vssd"), "vdd_pin");
    CHECK(high.size() == 2 && high[0] == "rs3l7 s3l7 vdd_pin 1k" && high[1] == "rs3h7 s3h7 vdd_pin 1k");

    // a code the selector does not have
    CHECK_THROWS(one_hot_ties("s0", 64, "vdd_pin", "vssd"));
    CHECK_THROWS(one_hot_ties("s0", -1, "vdd_pin", "vssd"));
}

TEST_CASE(ramp_source_and_stop)
{
    write_ramp_source("ramp_good.inc", {{1e-9, 0.1}, {2e-9, 0.2}}, 4.5e-9);
    std::ifstream file("ramp_good.inc");
    std::string first, second;
    std::getline(file, first);
    std::getline(file, second);
    CHECK(first == "vdrv drive_dq 0 pwl(1e-09 0.1 2e-09 0.2)");
    CHECK(second == ".param ramp_stop=4.5e-09");
    CHECK_THROWS(write_ramp_source("ramp_bad.inc", {{1e-9, 0.1}, {5e-9, 0.2}}, 4.5e-9));
    CHECK_THROWS(write_ramp_source("ramp_empty.inc", {}, 4.5e-9));
}

TEST_CASE(energy_window_over_compared_stream_bits)
{
    std::vector<SentBit> sent = {{0, 0, 1e-9, 1, true},       {stream_read, 0, 10e-9, 1, false},
                                 {stream_read, 1, 11e-9, 0, true}, {stream_read, 2, 12e-9, 1, true},
                                 {stream_read, 3, 13e-9, 1, false}};
    EnergyWindow window = energy_window(sent, 0.5e-9, ui);
    CHECK_NEAR(window.from, 11.5e-9, 1e-15);
    CHECK_NEAR(window.to, 12.5e-9, 1e-15);
    CHECK_NEAR(window.length, 1e-9 + ui, 1e-15);
    sent.erase(sent.begin() + 1, sent.end());
    CHECK_THROWS(energy_window(sent, 0.5e-9, ui));
}

TEST_CASE(stimulus_end_in_half_tck)
{
    CHECK_NEAR(stimulus_end(100e-9, 90e-9, ui), 1.5, 1e-12);
    CHECK_NEAR(stimulus_end(100e-9, 101e-9, ui), 2.5, 1e-12);
    CHECK_NEAR(stimulus_end(100e-9, 104e-9, ui), 5.0, 1e-12);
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

// A segment run made by hand. Clocks sample every bit at launch + latency and run only while a
// read's gate is open, edge k of an opening sampling bit k - framing. The sampler input sits at
// 0.3 V +- 50 mV for the bit and +- 40 mV for the previous bit. The capture ring stores the decision
// of edge k at position k mod 24 on edge k + 1, and RCLK (every 5 ns from 2.7 ns) loads Q from the
// group that HSEL names, HSEL following the lane's read schedule.
struct SyntheticRead {
    int id;
    long first_index;
    double first_launch;
    std::vector<int> bits;
    long settle;
    long compared;
    bool gate = true;
};

const double rclk_first = 2.7e-9;
const double rclk_period = 5e-9;

struct SyntheticSegment {
    std::vector<SyntheticRead> reads;
    double latency = 1000 * ps;
    double vdd = 1.2;
    int framing = 1;          // edges before the one that samples bit 0
    int schedule_framing = 1; // what the read schedule takes it to be
    double th_offset[4] = {0, 0, 0, 0};
    int flip_read = -1;
    int flip_bit = -1;
    int drop_read = -1; // index of a scheduled ring read left out

    std::vector<SentBit> sent() const
    {
        std::vector<SentBit> bits;
        for (const auto& read : reads)
            for (std::size_t k = 0; k < read.bits.size(); ++k) {
                long position = static_cast<long>(k);
                bool compared = position >= read.settle && position < read.settle + read.compared;
                bits.push_back({read.id, read.first_index + position, read.first_launch + position * ui,
                                read.bits[k], compared});
            }
        return bits;
    }

    std::vector<GroupRead> schedule() const
    {
        auto all = ring_reads(sent(), ui, latency, schedule_framing, rclk_first, rclk_period);
        if (drop_read >= 0)
            all.erase(all.begin() + drop_read);
        return all;
    }

    Waveform build() const
    {
        auto bits = sent();
        auto plan = ring_reads(sent(), ui, latency, schedule_framing, rclk_first, rclk_period);
        const double step = 25 * ps;
        double stop = plan.back().rclk + rclk_period;
        std::vector<double> time;
        for (double t = 0; t < stop; t += step)
            time.push_back(t);
        std::vector<std::string> names = {"xpin.ck0", "xpin.ck1", "xpin.outp", "xpin.th0", "xpin.th1",
                                          "xpin.th2", "xpin.th3", "rclk",     "gate",     "hsel0",
                                          "hsel1"};
        for (int n = 0; n < 8; ++n)
            names.push_back("q" + std::to_string(n));
        std::vector<std::vector<double>> columns(names.size(), std::vector<double>(time.size(), 0));

        // gate openings and their clock edges: 2 UI of preamble edges, 3 of postamble
        struct Opening {
            double open, first_edge;
            long edges;
            const SyntheticRead* read;
        };
        std::vector<Opening> openings;
        for (const auto& read : reads) {
            if (!read.gate)
                continue;
            double first_edge = read.first_launch + latency - framing * ui;
            long edges = framing + static_cast<long>(read.bits.size()) + 3;
            openings.push_back({first_edge - 0.7 * ui, first_edge, edges, &read});
        }

        // ring contents: (store time, position, value)
        struct Store {
            double at;
            int position;
            int value;
        };
        std::vector<Store> stores;
        for (const auto& opening : openings)
            for (long k = 0; k + 1 < opening.edges; ++k) {
                long bit = k - framing;
                int value = 0;
                if (bit >= 0 && bit < static_cast<long>(opening.read->bits.size())) {
                    value = opening.read->bits[static_cast<std::size_t>(bit)];
                    if (opening.read->id == flip_read && bit == flip_bit)
                        value = 1 - value;
                }
                stores.push_back({opening.first_edge + (k + 1) * ui + 50 * ps, static_cast<int>(k % 24), value});
            }

        for (std::size_t n = 0; n < time.size(); ++n) {
            double t = time[n];
            for (const auto& opening : openings) {
                double since = t - opening.first_edge;
                if (t >= opening.open && since < opening.edges * ui + ui)
                    columns[8][n] = vdd;
                if (since >= 0 && since < opening.edges * ui) {
                    double phase = std::fmod(since, 2 * ui);
                    columns[0][n] = phase < ui ? vdd : 0;
                    columns[1][n] = phase >= ui ? vdd : 0;
                } else if (since >= opening.edges * ui && since < opening.edges * ui + 10 * ui) {
                    columns[1][n] = vdd; // CK1 rests high once the strobe stops
                }
            }
            double v = 0.3;
            for (std::size_t b = 0; b < bits.size(); ++b)
                if (std::fabs(t - bits[b].launch - latency) < ui / 2) {
                    bool first = b == 0 || bits[b - 1].read != bits[b].read;
                    int previous = first ? 0 : bits[b - 1].value;
                    v += (bits[b].value ? 50 * mv : -50 * mv) + (previous ? 40 * mv : -40 * mv);
                }
            columns[2][n] = v;
            columns[3][n] = 0.34 + th_offset[0];
            columns[4][n] = 0.26 + th_offset[1];
            columns[5][n] = 0.34 + th_offset[2];
            columns[6][n] = 0.26 + th_offset[3];

            // RCLK, HSEL from the schedule, and Q loaded 100 ps after each RCLK edge
            double since_rclk = std::fmod(t - rclk_first + 100 * rclk_period, rclk_period);
            columns[7][n] = t >= rclk_first && since_rclk < rclk_period / 2 ? vdd : 0;
            int group = 0;
            for (const auto& read : plan)
                if (t >= read.rclk - rclk_period / 2)
                    group = read.group;
            columns[9][n] = group & 1 ? vdd : 0;
            columns[10][n] = group & 2 ? vdd : 0;
            double loaded = t - 100 * ps - std::fmod(t - 100 * ps - rclk_first + 100 * rclk_period, rclk_period);
            if (loaded < rclk_first)
                continue;
            int loaded_group = 0;
            for (const auto& read : plan)
                if (loaded >= read.rclk - rclk_period / 2)
                    loaded_group = read.group;
            for (int b = 0; b < 8; ++b) {
                int value = 0;
                double latest = -1;
                for (const auto& store : stores)
                    if (store.position == 8 * loaded_group + b && store.at < loaded && store.at > latest) {
                        latest = store.at;
                        value = store.value;
                    }
                columns[11 + static_cast<std::size_t>(b)][n] = value ? vdd : 0;
            }
        }
        return Waveform(time, names, columns);
    }
};

std::vector<int> pattern(unsigned seed, std::size_t count)
{
    std::vector<int> bits;
    unsigned state = seed;
    for (std::size_t k = 0; k < count; ++k) {
        state = (state * 1103515245u + 12345u) & 0x7fffffffu;
        bits.push_back(static_cast<int>((state >> 16) & 1));
    }
    return bits;
}

const std::vector<int> burst = {1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0, 0, 1, 0, 1, 1};

// two isolated reads, the second 13 UI after the first's last bit as after a 4 tCK gap
SyntheticSegment isolated_segment()
{
    SyntheticSegment segment;
    segment.reads.push_back({0, 0, 8e-9, burst, 0, 16});
    segment.reads.push_back({1, 0, 8e-9 + 28 * ui, burst, 0, 16});
    return segment;
}

// a stream segment: 8 settle bits, `compared` compared bits from stream bit `first`, 2 tail bits
SyntheticSegment stream_segment(long first, long compared)
{
    auto whole = pattern(7, 200);
    SyntheticSegment segment;
    std::vector<int> bits(whole.begin() + (first - 8), whole.begin() + (first + compared + 2));
    segment.reads.push_back({stream_read, first - 8, 8e-9, bits, 8, compared});
    return segment;
}

LaneNames names()
{
    LaneNames n{"xpin.ck0", "xpin.ck1", "xpin.outp", "rclk", "gate", {}, {}, {"hsel0", "hsel1"}};
    for (int k = 0; k < 4; ++k)
        n.th.push_back("xpin.th" + std::to_string(k));
    for (int k = 0; k < 8; ++k)
        n.q.push_back("q" + std::to_string(k));
    return n;
}

SegmentResult evaluate(const SyntheticSegment& segment)
{
    return evaluate_segment(segment.build(), names(), segment.sent(), segment.schedule(), segment.vdd, ui,
                            segment.latency, rclk_period);
}

std::map<int, std::vector<int>> received(const SyntheticSegment& segment)
{
    return received_bits(segment.build(), names(), segment.sent(), segment.schedule(), segment.vdd,
                         segment.latency, rclk_period);
}

const std::vector<double> no_offsets(4, 0.0);

} // namespace

TEST_CASE(ring_reads_of_a_stream)
{
    // edge k at 9 ns + (k - 1) UI: one group every RCLK period, in turn, each inside its stable window
    SyntheticSegment segment = stream_segment(8, 80);
    auto reads = ring_reads(segment.sent(), ui, segment.latency, 1, rclk_first, rclk_period);
    long edges = 1 + 90;
    CHECK(reads.size() == static_cast<std::size_t>((edges + 7) / 8));
    for (std::size_t n = 0; n < reads.size(); ++n) {
        CHECK(reads[n].group == static_cast<int>(n % 3));
        CHECK_NEAR(std::remainder(reads[n].rclk - rclk_first, rclk_period), 0, 1e-15);
        double complete = 9e-9 + (std::min<double>(8.0 * n + 7, edges - 1) + 1 - 1) * ui + 0.25e-9;
        CHECK(reads[n].rclk >= complete && reads[n].rclk <= complete + 17 * ui);
        if (n > 0)
            CHECK_NEAR(reads[n].rclk - reads[n - 1].rclk, rclk_period, 1e-15);
    }
}

TEST_CASE(ring_reads_of_close_reads)
{
    // the first read's groups come before the second read rewrites them; an RCLK four times
    // slower finds no edge inside a stable window
    SyntheticSegment segment = isolated_segment();
    auto reads = ring_reads(segment.sent(), ui, segment.latency, 1, rclk_first, rclk_period);
    CHECK(reads.size() == 6);
    for (std::size_t n = 0; n < reads.size(); ++n)
        CHECK(reads[n].group == static_cast<int>(n % 3));
    double second = 8e-9 + 28 * ui + segment.latency;
    CHECK(reads[2].rclk < second + 16 * ui);
    CHECK(reads[3].rclk > second + 7 * ui);
    CHECK_THROWS(ring_reads(segment.sent(), ui, segment.latency, 1, rclk_first, 4 * rclk_period));
}

TEST_CASE(hsel_follows_the_schedule)
{
    std::vector<GroupRead> reads{{12.7e-9, 1}, {17.7e-9, 2}, {22.7e-9, 0}};
    std::string text = hsel_sources(reads, rclk_period, 1.2);
    CHECK(text.find("vhsel0 hsel0_drive 0 pwl(0 0 1.02e-08 0 1.03e-08 1.2 1.52e-08 1.2 1.53e-08 0)") != std::string::npos);
    CHECK(text.find("vhsel1 hsel1_drive 0 pwl(0 0 1.52e-08 0 1.53e-08 1.2 2.02e-08 1.2 2.03e-08 0)") != std::string::npos);
    CHECK(text.find("rhsel1 hsel1_drive hsel1 1k") != std::string::npos);
    CHECK_THROWS(hsel_sources({{2e-9, 1}}, rclk_period, 1.2));
}

TEST_CASE(ring_reads_file)
{
    std::vector<GroupRead> reads{{12.7e-9, 1}, {17.7e-9, 2}};
    write_ring_reads("reads_good.txt", reads, 21e-9);
    auto back = read_ring_reads("reads_good.txt");
    CHECK(back.size() == 2 && back[1].group == 2);
    CHECK_NEAR(back[0].rclk, 12.7e-9, 1e-18);
    for (const char* text : {"1e-8 3\n", "1e-8x 1\n", "2e-8 1\n1e-8 2\n", "1e-8\n", "# stop_s 1\n"}) {
        std::ofstream("reads_bad.txt") << text;
        CHECK_THROWS(read_ring_reads("reads_bad.txt"));
    }
    CHECK_THROWS(read_ring_reads("no_such_reads.txt"));
}

TEST_CASE(received_bits_by_ring_position)
{
    for (int framing : {1, 2}) {
        SyntheticSegment segment = isolated_segment();
        segment.framing = framing;
        auto bits = received(segment);
        CHECK(bits.size() == 2);
        for (int read : {0, 1})
            for (std::size_t k = 0; k < 16; ++k)
                CHECK(bits[read].at(k + static_cast<std::size_t>(framing)) == burst[k]);
    }
}

TEST_CASE(received_bits_needs_a_scheduled_rclk_and_hsel)
{
    SyntheticSegment segment = isolated_segment();
    auto wave = segment.build();
    auto reads = segment.schedule();
    auto shifted = reads;
    shifted[1].rclk += rclk_period / 2;
    CHECK_THROWS(received_bits(wave, names(), segment.sent(), shifted, segment.vdd, segment.latency, rclk_period));
    auto wrong = reads;
    wrong[1].group = (wrong[1].group + 1) % 3;
    CHECK_THROWS(received_bits(wave, names(), segment.sent(), wrong, segment.vdd, segment.latency, rclk_period));
}

TEST_CASE(two_reads_in_one_opening_fail)
{
    SyntheticSegment segment = isolated_segment();
    auto wave = segment.build();
    std::vector<double> gate(wave.rows(), segment.vdd);
    std::vector<std::vector<double>> columns;
    std::vector<std::string> wave_names = wave.names();
    for (const auto& name : wave_names)
        columns.push_back(name == "gate" ? gate : wave.column(name));
    Waveform open(wave.time(), wave_names, columns);
    CHECK_THROWS(received_bits(open, names(), segment.sent(), segment.schedule(), segment.vdd, segment.latency,
                               rclk_period));
}

TEST_CASE(lane_clean_run)
{
    std::vector<SegmentResult> segments{evaluate(isolated_segment()), evaluate(stream_segment(8, 40)),
                                        evaluate(stream_segment(48, 40))};
    LaneFigures figures = merge_segments(segments, no_offsets, 4);
    CHECK(figures.framing == 1);
    CHECK(figures.bits == 32 + 80);
    CHECK(figures.stream_bits == 80);
    CHECK(figures.isolated_reads == 2);
    CHECK(figures.isolated_bits == 16);
    CHECK(figures.read_errors == 0);
    CHECK(figures.errors == 0);
    CHECK(figures.burst_bit0_errors == 0);
    CHECK_NEAR(figures.inner_eye, 100 * mv, 0.5 * mv);
}

TEST_CASE(lane_framing_found_off_schedule)
{
    // the clocks take bit 0 one edge later than the schedule assumes, and every bit still arrives
    std::vector<SyntheticSegment> runs{isolated_segment(), stream_segment(8, 40)};
    std::vector<SegmentResult> segments;
    for (auto& run : runs) {
        run.framing = 2;
        segments.push_back(evaluate(run));
    }
    LaneFigures figures = merge_segments(segments, no_offsets, 4);
    CHECK(figures.framing == 2);
    CHECK(figures.errors == 0 && figures.isolated_bits == 16);
}

TEST_CASE(lane_counts_a_wrong_bit_in_either_segment)
{
    for (int which : {1, 2}) {
        SyntheticSegment first = stream_segment(8, 40), second = stream_segment(48, 40);
        SyntheticSegment& broken = which == 1 ? first : second;
        broken.flip_read = stream_read;
        broken.flip_bit = 20;
        LaneFigures figures = merge_segments({evaluate(isolated_segment()), evaluate(first), evaluate(second)},
                                             no_offsets, 4);
        CHECK(figures.errors == 1);
        CHECK(figures.wrong.size() == 1 && figures.wrong[0] == (which == 1 ? "2:20" : "2:60"));
        CHECK(figures.read_errors == 0);
        CHECK(figures.framing == 1);
    }
}

TEST_CASE(lane_counts_bit0_of_a_read)
{
    SyntheticSegment segment = isolated_segment();
    segment.flip_read = 1;
    segment.flip_bit = 0;
    LaneFigures figures = merge_segments({evaluate(segment), evaluate(stream_segment(8, 40))}, no_offsets, 4);
    CHECK(figures.burst_bit0_errors == 1);
    CHECK(figures.read_errors == 1);
}

TEST_CASE(lane_read_lost_whole)
{
    // the second read's gate never opens: 16 errors, and its count of bits is the smaller
    SyntheticSegment segment = isolated_segment();
    segment.reads[1].gate = false;
    LaneFigures figures = merge_segments({evaluate(segment), evaluate(stream_segment(8, 40))}, no_offsets, 4);
    CHECK(figures.isolated_bits == 0);
    CHECK(figures.read_errors == 16);
    CHECK(figures.burst_bit0_errors == 1);
}

TEST_CASE(lane_group_never_read)
{
    // without the read of the first read's middle group, its bits 7 to 14 never reach Q
    SyntheticSegment segment = isolated_segment();
    segment.drop_read = 1;
    LaneFigures figures = merge_segments({evaluate(segment), evaluate(stream_segment(8, 40))}, no_offsets, 4);
    CHECK(figures.isolated_bits == 8);
    CHECK(figures.read_errors == 8);
    CHECK(figures.wrong.size() == 8 && figures.wrong[0] == "0:7 lost");
    CHECK(figures.errors == 8);
}

TEST_CASE(lane_segments_must_not_overlap_or_leave_gaps)
{
    auto isolated = evaluate(isolated_segment());
    CHECK_THROWS(merge_segments({isolated, evaluate(stream_segment(8, 40)), evaluate(stream_segment(40, 40))},
                                no_offsets, 4));
    CHECK_THROWS(merge_segments({isolated, evaluate(stream_segment(8, 40)), evaluate(stream_segment(50, 40))},
                                no_offsets, 4));
    CHECK_THROWS(merge_segments({isolated, isolated, evaluate(stream_segment(8, 40))}, no_offsets, 4));
}

TEST_CASE(lane_eye_against_effective_threshold)
{
    // one tap 15 mV high reads a 70 mV eye on its slicer; an offset of -15 mV puts it back at 100 mV
    for (int slicer : {0, 3}) {
        SyntheticSegment isolated = isolated_segment(), stream = stream_segment(8, 80);
        isolated.th_offset[slicer] = 15 * mv;
        stream.th_offset[slicer] = 15 * mv;
        std::vector<SegmentResult> segments{evaluate(isolated), evaluate(stream)};
        LaneFigures figures = merge_segments(segments, no_offsets, 4);
        CHECK_NEAR(figures.inner_eye, 70 * mv, 0.5 * mv);
        CHECK(figures.worst_slicer == slicer);
        std::vector<double> offsets(4, 0.0);
        offsets[static_cast<std::size_t>(slicer)] = -15 * mv;
        CHECK_NEAR(merge_segments(segments, offsets, 4).inner_eye, 100 * mv, 0.5 * mv);
        offsets[static_cast<std::size_t>(slicer)] = -30 * mv;
        CHECK_NEAR(merge_segments(segments, offsets, 4).inner_eye, 70 * mv, 0.5 * mv);
    }
}

TEST_CASE(lane_missing_column_fails)
{
    SyntheticSegment segment = isolated_segment();
    for (int broken = 0; broken < 3; ++broken) {
        LaneNames bad = names();
        (broken == 0 ? bad.rclk : broken == 1 ? bad.gate : bad.hsel[1]) = "no_such_node";
        CHECK_THROWS(evaluate_segment(segment.build(), bad, segment.sent(), segment.schedule(), segment.vdd, ui,
                                      segment.latency, rclk_period));
    }
}

TEST_CASE(gate_windows_of_close_reads)
{
    // reads 4 tCK apart from data end to data start: the gate closes for three steps between them
    std::vector<SentBit> sent;
    for (int read = 0; read < 2; ++read)
        for (long k = 0; k < 16; ++k)
            sent.push_back({read, k, 10e-9 + read * 24 * ui + k * ui, 0, true});
    auto windows = gate_windows(sent, ui, 1.4e-9);
    CHECK(windows.size() == 2);
    CHECK_NEAR(windows[0].open, 10e-9 - 4 * ui + 1.4e-9 + ui - 0.3e-9, ui / 2 + 1e-15);
    double closed = windows[1].open - windows[0].close;
    CHECK(closed > 1.5 * ui && closed < 3.5 * ui);

    // the same reads one tCK apart keep the gate open
    for (auto& bit : sent)
        if (bit.read == 1)
            bit.launch -= 6 * ui;
    CHECK(gate_windows(sent, ui, 1.4e-9).size() == 1);
}

TEST_CASE(gate_loads_cover_every_change)
{
    for (long gap : {3L, 12L}) {
        std::vector<GateWindow> windows{{20 * ui, 40 * ui}, {(40 + gap) * ui, (70 + gap) * ui}};
        auto loads = gate_loads(windows, ui);
        CHECK(loads.size() == (gap == 3 ? 3u : 4u));
        // replay: GATE follows GPATk from t0 + (k + 2) UI and holds GPAT7 after it
        for (long step = 10; step < 90 + gap; ++step) {
            int gate = 0;
            for (const auto& load : loads) {
                long t0 = std::lround(load.t0 / ui);
                CHECK(t0 % 2 == 0);
                if (step >= t0 + 2)
                    gate = load.pattern[std::min<long>(step - t0 - 2, 7)];
            }
            bool open = (step >= 20 && step < 40) || (step >= 40 + gap && step < 70 + gap);
            CHECK(gate == (open ? 1 : 0));
        }
    }
    CHECK_THROWS(gate_loads({{2 * ui, 10 * ui}}, ui));
    CHECK_THROWS(gate_loads({{20 * ui, 30 * ui}, {25 * ui, 40 * ui}}, ui));
}

TEST_CASE(gate_sources_hold_load_from_the_start)
{
    GateLoad first{10 * ui, {0, 1, 1, 1, 1, 1, 1, 1}}, second{40 * ui, {1, 1, 1, 0, 0, 0, 0, 0}};
    std::string text = gate_sources({first, second}, ui, 1.2);
    auto line = [&](const std::string& name) {
        auto at = text.find(name);
        CHECK(at != std::string::npos);
        return text.substr(at, text.find('\n', at) - at);
    };
    // LOAD high at 0, low after the first load, one pulse around the second
    CHECK(line("vload").find("pwl(0 1.2 6.4e-09 1.2 6.5e-09 0 2.39e-08 0 2.4e-08 1.2 2.515e-08 1.2 2.525e-08 0)")
          != std::string::npos);
    CHECK(line("vgpat0").find("pwl(0 0 2.35e-08 0 2.36e-08 1.2)") != std::string::npos);
    CHECK(line("vgpat3").find("pwl(0 0 4.75e-09 0 4.85e-09 1.2 2.35e-08 1.2 2.36e-08 0)") != std::string::npos);
}

TEST_CASE(threshold_ramp_windows)
{
    // OUTP = 2 PAD: windows of 40 mV at 4 mV a cycle take ten cycles after a settling cycle
    Transfer transfer({0.0, 0.3}, {0.0, 0.6});
    auto apart = threshold_ramp(transfer, {0.35, 0.25}, 30e-3, 10e-3, 4e-3, 1.25e-9, 2.5e-9);
    CHECK(apart.size() == 6);
    CHECK_NEAR(apart[1].time, 3.75e-9, 1e-15);
    CHECK_NEAR(apart[1].input, 0.11, 1e-9);
    CHECK_NEAR(apart[2].time, 3.75e-9 + 10 * 1.25e-9, 1e-15);
    CHECK_NEAR(apart[2].input, 0.13, 1e-9);
    CHECK_NEAR(apart[5].input, 0.18, 1e-9);

    // overlapping windows are swept as one
    auto joined = threshold_ramp(transfer, {0.25, 0.27}, 30e-3, 10e-3, 4e-3, 1.25e-9, 2.5e-9);
    CHECK(joined.size() == 3);
    CHECK_NEAR(joined[2].input, 0.14, 1e-9);
    CHECK_THROWS(threshold_ramp(transfer, {0.59}, 30e-3, 20e-3, 4e-3, 1.25e-9, 2.5e-9));
}

TEST_CASE(slicer_decisions_from_latches)
{
    // a ramp from 0.25 to 0.35 V over 40 cycles; slicer k decides 1 above 0.29 + 0.01 k
    const double tck = 2 * ui, step = 10 * ps, stop = 40 * tck;
    std::vector<double> time;
    for (double t = 0; t < stop; t += step)
        time.push_back(t);
    std::vector<std::string> names = {"ck0", "ck1", "outp", "th0", "th1", "th2", "th3", "q0", "q1", "q2", "q3"};
    std::vector<std::vector<double>> columns(names.size(), std::vector<double>(time.size(), 0));
    for (std::size_t n = 0; n < time.size(); ++n) {
        double t = time[n];
        double phase = std::fmod(t + tck - 100 * ps, tck);
        columns[0][n] = phase < ui ? 1.2 : 0;
        columns[1][n] = phase >= ui ? 1.2 : 0;
        columns[2][n] = 0.25 + 0.1 * t / stop;
        for (int k = 0; k < 4; ++k) {
            columns[3 + k][n] = 0.3;
            // the latch shows the decision taken at the last rising edge of its clock
            double since = std::fmod(t - 100 * ps - (k < 2 ? 0 : ui) + 2 * tck, tck);
            double decided_at = t - since;
            double level = 0.25 + 0.1 * decided_at / stop;
            columns[7 + k][n] = decided_at > 0 && level > 0.29 + 0.01 * k ? 1.2 : 0;
        }
    }
    Waveform wave(time, names, columns);
    LaneNames lane{"ck0", "ck1", "outp", "", "", {"th0", "th1", "th2", "th3"}, {}, {}};
    auto decisions = slicer_decisions(wave, lane, {"q0", "q1", "q2", "q3"}, 1.2, ui, 1e-9);
    for (std::size_t k = 0; k < 4; ++k) {
        CHECK(decisions[k].size() > 30);
        ThresholdFit fit = effective_threshold(decisions[k]);
        CHECK_NEAR(fit.threshold, 0.29 + 0.01 * static_cast<double>(k), 2e-3);
        CHECK_NEAR(fit.offset, fit.threshold - 0.3, 1e-12);
        CHECK(fit.disagreements == 0);
    }
}

int main(int argc, char** argv) { return check::run(argc, argv); }
