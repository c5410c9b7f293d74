# Trim bench notes

The trim bench runs the threshold path of one pin on transistors and trims each of its four slicers the way the training logic does, by stepping the slicer's 6-bit code until its effective threshold is nearest the target. bias_gen feeds IB1 into rx_ladder and IB0 into rx_amp, four rx_tapsel pick the taps, and the parent rx_slice holds the four rx_slicer with their SR latches and muxes. The slicers are driven by the real amplifier from its pad, so every slicer sees rx_amp's output impedance, its real load and its neighbours' kickback. All figures here are from the schematic.

## Testbench

| Node | Drive |
|---|---|
| IN | OUTP of rx_amp, whose PAD (with rx_term and 140 fF of pad metal) is driven by a bench ramp through 40 ohm, and whose INN is VREF from vref_gen. OUTN carries four idle slicers |
| CK0, CK1 | complementary 800 MHz bench clocks, 50 ps edges, through 50 ohm |
| RSTB | low for the first 100 ps, so the latches start at 0 |
| FORCE, FVAL | tied low |
| S00..S35 | one DC source per code bit, 0 or VDD |
| IB2, IB3 | parked on VDD through 1 kohm |
| Y0, Y1 | the input devices of the capture ring (1.5 um PMOS, 0.5 um NMOS) |

CM is OUTP with PAD at VREF, found by a DC sweep of the PAD source at the start of the run. The targets are CM + 42 mV for the Vref+h1 slicers (TH0 and TH2) and CM - 42 mV for the Vref-h1 slicers (TH1 and TH3). The reset codes are 43 for the Vref+h1 slicers and 26 for the Vref-h1 slicers, which are the codes trained at tt with nominal devices.

## Search

Each pass restarts the transient from the operating point with new codes (alterparam and reset), so a mismatch sample keeps its devices through the whole search. In a pass, the PAD source ramps slowly through a low window whose OUTP image lies around CM - 42 mV, jumps, waits one cycle, and then ramps through a high window around CM + 42 mV. The window edges are turned into PAD source levels through the DC transfer. Every slicer decides once per cycle. Its decision is read from its SR latch 800 ps after its clock edge, and its effective threshold is the midpoint of the PAD source voltage at its last 0 and its first 1, taken to OUTP through the same DC transfer.

We use the source voltage rather than the node because the other phase resets on the same edge that samples, and its kick is on OUTP at the sampling instant. Referred to the source, that kick is counted in the slicer's threshold error, as the lane would see it. Referring the source through the sample's own DC transfer leaves the amplifier's own offset out, since threshold training absorbs it like any other offset.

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
| tap_offset_th0_mv .. tap_offset_th3_mv | effective threshold less its tap voltage at the final code, with both phases clocked |
| trim_passes | passes used |
| decision_reversals | decisions that fell back to 0 after a slicer's first 1 inside a window |

The run is `signoff sim signoff/lichen_dq.toml trim --corner C --samples 0` for one corner and `signoff sim signoff/lichen_dq.toml trim --samples 16 -j 2` for the mismatch run.

## Results

Runs of the final deck, `signoff sim signoff/lichen_dq.toml trim --samples 16 -j 2` (tt, slow and fast with nominal devices, and 16 mismatch samples at tt).

| Run | threshold_error_mv | untrimmed_error_mv | Codes TH0..TH3 | Passes |
|---|---|---|---|---|
| tt | 1.12 | 9.46 | 43 26 43 26 | 3 |
| slow | 1.88 | 9.26 | 44 26 45 26 | 3 |
| fast | 0.56 | 6.71 | 43 27 43 27 | 2 |
| 16 samples at tt | 1.30 to 2.75 (worst at samples 2 and 16) | 15.2 to 22.6 in 12 samples, beyond the coarse window (about 30 mV or more) in samples 3, 8, 9 and 15 | 35..45, 21..32, 42..48, 20..31 | 2 to 4 |

Both rows hold with a wide margin, against the specification's 12 mV. The trimmed errors lie on the fine window's 1.5 mV grid, so each is good to +-0.75 mV.

## Findings

With both phases clocked, the effective thresholds sit below their taps by the amount in the table (tap_offset, nominal devices). The shift comes from the other phase, whose reset edge coincides with the sampling edge and whose kick reaches OUTP through the amplifier's output resistance at the sampling instant. With CK1 held low and the slicers driven through 1.4 kohm, the phase-0 slicers read +5.6 mV at the tt codes instead of about -24 mV. The Vref-h1 slicers shift more than the Vref+h1 slicers, because their INN sits lower and their pair carries more of the tail step. Trim removes the shift (three to five codes), but it uses part of the +-125 mV trim range, and it depends on how CK0 and CK1 edges line up, which rx_deskew sets in the lane.

| Corner | TH0 (Vref+h1) | TH1 (Vref-h1) | TH2 (Vref+h1) | TH3 (Vref-h1) |
|---|---|---|---|---|
| tt | -12.6 mV | -21.1 mV | -13.4 mV | -20.4 mV |
| slow | -12.4 mV | -19.2 mV | -12.9 mV | -20.0 mV |
| fast | -17.8 mV | -24.3 mV | -17.0 mV | -23.6 mV |

Over the 16 mismatch samples at tt, tap_offset ranges from -47.6 to +13.7 mV, which includes each slicer's own offset.

A slicer's decisions are not always monotonic in a fine window (decision_reversals is 3 to 10 a run). A likely cause is that the other slicer on the same side changes its decision inside the same window, which changes its kick at this slicer's sampling instant, so a slicer's threshold depends on its neighbours' decisions by a few mV. The search takes the first change from 0 to 1.

One pass costs about 20 clock cycles and one operating point. A run with three passes took about 3 minutes of CPU at tt with the amplifier in the deck, and the 19 runs of the mismatch and corner run took about 50 minutes of CPU together. Four passes are needed when the coarse pass lands one code off and the first fine pass must step. A finer coarse pass would trade a few cycles for fewer such steps. Most of the cost is the four tap selector trees (552 of about 700 transistors), which are evaluated at every step although only their selected paths move.
