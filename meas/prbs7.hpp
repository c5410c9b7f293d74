// PRBS7 (x^7 + x^6 + 1) generator and per-pin seeds
#pragma once

#include <cstddef>
#include <stdexcept>
#include <vector>

namespace lichen {

constexpr int prbs7_period = 127;

// Pins 0..15 get distinct, non-zero seeds because 37 is coprime to 127.
constexpr unsigned prbs7_pin_seed(unsigned pin) { return 1 + (37 * pin) % 127; }

class Prbs7 {
public:
    explicit Prbs7(unsigned seed) : state_(seed & 0x7f)
    {
        if (state_ == 0)
            throw std::invalid_argument("PRBS7 seed must be non-zero in its low 7 bits");
    }

    int next()
    {
        unsigned bit = ((state_ >> 6) ^ (state_ >> 5)) & 1;
        state_ = ((state_ << 1) | bit) & 0x7f;
        return static_cast<int>(bit);
    }

    unsigned state() const { return state_; }

private:
    unsigned state_;
};

inline std::vector<int> prbs7_bits(unsigned seed, std::size_t count)
{
    Prbs7 generator(seed);
    std::vector<int> bits(count);
    for (auto& bit : bits)
        bit = generator.next();
    return bits;
}

} // namespace lichen
