# Measurement library notes

The measurements are C++17 in meas/ (library `lichen_meas`, tools `delay_table`, `strobe_codes`, `crossings` and `run_cost` in build/cmake/bin). Every reader refuses what it can't read: a missing file, a missing column, a non-numeric or non-finite field, a ragged row, time that does not increase, or an empty file all throw, and the tools then exit non-zero with nothing on stdout.

## Definitions

| Figure | Definition |
|---|---|
| Crossing | Linear interpolation between the two samples on either side of the level. A sample exactly on the level counts as above it. |
| Delay | From the first edge of one column at or after a given time to the next edge of another |
| Inner eye | Per slicer, 2 × min(min over ones of v_in − threshold, min over zeros of threshold − v_in), with v_in at the clock's 50 % crossing and the threshold in use at that instant. The lane takes the threshold in use as the tap plus the slicer's offset (below). Worst slicer reported with its id. |
| Effective threshold | The input level that splits a slicer's 0 decisions from its 1 decisions on a slow ramp, with the fewest decisions on the wrong side. It is the midpoint of the two inputs either side of the split, and equal splits are averaged. Its offset is the threshold less the mean tap over the decisions. |
| Run cost | `cpu_s` is the children's user plus system time from the second line of each run's NAME.times, written by the shell's `times` in the subshell that ran ngspice. `timepoints` and `analysis_s` are ngspice's `Accepted timepoints` and `Total analysis time` from `rusage time accept` after every analysis. Both are running totals of a circuit until it is loaded again, so the last figures before each load are summed. Each is summed over the runs. |
| Errors | Framing offset chosen in a given window by the fewest mismatches over the bits that every offset can reach, then errors counted over the whole overlap at that offset |
| range_ps | Delay of the highest code minus that of the lowest, so a falling table gives a negative range |
| reversals | Codes whose delay is not above the previous code's |
| step_max_ps, fine_step_ps | Largest step magnitude between neighbouring codes, and inside a coarse code |
| fine_fullscale_ratio | (d(C, 15) − d(C, 0)) / (d(C + 1, 0) − d(C, 0)), min and max over C, so a ratio below 1 means the boundary step is positive |
| Strobe path figures (strobe_codes) | From the delay bench's tables of code, st_delay rising and falling delay, and CK1 rising − CK0 rising − 625 ps. Every code from 0 to 255 must appear once over all tables. reversals counts codes where either edge is not above the previous code's, fine_step_ps is the largest signed step on either edge with the coarse boundaries included, and fine_ratio_min and fine_ratio_max take the rising edge. The duty-error figures are the largest magnitude, the highest, the lowest and those at codes 0 and 255 |

The eye is taken per slicer against its own threshold because the sum of the two margins cancels the threshold. A slicer does not switch at its tap: when one phase resets, its tails kick OUTP while the other phase decides, and the lane measures each slicer 28 to 36 mV below its tap at tt. With taps centred on a 140 mV eye and an offset of −24 mV, the margins are 94 and 46 mV and the eye reads 92 mV. With ones at +70 mV, zeros at −70 mV and the threshold 40 mV high, the sum reads 140 mV while the margin-based eye reads 60 mV, which is what the slicer sees.

Delay tables are sorted by code on reading, so the order of lines in a file does not matter. A delay line whose delay falls with code thus reports reversals and a negative range, never a magnitude.

## Bench fixtures

bench/fixtures.sp holds every neighbour that more than one bench needs, built from the devices of the real cells, and each deck that uses one starts with `.include bench/fixtures.sp` (paths are relative to the project's root). A load that only one bench needs stays in that deck.

| Fixture | Ports | Stands for |
|---|---|---|
| dq_pad | PAD VDD VSS | rx_term and 143 fF of pad metal, the 200 fF of the specification less rx_term's own |
| slicer_inputs | IN VDD, count = 4 | the input device and kickback dummy of each of count rx_slicer |
| pin_amp | PAD VREF OUTP OUTN IB VDD VSS | rx_amp with the INN neutralising cap and the OUTN dummies of rx_pin |
| bias_pair | IB0 IB1 VDD VSS | bias_gen with its other two sinks parked on VDD through 1 kohm |
| bias_ref | IB0 IB1 VREF VDD VSS | bias_pair and vref_gen |
| amp_bias | IB VREF VDD VSS | bias_ref with its second sink parked, for one rx_amp |
| threshold_hold | TAP TH VSS | the tap and rx_tapsel tree as one 7 kohm rppd onto rx_tapsel's hold cap and TH wire |
| ring_inputs | Y0 Y1 CK0 CK1 VDD VSS | the gates of rx_deser on its data and clock inputs |
| ring_read_clocks | RCLK VDD VSS, count = 15 | the RCLK inverter of each of count capture rings |
| slice_clock_load, pin_clock_load | CK0 CK1 VDD VSS | four rx_slicer and the slice's clock wires, and with the ring's clock inputs for a pin |
| slice_gate_load, pin_gate_load | GATE VDD VSS | RSTB of the four rx_srlatch, and with the ring's reset inverter for a pin |
| trunk_pin | CKIN GATE CK0 CK1 VDD VSS | one pin on the trunk: rx_deskew at mid code with the pin's clock and GATE loads |
| other_pins | CKIN GATE VDD VSS | the other 15 pins' devices on the trunk and GATE |
| delay_output | IN OUT VDD VSS | st_delay's output stage behind a small inverter, with its 5 fF of wire |
| ck800_driver | IN OUT VDD VSS | the logic's two-inverter CK800 driver into st_div |

ngspice replaces the m of every device below a subcircuit instance that carries m, instead of multiplying it, and cap_cmim takes no m at all, so the fixtures put m on device lines only and take a count of copies as a parameter (see the design notes).

Moving the benches onto the file changed the loads where the hand copies had drifted from the cells. The pad metal is 143 fF everywhere (it was 140 fF in the front-end and slice benches). OUTN carries rx_pin's neutralising cap and dummies where it carried four idle slicers or no cap. GATE carries the present latch, ring and deskew gates of 16 pins, where some benches had several times that width or a lumped 50 to 400 fF. The pin clocks carry four slicers, the slice's wires and the ring's real clock inputs. The strobe benches take their bias from bias_gen in place of ideal 20 uA sinks, and the Y loads and the RCLK loads of the capture ring benches and strobe benches are the ring's own input gates in place of a 1.5 um PMOS and lumped caps.

Every row that was met before the move is still met. The table gives the figures that moved by more than rounding, from `signoff sim signoff/lichen_dq.toml BENCH --corner C`, one bench and corner at a time, on the decks that use the fixtures against those of commit e2f0e66 (schematic).

| Row | Corner | Before | After |
|---|---|---|---|
| restore_duty | tt, slow, fast | 0.36, 2.57, 8.25 ps | 0.78, 0.56, 5.11 ps |
| strobe_first_edge | tt, slow, fast | 2.67, 5.74, 7.38 ps | 2.48, 6.53, 5.97 ps |
| bounce_shift (open) | tt | 41.24 ps | 41.39 ps |
| capture_setup, capture_setup_cold | slow, slow at -40 C | 287.7, 247.1 ps | 293.1, 242.9 ps |
| deser_idle_current | slow | 8.22 uA | 6.69 uA |
| threshold_error_corners | tt | 1.51 mV | 3.52 mV |
| amp_bandwidth | slow | 1.296 GHz | 1.305 GHz |

restore_duty moves because st_restore and the strobe amplifier now run on bias_gen's corner current instead of an ideal 20 uA. The settled pad-to-CK0 delay at code 128 grew by 10 to 21 ps (strobe_first_edge), since the pin clocks now carry four real slicers, the slice's wires and the ring's clock inputs. The trim error stays within the half ladder step and the 2 mV window grid that bound it. The drawn slice's bench (`signoff sim signoff/rx_slice.toml slice`, extracted) gives the same 49, 66 and 49 wrong decisions at tt, slow and fast as before.

## Design notes

- ngspice's wrdata without `wr_singlescale` repeats the scale before every vector (`time v(a) time v(b)`). Each name still maps to a distinct column, so the reader rejects a header that repeats its scale name and asks for `wr_singlescale`.
- The reader checks on ngspice's own output: tests/cases/meas_rc_step.sp (a 1 V step into 1 kΩ and 1 pF) is run by CTest, and the 50 % delay reads 693.1 ps against τ ln 2 = 693.1 ps (10 to 90 % rise 2197.2 ps against τ ln 9). The test fails when ngspice is missing, and its output is removed after each run so that a stale file never stands in for a failed run.
- ngspice 45 reports `Total analysis time` as elapsed time, so on a loaded machine it exceeds the processor time of the run. run_cost therefore takes `cpu_s` from the `times` file beside each log and prints ngspice's own figure as `analysis_s`. A log without a readable times file of two lines fails the tool.
- An all-wrong stream is compared in a window given by the caller. A PRBS7 and its complement disagree on about half the bits at every other shift, so a wide window still reports the errors, but the window should be as narrow as the framing allows.
