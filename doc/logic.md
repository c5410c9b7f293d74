# Read training logic

The logic in rtl/ trains and runs the 16 DQ pins on one clock, RCLK (200 MHz, CK800 divided by four in st_div). The capture ring in each rx_deser is the only crossing from the strobe domain, so nothing else needs a synchroniser. Each RCLK cycle the logic picks one group of the ring per pin with HSEL, takes the 8 bits that the ring loaded into Q, and builds 16-bit words from them with each pin's trained bit offset and read latency. While training it also issues its own reads, counts errors against each pin's known PRBS7 and sets every code of the lane: strobe delay, gate position, read latency, bit offset, deskew and four threshold codes per pin.

| Module | Function |
|---|---|
| dq_read_top | 16 pins of word building and checking, the sequencer, registers, gate control and HSEL |
| dq_word | 8-bit beats to a 16-bit word per pin, all pins presented together at 100 MHz |
| dq_prbs_check | per-pin PRBS7 reference from the pin's seed at bit 0 of a read, and the error counts |
| dq_train | the training steps, their time-outs and the 40 us watchdog |
| dq_regs | the register block |
| dq_gate | the gate pattern for st_gate, 8 steps of 625 ps per RCLK cycle |

## Timing

RCLK edge r comes from the CK800 rising edge at r times 5 ns. A read command issued in cycle r is taken by the DRAM at edge r + 1, which drives its static preamble RL (8 tCK, 10 ns) plus tDQSCK later, then one tCK of toggling preamble, 16 bits and 1.5 tCK of postamble. A read whose command follows the previous one by exactly two cycles is seamless and continues the strobe and the pin's PRBS7.

dq_gate holds gload at 1 and changes gpat on every RCLK edge. st_gate's LOAD is made from it outside the logic, as one pulse in every cycle that falls 150 ps after the CK800 rising edge in the middle of the cycle (datasheet, GATE paragraph). With that LOAD the pattern of cycle r is loaded at t0, the CK800 rising edge at step 8r + 4 on which LOAD falls, and shows bit k at step 8r + 6 + k, and the gate opens G - 4 steps of 625 ps after the edge that took a read's command and stays open for 21 steps (the read's 16 bits plus 5). Windows of seamless reads merge. After the shortest gap (commands three cycles apart) the gate closes for 3 steps between the reads. With a load every cycle the next pattern's GPAT0 already shows at step t0 + 9, so bit 7 is never shown: G with (G - 2) mod 8 = 0 opens at the step of G - 1 and G with G mod 8 = 5 closes one step early. The link model does not reproduce this: it puts the pattern of cycle r on steps 8(r + 1) + 2 to 8(r + 1) + 9, bit 7 included, so it opens the gate G steps after the command's edge, four steps later than st_gate. A LOAD that falls on the CK800 edge of RCLK edge r + 1, which that mapping would need, fails on transistors, because gpat has changed before st_gate's last loading edge.

In a gate opening the k-th gated clock edge (k = 0 is the first CK0 rising edge) stores its decision at ring position k mod 24. With bit offset o, bit p of the opening is on edge p + 1 - o. So o = 0 means that DQS edge j samples bit j + 1, and o = 1 that it samples bit j + 2. Byte n of an opening (edges 8n to 8n + 7, group n mod 3) is loaded on the RCLK edge L + n after the edge that took the opening's first command, so HSEL names that group in the cycle before.

## Ports of dq_read_top

| Port | Dir | Width | Function |
|---|---|---|---|
| clk | in | 1 | RCLK |
| rst_n | in | 1 | asynchronous reset, active low |
| reg_addr | in | 8 | register address |
| reg_wr | in | 1 | write strobe, taken at the clock edge |
| reg_wdata | in | 32 | write data |
| reg_rdata | out | 32 | read data of reg_addr, registered |
| rd_cmd_in | in | 1 | the controller's BL16 read command, ignored while training |
| rd_cmd | out | 1 | BL16 read command to the DRAM |
| q | in | 128 | Q[7:0] of pin p at [8p+7:8p], loaded by the ring on the last RCLK edge |
| hsel | out | 32 | HSEL[1:0] of pin p at [2p+1:2p] |
| thr | out | 384 | threshold code of pin p and slicer k at [24p+6k+5:24p+6k] |
| deskew | out | 80 | rx_deskew code of pin p at [5p+4:5p] |
| force_sel | out | 16 | FORCE of pin p |
| force_val | out | 16 | FVAL of pin p, 1 selects the Vref+h1 slicers of both phases |
| strobe_code | out | 8 | st_delay code, [7:4] coarse and [3:0] fine |
| gpat | out | 8 | gate pattern, bit k for step k of the byte |
| gload | out | 1 | held at 1, every cycle's gpat is loaded; not st_gate's LOAD, which is a pulse made from it (datasheet, GATE paragraph) |
| word | out | 256 | 16-bit word of pin p at [16p+15:16p] |
| word_valid | out | 1 | all 16 words valid |
| train_busy | out | 1 | training or a check is running |
| train_done | out | 1 | training ended with every step passed |
| train_timeout | out | 1 | training ended by a step time-out or by the watchdog |

Slicer k is 0 and 1 for phase 0 (CK0) at Vref+h1 and Vref-h1, and 2 and 3 for phase 1 (CK1).

## Registers

Addresses count 32-bit words. Every register is writable except STATUS, TRAIN_CYCLES and PIN_ERRORS.

| Address | Name | Bits |
|---|---|---|
| 0x00 | CTRL | 0 train_start, 1 check_start (both clear themselves) |
| 0x01 | STATUS | 0 busy, 1 done, 2 timeout, 3 framing error, 4 check failed, 11:8 step that timed out |
| 0x02 | STROBE | 7:0 strobe code |
| 0x03 | GATE | 5:0 gate position G |
| 0x04 | TRAIN_CYCLES | 15:0 RCLK cycles of the last training |
| 0x10 + 4p | PIN_THR | 23:0 four threshold codes, slicer k at 6k |
| 0x11 + 4p | PIN_TIMING | 4:0 deskew, 9:8 bit offset o, 15:12 read latency L |
| 0x12 + 4p | PIN_ERRORS | 11:0 errors of the last point or check |
| 0x13 + 4p | PIN_FORCE | 0 FORCE, 1 FVAL |

## Training

Training starts from the reset codes (strobe 0, deskew 16, thresholds 36 and 28, G = 16, L = 6, o = 1) and runs the steps below on all 16 pins at once. A point is one seamless stream of 16 reads (256 bits a pin) with the gate held open from 16 steps after its first command, checked from its first bit against each pin's PRBS7. Codes change only while the gate is closed, because a change on a running clock cuts a runt pulse, and after a threshold change the next stream waits 160 ns for TH to settle.

| Step | Points | What it decides |
|---|---|---|
| coarse | 16 | the strobe's coarse code, and each pin's bit offset there |
| gate | up to 16 | the gate position, on isolated reads |
| latency | 4 | each pin's read latency (4 to 7), on isolated reads |
| fine | 8 | the strobe's fine code |
| deskew | 32 | each pin's deskew code |
| framing | 1 | each pin's bit offset, on isolated reads, flagging any offset other than 0 or 1 |
| thresholds | 24 | each slicer's threshold code, both phases at once with FORCE |
| recentre | 24 | fine code and deskew again, now on error-free runs |
| latency check | 1 | the read latency again, on isolated reads |

The coarse step counts each pin's errors for the four bit offsets at once and takes the fewest, so that it sees the eyes whatever the framing is. Codes whose sum over the pins lies within a sixteenth of the way from the sweep's fewest to its most errors are good, and a run of good codes also ends where the best offset changes, because a code between two eyes splits its errors between the two eyes' offsets and can look good on the sum alone. The strobe then takes the middle of the lowest run whose offset is 0 or 1 and that does not touch code 0. At slow the eye of j + 2 holds code 0, and the next eye up is j + 3, which the one-cycle preamble cannot serve. There the lowest run with offset 0 or 1 is taken even though it touches code 0. That eye is cut off below code 0, so the middle of a run would land late in it, and the fine step keeps the strobe at code 0 and each pin's deskew takes the first code of its run instead (at slow, code 0 puts CK0 about 36 ps before the widest DFE eye of the characterised pulse, model bench at slow).

The gate step opens the gate later one step at a time on isolated reads (4 reads a point), and a point passes with at most a quarter of its bits in error. The read still passes while the gate opens between the toggling preamble's rising and falling edges, because the runt edge that makes still samples bit 0 close to its centre, so the first failing position opens after the falling edge. The gate is then placed three steps earlier, in the first half of the static preamble. A gate three steps later than that opens after the falling edge, loses the preamble's edge pair and bit 0 with it, and the read check rejects it.

Until the thresholds are trimmed, every timing step takes the code with the fewest errors and never asks for an error-free one, because a slicer inside its trim range but far off can make errors at every delay code. The threshold step forces the Vref+h1 slicers of both phases (FVAL = 1) and then the Vref-h1 slicers, and counts only bits whose reference previous bit selects the forced slicer. Errors are counted by expected bit, so each binary search knows which way to move: an error on an expected 1 means the threshold is above the eye, and one on an expected 0 that it is below. Each code is the middle of the eye's top and bottom edges.

Every step has its own time-out, and a watchdog of 8000 cycles (40 us) ends training with the time-out flag and the number of the step that was running. A channel that leaves no eye therefore ends in the time-out flag rather than in codes.
