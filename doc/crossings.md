# Crossed corners

The specification holds the lane from 1.14 to 1.26 V and from -40 to 125 °C over the kit's process corners, while sign-off runs three corners: tt, slow (ss, 1.14 V, 125 °C, wcs passives) and fast (ff, 1.26 V, -40 °C, bcs passives). Those two extremes pair slow devices with low supply and heat, and fast devices with high supply and cold. Several of our blocks are limited by a mix that they leave out. A PMOS has its smallest VSG when fast and hot, an NMOS pass gate is weakest when slow and cold, and the rppd and MOS corners are independent of each other. We therefore run each block's shortest bench once, outside sign-off, at four crossed corners.

| Corner | Process | VDD | Temperature | rppd, cap_cmim | vddq, tDQSCK |
|---|---|---|---|---|---|
| slow_cold | ss | 1.14 V | -40 °C | wcs | 0.57 V, 3.0 ns |
| fast_hot_low | ff | 1.14 V | 125 °C | bcs | 0.57 V, 1.5 ns |
| ss_bcs | ss | 1.14 V | 125 °C | bcs | 0.57 V, 3.0 ns |
| ff_wcs | ff | 1.26 V | -40 °C | wcs | 0.63 V, 1.5 ns |

bench/crossings.toml includes signoff/lichen_dq.toml and adds these corners, so every bench and row of the project can be run there. `make crossings` runs the benches listed in the Makefile at the four corners, one corner after another, and fails at the end if any bench failed, could not run or missed a row. The front-end benches take about 22 CPU minutes on one core (28 minutes of wall time on a busy machine), most of them in tapsel_settle, and the slice, capture ring and strobe benches about 65 CPU minutes more. Note that `signoff sim` judges every row of a bench at whatever corner it is given, including rows that the project holds at fewer corners (bump_bounce at tt, amp_bandwidth and amp_saturation at slow), so each reading below names the need it is held to.

Every figure here is from the schematic. The front-end crossings were run with `make crossings`, which calls `signoff sim bench/crossings.toml BENCH --corner C`, and the locked corners, listed for comparison, with `signoff sim signoff/lichen_dq.toml BENCH --corner C` on the same tree. The rx_ladder and rx_tapsel tables are from the tree with the ladder mirror and the settling window described in their sections. bias_gen, vref_gen and rx_amp did not change, and the second run repeated their tables exactly. Its only misses were rx_amp's gain and saturation at fast_hot_low. The device figures behind the causes, and the rx_amp changes that were tried, come from copies of those decks run by hand, and their sections say so.

The slice, capture ring and strobe tables were not made with `make crossings`. Each of those benches was run on its own, two at a time, with `signoff sim bench/crossings.toml BENCH --corner C`. slicer_resolve, slice_011 and deser_reads have rows held at slow with -40 °C, and `signoff sim` runs such a bench a second time at -40 °C at whatever corner it is given. These three were therefore run with `--at temp=T` set to the crossing's own temperature, which gives the crossing alone in one run. `make crossings` gives no `--at`, so there they also run at -40 °C, which at fast_hot_low and ss_bcs is a further crossing (1.14 V and bcs passives with ff or ss devices). Those points were run separately with `--at temp=-40` for slicer_resolve at both and for slice_011 and deser_reads at ss_bcs, and their rows are marked "at -40 °C". The locked rows in the slicer_resolve and restore_duty tables were run on the same tree with `signoff sim signoff/lichen_dq.toml BENCH --corner C`, with `--at temp=-40` for the cold case. Other locked figures in those sections are quoted from the block notes, which are named where they are used.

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

With the one-hot selector (two levels of 2 um NMOS, two switches in series in place of six) the same bench reads 76.2 ns at tt, 100.0 ns at slow, 58.7 ns at fast and 102.5 ns at slow_cold, with the kickback ripple at 2.62, 2.12, 2.98 and 2.61 mV (`signoff sim`, schematic, runs on the branch that brought the cell in). It settles within 100 ns at tt, slow and fast, and is 2.5 ns over at slow_cold. The other crossings were not rerun with it.

The tree settled within 100 ns only at fast and fast_hot_low. At slow_cold the decay of about 43 ns means some 29 kohm behind the 1.5 pF, of which the tap gives about 7 kohm, because the six 2 um NMOS switches in series pass 0.43 V with only about 0.7 V of gate to source at ss and -40 °C (from 400 ns hand runs of the first crossings). Wider switches would have lowered the tree's resistance at the same device count, but they add charge injection and capacitance on TH, which the trim bench and the lane would have to confirm. The bench does not split the ripple into single decisions, so it shows neither that one decision moves TH by more than 2 mV nor that it does not.

## Slice

slicer_resolve drives one rx_slicer behind the real rx_amp, bias_gen, vref_gen and rx_term, and asks it to resolve 35 mV at the highest threshold (CM + 125 mV). Its rows, slicer_resolve and slicer_resolve_cold, both ask for at most 200 ps and are held at slow and at slow with -40 °C. slow_cold is exactly the second of these, so its figure is a held row. At the other crossings the 200 ps is read as the need that the rows state.

| Bench | Corner | threshold_v (V) | resolve_pos_ps | resolve_neg_ps | resolve_ps | slicer_vdd_ua | Read against | Met |
|---|---|---|---|---|---|---|---|---|
| slicer_resolve | slow_cold | 0.4137 | 245.6 | 216.8 | 245.6 | 90.1 | slicer_resolve_cold, at most 200 ps | no |
| slicer_resolve | fast_hot_low | 0.4108 | 105.2 | 114.4 | 114.4 | 105.2 | need of 200 ps | yes |
| slicer_resolve | ss_bcs | 0.4245 | 195.2 | 193.3 | 195.2 | 94.3 | need of 200 ps | yes |
| slicer_resolve | ff_wcs | 0.4212 | 89.2 | 98.8 | 98.8 | 112.1 | need of 200 ps | yes |
| slicer_resolve | fast_hot_low at -40 °C | 0.4067 | 117.5 | 123.1 | 123.1 | 98.5 | need of 200 ps | yes |
| slicer_resolve | ss_bcs at -40 °C | 0.4195 | 253.1 | 221.1 | 253.1 | 89.9 | need of 200 ps | no |
| slicer_resolve | slow, -40 °C (locked) | 0.4137 | 245.6 | 216.8 | 245.6 | 90.1 | slicer_resolve_cold, at most 200 ps | no |
| slicer_resolve | tt (locked) | 0.4251 | 133.2 | 138.2 | 138.2 | 101.8 | | |
| slicer_resolve | slow (locked) | 0.4192 | 191.8 | 192.4 | 192.4 | 94.5 | slicer_resolve, at most 200 ps | yes |
| slicer_resolve | fast (locked) | 0.4277 | 90.1 | 98.9 | 98.9 | 111.8 | | |

At slow_cold the slicer takes 245.6 ps, 45.6 ps over. This is the open slicer_resolve_cold miss and not a new one. The locked corner at -40 °C gives the same figures on this tree. The Slice design notes list 230 ps for that case from a run on an earlier tree, so their figure no longer holds. ss_bcs is the tightest crossing that passes, with 4.8 ps to spare. It is 2.8 ps slower than slow, from which it differs only in its passives. The bcs loads raise rx_amp's CM from 0.2942 to 0.2995 V, so the highest threshold sits 5.3 mV higher and the PMOS input pair of the slicer has that much less VSG.

The same holds when cold. ss devices at 1.14 V and -40 °C with bcs passives, the point that `make crossings` adds at ss_bcs through the cold row, give 253.1 ps, 7.5 ps slower than slow_cold, with the threshold 5.7 mV higher (0.4195 against 0.4137 V). That point is the slicer's worst of those run. The rows at -40 °C in the table were run with `--at temp=-40` at fast_hot_low and ss_bcs.

slice_011 runs rx_slice and rx_deser on 20 bits in 0-1-1 patterns whose middle bits lie between the two thresholds, and reads them back from the capture ring. Its rows ask for no errors at slow and fast (slice_011) and at slow with -40 °C (slice_011_cold), so slow_cold is a held condition.

| Bench | Corner | errors (of 20) | ck_to_y_ps | slice_vdd_ua | Read against | Met |
|---|---|---|---|---|---|---|
| slice_011 | slow_cold | 0 | 481.3 | 462.2 | slice_011_cold, no errors | yes |
| slice_011 | fast_hot_low | 0 | 288.3 | 539.4 | need of no errors | yes |
| slice_011 | ss_bcs | 0 | 458.6 | 480.0 | need of no errors | yes |
| slice_011 | ff_wcs | 0 | 248.8 | 571.2 | need of no errors | yes |
| slice_011 | ss_bcs at -40 °C | 0 | 473.4 | 460.7 | need of no errors | yes |

Every crossing decides all 20 bits right. CK to Y is longest at slow_cold, at 481.3 ps. This table is from runs with the capture ring of commit cc6b358 (see the next section).

## Capture ring and rx_deskew

deser_reads runs two isolated BL16 reads through the whole pin (rx_term, rx_amp, rx_slice, rx_deskew behind st_clkbuf, and the capture ring with st_div on CK800) and compares all 32 bits on Q. Its rows are deser_read_errors (no errors) and deser_idle_current (at most 10 uA) at slow and fast, capture_setup (at least 150 ps) at slow and at slow with -40 °C, and capture_hold (at least 100 ps) at fast. idle_ua is the larger of the gap between the reads (idle_gap_ua) and the time after read 2 (idle_after_ua).

| Bench | Corner | errors (of 32) | capture_setup_ps | capture_hold_ps | idle_ua (gap, after) | closed_rclk_cycle_ua | Read against | Met |
|---|---|---|---|---|---|---|---|---|
| deser_reads | slow_cold | 0 | 247.1 | 577.9 | 1.95 (1.95, 0.41) | 37.6 | capture_setup_cold, at least 150 ps, and the needs of the other rows | yes |
| deser_reads | fast_hot_low | 0 | 434.9 | 333.6 | 3.46 (3.46, 2.98) | 33.3 | needs of all four rows | yes |
| deser_reads | ss_bcs | 0 | 281.5 | 542.5 | 8.00 (8.00, 0.95) | 43.6 | needs of all four rows | yes |
| deser_reads | ff_wcs | 0 | 459.7 | 271.2 | 4.58 (-4.58, 0.36) | 31.5 | needs of all four rows | yes |
| deser_reads | ss_bcs at -40 °C | 0 | 250.3 | 578.1 | 1.44 (1.44, 0.40) | 37.5 | needs of all four rows | yes |

The capture ring rows were run again with the ring of commit cc6b358, whose write stacks RSTB turns off through split data lines and whose slots are written half a CK0 cycle after their store, each with `signoff sim bench/crossings.toml BENCH --corner C --at temp=T` in its own clone, and the slice_011 table and this one are from those runs. The setup is least at slow_cold (97 ps over its 150 ps) and the hold least at ff_wcs (171 ps over its 100 ps). The idle current is largest at ss_bcs, 8.0 uA in the gap between the reads as the strobe drops behind the closed gate, against 10 uA.

Note that at ff_wcs the figure for the gap between the reads is -4.58 uA, so the slice and ring return charge to their supply over that 0.4 ns window and the figure there is not a static current. The deck takes the worst over magnitudes. A longer gap window would show whether the current is still settling.

deskew_codes drives rx_deskew from the real st_clkbuf and loads both outputs with their slicer and capture ring clock inputs, then steps through the 32 codes. Its rows are deskew_range (at least 120 ps) at fast, deskew_step (at most 10 ps) at slow and deskew_monotonic (no reversals) at every corner. No row holds cross_skew_max_ps, the largest distance between CK0 and CK1 crossings over the codes.

| Bench | Corner | delay_code0_ps | range_ps | step_max_ps | reversals | cross_skew_max_ps | Read against | Met |
|---|---|---|---|---|---|---|---|---|
| deskew_codes | slow_cold | 652.9 | 234.5 | 9.61 | 0 | 12.6 | step need of 10 ps | yes |
| deskew_codes | fast_hot_low | 433.5 | 127.2 | 5.51 | 0 | 6.2 | range need of 120 ps | yes |
| deskew_codes | ss_bcs | 647.1 | 159.9 | 6.52 | 0 | 8.4 | range and step needs | yes |
| deskew_codes | ff_wcs | 368.9 | 170.4 | 8.15 | 0 | 7.3 | range and step needs | yes |

Every crossing holds the range, the step and monotonicity. The step is largest at slow_cold (9.61 ps, 0.39 ps inside the need), against 9.17 ps at slow in the Clock cells notes, and the range is least at fast_hot_low (127.2 ps), against 121.3 ps at fast there. The step follows the corner of the passives. slow and ss_bcs differ only in their passives and give 9.17 and 6.52 ps, while fast and ff_wcs give 5.40 and 8.15 ps. CK0 and CK1 cross up to 12.6 ps apart at slow_cold, against 8.3 ps at slow.

## Strobe path

restore_duty drives the DQS pads from 40 ohm sources through two rx_term and a real rx_amp into st_restore loaded by st_gate, and measures DQS at half VDD. The restore_duty row (at most 10 ps) names no corner, so it is held at every locked corner and its need applies at every crossing. The high time below is that of DQS in a 1250 ps period.

| Bench | Corner | dcd_ps | high time (ps) | pad_to_dqs_ps | restore_vdd_ua | Read against | Met |
|---|---|---|---|---|---|---|---|
| restore_duty | slow_cold | 9.86 | 634.8 | 230.6 | 220.3 | restore_duty, at most 10 ps | yes |
| restore_duty | fast_hot_low | 11.27 | 613.7 | 191.9 | 347.7 | restore_duty, at most 10 ps | no |
| restore_duty | ss_bcs | 0.73 | 625.7 | 229.3 | 264.7 | restore_duty, at most 10 ps | yes |
| restore_duty | ff_wcs | 3.69 | 621.3 | 178.3 | 339.8 | restore_duty, at most 10 ps | yes |
| restore_duty | slow, -40 °C (locked) | 9.86 | 634.8 | 230.6 | 220.3 | restore_duty, at most 10 ps | yes |
| restore_duty | tt (locked) | 0.36 | 624.6 | 197.9 | 303.8 | restore_duty, at most 10 ps | yes |
| restore_duty | slow (locked) | 2.57 | 627.6 | 238.5 | 234.7 | restore_duty, at most 10 ps | yes |
| restore_duty | fast (locked) | 8.25 | 616.7 | 175.0 | 372.7 | restore_duty, at most 10 ps | yes |

At fast_hot_low the duty error is 11.27 ps against 10 ps, with DQS high for 613.7 ps. The error moves the same way over every corner. ff devices and bcs passives shorten the high time, and so do heat and low supply together at ff, while ss devices, wcs passives and cold lengthen it. fast_hot_low combines everything that shortens it, and slow_cold everything that lengthens it, where the error is 9.86 ps with only 0.14 ps to spare. Pairs of corners that differ in one thing show the size of each part. The passives alone move the high time by 4.6 ps at ff (fast against ff_wcs) and by 1.9 ps at ss (slow against ss_bcs), and cold alone by 7.3 ps at ss (slow against slow_cold). The likely cause is the mirror-loaded input stage of st_restore, whose rising and falling output edges are made by different devices, so its balance follows the ratio of NMOS to PMOS strength and the swing that rx_amp gives it. The bench measures DQS alone, so we have not split the error between rx_amp and st_restore. The Strobe path notes give 14.5 ps at slow with -40 °C from a run on an earlier tree, where this tree gives 9.86 ps.

gate_steps loads three gate patterns and measures where GATE opens against both CK800 edges, with GATED driving a real st_delay and st_clkbuf and GATE loaded by the reset inputs of 16 pins. Its rows (gate_step, 615 to 635 ps, six GATED pulses and no glitch) are held at every corner. gate_step_ps is the mean of the two steps, and the table also gives each step.

| Bench | Corner | gate_step_ps (min, max) | gated_pulses | gated_glitches | gate_port_tcq_ps | Met |
|---|---|---|---|---|---|---|
| gate_steps | slow_cold | 625.0 (602.2, 647.8) | 6 | 0 | 503 | yes |
| gate_steps | fast_hot_low | 625.0 (609.7, 640.3) | 6 | 0 | 351 | yes |
| gate_steps | ss_bcs | 625.0 (604.8, 645.2) | 6 | 0 | 524 | yes |
| gate_steps | ff_wcs | 625.0 (613.6, 636.4) | 6 | 0 | 287 | yes |

The two steps are furthest apart at slow_cold (45.6 ps), a little more than at slow (40.4 ps in the Strobe path notes), while their mean stays at 625 ps.

first_edge runs the strobe path from the pads to CK0 and CK1 and compares the first four edges after a long idle with a settled stream at codes 0, 128 and 255. The strobe_first_edge row (at most 10 ps) is held at every corner.

| Bench | Corner | first_edge_shift_ps (code 0, 128, 255) | gate_lead_ps | Met |
|---|---|---|---|---|
| first_edge | slow_cold | 4.59 (4.20, 4.35, 4.59) | 321 | yes |
| first_edge | fast_hot_low | 2.84 (1.01, 1.90, 2.84) | 433 | yes |
| first_edge | ss_bcs | 3.49 (1.82, 1.05, 3.49) | 294 | yes |
| first_edge | ff_wcs | 2.06 (1.19, 0.85, 2.06) | 502 | yes |

The largest shift is 4.59 ps at slow_cold, the same condition as slow at -40 °C, for which the Strobe path notes give 4.6 ps.

div_reset runs st_div on CK800 through a clock driver and releases and applies the logic reset while the clock runs. Its row, div_first_edge, asks at every corner that the first RCLK rising edge after the release comes on the first CK800 rising edge.

| Bench | Corner | first_edge_ok | first_edge_latency_ps | rclk_period_ns | rclk_high_ns | Met |
|---|---|---|---|---|---|---|
| div_reset | slow_cold | 1 | 542 | 5.000 | 2.490 | yes |
| div_reset | fast_hot_low | 1 | 362 | 5.000 | 2.498 | yes |
| div_reset | ss_bcs | 1 | 563 | 5.001 | 2.494 | yes |
| div_reset | ff_wcs | 1 | 285 | 5.000 | 2.495 | yes |

## Open items

- rx_amp misses its gain (1.458 against 1.5) and its pair saturation (-44.6 mV against 0) at fast_hot_low. No change to rx_amp that was tried held every need (see rx_amp).
- rx_tapsel settles within 2 mV in 103.7 ns at tt, 146.2 ns at slow and 162.5 ns at slow_cold, against the 100 ns it was sized for (102.5 ns at ff_wcs and 113.7 ns at ss_bcs).
- With the new ladder mirror the taps moved by up to 27 mV (tap63 at ss_bcs) and by 7 mV at tt. The trim bench was rerun at tt, slow and fast with nominal devices only (`signoff sim signoff/lichen_dq.toml trim --corner C --samples 0`), and gave a worst threshold error of 2.35, 2.75 and 2.35 mV against 12 mV. The trim with 16 mismatch samples and the lane have not been rerun.
- slicer_resolve is 245.6 ps at slow_cold, which is slow at -40 °C, against 200 ps. This is the open slicer_resolve_cold miss, and the 230 ps that the Slice design notes give for it no longer holds on this tree. ss devices at -40 °C with bcs passives give 253.1 ps.
- The DQS duty error in restore_duty is 11.27 ps at fast_hot_low against 10 ps, and 9.86 ps at slow_cold. It has not been split between rx_amp and st_restore, and neither cell has been changed.
- deser_reads takes the larger of two signed idle figures, and its gap figure reads -4.21 uA at ff_wcs, so a negative or unsettled reading would drop out of deser_idle_current unseen.
- Margins under 5 % at a crossing: the rx_deskew step at slow_cold (9.61 ps against 10 ps) and slicer_resolve at ss_bcs (195.2 ps against 200 ps).
- The -40 °C point that `make crossings` adds at fast_hot_low has not been run for slice_011 and deser_reads. The target itself has not been run with the new benches, and from the runs above the -40 °C points add roughly 50 CPU minutes to it.
