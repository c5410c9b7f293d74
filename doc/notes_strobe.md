# Strobe path

The strobe path turns the DQS pair into the clock trunk of the 16 pins and into RCLK. The pads are terminated by rx_term and amplified by the same rx_amp as a DQ pin. st_restore makes a CMOS strobe of it, st_gate lets it through only inside the read burst, st_delay places it in the data eye, and st_clkbuf drives the trunk to the 16 rx_deskew inputs. st_div divides the trunk clock by four into RCLK. The parent analog/strobe.sp holds this chain and nothing else.

| Cell | Ports | Topology |
|---|---|---|
| st_restore | INP INN IB OUT VDD VSS | PMOS pair (160 uA tail, 1:8 from the IB diode), NMOS diode loads, push-pull output through NMOS and PMOS mirrors, two inverters, all on a local supply of 101 ohm rppd and 10 pF cap_cmim |
| st_gate | DQS CK800 GPAT0..GPAT7 LOAD GATE GATED VDD VSS | LOAD retiming flop on the CK800 falling edge, 8 loadable double-edge flops, a double-edge gate flop, GATE buffer, NAND and inverter for GATED |
| st_clkbuf | IN OUT VDD VSS | four inverters (fanout about 2.6) on a local supply of 101 ohm rppd and 10 pF cap_cmim, 100 fF trunk wire |
| st_div | CKIN RSTB RCLK VDD VSS | two-flop twisted ring on the CKIN rising edge with asynchronous clear, RCLK buffer and 100 fF of wire |

## st_restore

The input sits at 0.30 V, so only a PMOS pair can take it. Each side's current goes to an NMOS diode. The INP side is mirrored straight onto the high-impedance node as the pull-down, and the INN side reaches it as the pull-up through one more mirror (NMOS into a PMOS diode). OUT is high when INP > INN.

The pull-up path has one pole more than the pull-down, so the rising edge lags. We make up for it with a low trip point in the first inverter (0.6 um NMOS against 0.8 um PMOS). Behind a real rx_amp at tt this gave a duty-cycle error of 16 ps with a 2:1 inverter and 0.4 ps with the trimmed one.

The whole cell runs from a local supply (101 ohm rppd from VDD, 10 pF cap_cmim to VSS), like the clock-path cells. With the cell on VDD directly, the strobe path moved by 53.5 ps under the bounce deck, and with the local supply by 29.1 ps (see Bounce). The IB diode sits on the same local supply, so the tail ratio holds, and the IB pin rests about 27 mV lower than it would on VDD. The pair switches fully on about 0.2 V differential, and rx_amp gives far more than that for the strobe, so the delay is set by the mirror poles and not by the input swing. Wider diode loads lower the pair drain and improve its headroom, but they slowed both edges and doubled the duty error, so we kept 2 um.

## st_gate

The register is eight double-edge flops. Each flop has one latch that closes on the CK800 rising edge and one that closes on the falling edge, and a mux selected by CK800 passes the latch that is holding. A transmission-gate mux in front of every bit picks GPAT while the internal load is high and the next bit while it is low. Bit 7 takes its own output when shifting, so the gate holds GPAT7 after the pattern has run out. Bit 0 feeds the gate flop, whose output drives the AND and the GATE buffer.

LOAD comes from the 200 MHz logic shortly after a CK800 rising edge (a CLK edge). The register clock is about 125 ps behind CK800 at its flops, which left almost no hold margin when LOAD was used directly. LOAD is therefore retimed on the CK800 falling edge, which gives it half a cycle of setup and hold on both sides.

The loading edge is defined as follows. Let t0 be the CLK (CK800 rising) edge on which the logic lowers LOAD. The register loads GPAT on every CK800 edge while the retimed load is high, and the last loading edge is the CK800 falling edge at t0 + 625 ps. Shifting starts at the next edge, and GATE then equals GPATk from the CK800 edge at t0 + (k + 2) x 625 ps, for k = 0 to 7, and GPAT7 after that. For example, the pattern 00111111 opens the gate at t0 + 2.5 ns.

While LOAD is high the gate flop already shows GPAT0 of the new pattern, from the third CK800 edge after the CLK edge that raises LOAD. The logic must therefore make GPAT0 of each pattern equal to the present gate state (0 for an opening pattern, 1 for a closing one).

The steps launched by the two CK800 edges differ (591 and 659 ps at tt, 577 and 672 ps at slow), because the rising and falling edges reach the flops through different inverter delays. Their mean is 625 ps at every corner, and either step lands the gate well inside the 1.25 ns static preamble.

GATE changes only at CK800 edges, and the read protocol keeps DQS low while it does (the 1.25 ns static part of the toggling preamble, and the postamble). GATED = DQS AND GATE is then free of glitches without retiming. GATE also drives RSTB of the SR latches, rx_deser and st_div on 16 pins, so it has its own two-stage buffer and a 100 fF wire estimate, and the AND takes the gate flop output directly.

## st_clkbuf

Four inverters taper from a 1.5 um input (about 2 fF, like one rx_deskew input) to a 30 um output stage. The load is 16 rx_deskew inputs of 2 fF each plus 100 fF of trunk wire. The stages run from a local supply (101 ohm rppd from VDD, 10 pF cap_cmim to VSS). Each rising output edge takes about 160 fC from the cap, which is a 16 mV droop, and the rppd drops about 25 mV at 800 MHz.

## st_div

Two flops form a twisted ring (00, 10, 11, 01) on the CKIN rising edge, and RCLK is the first flop, so RCLK has a 50 % duty cycle. The master latch of each flop has a NAND in its loop and the slave a NOR, so RSTB low clears both flops at once, whatever CKIN does.

The first RCLK rising edge after RSTB rises comes on the first CKIN rising edge after the release (389 ps later at tt, 551 ps at slow and 279 ps at fast, from CKIN to RCLK at half VDD). RCLK is then high for two CKIN cycles and low for two. In the lane RSTB is GATE, which rises while DQS is low and at least one st_delay ahead of the first CKIN edge, so the release always has more than enough recovery time.

Note that SPICE names are not case sensitive, so the internal clear nets are called clr and clr_b. A first version that used rstb inside the cell shorted its own inverter output to the RSTB port.

## Benches

All figures are from the schematic. Every deck runs from /work/main with `signoff sim signoff/wip_strobe.toml BENCH --corner CORNER`.

| Bench | Deck | Figure | tt | slow | fast |
|---|---|---|---|---|---|
| restore | bench/restore_duty.sp | dcd_ps | 0.4 | 6.2 | 3.4 |
| restore | bench/restore_duty.sp | pad_to_dqs_ps | 281 | 340 | 243 |
| gate | bench/gate_steps.sp | gate_step_ps (min, max) | 624.7 (590.6, 658.7) | 624.6 (577.5, 671.7) | 624.8 (602.2, 647.3) |
| gate | bench/gate_steps.sp | gated_glitches | 0 | 0 | 0 |
| gate | bench/gate_steps.sp | gate_flop_tcq_ps, gate_port_tcq_ps | 235, 378 | 319, 519 | 177, 280 |
| div | bench/div_reset.sp | rclk_period_ns | 5.000 | 5.001 | 5.000 |
| div | bench/div_reset.sp | first_edge_ok | 1 | 1 | 1 |
| bounce | bench/strobe_bounce.sp | shift_pp_ps | 29.1 | 45.4 | 35.9 |
| power | bench/strobe_power.sp | strobe_pj_per_bit_per_pin | 0.117 | | |
| power | bench/strobe_power.sp | ckout_dcd_ps | 1.7 | | |

restore_duty drives the DQS pads from 40 ohm sources to vddq with 100 ps edges, through two rx_term and a real rx_amp, into st_restore loaded by st_gate. The duty-cycle error is |high time - half period| of DQS at half VDD, which equals |high time - low time| / 2.

gate_steps loads three patterns of k zeros, four ones and zeros (k = 1, 2, 3) on 10 ns trials and measures where GATE opens in each. gate_step_ps is the mean of the two successive differences, and the min and max show the two kinds of step (falling to rising edge and back). DQS toggles only while the gate is open, with low time around each gate edge, and a glitch is a GATED pulse narrower than 400 ps at 20 % of VDD. GATED drives a real st_delay at mid code.

div_reset runs st_div behind st_clkbuf with an 800 MHz clock that keeps running through the reset. RSTB rises at 4.3 ns and falls at 18.1 ns, both in the clock's low half. first_edge_ok is 1 when the first RCLK rising edge falls between the first and second CKIN rising edges after the release and RCLK stays below 0.1 V both before the release and after the close.

strobe_bounce runs the whole strobe path (analog/strobe.sp) at C = 8, F = 8 with the gate held open, one real rx_deskew and the input stages of the other 15 on CKOUT. VSS_die (vssd) carries 80 mVpp against the quiet bench ground, and VDD comes from a quiet source through 0.05 ohm. The bounce is the vss_bumps network of the channel bench driven by 16 PRBS7 termination currents (7.5 mA a pin, seeds from a seeded generator), scaled to 80 mVpp, and bench/strobe_bounce_pwl.py writes the PWL. The deck runs twice, the second time with the bounce gain at 0, and shift_pp_ps is the peak-to-peak over 14 rising edges of the pad-to-CKOUT delay difference between the two runs (clean_delay_pp_ps is 1.9 ps).

## Bounce

The path meets the specification's 40 ps at tt with shift_pp_ps = 29.1 ps. The row is set at the typical corner only. For information, slow gives 45.4 ps and fast 35.9 ps. At slow the clean run itself still drifts by 18.4 ps over the window, so the path has not fully settled 8 ns after the start there. A hand-run copy of the deck with the stage outputs written out for both runs (pad capacitors of 200 fF, otherwise the same) splits the shift as follows (peak to peak over 10 edges, tt). Each stage's figure is the shift of its output edge less the shift of its input edge, for the same strobe edge.

| Stage | Clean delay (ps) | Shift peak-to-peak (ps) |
|---|---|---|
| rx_amp (pad crossing to OUTP = OUTN) | 69 | 1.1 |
| st_restore | 212 | 4.7 |
| st_gate AND | 70 | 4.4 |
| st_delay at C = 8, F = 8 | 1594 | 26.6 |
| st_clkbuf | 188 | 6.9 |
| whole path | 2133 | 24.7 |

The fixed part of the path (everything but st_delay) takes 539 ps at tt, more than the 400 ps assumed in the architecture (section Timing and start of a burst), and st_delay at mid code takes 1.59 ns rather than 0.95 ns. The word framing therefore has to cover a longer strobe lag than planned.

The stage shifts do not add, because each stage sees the 430 MHz ringing of the bump network at a different time. Note that st_delay at mid code is longer than a strobe period, so another pad edge of the same polarity arrives between a pad edge and the CKOUT edge it causes. The deck pairs edges by count from fixed start times, which is the same pairing in both runs.

With st_restore on VDD directly, shift_pp_ps was 53.5 ps, and its own stage moved by 19.7 ps. The local supply took its share down to 4.7 ps and the total to 29.1 ps.

The bounce waveform matters a great deal. An earlier version of the deck used independent uniform levels each UI, which have much more low-frequency content, and gave 92.7 ps (with st_restore on VDD). Another early version seeded the 16 PRBS7 pins with seeds that differed only in four bits. Their sum then stayed at 8 ones in most UIs, so the bounce was mostly one quiet level. The deck now draws the seeds at random.

## Supply current

bench/strobe_power.sp runs the strobe path at 800 MHz with the gate open and mid code, each cell on its own quiet feed, and averages each feed over 10 ns (tt, schematic). It also prints the duty-cycle error of CKOUT (1.7 ps at tt), defined as in restore_duty.

| Cell | Current from VDD (uA) |
|---|---|
| rx_amp | 686 |
| st_restore | 266 |
| st_gate | 145 |
| st_delay | 1079 |
| st_clkbuf | 249 |
| st_div | 72 |
| strobe path | 2496 |

At 1.2 V this is 3.0 mW, or 0.117 pJ/bit per pin over 16 pins at 1.6 Gb/s, against the 0.25 pJ/bit that the energy budget gives the strobe path, bias and VREF together. The IB diodes are counted in st_restore and rx_amp, and bias_gen and vref_gen are not in this figure.

## Design failures met

| Symptom | Cause | Fix |
|---|---|---|
| st_gate never opened the gate | internal nets load and loadb were the LOAD port, since SPICE names are not case sensitive | renamed to ld and ld_b (and rstb to clr_b in st_div) |
| last loading edge could move by one step | LOAD arrived only about 70 ps after the internal clock edge | LOAD retimed on the CK800 falling edge |
| duty-cycle error 16 ps behind rx_amp | extra mirror pole in the pull-up | first inverter trip point lowered |
| gate deck took 7 minutes | a 1 ps print step also set the largest time step | 10 ps step, crossings are interpolated |
| measured values lost in the gate deck | linearize made a new plot before the figures were printed | counting runs on the raw time points |
| bounce deck read 37.8 ps with st_restore on VDD, 53.5 ps once fixed | PRBS seeds in one linear family kept the bounce almost flat | seeds drawn at random |
| strobe path moved 53.5 ps under bounce | st_restore ran from VDD directly, so its edges moved 19.7 ps | st_restore on a local rppd and cap_cmim supply (29.1 ps) |
| stage split showed st_delay moving 72 ps | st_delay at mid code (1.59 ns) exceeds a period, so its input and output edges were paired across two strobe edges | edges paired through the clean delay |
