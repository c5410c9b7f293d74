# Crossed corners of the front end

The specification holds the lane from 1.14 to 1.26 V and from -40 to 125 °C over the kit's process corners, while sign-off runs three corners: tt, slow (ss, 1.14 V, 125 °C, wcs passives) and fast (ff, 1.26 V, -40 °C, bcs passives). Those two extremes pair slow devices with low supply and heat, and fast devices with high supply and cold. Several of our blocks are limited by a mix that they leave out. A PMOS has its smallest VSG when fast and hot, an NMOS pass gate is weakest when slow and cold, and the rppd and MOS corners are independent of each other. We therefore run each block's shortest bench once, outside sign-off, at four crossed corners.

| Corner | Process | VDD | Temperature | rppd, cap_cmim | vddq, tDQSCK |
|---|---|---|---|---|---|
| slow_cold | ss | 1.14 V | -40 °C | wcs | 0.57 V, 3.0 ns |
| fast_hot_low | ff | 1.14 V | 125 °C | bcs | 0.57 V, 1.5 ns |
| ss_bcs | ss | 1.14 V | 125 °C | bcs | 0.57 V, 3.0 ns |
| ff_wcs | ff | 1.26 V | -40 °C | wcs | 0.63 V, 1.5 ns |

bench/crossings.toml includes signoff/lichen_dq.toml and adds these corners, so every bench and row of the project can be run there. `make crossings` runs the benches listed in the Makefile at the four corners, one corner after another, and fails at the end if any bench failed, could not run or missed a row. It takes about 22 CPU minutes on one core (28 minutes of wall time on a busy machine), most of them in tapsel_settle. Note that `signoff sim` judges every row of a bench at whatever corner it is given, including rows that the project holds at fewer corners (bump_bounce at tt, amp_bandwidth and amp_saturation at slow), so each reading below names the need it is held to.

Every figure here is from the schematic. The crossings were run with `make crossings`, which calls `signoff sim bench/crossings.toml BENCH --corner C`, and the locked corners, listed for comparison, with `signoff sim signoff/lichen_dq.toml BENCH --corner C` on the same tree. The rx_ladder and rx_tapsel tables are from the tree with the ladder mirror and the settling window described in their sections. bias_gen, vref_gen and rx_amp did not change, and the second run repeated their tables exactly. Its only misses were rx_amp's gain and saturation at fast_hot_low. The device figures behind the causes, and the rx_amp changes that were tried, come from copies of those decks run by hand, and their sections say so.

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

`signoff sim` prints the ff_wcs figure, and the locked fast one, as a miss of bump_bounce. The row is set at tt, where the bump network is fitted, so this is no fault of the front end. bump_step is therefore no longer in the crossings list, because it holds no kit device and a crossing can only repeat a figure that moves with vddq. The table above is from the first crossings run.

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

The knee of a sink (98 % of its current at 0.65 V) lies between 0.50 and 0.52 V at every corner. rx_amp holds its sink near 0.57 V, and rx_ladder now holds its own at the same voltage with the same diode (see rx_ladder). The first run had the ladder's sink at 0.39 V at ss_bcs.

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

We then tried to mend it in rx_amp, on copies of the amp_corners decks that `signoff sim` wrote at fast_hot_low, tt, slow and fast, with the cell edited and the decks run by hand. None of these changes holds every need, so rx_amp is unchanged.

| Change to rx_amp | gain at fast_hot_low | sat_margin_mv at fast_hot_low | bw_hz at slow (GHz) | Other |
|---|---|---|---|---|
| none | 1.458 | -44.6 | 1.296 | |
| pair L 0.15 um | 1.465 | -31.5 | 1.197 | |
| pair L 0.18 um | 1.446 | -19.3 | 1.117 | |
| pair 176 um at L 0.18 um | 1.564 | -37.7 | 0.986 | |
| pair 144 um | 1.486 | -49.7 | 1.252 | sat_margin_mv 17.9 at slow |
| pair 176 um | 1.547 | -60.3 | 1.146 | |
| tail 34 units instead of 33 | 1.473 | -53.2 | 1.303 | outp_cm 0.3118 V at fast |
| pair 144 um and tail 34 units | 1.501 | -58.2 | 1.259 | sat_margin_mv 6.8 at slow, outp_cm 0.3119 V at fast |
| NMOS diodes between OUTP and OUTN, 4 um | 1.458 | -39.6 | 1.1999 | |
| PMOS from each output to VSS, gated by the input of the pair device that drives it, 12 um, bulk on the output | 1.441 | -32.0 | 1.232 | |
| tail 198u/0.5u with a 6u/0.5u diode | 1.456 | -45.6 | 1.314 | |
| loads 10 % lower, to see the trend | 1.365 | -8.1 | 1.392 | outp_cm 0.2573 V at fast_hot_low, below its band |

Saturation is the harder need. The INN-side device leaves saturation once OUTP rises above VREF by about its threshold, and at fast_hot_low that threshold is least. A sweep of the pair device alone at that corner (545 uA, gate at VREF, drain at the long-1 OUTP of 0.454 V) reaches a positive margin only at 66 um with L of 0.18 um or more, where it keeps 0.55 to 0.69 of the present gm. A longer or wider pair costs bandwidth at slow, where amp_bandwidth has 8 % to spare, and the clamps only begin to conduct where the pair is already in triode. The gain is short for a related reason. The pair's VSD at balance is only 0.285 V at fast_hot_low (0.385 V at slow), and its output resistance then takes a quarter of the gain. Even a common mode 10 % lower, well outside its band, leaves the pair 8 mV into triode there. With OUTP CM held at 0.285 V or more and VREF at VDD/8, both needs at fast_hot_low ask for more pair headroom than this topology gives.

## rx_ladder

ladder_taps biases rx_ladder from bias_gen's IB1 and reads the taps against the common mode of a real rx_amp on the same bias_gen. Its rows are ladder_lsb (at most 5 mV) and ladder_span_low and ladder_span_high (at least 125 mV), held at every corner.

In the first run the span above CM was 121.9 mV at ss_bcs. The ladder's resistors scaled with the sheet as they should, and the loss was in the current. The mirror's diode was 2 um by 0.5 um and dropped 0.75 V at ss, 125 °C and the high bcs current, which put bias_gen's IB1 sink at 0.39 V, below its 0.52 V knee (read from the ladder_taps deck rerun by hand). The string current was then 7.5 % below what rx_amp's sink gives at the same corner, against 2 % at tt, and the taps fell with it while CM did not. Widening both mirror devices restored the current, but with L at 0.5 um the output's VSD of about 0.72 V no longer matched its diode and the ratio moved.

The mirror now uses rx_amp's diode device (12 um by 1 um, two fingers) and a 36 um by 1 um output. The IB1 sink sits where rx_amp's does, and the two sinks give the same current at every corner (ib_ua below against rx_amp's in amp_corners). At L = 1 um the output's extra VSD moves the 1:3 ratio by less than 2.5 % over the seven corners. The full current lifts every tap, so the offset resistor went from 2.7 to 2.5 kohm to centre the taps on CM again. The string draws about 3 % more at tt.

| Bench | Corner | cm_v (V) | tap0_v (V) | tap63_v (V) | lsb_max_mv | span_low_mv | span_high_mv | ib_ua | Met |
|---|---|---|---|---|---|---|---|---|---|
| ladder_taps | slow_cold | 0.2887 | 0.1499 | 0.4383 | 4.58 | 138.8 | 149.6 | 18.08 | yes |
| ladder_taps | fast_hot_low | 0.2858 | 0.1448 | 0.4235 | 4.42 | 141.0 | 137.7 | 20.55 | yes |
| ladder_taps | ss_bcs | 0.2995 | 0.1532 | 0.4480 | 4.68 | 146.4 | 148.4 | 21.95 | yes |
| ladder_taps | ff_wcs | 0.2962 | 0.1513 | 0.4424 | 4.62 | 144.9 | 146.1 | 17.95 | yes |
| ladder_taps | tt (locked) | 0.3001 | 0.1534 | 0.4489 | 4.69 | 146.7 | 148.7 | 20.06 | yes |
| ladder_taps | slow (locked) | 0.2942 | 0.1506 | 0.4389 | 4.58 | 143.6 | 144.7 | 17.66 | yes |
| ladder_taps | fast (locked) | 0.3027 | 0.1542 | 0.4529 | 4.74 | 148.5 | 150.2 | 22.37 | yes |

The least span is 137.7 mV above CM at fast_hot_low, and the largest step is 4.74 mV at fast.

## rx_tapsel

tapsel_settle steps a tap selector on the real ladder from code 0 to code 63 at 20 ns, with a clocked slicer on TH whose other input is the real rx_amp output 20 mV above the top tap. No row holds it. It is read against the selector's sizing, which aimed for TH within 2 mV of its tap 100 ns after the code step behind its 1.5 pF, and against the architecture's kickback of under 2 mV a decision.

The first bench took TH's final value as its mean from 140 to 150 ns, before TH had settled at slow and slow_cold, so it could print an unsettled selector as settled. The bench now runs to 250 ns and measures settling against tap63, which is TH's DC value because the tree carries no DC current. The settling time is the first time after the step that TH comes within 2 mV of the tap, and it is printed only if TH ends the run within 1 mV of the tap. A copy of the deck cut to 60 ns, run by hand at fast, therefore printed no settling time, where the crossing alone reads 39.9 ns. That check was added after `make crossings` had run, and tt and slow_cold rerun with it gave the same figures. The last 10 ns give th_minus_tap63_mv, which shows that TH has settled, and th_kick_pp_mv, TH's ripple with the slicer at 800 MHz.

| Bench | Corner | settle_2mv_ns | th_kick_pp_mv | th_minus_tap63_mv | Within 100 ns |
|---|---|---|---|---|---|
| tapsel_settle | slow_cold | 162.5 | 2.80 | 0.63 | no |
| tapsel_settle | fast_hot_low | 86.2 | 2.53 | 0.02 | yes |
| tapsel_settle | ss_bcs | 113.7 | 2.63 | 0.07 | no |
| tapsel_settle | ff_wcs | 102.5 | 2.43 | 0.02 | no |
| tapsel_settle | tt (locked) | 103.7 | 2.64 | 0.03 | no |
| tapsel_settle | slow (locked) | 146.2 | 2.22 | 0.26 | no |
| tapsel_settle | fast (locked) | 75.0 | 2.98 | 0.01 | yes |

The selector settles within 100 ns only at fast and fast_hot_low. At slow_cold the decay of about 43 ns means some 29 kohm behind the 1.5 pF, of which the tap gives about 7 kohm, because the six 2 um NMOS switches in series pass 0.43 V with only about 0.7 V of gate to source at ss and -40 °C (from 400 ns hand runs of the first crossings). We left the selector as it is. Wider switches would lower the tree's resistance at the same device count, but they add charge injection and capacitance on TH, which the trim bench and the lane would have to confirm. The bench does not split the ripple into single decisions, so it shows neither that one decision moves TH by more than 2 mV nor that it does not.

## Open items

- rx_amp misses its gain (1.458 against 1.5) and its pair saturation (-44.6 mV against 0) at fast_hot_low. No change to rx_amp that was tried held every need (see rx_amp).
- rx_tapsel settles within 2 mV in 103.7 ns at tt, 146.2 ns at slow and 162.5 ns at slow_cold, against the 100 ns it was sized for (102.5 ns at ff_wcs and 113.7 ns at ss_bcs).
- With the new ladder mirror the taps moved by up to 27 mV (tap63 at ss_bcs) and by 7 mV at tt. The trim bench was rerun at tt, slow and fast with nominal devices only (`signoff sim signoff/lichen_dq.toml trim --corner C --samples 0`), and gave a worst threshold error of 2.35, 2.75 and 2.35 mV against 12 mV. The trim with 16 mismatch samples and the lane have not been rerun.
- The slice, capture ring and strobe-path benches (slicer_resolve, slice_011, deser_reads, deskew_codes, restore_duty, gate_steps, first_edge, div_reset) have not been run at the crossings yet.
