# Front end: termination, bias, reference and input amplifier

The front end of each pin is rx_term on the pad, rx_amp comparing PAD with VREF, and the two shared cells that feed it, bias_gen and vref_gen. All figures below are from the schematic, run with `signoff sim signoff/lichen_dq.toml BENCH --corner C` on the benches named.

## Cells

| Cell | Ports | Topology |
|---|---|---|
| rx_term | PAD VDD VSS | diodevdd_2kv and diodevss_2kv on PAD, 40 ohm rppd (w=20u l=2.81u) to VSS |
| bias_gen | IB0 IB1 IB2 IB3 VDD VSS | 0.20 VDD + 0.45 VSG of a PMOS diode (0.545 V at tt) across 20 rppd units, held by an NMOS-input error amplifier driving a PMOS pass device into an NMOS diode; four 1:1 NMOS sinks of 20 uA at tt; resistor-biased amplifier and a start-up kicker |
| vref_gen | VREF VDD VSS | rppd divider 7:1 (VDD/8), 15 pF cap_cmim to each rail |
| rx_amp | INP INN OUTP OUTN IB VDD VSS | PMOS pair 132u/0.13u, 1:33 PMOS tail mirror from a diode on IB, loads of 2/3 rppd unit to VSS, 15 fF wire estimate on each output |

rx_pin adds one part to the front end: a 69 fF cap_cmim (w=l=6.8u) from OUTN to VREF, which neutralises the amplifier's INN (see below).

## Bias and common mode

Every matched resistor is built from one rppd unit (w=2u l=10.25u, 1.36 kohm at tt), so ratios hold at every sheet corner. bias_gen puts a reference drop of 0.545 V at tt across 20 units, giving 20 uA. rx_amp mirrors it 1:33 and each load is 2/3 of a unit, so the output common mode is 0.55 times the reference drop (0.300 V at tt). The ladder runs on a mirror of the same current, so its taps and the common mode move together and the threshold codes do not depend on the reference.

The reference drop used to be 5/11 of VDD, which made the common mode VDD/4. The supply alone then put it at the edges of the 0.285 to 0.315 V band at slow and fast, and the mirrors pushed it out (0.2825 V at slow, 0.3193 V at fast). The drop is now 0.20 VDD plus 0.45 of the VSG of a PMOS diode. The node ref, which the loop copies onto the bottom of the current-setting resistor, is tied through 5 divider units (rppd w=1u l=40u) to VDD, 9 to VSS and 4 to w, the drain of a PMOS diode (6.5u/2u) hanging from VDD. The diode runs on a copy of the reference current (an NMOS sink like IB0 to IB3, less the 3.5 uA that the 4 units feed into w), at 2.5 uA/um (gm/ID 5.5) where its VSG (0.69 V) hardly moves with temperature. A 0.6 pF cap_cmim from ref to VDD filters the divider. It goes to VDD so that a supply step reaches the current only through the loop: a 30 mV step then settles without overshoot, where a cap to VSS gave 105 % at tt.

We tried three versions of the reference. In the first two the diode sat on a resistor to VSS, and its V/R current fell at slow and rose at fast, which cancelled the process shift of VSG and added a supply term of its own.

| Reference | tt | slow | fast | tt, 1.14 V, -40 C | tt, 1.26 V, -40 C |
|---|---|---|---|---|---|
| 5/11 VDD (first lane) | 0.2994 V | 0.2825 V | 0.3193 V | 0.2804 V | 0.3150 V |
| VDD and a resistor-biased 2u/2u diode, 5:10:7 units, diode on 6 units | 0.3018 V | 0.2881 V | 0.3162 V | | |
| as above, 5:4:10 units, 2.4u/2u diode on 4 units | 0.2999 V | 0.2890 V | 0.3100 V | 0.2830 V | 0.3102 V |
| diode on a copy of the reference current, 5:4:9 units, 6.5u/2u (in use) | 0.3001 V | 0.2942 V | 0.3027 V | 0.2856 V | 0.3069 V |

The common mode now moves about 0.7 % for 1 % of supply, where it used to move 1.1 %. The VSG share brings a little process and temperature dependence, so the band is held at the three corners but not at every mix of them. With `--at vdd=` and `--at temp=` the version in use gives 0.3164 V at the slow corner with 1.26 V and 0.2817 V at the fast corner with 1.14 V (the 5/11 VDD reference gave 0.3160 V and 0.2849 V there), and 0.2856 V to 0.3120 V at tt over the supply and temperature range.

The error amplifier in bias_gen first had its output at the gate of the reference device, with a PMOS mirror load. The output then sat 0.1 to 0.15 V away from the mirror diode, and with a gain near 30 the loop missed its target by 6 to 7 mV (1 % of current) in opposite directions at slow and fast. Lengthening the pair did not help, because the l=1u and l=4u NMOS both show an Early voltage of only 2 to 3 V at these currents. We moved to a second stage: the amplifier drives a PMOS pass device sized at the load's current density, so the output rests at the load diode voltage at every corner. The loop now leaves sense within 2.6 mV of ref.

The amplifier tail is a resistor, so the amplifier is biased before the loop carries current. A weak PMOS and a kicker NMOS push current into the diode while its gate is low, and are off (kick node at 2 to 3 mV) in operation.

In rx_amp, the tail sits at 0.46 V VSD at slow and 0.56 V at fast while the diode sits at its VSG, which made the 1:33 ratio drift by 2 to 3 % between corners. Both devices are at l=1u, and two rppd units in the diode's drain lower its VSD toward the tail's, which keeps the tail error within -0.3 % to +1.0 %.

## VREF and the neutralising cap

VREF is shared by the INN gates of 16 amplifiers. When a pad steps from low to high, the pair's tail rises by about 0.11 V and OUTP by about 0.44 V, and through the INN device's gate capacitance they push about 32 fC onto VREF. With 16 pads stepping together that moved VREF by 44 mV, and an isolated read after idle shifted it by about 20 mV for the length of the read. OUTN swings the other way by about 0.47 V, so a 69 fF cap from OUTN to INN returns the same charge. In a single-amplifier run with an ideal VREF the net charge after a step is 0.6 fC at tt, 4.6 fC at slow and -4.2 fC at fast (the cap_cmim and the gate oxide have their own corners).

The cancellation is not instantaneous. The tail follows PAD at once, while OUTN settles with its RC over about 300 ps, so each edge still leaves up to 8 fC on VREF for that time. vref_gen's decoupling of 15 pF to each rail holds that to about 3 mV for 15 pads switching together, and the equal split keeps VREF moving by half the ground bounce, as PAD does.

The cap is in rx_pin rather than rx_amp. The strobe uses the same amplifier with PADC on INN, and there the cap couples OUTN's unequal rising and falling edges into the pad: restore_duty read 10.7 ps at tt with it, 5.9 ps without.

At 100 MHz INN presents 156 fF at balance, 165 fF with PAD low and 170 fF with PAD high (tt, cap included), and 144 to 179 fF over the corners, so 16 pins load VREF with about 2.7 pF.

## Bandwidth and the slicer load

The first cut (1:22, 440 uA tail, pair 84u) met every target with the estimated load of 16 fF of slicer gates, reaching 1.43 GHz at slow. With four real rx_slicer instances at CK low it reached only 1.01 GHz, because the slicer then carried kickback dummies of 4.8u on INP (about 11.5 fF per slicer). We raised the tail to 1:33 (660 uA) with loads of 2/3 unit and a 132u pair, which holds gain and raises the slow bandwidth to 1.38 GHz. With the later, lighter slicer (2.4u dummies) the 1:22 version reaches 1.25 GHz at slow.

Note that a load on OUTN raises OUTP's bandwidth a little: 1.44 GHz at tt becomes 1.51 GHz with the 69 fF neutralising cap, and the same cap to VSS does the same.

## Sizing

The gm/ID tables come from bench/sweeps/gmid_nmos.sp and gmid_pmos.sp (W 10u, |VDS| 0.6 V, tt, 25 C, L from 0.13u to 2u). The choices beside the devices quote them.

| Device | Size | Current | gm/ID |
|---|---|---|---|
| rx_amp pair | 132u / 0.13u | 330 uA | 16 |
| rx_amp tail, diode | 396u, 12u / 1u | 660, 20 uA | 9.4 |
| bias_gen reference, diode, sinks | 2u / 3u | 20 uA | 5 |
| bias_gen VSG diode | 6.5u / 2u | 16 uA | 5.5 |
| bias_gen amplifier pair | 4u / 1u | 8 uA | 14 |
| bias_gen amplifier load, pass device | 8u, 20u / 2u | 8, 20 uA | 9 |

## Results

amp_corners: rx_amp with bias_gen on IB, vref_gen on INN, the neutralising cap of rx_pin, rx_term on PAD fed through 40 ohm, 143 fF of pad metal, four rx_slicer instances (CK low) on OUTP and the OUTN dummies of rx_pin. sat_margin_mv is the VDS - VDSAT headroom of the worse pair device with PAD at 0.28 V, read from replicas of the pair driven by the same node voltages.

| Figure | tt | slow | fast |
|---|---|---|---|
| outp_cm (V) | 0.3001 | 0.2942 | 0.3027 |
| ref_drop_v (V) | 0.5454 | 0.5370 | 0.5434 |
| sink_err_pct, tail_err_pct (%) | -0.03, +0.08 | -0.11, -0.26 | +0.29, +0.99 |
| gain | 1.83 | 1.65 | 1.93 |
| bw_hz (GHz) | 1.51 | 1.30 | 1.74 |
| sat_margin_mv | 60 | 24 | 84 |
| tail headroom at a long 1 (mV) | 260 | 178 | 352 |
| idd_ua (rx_amp) | 683 | 599 | 768 |

vref_bounce: 16 pins, each a DRAM driver and channel, 200 fF of pad with rx_term, rx_amp with the neutralising cap and the input devices of four slicers on each output. VREF comes from the real vref_gen, the biases from four bias_gen, and every termination, amplifier and shared cell returns through the bump network on VSS_die. Pin 0 is held low while pins 1 to 15 send an isolated BL16 read after idle, a 48-bit stream after the shortest gap and then a word of ones, each its own PRBS7 (seed 1 + 37 pin mod 127). The row reads PAD - VREF at pin 0 from 5 ns to the end. bench/vref_bounce_pwl.py writes the drives into bench/vref_bounce_drive.sp.

| Figure | tt | slow | fast |
|---|---|---|---|
| resid_pp_mv (PAD - VREF at pin 0) | 3.41 | 4.60 | 3.56 |
| vref_pp_mv | 58.3 | 52.2 | 65.1 |
| pad_pp_mv (pin 0) | 55.4 | 47.8 | 63.6 |
| vss_pp_mv (VSS_die) | 111 | 101 | 122 |

VSS_die swings more than the 80 mVpp of 16 pins stepping once, because the word of ones steps 15 pins up and then down. At tt the same bench gives 13.5 mVpp without the neutralising cap, and a run with neither the cap nor the larger decoupling gave 42.4 mVpp (with the earlier bias).

bias_startup: a 20 ns supply ramp starts the reference in 182 ns at tt (269 ns slow, 96 ns fast), with 2.2 % of overshoot at fast, and a 30 mV supply step settles without overshoot at every corner. bias_sink: a sink gives 2 % less at 0.5 V than at 0.65 V, and 4 to 6 % more at VDD, at every corner. ladder_taps, with the span taken from rx_amp's own common mode: LSB 4.55, 4.37 and 4.61 mV, span 140/147, 139/136 and 141/149 mV below/above CM at tt, slow and fast.

Supply currents at tt: rx_amp 683 uA (0.51 pJ/bit at 1.6 Gb/s), bias_gen 81 uA, vref_gen 10.2 uA.
