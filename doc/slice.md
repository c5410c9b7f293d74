# Slice design notes

The slice is the one-tap loop-unrolled half-rate DFE of one pin. Each phase has two StrongARM slicers, one at Vref+h1 and one at Vref-h1, each followed by an SR latch. The other phase's latched decision picks one of the two through rx_dfemux, so the feedback runs mux to mux inside one 625 ps UI and no summing node is needed. The four thresholds come from one rppd ladder through four tap selectors. All figures below are from the schematic.

## Cells

| Cell | Ports | Topology |
|---|---|---|
| rx_ladder | IB TAP0..TAP63 VDD VSS | diode PMOS on IB, 1:3 PMOS mirror (60 uA) into 63 rppd steps of 77 ohm above a 2.7 kohm rppd offset, TAP0 lowest |
| rx_tapsel | TAP0..TAP63 SEL0..SEL5 TH VDD VSS | six-level binary tree of NMOS pass gates, SEL0 at the leaves, local select inverters, 1.5 pF cap_cmim on TH |
| rx_slicer | INP INN CK OUTP OUTN VDD VSS | PMOS-input StrongARM with a clocked PMOS tail, drains and outputs reset to VSS while CK is low, kickback dummies on both inputs |
| rx_srlatch | S R RSTB Q VDD VSS | NOR latch whose set side is enabled by an internal arm flag. arm is cleared while RSTB is low and set once RSTB is high and S has been low, so RSTB low holds Q at 0 and a stale S is ignored |
| rx_dfemux | D1 D0 SEL FORCE FVAL Y VDD VSS | AOI22 decode of FORCE ? FVAL : SEL, then two transmission gates from D1 and D0 to Y |
| rx_slice | IN TH0..TH3 CK0 CK1 RSTB FORCE FVAL Y0 Y1 VDD VSS | parent: four slicers, four latches, two muxes, wire estimates |

## Sizing

Ladder. The taps are I·R with I a mirror of the bias_gen sink (a fraction of VDD over an rppd), so they are resistor ratios and move with VDD like the rx_amp output CM (VDD/4). We use 60 uA in the string so that the highest tap, where the Vref+h1 slicer sits, has about 7 kohm to ground and TH settles inside 100 ns behind 1.5 pF. The 77 ohm steps are drawn 20 um wide and 5.65 um long. The contact heads of an rppd do not scale with the sheet over corners and temperature, and with short 10 um wide steps (9 % head) the slow-corner span fell to CM + 112 mV against a bias_gen built from long resistors. At 4.7 % head the span is CM + 130 mV at slow.

Tap selector. The taps lie between 0.15 and 0.48 V, where a PMOS would barely turn on, so each switch is a 2 um NMOS alone (138 transistors a selector instead of 264). The hold cap is set by kickback and the settling limit together. We found no leaner selector. A tree of 2:1 switches is already the smallest one-of-64 selector in switches (126), and a tree of 4:1 switches with decoded selects needs about 144 devices once its decoders are counted. Selecting a coarse tap and then a fine step would need a second ladder per slicer, while the specification keeps one ladder for all four.

Slicer. The pair is 6 um at minimum length. A wider pair resolves faster at ss -40 C, but four INP gates load the rx_amp output and the amplifier's bandwidth at slow was 1.10 GHz with 8 um pairs (plus dummies) against its 1.2 GHz row, and 1.21 GHz with 6 um. The tail is 16 um in triode, dropping about 0.15 V at ss -40 C with INN at 0.425 V.

Kickback is the main hazard of this slice. At evaluate the tail jumps from about Vin+|Vt| to near VDD and drives several fC onto both gates. INN sits on the 1.5 pF hold cap, but INP sits on the resistive rx_amp output (1.4 kohm and about 100 fF), so the same charge becomes tens of mV of differential error, and without cancellation a 35 mV input was decided wrong in the slicer bench. Each input therefore carries a dummy PMOS (0.8 of the pair width) whose source and drain swing on ckd, a weakly driven copy of ckb, so that its channel charge is released at the same time as the tail step. The INN dummy keeps the two inputs symmetric. The cancellation is not exact over input level and corner, and the residue shows as the difference between the two signs of resolve_ps.

SR latch and mux. Both slicer outputs rise together by several hundred mV before the latch splits them. The NOR latch holds a stored 1 through that bump because its Q pull-up is gated by R. S and R must see equal gate loads, because the slicer integrates onto its outputs before it regenerates. With 3 um on one input and 5 um on the other, a 35 mV input was decided wrong every time, so every device on S has its twin on R (the guard inverter on S is matched by a gate-only dummy on R).

CK to Y used to be four gates after the slicer for a rising Y: the latch's qb and Q, then the AOI22 and the output inverter of the mux. Most of the 612 ps at slow went into the latch, whose Q pull-up was a 1 um PMOS in series, and into the mux, whose inputs then rose slowly. We now select with transmission gates, so Y is the latch output passed through one gate, and the Q stage of the latch is three times as wide. The gates are wider than the select logic needs, because while SEL changes both gates conduct and the two latch outputs see each other. The latch inputs are held at 1.5 um NMOS and 2 um PMOS, since every extra um on S and R slows the slicer itself (the resolve row went from 180 to 205 ps at slow with 2 um NMOS and 3 um PMOS inputs). The slicer's NMOS latch pair went from 1.5 to 1 um, which brings the outputs up about 10 ps sooner.

Stale decisions. While the gate is closed CK1 rests high, so phase 1 sits in evaluation with the last decision of the previous read on its outputs. RSTB rises before the first gated CK0 edge. A plain latch takes that old decision at once, and when bit 0 falls on the first gated edge phase 0 then decides it against Vref+h1. The latch therefore keeps its set side disabled until S has been low once with RSTB high. The guard costs 12 transistors a latch and is off the signal path, because arm replaces RSTB on the same series device.

## Results

| Bench | Figure | tt | slow | fast | other |
|---|---|---|---|---|---|
| ladder_taps | tap0_v, tap63_v | 0.160, 0.446 | 0.150, 0.415 | 0.170, 0.476 | |
| ladder_taps | span below / above CM (mV) | 140 / 146 | 135 / 130 | 145 / 161 | CM taken as VDD/4 |
| ladder_taps | lsb_max_mv | 4.54 | 4.22 | 4.85 | |
| ladder_taps | ladder_vdd_ua | 78.6 | 65.7 | 93.4 | includes the 20 uA IB leg |
| tapsel_settle | settle_2mv_ns (code 0 to 63) | 93.7 | | | |
| tapsel_settle | th_kick_pp_mv (slicer at 800 MHz) | 3.2 | | | peak to peak over a whole clock cycle |
| slicer_resolve | resolve_ps, 35 mV at INN 0.425 V | 135 | 190 | 99 | 248 at slow, -40 C |
| slicer_resolve | slicer_vdd_ua, one slicer at 800 MHz | 100 | | | |
| slicer_offset | offset_mv at INN 0.30 V | 2.9 | | | sigma 10.1 mV over 16 mismatch samples at tt |
| slice_first_bit | first_bit_ok | 1 | 1 | 1 | |
| slice_011 | errors (20 bits, 5 patterns 0-1-1 with the middle bit between the thresholds) | 0 | 0 | 0 | |
| slice_011 | ck_to_y_ps | 411 | 566 | 293 | worst of two rising and two falling Y edges |
| slice_011 | slice_vdd_ua (4 slicers, 4 latches, 2 muxes) | 542 | 502 | 590 | |

The runs are `signoff sim signoff/wip_slice.toml BENCH --corner C`, with `--at temp=-40` for the cold slow case. The ladder and tapsel benches use the real bias_gen. The slice benches drive the real rx_amp (with bias_gen and vref_gen) from a PAD source, and slice_011 captures with the real rx_deser, probing its first stages (s00 and s10).

## Open items

- resolve_ps at slow, -40 C is 248 ps against 200 ps. The pair is held at 6 um by the rx_amp bandwidth. A faster slicer at that corner needs either a larger allowance for the slicer load on rx_amp or a lower highest threshold in use.
- CK to Y is 566 ps at slow and 411 ps at tt against the 380 ps budget at slow. The worst edges are the rising Y of a middle 1 after a 0, whose overdrive at OUTP after the amplifier's ISI is about 35 mV at a low input CM, where the slicer regenerates slowly. The 20 bits were still captured without error at every corner, because rx_deser samples a full UI after the edge, but only about 60 ps of setup is left at slow against the 245 ps the architecture assumes.
- The slice draws 542 uA at tt (0.41 pJ/bit at 1.6 Gb/s), about 400 uA of it in the four slicers (0.30 pJ/bit against 0.12). Most of a slicer's charge goes into the 16 um tail gate, the clock inverters and the dummies. The ladder draws 79 uA (0.06 pJ/bit).
- The TH ripple is 3.2 mV peak to peak with one slicer on the tap at 800 MHz. Its step at a single decision has not been separated out.
- sigma(Vos) is 10.1 mV over 16 samples against 12 mV, well above the 3.5 mV of the pair alone. The latch and the kickback dummies, whose charge release depends on their own threshold, add the rest.
