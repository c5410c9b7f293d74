#include "errors.hpp"

#include <algorithm>
#include <stdexcept>
#include <string>

namespace lichen {

namespace {

void check_bits(const std::vector<int>& bits, const char* name)
{
    if (bits.empty())
        throw std::runtime_error(std::string("error count: no ") + name + " bits");
    for (std::size_t i = 0; i < bits.size(); ++i)
        if (bits[i] != 0 && bits[i] != 1)
            throw std::runtime_error(std::string("error count: ") + name + " bit " + std::to_string(i) + " is "
                                     + std::to_string(bits[i]));
}

std::size_t mismatches(const std::vector<int>& received, const std::vector<int>& expected, long offset,
                       long first, long last)
{
    std::size_t count = 0;
    for (long i = first; i < last; ++i)
        count += received[static_cast<std::size_t>(i + offset)] != expected[static_cast<std::size_t>(i)];
    return count;
}

} // namespace

ErrorCount count_errors(const std::vector<int>& received, const std::vector<int>& expected,
                        int min_offset, int max_offset)
{
    check_bits(received, "received");
    check_bits(expected, "expected");
    if (min_offset > max_offset)
        throw std::runtime_error("error count: offset window [" + std::to_string(min_offset) + ", "
                                 + std::to_string(max_offset) + "] is empty");

    long received_size = static_cast<long>(received.size());
    long expected_size = static_cast<long>(expected.size());

    // framing span common to the window
    long first = std::max(0L, -static_cast<long>(min_offset));
    long last = std::min(expected_size, received_size - max_offset);
    if (last <= first)
        throw std::runtime_error("error count: no bit is compared at every offset in the window");

    long best_offset = min_offset;
    std::size_t best = mismatches(received, expected, best_offset, first, last);
    for (long offset = min_offset + 1; offset <= max_offset; ++offset) {
        std::size_t count = mismatches(received, expected, offset, first, last);
        if (count < best) {
            best = count;
            best_offset = offset;
        }
    }

    // whole overlap at the chosen offset
    long overlap_first = std::max(0L, -best_offset);
    long overlap_last = std::min(expected_size, received_size - best_offset);
    return ErrorCount{mismatches(received, expected, best_offset, overlap_first, overlap_last),
                      static_cast<std::size_t>(overlap_last - overlap_first), static_cast<int>(best_offset)};
}

} // namespace lichen
