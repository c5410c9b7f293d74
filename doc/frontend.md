# Front end: termination, bias, reference and input amplifier

The front end of each pin is rx_term on the pad, rx_amp comparing PAD with VREF, and the two shared cells that feed it, bias_gen and vref_gen. All figures below are from the schematic, run with `signoff sim` on the benches named.

## Cells

| Cell | Ports | Topology |
|---|---|---|
| rx_term | PAD VDD VSS | diodevdd_2kv and diodevss_2kv on PAD, 40 ohm rppd (w=20u l=2.81u) to VSS |
| bias_gen | IB0 IB1 IB2 IB3 VDD VSS | 5/11 VDD across 20 rppd units, held by an NMOS-input error amplifier driving a PMOS pass device into an NMOS diode; four 1:1 NMOS sinks of 20 uA at tt; resistor-biased amplifier and a start-up kicker |
| vref_gen | VREF VDD VSS | rppd divider 7:1 (VDD/8), 3.75 pF cap_cmim to each rail |
| rx_amp | INP INN OUTP OUTN IB VDD VSS | PMOS pair 132u/0.13u, 1:33 PMOS tail mirror from a diode on IB, loads of 2/3 rppd unit to VSS, 15 fF wire estimate on each output |

## Bias and common mode

Every matched resistor is built from one rppd unit (w=2u l=10.25u, 1.36 kohm at tt), so ratios hold at every sheet corner. bias_gen puts 5/11 of VDD across 20 units, giving 20 uA at tt. rx_amp mirrors it 1:33 and each load is 2/3 of a unit, so the output common mode is VDD/4 (0.30 V at 1.2 V).

Note that the common mode follows VDD by design, so VDD alone moves it by exactly the 5 % tolerance. At slow the ideal value is 0.285 V and at fast 0.315 V, and any residual error lands outside the 0.30 V band. The bench therefore also prints the error against VDD/4 and splits it into reference, sink and tail mirror parts.

The error amplifier in bias_gen first had its output at the gate of the reference device, with a PMOS mirror load. The output then sat 0.1 to 0.15 V away from the mirror diode, and with a gain near 30 the loop missed its target by 6 to 7 mV (1 % of current) in opposite directions at slow and fast. Lengthening the pair did not help, because the l=1u and l=4u NMOS both show an Early voltage of only 2 to 3 V at these currents. We moved to a second stage: the amplifier drives a PMOS pass device sized at the load's current density, so the output rests at the load diode voltage at every corner. The residual reference error is now -0.38 % at slow and -0.13 % at fast.

The amplifier tail is a resistor, so the amplifier is biased before the loop carries current. A weak PMOS and a kicker NMOS push current into the diode while its gate is low, and are off (kick node at 2 to 3 mV) in operation.

In rx_amp, the tail sits at 0.46 V VSD at slow and 0.56 V at fast while the diode sits at its VSG, which made the 1:33 ratio drift by 2 to 3 % between corners. Both devices are at l=1u, and two rppd units in the diode's drain lower its VSD toward the tail's, which keeps the tail error within -0.2 % to +0.9 %.

## Bandwidth and the slicer load

The first cut (1:22, 440 uA tail, pair 84u) met every target with the estimated load of 16 fF of slicer gates, reaching 1.43 GHz at slow. With four real rx_slicer instances at CK low it reached only 1.01 GHz, because the slicer then carried kickback dummies of 4.8u on INP (about 11.5 fF per slicer). We raised the tail to 1:33 (660 uA) with loads of 2/3 unit and a 132u pair, which holds gain and raises the slow bandwidth to 1.38 GHz. With the later, lighter slicer (2.4u dummies) the 1:22 version reaches 1.25 GHz at slow.

## Sizing

The gm/ID tables come from bench/sweeps/gmid_nmos.sp and gmid_pmos.sp (W 10u, |VDS| 0.6 V, tt, 25 C, L from 0.13u to 2u). The choices beside the devices quote them.

| Device | Size | Current | gm/ID |
|---|---|---|---|
| rx_amp pair | 132u / 0.13u | 330 uA | 16 |
| rx_amp tail, diode | 396u, 12u / 1u | 660, 20 uA | 9.4 |
| bias_gen reference, diode, sinks | 2u / 3u | 20 uA | 5 |
| bias_gen amplifier pair | 4u / 1u | 8 uA | 14 |
| bias_gen amplifier load, pass device | 8u, 20u / 2u | 8, 20 uA | 9 |

## Results

amp_corners: rx_amp with bias_gen on IB, vref_gen on INN, rx_term on PAD fed through 40 ohm, 140 fF of pad metal, and four rx_slicer instances (CK low) on each output. sat_margin_mv is the VDS - VDSAT headroom of the worse pair device with PAD at 0.28 V, read from replicas of the pair driven by the same node voltages.

| Figure | tt | slow | fast |
|---|---|---|---|
| outp_cm (V) | 0.2994 | 0.2825 | 0.3193 |
| error against VDD/4 (%) | -0.20 | -0.88 | +1.36 |
| gain | 1.83 | 1.62 | 1.96 |
| bw_hz (GHz) | 1.64 | 1.38 | 1.92 |
| sat_margin_mv | 61 | 38 | 65 |
| tail headroom at a long 1 (mV) | 261 | 184 | 344 |
| idd_ua (rx_amp) | 681 | 575 | 810 |

vref_bounce at tt: 80 mVpp square bounce on the die ground (100 ps edges, 10 ns period), PAD on a 40 ohm line to quiet ground, 0.5 pF of amplifier inputs on VREF to the die ground as the worst case. VREF moves 43.3 mVpp, PAD 42.4 mVpp and PAD - VREF 5.0 mVpp.

bias_startup: a 20 ns supply ramp starts the reference in 133 ns at tt (190 ns slow, 94 ns fast), and a 30 mV supply step overshoots by 5 % at tt and 12 % at fast. bias_sink: a sink gives 2 % less at 0.5 V than at 0.65 V, and 4 to 6 % more at VDD, at every corner.

Supply currents at tt: rx_amp 681 uA (0.51 pJ/bit at 1.6 Gb/s), bias_gen 65 uA, vref_gen 10.2 uA.
