# lichen-dq datasheet

lichen-dq receives the 16 DQ pins and the differential strobe of an LPDDR-style read at 1.6 Gb/s per pin on IHP SG13G2 (sg13_lv MOS, rppd, cap_cmim). Every DQ pin has a termination, a PMOS-input amplifier against VREF, a one-tap loop-unrolled half-rate DFE of four StrongARM slicers with thresholds from one rppd ladder, a per-pin deskew cell and a 1:8 deserialiser to 200 MHz. The strobe uses the same termination and amplifier, is restored to CMOS, gated, delayed by a trained delay line and fanned out to the 16 deskew cells, and divided by four into RCLK.

This revision is the first lane: every block is a schematic, and the figures below are from schematic simulations. Training logic, the link model and the drawn rx_slice are not part of it yet.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply VDD | 1.2 V, ±5 % |
| Junction temperature | -40 to 125 °C |
| Data rate | 1.6 Gb/s per pin (UI 625 ps), DQS 800 MHz |
| DRAM output supply VDDQ | 0.6 V (0.57 to 0.63 V) |
| tDQSCK | 1.5 to 3.0 ns |
| Corners simulated | tt (1.2 V, 25 °C), slow (ss, 1.14 V, 125 °C, resistors and capacitors wcs), fast (ff, 1.26 V, -40 °C, bcs) |

## Ports of the pin and strobe blocks

| Block | Port | Direction | Function |
|---|---|---|---|
| rx_pin | PAD | in | DQ pad, terminated with 40 ohm to VSS |
| rx_pin | VREF | in | reference from vref_gen |
| rx_pin | IBA, IBL | in | 20 µA bias sinks from bias_gen (amplifier, ladder) |
| rx_pin | CKIN | in | strobe clock from st_clkbuf |
| rx_pin | CODE[4:0] | in | deskew code |
| rx_pin | Sn[5:0] | in | threshold code of slicer n (0, 1 phase 0 at Vref+h1 and Vref-h1; 2, 3 phase 1) |
| rx_pin | RCLK | in | 200 MHz word clock from st_div |
| rx_pin | RSTB | in | low while the gate is closed: clears latches and deserialiser |
| rx_pin | FORCE, FVAL | in | override of both DFE selects for threshold training |
| rx_pin | Q[7:0] | out | word, Q0/Q1 oldest pair, even bits from phase 0 |
| strobe | PADT, PADC | in | DQS_t and DQS_c pads |
| strobe | CK800 | in | 800 MHz controller clock for gate placement |
| strobe | GPAT[7:0], LOAD | in | gate pattern, shifted out on both CK800 edges |
| strobe | C[3:0], F[3:0] | in | coarse and fine strobe delay code |
| strobe | CKOUT | out | clock trunk to 16 rx_deskew |
| strobe | GATE | out | gate state, RSTB of the pins |
| strobe | RCLK | out | 200 MHz word clock |

GATE follows GPATk from the CK800 edge at t0 + (k+2) × 625 ps, where t0 is the CK800 rising edge on which LOAD falls, and holds GPAT7 afterwards. GPAT0 of each pattern must equal the gate state it starts from, because the gate already shows it while LOAD is high. Q is stable from about 1.5 ns before to 2.8 ns after RCLK rising at every deskew code and corner (bench deser_codes).

## Performance

Figures from `signoff run signoff/lichen_dq.toml` on the schematic, bench named in the last column.

| Parameter | tt | slow | fast | Bench |
|---|---|---|---|---|
| PRBS7 errors, 15 neighbours switching | 0 | 0 | 0 | lane |
| Bits compared (isolated BL16 read and stream) | 268 | 268 | 268 | lane |
| Bits of an isolated BL16 read that reach Q | 10 of 16 | 10 of 16 | 10 of 16 | lane |
| Inner eye at the sampler input | 181.9 mV | 166.3 mV | 204.0 mV | lane |
| Energy per bit per pin (strobe path, bias and VREF shared over 16 pins, termination excluded) | 1.40 pJ/bit | 1.17 pJ/bit | 1.68 pJ/bit | lane |
| Worst threshold error after trim, nominal devices | 2.01 mV | 1.28 mV | 1.63 mV | trim |
| Worst threshold error after trim, 16 mismatch samples | 2.64 mV | | | trim |
| Strobe delay range, 256 codes | 1509 ps | 2206 ps | 1065 ps | delay |
| Fine delay step | 18.1 ps | 29.3 ps | 13.0 ps | delay |
| Strobe delay shift, 80 mVpp ground bounce, mid code | 43.5 ps | | | bounce |
| rx_deskew range and largest step (5-bit code) | 169 ps, 7.1 ps | 223 ps, 9.1 ps | 124 ps, 5.3 ps | deskew_codes |
| rx_amp gain and bandwidth with its load | 1.83, 1.42 GHz | 1.62, 1.21 GHz | 1.96, 1.64 GHz | amp_corners |
| rx_amp output common mode | 0.299 V | 0.282 V | 0.319 V | amp_corners |
| Slicer resolving 35 mV at the highest threshold | | 190 ps (248 ps at -40 °C) | | slicer_resolve |
| Ladder span about CM and largest step | -140/+146 mV, 4.5 mV | -135/+130 mV, 4.2 mV | -145/+161 mV, 4.9 mV | ladder_taps |

## Bench network

The figures above assume the project's own bench: a DRAM driver of 40 ohm to VDDQ or ground with 100 ps 20-80 % edges and 300 fF of pad, a channel of DRAM package, 15 cm of 40 ohm stripline and flip-chip package with |S21| = -6.0 dB at 800 MHz between 40 ohm ports, 200 fF at the receiving pad, and a VSS bump network of 0.1 ohm and 0.46 nH in series with 300 pF of on-die decap (0.3 ohm), which gives 80 mVpp at VSS_die when 16 pins step together at tt. No compliance with any standard is claimed.
