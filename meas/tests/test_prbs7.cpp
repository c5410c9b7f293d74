#include "check.hpp"
#include "prbs7.hpp"

#include <set>

using namespace lichen;

TEST_CASE(first_bits_from_seed_one)
{
    std::vector<int> wanted{0, 0, 0, 0, 0, 1, 1, 0};
    CHECK(prbs7_bits(1, wanted.size()) == wanted);
}

TEST_CASE(recurrence_x7_x6)
{
    std::vector<int> bits = prbs7_bits(prbs7_pin_seed(3), 300);
    for (std::size_t n = 7; n < bits.size(); ++n)
        CHECK(bits[n] == (bits[n - 6] ^ bits[n - 7]));
}

TEST_CASE(period_127_and_balance)
{
    Prbs7 generator(1);
    int ones = 0;
    int period = 0;
    do {
        ones += generator.next();
        ++period;
    } while (generator.state() != 1 && period < 1000);
    CHECK(period == 127);
    CHECK(ones == 64);
}

TEST_CASE(pin_seeds)
{
    CHECK(prbs7_pin_seed(0) == 1);
    CHECK(prbs7_pin_seed(1) == 38);
    CHECK(prbs7_pin_seed(15) == 48);

    std::set<unsigned> seeds;
    for (unsigned pin = 0; pin < 16; ++pin) {
        unsigned seed = prbs7_pin_seed(pin);
        CHECK(seed >= 1 && seed <= 127);
        seeds.insert(seed);
    }
    CHECK(seeds.size() == 16);
}

TEST_CASE(zero_seed_rejected)
{
    CHECK_THROWS(Prbs7(0));
    CHECK_THROWS(Prbs7(128));
}

int main(int argc, char** argv) { return check::run(argc, argv); }
