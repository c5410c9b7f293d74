# Clock cells: st_delay, rx_deskew, rx_deser

The strobe is placed in the data eye by st_delay, fanned out by st_clkbuf, and fine-aligned per pin by rx_deskew, which also makes the two phase clocks CK0 and CK1. rx_deser turns the two half-rate decision streams into an 8-bit word once per RCLK cycle. All figures below are from the schematic.

| Cell | Ports | Topology | MOS count |
|---|---|---|---|
| st_delay | IN C0..C3 F0..F3 GATE OUT VDD VSS | two entry-point chains of cells of two equal NAND2 (four-cell steps on C2, C3, one-cell steps on C0, C1) with one-hot NAND entry gates, then a binary switched cap_cmim bank split over two RC nodes of opposite edge and an output inverter, all on a local supply (10 ohm rppd, 82 pF cap_cmim) with a bleeder leg for each part of the line, each held on after GATE rises until the first edge reaches its part | 245 |
| rx_deskew | CKIN CODE0..CODE4 GATE CK0 CK1 VDD VSS | small input inverter, two delay stages (inverter, 2 kohm rppd, switched cap_cmim bank) on nodes of opposite edge, restoring inverters, complementary outputs aligned by a weak cross-coupled pair, local supply (55 ohm rppd, 16 pF cap_cmim) with a bleeder held on until the first CKIN edge, idle plate ties on the second node | 41 |
| rx_deser | Y0 Y1 CK0 CK1 RCLK RSTB Q0..Q7 VDD VSS | clock buffers, two 4-bit shift registers of true single-phase clock flops with clear, an RCLK synchroniser on CK1 that opens a load window, and eight clocked-inverter output latches | 204 |

## Why the strobe path had to get shorter

Bit 0 of a read is sampled only if the strobe delay that puts CK0 on the data eye can be reached from one of the two preamble edges before the data. That needs the whole strobe path at st_delay code 0 and rx_deskew code 0 to be clearly shorter than the launch-to-eye time plus 2 UI (2.80 ns at tt). The channel alone takes about 1.19 ns, so the CMOS part of the path has to stay near 1.1 ns at tt and scale to slow. The first cut spent 669 ps in st_delay and about 490 ps in rx_deskew at code 0. st_delay was redrawn for a short code-0 path (220 ps at tt). A single-node rx_deskew reached 300 ps at tt but broke the step and crossing limits at slow (see below), so rx_deskew is still the first cut. With st_delay alone the path at code 0 shortens by about 450 ps at tt, to about 2.55 ns, which is at the limit rather than clearly below it.

## Delay table

bench/sweeps/delay_inv.sp measures a kit inverter (PMOS twice the NMOS) at NMOS widths of 0.5, 1 and 2 um, at fan-out 1, 2 and 4 and with about 10 and 20 fF of cap_cmim on top of fan-out 1. It prints tpd (mean of both edges) and each edge. The table was run with `signoff sim CONFIG delay_inv --corner tt,slow,fast` (CONFIG being a configuration that lists the bench).

| tpd (ps), NMOS 1 um | FO1 | FO2 | FO4 | FO1 + 10 fF | FO1 + 20 fF |
|---|---|---|---|---|---|
| fast | 19.1 | 24.8 | 35.8 | 30.9 | 41.5 |
| tt | 26.1 | 33.6 | 48.3 | 44.3 | 60.8 |
| slow | 36.6 | 47.0 | 67.4 | 65.4 | 91.8 |

Gate-load delay grows about 1.9 times from fast to slow, while the delay added by a cap_cmim grows about 2.5 times, because the cap_cmim itself is 10 % larger at slow and 10 % smaller at fast. An rppd in series pulls the growth of a switched-cap delay down, which both delay cells use.

## st_delay

The line is two entry-point chains in series. A chain is a row of cells, and each cell is two equal NAND2 gates, each loaded by the same cap_cmim. The edge enters at the one selected entry gate and passes every cell between that entry and the chain output, so code 0 passes no cell at all. Chain a (C2, C3) has entries 4, 8 and 12 cells from its output, chain b (C0, C1) entries 1, 2 and 3 cells, so the coarse delay is 4 * C_hi + C_lo cells, which is 16 * C + F in steps of one cell.

The second NAND2 of a cell has its other input tied high, so it is the same gate as the first with the same load. A rising edge at a cell input passes the pull-down of the first gate and the pull-up of the second, and a falling edge the pull-up of the first and the pull-down of the second. Both edges therefore see the same devices in every cell, and the difference between rising and falling delay does not grow with code. In the first cut the cell was a NAND2 and an inverter, and the falling edge fell 21.6 ps behind the rising one at code 0 and the gap grew along the line (88 ps at slow at the top code).

Each entry is a NAND2 of the chain input (IN, or the output of chain a) and a static one-hot select from a NOR2 on C and its complement. An unselected entry holds its output high, and the unselected cells above the selected entry hold their nodes at a constant level, so no idle tap moves while the edge passes. The entry gates and the output merges form fixed pairs of their own. Their PMOS width (2.25 um on the chain input and 2.4 um on the select, against 2 um NMOS in series) sets the rise-fall balance of the path at code 0, and 1 um of it moves that balance by about 35 ps, at every corner alike. Narrowing the input PMOS from 2.4 to 2.25 um moved the duty error of the whole strobe path by about 8 ps at both slow and fast (delay bench).

The fine bank is split over two RC nodes of opposite edge. The merge of chain b drives fx through an rppd, an inverter drives fy through an equal rppd, and a second equal inverter drives OUT. Every F bit has the same cap_cmim on fx and on fy. A rising edge charges fx and discharges fy, a falling edge does the opposite, and both nodes are received by equal inverters, so a fine step delays both edges alike. With the bank on one node, a receiver trip point only 3 % off the middle would give about 0.1 RC of rise-fall difference at full scale. fy rests high while the strobe is idle, so the plates of its unselected caps are held at vl by weak PMOS keepers. Left to the junction of their switch, they rest near VSS and are clamped on the first falling edge after idle, which slowed that one edge.

The local supply is a 10 ohm rppd and an 82 pF cap_cmim (0.8 ns). While the gate is closed a bleeder draws about the running current, so vl rests where it runs. The running current grows with the coarse code (about 165 uA at code 0 and 720 uA at code 255 at tt), so the bleeder has one leg for the entries, merges and fine stage, one for each four-cell segment of chain a and one for each cell of chain b. A leg draws only while its part is in the path (decoded from C), and each is an rppd and an NMOS switch.

The switch of each leg is held by a small dynamic node. GATE low precharges it, and the first rising edge at the first cell of the part discharges it, so a leg stays on after the gate opens until the first edge of the read reaches its part. The first version turned the whole bleeder off with GATE. The line then drew nothing until the edge arrived, vl rose by up to 14 mV while the first edge was still in the line, and the first edges at code 255 came 47 ps early at tt (strobe_first_edge). With the legs handed over piece by piece, that part of the error is about 1 ps.

What is left is the tracking of rppd legs against a switched-capacitor current over corners. At code 255 the bleeder is about 5 % weak at slow and a little strong at fast, and the line moves by about 3 ps/mV at slow. This is why the supply is 10 ohm rather than the 33 ohm of the first version: the same current error gives a third of the voltage. The time constant is kept at 0.8 ns, so the bounce filtering is unchanged.

Two sizing rules from the first cut still hold:
- The cell PMOS are wider than 2:1 (3 um against two 2 um NMOS in series), so the coarse step and the fine full scale are alike on both edges.
- The fine full scale tracks the coarse step because the fine delay is mostly an rppd-cap_cmim product. The fine bank is sized for a ratio between about 0.8 (fast) and 0.9 (slow).

The step between codes 16C+15 and 16C+16 is the coarse step less the fine full scale, so fine_step_ps is set by it and not by the fine LSB.

## rx_deskew

CKIN drives one small inverter (NMOS 0.5 um), because st_clkbuf drives 16 of them. Two delay stages follow. Each has a strong inverter (NMOS 2 um, PMOS 6 um, so that rising and falling nodes are about equally sensitive to a cap), an rppd of about 2 kohm and a bank of switched cap_cmim. The rppd makes most of the added delay an rppd-cap_cmim product, which moves less over corners than an inverter resistance (range ratio slow to fast 1.8 against about 2.5 for a cap behind an inverter).

Bits 0 and 1 sit on the first node only, so the LSB is one minimum cap_cmim (2.13 fF). Bits 2 to 4 are split between both nodes, which keeps the switched load on each node near 30 fF. The two nodes see opposite edges, so CK0 rise and fall get the same added delay. Two restoring inverters feed the second stage a sharp edge like the first. The outputs split after a restoring inverter. CK0 goes through two inverters, CK1 through a transmission gate and one inverter, and a weak cross-coupled inverter pair between the two middle nodes makes them cross together. CK0 to CKIN is about 490 ps at tt at code 0.

GATE is the pin's RSTB net, high while the strobe gate is open. While it is low an rppd and an NMOS switch draw about the running current of the cell at mid code from vl, so the first edges of a read see the supply of a stream. As in st_delay, the switch is held by a dynamic node that GATE low precharges and the first CKIN edge discharges, because the cell draws nothing between the opening of the gate and its first edge. The supply is 55 ohm and 16 pF, half the resistance of the first version, because the bleeder tracks the running current only to about 15 % over corners (weak at slow, strong at fast).

Note that dn2 rests high while the strobe is idle, so the plates of its unselected caps rest near VSS and are clamped by their switch junctions on the first falling edge of dn2 after idle. Without a cure the first CK0 rising edge of a read comes 15 to 25 ps late (strobe_first_edge at slow and fast). Weak PMOS keepers that hold those plates at vl, as in st_delay, cure it, but they load the idle caps while the strobe runs and raised the largest step at slow from 9.1 to 13.6 ps (deskew_codes). The cell therefore ties each unselected plate of dn2 to vl only while GATE is low, through two minimum PMOS in series (GATE and the code bit), which are off while the strobe runs. The GATE device sits at the plate, so a running plate sees one small junction. With 0.3 um ties and the code device at the plate, the extra junction cut the range at fast to 119.8 ps and raised the slow step to 11.3 ps.

A single-node version was tried to shorten this: the input inverter drives a strong inverter, an rppd and the whole 5-bit bank on one node, and the output split hangs on that node. It gave 300 ps at tt (a hand-run copy of deskew_codes over seven codes) and 229 ps at fast at code 0, a range of 129 and 127 ps at fast with steps up to 5.6 ps. At slow, though, its largest step was 11.5 ps (at code 7 to 8), its LSB fell from 9.6 to 4.5 ps along the codes, and CK0 and CK1 crossed up to 26.8 ps apart (deskew_codes, slow). Reaching 200 ps needs a faster split stage that does not load the delay node, which we have not found. That version is not kept.

## rx_deser

Y0 is captured on CK1 rising and Y1 on CK0 rising, because each mux output holds its bit for only about one UI (the other phase changes SEL). The capture flop is the first of a 4-bit shift register per phase, clocked by the capturing clock.

| Q | Source |
|---|---|
| Q0, Q2, Q4, Q6 | phase-0 register, oldest to newest |
| Q1, Q3, Q5, Q7 | phase-1 register, oldest to newest |

Every flop is a true single-phase clock (TSPC) flop of nine transistors with two more for the clear. RSTB low pulls the first-stage node low and the output node high, which clears the flop whatever its clock does (the clocks stop with CK0 low and CK1 high while the gate is closed). An inverter after each flop makes the register non-inverting and keeps the next flop's input static. The first flop of each register has a wider first stage, because at slow Y0 reaches the CK1 flop only about 60 ps before its edge.

RCLK comes from st_div, which is clocked by the st_clkbuf output ahead of rx_deskew, so the pin clocks move against RCLK by the deskew range. We retime the load inside the cell. Two flops on CK1 sample RCLK, and their AND is high for the one CK1 cycle after the edge that first sees RCLK high. A NOR with CK1 turns it into a load window, the CK1 low half of that cycle, during which the eight output latches are open. The phase-1 register changes at the CK0 rising edge in the middle of the window and has half a period to settle before it closes. The phase-0 register changes a flop delay after the CK1 rising edge that closes the window, while the window closes one gate after that edge, so the latches hold the values from the edge before. The output latch is a clocked inverter and an inverter, cleared by a PMOS on its store node while RSTB is low, when the window is also shut.

The word content is the same as in the first cut, which loaded a flop register on the CK1 edge that now closes the window. Q changes once per RCLK cycle, in the CK1 low half after the first CK1 rising edge that sees RCLK high.

## Benches

Every deck is run with `signoff sim CONFIG BENCH --corner CORNER`. The delay and deskew_codes rows are from the cell set with the first-edge bleeders, the stiffer supplies and the 2.25 um entry PMOS. deser_codes was not rerun with it.

| Bench | Deck | Figure | fast | tt | slow |
|---|---|---|---|---|---|
| delay | bench/delay_codes.sp | delay_code0_ps (rise) | 232.4 | 311.4 | 432.0 |
| | | range_ps, range_fall_ps | 1122.9, 1120.3 | 1556.4, 1553.9 | 2252.6, 2248.3 |
| | | reversals | 0 | 0 | 0 |
| | | fine_step_ps | 21.6 | 20.5 | 22.1 |
| | | fine_ratio_min, fine_ratio_max | 0.708, 0.761 | 0.797, 0.836 | 0.865, 0.900 |
| | | rise_fall_diff_max_ps | 3.6 | 4.0 | 3.9 |
| | | duty_error_max_ps (lowest, highest) | 6.0 (-6.0, 4.2) | 5.7 (-1.6, 5.7) | 5.8 (-2.3, 5.8) |
| | | CPU time of the run (min) | 6.9 | 5.6 | 6.2 |
| deskew_codes | bench/deskew_codes.sp | delay_code0_ps | 355.4 | 481.6 | 662.3 |
| | | range_ps | 121.3 | 164.9 | 218.3 |
| | | step_max_ps | 5.40 | 7.14 | 9.17 |
| | | reversals | 0 | 0 | 0 |
| | | cross_skew_max_ps | 7.1 | 8.1 | 8.3 |
| deser_codes | bench/deser_codes.sp | errors (code 0, code 31), 48 bits each | 0, 0 | | 0, 0 |
| | | Q stable after RCLK rising (ps, code 0, code 31) | 1574, 1698 | | 1848, 2074 |
| | | Q stable before RCLK rising (ps, code 0, code 31) | 3393, 3269 | | 3073, 2846 |
| | | deser_supply_ua | 227.8 | | 195.5 |

delay_codes runs the whole strobe path: the DQS pads from 40 ohm DRAM drivers with 100 ps edges, two rx_term, rx_amp and st_restore biased from bias_gen as in the lane, the GATED output stage of st_gate, st_delay, st_clkbuf, and one rx_deskew at mid code with the clock inputs of two rx_slicer and of rx_deser on each phase, and the input stages of the other 15 pins on the trunk. The strobe runs without a break through one transient, so the local supplies stay at their running level, and one DQS pulse carries each code. The code lines come from 1 kohm sources with 40 fF of wire, so a bit moves in about 100 ps like a register output.

Within a coarse code the fine code changes between two pulses while the fine bank is quiet, at a time taken from the delay of the pulse two before. A fine bit that turns off there leaves its plate at VSS while its node is high, and the switch junction clamps it on the next edge. In a first cut that made the rise steps read 9.2 ps and then 1.0 ps around code 8 at tt, so the pulse after a change to an even fine code is not measured. A coarse code changes only once the last pulse of the coarse code before has left st_delay, in the low half of GATED. The pulses that enter before the change may be cut, and one more lets vl settle, so none of them is measured. The deck then finds the st_delay output edges of each code from the delay of the code before, and then CK0 and CK1. It prints the st_delay figures and duty_error_max_ps, the largest |CK1 rising - CK0 rising - 625 ps| over the 256 codes.

A run takes 5.6 to 6.9 min of CPU a corner (table below), against 15 min at fast and tt and 20 to 30 min at slow for the first version, which waited for each pulse to leave the whole path before setting the next code. Note that the time step matters here. In hand-run copies of the deck over the first 48 codes at tt (schematic), a 50 ps maximum step instead of 20 ps moved the delays by up to 13 ps. Against a 5 ps step, the 20 ps step was within 5.3 ps in delay and 1.8 ps in a step, and trtol = 20 saved a third of the CPU time but was 2.3 ps off in a step. The smallest fine step at fast is 1.7 ps, so the deck keeps the 20 ps step and the default tolerances. The first try measured each code in its own transient from rest, and the result moved by 10 to 20 ps between the first and the fourth edge as the local supplies settled.

Note that the duty error carries every block's own, and the entry PMOS of st_delay sets the balance of the whole path because it moves every corner alike. With the entry at 2.4 um and the present st_restore, st_clkbuf and rx_deskew, the path sat between -9.5 and -1.4 ps at slow and between -9.7 and -1.6 ps at fast. With 2.25 um it sits between -2.3 and 5.8 ps at slow and between -6.0 and 4.2 ps at fast. The first version of the path sat between -14.8 and -2.2 ps at fast.

deskew_codes drives rx_deskew from the real st_clkbuf, with the other 15 rx_deskew inputs lumped as one inverter, and loads each output with two real rx_slicer and an inverter like the first-cut rx_deser clock input. It loops over the 32 codes and measures the third edges of each sense.

deser_codes runs st_clkbuf, st_div, rx_deskew (all code bits tied together, 0 or 31) with its slicer loads, and rx_deser. RSTB rises at 3 ns. Y0 and Y1 carry PRBS7 (even bits on phase 0, odd on phase 1) from 200 ohm sources with 50 ps edges. Each bit turns valid tcy after its own clock edge and turns to its complement one UI later, as a re-selected mux output would, so a capture on the wrong edge reads the complement. tcy is 190 and 260 ps at fast and tt, and 566 ps at slow, the longest slice CK-to-Y delay seen in the lane. Q is sampled at each RCLK rising edge as the FIFO does, the best of eight word alignments is taken, and six words (48 bits) are compared after the first.

## Supply current

The st_delay current at tt has not been remeasured. rx_deskew is unchanged (262 to 299 uA at tt with its loads, deskew_codes). The new rx_deser takes 195.5 uA at slow and 227.8 uA at fast (deser_codes), against 207 uA for the first cut at tt, because its output stage is eight latches opened once per RCLK cycle instead of eight flops clocked every CK1 cycle.
