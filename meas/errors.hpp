// Bit error count with word framing
#pragma once

#include <cstddef>
#include <vector>

namespace lichen {

struct ErrorCount {
    std::size_t errors;
    std::size_t compared;
    int offset; // received[i + offset] is compared with expected[i]
};

// The offset is chosen within [min_offset, max_offset] by the fewest mismatches over the expected
// bits that every offset in the window can reach, the lower offset on a tie. Errors are then
// counted over the whole overlap at that offset, so no bit that can be compared is left out.
// Keep the window as narrow as the framing allows: a wide one can find a shifted match in a bad stream.
ErrorCount count_errors(const std::vector<int>& received, const std::vector<int>& expected,
                        int min_offset, int max_offset);

} // namespace lichen
