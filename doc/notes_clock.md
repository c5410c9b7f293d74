# Clock cells: st_delay, rx_deskew, rx_deser

The strobe is placed in the data eye by st_delay, fanned out by st_clkbuf, and fine-aligned per pin by rx_deskew, which also makes the two phase clocks CK0 and CK1. rx_deser turns the two half-rate decision streams into an 8-bit word once per RCLK cycle. All figures below are from the schematic.

| Cell | Ports | Topology |
|---|---|---|
| st_delay | IN C0..C3 F0..F3 OUT VDD VSS | input inverter, 16 coarse inverter pairs with a fixed cap_cmim on every node, 16 tap buffers, balanced 16:1 transmission-gate mux, two fine stages (inverter, rppd, binary cap_cmim bank), output driver, all on a local supply (33 ohm rppd, 25 pF cap_cmim) |
| rx_deskew | CKIN CODE0..CODE4 CK0 CK1 VDD VSS | small input inverter, two delay stages (inverter, 2 kohm rppd, switched cap_cmim bank) on nodes of opposite edge, restoring inverters, complementary outputs aligned by a weak cross-coupled pair, local supply (110 ohm rppd, 8 pF cap_cmim) |
| rx_deser | Y0 Y1 CK0 CK1 RCLK RSTB Q0..Q7 VDD VSS | clock buffers, two 4-bit shift registers of static transmission-gate flops with clear, an RCLK synchroniser on CK1 that makes a one-cycle load pulse, and an 8-bit output register with load muxes |

## Delay table

bench/sweeps/delay_inv.sp measures a kit inverter (PMOS twice the NMOS) at NMOS widths of 0.5, 1 and 2 um, at fan-out 1, 2 and 4 and with about 10 and 20 fF of cap_cmim on top of fan-out 1. It prints tpd (mean of both edges) and each edge. The table was run with `signoff sim CONFIG delay_inv --corner tt,slow,fast` (CONFIG being a configuration that lists the bench).

| tpd (ps), NMOS 1 um | FO1 | FO2 | FO4 | FO1 + 10 fF | FO1 + 20 fF |
|---|---|---|---|---|---|
| fast | 19.1 | 24.8 | 35.8 | 30.9 | 41.5 |
| tt | 26.1 | 33.6 | 48.3 | 44.3 | 60.8 |
| slow | 36.6 | 47.0 | 67.4 | 65.4 | 91.8 |

The table sets the main rule for both delay cells. Gate-load delay grows about 1.9 times from fast to slow, while the delay added by a cap_cmim grows about 2.5 times, because the cap_cmim itself is 10 % larger at slow and 10 % smaller at fast. A delay that is mostly a cap_cmim behind an inverter therefore grows more over corners than a plain inverter chain, and an rppd in series pulls the growth down (the rppd also moves by 10 % either way, but its temperature coefficient is small).

## st_delay

The coarse line is 16 identical inverter pairs (NMOS 1.5 um, PMOS 3 um). Every node carries a 9.6 fF cap_cmim through an always-on NMOS, the same structure as a fine step, so that most of the coarse step is cap_cmim delay, like the fine steps. Each tap drives a tap buffer, and each inner node drives a dummy of the same size, so both edges see the same load. The last tap drives a dummy next stage.

The mux is a balanced tree: two levels of transmission gates (C0, C1), an inverter, two more levels (C2, C3) and an inverter. Every tap passes the same devices in the same order, and every node in the tree joins exactly two gates, so the mux delay is the same for every code by construction. The mux sits between the coarse line and the fine stages, so the fine loads never load a tap.

The fine stages are two inverters (NMOS 2.8 um) that each drive a 490 ohm rppd into a binary bank of 2.13, 4.26, 8.52 and 17.0 fF (F0 to F3), switched to VSS by NMOS whose width follows the weight. The LSB is a minimum cap_cmim. The two banks sit on nodes of opposite edge, so both strobe edges get the same added delay.

The fine full scale must stay between 0.8 and 0.95 of a coarse step at every corner. With plain inverters driving the fine banks it was 0.90 at fast and 1.05 at slow (a reversal at code 15 to 16), since the fine steps are pure cap_cmim delay and the coarse step is only partly so. The rppd in series gives the fine delay a part that moves less over corners. In a ten-code check on the second edge (codes 0, 1, 15, 16, 17, 127, 128, 240, 254, 255) the ratio of the first coarse step became 0.87 at fast and 0.84 at slow on the rising edge, 0.88 and 0.86 on the falling edge.

The full 256-code run at fast shows that the coarse step is not the same at every tap. It ranges from 63.4 ps (C = 3 to 4) to 73.7 ps, and the short steps come where C1, C2 or C3 change. An unselected tap couples into the selected path through the off transmission gates, and whether its edge comes before or after the selected one depends on the code. The balanced tree removes the static part of the code dependence but not this dynamic part. With the fine full scale near 62 ps at fast, the step at code 63 to 64 keeps only about 1 ps. The next cut should gate each tap before the tree (one-hot select into NAND gates), so that an unselected tap cannot move the selected node.

The remaining step between codes 16C+15 and 16C+16 is the coarse step less the fine full scale, about 0.15 of a coarse step (about 24 ps at slow). That step, not the fine LSB, sets fine_step_ps. A step of 10 ps at slow would need the ratio at 0.94 or more at slow while it stays at or below 0.95 everywhere, with coarse steps along the line that differ by a few percent. We kept the ratio near 0.85 so that no code reverses, and the stretch row is not met.

## rx_deskew

CKIN drives one small inverter (NMOS 0.5 um), because st_clkbuf drives 16 of them. Two delay stages follow. Each has a strong inverter (NMOS 2 um, PMOS 6 um, so that rising and falling nodes are about equally sensitive to a cap), an rppd of about 2 kohm and a bank of switched cap_cmim. The rppd makes most of the added delay an rppd-cap_cmim product, which moves less over corners than an inverter resistance (range ratio slow to fast 1.8 against about 2.5 for a cap behind an inverter).

Bits 0 and 1 sit on the first node only, so the LSB is one minimum cap_cmim (2.13 fF). Bits 2 to 4 are split between both nodes, which keeps the switched load on each node near 30 fF, so an edge has time to settle within half a period. The two nodes see opposite edges, so CK0 rise and fall get the same added delay. Two restoring inverters feed the second stage a sharp edge like the first. With the second stage driven from the slow first node, a cap on the second node added 25 to 45 % more delay than on the first. The caps of bits 2 to 4 were then trimmed from the weights read at slow.

The outputs split after a restoring inverter. CK0 goes through two inverters, CK1 through a transmission gate and one inverter, and a weak cross-coupled inverter pair between the two middle nodes makes them cross together. Each output drives two rx_slicer CK inputs, one rx_deser clock input and 10 fF of wire.

## rx_deser

Y0 is captured on CK1 rising and Y1 on CK0 rising, because each mux output holds its bit for only about one UI (the other phase changes SEL). The capture flop is the first of a 4-bit shift register per phase, clocked by the capturing clock. At a CK1 edge the phase-0 register holds the bits decided by CK0 at T - 1875 ps and earlier, and the phase-1 register those decided by CK1 at T - 1250 ps and earlier, so (Q6, Q7) is always one even-odd pair and (Q0, Q1) the oldest.

| Q | Source |
|---|---|
| Q0, Q2, Q4, Q6 | phase-0 register, oldest to newest |
| Q1, Q3, Q5, Q7 | phase-1 register, oldest to newest |

RCLK comes from st_div, which is clocked by the st_clkbuf output ahead of rx_deskew, so the pin clocks move against RCLK by the deskew range (224 ps at slow). We retime the load inside the cell. RCLK is sampled by CK1, whose rising edges lie half a period from the CK0 edges that RCLK follows. Two flops on CK1 make a load pulse one CK1 cycle long, and the output register (also on CK1) loads on the next CK1 edge. The phase-1 register changes on CK0, half a period away from that edge, and the phase-0 register shifts on the same edge as the load, which is an ordinary register-to-register transfer.

The load needs RCLK's edges more than a flop setup and hold away from CK1 rising edges at every code. With st_div's CKIN-to-RCLK delay of about 390 ps at tt and the deskew delay of 490 to 660 ps at tt (code 0 to 31), RCLK changes 100 to 270 ps before a CK0 rising edge, which is 350 ps or more from any CK1 rising edge. A change to st_div or rx_deskew that moves RCLK by more than about 300 ps against CK0 must be checked against this.

Q changes once per RCLK cycle, on the second CK1 rising edge after RCLK rises. The window around RCLK rising in which Q is stable is given in the table below (deser_codes). RSTB low clears every flop (Q = 0) whatever the clocks do.

## Benches

Every deck is run from /work/main with `signoff sim CONFIG BENCH --corner CORNER`.

| Bench | Deck | Figure | fast | tt | slow |
|---|---|---|---|---|---|
| delay_codes (first edge from rest, see below) | bench/delay_codes.sp | range_ps | 1109.3 | | not run |
| | | reversals | 0 | | not run |
| | | fine_step_ps | 20.1 | | not run |
| | | fine_ratio_min, fine_ratio_max | 0.727, 0.841 | | not run |
| ten-code check (second edge) | not kept in the project | first coarse step, fine full scale (ps, rising) | 72.4, 62.7 | 106.1, 91.1 | 157.1, 132.0 |
| | | same, falling edge | 71.1, 62.3 | 99.5, 89.3 | 150.5, 129.9 |
| | | delay at code 0 and 255 (ps) | 495, 1632 | 692, 2337 | 980, 3398 |
| deskew_codes | bench/deskew_codes.sp | range_ps (rise, fall) | 123.6, 123.7 | 169.0, 169.0 | 223.7, 224.7 |
| | | step_max_ps | 5.32 | 7.06 | 9.07 |
| | | reversals | 0 | 0 | 0 |
| | | cross_skew_max_ps | 6.0 | 6.5 | 5.9 |
| deser_codes | bench/deser_codes.sp | errors (code 0, code 31) | 0, 0 | 0, 0 | 0, 0 |
| | | Q stable before RCLK rising (ps, worst code) | 2704 | 2556 | 2357 |
| | | Q stable after RCLK rising (ps, worst code) | 2151 | 2245 | 2374 |

The delay_codes figures at fast come from a version of the deck that measured the first edge from rest, to halve the run time. On that edge the floating bottom plates of the unselected fine caps are clamped by their switch junctions, which adds delay at low F, so that run reads the fine full scale about 15 % short (53.6 ps against 62.7 ps on the second edge) and the ratio and fine_step_ps from it are not steady-state figures. The deck now measures the second edge. Range and reversals from the first-edge run hold as a first check only, and the deck has not yet been run in full at any corner in its present form.

deskew_codes drives rx_deskew from the real st_clkbuf, with the other 15 rx_deskew inputs lumped as one inverter, and loads each output with two real rx_slicer and an inverter like the rx_deser clock input. It loops over the 32 codes, measures the third edges of each sense, and prints the range, the largest step over both edges, the reversals and the worst time between CK0 and CK1 crossing.

deser_codes runs st_clkbuf, st_div, rx_deskew (all code bits tied together, 0 or 31) with its slicer loads, and rx_deser. RSTB rises at 3 ns. Y0 and Y1 carry PRBS7 (even bits on phase 0, odd on phase 1) from 200 ohm sources with 50 ps edges. Each bit turns valid tcy after its own clock edge (190, 260 and 350 ps at fast, tt and slow) and turns to its complement one UI later, as a re-selected mux output would, so a capture on the wrong edge reads the complement. A first short run finds the CK0 edges so the patterns follow the deskew code. Q is sampled at each RCLK rising edge as the FIFO does, the best of eight word alignments is taken, and six words (48 bits) are compared after the first, which may still hold reset zeros.


## Supply current

Currents drawn from VDD at tt with an 800 MHz strobe, averaged over the steady part of each run, and the energy per bit at 1.6 Gb/s per pin (VDD times current over 1.6 Gb/s).

| Cell | Run | Current | Energy | Budget |
|---|---|---|---|---|
| st_delay | ten-code check, tt | 0.97 to 1.04 mA | 0.05 pJ/bit per pin, shared over 16 pins | part of the strobe path's 0.25 pJ/bit |
| rx_deskew with its slicer and rx_deser clock loads | deskew_codes, tt | 262 uA (code 0) to 299 uA (code 31) | 0.20 to 0.22 pJ/bit | 0.31 pJ/bit, deskew and pin clocks |
| rx_deser | deser_codes, tt | 207 uA | 0.16 pJ/bit | 0.19 pJ/bit with the SR latches and muxes |

Note that rx_deser alone takes most of the 0.19 pJ/bit that it shares with the SR latches and the muxes. Its output register and synchroniser run on the 800 MHz CK1 although they load only once in four cycles, so gating their clock with the load pulse is the first saving to take.

## Design notes

| Symptom | Cause | Fix |
|---|---|---|
| st_delay OUT stuck low | internal nets f1 and f2 were the ports F1 and F2 (SPICE names ignore case) | renamed fn1 and fn2 |
| delay bench read 7 ps at code 15 at slow | the first OUT edge after an input edge belonged to the previous input edge once the delay passed one period | both edges are counted from the start of the run |
| fine full scale 1.05 of a coarse step at slow (reversal at 15 to 16) | fine steps are pure cap_cmim delay, which grows 2.5 times from fast to slow against 2.2 times for the coarse step | rppd in series with each fine driver |
| rx_deskew range 284 ps at tt and 14 ps steps | each LSB was two minimum caps, one per node, and a cap through a switch adds more than its share at bits 3 and 4 | LSB on one node only, bits 3 and 4 trimmed |
| rx_deskew rising and falling ranges differed by 12 % | the restoring inverter made both delay nodes switch the same way | two restoring inverters, nodes of opposite edge again |
| deser errors not whole numbers | `let x = a > b` in an ngspice control block redirects output to a file named b | comparison written with gt |
