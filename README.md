# lichen-dq

lichen-dq is the read half of an LPDDR-style 16-bit DRAM interface for an SoC memory controller, at 1.6 Gb/s per pin on IHP SG13G2 1.2 V CMOS. Each DQ receiver carries a one-tap loop-unrolled decision-feedback equaliser at half rate: per phase, two StrongARM slicers sit at Vref+h1 and Vref-h1, and the other phase's latched decision selects between them through a multiplexer, so the feedback runs mux to mux inside one 625 ps UI with no summing node. The strobe is received by the same amplifier, gated, placed in the data eye by a trained delay line and fanned out to per-pin deskew cells. This lane has every leaf block as hand-written transistors and carries PRBS7 through the DRAM bench, pads and channel in ngspice, on codes that its own training logic found. The logic (SystemVerilog, rtl/) trains all 16 pins from reset on a bit-by-bit link model (C++17, model/), which takes its parameters from the same corner's block simulations. rx_slice is drawn by a script and checked with its own configuration (rx_slice layout), but the lane's benches run the schematic slice: with the drawn slice in the lane a read at the slow corner at -40 °C already loses 1s that follow 0s, also on codes trained for the drawn slice, because its CK to Y there exceeds one UI and the capture ring misses them. The logic's OpenROAD flow comes next.

```
DRAM bench - pkg - 15 cm stripline - pkg - PAD - rx_term - rx_amp(PAD, VREF) - OUTP - rx_slice - Y0,Y1 - rx_deser - Q[7:0]
 (x16 DQ, DQS)                                                                   ^ TH0..TH3: rx_ladder + 4 rx_tapsel
                                                                                 ^ CK0/CK1: rx_deskew (per pin)
DQS_t/DQS_c - same channel - rx_term - rx_amp - st_restore - st_gate - st_delay - st_clkbuf - 16 x rx_deskew
                                                  ^ CK800, gate pattern          '- st_div - RCLK (200 MHz)
bias_gen (V/R currents)   vref_gen (VREF, split decoupling)
```

## Results

Every lane figure below is from the schematic slice (the drawn slice fails in the lane, see below), and the training time, window and model eye are from the link model. They come from one run of `.ci/run` on a clean clone of commit 84f639b with an empty HOME, both configurations at once on an otherwise idle 8-core machine. That run took 69.4 minutes of wall time and 527 minutes of processor time (65.3 minutes in the lane configuration's spec check and 3.2 in its planted faults), within the 75 minutes budgeted for this revision. Each lane took 59.4, 57.5, 57.3 and 62.7 minutes of processor time at tt, slow, slow at -40 °C and fast (`cpu_s`), and its characterisation with the threshold decks 11.2, 11.3, 11.2 and 11.3 minutes (`characterisation_cpu_s`), against budgets of 70 and 15 minutes, while sharing the 8 cores with the other runs; with eight busy cores a run takes about 22 % more processor time than alone (doc/design_notes.md, Lane cost), and the tt lane alone on an idle machine took 48.1 processor minutes (`signoff sim` of commit 7e1e399). The two runs before it, of commits c634160 and 9087092, gave the same figures and took 77.8 and 75.5 minutes. The latest clean-clone run, of commit dd697c9 (documents and comments changed since), gave the same figures on an otherwise idle machine and took 33.6 minutes of wall time (31.7 in the lane configuration's spec check); its lanes took 30.3, 28.8, 29.3 and 32.0 processor minutes and their characterisation 5.4, 5.3, 5.0 and 5.4, about half of the figures above for the same decks, so that machine ran each deck about twice as fast. Its total processor time was not recorded. The lane reads the slicers' effective thresholds off the line through two measured code sets; measured at the trained codes instead (a third deck, CI run of b416186), the fast agreement was 23.4 %, which `signoff/pending` keeps as a finding for the model's next revision. CI misses the specification's aim of 30 minutes on 8 cores (ci_time in `signoff/pending`).

| Row | Specification | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| PRBS7 errors, neighbours switching, lane on trained codes | 0 | 0 | 0 (0 at -40 °C) | 0 | lane |
| Bits compared (two isolated reads and the stream) | at least 254 | 256 | 256 (256 at -40 °C) | 256 | lane |
| Bits of the poorer isolated read that reach Q | 16 | 16 | 16 (16 at -40 °C) | 16 | lane |
| Errors over both isolated reads, and on their bit 0 | 0 | 0, 0 | 0, 0 (0 at -40 °C) | 0, 0 | lane |
| Inner eye at the sampler input, against the threshold in use | at least 70 mV at slow | 171.6 mV | 170.8 mV (213.6 mV at -40 °C) | 196.9 mV | lane |
| Model against transistors on pin 0's inner eye | at most 20 % | 18.1 % (202.5 mV) | 15.4 % (197.1 mV) | 16.4 % (229.1 mV) | lane |
| Training from reset on 16 pins | at most 40 us | 34.76 us | 35.11 us | 34.76 us | model |
| Estimated sampling window at 1e-12, 2 mV rms noise, 8 ps rms jitter, worst pin and phase | at least 0.4 UI | 0.532 UI | 0.506 UI | 0.584 UI | model |
| Energy per bit per pin, termination excluded | at most 6 pJ/bit at tt (4 stretch) | 1.45 pJ/bit | 1.23 pJ/bit | 1.70 pJ/bit | lane |
| Threshold error after trim, 16 mismatch samples and nominal devices | at most 12 mV | 3.52 mV (samples), 2.52 mV | 2.51 mV | 1.52 mV | trim |
| Strobe delay range | at least 700 ps at fast | | | 1121.8 ps | delay |
| CK1 minus CK0 minus one UI, worst of 256 codes | at most 10 ps at slow and fast | | 6.6 ps | 7.9 ps | delay |
| First strobe edges after idle against a settled stream | at most 10 ps | 2.2 ps | 7.7 ps | 4.4 ps | first_edge |
| Fine delay step (stretch) | at most 10 ps at slow | | 22.1 ps, not met | | delay |
| Strobe delay shift with 80 mVpp ground bounce | at most 40 ps at tt | 41.4 ps, not met | | | bounce |
| Logic bench failures, unreachable channel's time-out flag, unknown outputs after reset | 0, 1, 0 | 0, 1, 0 | | | logic |

The lane figures at tt and fast, and the inner eye at tt and fast, are from the lane's own output in that run (the rows read the slow eye only). The slow corner's figures at -40 °C are the row prbs_errors_cold. The trained codes of pin 0 were strobe 2/12, deskew 14 and thresholds 42, 28, 42, 27 at tt, strobe 0/0, deskew 0 and 42, 33, 41, 31 at slow, and strobe 8/12, deskew 14 and 39, 27, 39, 27 at fast, each with bit offset 1 and read latency 5. The logic's OpenROAD flow is not built yet, so its rows are open. The lane still simulates the schematic slice with its wire estimates, and slicer_resolve_cold stays out of reach at 245.6 ps after three recorded attempts.

The drawn rx_slice is judged by signoff/rx_slice.toml. Its figures are from the same CI run, on the extracted layout; beside the lanes its bench took up to 51 minutes a corner (13 alone). Put into the lane in place of the schematic slice (lane runs by hand on the extracted slice, one isolated BL16 read after idle), it fails the lane's error row. At the slow corner at -40 °C it loses 2 of 16 bits on the codes that training finds for its own offsets (thresholds 31, 30, 31, 30) and 3 on the slow codes above: every analog decision is right, but the phase-1 Vref-h1 slicer's Y rises 659 and 682 ps after its CK1 edge, more than one UI, and the capture ring keeps the 0 before. At slow it delivers 160 of 160 bits on codes trained for it (33, 26, 33, 25), and loses bit 6 of each isolated read on the slow codes above, which were trained on the schematic slice.

| Drawn rx_slice | Specification | tt | slow | fast | Check |
|---|---|---|---|---|---|
| DRC errors (kit deck), LVS | 0, match | 0, match | | | drc, lvs |
| Wrong decisions on PRBS7, 35 mV beyond the threshold in use, thresholds at CM ± 125 mV, extracted | 0 of 127 | 49, not met | 62, not met | 49, not met | slice |
| Area, extracted wiring | | 2425.9 um2, 437.9 fF | | | lvs, pex |

The block checks below are from the same CI run. doc/measurements.md (section Bench fixtures) lists how each moved when the benches took the shared fixtures, from single-bench runs.

| Block check (project's own rows) | Target | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| rx_amp gain, single-ended | at least 1.5 | 1.83 | 1.65 | 1.93 | amp_corners |
| rx_amp bandwidth with four slicers as its load | at least 1.2 GHz at slow | | 1.31 GHz, without the slice's 15 fF input wire (1.178 GHz with it, doc/layout.md) | | amp_corners |
| rx_amp output common mode | 0.30 V ± 5 % | 0.300 V | 0.294 V | 0.303 V | amp_corners |
| PAD - VREF, 16 real amplifiers on VREF, 15 pins switching | at most 10 mVpp | 3.4 mVpp | | | vref_bounce |
| Ladder largest step, span below and above CM | at most 5 mV, at least 125 mV | 4.69, 146.7, 148.7 | 4.58, 143.6, 144.7 | 4.74, 148.5, 150.2 | ladder_taps |
| Slicer resolves 35 mV at the highest threshold | at most 200 ps | | 192.5 ps (245.6 ps at -40 °C, not met) | | slicer_resolve |
| st_restore duty-cycle error | at most 10 ps | 0.8 ps | 0.6 ps | 5.1 ps | restore_duty |
| rx_deskew range and largest step | at least 120 ps at fast, at most 10 ps at slow | | 9.2 ps | 121.5 ps | deskew_codes |
| Two reads through slice and capture ring, strobe stopped between them | no error | | 0 (0 at -40 °C) | 0 | deser_reads |
| Capture setup (slow, slow -40 °C) and hold (fast) | at least 150 ps, 100 ps | | 302.2 ps, 254.4 ps | 275.7 ps | deser_reads |
| Pin supply with the gate closed, worst of the gap and after the read | at most 10 uA | | 6.7 uA | 4.8 uA | deser_reads |
| First bit after a stale 1, 0-1-1 bits, ring at end deskew codes | no error | | pass (and at -40 °C) | pass | slice_first_bit, slice_011, deser_codes |

The crossed corners of the specification's ranges (slow and cold, fast and hot at low supply, passives against transistors) are run outside sign-off by `make crossings`, and their readings are in doc/crossings.md. The rows not met yet, and the parts not built yet, are listed in `signoff/pending`, which CI prints. doc/eye_tt.png shows the sampler input of an earlier tt lane folded on CK0 (schematic, bench lane, on the earlier code rule), doc/channel_loss.png the channel's |S21|, doc/training_trace.png pin 0's errors and codes through training at tt, doc/bathtub.png the model's window at slow against the error ratio (both from the model bench of the CI run above, link model), and doc/layout_rx_slice.png the drawn slice, all drawn by `make plots` with the scripts in plots/.

## Getting started

The project needs the machine's `signoff` command (the project's sign-off: only a last line of SIGNOFF PASS is signed off), ngspice 45, the IHP SG13G2 kit under `PDK_ROOT`, cmake, a C++17 compiler, Verilator 5 (the link model builds the logic with it), Icarus Verilog (the reset test) and Yosys with read_slang (the synthesis check). Two commands do all set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make lane` | installs cmake and g++ from Debian where missing, builds the stimulus and measurement tools, and runs the transistor lane at tt (`signoff sim signoff/lichen_dq.toml lane --corner tt`) |
| `make test` | the same set-up, then the CTest suite: measurements, stimulus, channel against its S21, lane tools, the model, and the logic's lint, synthesis, reset and training tests |

`make signoff` runs the whole sign-off of the lane (`signoff run signoff/lichen_dq.toml`), and `signoff run signoff/rx_slice.toml` that of the drawn slice after `make layout` (gdstk from PyPI), as CI does through `.ci/run`. `make sweeps` regenerates the gm/ID, inverter delay and rppd tables used for sizing, and `make plots` redraws the plots in doc/ (matplotlib).

## Layout

| Folder | Contents |
|---|---|
| analog/ | one leaf cell a file, and the parents rx_slice, rx_front, rx_pin and strobe that decks include |
| layout/ | the script that draws rx_slice (`make layout`) and the wiring sum of an extracted netlist (doc/layout.md) |
| rtl/ | the training logic, one SystemVerilog module a file (doc/logic.md) |
| model/ | the link model: parameter file, amplifier, pin, window and the link around the Verilated logic (model/README.md) |
| bench/ | DRAM bench, channel, bump network, the shared fixtures (fixtures.sp), block decks, the lane (bench/lane: script, decks and C++ tools), the delay bench (bench/delay), the logic bench, sizing sweeps |
| plots/ | the scripts that draw the plots in doc/ from bench and model output and from a GDS (`make plots`) |
| meas/ | eye, error-count and delay measurements in C++17, with their CTest cases |
| signoff/ | the configuration, the specification's limits and the list of open items |
| doc/ | design review, design notes, datasheet and plots |
| tests/ | test inputs written for this project (cases, among them the model's corner tables) and the planted faults |

## The lane and model benches

The lane has a folder of its own, bench/lane/. Its script `run` orders the steps at one corner, its decks are committed files (char_front, char_strobe, char_delay, char_deskew, threshold, op and segment, with the shared circuits die.sp, front.sp and lane_circuit.sp), and its C++ tools in bench/lane/tools do the arithmetic. Each run has a folder of its own, where the script writes only small include files: corner.inc (the corner's header and netlist, the project's files and the corner's supplies), the code ties (codes.inc, written by `lane_inc`), the stimulus (stim/, written by `stim`), the gate pattern (gate.inc, written by `lane_gate`), a threshold ramp (written by `lane_codes`) and operating points (.nodeset lines). Bench fixtures that the lane shares with the block benches, such as the other 15 pins' loads on the clock trunk, are in bench/fixtures.sp.

It first characterises the blocks in decks that hold the blocks measured and their real neighbours: the pulse response of one isolated bit at PAD, at OUTP and at VSS_die, rx_amp's DC transfer curve and the ladder taps, with the pin up to its slice (rx_front) and the capture ring's input gates as the load (char_front); the strobe path from a DQS launch to the pin's CK0 and CK1 at code 0, loaded by the pin's rx_deskew with its slice's and ring's clock inputs and by the other 15 pins, once clean and once with a current step into VSS_die that rings on the bump network (char_strobe); st_delay at every coarse and every fine code (char_delay); rx_deskew at all 32 codes with its slicers, the ring's clock inputs and the other 15 pins as load (char_deskew); and each slicer's effective threshold at two code sets with both phases clocked, on rx_front with the ring's input gates on Y (threshold_a and threshold_b). `model_params` condenses these into one parameter file of the corner (model/README.md lists its items).

It then runs the link model (`link_model`): the Verilated training logic of rtl/ trains 16 pins from reset on that corner, and the model prints `training_us`, `window_ui` (worst over pins and phases, an estimate at 1e-12 with 2 mV rms noise and 8 ps rms jitter), and pin 0's inner eye over the same stream bits that the transistor lane compares (`model_inner_eye_mv`). Pin 0 is the transistor pin's twin, and pins 1 to 15 carry fixed seeded skews and offsets. `bench/lane/run model` stops here, and is the `model` bench of the rows training_time and sampling_window. The CTest case model.window_amp_outp_wire runs `link_model` on two tt tables of the same circuit, one with rx_amp as landed (tests/cases/model_tt_amp_landed.txt, 0.532 UI) and one with its OUTP wire entered as 300 fF (tests/cases/model_tt_amp_outp_wire.txt, 0.334 UI), and holds the window at 0.4 UI or more on the first and below it on the second. In sign-off the same planted slip (tests/faults/amp_outp_wire.patch) is caught by rx_amp's own bench, amp_bandwidth (0.41 GHz at slow).

Last it runs the transistor lane with pin 0's trained codes: its four threshold codes, its deskew code, the strobe code, the gate position and its read latency and bit offset. The eye is taken against each slicer's effective threshold at its trained code, read off the line through the two measured code sets. The gate opens the trained number of 625 ps steps after each read's command (RL plus tDQSCK before its static preamble), and the ring is read on the RCLK edges that the trained latency names. The lane runs in four segments side by side, one ngspice thread each: two isolated BL16 reads with their toggling preambles, the second 4 tCK after the first, and three stretches of one seamless stream (8 settle bits each, then 74, 74 and 76 compared bits and 2 more). The other 15 pins are driven from their own DRAM drives through their own channels onto pads with rx_term and rx_amp on the shared VREF, so their gate charge and return current act on the pin. The evaluation counts every compared bit once, and a bit that never reaches Q counts as an error. It prints `errors`, `bits`, `isolated_bits` (the poorer read's bits that reached Q), `read_errors` and `burst_bit0_errors` (over the isolated reads), `inner_eye_mv` (per slicer, twice its smaller margin to its effective threshold at the clock's 50 % crossing, worst of four), `model_eye_error_pct` (|model - transistor| / transistor on that eye), `energy_pj_per_bit` (the pin's blocks, plus the strobe path, bias and VREF over 16 pins, termination excluded), and the cost of its ngspice runs: `cpu_s` (processor time, user and system, from the shell's `times` around each run), `timepoints` (accepted time points) and `analysis_s` (ngspice's own analysis time, which is elapsed time), each also for the characterisation alone (`characterisation_cpu_s` and so on, which the model bench prints too). The codes of the earlier rule (the widest DFE eye of the PAD pulse) are printed beside the trained ones in lane_steps.log as a check. A failed simulation or a training that ends in its time-out stops it with a non-zero exit.

Every segment starts from idle with the same codes, so all four share one operating point. The op deck finds it by a 200 ns pseudo-transient (ngspice optran) in 100 ps steps, started from char_front's operating point, because Newton iteration does not converge with the capture ring and the first-edge bleeders in the deck, and a pseudo-transient from rest stops in bias_gen's zero-current state. Each segment then starts with a plain Newton solve from that point, and where that fails the same pseudo-transient runs in the segment (lane_steps.log says so). The threshold decks start from char_front's operating point, and below 0 °C char_front itself starts from the same circuit's operating point at 27 °C. The lane runs with reltol 3e-3, which moved the tt inner eye by 0.4 mV.

## The logic bench

`bench/logic/run` takes the Verilated logic around the link model on the parameter tables of the three corners committed in tests/cases/ (model_tt.txt, model_slow.txt and model_fast.txt, written by `model_params` from the `model` bench's characterisation folders, as their first lines say). At each corner it trains from reset and then checks isolated reads, reads after the shortest gap and a seamless stream word by word, that no code changed while the gate was open, that a gate which misses the preamble's toggling cycle is rejected by the logic's own read check, and at slow that each trained threshold lies within 4 ladder steps of the model's conditional-eye centre. At tt it also trains with one slicer 70 mV off, checks that pin 0's codes do not move with other seeds for pins 1 to 15, and ends training on a channel at 2 % of its pulse in the time-out flag. It prints `failures` and `unreachable_timeout`, lists every missed check, and runs the Icarus reset test of bench/logic/reset_tb.sv, which prints `unknown_outputs`. Lint (Verilator -Wall), a Yosys synthesis with no latch, the reset test with a planted unassigned output, a checker test on errors of one class and a training testbench on a behavioural link run as CTest cases (`make lint` and `make synth-check` run the first two alone). doc/logic.md describes the logic.
