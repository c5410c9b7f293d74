#include "lane.hpp"

#include "crossings.hpp"
#include "errors.hpp"
#include "eye.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace lichen {

namespace {

void require(bool condition, const std::string& message)
{
    if (!condition)
        throw std::runtime_error(message);
}

double number(const std::string& text, const std::string& where)
{
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    require(!text.empty() && *end == '\0' && std::isfinite(value), "not a number in " + where + ": '" + text + "'");
    return value;
}

} // namespace

std::vector<SentBit> read_schedule(const std::string& path)
{
    std::ifstream file(path);
    require(file.good(), "cannot read schedule " + path);
    std::vector<SentBit> bits;
    std::string line;
    int number_of_line = 0;
    while (std::getline(file, line)) {
        ++number_of_line;
        std::istringstream fields(line);
        std::vector<std::string> words;
        for (std::string word; fields >> word;)
            words.push_back(word);
        if (words.empty() || words[0][0] == '#' || words[0][0] == '*')
            continue;
        std::string where = path + ":" + std::to_string(number_of_line);
        require(words.size() == 5, "schedule line needs read, index, launch, value and kind at " + where);
        SentBit bit;
        bit.read = static_cast<int>(number(words[0], where));
        bit.index = static_cast<long>(number(words[1], where));
        bit.launch = number(words[2], where);
        double value = number(words[3], where);
        require(value == 0 || value == 1, "bit value must be 0 or 1 at " + where);
        bit.value = static_cast<int>(value);
        require(words[4] == "c" || words[4] == "s", "bit kind must be c or s at " + where);
        bit.compared = words[4] == "c";
        require(bits.empty() || bit.launch > bits.back().launch, "launch times must rise at " + where);
        bits.push_back(bit);
    }
    require(!bits.empty(), "schedule " + path + " holds no bits");
    return bits;
}

double Pulse::at(double t) const
{
    if (t <= time.front() || t >= time.back())
        throw std::runtime_error("pulse sampled outside its run");
    return interpolate(time, volts, t);
}

Pulse read_pulse(const Waveform& wave, const std::string& column, double launch)
{
    const auto& values = wave.column(column);
    require(wave.time().front() < launch, "pulse run starts after the launch");
    Pulse pulse;
    pulse.baseline = wave.at(column, launch);
    for (std::size_t n = 0; n < wave.rows(); ++n) {
        pulse.time.push_back(wave.time()[n] - launch);
        pulse.volts.push_back(values[n] - pulse.baseline);
    }
    return pulse;
}

Cursors cursors(const Pulse& pulse, double t, double ui, int pre, int post)
{
    Cursors c{pre, {}};
    for (int k = -pre; k <= post; ++k)
        c.h.push_back(pulse.at(t + k * ui));
    return c;
}

double dfe_eye(const Cursors& c)
{
    double eye = c[0];
    for (int k = -c.pre; k <= c.post(); ++k)
        if (k != 0 && k != 1)
            eye -= std::fabs(c[k]);
    return eye;
}

double best_sampling_time(const Pulse& pulse, double ui, double step)
{
    auto peak = std::max_element(pulse.volts.begin(), pulse.volts.end());
    double t_peak = pulse.time[static_cast<std::size_t>(peak - pulse.volts.begin())];
    require(*peak > 0, "the pulse never rises above its baseline");

    double best_t = t_peak, best_eye = -1e9;
    for (double t = t_peak - ui / 2; t <= t_peak + ui / 2; t += step) {
        double eye = dfe_eye(cursors(pulse, t, ui, 2, 8));
        if (eye > best_eye) {
            best_eye = eye;
            best_t = t;
        }
    }
    return best_t;
}

double conditional_centre(const Cursors& c, double baseline, int previous)
{
    double others = 0;
    for (int k = -c.pre; k <= c.post(); ++k)
        if (k != 0 && k != 1)
            others += c[k];
    return baseline + previous * c[1] + (c[0] + others) / 2;
}

Transfer::Transfer(std::vector<double> input, std::vector<double> output)
    : input_(std::move(input)), output_(std::move(output))
{
    require(input_.size() == output_.size() && input_.size() >= 2, "transfer curve needs two or more points");
    for (std::size_t n = 1; n < input_.size(); ++n) {
        require(input_[n] > input_[n - 1], "transfer curve input must rise");
        require(output_[n] >= output_[n - 1], "transfer curve must not fall");
    }
}

double Transfer::operator()(double input) const
{
    require(input >= input_.front() && input <= input_.back(), "transfer curve asked outside its sweep");
    return interpolate(input_, output_, input);
}

int nearest_tap(const std::vector<double>& taps, double v)
{
    require(taps.size() >= 2, "a ladder needs taps");
    for (std::size_t n = 1; n < taps.size(); ++n)
        require(taps[n] > taps[n - 1], "ladder taps must rise with the index");
    require(v >= taps.front() && v <= taps.back(), "threshold outside the ladder's span");
    int best = 0;
    for (std::size_t n = 1; n < taps.size(); ++n)
        if (std::fabs(taps[n] - v) < std::fabs(taps[best] - v))
            best = static_cast<int>(n);
    return best;
}

StrobeCode choose_strobe_code(const std::vector<double>& coarse_delay, double fine_fullscale,
                              const std::vector<double>& targets)
{
    require(coarse_delay.size() == 16, "strobe delay needs 16 coarse delays");
    require(fine_fullscale > 0, "fine full scale must be positive");
    require(!targets.empty(), "no target delay");
    StrobeCode best{-1, -1, 0, 0};
    double best_miss = 1e9;
    for (int coarse = 0; coarse < 16; ++coarse)
        for (int fine = 0; fine < 16; ++fine) {
            double d = coarse_delay[coarse] + fine * fine_fullscale / 15;
            for (double target : targets)
                if (std::fabs(d - target) < best_miss) {
                    best_miss = std::fabs(d - target);
                    best = {coarse, fine, d, target};
                }
        }
    return best;
}

double energy_per_bit(double pin_watts, double shared_watts, double pins, double bit_rate)
{
    require(pin_watts > 0 && shared_watts >= 0, "supply power must be positive");
    require(pins >= 1 && bit_rate > 0, "pins and bit rate must be positive");
    return (pin_watts + shared_watts / pins) / bit_rate;
}

LaneFigures evaluate_lane(const Waveform& wave, const LaneNames& names, const std::vector<SentBit>& sent,
                          double vdd, double ui, double latency)
{
    require(names.th.size() == 4 && names.q.size() == 8, "lane names need four thresholds and eight Q bits");
    LaneFigures figures{};

    // sampler input at each clock's 50 % crossing
    struct Instant {
        double t;
        int phase;
    };
    std::vector<Instant> instants;
    for (double t : crossings(wave, names.ck0, vdd / 2, Edge::rise))
        instants.push_back({t, 0});
    for (double t : crossings(wave, names.ck1, vdd / 2, Edge::rise))
        instants.push_back({t, 1});

    std::vector<SlicerSample> samples;
    for (const auto& instant : instants) {
        auto nearest = std::min_element(sent.begin(), sent.end(), [&](const SentBit& a, const SentBit& b) {
            return std::fabs(instant.t - a.launch - latency) < std::fabs(instant.t - b.launch - latency);
        });
        if (std::fabs(instant.t - nearest->launch - latency) > ui / 2 || !nearest->compared)
            continue;
        int previous = nearest->index == 0 ? 0 : (nearest - 1)->value;
        int slicer = 2 * instant.phase + (previous ? 0 : 1);
        samples.push_back({slicer, wave.at(names.in, instant.t), wave.at(names.th[slicer], instant.t), nearest->value});
    }
    EyeReport eye = eye_per_slicer(samples);
    figures.inner_eye = eye.worst.eye;
    figures.worst_slicer = eye.worst.slicer;
    for (const auto& slicer : eye.slicers)
        figures.slicer_eye.push_back(slicer.eye);

    // words on RCLK, a group a read because RCLK stops while the gate is closed
    auto edges = crossings(wave, names.rclk, vdd / 2, Edge::rise);
    require(edges.size() >= 2, "RCLK never ran");
    std::vector<std::vector<double>> groups{{edges[0]}};
    for (std::size_t n = 1; n < edges.size(); ++n) {
        if (edges[n] - edges[n - 1] > 12 * ui)
            groups.emplace_back();
        groups.back().push_back(edges[n]);
    }

    int reads = sent.back().read + 1;
    std::vector<std::vector<int>> received(static_cast<std::size_t>(reads));
    std::vector<std::vector<int>> expected(static_cast<std::size_t>(reads));
    for (const auto& bit : sent)
        expected[static_cast<std::size_t>(bit.read)].push_back(bit.value);
    for (const auto& group : groups) {
        int owner = -1;
        for (const auto& bit : sent)
            if (bit.index == 0 && bit.launch < group.front())
                owner = bit.read;
        require(owner >= 0, "RCLK ran before the first read");
        auto& stream = received[static_cast<std::size_t>(owner)];
        require(stream.empty(), "RCLK stopped and started again within one read");
        for (double t : group)
            for (const auto& q : names.q)
                stream.push_back(wave.at(q, t) > vdd / 2 ? 1 : 0);
    }

    // framing from the longest read, which the word offset of every read shares
    int longest = 0;
    for (int read = 1; read < reads; ++read)
        if (expected[static_cast<std::size_t>(read)].size() > expected[static_cast<std::size_t>(longest)].size())
            longest = read;
    require(received[static_cast<std::size_t>(longest)].size() > 24, "too few words in the stream read");
    figures.framing = count_errors(received[static_cast<std::size_t>(longest)],
                                   expected[static_cast<std::size_t>(longest)], 0, 24).offset;

    for (const auto& bit : sent) {
        if (!bit.compared)
            continue;
        const auto& stream = received[static_cast<std::size_t>(bit.read)];
        std::size_t at = static_cast<std::size_t>(bit.index + figures.framing);
        bool captured = at < stream.size();
        bool wrong = captured && stream[at] != bit.value;
        if (bit.read != longest) {
            figures.burst_bits_captured += captured;
            if (bit.index == 0)
                figures.burst_bit0_errors = captured ? wrong : 1;
        }
        if (!captured)
            continue;
        ++figures.bits;
        figures.errors += wrong;
    }
    return figures;
}

} // namespace lichen
