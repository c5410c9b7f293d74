// Training and reads on the link

#include "session.hpp"

#include <algorithm>
#include <stdexcept>

namespace lichen::model {

TrainResult train(Link& link, long limit)
{
    link.write_register(reg::control, reg::train_start);
    TrainResult result;
    long start = link.cycle();
    while (link.cycle() - start < limit) {
        link.step();
        const auto& out = link.outputs();
        if (!out.busy && (out.done || out.timeout))
            break;
    }
    result.bench_cycles = link.cycle() - start;
    std::uint32_t status = link.read_register(reg::status);
    result.done = (status & reg::done) != 0;
    result.timeout = (status & reg::timeout) != 0;
    result.framing_error = (status & reg::framing_error) != 0;
    result.failed_step = static_cast<int>((status >> 8) & 0xf);
    result.cycles = static_cast<long>(link.read_register(reg::train_cycles) & 0xffff);
    return result;
}

Codes read_codes(Link& link)
{
    Codes codes;
    codes.strobe = static_cast<int>(link.read_register(reg::strobe) & 0xff);
    codes.gate = static_cast<int>(link.read_register(reg::gate) & 0x3f);
    for (int p = 0; p < pin_count; ++p) {
        auto& pin = codes.pin[static_cast<std::size_t>(p)];
        std::uint32_t threshold = link.read_register(reg::pin_threshold(p));
        for (int k = 0; k < slicer_count; ++k)
            pin.threshold[static_cast<std::size_t>(k)] = static_cast<int>((threshold >> (6 * k)) & 0x3f);
        std::uint32_t timing = link.read_register(reg::pin_timing(p));
        pin.deskew = static_cast<int>(timing & 0x1f);
        pin.bit_offset = static_cast<int>((timing >> 8) & 0x3);
        pin.latency = static_cast<int>((timing >> 12) & 0xf);
        pin.errors = static_cast<int>(link.read_register(reg::pin_errors(p)) & 0xfff);
    }
    return codes;
}

ReadCheck controller_reads(Link& link, const std::vector<long>& command_cycles)
{
    if (!std::is_sorted(command_cycles.begin(), command_cycles.end()))
        throw std::invalid_argument("read commands must come in order");
    std::size_t sent_before = link.sent().size();
    std::size_t words_before = link.words().size();
    long start = link.cycle();
    long last = command_cycles.empty() ? 0 : command_cycles.back();
    for (long n = 0; n <= last + 16; ++n)
        link.step(std::find(command_cycles.begin(), command_cycles.end(), n) != command_cycles.end());

    ReadCheck check;
    const auto& sent = link.sent();
    const auto& words = link.words();
    check.reads = static_cast<int>(sent.size() - sent_before);
    check.words_expected = check.reads;
    check.words_received = static_cast<int>(words.size() - words_before);
    for (int r = 0; r < check.reads; ++r) {
        const auto& read = sent[sent_before + static_cast<std::size_t>(r)];
        if (words_before + static_cast<std::size_t>(r) >= words.size()) {
            check.misses.push_back("read " + std::to_string(r) + ": no word");
            continue;
        }
        const auto& got = words[words_before + static_cast<std::size_t>(r)].second;
        for (int p = 0; p < pin_count; ++p)
            if (got[static_cast<std::size_t>(p)] != read.word[static_cast<std::size_t>(p)])
                check.misses.push_back("read " + std::to_string(r) + " pin " + std::to_string(p));
    }
    if (check.words_received > check.words_expected)
        check.misses.push_back(std::to_string(check.words_received - check.words_expected) + " words more than reads");
    (void)start;
    return check;
}

bool check_fails(Link& link, long limit)
{
    link.write_register(reg::control, reg::check_start);
    long start = link.cycle();
    link.step();
    while (link.cycle() - start < limit && link.outputs().busy)
        link.step();
    return (link.read_register(reg::status) & reg::check_fail) != 0;
}

} // namespace lichen::model
