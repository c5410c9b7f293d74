// Link model: one corner's characterised blocks and the analog path of one pin
#pragma once

#include <array>
#include <iosfwd>
#include <string>
#include <vector>

namespace lichen::model {

constexpr int pin_count = 16;
constexpr int slicer_count = 4;   // 0, 1 phase 0 (CK0) Vref+h1, Vref-h1; 2, 3 phase 1 (CK1)
constexpr int threshold_codes = 64;
constexpr int deskew_codes = 32;

// One corner's parameter file. read() throws std::runtime_error naming the file and the item for
// a missing file, a missing, repeated or unknown item, a count mismatch, a non-number or a
// non-finite value.
struct Params {
    struct Offset {
        double tap_a = 0, offset_a = 0, tap_b = 0, offset_b = 0;
        double at(double tap) const; // the line through both points, their mean where tap_a == tap_b
    };

    std::string corner;
    double ui = 625e-12;
    double vdd = 1.2;
    double tdqsck = 2e-9;
    double pulse_step = 10e-12;
    std::vector<double> pad_pulse;   // from the bit's launch at the DRAM, baseline removed
    double pad_baseline = 0;
    std::vector<double> outp_pulse;
    double outp_baseline = 0;
    std::vector<double> vss_pulse;
    std::vector<double> transfer_pad; // rising
    std::vector<double> transfer_outp;
    std::vector<double> taps;         // 64, rising
    std::array<Offset, slicer_count> offset{};
    double strobe_path = 0;           // DQS launch to CK0 at the pin, C = F = 0, deskew 0
    double dqs_gate = 0;              // DQS launch to st_gate's input
    std::vector<double> coarse;       // 16
    std::vector<double> fine;         // 16
    std::vector<double> deskew;       // 32
    double supply_delay_per_v = 0;
    double ring_store = 1.0e-9;
    double gate_hold = 0.7e-9;

    static Params read(const std::string& path);
    void write(std::ostream& out, const std::string& generator_line) const;
};

// rx_amp as the model sees it: PAD through a delay and one pole, then the measured DC transfer.
// The delay and the pole are fitted so that the OUTP pulse of the pulse pair is reproduced from
// the PAD pulse (R9: the amplifier acts on the pulse at PAD, never a pulse taken at OUTP).
class Amplifier {
public:
    explicit Amplifier(const Params& params);
    double delay() const;
    double pole_hz() const;
    double fit_error() const;              // rms of OUTP pulse less the model's, volts
    double transfer(double pad) const;     // DC transfer, PAD to OUTP
    double inverse(double outp) const;     // where the transfer rises
    // PAD pulse through the delay and the pole (same grid and origin as Params::pad_pulse)
    const std::vector<double>& filtered_pulse() const;

private:
    std::vector<double> transfer_pad_;
    std::vector<double> transfer_outp_;
    std::vector<double> filtered_;
    double delay_ = 0;
    double pole_hz_ = 0;
    double fit_error_ = 0;
};

// Seeded differences of pins 1 to 15; pin 0 has none (R8)
struct PinSkew {
    double data = 0;                         // added to every DQ launch of the pin, seconds
    std::array<double, slicer_count> offset{}; // added to each slicer's effective threshold, volts
};
std::array<PinSkew, pin_count> seeded_skews(unsigned seed); // pin 0 all zero; data in +-50 ps, offsets +-20 mV

// A bit as the DRAM launched it
struct Launch {
    double time;
    int value;
};

class Pin {
public:
    Pin(const Params& params, const Amplifier& amplifier, const PinSkew& skew);

    // The pin's bits, in launch order (times need not be evenly spaced; idle is 0). Replaces any
    // earlier stream.
    void set_bits(std::vector<Launch> bits);

    double pad_at(double t) const;   // V
    double outp_at(double t) const;  // V, through the amplifier
    double threshold(int slicer, int code) const; // effective threshold with the pin's offset, V

    // Clock edge at the pin's slicers for a DQS edge launched at the DRAM at `dqs_launch`:
    // strobe_path + coarse[C] + fine[F] + deskew[D] + supply_delay_per_v * vss (the VSS_die
    // bounce at the edge, from Bounce below). The same for CK0 (rising DQS) and CK1 (falling).
    double clock_at(double dqs_launch, int strobe_code, int deskew_code, double vss) const;

    const Params& params() const;
    const PinSkew& skew() const;

private:
    friend class PinView;

    Params params_;
    Amplifier amplifier_;
    PinSkew skew_;
    std::vector<double> ones_; // launch times of the ones, with the pin's skew
};

// VSS_die as the sum over all pins' bits of the one-pin pulse response (Params::vss_pulse)
class Bounce {
public:
    explicit Bounce(const Params& params);
    void set_bits(const std::array<std::vector<Launch>, pin_count>& bits);
    double at(double t) const;

private:
    std::vector<double> pulse_;
    double step_;
    std::vector<double> ones_;
};

// Inner eye of one pin over a stream, as the lane measures it: for each slicer, over the bits
// whose previous bit selects it (previous 1 for slicers 0 and 2, 0 for 1 and 3) and whose phase
// is the slicer's, twice the smaller of (lowest 1 less threshold) and (threshold less highest 0),
// OUTP taken at the sampling clock edge; the worst of the four. Negative when closed.
struct Sample {
    double time;      // clock edge at the pin
    int phase;        // 0 or 1
    int previous;     // previous bit as sent
    int value;        // bit as sent
};
struct EyeFigures {
    std::array<double, slicer_count> slicer_eye{};
    double inner_eye = 0;
    int worst_slicer = -1;
};
EyeFigures inner_eye(const Pin& pin, const std::vector<Sample>& samples,
                     const std::array<int, slicer_count>& codes);

// Estimated sampling window at a bit error ratio (statistical eye): the ISI distribution at the
// sampling instant from the pin's filtered PAD pulse (every cursor but h0 and h1 as an independent
// equiprobable bit; h1 fixed by the DFE condition), taken through the transfer curve to OUTP,
// Gaussian noise of noise_rms at OUTP, and dual-Dirac jitter: random jitter rj_rms and
// deterministic jitter dj_pp (two Diracs at +-dj_pp/2). For one phase the window is the width in
// UI of the run of sampling offsets around the trained instant where both of the phase's
// slicers, each at its trained code over its own condition, have an error ratio at most `ber`.
struct WindowFigures {
    double width_ui = 0;
    double left_s = 0;   // offsets from the trained instant where the run ends
    double right_s = 0;
};
WindowFigures sampling_window(const Pin& pin, double sample_after_launch, int phase,
                              const std::array<int, slicer_count>& codes, double noise_rms, double rj_rms,
                              double dj_pp, double ber);

} // namespace lichen::model
