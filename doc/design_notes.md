# Design notes

Each design failure met while building the first lane, with its cause and the fix. Figures are from the schematic unless a line says otherwise, and the bench named is the one that showed the failure.

## Lane and benches

| Symptom | Cause | Fix |
|---|---|---|
| The amplifier's DC transfer read 0.19 V at PAD with the drive at 0 V (lane characterisation) | the DC sweep ran after `linearize`, and `wrdata` wrote the vectors of the linearised transient plot against the sweep's scale | the DC sweep and the tap read-out run before the transient |
| The strobe delay table alternated between two values for every coarse code | ngspice's `alterparam` takes only the first assignment of a line, so only C0 and F0 ever changed | one parameter a line |
| Bit 0 of the isolated read was never sampled, and the received bit in its place was wrong | the strobe path took 3.0 ns from a DQS launch to CK0 at its shortest codes, so DQS edge j sampled bit j+3 and the toggling preamble's two edges sampled bits 1 and 2 | the strobe path was shortened so that edge j samples bit j+1 or j+2 (see the strobe and clock sections), and the lane's code rule only takes those two targets |
| The lane ran at 11 to 14 s of CPU a nanosecond | about 2300 PSP transistors at some 11 us an evaluation, and the trapezoidal rule held the step near 5 ps | leaner rx_tapsel, rx_deser, st_gate and st_delay, KLU, and Gear integration (7.7 s a nanosecond at tt) |
| The lane stopped with a time step too small on VSS_die, at 12.6 ns and, under Gear integration, at 20.1 ns | the neighbour currents had been moved to a coarse 50 ps lattice to cut breakpoints; the same deck ran with them on the 5 ps lattice or left out, so the coarse lattice was the trigger | neighbours back on the 5 ps lattice |
| The lane's own log vanished | ngspice's log of lane.sp had the same name | the lane's steps go to lane_steps.log |
| rx_tapsel made up half of the lane's transistors | four full transmission-gate trees, 264 devices each, whose PMOS halves barely conduct at taps of 0.15 to 0.48 V | NMOS pass-gate tree, 138 devices each |

## Channel and bench

| Symptom | Cause | Fix |
|---|---|---|
| The pulse's peak time was found before the pulse arrived | `meas ... when deriv = 0` caught a numerical zero slope on the flat baseline | the search starts at the first rising 50 % crossing |
| A PWL whose time ran backwards | the last CK800 edge could end after the stop time | edges that end after the stop time are dropped |
| Sizing the bump network took 33 s a run | 16 full channel copies | one channel and a gain-15 current mirror give the same currents in 2 s |
| The inverse DFT of S21 missed the pulse by 5 % | S21 still moves between DC and 10 MHz through the lowest skin branch | the linear sweep starts at 0 Hz |

## Front end

| Symptom | Cause | Fix |
|---|---|---|
| bias_gen missed its current by 1 % in opposite directions at slow and fast | the error amplifier's output sat 0.1 to 0.15 V from the mirror diode, and with a loop gain near 30 the loop missed its target | a PMOS pass device sized at the load's current density, so the output rests at the diode voltage |
| rx_amp's mirror ratio drifted 2 to 3 % between corners | the tail sat at a lower VSD than the diode | two rppd units in the diode drain bring its VSD to the tail's |
| rx_amp bandwidth at slow fell to 1.01 GHz with real slicers as load | the slicers' kickback dummies added about 11.5 fF each on OUTP | 1:33 tail, 2/3-unit loads and a 132 um pair |

## Slice

| Symptom | Cause | Fix |
|---|---|---|
| The ladder's span at slow fell to CM + 112 mV | short, wide steps had a 9 % contact head, which does not follow the sheet over temperature like the bias resistors | 20 x 5.65 um steps, head under 5 % |
| A 35 mV input was decided wrong at tt | the tail step of the StrongARM kicks INP, which sits on the amplifier's resistive output | kickback dummies on both inputs |
| With the dummies on ckb the kick went -90 then +70 mV on INP | the dummies released their charge before the tail rose | a weak separate inverter drives the dummies |
| A slicer with no tail and drains precharged to VDD hung with both outputs near 0.6 V inside the slice at slow | the drains sit near VDD after the charge dump, so the pair gives almost no differential current | back to the clocked-tail StrongARM |
| CK to Y above 600 ps at slow | skewed-threshold SR input gates and weak pull-ups | NOR latch and AOI22 mux with wider pull-ups |
| rx_amp bandwidth at slow 1.10 GHz | 8 um slicer pairs plus dummies on its output | 6 um pairs, 4.8 um dummies |

## Strobe path

| Symptom | Cause | Fix |
|---|---|---|
| st_gate never opened the gate | internal nets load and loadb were the LOAD port, since SPICE names ignore case | renamed (and the clear net of st_div too) |
| The last loading edge could move by one step | LOAD arrived only about 70 ps after the internal clock edge | LOAD retimed on the CK800 falling edge |
| Duty-cycle error of 16 ps behind rx_amp | an extra mirror pole in st_restore's pull-up | first inverter's trip point lowered |
| The bounce deck read 37.8 ps, then 92.7 ps for the same circuit | PRBS seeds of one linear family kept the bounce almost flat, and independent random levels had far more low-frequency content | the bounce is the bump network driven by 16 PRBS7 termination currents with randomly drawn seeds, scaled to 80 mVpp |
| The strobe path moved 53.5 ps with 80 mVpp of bounce | st_restore ran from VDD while VSS_die bounced | st_restore got its own local supply (rppd and cap_cmim), like the clock cells |

## Clock cells

| Symptom | Cause | Fix |
|---|---|---|
| st_delay OUT stuck low | internal nets f1 and f2 were the ports F1 and F2 | renamed |
| The delay bench read 7 ps at code 15 at slow | the first OUT edge after an input edge belonged to the previous input edge once the delay passed one period | edges counted from the start of the run |
| Fine full scale 1.05 of a coarse step at slow (reversal at 15 to 16) | fine steps are pure cap_cmim delay, which grows faster over corners than the coarse step | an rppd in series with each fine driver |
| rx_deskew range 284 ps at tt and 14 ps steps | each LSB was two minimum caps, and a cap behind a switch adds more than its share at bits 3 and 4 | LSB on one node only, bits 3 and 4 trimmed |
| rx_deskew rising and falling ranges differed by 12 % | both delay nodes switched the same way | two restoring inverters, nodes of opposite edge |
| Deserialiser errors that were not whole numbers | `let x = a > b` in an ngspice control block redirects output to a file named b | the comparison written with `gt` |

## Trim bench

| Symptom | Cause | Fix |
|---|---|---|
| Effective thresholds about 24 mV below their taps with both phases clocked | the other phase resets on the edge that samples, and its kick reaches IN through the amplifier's output resistance at the sampling instant | none in the circuit yet; trim removes it at a cost of about five codes of range, and the bench refers each threshold to the source so that the kick counts as error |
| Decisions fell back to 0 after the first 1 inside a fine window | the other slicer on the same side flips inside the window and changes its kick | the bench takes the first change from 0 to 1 |
