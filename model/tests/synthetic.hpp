// Synthetic corners for the model tests
#pragma once

#include "model.hpp"

#include <cmath>
#include <functional>

namespace synthetic {

using lichen::model::Params;

// An even ladder from 0.10 V in 5 mV steps, slicers without offsets and evenly stepped delay lines
inline Params corner(double pulse_step)
{
    Params p;
    p.corner = "synthetic";
    p.ui = 625e-12;
    p.vdd = 1.2;
    p.tdqsck = 2e-9;
    p.pulse_step = pulse_step;
    for (int n = 0; n < lichen::model::threshold_codes; ++n)
        p.taps.push_back(0.10 + 0.005 * n);
    for (auto& line : p.offset)
        line = {0.2, 0.0, 0.3, 0.0};
    for (int n = 0; n < 16; ++n) {
        p.coarse.push_back(100e-12 * n);
        p.fine.push_back(6e-12 * n);
    }
    for (int n = 0; n < lichen::model::deskew_codes; ++n)
        p.deskew.push_back(4e-12 * n);
    p.strobe_path = 2.4e-9;
    p.dqs_gate = 1.4e-9;
    p.supply_delay_per_v = 1e-9;
    return p;
}

// The transfer curve sampled evenly over [from, to]
inline void set_transfer(Params& p, const std::function<double(double)>& curve, double from, double to, int points)
{
    p.transfer_pad.clear();
    p.transfer_outp.clear();
    for (int n = 0; n < points; ++n) {
        double v = from + (to - from) * n / (points - 1);
        p.transfer_pad.push_back(v);
        p.transfer_outp.push_back(curve(v));
    }
}

// PAD pulse from its samples, with OUTP as the curve of PAD delayed by whole steps (an amplifier
// with no pole) and a VSS pulse a tenth of PAD
inline void set_pulses(Params& p, std::vector<double> pad, const std::function<double(double)>& curve,
                       int delay_steps)
{
    p.pad_pulse = pad;
    p.outp_pulse.assign(pad.size(), 0.0);
    p.vss_pulse.assign(pad.size(), 0.0);
    for (std::size_t n = 0; n < pad.size(); ++n) {
        double delayed = n >= static_cast<std::size_t>(delay_steps) ? pad[n - static_cast<std::size_t>(delay_steps)] : 0.0;
        p.outp_pulse[n] = curve(p.pad_baseline + delayed) - curve(p.pad_baseline);
        p.vss_pulse[n] = 0.1 * pad[n];
    }
}

} // namespace synthetic
