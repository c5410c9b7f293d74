# Strobe path

The strobe path turns the DQS pair into the clock trunk of the 16 pins and into RCLK. The pads are terminated by rx_term and amplified by the same rx_amp as a DQ pin. st_restore makes a CMOS strobe of it, st_gate lets it through only inside the read burst, st_delay places it in the data eye, and st_clkbuf drives the trunk to the 16 rx_deskew inputs. st_div divides CK800 by four into RCLK, so RCLK runs whether or not a read is in flight. The parent analog/strobe.sp holds this chain and nothing else.

| Cell | Ports | Topology |
|---|---|---|
| st_restore | INP INN IB OUT VDD VSS | PMOS pair (400 uA tail, 1:20 from the IB diode) with an NMOS mirror load (one diode), two inverters, all on a local supply of 34 ohm rppd and 30 pF cap_cmim, 1 pF on IB |
| st_gate | DQS CK800 GPAT0..GPAT7 LOAD GATE GATED VDD VSS | LOAD retiming flop on the CK800 falling edge, two loadable 4-bit registers (even bits on the falling edge, odd bits on the rising edge), a static GPAT7 hold latch, a CK800-selected mux as the gate, GATE buffer, NAND and inverter for GATED |
| st_clkbuf | IN GATE OUT VDD VSS | two inverters (fanout about 5) on a local supply of 34 ohm rppd and 30 pF cap_cmim with a bleeder held on until the first edge reaches OUT, 100 fF trunk wire |
| st_div | CKIN RSTB RCLK VDD VSS | two-flop twisted ring on the CKIN rising edge with asynchronous clear, RCLK buffer and 100 fF of wire |

## st_restore

The input sits at 0.30 V, so only a PMOS pair can take it. The pair has a plain NMOS mirror load: the INP side drives the diode, and the mirror output and the INN drain meet at the high-impedance node hz. OUT is high when INP > INN. Two inverters restore hz to CMOS.

The strobe reaches st_restore with a large swing (rx_amp's outputs go from about 0 to 0.55 V each), so the pair switches fully and the delay is set by how fast hz moves. The first version used a second mirror (NMOS into a PMOS diode) for the pull-up, which put two mirror poles in one edge and gave 212 ps from the rx_amp crossing to OUT at tt. The rising edge of hz now comes straight from the INN device and only the falling edge passes a mirror pole.

The sizes came from a sweep of tail current, pair width, diode and mirror width, and inverter sizes in a copy of bench/restore_duty.sp. Two findings set them. First, a small pair (8 um) is faster than a 16 um one, because its drain loads hz less and rx_amp's swing switches it fully anyway. Second, the mirror runs at 0.6 of the diode current, which slows the pull-down a little and speeds the pull-up, and brings the two edges within 12 ps of each other at tt. hz swings from 0 to the tail voltage, not to the rail, so the first inverter has a low trip point (1 um NMOS against 3 um PMOS).

The cell draws 305 uA at tt against 266 uA for the first version. The local supply is a 34 ohm rppd from VDD and a 30 pF cap_cmim to VSS, with the same 1 ns time constant as the first version (101 ohm, 10 pF), so the cell keeps its share of the bounce rejection (see Bounce). It drops about 11 mV at tt. The lower resistance is there for the first edges of a read: with DQS resting low the pair sends its whole tail current into the diode, while toggling it draws about 60 uA less on average at tt (87 uA at slow, 24 uA at fast), and through 101 ohm that difference left vl about 8 mV lower after idle than in a stream at tt.

IB is decoupled to vl by 1 pF of cap_cmim. The tail swings by about 0.35 V at each edge and kicks the IB diode node through the gate of the 40 um tail device. On the bare diode node these kicks rectified into a 23 mV larger VSG that built up over about six edges (fast), so the tail current of a stream was larger than after idle and the first rising edge of a read was 4 to 5 ps late at every corner. With the capacitor the first edge is within about 1 ps of the stream.

The duty-cycle error of the present cell is 0.4, 2.6 and 8.3 ps at tt, slow and fast (restore_duty), so fast is now the corner closest to the 10 ps limit. An earlier version of the cell sat at 9.1 ps at slow, with the falling edge of OUT the late one. In the sweep a 6.5 um mirror centred slow but put the tt delay at 201 ps, and a 6.5 um mirror with a 1.2 um first-inverter NMOS gave 194.8 ps at tt but 11.9 ps of duty-cycle error at slow (restore_duty). The tt delay and the slow duty cycle trade against each other in this topology.

## st_gate

The pattern is split in two 4-bit registers. The even register holds GPAT0, GPAT2, GPAT4 and GPAT6 and moves on the CK800 falling edge. The odd register holds GPAT0, GPAT1, GPAT3 and GPAT5 and moves on the rising edge. The gate node g is a transmission-gate mux that shows the head of the even register while CK800 is high and the head of the odd register while it is low, so each CK800 edge shows the next bit without a double-edge flop per bit. A static latch takes GPAT7 while loading and feeds the tail of both registers, so the gate holds GPAT7 once the pattern has run out, for as long as LOAD stays low.

LOAD is one pulse in every RCLK cycle, made outside the IP from the logic's gload, which is held at 1. The pulse is high across exactly one CK800 falling edge and falls 150 ps after the CK800 rising edge (a CLK edge) in the middle of the RCLK cycle, where gpat is stable at every corner (datasheet, GATE paragraph). LOAD wired straight to gload stays high, keeps both heads at GPAT0 and moves the gate once per RCLK cycle. LOAD is retimed on the CK800 falling edge, which gives it half a cycle of setup and hold on both sides. Each register bit has a transmission-gate mux in front of it that takes GPAT while the retimed load is high and the next bit while it is low.

The loading edge is defined as follows. Let t0 be the CLK (CK800 rising) edge on which LOAD falls. The last loading edge of the even register is the CK800 falling edge at t0 + 625 ps, and the odd register loads last on the rising edge at t0. GATE then equals GPATk from the CK800 edge at t0 + (k + 2) x 625 ps, for k = 0 to 7, and GPAT7 after that if no load follows. With a load every RCLK cycle the next pattern's GPAT0 already shows at t0 + 9 x 625 ps, so bit 7 is never shown (st_gate by hand at tt, schematic, ten patterns of 8 steps). For example, the pattern 00111111 opens the gate at t0 + 2.5 ns. The odd register starts with a second copy of GPAT0, which it shows on the low phase before its first shift, and GPAT1 reaches its head only on the rising edge at t0 + 1.25 ns.

While LOAD is high both register heads hold GPAT0, so the gate shows GPAT0 on both phases, from the third CK800 edge after the CLK edge that raises LOAD. GPAT0 of each pattern must therefore equal the present gate state (0 for an opening pattern, 1 for a closing one). dq_gate's patterns do not keep this rule, so with a load every cycle a gate that opens on a pattern's bit 0 opens one step early, and one that closes on bit 0 closes one step early (Read training logic, Timing).

The flops are master-slave pairs of a transmission gate and an inverter. The latch of each flop that is closed while CK800 is low has a weak keeper (0.15 um by 2 um), so the operating point is defined when a deck starts with CK800 low. The other latch is dynamic and is refreshed every CK800 cycle, so CK800 must run while the gate is in use. The keepers must lose to GPAT coming through a 1 kohm source and two switches. The first keepers (0.3 um by 0.5 um) held the master at 0.42 V against such a source at fast, and the gate opened one step late (see Design failures met).

The steps launched by the two CK800 edges differ (612 and 638 ps at tt, 605 and 645 ps at slow), because the rising and falling edges reach the switches through different inverter delays. Their mean is 625 ps at every corner, and either step lands the gate well inside the 1.25 ns static preamble.

GATE changes only at CK800 edges, and the read protocol keeps DQS low while it does (the 1.25 ns static part of the toggling preamble, and the postamble). GATED = DQS AND GATE is then free of glitches without retiming. GATE also drives RSTB of the SR latches and rx_deser on 16 pins, so it has its own two-stage buffer and a 100 fF wire estimate, and the AND takes g directly.

The cell has 160 transistors, against 270 in the first version, which had a double-edge flop (two static latches and a mux) for every bit and for the gate.

## st_clkbuf

Two inverters drive the trunk: a 2 um / 3.9 um input stage and a 10 um / 20 um output stage. The load is 16 rx_deskew inputs plus 100 fF of trunk wire, about 130 fF. The first version had four stages of fanout about 2.6 from a 1.5 um input, and took 178 ps at tt. With the wire load this large against the input, every extra stage adds more of its own drain capacitance than it saves in fanout, so two stages of fanout about 5 are used.

The two stages have about equal fanout, so each edge sees one pull-up and one pull-down of about the same strength. The input PMOS then sets the balance. At 4.6 um the two edges were within 2.5 ps at every corner (clkbuf_delay), and at 3.9 um the falling edge at OUT comes later than the rising one. That is on purpose: it lengthens the high time by about 9 ps at slow and 4 ps at fast and offsets the short CK0 high time that st_restore and rx_deskew leave over the whole path (see the delay bench in the Benches section of Clock cells).

The stages run from a local supply of a 34 ohm rppd from VDD and a 30 pF cap_cmim to VSS (1 ns, as the first version's 101 ohm and 10 pF), which drops about 7 mV at 800 MHz. Each rising edge takes the trunk charge (about 160 fC) from the cap, and vl recovers before the next edge, so in a stream vl before a rising edge sits above its average. With 10 pF the first edge of a read started 13 mV below that level at fast. A bleeder (an rppd and an NMOS switch) draws about the running current while the gate is closed, so the supply does not rise to VDD between reads. Its switch is held by a dynamic node that GATE low precharges and the first rising edge at OUT discharges, so the bleeder stays on from the opening of the gate until the buffer itself draws current.

## st_div

Two flops form a twisted ring (00, 10, 11, 01) on the CKIN rising edge, and RCLK is the first flop, so RCLK has a 50 % duty cycle. The master latch of each flop has a NAND in its loop and the slave a NOR, so RSTB low clears both flops at once, whatever CKIN does.

CKIN is CK800, and RSTB is a reset from the logic, held low at start. The first RCLK rising edge after RSTB rises comes on the first CK800 rising edge after the release (398 ps later at tt, 563 ps at slow and 285 ps at fast, from CKIN to RCLK at half VDD, div_reset with a two-inverter clock driver). RCLK is then high for two CK800 cycles and low for two.

Note that SPICE names are not case sensitive, so the internal clear nets are called clr and clr_b. A first version that used rstb inside the cell shorted its own inverter output to the RSTB port.

## Benches

All figures are from the schematic, each from `signoff sim signoff/lichen_dq.toml BENCH --corner CORNER`.

| Bench | Deck | Figure | tt | slow | fast |
|---|---|---|---|---|---|
| restore_duty | bench/restore_duty.sp | dcd_ps | 0.4 | 2.6 | 8.3 |
| restore_duty | bench/restore_duty.sp | pad_to_dqs_ps | 197.9 | 238.5 | 175.0 |
| gate_steps | bench/gate_steps.sp | gate_step_ps (min, max) | 625.0 (611.9, 638.1) | 625.0 (604.8, 645.2) | 625.0 (613.6, 636.4) |
| gate_steps | bench/gate_steps.sp | gated_pulses, gated_glitches | 6, 0 | 6, 0 | 6, 0 |
| gate_steps | bench/gate_steps.sp | gate_port_tcq_ps | 387 | 524 | 287 |
| clkbuf_delay | bench/clkbuf_delay.sp | clkbuf_rise_ps, clkbuf_fall_ps | 104.9, 112.9 | 147.3, 156.4 | 77.5, 82.1 |
| first_edge | bench/strobe_first_edge.sp | first_edge_shift_ps (code 0, 128, 255) | 2.7 (1.0, 1.2, 2.7) | 5.7 (4.7, 4.7, 5.7), 4.6 at -40 C | 7.4 (1.2, 3.9, 7.4) |
| bounce | bench/strobe_bounce.sp | shift_pp_ps, at CK0 | 41.2 (not met) | | |
| bounce | bench/strobe_bounce.sp | data_shift_pp_ps, strobe_data_shift_pp_ps | 3.0, 39.0 | | |
| strobe_power | bench/strobe_power.sp | strobe_pj_per_bit_per_pin | 0.091 | | |

restore_duty drives the DQS pads from 40 ohm sources to vddq with 100 ps edges, through two rx_term and a real rx_amp, into st_restore loaded by st_gate. The duty-cycle error is |high time - half period| of DQS at half VDD. At slow and -40 C it is 14.5 ps, which no row covers.

gate_steps loads three patterns of k zeros, four ones and zeros (k = 1, 2, 3) on 10 ns trials and measures where GATE opens in each. gate_step_ps is the mean of the two successive differences. DQS toggles twice inside each gate window and twice more while the gate is closed before each trial, so GATED must carry exactly six pulses, and a glitch is a GATED pulse narrower than 400 ps at 20 % of VDD. GATED drives a real st_delay at mid code and a real st_clkbuf. GATE carries the reset inputs of 16 pins (four rx_srlatch RSTB inputs, the capture ring's reset inverter, and the rx_deskew bleeder and plate ties each), which is why GATE follows the CK800 edge by 387 ps at tt instead of 319 ps.

clkbuf_delay drives st_clkbuf through an inverter and the st_delay output stage (4 um / 2 um, 5 fF of wire), with one real rx_deskew at mid code and its pin's loads, and the other 15 pins, on OUT.

strobe_first_edge starts from the operating point with the gate closed, which stands for an idle of any length. The logic loads the pattern 00111111, so the gate opens on a CK800 edge about 0.4 ns before the first DQS edge reaches st_gate, and the DRAM then sends a continuous strobe. rx_amp and st_restore are biased from bias_gen as in the lane, GATE carries the reset inputs, bleeders and plate ties of 16 pins, and the trunk carries one real rx_deskew with its pin's clock loads and the input stages of the other 15 (st_div now runs from CK800, so it is not on the trunk). The deck takes the pad-to-CK0 delay of each DQS rising edge and the pad-to-CK1 delay of each falling edge, and prints the largest difference of the first four from the mean of edges 13 to 16, at st_delay codes 0, 128 and 255.

strobe_bounce runs the whole strobe path at C = 8, F = 8 with the gate held open, biased from bias_gen on VSS_die, and one real rx_deskew with its pin's loads and the other 15 pins on CKOUT. VSS_die (vssd) carries 80 mVpp against the quiet bench ground, and VDD comes from a quiet source through 0.05 ohm. The bounce is the vss_bumps network of the channel bench driven by 16 PRBS7 termination currents (7.5 mA a pin, seeds from a seeded generator), scaled to 80 mVpp, and bench/strobe_bounce_pwl.py writes the PWL. The deck runs twice, the second time with the bounce gain at 0. shift_pp_ps is the peak-to-peak over 14 rising edges of the pad-to-CK0 delay difference between the two runs. A DQ pin's rx_amp against vref_gen, fed by the same DRAM edges, gives data_shift_pp_ps (PAD crossing VREF to OUTP crossing OUTN), and strobe_data_shift_pp_ps is the peak-to-peak of the strobe shift less the data shift.

## Delay bench

The bench `delay` (bench/delay/run) measures the whole strobe path at all 256 st_delay codes on a running strobe: the DQS pads from 40 ohm DRAM drivers, two rx_term, rx_amp and st_restore on bias_gen, the GATED stage of st_gate, st_delay, st_clkbuf and one rx_deskew at mid code to CK0 and CK1. That pin's clock and gate loads and the other 15 pins on the trunk and GATE come from bench/fixtures.sp. The bench used to be one 560 ns transient, which took 11 minutes of processor time at tt and ran past its 30-minute time-out on a loaded machine.

The script now writes four decks from bench/delay/delay_codes.sp, each behind a small include that names the coarse codes it walks (0 to 3, 4 to 7, 8 to 11 and 12 to 15). It runs them side by side with one ngspice thread and one folder each, at most four at once (DELAY_JOBS sets fewer), and strobe_codes (meas/) joins their per-code tables into the figures that the single deck printed, under the same names. A failed run, a failed measure or a missing code fails the bench. Each deck keeps the single deck's schedule. A deck that starts above coarse code 0 first runs the strobe for 16 pulses at the last code of the coarse code before, and then makes its first coarse change under the same rule as the long run, so that its first codes see the supplies and fine plates that the walk from code 0 leaves there. Against a hand-run copy of the deck over all 16 coarse codes at tt (schematic), the first two codes of each deck read within 0.3 ps in delay and 1.0 ps in duty error, and the 14 figures agree to within 0.1 ps and 0.0003 in the fine ratio. Codes far from any boundary move by up to 0.4 ps in delay and 2.2 ps in duty error between the same two runs, so the split adds nothing beyond the bench's own spread.

The table compares the single deck bench/delay_codes.sp of commit e2f0e66, with its hand-written trunk and pin clock loads, against the present bench, each from `signoff sim signoff/lichen_dq.toml delay --corner CORNER` (schematic). Processor time is user plus system time of the whole command, on a machine shared with 10 to 14 other ngspice runs, and the new bench ran two decks at once (DELAY_JOBS=2).

| Figure | tt old | tt new | slow old | slow new | fast old | fast new |
|---|---|---|---|---|---|---|
| delay_code0_ps | 311.447 | 311.698 | 431.956 | 431.955 | 232.387 | 233.158 |
| delay_code255_ps | 1867.8 | 1867.7 | 2684.6 | 2684.6 | 1355.3 | 1355.4 |
| range_ps | 1556.35 | 1556 | 2252.64 | 2252.64 | 1122.91 | 1122.24 |
| range_fall_ps | 1553.94 | 1554.11 | 2248.27 | 2248.38 | 1120.33 | 1120.37 |
| reversals | 0 | 0 | 0 | 0 | 0 | 0 |
| fine_step_ps | 20.5 | 19.3 | 22.1 | 22.11 | 21.6 | 22.4 |
| fine_ratio_min | 0.796829 | 0.806981 | 0.865184 | 0.865643 | 0.707713 | 0.696765 |
| fine_ratio_max | 0.835882 | 0.83874 | 0.900364 | 0.900646 | 0.760962 | 0.77924 |
| rise_fall_diff_max_ps | 3.99 | 3.87 | 3.9 | 4.06 | 3.6 | 3.71 |
| duty_error_max_ps | 5.66 | 5.8 | 5.78 | 7.1 | 6 | 9.75 |
| duty_error_highest_ps | 5.66 | 2.37 | 5.78 | 1.54 | 4.23 | 1.22 |
| duty_error_lowest_ps | -1.6 | -5.8 | -2.3 | -7.1 | -6 | -9.75 |
| duty_error_code0_ps | 2.631 | 0.855 | 4.326 | -0.488 | -1.612 | -3.768 |
| duty_error_code255_ps | 0.1 | -2.3 | -1 | -5.5 | -5.2 | -3.4 |
| processor time of the bench (s) | 687 | 1024 | 683 | 937 | 755 | 944 |
| processor time of the longest run (s) | 687 | 272 | 683 | 246 | 755 | 260 |
| wall time of the bench (min:s) | 12:33 | 11:56 | 12:38 | 10:10 | 15:19 | 11:03 |

The fixtures put four real rx_slicer on the pin's clocks, and CK1 now rises earlier against CK0, by 3.1 ps at tt, 4.7 ps at slow and 2.4 ps at fast on average over the codes. duty_error_max_ps at fast is 9.75 ps against its 10 ps row, at code 212. The same deck with an 8-pulse run-in read 10.3 ps at that code, and the duty error of single codes moves by up to 3 ps at fast between two such runs, so the row sits inside the bench's own spread. The st_delay delays move by up to 1.4 ps a code between the old and the new bench at tt and slow and by up to 3.6 ps at fast, the spread of two runs with a 20 ps time step, which is also why fine_ratio_max at fast moved by 0.018. The whole bench takes more processor time than the single deck, because the fixtures simulate four slicers and the three later decks each add a run-in, but no run takes more than 4.6 minutes.

## First edges

The first edges of a read must see the same path as the stream on which the strobe was centred. Three kinds of memory made them differ, and the path was first 48.1 ps off at tt, 94.5 ps at slow and 22.8 ps at fast.

The largest was the local supplies of st_delay, st_clkbuf and rx_deskew. Their bleeders stopped when GATE rose, but the cells draw nothing until the first edge reaches them, which is 0.4 to 3.3 ns later, so vl rose by up to 14 mV in st_delay and 26 mV in rx_deskew ahead of the first edge (code 255, tt). Each bleeder is now held on by a small dynamic node until the first edge reaches the part that it stands for (see the st_delay section of Clock cells for its legs). The rest is the bleeder's tracking of the running current over corners, which the stiffer supplies of st_delay (10 ohm), rx_deskew (55 ohm) and st_clkbuf (34 ohm) keep small. st_clkbuf also takes the trunk charge from its cap at every rising edge, which is why its cap is 30 pF.

The second was the idle plates of rx_deskew's second node, which made the first CK0 edge 15 to 25 ps late. They are tied to vl while the gate is closed (see the rx_deskew section of Clock cells). The third was the IB node of st_restore, decoupled as described above.

A hand-run copy of the deck with the stage outputs written out gives the split at code 255, as the first rising edge less the settled one. At fast, with the supplies as they are now but before the IB capacitor and the last bleeder trim, it was st_restore +4.8 ps, st_delay +4.7 ps, rx_deskew +2.8 ps and the rest within 0.5 ps. With the IB capacitor, a deck of rx_amp and st_restore alone with the same pads gave +0.8 ps for st_restore at fast.

## Bounce

Measured at CK0, with rx_deskew included, the path met the specification's 40 ps at tt with shift_pp_ps = 39.4 ps before the first-edge work, and now gives 41.2 ps, so the row is not met. Copies of the configuration with one change undone each gave 40.9 ps without the IB capacitor of st_restore, 40.9 ps with st_restore back on 101 ohm and 10 pF, 41.0 ps with rx_deskew back on 110 ohm and 8 pF, 41.3 ps with st_clkbuf back on 101 ohm and 10 pF, 40.4 ps with st_delay back on 33 ohm and 25 pF, and 41.6 ps with the st_delay entry PMOS back at 2.4 um (tt, schematic). No single change carries the 1.8 ps, and undoing the supplies would undo the first edges. Before the bleeders and matched cells the same figure read 43.5 ps at CKOUT, without rx_deskew. The data path under the same bounce moves by only 3.0 ps, so the strobe moves against the data by 39.0 ps. The row is set at the typical corner only. Most of the rise came with the reworked st_delay and rx_deskew. With the first versions of st_restore, st_gate and st_clkbuf around them, the same deck gives 40.2 ps, against 29.1 ps with the earlier st_delay. The new st_gate and st_clkbuf with the first st_restore give 40.6 ps, so the new st_restore adds about 3 ps.

Doubling the local-supply cap of st_restore to 20 pF (2 ns with the rppd) gave 43.1 ps, and doing the same in st_clkbuf gave 43.4 ps, so the local supplies are not where the extra shift enters. These four runs used copies of the configuration that point at the other cell versions (tt, schematic). Both cells now run from 34 ohm and 30 pF, which keeps the 1 ns time constant of the first versions.

The bounce waveform matters a great deal. An earlier version of the deck used independent uniform levels each UI, which have much more low-frequency content, and gave 92.7 ps (with st_restore on VDD). Another early version seeded the 16 PRBS7 pins with seeds that differed only in four bits. Their sum then stayed at 8 ones in most UIs, so the bounce was mostly one quiet level. The deck now draws the seeds at random.

With the first version of the cells, a hand-run copy of the deck with the stage outputs written out split the tt shift as st_restore 4.7 ps, the st_gate AND 4.4 ps, st_delay at mid code 26.6 ps and st_clkbuf 6.9 ps (peak to peak over 10 edges, each the shift of the output edge less that of the input edge). The stage shifts do not add, because each stage sees the 430 MHz ringing of the bump network at a different time. With st_restore on VDD directly, shift_pp_ps was 53.5 ps and its own stage moved by 19.7 ps, so st_restore keeps its local supply.

## Supply current

bench/strobe_power.sp runs the strobe path at 800 MHz with the gate open and mid code, each cell on its own quiet feed, and averages each feed over 10 ns (tt, schematic). It also prints the duty-cycle error of CKOUT (0.3 ps at tt), defined as in restore_duty.

| Cell | Current from VDD (uA) |
|---|---|
| rx_amp | 686 |
| st_restore | 305 |
| st_gate | 113 |
| st_delay | 550 |
| st_clkbuf | 214 |
| st_div | 72 |
| strobe path | 1942 |

At 1.2 V this is 2.3 mW, or 0.091 pJ/bit per pin over 16 pins at 1.6 Gb/s, against the 0.25 pJ/bit that the energy budget gives the strobe path, bias and VREF together. The IB diodes are counted in st_restore and rx_amp, and bias_gen and vref_gen are not in this figure. The st_delay figure is that of the version in the tree when the deck ran.
