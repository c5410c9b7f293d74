# Slice design notes

The slice is the one-tap loop-unrolled half-rate DFE of one pin. Each phase has two StrongARM slicers, one at Vref+h1 and one at Vref-h1, each followed by an SR latch. The other phase's latched decision picks one of the two through rx_dfemux, so the feedback runs mux to mux inside one 625 ps UI and no summing node is needed. The four thresholds come from one rppd ladder through four tap selectors. All figures below are from the schematic.

## Cells

| Cell | Ports | Topology |
|---|---|---|
| rx_ladder | IB TAP0..TAP63 VDD VSS | diode PMOS on IB (the device of rx_amp's mirror), 1:3 PMOS mirror at L = 1 um (60 uA) into 63 rppd steps of 77 ohm above a 2.5 kohm rppd offset, TAP0 lowest |
| rx_tapsel | TAP0..TAP63 L0..L7 H0..H7 TH VDD VSS | two one-hot levels of NMOS pass gates, 72 in all. Tap 8g + k reaches group node g through the switch on Lk, and group node g reaches TH through the switch on Hg. 1.5 pF cap_cmim on TH |
| rx_slicer | INP INN CK OUTP OUTN VDD VSS | PMOS-input StrongARM with a clocked PMOS tail, drains and outputs reset to VSS while CK is low, kickback dummies on both inputs |
| rx_srlatch | S R RSTB Q VDD VSS | NOR latch whose set side is enabled by an internal arm flag. arm is cleared while RSTB is low and set once RSTB is high and S has been low, so RSTB low holds Q at 0 and a stale S is ignored |
| rx_dfemux | D1 D0 SEL FORCE FVAL Y VDD VSS | AOI22 decode of FORCE ? FVAL : SEL, then two transmission gates from D1 and D0 to Y |
| rx_slice | IN TH0..TH3 CK0 CK1 RSTB FORCE FVAL Y0 Y1 VDD VSS | parent: four slicers, four latches, two muxes, wire estimates |

## Sizing

Ladder. The taps are I·R with I a mirror of the bias_gen sink (a fraction of VDD over an rppd), so they are resistor ratios and move with VDD like the rx_amp output CM (VDD/4). We use 60 uA in the string so that the highest tap, where the Vref+h1 slicer sits, has about 7 kohm to ground. TH is to settle inside 100 ns behind 1.5 pF. Through the selector's two series switches it comes within 2 mV of the tap in 76 ns at tt, 100 ns at slow and 102 ns at slow -40 C (tapsel_settle), where the binary tree's six took 104, 146 and 162 ns. The mirror's diode is the same device as rx_amp's, so the IB sink sits near 0.57 V as rx_amp's does. With a 2 um by 0.5 um diode the sink fell below its knee at ss and 125 °C with bcs passives, and the string ran 7.5 % short. The 77 ohm steps are drawn 20 um wide and 5.65 um long. The contact heads of an rppd do not scale with the sheet over corners and temperature, and with short 10 um wide steps (9 % head) the slow-corner span fell to CM + 112 mV against a bias_gen built from long resistors. At 4.7 % head the span is CM + 130 mV at slow.

Tap selector. The taps lie between 0.15 and 0.48 V, where a PMOS would barely turn on, so each switch is a 2 um NMOS alone. The selector picks in two one-hot levels over eight groups of eight taps. Line Lk turns on switch k in all eight groups at once, so every group node follows a tap and none floats, and line Hg connects group node g to TH. The cell holds 72 switches and no inverter, and the code is decoded outside it (code mod 8 on L, code / 8 on H). The binary tree that it replaced needed 126 switches and six select inverters, 138 transistors, and the lane evaluated all 552 of a pin at every time point although the codes never change during a read. The one-hot cell took 30 % off the processor time of the lane's threshold deck and 11 % off its operating point and its isolated segment at tt (schematic, hand runs in the design notes under Tap selector trial). The first level keeps the tree's 2 um, so each tap carries the load it had. The second level is 2 um as well, and with two switches in series where the tree had six, TH settles about a third sooner (table below). The hold cap is set by kickback and the settling limit together. Selecting a coarse tap and then a fine step would need a second ladder per slicer, while the specification keeps one ladder for all four.

Slicer. The pair is 6 um at minimum length. A wider pair resolves faster at ss -40 C, but four INP gates load the rx_amp output and the amplifier's bandwidth at slow was 1.10 GHz with 8 um pairs (plus dummies) against its 1.2 GHz row, and 1.21 GHz with 6 um. The tail is 16 um in triode, dropping about 0.15 V at ss -40 C with INN at 0.425 V.

Kickback is the main hazard of this slice. At evaluate the tail jumps from about Vin+|Vt| to near VDD and drives several fC onto both gates. INN sits on the 1.5 pF hold cap, but INP sits on the resistive rx_amp output (1.4 kohm and about 100 fF), so the same charge becomes tens of mV of differential error, and without cancellation a 35 mV input was decided wrong in the slicer bench. Each input therefore carries a dummy PMOS (0.8 of the pair width) whose source and drain swing on ckd, a weakly driven copy of ckb, so that its channel charge is released at the same time as the tail step. The INN dummy keeps the two inputs symmetric. The cancellation is not exact over input level and corner, and the residue shows as the difference between the two signs of resolve_ps.

SR latch and mux. Both slicer outputs rise together by several hundred mV before the latch splits them. The NOR latch holds a stored 1 through that bump because its Q pull-up is gated by R. S and R must see equal gate loads, because the slicer integrates onto its outputs before it regenerates. With 3 um on one input and 5 um on the other, a 35 mV input was decided wrong every time, so every device on S has its twin on R (the guard inverter on S is matched by a gate-only dummy on R).

CK to Y used to be four gates after the slicer for a rising Y: the latch's qb and Q, then the AOI22 and the output inverter of the mux. Most of the 612 ps at slow went into the latch, whose Q pull-up was a 1 um PMOS in series, and into the mux, whose inputs then rose slowly. We now select with transmission gates, so Y is the latch output passed through one gate, and the Q stage of the latch is three times as wide. The gates are wider than the select logic needs, because while SEL changes both gates conduct and the two latch outputs see each other. The latch inputs are held at 1.5 um NMOS and 2 um PMOS, since every extra um on S and R slows the slicer itself (the resolve row went from 180 to 205 ps at slow with 2 um NMOS and 3 um PMOS inputs). The slicer's NMOS latch pair went from 1.5 to 1 um, which brings the outputs up about 8 ps sooner.

Stale decisions. While the gate is closed CK1 rests high, so phase 1 sits in evaluation with the last decision of the previous read on its outputs. RSTB rises before the first gated CK0 edge. A plain latch takes that old decision at once, and when bit 0 falls on the first gated edge phase 0 then decides it against Vref+h1. The latch therefore keeps its set side disabled until S has been low once with RSTB high. The guard costs 12 transistors a latch and is off the signal path, because arm replaces RSTB on the same series device.

## Results

| Bench | Figure | tt | slow | fast | slow, -40 C |
|---|---|---|---|---|---|
| ladder_taps | tap0_v, tap63_v | 0.153, 0.449 | 0.151, 0.439 | 0.154, 0.453 | |
| ladder_taps | span below / above CM (mV) | 147 / 149 | 144 / 145 | 149 / 150 | |
| ladder_taps | lsb_max_mv | 4.69 | 4.58 | 4.74 | |
| ladder_taps | ladder_vdd_ua | 81.1 | 71.1 | 90.9 | |
| tapsel_settle | settle_2mv_ns (code 0 to 63, against tap63) | 76.2 | 100.0 | 58.7 | 102.5 |
| tapsel_settle | th_kick_pp_mv (slicer at 800 MHz, 240 to 250 ns) | 2.6 | 2.1 | 3.0 | 2.6 |
| slicer_resolve | resolve_ps, 35 mV at CM + 125 mV | 138 | 192.4 | 100 | 245.6 |
| slicer_resolve | slicer_vdd_ua, one slicer at 800 MHz | 102 | 94.5 | 111 | 90.1 |
| slicer_offset | offset_mv at CM | 1.8 | | | |
| slice_ck_to_y | ck_to_y_ps, 35 mV beyond the threshold in use | 362 | 503 | 254 | 538 |
| slice_ck_to_y | shortest of the four edges (ps) | 310 | 424 | 229 | 462 |
| slice_ck_to_y | outp_kick (mV, largest OUTP move in the first 150 ps) | 20 to 32 | 17 to 29 | 27 to 39 | 14 to 28 |
| slice_first_bit | first_bit_ok, bit 0 on the first and on the second gated edge | | 1 | 1 | 1 |
| slice_011 | errors (20 bits, 0-1-1 with the middle bit between the thresholds, read from the capture ring) | | 0 | 0 | 0 |
| slice_011 | ck_to_y_ps | | 464.6 | 244.5 | 481.3 |
| slice_011 | slice_vdd_ua (4 slicers, 4 latches, 2 muxes) | | 480.3 | 571.2 | 459.7 |

The runs are `signoff sim signoff/lichen_dq.toml BENCH --corner C`, with `--at temp=-40` for the cold slow case. The cold slow tapsel_settle figures come from the slow_cold corner of bench/crossings.toml, which sets the same conditions. The ladder and tapsel benches use the real bias_gen. Every slicer bench drives rx_amp (with bias_gen, vref_gen and rx_term) from a PAD source through 40 ohm, and finds the PAD levels it needs from the amplifier's DC transfer in the deck. slice_ck_to_y and slicer_resolve then run twice and correct each level by the overdrive that the first run saw at the clock edge, because the amplifier's bias mirror and the hold caps settle over tens of ns after the operating point. The resolve threshold is the real CM + 125 mV (0.4075 V at slow), where the first bench used 0.425 V at every corner. slice_ck_to_y holds FORCE high so that every Y edge comes from data, and measures the Vref+h1 slicer with FVAL high and the Vref-h1 slicer with FVAL low. The Y outputs carry a 1.5 um PMOS and 0.5 um NMOS as the capture ring's input.

The slow and slow -40 C figures of slicer_resolve, ck_to_y_ps at every corner, the shortest edge and the kick at slow, and the slice_011 rows (run with the capture ring in the deck) are from runs on the present cells and benches. The ladder rows are from runs after the ladder mirror change, and the tapsel rows from runs of the one-hot selector. The remaining figures were measured on the same cells before the capture ring went in and were not rerun.

## Open items

- resolve_ps at slow -40 C is 245.6 ps against 200 ps (slicer_resolve, schematic), and the row stays unmet. The pair is held at 6 um by the rx_amp bandwidth (1.21 GHz at slow against 1.2 GHz). The Slicer section of the design notes lists the three recorded attempts. The best of them, a wider pair, tail and clock, reached 196.4 ps but grew the other phase's reset kick on OUTP, so that CK to Y rose to 703 ps at slow -40 C and no Y edge was measured at fast. Each smaller step that kept CK to Y left 225 to 244 ps.
- CK to Y at 35 mV of overdrive is 503 ps at slow and 538 ps at slow -40 C, above the 450 ps that a capture on the other phase's edge would allow. The capture ring therefore stores each Y six gates after that edge, and deser_reads checks the front flops' setup (305.0 ps at slow, 263.5 ps at slow -40 C) and hold (275.0 ps at fast) against the rows of 150 ps and 100 ps (schematic, see the rx_deser section of Clock cells). The rest of the time sits in the SR latch, whose set path is two gates driven by the slowly rising slicer output. Wider latch inputs reached 458 and 496 ps but put resolve_ps at slow to 205 ps, over its row.
- The effective thresholds sit 10 to 26 mV below their taps with both phases clocked (see the Findings of the trim bench notes). A stronger pull-up in the dummy clock inverter, so that the reset kick is cancelled sooner, stopped the slicers deciding 35 mV at tt, so the kick is left as it is.
- The slice draws about 480 uA at slow, most of it in the four slicers.
