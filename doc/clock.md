# Clock cells: st_delay, rx_deskew, rx_deser

The strobe is placed in the data eye by st_delay, fanned out by st_clkbuf, and fine-aligned per pin by rx_deskew, which also makes the two phase clocks CK0 and CK1. rx_deser stores the two half-rate decision streams by strobe count in a capture ring, and the logic reads it eight bits at a time on RCLK. All figures below are from the schematic.

| Cell | Ports | Topology | MOS count |
|---|---|---|---|
| st_delay | IN C0..C3 F0..F3 GATE OUT VDD VSS | two entry-point chains of cells of two equal NAND2 (four-cell steps on C2, C3, one-cell steps on C0, C1) with one-hot NAND entry gates, then a binary switched cap_cmim bank split over two RC nodes of opposite edge and an output inverter, all on a local supply (10 ohm rppd, 82 pF cap_cmim) with a bleeder leg for each part of the line, each held on after GATE rises until the first edge reaches its part | 245 |
| rx_deskew | CKIN CODE0..CODE4 GATE CK0 CK1 VDD VSS | small input inverter, two delay stages (inverter, 2 kohm rppd, switched cap_cmim bank) on nodes of opposite edge, restoring inverters, complementary outputs aligned by a weak cross-coupled pair, local supply (55 ohm rppd, 16 pF cap_cmim) with a bleeder held on until the first CKIN edge, idle plate ties on the second node | 41 |
| rx_deser | Y0 Y1 CK0 CK1 RSTB RCLK HSEL0 HSEL1 Q0..Q7 VDD VSS | two front flops on delayed clocks, a six-stage twisted-ring write pointer with a start flop, 24 keeper-held slots, a 3:1 group mux and eight output flops on RCLK | 662 |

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

analog/st_delay.sp writes each repeated cell once as a subcircuit ahead of st_delay: the delay cell (15 instances), the entry gate and the select NOR2 (8 each), the select complement (4), the chain merge (2), the bleeder leg (7, the chain b legs with a longer rppd and a narrower switch), the fine node (2) and the fine bit (4, sized by weight). The select switches of the legs, the local supply and the output wire stay in st_delay itself. The nets between the cells keep their names (ma3_0, da3_0, oa, ob, fx, fy and so on).

## rx_deskew

CKIN drives one small inverter (NMOS 0.5 um), because st_clkbuf drives 16 of them. Two delay stages follow. Each has a strong inverter (NMOS 2 um, PMOS 6 um, so that rising and falling nodes are about equally sensitive to a cap), an rppd of about 2 kohm and a bank of switched cap_cmim. The rppd makes most of the added delay an rppd-cap_cmim product, which moves less over corners than an inverter resistance (range ratio slow to fast 1.8 against about 2.5 for a cap behind an inverter).

Bits 0 and 1 sit on the first node only, so the LSB is one minimum cap_cmim (2.13 fF). Bits 2 to 4 are split between both nodes, which keeps the switched load on each node near 30 fF. The two nodes see opposite edges, so CK0 rise and fall get the same added delay. Two restoring inverters feed the second stage a sharp edge like the first. The outputs split after a restoring inverter. CK0 goes through two inverters, CK1 through a transmission gate and one inverter, and a weak cross-coupled inverter pair between the two middle nodes makes them cross together. CK0 to CKIN is about 490 ps at tt at code 0.

GATE is the pin's RSTB net, high while the strobe gate is open. While it is low an rppd and an NMOS switch draw about the running current of the cell at mid code from vl, so the first edges of a read see the supply of a stream. As in st_delay, the switch is held by a dynamic node that GATE low precharges and the first CKIN edge discharges, because the cell draws nothing between the opening of the gate and its first edge. The supply is 55 ohm and 16 pF, half the resistance of the first version, because the bleeder tracks the running current only to about 15 % over corners (weak at slow, strong at fast).

Note that dn2 rests high while the strobe is idle, so the plates of its unselected caps rest near VSS and are clamped by their switch junctions on the first falling edge of dn2 after idle. Without a cure the first CK0 rising edge of a read comes 15 to 25 ps late (strobe_first_edge at slow and fast). Weak PMOS keepers that hold those plates at vl, as in st_delay, cure it, but they load the idle caps while the strobe runs and raised the largest step at slow from 9.1 to 13.6 ps (deskew_codes). The cell therefore ties each unselected plate of dn2 to vl only while GATE is low, through two minimum PMOS in series (GATE and the code bit), which are off while the strobe runs. The GATE device sits at the plate, so a running plate sees one small junction. With 0.3 um ties and the code device at the plate, the extra junction cut the range at fast to 119.8 ps and raised the slow step to 11.3 ps.

A single-node version was tried to shorten this: the input inverter drives a strong inverter, an rppd and the whole 5-bit bank on one node, and the output split hangs on that node. It gave 300 ps at tt (a hand-run copy of deskew_codes over seven codes) and 229 ps at fast at code 0, a range of 129 and 127 ps at fast with steps up to 5.6 ps. At slow, though, its largest step was 11.5 ps (at code 7 to 8), its LSB fell from 9.6 to 4.5 ps along the codes, and CK0 and CK1 crossed up to 26.8 ps apart (deskew_codes, slow). Reaching 200 ps needs a faster split stage that does not load the delay node, which we have not found. That version is not kept.

## rx_deser

The ring holds 12 pairs, 24 positions in all. The decision of the k-th gated clock edge after RSTB rises (k = 0 the first CK0 rising edge, k = 1 the first CK1 rising edge after it, and so on) is stored at position k mod 24, and Q[b] is position 8*HSEL + b, loaded on the RCLK rising edge. A read of 16 bits with its framing offset fills positions 0 to 17, so the logic reads groups 0, 1 and 2 of it on three RCLK edges.

| HSEL | Q0..Q7 | Pairs |
|---|---|---|
| 0 | positions 0 to 7 | 0 to 3 |
| 1 | positions 8 to 15 | 4 to 7 |
| 2 (and 3) | positions 16 to 23 | 8 to 11 |

Each mux output Y holds its bit for only about one UI, so Y0 is stored on CK1 and Y1 on CK0, each by a front flop. At slow and -40 C the slice's CK to Y is longer than one UI less the flop's setup, so each front flop is clocked six gates after the other phase's edge. That puts the store about midway between the latest arrival of Y at slow and -40 C and its earliest change at fast, which comes when the other phase's decision re-selects the mux. The front flop alone samples about 87 ps before its clock edge at slow and -40 C and about 45 ps before it at fast (a data step swept against the clock in a copy of the ring, schematic), which is why the setup rows ask for more than the hold row. RSTB holds both store clocks low, so the front flops do not take the edges of a stopped strobe.

The write pointer is a six-stage twisted ring clocked by CK0. Its slave state changes on CK0 rising and its master state on CK0 falling. Every state is decoded from two adjacent stages, so a slot's write stack has three devices in series. Y0 of pair p is written while the master state is p + 1 and Y1 of pair p while the slave state is p + 1, each half a CK0 cycle after its front flop's store. With the window of the store's own state, a front flop's output settled only about 70 ps before the window closed at slow and -40 C, and deser_reads lost bits there. The slots are never cleared. Each holds its bit in an inverter and a weak keeper, which the write stack overrides at every corner.

Every pointer latch has a NAND or NOR in its loop, so RSTB clears it whatever CK0 does, and no device fights a clocked node. With RSTB low the pointer rests at pair 0. A start flop, also cleared by RSTB, holds stage 0 until the first CK0 rising edge after RSTB rises, so the first stored decision lands in position 0 whether the strobe rested high or low. While RSTB is low no write stack conducts: each front flop drives the stacks' NMOS through a NOR with RSTB's inverse and their PMOS through a NAND with RSTB, so both halves are off. The pointer takes its reset two inverters later than the data lines, because a clearing pointer passes through other pairs' states, and a live stack then stores the last bit over an unread one (the lane lost stream bit 230 at tt that way). So every position keeps its bit after the gate closes until the next read starts, except positions 22 and 23: the pointer rests in their states, and they take the front flops' outputs again from when RSTB rises until the pointer leaves its rest.

RSTB reaches only one inverter in the cell. An internal copy drives the store clocks and the data lines, and two more inverters the pointer's seven NAND and seven NOR inputs. RCLK drives eight master-slave output flops. Each slave takes its input from the master's inverter rather than from the master's store node, because at slow the store node, held only by a clocked inverter, shared its charge with the slave and Q settled about 0.5 ns after the edge.

Note that RSTB must stay high until the last CK1 edge of a read has stored bit 15, about 0.7 ns after that edge at slow. The rx_slice SR latches clear on the same RSTB.

## Benches

Every deck is run with `signoff sim CONFIG BENCH --corner CORNER`. The delay rows are from the bench in four decks with the shared fixtures (see Delay bench in Strobe path, which also gives the figures of the single deck before it). The deskew_codes rows are from the cell set with the first-edge bleeders, the stiffer supplies and the 2.25 um entry PMOS. The deser_codes and deser_reads figures at slow, slow -40 C and fast are from the CI run of commit cc6b358 (`signoff run`), with the ring of this revision; the tt column of deser_reads is from the first capture ring and was not rerun.

| Bench | Deck | Figure | fast | tt | slow |
|---|---|---|---|---|---|
| delay | bench/delay/run | delay_code0_ps (rise) | 233.2 | 311.7 | 432.0 |
| | | range_ps, range_fall_ps | 1122.2, 1120.4 | 1556.0, 1554.1 | 2252.6, 2248.4 |
| | | reversals | 0 | 0 | 0 |
| | | fine_step_ps | 22.4 | 19.3 | 22.1 |
| | | fine_ratio_min, fine_ratio_max | 0.697, 0.779 | 0.807, 0.839 | 0.866, 0.901 |
| | | rise_fall_diff_max_ps | 3.7 | 3.9 | 4.1 |
| | | duty_error_max_ps (lowest, highest) | 9.75 (-9.75, 1.2) | 5.8 (-5.8, 2.4) | 7.1 (-7.1, 1.5) |
| | | processor time of the longest of four runs (min) | 4.3 | 4.5 | 4.1 |
| deskew_codes | bench/deskew_codes.sp | delay_code0_ps | 355.4 | 481.6 | 662.3 |
| | | range_ps | 121.3 | 164.9 | 218.3 |
| | | step_max_ps | 5.40 | 7.14 | 9.17 |
| | | reversals | 0 | 0 | 0 |
| | | cross_skew_max_ps | 7.1 | 8.1 | 8.3 |
| deser_codes | bench/deser_codes.sp | errors (code 0, code 31), 48 bits each | 0, 0 | | 0, 0 |
| | | Q change after RCLK rising (ps, codes 0 and 31) | 191.6 | | 385.2 |
| | | Q stable before the next RCLK rising (ps, codes 0 and 31) | 4794 | | 4590 |
| | | deser_supply_ua (code 0, code 31) | 271.3, 271.2 | | 233.9, 234.3 |

The delay bench runs the whole strobe path: the DQS pads from 40 ohm DRAM drivers with 100 ps edges, two rx_term, rx_amp and st_restore biased from bias_gen as in the lane, the GATED output stage of st_gate, st_delay, st_clkbuf, and one rx_deskew at mid code with the pin's clock and gate loads and the other 15 pins from bench/fixtures.sp. It walks the codes in four decks of four coarse codes side by side (see Delay bench in Strobe path). The strobe runs without a break through each deck, so the local supplies stay at their running level, and one DQS pulse carries each code. The code lines come from 1 kohm sources with 40 fF of wire, so a bit moves in about 100 ps like a register output.

Within a coarse code the fine code changes between two pulses while the fine bank is quiet, at a time taken from the delay of the pulse two before. A fine bit that turns off there leaves its plate at VSS while its node is high, and the switch junction clamps it on the next edge. In a first cut that made the rise steps read 9.2 ps and then 1.0 ps around code 8 at tt, so the pulse after a change to an even fine code is not measured. A coarse code changes only once the last pulse of the coarse code before has left st_delay, in the low half of GATED. The pulses that enter before the change may be cut, and one more lets vl settle, so none of them is measured. The deck then finds the st_delay output edges of each code from the delay of the code before, and then CK0 and CK1. It prints the st_delay figures and duty_error_max_ps, the largest |CK1 rising - CK0 rising - 625 ps| over the 256 codes.

As a single deck over all codes a run took 5.6 to 6.9 min of CPU a corner with the first cells of this table, and 11 to 12.6 min with the present cells, against 15 min at fast and tt and 20 to 30 min at slow for the first version, which waited for each pulse to leave the whole path before setting the next code. Note that the time step matters here. In hand-run copies of the deck over the first 48 codes at tt (schematic), a 50 ps maximum step instead of 20 ps moved the delays by up to 13 ps. Against a 5 ps step, the 20 ps step was within 5.3 ps in delay and 1.8 ps in a step, and trtol = 20 saved a third of the CPU time but was 2.3 ps off in a step. The smallest fine step at fast is 1.7 ps, so the deck keeps the 20 ps step and the default tolerances. The first try measured each code in its own transient from rest, and the result moved by 10 to 20 ps between the first and the fourth edge as the local supplies settled.

Note that the duty error carries every block's own, and the entry PMOS of st_delay sets the balance of the whole path because it moves every corner alike. With the entry at 2.4 um and the present st_restore, st_clkbuf and rx_deskew, the path sat between -9.5 and -1.4 ps at slow and between -9.7 and -1.6 ps at fast. With 2.25 um it sat between -2.3 and 5.8 ps at slow and between -6.0 and 4.2 ps at fast with the bench's first hand-written pin clock loads, and with the four real rx_slicer of the fixtures it sits between -7.1 and 1.5 ps at slow and between -9.75 and 1.2 ps at fast, so the strobe_duty row has almost no margin left at fast. The first version of the path sat between -14.8 and -2.2 ps at fast.

deskew_codes drives rx_deskew from the real st_clkbuf, with the other 15 pins on the trunk and GATE, and loads its outputs with the pin's clock and GATE loads (two real rx_slicer a phase and the capture ring's clock inputs), all from bench/fixtures.sp. It loops over the 32 codes and measures the third edges of each sense.

deser_codes runs st_clkbuf and rx_deskew (all code bits tied together, 0 or 31) with the slice's clock and RSTB loads and the other 15 pins on the trunk, and rx_deser, with st_div on its own CK800 source and clock driver. RSTB rises at 3.1 ns and the strobe then runs without a break, so the ring wraps. Y0 and Y1 carry PRBS7 (even bits on phase 0, odd on phase 1) from 200 ohm sources with 50 ps edges. Each bit turns valid tcy after its own clock edge and turns to its complement one UI later, as a re-selected mux output would, so a store on the wrong edge reads the complement. tcy is 229, 362 and 532 ps at fast, tt and slow, close to the slice's CK to Y at 35 mV of overdrive (254, 362 and 538 ps, the slow value being the one at -40 C, slice_ck_to_y). HSEL steps through groups 0, 1 and 2 once per RCLK cycle from 14.5 ns, when each group read is in the middle of the time it holds still. Q is read 1 ns after each RCLK rising edge, the best of eight word alignments is taken, and six words (48 bits) are compared.

deser_reads runs two isolated BL16 reads through bias_gen, vref_gen, rx_term and rx_amp from a 40 ohm DQ source, the neutralising cap and OUTN dummies of rx_pin, rx_slice with its thresholds on hold caps, rx_deskew at mid code behind st_clkbuf with the other 15 pins on the trunk and GATE, and the ring, with st_div on CK800. Read 1 swings the pad to vddq, except three bits halfway between the thresholds, each a 1 after a 0 and before a 1, whose mux output is re-selected one UI later. That gives the earliest change of Y after a store. Read 2 sits 50 mV beyond the threshold in use at OUTP (source levels from a DC sweep), so its Y edges come late. Between the reads the gate closes with the strobe resting high, the strobe drops while the gate is closed, and the gate opens again with the strobe low. The logic steps HSEL through groups 0, 1 and 2 once per RCLK cycle, and every bit of both reads is compared on Q, so a bit that never reaches Q is an error. The deck also prints the setup and hold of the front flops, worst over the data bits, and the static supply of the slice and ring with the gate closed, between RCLK edges.

| Figure (deser_reads) | fast | tt | slow | slow, -40 C |
|---|---|---|---|---|
| errors (32 bits) | 0 | 0 | 0 | 0 |
| capture_setup_ps | 460.9 | 388.0 | 287.7 | 247.1 |
| capture_hold_ps | 274.2 | 388.4 | 544.3 | 577.9 |
| idle_ua | 4.75 | 0.51 | 8.22 | 1.95 |
| closed_rclk_cycle_ua | 31.5 | 40.1 | 43.6 | 37.6 |

The idle figure is the larger of the gap between the reads (15 to 15.4 ns, as the strobe drops behind the closed gate) and the time after read 2. With the gate closed the read port still switches on RCLK, which closed_rclk_cycle_ua shows over one RCLK cycle. With 35 mV in read 2 the untrimmed slicers decided its first bit wrong at fast, and with a 0.9 kohm source in place of rx_amp, slicer kickback of about 75 mV on OUTP flipped some bits at slow and fast, so the deck keeps the real amplifier and 50 mV.

slice_011 stores its 20 bits in the ring and reads them from the slot stores at the end of the run. It gave 0 errors at slow (CK to Y 464.6 ps), slow -40 C (481.3 ps) and fast (244.5 ps).

## Supply current

The st_delay current at tt has not been remeasured. rx_deskew is unchanged (262 to 299 uA at tt with its loads, deskew_codes). The capture ring takes 233.9 uA at slow and 271.3 uA at fast on a running strobe (deser_codes, codes 0 and 31 within 0.5 uA), against 227.4 and 265.3 uA before its data lines were split and 195.5 and 227.8 uA for the first rx_deser. With the gate closed the slice and ring draw at most 8.2 uA (slow, in the gap between the reads) plus 31 to 44 uA of read-port switching on RCLK (deser_reads).
