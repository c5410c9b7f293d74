# Trim bench notes

The trim bench runs the threshold path of one pin on transistors and trims each of its four slicers the way the training logic does, by stepping the slicer's 6-bit code until its effective threshold is nearest the target. bias_gen feeds IB1 into rx_ladder, four rx_tapsel pick the taps, and the parent rx_slice holds the four rx_slicer with their SR latches and muxes, so every slicer sees its real load and its neighbours' kickback. All figures here are from the schematic.

## Testbench

| Node | Drive |
|---|---|
| IN | bench ramp through an rppd of the rx_amp output resistance (2 x 10.25 um, about 1.4 kohm) and 60 fF |
| CK0, CK1 | complementary 800 MHz bench clocks, 50 ps edges, through 50 ohm |
| RSTB | low for the first 100 ps, so the latches start at 0 |
| FORCE, FVAL | tied low |
| S00..S35 | one DC source per code bit, 0 or VDD |
| IB0, IB2, IB3 | parked on VDD through 1 kohm |

CM is taken as VDD/4 (0.300 V at tt, 0.285 V at slow, 0.315 V at fast), the ladder's nominal middle and rx_amp's output CM. The targets are CM + 42 mV for the Vref+h1 slicers (TH0 and TH2) and CM - 42 mV for the Vref-h1 slicers (TH1 and TH3). The reset codes are 45 for the Vref+h1 slicers and 27 for the Vref-h1 slicers, which are the codes trained at tt with nominal devices.

## Search

Each pass restarts the transient from the operating point with new codes (alterparam and reset), so a mismatch sample keeps its devices through the whole search. In a pass, IN ramps slowly through a low window around CM - 42 mV, jumps, waits one cycle, and then ramps through a high window around CM + 42 mV. Every slicer decides once per cycle. Its decision is read from its SR latch 800 ps after its clock edge, and its effective threshold is the midpoint of the IN source voltage at its last 0 and its first 1.

We use the source voltage rather than the node because the other phase resets on the same edge that samples, and its kick is on IN at the sampling instant. Referred to the source, that kick is counted in the slicer's threshold error, as the lane would see it.

| Pass | Window | Cycles a window | Step | Resolution |
|---|---|---|---|---|
| coarse | target +- 30 mV | 8 | 7.5 mV | +- 3.75 mV |
| fine | target +- 6 mV | 8 | 1.5 mV | +- 0.75 mV |

The first pass is coarse, at the reset codes, and gives the untrimmed error. After every pass each slicer's offset is taken as its measured threshold less its tap voltage (read at the operating point), and the next code is the one whose tap plus that offset is nearest the target. In a fine pass a slicer is settled when that code is the one just measured. If it points back to the code measured in the pass before, the nearer of the two measured thresholds is kept, which is the training's choice between the two codes either side of the target. A threshold outside its window is taken just beyond the window edge that it passed, and passes stay coarse until every slicer has been found once. A window whose slicers have both settled shrinks to one cycle. There are at most six passes. If a slicer has not settled by then, no threshold_error_mv is printed and the row fails.

| Figure | Meaning |
|---|---|
| threshold_error_mv | worst of the four trimmed errors, measured at the final codes |
| error_th0_mv .. error_th3_mv | measured threshold minus target per slicer, at its final code |
| code_th0 .. code_th3 | final codes |
| untrimmed_error_mv | worst error at the reset codes, from the coarse pass (+- 3.75 mV). Not printed when a slicer lies outside the coarse window at the reset code |
| trim_passes | passes used |
| decision_reversals | decisions that fell back to 0 after a slicer's first 1 inside a window |

The run is `signoff sim signoff/wip_trim.toml trim --corner C --samples 0` for one corner and `signoff sim signoff/wip_trim.toml trim --samples 16 -j 2` for the mismatch run.

## Results

Runs of the final deck, `signoff sim signoff/wip_trim.toml trim --samples 16 -j 2` (tt, slow and fast with nominal devices, and 16 mismatch samples at tt).

| Run | threshold_error_mv | untrimmed_error_mv | Codes TH0..TH3 | Passes |
|---|---|---|---|---|
| tt | 2.01 | 2.77 | 45 27 45 27 | 3 |
| slow | 1.28 | 9.45 | 47 28 47 28 | 3 |
| fast | 1.63 | 5.55 | 44 28 44 28 | 3 |
| 16 samples at tt | 1.14 to 2.64 (worst at samples 5 and 9) | 6.4 to 24.3 in 13 samples, beyond the coarse window (about 30 mV or more) in samples 7, 12 and 16 | 40..49, 21..30, 40..49, 19..31 | 3 or 4 |

Both rows hold with a wide margin, against the specification's 12 mV. The trimmed errors lie on the fine window's 1.5 mV grid, so each is good to +-0.75 mV. In the three samples without an untrimmed figure, one slicer's code moved by six to eight codes (27 to 36 mV).

## Findings

With both phases clocked, the effective thresholds at tt with nominal devices sit about 24 mV below their taps. At codes 40 and 22, whose taps (0.3415 V and 0.2598 V) are nearest the targets, the coarse pass read -24.5, -24.5 and -20.7 mV, and the fourth slicer was below the window (about 30 mV low or more). With CK1 held low, the phase-0 slicers read +5.6 mV at the same codes (coarse, +-3.75 mV). The shift therefore comes from the other phase, whose reset edge coincides with the sampling edge and whose kick reaches IN through the 1.4 kohm output resistance at the sampling instant. Trim removes it (five codes, 22 mV), but it uses part of the +-125 mV trim range, and it depends on how CK0 and CK1 edges line up, which rx_deskew sets in the lane.

A slicer's decisions are not always monotonic in a fine window (decision_reversals is 3 to 10 a run). A likely cause is that the other slicer on the same side changes its decision inside the same window, which changes its kick at this slicer's sampling instant, so a slicer's threshold depends on its neighbours' decisions by a few mV. The search takes the first change from 0 to 1.

One pass costs about 20 clock cycles and one operating point, about 1.9 s of CPU a cycle. A run with three passes took 95 s of CPU at tt, and the 19 runs of the mismatch and corner run took 33 minutes of CPU together (105 s a run on average, four-pass runs about 2 minutes). Four passes are needed when the coarse pass lands one code off and the first fine pass must step. A finer coarse pass would trade a few cycles for fewer such steps. Most of the cost is the four tap selector trees (552 of about 700 transistors), which are evaluated at every step although only their selected paths move.
