#include "lane.hpp"

#include "crossings.hpp"
#include "errors.hpp"
#include "eye.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace lichen {

namespace {

void require(bool condition, const std::string& message)
{
    if (!condition)
        throw std::runtime_error(message);
}

// a PWL time or level
std::string format(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return std::string(text);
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

double Transfer::inverse(double output) const
{
    for (std::size_t n = 1; n < input_.size(); ++n)
        if (output >= output_[n - 1] && output <= output_[n] && output_[n] > output_[n - 1])
            return input_[n - 1] + (output - output_[n - 1]) / (output_[n] - output_[n - 1]) * (input_[n] - input_[n - 1]);
    throw std::runtime_error("transfer curve never reaches " + std::to_string(output) + " V");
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

double OffsetLine::at(double tap) const
{
    require(std::isfinite(tap_a) && std::isfinite(offset_a) && std::isfinite(tap_b) && std::isfinite(offset_b),
            "offset line needs finite points");
    if (std::fabs(tap_b - tap_a) < 1e-6)
        return (offset_a + offset_b) / 2;
    return offset_a + (offset_b - offset_a) * (tap - tap_a) / (tap_b - tap_a);
}

int code_for_target(const std::vector<double>& taps, const OffsetLine& line, double target)
{
    require(taps.size() >= 2, "a ladder needs taps");
    int best = -1;
    double best_miss = 0;
    for (std::size_t n = 0; n < taps.size(); ++n) {
        require(n == 0 || taps[n] > taps[n - 1], "ladder taps must rise with the index");
        double miss = std::fabs(taps[n] + line.at(taps[n]) - target);
        if (best < 0 || miss < best_miss) {
            best = static_cast<int>(n);
            best_miss = miss;
        }
    }
    double widest = 0;
    for (std::size_t n = 1; n < taps.size(); ++n)
        widest = std::max(widest, taps[n] - taps[n - 1]);
    require(best_miss <= widest, "no code reaches the threshold");
    return best;
}

std::vector<RampPoint> threshold_ramp(const Transfer& transfer, std::vector<double> targets, double below,
                                      double above, double step, double tck, double start)
{
    require(!targets.empty() && below >= 0 && above >= 0 && below + above > 0, "a ramp needs targets and a window");
    require(step > 0 && tck > 0 && start >= 0, "a ramp needs a positive step and cycle");
    std::sort(targets.begin(), targets.end());
    std::vector<std::pair<double, double>> windows;
    for (double target : targets) {
        if (!windows.empty() && target - below <= windows.back().second)
            windows.back().second = target + above;
        else
            windows.push_back({target - below, target + above});
    }

    std::vector<RampPoint> points{{0, transfer.inverse(windows.front().first)}};
    double t = start;
    for (const auto& [low, high] : windows) {
        double input_low = transfer.inverse(low);
        if (t > start)
            points.push_back({t + 0.1 * tck, input_low});
        t += tck;
        points.push_back({t, input_low});
        t += std::ceil((high - low) / step - 1e-9) * tck;
        points.push_back({t, transfer.inverse(high)});
    }
    return points;
}

double energy_per_bit(double pin_watts, double shared_watts, double pins, double bit_rate)
{
    require(pin_watts > 0 && shared_watts >= 0, "supply power must be positive");
    require(pins >= 1 && bit_rate > 0, "pins and bit rate must be positive");
    return (pin_watts + shared_watts / pins) / bit_rate;
}

namespace {

struct ReadSpan {
    int read;
    double first;
    double last;
};

std::vector<ReadSpan> read_spans(const std::vector<SentBit>& sent)
{
    std::vector<ReadSpan> spans;
    for (const auto& bit : sent) {
        if (spans.empty() || spans.back().read != bit.read)
            spans.push_back({bit.read, bit.launch, bit.launch});
        spans.back().last = bit.launch;
    }
    return spans;
}

long step_of(double t, double ui) { return std::lround(t / ui); }

} // namespace

std::vector<GateWindow> gate_windows(const std::vector<SentBit>& sent, double ui, double dqs_delay)
{
    require(!sent.empty(), "no bits to open the gate for");
    const double tcq = 0.3e-9; // gate flop clock to output
    auto edge = [ui](double t) { return static_cast<double>(step_of(t, ui)) * ui; };
    std::vector<GateWindow> windows;
    for (const auto& span : read_spans(sent)) {
        double preamble = span.first - 4 * ui;
        double finish = span.last + ui;
        GateWindow window{edge(preamble + dqs_delay + ui - tcq), edge(finish + dqs_delay + 3 * ui - 0.6e-9 - tcq)};
        require(window.close > window.open, "gate window closes before it opens");
        if (!windows.empty() && window.open <= windows.back().close)
            windows.back().close = std::max(windows.back().close, window.close);
        else
            windows.push_back(window);
    }
    return windows;
}

std::vector<GateLoad> gate_loads(const std::vector<GateWindow>& windows, double ui)
{
    // wanted gate state after each step, and the steps where it changes
    std::vector<std::pair<long, long>> open;
    std::vector<long> changes;
    for (const auto& window : windows) {
        long from = step_of(window.open, ui), to = step_of(window.close, ui);
        require(to > from && (open.empty() || from > open.back().second), "gate windows must rise and not touch");
        open.push_back({from, to});
        changes.push_back(from);
        changes.push_back(to);
    }
    auto state = [&](long step) {
        for (const auto& [from, to] : open)
            if (step >= from && step < to)
                return 1;
        return 0;
    };

    std::vector<GateLoad> loads;
    long t0 = 0;
    for (long change : changes) {
        if (!loads.empty() && change >= t0 + 3 && change <= t0 + 9)
            continue;
        // LOAD falls on a CK800 rising edge (even step), two or three steps before the change shows
        t0 = change - 4;
        t0 -= ((t0 % 2) + 2) % 2;
        require(t0 >= 2, "a gate change comes too early to load");
        for (long step = t0 - 2; step <= t0 + 2; ++step)
            require(state(step) == state(t0 - 3), "the gate changes while a pattern is loaded");
        GateLoad load{static_cast<double>(t0) * ui, {}};
        for (int k = 0; k < 8; ++k)
            load.pattern[k] = state(t0 + k + 2);
        loads.push_back(load);
    }
    return loads;
}

LaneNames slice_names(const std::string& front, const std::string& clocks)
{
    LaneNames names;
    names.ck0 = clocks + "ck0";
    names.ck1 = clocks + "ck1";
    names.in = front + "outp";
    for (int n = 0; n < 4; ++n)
        names.th.push_back(front + "th" + std::to_string(n));
    return names;
}

std::string code_ties(const std::string& name, int code, int bits, const std::string& high, const std::string& low)
{
    require(bits > 0 && bits < 31 && code >= 0 && code < (1 << bits),
            "code " + std::to_string(code) + " does not fit " + std::to_string(bits) + " bits of " + name);
    std::string text;
    for (int k = 0; k < bits; ++k) {
        std::string node = name + std::to_string(k);
        text += "r" + node + " " + node + " " + ((code >> k) & 1 ? high : low) + " 1k\n";
    }
    return text;
}

std::string one_hot_ties(const std::string& name, int code, const std::string& high, const std::string& low)
{
    require(code >= 0 && code < 64, "threshold code " + std::to_string(code) + " of " + name + " is not 0 to 63");
    std::string text;
    for (char level : {'l', 'h'}) {
        int line = level == 'l' ? code % 8 : code / 8;
        for (int k = 0; k < 8; ++k) {
            std::string node = name + level + std::to_string(k);
            text += "r" + node + " " + node + " " + (k == line ? high : low) + " 1k\n";
        }
    }
    return text;
}

void write_ramp_source(const std::string& path, const std::vector<RampPoint>& ramp, double stop)
{
    require(!ramp.empty() && stop > ramp.back().time, "a threshold ramp needs points before its stop time");
    std::ofstream file(path);
    require(file.good(), "cannot write " + path);
    file << "vdrv drive_dq 0 pwl(";
    for (std::size_t n = 0; n < ramp.size(); ++n)
        file << (n ? " " : "") << format(ramp[n].time) << ' ' << format(ramp[n].input);
    file << ")\n.param ramp_stop=" << format(stop) << "\n.csparam ramp_stop={ramp_stop}\n";
    require(file.good(), "cannot write " + path);
}

EnergyWindow energy_window(const std::vector<SentBit>& sent, double latency, double ui)
{
    double first = 0, last = 0;
    bool found = false;
    for (const auto& bit : sent) {
        if (bit.read != stream_read || !bit.compared)
            continue;
        if (!found)
            first = bit.launch;
        last = bit.launch;
        found = true;
    }
    require(found, "no compared stream bits to take the energy over");
    return {first + latency, last + latency, last - first + ui};
}

double stimulus_end(double stimulus_stop, double reads_stop, double ui)
{
    double end = 1.5 + (reads_stop - stimulus_stop) / (2 * ui);
    return end < 1.5 ? 1.5 : std::floor(2 * end + 1) / 2;
}

std::string gate_sources(const std::vector<GateLoad>& loads, double ui, double vdd)
{
    // LOAD spans the CK800 falling edge before t0, GPAT settles 0.64 UI ahead of it. LOAD is held
    // from the start until the first pattern, so that the gate register holds zeros out of reset.
    std::string load = " 0 " + format(vdd), gpat[8];
    int level[8] = {0, 0, 0, 0, 0, 0, 0, 0};
    for (auto& text : gpat)
        text = " 0 0";
    for (const auto& entry : loads) {
        double t0 = entry.t0;
        if (&entry != &loads.front())
            load += " " + format(t0 - 1.76 * ui) + " 0 " + format(t0 - 1.6 * ui) + " " + format(vdd);
        load += " " + format(t0 + 0.24 * ui) + " " + format(vdd) + " " + format(t0 + 0.4 * ui) + " 0";
        for (int k = 0; k < 8; ++k)
            if (entry.pattern[k] != level[k]) {
                gpat[k] += " " + format(t0 - 2.4 * ui) + " " + format(level[k] * vdd) + " " + format(t0 - 2.24 * ui)
                           + " " + format(entry.pattern[k] * vdd);
                level[k] = entry.pattern[k];
            }
    }
    std::string text = "vload load_drive 0 pwl(" + load.substr(1) + ")\nrload load_drive load 1k\n";
    for (int k = 0; k < 8; ++k) {
        std::string n = std::to_string(k);
        text += "vgpat" + n + " gpat" + n + "_drive 0 pwl(" + gpat[k].substr(1) + ")\nrgpat" + n + " gpat" + n
                + "_drive gpat" + n + " 1k\n";
    }
    return text;
}

std::vector<GroupRead> ring_reads(const std::vector<SentBit>& sent, double ui, double latency, int framing,
                                  double rclk_first, double rclk_period)
{
    require(!sent.empty(), "no bits to read");
    require(framing >= 0 && rclk_period > 0 && ui > 0, "ring reads need a framing, a UI and an RCLK period");
    const double store = 0.25e-9; // capture clock delay and setup inside the ring
    const double window = 17 * ui;
    auto spans = read_spans(sent);

    // edge k of a read's opening, nominally
    auto edge = [&](const ReadSpan& span, long k) { return span.first + latency + static_cast<double>(k - framing) * ui; };
    auto last_k = [&](const ReadSpan& span) { return framing + std::lround((span.last - span.first) / ui); };

    std::vector<GroupRead> reads;
    double previous = -1;
    for (std::size_t r = 0; r < spans.size(); ++r) {
        const ReadSpan& span = spans[r];
        long end = last_k(span);
        for (long base = 0; base <= end; base += 8) {
            int group = static_cast<int>((base / 8) % 3);
            double complete = edge(span, std::min(base + 7, end) + 1) + store;

            // rewritten by this opening a lap later, or by the next opening at this group's first position
            double rewrite = 1e9;
            if (base + ring_positions <= end + 3) // postamble edges store too
                rewrite = edge(span, base + ring_positions + 1);
            else if (r + 1 < spans.size())
                rewrite = edge(spans[r + 1], 8 * group + 1);
            double target = (complete + std::min(rewrite, complete + window)) / 2;

            long m = std::lround((target - rclk_first) / rclk_period);
            double at = rclk_first + static_cast<double>(m) * rclk_period;
            if (at <= previous + rclk_period / 2)
                at = previous + rclk_period;
            require(at >= complete && at <= rewrite - store,
                    "no RCLK edge reads group " + std::to_string(group) + " of read " + std::to_string(span.read)
                        + " while it is stable");
            reads.push_back({at, group});
            previous = at;
        }
    }
    return reads;
}

double command_time(double first_bit, double ui, double tdqsck)
{
    return first_bit - 4 * ui - tdqsck - dram_read_latency;
}

std::vector<GateWindow> trained_gate_windows(const std::vector<SentBit>& sent, double ui, double tdqsck,
                                             int gate_position)
{
    require(!sent.empty(), "no bits to open the gate for");
    require(gate_position >= 0 && gate_position < 64, "gate position out of range");
    std::vector<GateWindow> windows;
    for (const auto& span : read_spans(sent)) {
        long bits = std::lround((span.last - span.first) / ui) + 1;
        long open = step_of(command_time(span.first, ui, tdqsck), ui) + gate_position;
        long close = open + bits + gate_extra_steps;
        GateWindow window{static_cast<double>(open) * ui, static_cast<double>(close) * ui};
        if (!windows.empty() && window.open <= windows.back().close)
            windows.back().close = std::max(windows.back().close, window.close);
        else
            windows.push_back(window);
    }
    return windows;
}

std::vector<GroupRead> trained_ring_reads(const std::vector<SentBit>& sent, double ui, double tdqsck, int latency,
                                          int bit_offset, double rclk_first, double rclk_period)
{
    require(!sent.empty(), "no bits to read");
    require(latency >= 0 && latency < 16 && bit_offset >= 0 && bit_offset < 4, "read latency or bit offset out of range");
    const double rclk_delay = 0.3e-9; // st_div, CK800 edge to RCLK
    std::vector<GroupRead> reads;
    double previous_command = 0, opening_command = 0, opening_first = 0;
    long previous_bits = -1, byte = 0;
    for (const auto& span : read_spans(sent)) {
        double command = command_time(span.first, ui, tdqsck);
        double edges = (command - (rclk_first - rclk_delay)) / rclk_period;
        require(std::fabs(edges - std::round(edges)) < 1e-3, "a read's command does not fall on an RCLK edge");
        long bits = std::lround((span.last - span.first) / ui) + 1;

        // the gate joins a read to the one before when its window opens before that one's closes
        if (previous_bits < 0 || command - previous_command > static_cast<double>(previous_bits + gate_extra_steps) * ui) {
            opening_command = command;
            opening_first = span.first;
            byte = 0;
        }
        previous_command = command;
        previous_bits = bits;

        // bit p of the opening is on edge p + 1 - o, and byte n holds edges 8n .. 8n + 7
        long last_edge = std::lround((span.last - opening_first) / ui) + 1 - bit_offset;
        for (; byte <= last_edge / 8; ++byte)
            reads.push_back({opening_command + static_cast<double>(latency + byte) * rclk_period + rclk_delay,
                             static_cast<int>(byte % 3)});
    }
    return reads;
}

std::string hsel_sources(const std::vector<GroupRead>& reads, double rclk_period, double vdd)
{
    const double edge = 100e-12;
    std::string points[2] = {" 0 0", " 0 0"};
    int level = 0;
    for (const auto& read : reads) {
        double change = read.rclk - rclk_period / 2;
        require(change > edge, "an RCLK read comes before HSEL can be set");
        for (int bit = 0; bit < 2; ++bit) {
            int from = (level >> bit) & 1, to = (read.group >> bit) & 1;
            if (from != to)
                points[bit] += " " + format(change) + " " + format(from * vdd) + " " + format(change + edge) + " "
                               + format(to * vdd);
        }
        level = read.group;
    }
    std::string text;
    for (int bit = 0; bit < 2; ++bit) {
        std::string n = std::to_string(bit);
        text += "vhsel" + n + " hsel" + n + "_drive 0 pwl(" + points[bit].substr(1) + ")\n";
        text += "rhsel" + n + " hsel" + n + "_drive hsel" + n + " 1k\n";
    }
    return text;
}

void write_ring_reads(const std::string& path, const std::vector<GroupRead>& reads, double stop)
{
    std::ofstream file(path);
    require(file.good(), "cannot write " + path);
    file << "# stop_s " << stop << "\n# rclk_s group\n";
    for (const auto& read : reads)
        file << read.rclk << ' ' << read.group << '\n';
    require(file.good(), "cannot write " + path);
}

std::vector<GroupRead> read_ring_reads(const std::string& path)
{
    std::ifstream file(path);
    require(file.good(), "cannot read ring reads " + path);
    std::vector<GroupRead> reads;
    std::string line;
    while (std::getline(file, line)) {
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream fields(line);
        std::string at, group, extra;
        require(static_cast<bool>(fields >> at >> group) && !(fields >> extra), "garbled ring read in " + path + ": " + line);
        double g = number(group, path);
        require(g == 0 || g == 1 || g == 2, "ring group out of range in " + path + ": " + line);
        reads.push_back({number(at, path), static_cast<int>(g)});
        require(reads.size() == 1 || reads.back().rclk > reads[reads.size() - 2].rclk,
                "ring reads out of order in " + path);
    }
    require(!reads.empty(), "no ring reads in " + path);
    return reads;
}

std::map<int, std::vector<int>> received_bits(const Waveform& wave, const LaneNames& names,
                                              const std::vector<SentBit>& sent, const std::vector<GroupRead>& reads,
                                              double vdd, double latency, double rclk_period)
{
    require(names.q.size() == 8 && names.hsel.size() == 2, "lane names need eight Q bits and two HSEL bits");

    // gate openings, each up to the next one's start
    auto rises = crossings(wave, names.gate, vdd / 2, Edge::rise);
    if (wave.column(names.gate).front() > vdd / 2)
        rises.insert(rises.begin(), wave.time().front());
    auto ck0 = crossings(wave, names.ck0, vdd / 2, Edge::rise);
    auto ck1 = crossings(wave, names.ck1, vdd / 2, Edge::rise);

    // owner read and clock edges of each opening; an edge stores the decision of the edge before it
    struct Store {
        double at;
        int read;
        long k;
    };
    std::vector<Store> stores;
    auto spans = read_spans(sent);
    std::map<int, std::vector<int>> received;
    auto falls = crossings(wave, names.gate, vdd / 2, Edge::fall);
    for (std::size_t n = 0; n < rises.size(); ++n) {
        double from = rises[n];
        double to = n + 1 < rises.size() ? rises[n + 1] : wave.time().back();
        double close = to;
        for (double fall : falls)
            if (fall > from) {
                close = std::min(close, fall);
                break;
            }
        int owner = -1;
        for (const auto& span : spans)
            if (span.first + latency >= from && span.first + latency < close) {
                require(owner < 0, "two reads in one gate opening");
                owner = span.read;
            }
        std::vector<std::pair<double, int>> edges;
        for (double t : ck0)
            if (t > from && t < to)
                edges.push_back({t, 0});
        for (double t : ck1)
            if (t > from && t < to)
                edges.push_back({t, 1});
        std::sort(edges.begin(), edges.end());
        while (!edges.empty() && edges.front().second != 0)
            edges.erase(edges.begin());
        for (std::size_t k = 1; k < edges.size(); ++k)
            require(edges[k].second != edges[k - 1].second, "CK0 and CK1 edges do not alternate");
        if (owner < 0)
            continue;
        received[owner].assign(edges.size(), -1);
        for (std::size_t k = 1; k < edges.size(); ++k)
            stores.push_back({edges[k].first, owner, static_cast<long>(k) - 1});
    }

    // scheduled reads: Q half a period after the RCLK edge, each position credited to its last store
    auto rclk = crossings(wave, names.rclk, vdd / 2, Edge::rise);
    std::set<std::pair<int, long>> taken;
    for (const auto& read : reads) {
        auto nearest = std::min_element(rclk.begin(), rclk.end(), [&](double a, double b) {
            return std::fabs(a - read.rclk) < std::fabs(b - read.rclk);
        });
        require(nearest != rclk.end() && std::fabs(*nearest - read.rclk) < rclk_period / 4,
                "RCLK has no rising edge near the scheduled read at " + std::to_string(read.rclk * 1e9) + " ns");
        double edge = *nearest, sample = edge + rclk_period / 2;
        require(sample <= wave.time().back(), "the run ends before a scheduled read is taken");
        int group = (wave.at(names.hsel[0], edge) > vdd / 2 ? 1 : 0) + (wave.at(names.hsel[1], edge) > vdd / 2 ? 2 : 0);
        require(group == read.group, "HSEL does not hold the scheduled group at an RCLK edge");
        for (int b = 0; b < 8; ++b) {
            long position = 8 * group + b;
            const Store* last = nullptr;
            for (const auto& store : stores)
                if (store.at < edge && store.k % ring_positions == position && (!last || store.at > last->at))
                    last = &store;
            if (!last)
                continue;
            // the first scheduled read after the store is the one the logic takes
            if (!taken.insert({last->read, last->k}).second)
                continue;
            int value = wave.at(names.q[static_cast<std::size_t>(b)], sample) > vdd / 2 ? 1 : 0;
            received[last->read][static_cast<std::size_t>(last->k)] = value;
        }
    }
    return received;
}

SegmentResult evaluate_segment(const Waveform& wave, const LaneNames& names, const std::vector<SentBit>& sent,
                               const std::vector<GroupRead>& reads, double vdd, double ui, double latency,
                               double rclk_period)
{
    require(names.th.size() == 4, "lane names need four thresholds");
    require(!sent.empty(), "a segment needs bits");
    SegmentResult result;
    result.sent = sent;
    result.received = received_bits(wave, names, sent, reads, vdd, latency, rclk_period);

    // sampler input at each clock's 50 % crossing; the bit before a read's first is the preamble's 0
    for (int phase = 0; phase < 2; ++phase)
        for (double t : crossings(wave, phase == 0 ? names.ck0 : names.ck1, vdd / 2, Edge::rise)) {
            auto after = std::lower_bound(sent.begin(), sent.end(), t - latency - ui / 2,
                                          [](const SentBit& bit, double at) { return bit.launch < at; });
            if (after == sent.end() || std::fabs(t - after->launch - latency) > ui / 2 || !after->compared)
                continue;
            bool first = after == sent.begin() || (after - 1)->read != after->read;
            int previous = first ? 0 : (after - 1)->value;
            int slicer = 2 * phase + (previous ? 0 : 1);
            result.samples.push_back(
                {slicer, wave.at(names.in, t), wave.at(names.th[static_cast<std::size_t>(slicer)], t), after->value});
        }
    return result;
}

LaneFigures merge_segments(const std::vector<SegmentResult>& segments, const std::vector<double>& offsets,
                           int max_framing)
{
    require(!segments.empty(), "no segments to merge");
    require(max_framing >= 0, "framing window must not be negative");

    // each read of each segment, its bits by position
    struct Read {
        int id;
        std::vector<const SentBit*> bits;
        const std::vector<int>* received;
    };
    static const std::vector<int> nothing;
    std::vector<Read> reads;
    std::set<std::pair<int, long>> compared;
    std::vector<long> stream;
    std::vector<SlicerSample> samples;
    for (const auto& segment : segments) {
        for (std::size_t n = 0; n < segment.sent.size(); ++n) {
            const SentBit& bit = segment.sent[n];
            if (n == 0 || segment.sent[n - 1].read != bit.read) {
                auto found = segment.received.find(bit.read);
                reads.push_back({bit.read, {}, found == segment.received.end() ? &nothing : &found->second});
            }
            reads.back().bits.push_back(&bit);
            if (!bit.compared)
                continue;
            require(compared.insert({bit.read, bit.index}).second,
                    "bit " + std::to_string(bit.index) + " of read " + std::to_string(bit.read) + " is compared twice");
            if (bit.read == stream_read)
                stream.push_back(bit.index);
        }
        samples.insert(samples.end(), segment.samples.begin(), segment.samples.end());
    }
    std::sort(stream.begin(), stream.end());
    for (std::size_t n = 1; n < stream.size(); ++n)
        require(stream[n] == stream[n - 1] + 1, "the segments leave stream bit " + std::to_string(stream[n - 1] + 1)
                                                    + " uncompared");

    // framing over the bits that every offset in the window reaches
    LaneFigures figures;
    std::size_t best = 0;
    bool reachable = false;
    for (int offset = 0; offset <= max_framing; ++offset) {
        std::size_t mismatches = 0;
        for (const auto& read : reads)
            for (std::size_t p = 0; p < read.bits.size(); ++p)
                if (read.bits[p]->compared && p + static_cast<std::size_t>(max_framing) < read.received->size()) {
                    mismatches += (*read.received)[p + static_cast<std::size_t>(offset)] != read.bits[p]->value;
                    reachable = true;
                }
        if (offset == 0 || mismatches < best) {
            best = mismatches;
            figures.framing = offset;
        }
    }
    require(reachable, "no compared bit reached Q at every framing offset");

    std::map<int, std::size_t> reached;
    for (const auto& read : reads) {
        bool isolated = read.id != stream_read;
        if (isolated)
            reached[read.id] += 0;
        for (std::size_t p = 0; p < read.bits.size(); ++p) {
            const SentBit& bit = *read.bits[p];
            if (!bit.compared)
                continue;
            std::size_t at = p + static_cast<std::size_t>(figures.framing);
            bool captured = at < read.received->size() && (*read.received)[at] >= 0;
            bool wrong = !captured || (*read.received)[at] != bit.value;
            ++figures.bits;
            figures.errors += wrong;
            if (wrong)
                figures.wrong.push_back(std::to_string(bit.read) + ":" + std::to_string(bit.index)
                                        + (captured ? "" : " lost"));
            if (isolated) {
                reached[read.id] += captured;
                figures.read_errors += wrong;
                if (bit.index == 0)
                    figures.burst_bit0_errors += wrong;
            } else {
                ++figures.stream_bits;
            }
        }
    }
    figures.isolated_reads = reached.size();
    if (!reached.empty()) {
        figures.isolated_bits = reached.begin()->second;
        for (const auto& [read, count] : reached)
            figures.isolated_bits = std::min(figures.isolated_bits, count);
    }

    EyeReport eye = eye_per_slicer(samples, offsets);
    figures.inner_eye = eye.worst.eye;
    figures.worst_slicer = eye.worst.slicer;
    for (const auto& slicer : eye.slicers)
        figures.slicer_eye.push_back(slicer.eye);
    return figures;
}

std::vector<std::vector<Decision>> slicer_decisions(const Waveform& wave, const LaneNames& names,
                                                    const std::vector<std::string>& latches, double vdd,
                                                    double ui, double from)
{
    require(names.th.size() == 4 && latches.size() == 4, "four slicers need four thresholds and four latches");
    std::vector<std::vector<Decision>> decisions(4);
    for (std::size_t slicer = 0; slicer < 4; ++slicer)
        for (double t : crossings(wave, slicer < 2 ? names.ck0 : names.ck1, vdd / 2, Edge::rise)) {
            if (t < from || t + 1.5 * ui > wave.time().back())
                continue;
            decisions[slicer].push_back({wave.at(names.in, t), wave.at(names.th[slicer], t),
                                         wave.at(latches[slicer], t + 1.5 * ui) > vdd / 2 ? 1 : 0});
        }
    return decisions;
}

} // namespace lichen
