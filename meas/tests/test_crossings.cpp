#include "check.hpp"
#include "crossings.hpp"

#include <cmath>

using namespace lichen;

namespace {

const double pi = 3.14159265358979323846;

// a rises through 0.5 at 1.0 and 3.0, b at 1.3 and 3.3 (triangles of unit slope from t = 0.1)
Waveform two_edges()
{
    std::vector<double> time, a, b;
    for (int i = 10; i <= 400; ++i) {
        double t = i * 0.01;
        time.push_back(t);
        double phase_a = std::fmod(t - 0.5 + 4.0, 2.0);
        double phase_b = std::fmod(t - 0.8 + 4.0, 2.0);
        a.push_back(phase_a < 1.0 ? phase_a : 2.0 - phase_a);
        b.push_back(phase_b < 1.0 ? phase_b : 2.0 - phase_b);
    }
    return Waveform(time, {"v(a)", "v(b)"}, {a, b});
}

} // namespace

TEST_CASE(triangle_rise_and_fall)
{
    std::vector<double> time{0, 1, 2, 3, 4};
    std::vector<double> values{0, 1, 0, 1, 0};

    std::vector<double> rises = crossings(time, values, 0.25, Edge::rise);
    std::vector<double> falls = crossings(time, values, 0.25, Edge::fall);
    CHECK(rises.size() == 2);
    CHECK(falls.size() == 2);
    if (rises.size() == 2 && falls.size() == 2) {
        CHECK_NEAR(rises[0], 0.25, 1e-12);
        CHECK_NEAR(rises[1], 2.25, 1e-12);
        CHECK_NEAR(falls[0], 1.75, 1e-12);
        CHECK_NEAR(falls[1], 3.75, 1e-12);
    }
}

TEST_CASE(sine_at_half_level)
{
    const double frequency = 800e6;
    std::vector<double> time, values;
    for (int i = 0; i <= 2000; ++i) {
        double t = i * 1e-12;
        time.push_back(t);
        values.push_back(std::sin(2 * pi * frequency * t));
    }

    std::vector<double> rises = crossings(time, values, 0.5, Edge::rise);
    std::vector<double> falls = crossings(time, values, 0.5, Edge::fall);
    CHECK(rises.size() == 2);
    CHECK(falls.size() == 2);
    if (rises.size() == 2 && falls.size() == 2) {
        CHECK_NEAR(rises[0], 1.0 / 12 / frequency, 0.05e-12);
        CHECK_NEAR(falls[0], 5.0 / 12 / frequency, 0.05e-12);
        CHECK_NEAR(rises[1] - rises[0], 1.0 / frequency, 0.05e-12);
    }
}

TEST_CASE(sample_on_level)
{
    std::vector<double> time{0, 1, 2};

    std::vector<double> through{0, 0.5, 1};
    CHECK(crossings(time, through, 0.5, Edge::rise).size() == 1);
    CHECK(crossings(time, through, 0.5, Edge::fall).empty());
    CHECK_NEAR(crossings(time, through, 0.5, Edge::rise).at(0), 1.0, 1e-12);

    std::vector<double> touch{0, 0.5, 0};
    CHECK(crossings(time, touch, 0.5, Edge::rise).size() == 1);
    CHECK(crossings(time, touch, 0.5, Edge::fall).size() == 1);
}

TEST_CASE(no_crossing)
{
    std::vector<double> time{0, 1, 2};
    std::vector<double> values{0, 0.2, 0.1};
    CHECK(crossings(time, values, 0.5, Edge::rise).empty());
    CHECK(crossings(time, values, 0.5, Edge::fall).empty());
}

TEST_CASE(unequal_lengths_fail)
{
    std::vector<double> time{0, 1, 2};
    std::vector<double> values{0, 1};
    CHECK_THROWS(crossings(time, values, 0.5, Edge::rise));
}

TEST_CASE(edge_words)
{
    CHECK(parse_edge("rise") == Edge::rise);
    CHECK(parse_edge("fall") == Edge::fall);
    CHECK_THROWS(parse_edge("rising"));
    CHECK_THROWS(parse_edge(""));
}

TEST_CASE(delay_between_columns)
{
    Waveform wave = two_edges();
    CHECK_NEAR(delay(wave, {"a", 0.5, Edge::rise}, {"b", 0.5, Edge::rise}), 0.3, 1e-9);
    CHECK_NEAR(delay(wave, {"a", 0.5, Edge::fall}, {"b", 0.5, Edge::fall}), 0.3, 1e-9);
    CHECK_NEAR(delay(wave, {"b", 0.5, Edge::rise}, {"a", 0.5, Edge::rise}), 1.7, 1e-9);
    CHECK_NEAR(delay(wave, {"a", 0.5, Edge::rise}, {"b", 0.5, Edge::fall}), 1.3, 1e-9);
    CHECK_NEAR(delay(wave, {"a", 0.8, Edge::rise}, {"b", 0.2, Edge::rise}), 1.7, 1e-9);
}

TEST_CASE(delay_after_time)
{
    Waveform wave = two_edges();
    CHECK_NEAR(delay(wave, {"a", 0.5, Edge::rise}, {"b", 0.5, Edge::rise}, 2.0), 0.3, 1e-9);
    CHECK_THROWS(delay(wave, {"a", 0.5, Edge::rise}, {"b", 0.5, Edge::rise}, 3.5));
    CHECK_THROWS(delay(wave, {"b", 0.5, Edge::rise}, {"a", 0.5, Edge::rise}, 2.0));
    CHECK_THROWS(delay(wave, {"a", 0.5, Edge::rise}, {"c", 0.5, Edge::rise}));
}

// ngspice's own output of tests/cases/meas_rc_step.sp: 1 V step at 1 ns into R = 1k, C = 1p
TEST_CASE(ngspice_rc_step)
{
    Waveform wave = Waveform::read_wrdata("meas_rc_step.txt");
    const double tau = 1e-9;

    CHECK_NEAR(delay(wave, {"in", 0.5, Edge::rise}, {"out", 0.5, Edge::rise}), tau * std::log(2.0), 2e-12);

    std::vector<double> low = crossings(wave, "v(out)", 0.1, Edge::rise);
    std::vector<double> high = crossings(wave, "V(OUT)", 0.9, Edge::rise);
    CHECK(low.size() == 1 && high.size() == 1);
    if (low.size() == 1 && high.size() == 1)
        CHECK_NEAR(high[0] - low[0], tau * std::log(9.0), 4e-12);

    CHECK(crossings(wave, "out", 0.5, Edge::fall).empty());
    CHECK_NEAR(wave.at("out", 1e-9 + 2 * tau), 1 - std::exp(-2.0), 2e-3);
}

int main(int argc, char** argv) { return check::run(argc, argv); }
