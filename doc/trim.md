# Trim bench notes

The trim bench runs the threshold path of one pin on transistors and trims each of its four slicers the way the training logic does, by stepping the slicer's 6-bit code until its effective threshold is nearest the target. bias_gen feeds IB1 into rx_ladder and IB0 into rx_amp, four rx_tapsel pick the taps, and the parent rx_slice holds the four rx_slicer with their SR latches and muxes. The slicers are driven by the real amplifier from its pad, so every slicer sees rx_amp's output impedance, its real load and its neighbours' kickback. All figures here are from the schematic.

## Testbench

| Node | Drive |
|---|---|
| IN | OUTP of rx_amp, whose PAD (with rx_term and 143 fF of pad metal) is driven by a bench ramp through 40 ohm, and whose INN is VREF from vref_gen. OUTN carries the neutralising cap and dummies of rx_pin |
| CK0, CK1 | complementary 800 MHz bench clocks, 50 ps edges, through 50 ohm |
| RSTB | low for the first 100 ps, so the latches start at 0 |
| FORCE, FVAL | tied low |
| S0L0..S3H7 | one DC source per one-hot select line, 0 or VDD, at code 0 until the first pass |
| IB2, IB3 | parked on VDD through 1 kohm |
| Y0, Y1 | the input inverters of the capture ring's front flops (1 um PMOS, 0.5 um NMOS), whose clock inputs also load CK0 and CK1 |

CM is OUTP with PAD at VREF, found at the start of the run by a DC sweep of the PAD source from 0.1 to 0.5 V in 2 mV steps (201 points). The levels it gives agree with those of a 0.5 mV sweep to 0.01 mV at tt. The targets are CM + 42 mV for the Vref+h1 slicers (TH0 and TH2) and CM - 42 mV for the Vref-h1 slicers (TH1 and TH3). The reset codes are 43 for the Vref+h1 slicers and 26 for the Vref-h1 slicers, which are the codes trained at tt with nominal devices. The code sources are driven to VDD as read at the DC operating point.

## Search

The deck is parsed once. Before each pass the code sources and the PWL of the PAD source are set in place with `alter`, and the pass runs a new transient from its operating point, so a mismatch sample keeps its devices through the whole search. In a pass, the PAD source ramps slowly through a low window whose OUTP image lies around CM - 42 mV, jumps, waits one cycle, and then ramps through a high window around CM + 42 mV. The window edges are turned into PAD source levels through the DC transfer. Every slicer decides once per cycle. Its decision is read from its SR latch 800 ps after its clock edge, and its effective threshold is the midpoint of the PAD source voltage at its last 0 and its first 1, taken to OUTP through the same DC transfer.

We use the source voltage rather than the node because the other phase resets on the same edge that samples, and its kick is on OUTP at the sampling instant. Referred to the source, that kick is counted in the slicer's threshold error, as the lane would see it. Referring the source through the sample's own DC transfer leaves the amplifier's own offset out, since threshold training absorbs it like any other offset.

| Pass | Window | Cycles a window | Step | Resolution |
|---|---|---|---|---|
| coarse | target +- 30 mV | 8 | 7.5 mV | +- 3.75 mV |
| fine | target +- 6 mV | 6 | 2 mV | +- 1 mV |

The first pass is coarse, at the reset codes, and gives the untrimmed error. After every pass each slicer's offset is taken as its measured threshold less its tap voltage (read at the operating point), and the next code is the one whose tap plus that offset is nearest the target. A threshold outside its window is taken just beyond the window edge that it passed, and passes stay coarse until every slicer has been found once. In a fine pass a slicer is settled once the search points to a code that has already been measured in a fine pass, the code just measured included. It then keeps the measured code whose threshold lies nearest the target, which is the training's choice between the codes either side of the target. The same rule ends a search that moves back and forth between neighbouring codes on noisy decisions (see Findings). A window whose slicers have both settled shrinks to one cycle. There are at most eight passes, because one mismatch sample settled only on its sixth. If a slicer has not settled by then, no threshold_error_mv is printed and the row fails.

The deck runs with `.option klu method=gear trtol=20`. KLU is the solver of the lane and the other large benches, and it was kept from the previous deck. Only decisions are read, not edge shapes, so trtol is raised to 20, and the thresholds then differ from those at the default setting by one fine step at most. The trapezoidal rule first stopped some mismatch samples with a time step too small on stiff high-impedance nodes, and damping it to xmu 0.4 carried all 19 runs on the cells of that time. Once the capture ring and the first-edge strobe cells were in, the tt run itself stopped on the bias node ib0 under xmu 0.4 (last CI run), so the deck moved to Gear integration, which took about 40 % longer in the earlier comparison and moved the untrimmed figure by about 4 mV. Under Gear the nominal runs gave 1.51, 2.49 and 1.52 mV at tt, slow and fast (signoff sim, schematic). reltol = 3e-3 moved codes and errors by about 1 mV and was not kept. Each pass steps at most 50 ps. With the one-hot selector, mismatch sample 8 stopped in its fourth pass with a time step too small at a 100 ps limit, and at 50 ps all 16 samples ran through.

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

Runs of the present deck with the one-hot rx_tapsel (schematic), `signoff sim signoff/lichen_dq.toml trim --corner C --samples 0` at tt, slow and fast and `signoff sim signoff/lichen_dq.toml trim --corner tt --samples 16 -j 2` for the 16 mismatch samples. The last column is the same commands on the binary-tree selector and the deck before it (commit 2e000c1, 100 ps step limit), run on the same machine at load averages of 4 to 14 on 8 cores, each corner of the two selectors at a similar load. A mismatch sample need not draw the same device values on both, since the two netlists hold different devices.

| Run | threshold_error_mv | untrimmed_error_mv | Codes TH0..TH3 | Passes | CPU time | Binary tree |
|---|---|---|---|---|---|---|
| tt | 2.52 | 3.11 | 43 27 43 27 | 3 | 79 s | 1.51 mV, 106 s |
| slow | 2.51 | 3.16 | 43 26 43 26 | 3 | 68 s | 2.49 mV, 104 s |
| fast | 1.52 | 10.35 | 45 28 44 28 | 3 | 84 s | 1.52 mV, 122 s |
| 16 samples at tt | 0.74 to 3.51 (worst at sample 8) | 7.9 to 24.8 in 15 samples, beyond the coarse window in sample 8 | 41..48, 24..32, 39..46, 24..30 | 2 to 6 | 27.9 min with the tt run, 17 runs | 1.18 to 2.67 mV, 32.6 min |

Both rows hold with a wide margin, against the specification's 12 mV. The trimmed errors lie on the fine window's 2 mV grid, so each is good to +-1 mV, and the ladder step of up to 4.5 mV leaves up to half a step between the best code and the target. The two selectors land on codes one step apart where a slicer's threshold sits near the middle of a step (TH0 at tt, for example, at 43 with the one-hot cell and 44 with the tree), so their trimmed errors differ by up to a ladder step and neither is the better trim. The previous search measured on a 1.5 mV grid without damping and gave 1.12, 1.88 and 0.56 mV at tt, slow and fast and 1.30 to 2.75 mV over the samples.

## Findings

With both phases clocked, the effective thresholds sit below their taps by the amount in the table (tap_offset, nominal devices, from the run in Results and good to +-1 mV). The shift comes from the other phase, whose reset edge coincides with the sampling edge and whose kick reaches OUTP through the amplifier's output resistance at the sampling instant. With CK1 held low and the slicers driven through 1.4 kohm, the phase-0 slicers read +5.6 mV at the tt codes instead of about -24 mV. The Vref-h1 slicers shift more than the Vref+h1 slicers, because their INN sits lower and their pair carries more of the tail step. Trim removes the shift (three to five codes), but it uses part of the +-125 mV trim range, and it depends on how CK0 and CK1 edges line up, which rx_deskew sets in the lane.

| Corner | TH0 (Vref+h1) | TH1 (Vref-h1) | TH2 (Vref+h1) | TH3 (Vref-h1) |
|---|---|---|---|---|
| tt | -15.4 mV | -20.7 mV | -12.4 mV | -21.7 mV |
| slow | -13.7 mV | -18.1 mV | -10.7 mV | -19.1 mV |
| fast | -23.4 mV | -27.0 mV | -19.6 mV | -26.0 mV |

Over the 16 mismatch samples at tt, tap_offset ranges from -45.6 to +8.2 mV, which includes each slicer's own offset.

A slicer's decisions are not always monotonic in a fine window (decision_reversals is 1 to 6 a run). A likely cause is that the other slicer on the same side changes its decision inside the same window, which changes its kick at this slicer's sampling instant, so a slicer's threshold depends on its neighbours' decisions by a few mV. The search takes the first change from 0 to 1. Before the settling rule took any measured code, mismatch sample 12 moved between neighbouring codes for six passes without settling.

One pass costs about 20 clock cycles and one operating point. A run takes 1 to 3 minutes of CPU (table above), and the 19 runs of the mismatch and corner run took 29.2 minutes of CPU together at a load average of 11 to 14 on 8 cores (19.6 minutes in an earlier full run at lower load). The previous deck took about 50 minutes for the same runs. It parsed the deck again for every pass (2.5 to 4 s each), swept the DC transfer over 1201 points (14 to 16 s) and ran eight cycles a fine window. Four passes are needed when the coarse pass lands one code off and the first fine pass must step. A finer coarse pass would trade a few cycles for fewer such steps. Most of the cost was the four binary tap selector trees (552 of about 700 transistors), which were evaluated at every step although only their selected paths moved. The one-hot selectors hold 288 transistors, and the corner runs take a quarter to a third less processor time (Results).
