# lichen-dq datasheet

lichen-dq receives the 16 DQ pins and the differential strobe of an LPDDR-style read at 1.6 Gb/s per pin on IHP SG13G2 (sg13_lv MOS, rppd, cap_cmim). Every DQ pin has a termination, a PMOS-input amplifier against VREF, a one-tap loop-unrolled half-rate DFE of four StrongARM slicers with thresholds from one rppd ladder, a per-pin deskew cell and a capture ring that stores the decisions by strobe count and is read eight bits at a time on a 200 MHz word clock (RCLK). The strobe uses the same termination and amplifier, is restored to CMOS, gated, delayed by a trained delay line and fanned out to the 16 deskew cells. RCLK is the 800 MHz controller clock (CK800) divided by four, so it runs whether or not a read is in flight.

In this revision every block is a schematic, and the figures below are from schematic simulations, except the training time and the sampling window, which come from the link model. The training logic (doc/logic.md) sets every code of the lane from reset, and the transistor lane runs on the codes that it found on the model. The lane's figures are on the schematic slice. The drawn rx_slice fails in the lane: at the slow corner at -40 °C a read loses 1s that follow 0s, also on codes trained for the drawn slice, because its CK to Y there exceeds one UI and the capture ring misses them (README, Results).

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
| rx_pin | SnL[7:0], SnH[7:0] | in | threshold code c of slicer n, one-hot: SnL[c mod 8] and SnH[c / 8] high and the other 14 lines low (n = 0, 1 phase 0 at Vref+h1 and Vref-h1; 2, 3 phase 1) |
| rx_pin | RCLK | in | 200 MHz word clock from st_div, loads Q on its rising edge |
| rx_pin | RSTB | in | the strobe's GATE. Low while the gate is closed, which clears the SR latches, stops the ring's store clocks, holds its write pointer at position 0 and holds the rx_deskew bleeder on |
| rx_pin | HSEL[1:0] | in | group of the ring that the next RCLK rising edge loads into Q |
| rx_pin | FORCE, FVAL | in | override of both DFE selects for threshold training |
| rx_pin | Q[7:0] | out | Q[b] is ring position 8 HSEL + b, even positions from phase 0 |
| strobe | PADT, PADC | in | DQS_t and DQS_c pads |
| strobe | IBA, IBR | in | 20 µA bias sinks from bias_gen (amplifier, st_restore) |
| strobe | CK800 | in | 800 MHz controller clock for gate placement and RCLK |
| strobe | RSTB | in | logic reset of st_div, low at start. The first RCLK rising edge comes on the first CK800 rising edge after it rises |
| strobe | GPAT[7:0] | in | gate pattern, GPATk for step k, shifted out on both CK800 edges |
| strobe | LOAD | in | one pulse per RCLK cycle, made outside the IP: high across exactly one CK800 falling edge and falling just after the next CK800 rising edge (t0), with GPAT stable across both loading edges, t0 and t0 + 625 ps, at every corner |
| strobe | C[3:0], F[3:0] | in | coarse and fine strobe delay code |
| strobe | CKOUT | out | clock trunk to 16 rx_deskew |
| strobe | GATE | out | gate state, RSTB of the pins |
| strobe | RCLK | out | 200 MHz word clock, CK800 divided by four |

GATE follows GPATk from the CK800 edge at t0 + (k+2) × 625 ps, where t0 is the CK800 rising edge on which LOAD falls, and holds GPAT7 afterwards if no load follows. GPAT0 of each pattern must equal the gate state it starts from, because the gate already shows it while LOAD is high.

The IP does not make LOAD: the logic's gload is held at 1, and LOAD wired to it stays high, so the gate moves once per RCLK cycle. LOAD must be one pulse in every RCLK cycle that falls 150 ps after the CK800 rising edge in the middle of the cycle, 2.5 ns after the CK800 edge of RCLK edge r, so that both loading edges fall where gpat is stable; this pulse gave error-free reads at tt, slow and fast (schematic lane runs by hand, with patterns as dq_gate makes them). A pulse that falls on the CK800 edge of RCLK edge r + 1 loads the even register 625 ps after that edge, after gpat has already changed, since RCLK lags CK800 by 0.29 to 0.56 ns; such a tt lane run opened the gate four times in one read. With the pulse in the middle, the pattern of cycle r has t0 at step 8r + 4 and shows GPATk at step 8r + 6 + k. With a load every cycle the next pattern's GPAT0 already shows at step t0 + 9, so bit 7 is never shown: G with (G - 2) mod 8 = 0 opens at the step of G - 1 and G with G mod 8 = 5 closes one step early. dq_gate's patterns do not keep the rule on GPAT0 above. The link model does not reproduce this.

The decision of the k-th gated clock edge after RSTB rises is stored at ring position k mod 24. Here k = 0 is the first CK0 rising edge, k = 1 the first CK1 rising edge after it, and so on, so even positions come from phase 0. Q[b] is position 8 HSEL + b, loaded on the RCLK rising edge, and HSEL = 3 reads the same group as HSEL = 2.

| HSEL | Q0..Q7 |
|---|---|
| 0 | positions 0 to 7 |
| 1 | positions 8 to 15 |
| 2, 3 | positions 16 to 23 |

A group is complete about 1 ns after the gated edge that stores its last position (slow), and it stays intact for 17 UI less that time, until the next lap overwrites its first position. A read of 16 bits and its framing offset fills positions 0 to 17, which the logic loads with groups 0, 1 and 2 on three RCLK edges. Once the gate closes the ring keeps its contents until the next read starts, except positions 22 and 23, which the start of the next read overwrites. Q changes 0.19 ns (fast) to 0.39 ns (slow) after the RCLK edge that loads it (deser_codes). GATE must stay high until about 0.7 ns after the pin's last CK1 edge of a read at slow, so that bit 15 is stored.

## Training

The logic (rtl/, described with its ports and registers in doc/logic.md) runs on RCLK and trains all 16 pins from reset: coarse strobe centring with the gate held open, gate position, read latency, fine centring, per-pin deskew, framing, the four threshold codes of each pin with FORCE, re-centring and a last check of the read latency. Training takes 6952 to 7022 RCLK cycles (34.8 to 35.1 us) on the model at the three corners, against a watchdog of 8000 cycles (40 us) that ends it with the time-out flag. With LOAD as above, st_gate opens the gate G - 4 steps of 625 ps after the RCLK edge that takes a read's command (RL of 8 tCK plus tDQSCK before its static preamble; G of 0 or 1 acts as 2) and keeps it open for 21 steps a BL16 read. The link model and the lane bench open it G steps after that edge, so a G trained on the model opens the gate four steps earlier on st_gate. Byte n of a gate opening is loaded into Q on the RCLK edge L + n after that edge.

## Performance

All figures are from the schematic, bench named in the last column, except the model rows. Every row but slice CK to Y is from one run of `.ci/run` on a clean clone of commit 84f639b (`signoff run signoff/lichen_dq.toml`), each bench at every corner it ran, the lane's figures at corners without a row from its own output. Slice CK to Y is run by no row, and its figures are from `signoff sim signoff/lichen_dq.toml slice_ck_to_y --corner C` runs of commit ac80868 (schematic), at -40 °C with `--at temp=-40`. A slow figure at -40 °C is given in parentheses where it was run.

| Parameter | tt | slow | fast | Bench |
|---|---|---|---|---|
| PRBS7 errors, 15 neighbours switching, trained codes | 0 | 0 (0) | 0 | lane |
| Bits compared (two isolated BL16 reads 4 tCK apart and stream) | 256 | 256 (256) | 256 | lane |
| Bits of the poorer isolated BL16 read that reach Q, errors over both | 16 of 16, 0 | 16 of 16, 0 (16, 0) | 16 of 16, 0 | lane |
| Inner eye at the sampler input | 171.6 mV | 170.8 mV (213.6 mV) | 196.9 mV | lane |
| Model's inner eye of pin 0 on the same bits, and its difference | 202.5 mV, 18.1 % | 197.1 mV, 15.4 % (228.4 mV, 7.0 %) | 229.1 mV, 16.4 % | lane |
| Training from reset, 16 pins (model) | 34.76 us | 35.11 us | 34.76 us | model |
| Sampling window at 1e-12, 2 mV rms noise, 8 ps rms jitter, worst pin and phase (model, estimate) | 0.532 UI | 0.506 UI | 0.584 UI | model |
| Energy per bit per pin (strobe path, bias and VREF shared over 16 pins, termination excluded) | 1.45 pJ/bit | 1.23 pJ/bit (1.22 pJ/bit) | 1.70 pJ/bit | lane |
| Worst threshold error after trim, nominal devices | 2.52 mV | 2.51 mV | 1.52 mV | trim |
| Worst threshold error after trim, 16 mismatch samples | 3.52 mV | | | trim |
| Strobe delay range, 256 codes | 1556 ps | 2253 ps | 1122 ps | delay |
| Fine delay step | 19.5 ps | 22.1 ps | 22.1 ps | delay |
| Strobe duty error, CK1 rising less CK0 rising less one UI, worst code | 6.4 ps | 6.6 ps | 7.9 ps | delay |
| Strobe shift of the first four edges of a read against the stream, worst of codes 0, 128 and 255 | 2.2 ps | 7.7 ps | 4.4 ps | first_edge |
| st_restore duty-cycle error | 0.8 ps | 0.6 ps | 5.1 ps | restore_duty |
| Strobe shift at CK0, 80 mVpp ground bounce, mid code | 41.4 ps | | | bounce |
| rx_deskew range and largest step (5-bit code) | 165 ps, 7.1 ps | 218 ps, 9.2 ps | 121 ps, 5.4 ps | deskew_codes |
| Front-flop setup and hold of the capture ring, worst data bit | | 302.2 ps (254.4 ps), 544.9 ps (578.5 ps) | 463.9 ps, 275.7 ps | deser_reads |
| Supply of the slice and capture ring with the gate closed, worst of the gap and after the read | | 6.7 µA (1.9 µA) | 4.8 µA | deser_reads |
| rx_amp gain and bandwidth with its load | 1.83, 1.53 GHz | 1.65, 1.31 GHz | 1.93, 1.75 GHz | amp_corners |
| rx_amp output common mode | 0.300 V | 0.294 V | 0.303 V | amp_corners |
| Slicer resolving 35 mV at the highest threshold | | 192.5 ps (245.6 ps) | | slicer_resolve |
| Slice CK to Y, 35 mV beyond the threshold in use | 360 ps | 500 ps (536 ps) | 252 ps | slice_ck_to_y |
| Ladder span about CM and largest step | -146.7/+148.7 mV, 4.69 mV | -143.6/+144.7 mV, 4.58 mV | -148.5/+150.2 mV, 4.74 mV | ladder_taps |

## Bench network

The figures above assume the project's own bench: a DRAM driver of 40 ohm to VDDQ or ground with 100 ps 20-80 % edges and 300 fF of pad, a channel of DRAM package, 15 cm of 40 ohm stripline and flip-chip package with |S21| = -6.0 dB at 800 MHz between 40 ohm ports, 200 fF at the receiving pad, and a VSS bump network of 0.1 ohm and 0.46 nH in series with 300 pF of on-die decap (0.3 ohm), which gives 80 mVpp at VSS_die when 16 pins step together at tt. No compliance with any standard is claimed.
