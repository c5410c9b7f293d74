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

Every figure below is from the schematic (no block is drawn yet) and names the `signoff` bench that made it. The transistor lane figures come from `signoff run signoff/lichen_dq.toml`, bench `lane`.

RESULTS_TABLE

The rows not met yet, and the parts not built yet, are listed in `signoff/pending`, which CI prints.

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

`bench/lane` runs at one corner, reading `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. It characterises the pin first: the pulse response at PAD, rx_amp's DC transfer curve, the ladder taps, the strobe path's delay at code 0 and st_delay's delay at every coarse code. From these it derives first codes by one rule (bench/tools/lane_codes.cpp). The sampling instant is the one with the widest DFE eye in the PAD pulse response, moved to OUTP by the amplifier's delay. Each threshold is the centre of its conditional eye at PAD taken through the transfer curve, rounded to the nearest tap. The strobe code puts CK0 at that instant one or two UI after a DQS edge, so that the two edges of the toggling preamble sample bit 0. The training logic will replace this rule once it runs on the model.

It then runs the transistor lane: one isolated BL16 read with its toggling preamble, a gap, and a seamless stream of 64 settle bits and 266 compared bits, with the other 15 pins switching as seeded current sources on the VSS bump network. It prints `errors`, `bits` (compared bits that reached Q, bit 0 of the isolated read included), `inner_eye_mv` (per slicer, twice its smaller margin to the threshold in use at the clock's 50 % crossing, worst of four) and `energy_pj_per_bit` (the pin's blocks, plus the strobe path, bias and VREF over 16 pins, termination excluded). A failed simulation stops it with a non-zero exit.
