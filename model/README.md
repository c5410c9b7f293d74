# Link model

The link model predicts what one DQ pin's slicers see, bit by bit, from what the lane's block benches measured at one corner. It is built so that the training logic can run against all 16 pins at the speed of C++ rather than of ngspice.

## Analog path of a pin

The channel is linear up to PAD, so PAD is the sum of the pulse response of an isolated 1 over every 1 of the stream, added to the all-zeros level. rx_amp is not linear, so we never superpose pulses taken at OUTP. Instead the PAD pulse goes through a delay and one pole, the sum is formed at that point, and the measured DC transfer curve takes it to OUTP:

OUTP(t) = T(pad_baseline + Σ b_n · filtered_pulse(t − t_n))

The delay and the pole are fitted so that T(base + filtered PAD pulse) − T(base) matches the OUTP pulse of the same characterisation run in the least-squares sense. The fit scans the delay from −100 to 400 ps and finds the best pole (0.1 GHz to 1 THz) for each delay, because the two trade against each other. A negative delay is allowed, since on a slow amplifier the pole carries most of the lag. The fit's rms error is reported with every parameter file.

A pin's effective threshold is its ladder tap plus the slicer's measured offset, taken on the line through the two code sets at which the offset was measured (their mean where both sets use the same tap). The clock edge at the slicers is the DQS launch plus the strobe path at code 0, the coarse, fine and deskew steps, and the supply sensitivity times the VSS_die bounce at that edge. VSS_die is itself a superposition, of the one-pin VSS pulse over the 1s of all 16 pins.

Pins 1 to 15 carry seeded differences (data skew within ±50 ps, slicer offsets within ±20 mV) drawn from `std::mt19937`. The draws are scaled directly from the generator's words, because the standard distributions differ between libraries. Pin 0 has none, so that it matches the transistor pin.

## Inner eye and sampling window

The inner eye follows the lane's definition. Each slicer takes the bits of its phase whose previous bit selects it, and its eye is twice the smaller of (lowest 1 less threshold) and (threshold less highest 0). The pin's figure is the worst of the four, negative when closed.

The sampling window is a statistical eye. At each sampling offset the cursors of the filtered pulse other than h0 and h1 are convolved, as independent equiprobable bits, on a PAD voltage grid. h1 is fixed by the DFE condition of each slicer. Every grid point is taken through the transfer curve, and Gaussian noise at OUTP is added with `erfc`, so that tails at 1e-12 are resolved. The error ratio of a slicer is the mean over an expected 1 and an expected 0. Jitter is dual-Dirac, with two Diracs at ±dj_pp/2, each convolved with the random jitter on a 0.5 ps grid. The window is the run of offsets around the trained instant where both slicers of the phase stay at or below the target ratio, with its ends interpolated on the logarithm of the ratio.

For example, an ideal channel (a flat pulse of exactly one UI) with 8 ps rms and 20 ps peak-to-peak of jitter gives a window of 625 − 20 − 2 × 8 × 6.84 ≈ 495.6 ps at 1e-12, where 6.84 is the Gaussian quantile of 4e-12 (each Dirac sees half of its edge's errors, which are themselves half the bits).

## Parameter file

One corner a file, plain text, one item a line, with `#` starting a comment. The first line is a comment naming the generator. A missing, repeated or unknown item, a wrong count, a non-number or a non-finite value is an error, and the message names the file and the item.

| Item | Values | Meaning |
|---|---|---|
| corner | 1 name | tt, slow, fast or other |
| ui_s | 1 | 625e-12 |
| vdd_v | 1 | supply |
| tdqsck_s | 1 | DRAM strobe delay |
| pulse_step_s | 1 | sample step of the pulse waveforms (10 ps) |
| pad_pulse_v | N | PAD for one isolated 1 of one UI, baseline removed, t = 0 at the bit's launch at the DRAM |
| pad_baseline_v | 1 | PAD with all zeros |
| outp_pulse_v | N | OUTP for the same pulse, baseline removed |
| outp_baseline_v | 1 | OUTP with all zeros |
| vss_pulse_v | N | VSS_die for the same pulse (one pin), baseline removed |
| transfer_pad_v | M | DC sweep of the DRAM drive: PAD, rising |
| transfer_outp_v | M | the same sweep: OUTP |
| taps_v | 64 | ladder taps, rising |
| slicer_offset | 4 lines of k tap_a offset_a tap_b offset_b | slicer k's offset from its tap at two code sets |
| strobe_path_s | 1 | DQS launch at the DRAM to CK0's 50 % rise at the pin, C = F = 0, deskew 0 |
| dqs_gate_s | 1 | DQS launch at the DRAM to st_gate's DQS 50 % rise |
| coarse_s | 16 | st_delay delay at C, F = 0, less C = 0 |
| fine_s | 16 | st_delay at C = 0, F, less F = 0 |
| deskew_s | 32 | rx_deskew delay at code D less code 0 |
| supply_delay_s_per_v | 1 | strobe path delay change per volt of VSS_die bounce, fitted over the pin clock edges after a current step into VSS_die |
| ring_store_s | 1 | 1.0e-9 |
| gate_hold_s | 1 | 0.7e-9 |

`model_params` writes the file from one corner's lane characterisation folder:

```
build/cmake/bin/model_params --folder build/signoff/lichen_dq/spec/lane/tt --corner tt --vdd 1.2 \
    --tdqsck 2e-9 --pulse-launch 2e-9 --strobe-launch 2.75e-9 --bounce-from 4.25e-9 --out tt.params
```

It reads the pulse pair (PAD, OUTP and VSS_die), the DC transfer and the taps from char_front, the slicer offsets from threshold_a and threshold_b, the strobe path with VSS_die at rest and lifted from char_strobe, and the delay tables from char_delay and char_deskew. Every delay is taken between rising crossings at half the supply. The second strobe run lifts VSS_die by the supply step, so its crossings are taken midway between the lifted VSS_die and VDD, and the supply sensitivity is the change of the strobe path over the step. A missing file or column fails the tool, and it writes nothing then. It prints the amplifier's fitted delay, pole and rms error.

## Link around the logic

`link_model` runs the Verilated training logic of rtl/ against 16 such pins, one RCLK cycle at a time (model/link.cpp). Each cycle it takes the logic's outputs and plays the parts that the transistors play in the lane:

- the DRAM takes a read command on the next RCLK edge and drives its static preamble RL (10 ns) plus tDQSCK later, then the toggling preamble, 16 bits of each pin's PRBS7 and the postamble, and a read two cycles after the last one continues the stream seamlessly;
- st_gate opens and closes in 625 ps steps as the logic's gate pattern says, 0.3 ns after each step, and a gate that opens while DQS is high makes a runt first edge;
- each gated DQS edge reaches each pin's slicers through the strobe path at the codes in use and the bounce at that moment, the phase's slicer is chosen by the other phase's last decision (or by FORCE and FVAL), and the decision is stored at ring position k mod 24 a nanosecond later, provided the gate stays open 0.7 ns past the edge;
- on each RCLK edge the ring loads Q from the group that HSEL named, as it stood 0.3 ns after the edge, and positions 22 and 23 take the last decisions again when the gate next opens.

It counts every code that changes while the gate is open, so that the logic bench can hold the logic to L7. After training it reads the codes over the register port, sends a stream of 15 reads and prints `training_us`, `window_ui`, pin 0's inner eye over the bits the lane compares (`model_inner_eye_mv`) and `stream_word_errors`, and writes pin 0's codes (trained.env), its errors through training (trace.txt) and the bathtub of the worst pin and phase (bathtub.txt). A training that ends in its time-out prints neither time nor window, so the rows that read them fail.
