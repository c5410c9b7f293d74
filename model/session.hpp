// Training and reads on the link, as a memory controller runs them
#pragma once

#include "link.hpp"

#include <cstdint>
#include <string>
#include <vector>

namespace lichen::model {

namespace reg {
constexpr int control = 0x00;
constexpr int status = 0x01;
constexpr int strobe = 0x02;
constexpr int gate = 0x03;
constexpr int train_cycles = 0x04;
constexpr int pin_threshold(int p) { return 0x10 + 4 * p; }
constexpr int pin_timing(int p) { return 0x11 + 4 * p; }
constexpr int pin_errors(int p) { return 0x12 + 4 * p; }
constexpr int pin_force(int p) { return 0x13 + 4 * p; }

constexpr std::uint32_t train_start = 1u << 0;
constexpr std::uint32_t check_start = 1u << 1;
constexpr std::uint32_t busy = 1u << 0;
constexpr std::uint32_t done = 1u << 1;
constexpr std::uint32_t timeout = 1u << 2;
constexpr std::uint32_t framing_error = 1u << 3;
constexpr std::uint32_t check_fail = 1u << 4;
} // namespace reg

struct TrainResult {
    bool done = false;
    bool timeout = false;
    bool framing_error = false;
    long cycles = 0;        // from the logic's own count
    long bench_cycles = 0;  // cycles the bench waited
    int failed_step = 0;
    double microseconds() const { return static_cast<double>(cycles) * rclk_period * 1e6; }
};

// Starts training from reset codes and waits for its end, at most `limit` cycles.
TrainResult train(Link& link, long limit);

struct PinCodes {
    std::array<int, slicer_count> threshold{};
    int deskew = 0;
    int bit_offset = 0;
    int latency = 0;
    int errors = 0;
};
struct Codes {
    int strobe = 0;
    int gate = 0;
    std::array<PinCodes, pin_count> pin{};
};
Codes read_codes(Link& link);

// Controller reads: command cycles relative to now, then enough cycles for every word.
// Returns the words that differ from what was sent (pin, read index), and counts the reads.
struct ReadCheck {
    int reads = 0;
    int words_expected = 0;
    int words_received = 0;
    std::vector<std::string> misses;
};
ReadCheck controller_reads(Link& link, const std::vector<long>& command_cycles);

// check_start: one point of isolated reads at the current codes; true when the logic flags it
bool check_fails(Link& link, long limit);

} // namespace lichen::model
