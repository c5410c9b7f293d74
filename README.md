# lichen-dq

lichen-dq is the read half of an LPDDR-style 16-bit DRAM interface for an SoC memory controller, at 1.6 Gb/s per pin on IHP SG13G2 1.2 V CMOS. Each DQ receiver carries a one-tap loop-unrolled decision-feedback equaliser at half rate: per phase, two StrongARM slicers sit at Vref+h1 and Vref-h1, and the other phase's latched decision selects between them through a multiplexer, so the feedback runs mux to mux inside one 625 ps UI with no summing node. The strobe is received by the same amplifier, gated, placed in the data eye by a trained delay line and fanned out to per-pin deskew cells. This first lane has every leaf block as hand-written transistors and carries PRBS7 through the DRAM bench, pads and channel in ngspice. The training logic, the link model and the drawn rx_slice come next.

```
DRAM bench - pkg - 15 cm stripline - pkg - PAD - rx_term - rx_amp(PAD, VREF) - OUTP - rx_slice - Y0,Y1 - rx_deser - Q[7:0]
 (x16 DQ, DQS)                                                                   ^ TH0..TH3: rx_ladder + 4 rx_tapsel
                                                                                 ^ CK0/CK1: rx_deskew (per pin)
DQS_t/DQS_c - same channel - rx_term - rx_amp - st_restore - st_gate - st_delay - st_clkbuf - 16 x rx_deskew
                                                  ^ CK800, gate pattern          '- st_div - RCLK (200 MHz)
bias_gen (V/R currents)   vref_gen (VREF, split decoupling)
```

## Results

Every figure below is from the schematic (no block is drawn yet). They come from one run of `.ci/run` on a clean clone of commit cc6b358 with an empty HOME, which ended SIGNOFF OPEN in 52 min of wall time on 8 cores and took 383 min of processor time in all (user and system time of CI's processes). The four lanes took 62 to 68 min of it each (processor time of their ngspice runs, tt, slow, slow at -40 °C and fast), and the other benches about 125 min together. So CI misses both of its time budgets: the specification's aim of 30 minutes on 8 cores, and CI's 120-minute limit on a 2-core machine, where the same processor time needs about 190 minutes. No 2-core run has been made. That item is open in `signoff/pending` (ci_time).

| Row | Specification | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| PRBS7 errors, neighbours switching | 0 | 0 | 0 (0 at -40 °C) | 0 | lane |
| Bits compared (two isolated reads and the stream) | at least 254 | 256 | 256 (256 at -40 °C) | 256 | lane |
| Bits of the poorer isolated read that reach Q | 16 | 16 | 16 (16 at -40 °C) | 16 | lane |
| Errors over both isolated reads | 0 | 0 | 0 (0 at -40 °C) | 0 | lane |
| Errors on bit 0 of the isolated reads | 0 | 0 | 0 | 0 | lane |
| Inner eye at the sampler input, against the threshold in use | at least 70 mV at slow | 202.3 mV | 178.3 mV (229.0 mV at -40 °C) | 207.3 mV | lane |
| Energy per bit per pin, termination excluded | at most 6 pJ/bit at tt (4 stretch) | 1.42 pJ/bit | 1.21 pJ/bit | 1.65 pJ/bit | lane |
| Threshold error after trim, 16 mismatch samples and nominal devices | at most 12 mV | 2.67 mV (samples), 1.51 mV | 2.49 mV | 1.52 mV | trim |
| Strobe delay range | at least 700 ps at fast | | | 1122.9 ps | delay |
| CK1 minus CK0 minus one UI, worst of 256 codes | at most 10 ps at slow and fast | | 5.8 ps | 6.0 ps | delay |
| First strobe edges after idle against a settled stream | at most 10 ps | 2.7 ps | 5.7 ps | 7.4 ps | first_edge |
| Fine delay step (stretch) | at most 10 ps at slow | | 22.1 ps, not met | | delay |
| Strobe delay shift with 80 mVpp ground bounce | at most 40 ps at tt | 41.2 ps, not met | | | bounce |

The lane figures at tt and fast and the inner eye at tt and fast are from the lane's own output in that run (the rows read the slow eye only). The slow corner's figures at -40 °C are the row prbs_errors_cold, which the lane now meets: below 0 °C its characterisation deck starts from the same circuit's operating point at 27 °C. The link model, the logic and the drawn rx_slice are not built yet, so the rows for training time, sampling window, model agreement, the logic bench and its flow are open, and slicer_resolve_cold stays out of reach at 245.6 ps after three recorded attempts.

| Block check (project's own rows) | Target | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| rx_amp gain, single-ended | at least 1.5 | 1.83 | 1.65 | 1.93 | amp_corners |
| rx_amp bandwidth with its real load | at least 1.2 GHz at slow | | 1.30 GHz | | amp_corners |
| rx_amp output common mode | 0.30 V ± 5 % | 0.300 V | 0.294 V | 0.303 V | amp_corners |
| PAD - VREF, 16 real amplifiers on VREF, 15 pins switching | at most 10 mVpp | 3.4 mVpp | | | vref_bounce |
| Ladder largest step, span below and above CM | at most 5 mV, at least 125 mV | 4.69, 146.7, 148.7 | 4.58, 143.6, 144.7 | 4.74, 148.5, 150.2 | ladder_taps |
| Slicer resolves 35 mV at the highest threshold | at most 200 ps | | 192.4 ps (245.6 ps at -40 °C, not met) | | slicer_resolve |
| st_restore duty-cycle error | at most 10 ps | 0.4 ps | 2.6 ps | 8.3 ps | restore_duty |
| rx_deskew range and largest step | at least 120 ps at fast, at most 10 ps at slow | | 9.2 ps | 121.3 ps | deskew_codes |
| Two reads through slice and capture ring, strobe stopped between them | no error | | 0 (0 at -40 °C) | 0 | deser_reads |
| Capture setup (slow, slow -40 °C) and hold (fast) | at least 150 ps, 100 ps | | 287.7 ps, 247.1 ps | 274.2 ps | deser_reads |
| Pin supply with the gate closed, worst of the gap and after the read | at most 10 uA | | 8.2 uA | 4.8 uA | deser_reads |
| First bit after a stale 1, 0-1-1 bits, ring at end deskew codes | no error | | pass (and at -40 °C) | pass | slice_first_bit, slice_011, deser_codes |

The crossed corners of the specification's ranges (slow and cold, fast and hot at low supply, passives against transistors) are run outside sign-off by `make crossings`, and their readings are in doc/crossings.md. The rows not met yet, and the parts not built yet, are listed in `signoff/pending`, which CI prints. doc/eye_tt.png shows the sampler input of an earlier tt lane folded on CK0 (schematic, bench lane, drawn by `make plots`), and doc/channel_loss.png the channel's |S21|.

## Getting started

The project needs the machine's `signoff` command (the project's sign-off: only a last line of SIGNOFF PASS is signed off), ngspice 45, the IHP SG13G2 kit under `PDK_ROOT`, cmake and a C++17 compiler. Two commands do all set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make lane` | installs cmake and g++ from Debian where missing, builds the stimulus and measurement tools, and runs the transistor lane at tt (`signoff sim signoff/lichen_dq.toml lane --corner tt`) |
| `make test` | the same set-up, then the CTest suite: measurements, stimulus, channel against its S21, lane tools |

`make signoff` runs the whole sign-off (`signoff run signoff/lichen_dq.toml`), as CI does through `.ci/run`. `make sweeps` regenerates the gm/ID, inverter delay and rppd tables used for sizing, and `make plots` redraws the plots in doc/ (matplotlib).

## Layout

| Folder | Contents |
|---|---|
| analog/ | one leaf cell a file, and the parents rx_slice, rx_pin and strobe that decks include |
| bench/ | DRAM bench, channel, bump network, block decks, the lane script and its C++ tools, sizing sweeps |
| meas/ | eye, error-count and delay measurements in C++17, with their CTest cases |
| signoff/ | the configuration, the specification's limits and the list of open items |
| doc/ | design review, design notes, datasheet and plots |
| tests/ | test inputs written for this project (cases) |

## The lane bench

`bench/lane` runs at one corner, reading `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. It characterises the pin first: the pulse response at PAD, rx_amp's DC transfer curve, the ladder taps, the strobe path's delay at code 0 and st_delay's delay at every coarse code. From these it derives first codes by one rule (bench/tools/lane_codes.cpp). The sampling instant is the one with the widest DFE eye in the PAD pulse response, moved to OUTP by the amplifier's delay. The strobe code puts CK0 at that instant one or two UI after a DQS edge, so that the two edges of the toggling preamble sample bit 0. Two slow ramps through the thresholds with both phases clocked then give each slicer's effective threshold against its tap, since one phase's reset kicks OUTP while the other decides, and the threshold codes are chosen against those. The training logic will replace this rule once it runs on the model.

It then runs the transistor lane in four segments side by side, one ngspice thread each: two isolated BL16 reads with their toggling preambles, the second 4 tCK after the first, and three stretches of one seamless stream (8 settle bits each, then 74, 74 and 76 compared bits and 2 more). The other 15 pins are driven from their own DRAM drives through their own channels onto pads with rx_term and rx_amp on the shared VREF, so their gate charge and return current act on the pin. rx_deser stores every decision by strobe count in its capture ring, and the lane reads it on RCLK from st_div on CK800, with HSEL set from the read schedule of its code rule (each group on the RCLK edge nearest the middle of its stable window). The evaluation counts every compared bit once, and a bit that never reaches Q counts as an error. It prints `errors`, `bits`, `isolated_bits` (the poorer read's bits that reached Q), `read_errors` and `burst_bit0_errors` (over the isolated reads), `inner_eye_mv` (per slicer, twice its smaller margin to its effective threshold at the clock's 50 % crossing, worst of four), `energy_pj_per_bit` (the pin's blocks, plus the strobe path, bias and VREF over 16 pins, termination excluded), and `cpu_s` and `timepoints` from ngspice's own statistics. Each error is listed by read and bit in lane_steps.log. A failed simulation stops it with a non-zero exit.

The segments take their operating point from a 600 ns pseudo-transient (ngspice optran) in 100 ps steps, started from the characterisation deck's operating point, because Newton iteration did not converge with the capture ring and the first-edge bleeders in the deck, and a pseudo-transient from rest stopped in bias_gen's zero-current state. The threshold decks also start from that operating point, and below 0 °C the characterisation deck itself starts from the same circuit's operating point at 27 °C. The lane runs with reltol 3e-3, which moved the tt inner eye by 0.4 mV. Its cost in the CI run above was 3721 to 4066 s of processor time a corner, of which the characterisation decks took 5 to 7 %, the threshold decks 11 %, the isolated reads 16 to 17 % and the stream segments 66 to 68 %.
