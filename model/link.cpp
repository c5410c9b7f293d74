// Bit-by-bit read link of 16 pins around the training logic

#include "link.hpp"

#include "prbs7.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace lichen::model {

namespace {

constexpr double tck = 1.25e-9;
// Bits older than this are dropped. The pulse lasts 14 ns, but the eye of a stream is taken after
// it, so a whole stream of 15 reads must stay.
constexpr double bit_window = 400e-9;

Params scaled(const Params& params, double scale)
{
    Params copy = params;
    for (double& v : copy.pad_pulse)
        v *= scale;
    for (double& v : copy.outp_pulse)
        v *= scale;
    return copy;
}

long step_of(double t, double ui) { return static_cast<long>(std::floor(t / ui + 1e-9)); }

} // namespace

Link::Link(const Params& params, const Scenario& scenario, std::unique_ptr<Logic> logic)
    : params_(params), scenario_(scenario), scaled_(scaled(params, scenario.pulse_scale)), amplifier_(scaled_),
      skews_(seeded_skews(scenario.skew_seed)), bounce_(scaled_), logic_(std::move(logic))
{
    if (scenario.pulse_scale <= 0)
        throw std::invalid_argument("the channel scale must be positive");
    for (int p = 0; p < pin_count; ++p) {
        PinSkew skew = skews_[static_cast<std::size_t>(p)];
        for (int k = 0; k < slicer_count; ++k)
            skew.offset[static_cast<std::size_t>(k)] +=
                scenario.extra_offset[static_cast<std::size_t>(p)][static_cast<std::size_t>(k)];
        pins_.push_back(std::make_unique<Pin>(scaled_, amplifier_, skew));
    }
    auto peak = std::max_element(params.outp_pulse.begin(), params.outp_pulse.end());
    main_cursor_ = static_cast<double>(peak - params.outp_pulse.begin()) * params.pulse_step;
    logic_->reset();
    now_ = logic_->outputs();
    applied_ = now_;
}

// gate state of a step: the last loaded bit at or before it, closed before any load
bool Link::gate_open_at(double t) const
{
    long step = step_of(t - gate_tcq, params_.ui);
    auto it = gate_.upper_bound(step);
    if (it == gate_.begin())
        return false;
    return std::prev(it)->second != 0;
}

// next time after t where the gate changes, or infinity where it holds as far as it is loaded
double Link::gate_change_after(double t) const
{
    long step = step_of(t - gate_tcq, params_.ui);
    bool state = gate_open_at(t);
    long last = gate_.empty() ? step : std::max(step, gate_.rbegin()->first);
    for (long s = step + 1; s <= last; ++s) {
        auto it = gate_.upper_bound(s);
        bool open = it != gate_.begin() && std::prev(it)->second != 0;
        if (open != state)
            return static_cast<double>(s) * params_.ui + gate_tcq;
    }
    return INFINITY;
}

void Link::take_command(long edge)
{
    bool seamless = edge - last_command_ == 2;
    last_command_ = edge;
    double preamble = static_cast<double>(edge) * rclk_period + read_latency_dram + params_.tdqsck;
    double first = preamble + 2 * tck;
    if (seamless) {
        first = sent_.back().first_bit + 16 * params_.ui;
    } else {
        dqs_.push_back({preamble + tck, 1});
        dqs_.push_back({preamble + 1.5 * tck, 0});
        stream_start_ = first;
        for (auto& bits : stream_bits_)
            bits.clear();
    }
    for (int b = 0; b < 16; ++b)
        dqs_.push_back({first + b * params_.ui, b % 2 == 0 ? 1 : 0});

    SentRead read{edge, seamless, first, {}};
    for (int p = 0; p < pin_count; ++p) {
        auto index = static_cast<std::size_t>(p);
        Prbs7 generator(seamless ? prbs_state_[index] : prbs7_pin_seed(static_cast<unsigned>(p)));
        std::uint16_t word = 0;
        for (int b = 0; b < 16; ++b) {
            int bit = generator.next();
            word = static_cast<std::uint16_t>(word | (bit << b));
            if (bit)
                bits_[index].push_back({first + b * params_.ui, 1}); // Pin adds its own skew
            stream_bits_[index].push_back(bit);
            if (p == 0)
                pin0_sent_.push_back({first + b * params_.ui, bit});
        }
        prbs_state_[index] = generator.state();
        read.word[index] = word;

        double oldest = first - bit_window;
        auto& list = bits_[index];
        list.erase(list.begin(), std::find_if(list.begin(), list.end(), [&](const Launch& l) { return l.time >= oldest; }));
        pins_[index]->set_bits(list);
    }
    bounce_.set_bits(bits_);
    sent_.push_back(read);
}

void Link::open_gate(double at)
{
    open_ = true;
    edge_k_ = 0;
    point_ = {cycle_, applied_.strobe_code, applied_.deskew[0], applied_.threshold[0], applied_.force[0],
              applied_.force_value[0], 0, 0};
    clock_edges_.clear();
    clock_edge_k_.clear();
    for (int p = 0; p < pin_count; ++p) {
        auto index = static_cast<std::size_t>(p);
        y_previous_[index] = 0;
        // positions 22 and 23 take the front flops' last decisions while the pointer rests
        ring_[index][22].push_back({at, last_y_[index][0]});
        ring_[index][23].push_back({at, last_y_[index][1]});
    }
}

void Link::decide(const GatedEdge& edge)
{
    long k = edge_k_++;
    int phase = static_cast<int>(k & 1);
    double close = gate_change_after(edge.at_gate);
    std::array<double, pin_count> times{};
    for (int p = 0; p < pin_count; ++p) {
        auto index = static_cast<std::size_t>(p);
        const Pin& pin = *pins_[index];
        double estimate = pin.clock_at(edge.launch, applied_.strobe_code, applied_.deskew[index], 0);
        double vss = bounce_.at(estimate);
        double t = pin.clock_at(edge.launch, applied_.strobe_code, applied_.deskew[index], vss);
        if (p == 0)
            bounce_terms_.push_back(t - estimate);
        times[index] = t;

        int upper = applied_.force[index] ? (applied_.force_value[index] ? 1 : 0) : y_previous_[index];
        int slicer = 2 * phase + (upper ? 0 : 1);
        int code = applied_.threshold[index][static_cast<std::size_t>(slicer)];
        int y = pin.outp_at(t) > pin.threshold(slicer, code) ? 1 : 0;
        y_previous_[index] = y;
        last_y_[index][static_cast<std::size_t>(phase)] = y;
        if (p == 0) {
            pin0_edges_.push_back({t, phase});
            double launch = t - main_cursor_;
            auto it = std::lower_bound(pin0_sent_.begin(), pin0_sent_.end(), launch - params_.ui / 2,
                                       [](const Launch& l, double v) { return l.time < v; });
            int sent = it != pin0_sent_.end() && it->time < launch + params_.ui / 2 ? it->value : 0;
            point_.errors += y != sent;
            ++point_.decisions;
        }

        // The ring stores only while RSTB (the gate) stays high a hold time past the pin's edge.
        if (close > t + params_.gate_hold) {
            auto& slot = ring_[index][static_cast<std::size_t>(k % ring_positions)];
            slot.push_back({t + params_.ring_store, y});
            if (slot.size() > 4)
                slot.erase(slot.begin());
        }
    }
    clock_edges_.push_back(times);
    clock_edge_k_.push_back(static_cast<int>(k));
}

// DQS arrivals at st_gate and gate changes, in time order, up to `until`
void Link::advance_to(double until)
{
    for (;;) {
        double t_dqs = next_dqs_ < dqs_.size() ? dqs_[next_dqs_].launch + params_.dqs_gate : INFINITY;
        double t_gate = gate_change_after(processed_);
        // a change exactly at `until` is taken now, since the next call starts after it
        double t = std::min(t_dqs, t_gate);
        if (!(t <= until))
            break;
        if (t_gate <= t_dqs) {
            processed_ = t_gate;
            bool open = gate_open_at(t_gate);
            if (open && !open_) {
                open_gate(t_gate);
                if (dqs_level_)
                    decide({t_gate, t_gate - params_.dqs_gate}); // runt edge at the opening
            } else if (!open) {
                if (open_)
                    trace_.push_back(point_);
                open_ = false;
            }
        } else {
            processed_ = t_dqs;
            const DqsEdge& e = dqs_[next_dqs_++];
            if (e.level != dqs_level_) {
                dqs_level_ = e.level;
                if (open_)
                    decide({t_dqs, e.launch});
            }
        }
    }
    processed_ = std::max(processed_, until);
}

void Link::step(bool controller_read)
{
    now_ = logic_->outputs();
    double start = static_cast<double>(cycle_) * rclk_period;

    // codes reach the analog side now; they must not move while the gate is open
    auto note = [&](bool changed, const std::string& what) {
        if (!changed)
            return;
        bool open = false;
        for (int k = 0; k < 8; ++k)
            open = open || gate_open_at(start + k * params_.ui + gate_tcq + 1e-12);
        if (open || open_)
            violations_.push_back({cycle_, what});
    };
    note(now_.strobe_code != applied_.strobe_code, "strobe code");
    for (int p = 0; p < pin_count; ++p) {
        auto index = static_cast<std::size_t>(p);
        note(now_.deskew[index] != applied_.deskew[index], "deskew of pin " + std::to_string(p));
        note(now_.threshold[index] != applied_.threshold[index], "threshold of pin " + std::to_string(p));
        note(now_.force[index] != applied_.force[index] || now_.force_value[index] != applied_.force_value[index],
             "force of pin " + std::to_string(p));
    }
    applied_ = now_;

    long next = cycle_ + 1;
    if (now_.gate_load)
        for (int k = 0; k < 8; ++k)
            gate_[8 * next + 2 + k] = (now_.gate_pattern >> k) & 1;
    if (now_.read_command)
        take_command(next);
    if (now_.word_valid)
        words_.push_back({cycle_, now_.word});

    double load = static_cast<double>(next) * rclk_period + rclk_delay;
    advance_to(load);
    std::array<std::uint8_t, pin_count> loaded{};
    for (int p = 0; p < pin_count; ++p) {
        auto index = static_cast<std::size_t>(p);
        int group = std::min(now_.hsel[index], 2);
        int value = 0;
        for (int b = 0; b < 8; ++b) {
            const auto& slot = ring_[index][static_cast<std::size_t>(8 * group + b)];
            int bit = 0;
            for (const auto& write : slot)
                if (write.first <= load)
                    bit = write.second;
            value |= bit << b;
        }
        loaded[index] = static_cast<std::uint8_t>(value);
    }

    logic_->edge(q_, controller_read);
    q_ = loaded;
    cycle_ = next;
}

void Link::run(long cycles, bool controller_read)
{
    for (long n = 0; n < cycles; ++n)
        step(controller_read);
}

void Link::write_register(int address, std::uint32_t value)
{
    logic_->write_register(address, value);
    step();
}

std::uint32_t Link::read_register(int address)
{
    logic_->select_register(address);
    step();
    return logic_->register_data();
}

double Link::clock_path(int p) const
{
    auto index = static_cast<std::size_t>(p);
    return pins_[index]->clock_at(0, applied_.strobe_code, applied_.deskew[index], 0);
}

// Edge k samples bit k + o - 1, and DQS edge k is launched (k - 2) UI after bit 0.
double Link::sample_after_launch(int p, int bit_offset) const
{
    return clock_path(p) - (1 + bit_offset) * params_.ui - skews_[static_cast<std::size_t>(p)].data;
}

std::vector<Sample> Link::stream_samples(int p, long first, long last) const
{
    auto index = static_cast<std::size_t>(p);
    const auto& bits = stream_bits_[index];
    std::vector<Sample> samples;
    for (std::size_t e = 0; e < clock_edges_.size(); ++e) {
        // the bit whose OUTP peak lies nearest the edge
        double t = clock_edges_[e][index];
        long n = std::lround((t - stream_start_ - skews_[index].data - main_cursor_) / params_.ui);
        if (n < first || n >= last || n < 1 || n >= static_cast<long>(bits.size()))
            continue;
        samples.push_back({t, clock_edge_k_[e] & 1, bits[static_cast<std::size_t>(n - 1)],
                           bits[static_cast<std::size_t>(n)]});
    }
    return samples;
}

std::vector<Sample> Link::pin0_samples(double from, double to) const
{
    auto find = [&](double launch) -> const Launch* {
        auto it = std::lower_bound(pin0_sent_.begin(), pin0_sent_.end(), launch - params_.ui / 2,
                                   [](const Launch& l, double v) { return l.time < v; });
        return it != pin0_sent_.end() && it->time < launch + params_.ui / 2 ? &*it : nullptr;
    };
    std::vector<Sample> samples;
    for (const auto& [t, phase] : pin0_edges_) {
        const Launch* bit = find(t - main_cursor_);
        if (bit == nullptr || bit->time < from - 1e-12 || bit->time > to + 1e-12)
            continue;
        const Launch* previous = find(bit->time - params_.ui);
        samples.push_back({t, phase, previous != nullptr ? previous->value : 0, bit->value});
    }
    return samples;
}

double Link::bounce_delay_pp() const
{
    if (bounce_terms_.empty())
        return 0;
    auto [low, high] = std::minmax_element(bounce_terms_.begin(), bounce_terms_.end());
    return *high - *low;
}

} // namespace lichen::model
