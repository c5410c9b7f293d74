# Crossed corners of the front end

The specification holds the lane from 1.14 to 1.26 V and from -40 to 125 °C over the kit's process corners, while sign-off runs three corners: tt, slow (ss, 1.14 V, 125 °C, wcs passives) and fast (ff, 1.26 V, -40 °C, bcs passives). Those two extremes pair slow devices with low supply and heat, and fast devices with high supply and cold. Several of our blocks are limited by a mix that they leave out. A PMOS has its smallest VSG when fast and hot, an NMOS pass gate is weakest when slow and cold, and the rppd and MOS corners are independent of each other. We therefore run each block's shortest bench once, outside sign-off, at four crossed corners.

| Corner | Process | VDD | Temperature | rppd, cap_cmim | vddq, tDQSCK |
|---|---|---|---|---|---|
| slow_cold | ss | 1.14 V | -40 °C | wcs | 0.57 V, 3.0 ns |
| fast_hot_low | ff | 1.14 V | 125 °C | bcs | 0.57 V, 1.5 ns |
| ss_bcs | ss | 1.14 V | 125 °C | bcs | 0.57 V, 3.0 ns |
| ff_wcs | ff | 1.26 V | -40 °C | wcs | 0.63 V, 1.5 ns |

bench/crossings.toml includes signoff/lichen_dq.toml and adds these corners, so every bench and row of the project can be run there. `make crossings` runs the benches listed in the Makefile at the four corners, one corner after another, and fails at the end if any bench failed, could not run or missed a row. It takes about 15 minutes on one core. Note that `signoff sim` judges every row of a bench at whatever corner it is given, including rows that the project holds at fewer corners (bump_bounce at tt, amp_bandwidth and amp_saturation at slow), so each reading below names the need it is held to.

Every figure here is from the schematic. The crossings were run with `signoff sim bench/crossings.toml BENCH --corner C`, and the locked corners, listed for comparison, with `signoff sim signoff/lichen_dq.toml BENCH --corner C` on the same tree. The device figures behind two of the causes and the long rx_tapsel runs come from copies of those decks run by hand, and their sections say so.

## Termination and channel

bump_step steps pin 0 through its channel into 200 fF and a 40 ohm termination, and mirrors the termination current 15 times into the bump network. The driver, channel, termination and bumps are all bench elements, so no kit corner reaches this bench and its figure moves with vddq alone. The crossings therefore repeat the slow and fast figures. rx_term itself, with its kit ESD pair and rppd, is exercised at the crossings inside amp_corners and vref_bounce.

| Bench | Corner | vss_pp_mv | pin_step_ma | Read against | Met |
|---|---|---|---|---|---|
| bump_step | slow_cold | 76.5 | 6.78 | bump_bounce, 76 to 84 mV at tt | not held here |
| bump_step | fast_hot_low | 76.5 | 6.78 | bump_bounce, 76 to 84 mV at tt | not held here |
| bump_step | ss_bcs | 76.5 | 6.78 | bump_bounce, 76 to 84 mV at tt | not held here |
| bump_step | ff_wcs | 84.6 | 7.49 | bump_bounce, 76 to 84 mV at tt | not held here |
| bump_step | tt (locked) | 80.5 | 7.13 | bump_bounce, 76 to 84 mV at tt | yes |
| bump_step | slow (locked) | 76.5 | 6.78 | | |
| bump_step | fast (locked) | 84.6 | 7.49 | | |

`signoff sim` prints the ff_wcs figure, and the locked fast one, as a miss of bump_bounce. The row is set at tt, where the bump network is fitted, so this is no fault of the front end, but it makes `make crossings` fail at ff_wcs for as long as bump_step stays in its list.

## bias_gen

bias_startup ramps VDD in 20 ns with a consumer diode on every sink, then steps VDD by 30 mV. bias_sink sweeps the voltage on one sink. No row holds either bench. The reference must start at every corner and settle without ringing, and the sinks must hold their current at the voltages that their loads present.

| Bench | Corner | startup_ns | ib_on_ua | startup_overshoot_pct | step_overshoot_pct | Met |
|---|---|---|---|---|---|---|
| bias_startup | slow_cold | 236.8 | 18.08 | 0.06 | 0 | yes |
| bias_startup | fast_hot_low | 161.9 | 20.55 | 0.00 | 0 | yes |
| bias_startup | ss_bcs | 202.2 | 21.95 | 0.00 | 0 | yes |
| bias_startup | ff_wcs | 129.4 | 17.95 | 0.01 | 0.004 | yes |
| bias_startup | tt (locked) | 181.8 | 20.06 | 0.00 | 0 | yes |
| bias_startup | slow (locked) | 269.3 | 17.66 | 0.00 | 0 | yes |
| bias_startup | fast (locked) | 95.9 | 22.37 | 2.24 | 0 | yes |

| Bench | Corner | ib_065_ua | sink_low_pct (0.5 V) | sink_high_pct (VDD) | pin_knee_v | Met |
|---|---|---|---|---|---|---|
| bias_sink | slow_cold | 18.35 | -2.19 | +5.26 | 0.512 | yes |
| bias_sink | fast_hot_low | 20.49 | -2.16 | +3.91 | 0.508 | yes |
| bias_sink | ss_bcs | 22.19 | -2.48 | +3.83 | 0.519 | yes |
| bias_sink | ff_wcs | 17.69 | -2.26 | +6.53 | 0.516 | yes |
| bias_sink | tt (locked) | 20.05 | -1.96 | +4.98 | 0.497 | yes |
| bias_sink | slow (locked) | 17.78 | -2.06 | +4.01 | 0.503 | yes |
| bias_sink | fast (locked) | 22.13 | -2.11 | +6.01 | 0.507 | yes |

The knee of a sink (98 % of its current at 0.65 V) lies between 0.50 and 0.52 V at every corner. rx_amp holds its sink near 0.57 V, but rx_ladder's diode holds its sink lower, at 0.39 V at ss_bcs (see rx_ladder).

## vref_gen

vref_bounce runs 16 pins with their channels, terminations and amplifiers on one vref_gen and four bias_gen. Pin 0 is held low while the other 15 switch, and every block returns through the bump network.

| Bench | Corner | resid_pp_mv | vref_pp_mv | pad_pp_mv | vss_pp_mv | Read against | Met |
|---|---|---|---|---|---|---|---|
| vref_bounce | slow_cold | 4.88 | 52.3 | 48.4 | 101.5 | vref_residual, at most 10 mVpp | yes |
| vref_bounce | fast_hot_low | 3.46 | 58.6 | 57.0 | 109.8 | vref_residual, at most 10 mVpp | yes |
| vref_bounce | ss_bcs | 2.57 | 57.8 | 56.9 | 109.6 | vref_residual, at most 10 mVpp | yes |
| vref_bounce | ff_wcs | 5.55 | 58.8 | 53.6 | 112.3 | vref_residual, at most 10 mVpp | yes |
| vref_bounce | tt (locked) | 3.41 | 58.3 | 55.3 | 111.1 | vref_residual, at most 10 mVpp | yes |
| vref_bounce | slow (locked) | 4.60 | 52.2 | 47.8 | 100.9 | vref_residual, at most 10 mVpp | yes |
| vref_bounce | fast (locked) | 3.56 | 65.1 | 63.6 | 121.8 | vref_residual, at most 10 mVpp | yes |

The residual is largest at ff_wcs, at a little over half of its allowance.

## rx_amp

amp_corners drives rx_amp from a 40 ohm source with rx_term, the bias_gen sink, vref_gen on INN, the neutralising cap of rx_pin and four rx_slicer on each output. It is read against amp_common_mode (0.285 to 0.315 V) and amp_gain (at least 1.5), which are held at every corner, and against amp_bandwidth (at least 1.2 GHz) and amp_saturation (at least 0 mV), which are held at slow. The architecture asks the same of the amplifier.

| Bench | Corner | outp_cm (V) | gain | bw_hz (GHz) | sat_margin_mv | tail_margin_mv | ref_drop_v (V) | Met |
|---|---|---|---|---|---|---|---|---|
| amp_corners | slow_cold | 0.2887 | 2.11 | 1.45 | 129.8 | 165 | 0.5396 | yes |
| amp_corners | fast_hot_low | 0.2858 | 1.458 | 1.56 | -44.6 | 285 | 0.5104 | no (gain, saturation) |
| amp_corners | ss_bcs | 0.2995 | 1.58 | 1.55 | 54.8 | 155 | 0.5499 | yes |
| amp_corners | ff_wcs | 0.2962 | 2.01 | 1.45 | 49.9 | 369 | 0.5294 | yes |
| amp_corners | tt (locked) | 0.3001 | 1.83 | 1.51 | 59.8 | 260 | 0.5454 | yes |
| amp_corners | slow (locked) | 0.2942 | 1.65 | 1.30 | 23.5 | 178 | 0.5370 | yes |
| amp_corners | fast (locked) | 0.3027 | 1.93 | 1.74 | 83.8 | 352 | 0.5434 | yes |

At fast_hot_low rx_amp misses two needs. The gain is 1.458 against 1.5, and the INN-side pair device is 44.6 mV into triode for a long 1. The common mode, 0.2858 V, is inside its band by 0.8 mV. All three have one cause. When fast and hot the PMOS VSG is at its smallest (the pair's threshold is 0.375 V, against 0.484 V at ss_bcs at the same temperature), and bias_gen's reference drop of 0.20 VDD plus 0.45 VSG falls to 0.510 V. The tail current falls with it (343 uA a side at balance, against 360 uA at ss_bcs), and the bcs loads are 8 % below their tt value. The pair's source also sits low (0.571 V at balance, 0.617 V for a long 1), while OUTP for a long 1 is set by the loads (0.454 V), so the pair has 0.16 V of VSD against a VDSAT of 0.21 V. At that VSD the pair's own output resistance (2.7 kohm against an 832 ohm load) costs about a quarter of the gain. These device figures come from the operating points of the amp_corners deck that `signoff sim` wrote, rerun by hand with the devices printed. Slow with cold is the easy crossing here, because ss and -40 °C both raise VSG.

## rx_ladder

ladder_taps biases rx_ladder from bias_gen's IB1 and reads the taps against the common mode of a real rx_amp on the same bias_gen. Its rows are ladder_lsb (at most 5 mV) and ladder_span_low and ladder_span_high (at least 125 mV), held at every corner.

| Bench | Corner | cm_v (V) | tap0_v (V) | tap63_v (V) | lsb_max_mv | span_low_mv | span_high_mv | ib_ua | Met |
|---|---|---|---|---|---|---|---|---|---|
| ladder_taps | slow_cold | 0.2887 | 0.1561 | 0.4349 | 4.43 | 132.6 | 146.2 | 17.67 | yes |
| ladder_taps | fast_hot_low | 0.2858 | 0.1507 | 0.4201 | 4.28 | 135.1 | 134.2 | 20.05 | yes |
| ladder_taps | ss_bcs | 0.2995 | 0.1512 | 0.4215 | 4.29 | 148.3 | 121.9 | 20.31 | no (span above CM) |
| ladder_taps | ff_wcs | 0.2962 | 0.1589 | 0.4426 | 4.50 | 137.4 | 146.4 | 17.64 | yes |
| ladder_taps | tt (locked) | 0.3001 | 0.1603 | 0.4470 | 4.55 | 139.8 | 146.8 | 19.65 | yes |
| ladder_taps | slow (locked) | 0.2942 | 0.1549 | 0.4301 | 4.37 | 139.3 | 135.9 | 17.02 | yes |
| ladder_taps | fast (locked) | 0.3027 | 0.1615 | 0.4521 | 4.61 | 141.2 | 149.4 | 21.96 | yes |

At ss_bcs the span above CM is 121.9 mV against 125 mV, so the Vref+h1 slicer cannot be set to CM + 125 mV. The ladder's resistors scale with the sheet as they should (tap63 over the string current is 6.94 kohm at ss_bcs and 8.43 kohm at slow, the ratio of the two sheets). The loss is in the current. rx_ladder's 2 um by 0.5 um diode drops 0.75 V at ss, 125 °C and the high bcs current, which puts bias_gen's IB1 sink at 0.39 V, below its 0.52 V knee (read from the ladder_taps deck rerun by hand). The ladder then gets 20.31 uA, while rx_amp's sink gives 21.95 uA in amp_corners at the same corner. That shortfall is 7.5 % at ss_bcs, against 2 % at tt and 3.6 % at slow, and the taps fall with it while CM does not. In a hand run of the same deck at ss_bcs with both of rx_ladder's mirror devices four times wider, the sink rose to 0.60 V and gave 22.05 uA, as rx_amp's does. The span above CM then went to 165.1 mV, more than the current alone explains, because the mirror's output (about 0.72 V VSD) no longer matched its diode. A mend must therefore give the sink headroom and keep the two VSDs matched.

## rx_tapsel

tapsel_settle steps a tap selector on the real ladder from code 0 to code 63 at 20 ns, with a clocked slicer on TH whose other input is the real rx_amp output 20 mV above the top tap. The bench takes TH's final value as its mean from 140 to 150 ns. No row holds it. It is read against the selector's sizing, which lets TH settle within 100 ns behind its 1.5 pF, and against the architecture's kickback of under 2 mV a decision.

| Bench | Corner | settle_2mv_ns | Settling in the long run (ns) | th_kick_pp_mv | th_minus_tap63_mv | Met |
|---|---|---|---|---|---|---|
| tapsel_settle | slow_cold | 110.0 | 162.5 | 4.32 | 5.16 | no (settling) |
| tapsel_settle | fast_hot_low | 81.2 | | 2.78 | 0.27 | yes |
| tapsel_settle | ss_bcs | 93.7 | | 3.07 | 0.94 | yes |
| tapsel_settle | ff_wcs | 93.7 | | 2.98 | 0.50 | yes |
| tapsel_settle | tt (locked) | 93.7 | | 3.16 | 0.71 | yes |
| tapsel_settle | slow (locked) | 108.7 | 143.7 | 3.49 | 2.97 | no (settling) |
| tapsel_settle | fast (locked) | 73.7 | | 3.12 | 0.12 | yes |

At slow_cold, and at the locked slow corner too, TH has not settled when the bench takes its final value. We copied the deck that `signoff sim` wrote for each of the two corners, moved the end of the transient to 400 ns, and ran it by hand with ngspice. At slow_cold TH reads 0.4268 V from 140 to 150 ns, 0.4323 V from 190 to 200 ns and 0.4349 V from 390 to 400 ns, where it equals tap63 and the ladder's DC value. Against that value TH is within 2 mV 162.5 ns after the code step, not the 110 ns that the bench prints, and is still 8 mV low at 150 ns. At slow it is within 2 mV after 143.7 ns and 5.5 mV low at 150 ns. The decay of about 43 ns at slow_cold means some 29 kohm behind the 1.5 pF, of which the tap gives about 7 kohm, because the six 2 um NMOS switches in series pass 0.43 V with only about 0.7 V of gate to source at ss and -40 °C. The bench's final window should move later, or be checked against the tap, since a window taken before TH has settled reads an unsettled selector as settled.

th_kick_pp_mv is the peak-to-peak ripple of TH from 140 to 150 ns with the slicer at 800 MHz. It reads 2.8 to 4.3 mV at the crossings and 3.2 mV at tt, but at the slow corners it still holds about 1 mV of settling, and from 390 to 400 ns it is 2.6 mV at slow_cold and 2.1 mV at slow. The bench does not split the ripple into single decisions, so it shows neither that one decision moves TH by more than 2 mV nor that it does not.

## Open items

- rx_amp misses its gain (1.458 against 1.5) and its pair saturation (-44.6 mV against 0) at fast_hot_low. The PMOS VSG is least when fast and hot, which lowers both the V/R reference drop and the pair's source.
- rx_ladder misses its span above CM (121.9 mV against 125 mV) at ss_bcs. The ladder's diode leaves bias_gen's sink at 0.39 V, below its knee, so the string current is 7.5 % low.
- rx_tapsel settles in 162.5 ns at slow_cold and 143.7 ns at slow, against the 100 ns of its sizing. tapsel_settle prints 110.0 and 108.7 ns there, because its final window comes before TH has settled.
- bump_step prints a miss of bump_bounce, a row held at tt only, at ff_wcs and at the locked fast corner, so `make crossings` fails at ff_wcs while bump_step is in its list.
- The slice, capture ring and strobe-path benches (slicer_resolve, slice_011, deser_reads, deskew_codes, restore_duty, gate_steps, first_edge, div_reset) have not been run at the crossings yet.
