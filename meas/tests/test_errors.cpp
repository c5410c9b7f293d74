#include "check.hpp"
#include "errors.hpp"
#include "prbs7.hpp"

using namespace lichen;

namespace {

std::vector<int> pattern(std::size_t count) { return prbs7_bits(prbs7_pin_seed(5), count); }

std::vector<int> flipped(std::vector<int> bits, const std::vector<std::size_t>& positions)
{
    for (std::size_t position : positions)
        bits.at(position) ^= 1;
    return bits;
}

} // namespace

TEST_CASE(clean_stream)
{
    std::vector<int> expected = pattern(266);
    ErrorCount count = count_errors(expected, expected, 0, 0);
    CHECK(count.errors == 0);
    CHECK(count.compared == 266);
    CHECK(count.offset == 0);
}

TEST_CASE(injected_errors)
{
    std::vector<int> expected = pattern(266);
    ErrorCount count = count_errors(flipped(expected, {0, 17, 18, 130, 265}), expected, 0, 0);
    CHECK(count.errors == 5);
    CHECK(count.compared == 266);
    CHECK(count.offset == 0);
}

TEST_CASE(injected_errors_with_offset)
{
    // three settle bits ahead of the pattern, an error in the tail beyond the common framing span
    std::vector<int> expected = pattern(200);
    std::vector<int> received{1, 1, 0};
    std::vector<int> damaged = flipped(expected, {4, 60, 61, 197, 199});
    received.insert(received.end(), damaged.begin(), damaged.end());

    ErrorCount count = count_errors(received, expected, 0, 8);
    CHECK(count.offset == 3);
    CHECK(count.errors == 5);
    CHECK(count.compared == 200);
}

TEST_CASE(swapped_bits)
{
    std::vector<int> expected = pattern(127);
    std::vector<int> received = expected;
    std::size_t i = 40;
    while (received[i] == received[i + 1])
        ++i;
    std::swap(received[i], received[i + 1]);

    ErrorCount count = count_errors(received, expected, -4, 4);
    CHECK(count.errors == 2);
    CHECK(count.offset == 0);
}

TEST_CASE(offset_found)
{
    std::vector<int> expected = pattern(300);
    std::vector<int> received(7, 0);
    received.insert(received.end(), expected.begin(), expected.begin() + 250);

    ErrorCount count = count_errors(received, expected, 0, 12);
    CHECK(count.offset == 7);
    CHECK(count.errors == 0);
    CHECK(count.compared == 250);
}

TEST_CASE(negative_offset_found)
{
    std::vector<int> expected = pattern(300);
    std::vector<int> received(expected.begin() + 4, expected.begin() + 204);

    ErrorCount count = count_errors(received, expected, -6, 0);
    CHECK(count.offset == -4);
    CHECK(count.errors == 0);
    CHECK(count.compared == 200);
}

TEST_CASE(all_wrong_stream)
{
    std::vector<int> expected = pattern(254);
    std::vector<int> received = expected;
    for (auto& bit : received)
        bit ^= 1;

    ErrorCount fixed = count_errors(received, expected, 0, 0);
    CHECK(fixed.errors == 254);
    CHECK(fixed.compared == 254);

    // no shift of a PRBS7 matches its complement better than about half the bits
    ErrorCount searched = count_errors(received, expected, -3, 3);
    CHECK(searched.errors * 5 > searched.compared * 2);
}

TEST_CASE(tie_keeps_lower_offset)
{
    std::vector<int> alternating;
    for (int i = 0; i < 64; ++i)
        alternating.push_back(i % 2);
    std::vector<int> received{0, 1};
    received.insert(received.end(), alternating.begin(), alternating.end());

    ErrorCount count = count_errors(received, alternating, 0, 4);
    CHECK(count.offset == 0);
    CHECK(count.errors == 0);
}

TEST_CASE(garbled_input_fails)
{
    std::vector<int> expected = pattern(64);
    CHECK_THROWS(count_errors({}, expected, 0, 0));
    CHECK_THROWS(count_errors(expected, {}, 0, 0));
    CHECK_THROWS(count_errors(std::vector<int>(64, 2), expected, 0, 0));
    CHECK_THROWS(count_errors(expected, expected, 3, 1));
    CHECK_THROWS(count_errors(expected, expected, 0, 64));
    CHECK_THROWS(count_errors(expected, expected, -64, 0));
}

int main(int argc, char** argv) { return check::run(argc, argv); }
