// First codes from the lane's characterisation, and the lane's own figures
#pragma once

#include "eye.hpp"
#include "threshold.hpp"
#include "waveform.hpp"

#include <cstddef>
#include <map>
#include <string>
#include <vector>

namespace lichen {

// Bits as the DRAM sends them, from bench/stim's schedule.txt. Reads 0 and 1 are the isolated
// reads and read 2 is the stream, whose index counts from the start of the unbroken stream.
struct SentBit {
    int read;
    long index;
    double launch;
    int value;
    bool compared;
};

constexpr int stream_read = 2;

std::vector<SentBit> read_schedule(const std::string& path);

// Pulse response of one isolated 1 at PAD, baseline removed
struct Pulse {
    std::vector<double> time;  // from the pulse bit's launch at the DRAM
    std::vector<double> volts;
    double baseline;

    double at(double t) const;
};

Pulse read_pulse(const Waveform& wave, const std::string& column, double launch);

// Cursors h[k] at t + k UI for k = -pre .. post
struct Cursors {
    int pre;
    std::vector<double> h;

    double operator[](int k) const { return h.at(static_cast<std::size_t>(k + pre)); }
    int post() const { return static_cast<int>(h.size()) - pre - 1; }
};

Cursors cursors(const Pulse& pulse, double t, double ui, int pre, int post);

// Worst-case eye with h1 cancelled by the unrolled tap: h0 less every other cursor's magnitude
double dfe_eye(const Cursors& c);

// Sampling instant (from launch) with the widest DFE eye, searched over the UI around the peak
double best_sampling_time(const Pulse& pulse, double ui, double step);

// Centre of the conditional eye whose previous bit is `previous`, at PAD
double conditional_centre(const Cursors& c, double baseline, int previous);

// Monotonic DC transfer curve, PAD to OUTP
class Transfer {
public:
    Transfer(std::vector<double> input, std::vector<double> output);
    double operator()(double input) const;
    double inverse(double output) const; // the curve must rise there

private:
    std::vector<double> input_;
    std::vector<double> output_;
};

// Index of the tap nearest to v; the taps must rise with the index
int nearest_tap(const std::vector<double>& taps, double v);

// Strobe code 16 C + F whose delay is nearest to one of the targets, from the coarse delays at F = 0
// and the fine full scale, with the fine steps taken as even.
struct StrobeCode {
    int coarse;
    int fine;
    double delay;
    double target;
};

StrobeCode choose_strobe_code(const std::vector<double>& coarse_delay, double fine_fullscale,
                              const std::vector<double>& targets);

// A slicer's offset from its tap against the tap voltage: the line through two measured codes, or
// their mean where both codes share a tap
struct OffsetLine {
    double tap_a;
    double offset_a;
    double tap_b;
    double offset_b;

    double at(double tap) const;
};

// The code whose tap plus its offset lands nearest to the target
int code_for_target(const std::vector<double>& taps, const OffsetLine& line, double target);

// Input levels of a threshold ramp. Each OUTP window [target - below, target + above] is held for a
// settling cycle at its low end and then swept at `step` a cycle, windows that overlap are swept as
// one, and the levels are taken back to the input through the inverse transfer curve.
struct RampPoint {
    double time;
    double input;
};

std::vector<RampPoint> threshold_ramp(const Transfer& transfer, std::vector<double> targets, double below,
                                      double above, double step, double tck, double start);

// Include lines that hold a code's bits: bit k of NAME<k> through 1 kohm, as a register output, to
// `high` or `low`
std::string code_ties(const std::string& name, int code, int bits, const std::string& high, const std::string& low);

// Include lines that hold a threshold code on its selector's one-hot lines, each through 1 kohm as a
// register output: NAMEl<code % 8> and NAMEh<code / 8> to `high`, the other fourteen to `low`
std::string one_hot_ties(const std::string& name, int code, const std::string& high, const std::string& low);

// The threshold ramp as the DRAM drive's PWL source, with its stop time as a control-section vector
void write_ramp_source(const std::string& path, const std::vector<RampPoint>& ramp, double stop);

// Span of the stream's compared bits where they reach the sampler, `latency` after their launch,
// widened by one UI for the last bit
struct EnergyWindow {
    double from;
    double to;
    double length;
};
EnergyWindow energy_window(const std::vector<SentBit>& sent, double latency, double ui);

// Length of a segment's stimulus in tCK after its last bit, so that CK800 and the drives run until
// the last ring read has reached Q: at least 1.5, in half tCK
double stimulus_end(double stimulus_stop, double reads_stop, double ui);

// Energy per bit per pin: the pin's own power plus the shared power over 16 pins
double energy_per_bit(double pin_watts, double shared_watts, double pins, double bit_rate);

// Gate pattern for st_gate from the reads' first and last launches. The gate opens in the middle
// of each read's static preamble and closes late in its postamble, both on the CK800 edge grid,
// and stays open between reads closer than that. Each LOAD places an 8-step pattern of the wanted
// gate state, and a pattern covers every change up to 7 steps after its first.
struct GateLoad {
    double t0;       // CK800 rising edge on which LOAD falls
    int pattern[8];  // GPAT0..GPAT7, GATE follows GPATk from t0 + (k + 2) UI
};

struct GateWindow {
    double open;
    double close;
};

std::vector<GateWindow> gate_windows(const std::vector<SentBit>& sent, double ui, double dqs_delay);
std::vector<GateLoad> gate_loads(const std::vector<GateWindow>& windows, double ui);

// PWL sources of st_gate's LOAD and GPAT0..7 inputs, each through 1 kohm, for the given loads.
// LOAD is high from the start until the first load, so the gate starts closed.
std::string gate_sources(const std::vector<GateLoad>& loads, double ui, double vdd);

struct LaneNames {
    std::string ck0, ck1, in, rclk, gate;
    std::vector<std::string> th;   // TH0..TH3
    std::vector<std::string> q;    // Q0..Q7
    std::vector<std::string> hsel; // HSEL0, HSEL1
};

// Clock, OUTP and threshold columns: the pin clocks under `clocks`, the front's nodes under `front`
LaneNames slice_names(const std::string& front, const std::string& clocks);

// Reads of rx_deser's capture ring. The decision of the k-th gated clock edge of a gate opening
// (k = 0 is CK0's first rising edge) sits at ring position k mod 24, and RCLK's rising edge loads
// Q[b] from position 8 HSEL + b.
constexpr int ring_positions = 24;

struct GroupRead {
    double rclk; // nominal RCLK rising edge
    int group;
};

// The lane's read schedule until the training logic takes it over. Bit p of a read is taken as the
// decision of edge p + framing of its own gate opening, the edges a UI apart from the first bit's
// launch plus latency. A group is complete once the edge after its last position in use has
// stored it, and it is read on the RCLK edge nearest the middle of its stable window (17 UI, less
// where the next read's opening rewrites it sooner), each read on a later edge than the last and
// before the group is rewritten.
std::vector<GroupRead> ring_reads(const std::vector<SentBit>& sent, double ui, double latency, int framing,
                                  double rclk_first, double rclk_period);

// HSEL0 and HSEL1 sources, each through 1 kohm, changing half an RCLK period ahead of each read
std::string hsel_sources(const std::vector<GroupRead>& reads, double rclk_period, double vdd);

// The logic's gate and ring reads for the lane's reads, from its trained gate position G, read
// latency L and bit offset o. Each read's command is taken on the RCLK edge RL (8 tCK) plus tDQSCK
// ahead of its static preamble. The gate opens G steps after that edge and stays open for the read's
// bits plus 5 steps, and byte n of an opening is loaded on the RCLK edge L + n after its command.
constexpr double dram_read_latency = 10e-9;
constexpr int gate_extra_steps = 5;

double command_time(double first_bit, double ui, double tdqsck);
std::vector<GateWindow> trained_gate_windows(const std::vector<SentBit>& sent, double ui, double tdqsck,
                                             int gate_position);
std::vector<GroupRead> trained_ring_reads(const std::vector<SentBit>& sent, double ui, double tdqsck, int latency,
                                          int bit_offset, double rclk_first, double rclk_period);

void write_ring_reads(const std::string& path, const std::vector<GroupRead>& reads, double stop);
std::vector<GroupRead> read_ring_reads(const std::string& path);

// Received bits of each read, by edge index k of the read's gate opening (-1 where no scheduled
// RCLK read brought that decision to Q). Each scheduled read takes Q half an RCLK period after the
// RCLK edge, and each position of its group is credited to the last edge of any opening that
// stored that position before the RCLK edge. A decision counts at the first read that credits it,
// as the logic takes each group once a lap.
std::map<int, std::vector<int>> received_bits(const Waveform& wave, const LaneNames& names,
                                              const std::vector<SentBit>& sent, const std::vector<GroupRead>& reads,
                                              double vdd, double latency, double rclk_period);

// What one segment's run gives the merge
struct SegmentResult {
    std::vector<SentBit> sent;
    std::map<int, std::vector<int>> received;
    std::vector<SlicerSample> samples; // compared bits at each clock's 50 % crossing
};

SegmentResult evaluate_segment(const Waveform& wave, const LaneNames& names, const std::vector<SentBit>& sent,
                               const std::vector<GroupRead>& reads, double vdd, double ui, double latency,
                               double rclk_period);

// Figures of the whole lane. Every compared bit counts once in `bits`, and one that never reached Q
// is an error.
struct LaneFigures {
    std::size_t errors = 0;
    std::size_t bits = 0;
    std::size_t isolated_reads = 0;
    std::size_t isolated_bits = 0;     // the smaller count of an isolated read's bits that reached Q
    std::size_t read_errors = 0;       // over the isolated reads
    std::size_t burst_bit0_errors = 0; // bit 0 of the isolated reads
    std::size_t stream_bits = 0;
    double inner_eye = 0;
    int worst_slicer = -1;
    std::vector<double> slicer_eye;
    int framing = 0;
    std::vector<std::string> wrong; // "read:index" of each error, with "lost" where it never reached Q
};

// Framing is the offset in [0, max_framing] with the fewest mismatches over every read's compared
// bits that each offset can reach, the lower on a tie, and it serves every read. The eye is taken
// against each slicer's effective threshold, its tap plus its offset.
LaneFigures merge_segments(const std::vector<SegmentResult>& segments, const std::vector<double>& offsets,
                           int max_framing);

// Decisions of the four slicers on a threshold ramp, from their latch outputs 1.5 UI after each of
// their clock's rising crossings later than `from`
std::vector<std::vector<Decision>> slicer_decisions(const Waveform& wave, const LaneNames& names,
                                                    const std::vector<std::string>& latches, double vdd,
                                                    double ui, double from);

} // namespace lichen
