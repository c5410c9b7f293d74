// Bit-by-bit read link of 16 pins around the training logic: DRAM, strobe gate, slicers and capture ring
#pragma once

#include "model.hpp"

#include <array>
#include <cstdint>
#include <deque>
#include <map>
#include <memory>
#include <string>
#include <vector>

namespace lichen::model {

constexpr double rclk_period = 5e-9;
constexpr double read_latency_dram = 10e-9; // RL = 8 tCK
constexpr double gate_tcq = 0.3e-9;
constexpr double rclk_delay = 0.3e-9;        // st_div, CK800 edge to RCLK
constexpr int ring_positions = 24;
constexpr int gate_steps_per_read = 21;

// What the logic drives in one RCLK cycle
struct LogicOutputs {
    bool read_command = false;
    std::array<int, pin_count> hsel{};
    std::array<std::array<int, slicer_count>, pin_count> threshold{};
    std::array<int, pin_count> deskew{};
    std::array<bool, pin_count> force{};
    std::array<bool, pin_count> force_value{};
    int strobe_code = 0;
    int gate_pattern = 0;
    bool gate_load = false;
    std::array<std::uint16_t, pin_count> word{};
    bool word_valid = false;
    bool busy = false, done = false, timeout = false;
};

// The logic as the link sees it: outputs of the current cycle, then one RCLK edge with the Q that
// the ring loaded on the previous edge
class Logic {
public:
    virtual ~Logic() = default;
    virtual void reset() = 0;
    virtual LogicOutputs outputs() const = 0;
    virtual void edge(const std::array<std::uint8_t, pin_count>& q, bool controller_read) = 0;
    virtual void write_register(int address, std::uint32_t value) = 0; // taken at the next edge
    virtual void select_register(int address) = 0;
    virtual std::uint32_t register_data() const = 0;
};

std::unique_ptr<Logic> make_verilated_logic();

// A read as the DRAM sent it
struct SentRead {
    long command_edge;
    bool seamless;
    double first_bit;                          // launch of bit 0
    std::array<std::uint16_t, pin_count> word; // bit b = bit b of the burst
};

// Deliberate departures from the characterised corner, for the logic bench
struct Scenario {
    double pulse_scale = 1.0;                      // < 1 attenuates the channel (unreachable case)
    std::array<std::array<double, slicer_count>, pin_count> extra_offset{}; // volts
    unsigned skew_seed = 1;
};

// One gate opening as pin 0 saw it: the codes in use and its decisions against the bits sent, each
// decision taken as the bit whose OUTP peak lies nearest its clock edge (idle counts as 0)
struct TracePoint {
    long cycle;
    int strobe_code;
    int deskew;
    std::array<int, slicer_count> threshold;
    bool force;
    bool force_value;
    int errors;
    int decisions;
};

struct CodeChangeWhileOpen {
    long cycle;
    std::string what;
};

class Link {
public:
    Link(const Params& params, const Scenario& scenario, std::unique_ptr<Logic> logic);

    // One RCLK cycle. A controller read is taken in mission mode.
    void step(bool controller_read = false);
    void run(long cycles, bool controller_read = false);

    // register port, one cycle each (reads return the register after the cycle's edge)
    void write_register(int address, std::uint32_t value);
    std::uint32_t read_register(int address);

    long cycle() const { return cycle_; }
    Logic& logic() { return *logic_; }
    const LogicOutputs& outputs() const { return now_; }
    const std::vector<SentRead>& sent() const { return sent_; }
    const std::vector<std::pair<long, std::array<std::uint16_t, pin_count>>>& words() const { return words_; }
    const std::vector<CodeChangeWhileOpen>& code_changes_while_open() const { return violations_; }
    const std::vector<TracePoint>& trace() const { return trace_; }
    const Pin& pin(int p) const { return *pins_[static_cast<std::size_t>(p)]; }
    const Params& params() const { return params_; }

    // Sampling instant after the launch of the bit it samples, at pin p's current codes and offset o
    double sample_after_launch(int p, int bit_offset) const;
    double clock_path(int p) const; // DQS launch to the pin's clock edge, no bounce

    // Samples of pin p's bits with index in [first, last) of the stream that began with the last
    // non-seamless read, each at the clock edge that decided it
    std::vector<Sample> stream_samples(int p, long first, long last) const;
    double bounce_delay_pp() const; // peak-to-peak of the bounce term at the clock edges so far

    // Samples of pin 0's bits launched in [from, to], each at the clock edge whose OUTP peak lies
    // nearest it, over every gate opening so far. A bit after idle has a previous bit of 0.
    std::vector<Sample> pin0_samples(double from, double to) const;

private:
    struct DqsEdge {
        double launch;
        int level; // after the edge
    };
    struct GatedEdge {
        double at_gate;    // time the edge reaches st_gate (after the gate's AND)
        double launch;     // DQS launch it stands for
    };

    void take_command(long edge);
    void advance_to(double until);
    bool gate_open_at(double t) const;
    double gate_change_after(double t) const;
    void decide(const GatedEdge& edge);
    void open_gate(double at);

    const Params& params_;
    Scenario scenario_;
    Params scaled_;
    Amplifier amplifier_;
    std::array<PinSkew, pin_count> skews_;
    std::vector<std::unique_ptr<Pin>> pins_;
    Bounce bounce_;
    std::unique_ptr<Logic> logic_;

    long cycle_ = 0;
    LogicOutputs now_;
    std::array<std::uint8_t, pin_count> q_{};

    // DRAM
    long last_command_ = -100;
    std::array<unsigned, pin_count> prbs_state_{};
    std::array<std::vector<Launch>, pin_count> bits_;
    std::vector<DqsEdge> dqs_;
    std::vector<SentRead> sent_;
    double stream_start_ = 0;
    double main_cursor_ = 0; // launch to the OUTP pulse's peak
    std::array<std::vector<int>, pin_count> stream_bits_;

    // gate, one bit a step from step_base_
    std::map<long, int> gate_;
    int gate_last_ = 0;

    // analog state
    double processed_ = -1;           // DQS arrivals at st_gate up to here are done
    std::size_t next_dqs_ = 0;
    int dqs_level_ = 0;
    bool open_ = false;
    long edge_k_ = 0;
    std::array<int, pin_count> y_previous_{};
    std::array<std::array<int, 2>, pin_count> last_y_{};
    // each ring position's last few writes, (time, bit), so that Q sees what stood at its edge
    std::array<std::array<std::vector<std::pair<double, int>>, ring_positions>, pin_count> ring_{};
    std::vector<std::array<double, pin_count>> clock_edges_; // for the stream eye
    std::vector<int> clock_edge_k_;
    std::vector<double> bounce_terms_;

    // codes in use by the analog side, and the check that they change only with the gate closed
    LogicOutputs applied_;
    std::vector<CodeChangeWhileOpen> violations_;

    std::vector<std::pair<long, std::array<std::uint16_t, pin_count>>> words_;

    // pin 0's bits as sent, zeros too, for the trace
    std::vector<Launch> pin0_sent_;
    std::vector<std::pair<double, int>> pin0_edges_; // clock edge at pin 0 and its phase
    TracePoint point_{};
    std::vector<TracePoint> trace_;
};

} // namespace lichen::model
