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

## Design notes

- ngspice's wrdata without `wr_singlescale` repeats the scale before every vector (`time v(a) time v(b)`). Each name still maps to a distinct column, so the reader rejects a header that repeats its scale name and asks for `wr_singlescale`.
- The reader checks on ngspice's own output: tests/cases/meas_rc_step.sp (a 1 V step into 1 kΩ and 1 pF) is run by CTest, and the 50 % delay reads 693.1 ps against τ ln 2 = 693.1 ps (10 to 90 % rise 2197.2 ps against τ ln 9). The test fails when ngspice is missing, and its output is removed after each run so that a stale file never stands in for a failed run.
- ngspice 45 reports `Total analysis time` as elapsed time, so on a loaded machine it exceeds the processor time of the run. run_cost therefore takes `cpu_s` from the `times` file beside each log and prints ngspice's own figure as `analysis_s`. A log without a readable times file of two lines fails the tool.
- An all-wrong stream is compared in a window given by the caller. A PRBS7 and its complement disagree on about half the bits at every other shift, so a wide window still reports the errors, but the window should be as narrow as the framing allows.
