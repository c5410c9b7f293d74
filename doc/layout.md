# rx_slice layout

rx_slice is drawn by one short script, layout/rx_slice.py, which reads the four block files of the slice (rx_slice, rx_slicer, rx_srlatch, rx_dfemux), draws every transistor with its own shapes on the kit's layers and writes build/gds/rx_slice.gds (`make layout`). It draws no wire estimate, since those stand in for the wiring that the layout now has. `signoff run signoff/rx_slice.toml` checks the drawing with the kit's KLayout DRC deck, matches it against the schematic with Magic and netgen, extracts its capacitance and simulates the extracted netlist in the `slice` bench.

![rx_slice](layout_rx_slice.png)

## Floorplan

The slice has two tiers, one for each phase. Phase 0 (slicers xs0 and xs1, latches xl0 and xl1, mux xm0) sits in the lower tier and phase 1 in the upper one, mirrored about a shared VDD rail, with the VSS rails at the top and bottom edges joined by Metal2 at both ends. Each tier is a row of NMOS and a row of PMOS with their gates facing each other. Both tiers hold their groups in the same order from left to right: latch, slicer, mux, slicer, latch, with the right half mirrored. So the two muxes sit one above the other in the middle, Y0 and Y1 cross between them on Metal5 columns about 11 um long, and every slicer sees the same clock, threshold and input wiring as its twin in the other phase.

Inside a group the devices follow a fixed order. Each slicer puts its cross-coupled pairs and output resets at the end that faces its latch, and each latch puts its S and R gates and its Q stage at the end that faces its slicer, because the slicer outputs are the nets that the regeneration is most sensitive to. The input pair sits on either side of the cross-coupled PMOS, each kickback dummy just outside its own input device.

## Wiring

Every device has its own diffusion, with the source bar on Metal1 towards the rail, the drain columns joined by a Metal2 bar over the active area and the gate fingers joined by a poly bar towards the middle of the tier. A source on the rail joins it directly. Each other terminal rises on a Metal3 strap to a horizontal Metal4 track of its net, and each net has one track in each tier that it reaches. NMOS straps take the even columns of a 0.42 um grid and PMOS straps the odd ones, so no two straps can touch, and Metal4 holds only tracks, so a net can only join another where a via says so. A track sits on the free level nearest the terminals it serves. Levels are 0.84 um apart, twice the minimum pitch, against coupling, and the slice input keeps the levels on either side of its own track free. The nets that reach both tiers (IN, RSTB, Y0, Y1, FORCE and FVAL) join on a Metal5 column near the middle of their terminals.

Ports are labelled on their Metal4 track in the lower tier (in the upper one for TH2, TH3 and CK1), and VDD and VSS on their Metal1 rails.

## Checks

All from `signoff run signoff/rx_slice.toml` on commit efa16a2.

| Check | Result |
|---|---|
| KLayout DRC, kit deck (density and antenna rules not run) | 0 errors |
| LVS, Magic and netgen | 188 devices and 14 ports match |
| Size | 2425.9 um2 (110.6 by 21.9 um) |
| Extracted wiring, all nets | 437.9 fF |
| Planted slip, a drain via left out in the script | caught by LVS |

The schematic that LVS compares with is the drawn view of the block files, which `make layout` writes to build/drawn/ by deleting their wire estimates. The lane and the block benches still simulate the schematic with those estimates, because the lane does not run on the extracted slice yet (see below).

## Wiring capacitance

The table compares the extracted wiring of the main nets with the estimates that the schematic carries. The figures are sums over the extracted netlist of the run above (`python3 layout/net_wiring.py build/signoff/rx_slice/netlists/rx_slice.spice rx_slice NET`).

| Net | Extracted | Estimate in the schematic |
|---|---|---|
| IN (four slicer inputs) | 15.3 fF | 15 fF |
| CK0, CK1 (two slicers each) | 12.3 fF, 12.3 fF | 10 fF |
| TH0, TH1 | 2.1 fF, 2.0 fF | none |
| Slicer outputs of xs0 (OUTP, OUTN) | 11.5 fF, 12.3 fF | 2 fF |
| Latch outputs q0, q1 | 15.8 fF, 14.2 fF | 3 fF |
| Y0, Y1 (inside the slice only) | 15.0 fF, 15.2 fF | 8 fF, with the route to rx_deser |
| Slicer ckb and tail of xs0 | 10.5 fF, 9.1 fF | 3 fF, 2 fF |
| Latch qb of xl0 | 8.6 fF | 1 fF |

The input and the clocks are close to their estimates, and Y is about twice its own. The slicer outputs, the latch outputs and the inner nets of the slicer and latch carry three to eight times theirs, because every terminal of those nets rises on its own strap to a shared track, where a hand layout would join neighbouring devices on Metal1.

## The lane on the extracted slice

The lane's benches do not simulate the extracted slice, so every lane figure in the README is from the schematic. Four things stand in the way, found with hand runs of the benches on the extracted netlists of this and earlier drawings:

- With the drawn slice in the lane, a read at the slow corner at -40 °C loses 1s that follow 0s, also on codes trained for the drawn slice, because its CK to Y there exceeds one UI and the capture ring misses them (README, Results).
- With the slice's input wire counted in the amplifier bench, rx_amp's bandwidth at slow falls below its 1.2 GHz row (1.178 GHz with the 15 fF estimate, schematic, bench amp_corners).
- The lane's strobe characterisation at slow finds no operating point under the KLU solver with the extracted slice, and does under the default solver.
- The slice bench misses slice_decisions at every corner, on the schematic too (see the next section).

## Slice bench

The `slice` bench sends PRBS7 at 1.6 Gb/s through rx_amp into the extracted slice and rx_deser's front flops, with every sample 35 mV beyond the threshold in use and the thresholds at CM ± 125 mV, the ends of the span that the ladder must cover. The levels are pre-distorted over five passes so that each sample lands within 3 mV short and 2 mV over of its target, and a sample outside that band counts as an error.

| Corner | Wrong decisions of 127 | Samples outside the overdrive band or stored late | Overdrive, lowest to highest |
|---|---|---|---|
| tt | 49 | 0 | 34.4 to 35.5 mV |
| slow | 66 (62 wrong and 4 stored late) | 4 | 34.4 to 35.4 mV |
| fast | 49 | 0 | 34.5 to 35.4 mV |

All from the run above, on the extracted slice.

The slice misses the row at every corner, and on the schematic as well (10, 14 and 38 errors at tt, slow and fast, schematic, hand runs of the same bench). It is error-free with 50 mV of overdrive at tt and fast (schematic). On the schematic almost every error falls on a bit after a 0, decided by a Vref-h1 slicer at the low end of the span. We think the kickback dummies no longer cancel the tail step's charge there, where the input sits on rx_amp's resistive output, but that is not proven.
