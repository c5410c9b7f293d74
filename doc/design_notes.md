# Design notes

Each design failure met while building the first lane, with its cause and the fix. Figures are from the schematic unless a line says otherwise, and the bench named is the one that showed the failure.

## Lane and benches

| Symptom | Cause | Fix |
|---|---|---|
| The amplifier's DC transfer read 0.19 V at PAD with the drive at 0 V (lane characterisation) | the DC sweep ran after `linearize`, and `wrdata` wrote the vectors of the linearised transient plot against the sweep's scale | the DC sweep and the tap read-out run before the transient |
| The strobe delay table alternated between two values for every coarse code | ngspice's `alterparam` takes only the first assignment of a line, so only C0 and F0 ever changed | one parameter a line |
| Bit 0 of the isolated read was never sampled, and the received bit in its place was wrong | the strobe path took 3.0 ns from a DQS launch to CK0 at its shortest codes, so DQS edge j sampled bit j+3 and the toggling preamble's two edges sampled bits 1 and 2 | the strobe path was shortened so that edge j samples bit j+1 or j+2 (see the strobe and clock sections), and the lane's code rule only takes those two targets |
| The lane ran at 11 to 14 s of CPU a nanosecond | about 2300 PSP transistors at some 11 us an evaluation, and the trapezoidal rule held the step near 5 ps | leaner rx_tapsel, rx_deser, st_gate and st_delay, the KLU solver and Gear integration (7.7 s a nanosecond at tt) |
| The lane stopped with a time step too small on VSS_die, at 12.6 ns and, under Gear integration, at 20.1 ns | the neighbour currents had been moved to a coarse 50 ps lattice to cut breakpoints; the same deck ran with them on the 5 ps lattice or left out, so the coarse lattice was the trigger | neighbours back on the 5 ps lattice |
| The lane's operating point failed at -40 C, first at tt and then at slow, in gmin and source stepping alike, on an ESD diode of the strobe pads | when cold, several nodes are held only by leakage (the dynamic latches of st_gate and the deserialiser, the reverse-biased ESD diodes) | a 10 Gohm shunt on every node (rshunt) cured tt at -40 C; slow at -40 C converged only with the Sparse solver, which makes the fast lane too slow for CI, so the lane keeps KLU and that row stays open |
| The lane at fast (ff, 1.26 V, -40 C) takes about 80 minutes of CPU, where tt takes 39 and slow 35 | not found yet; the log shows no error, so the transient takes smaller steps somewhere | open; the lane's time-out is 110 minutes |
| The lane's own log vanished | ngspice's log of lane.sp had the same name | the lane's steps go to lane_steps.log |
| rx_tapsel made up half of the lane's transistors | four full transmission-gate trees, 264 devices each, whose PMOS halves barely conduct at taps of 0.15 to 0.48 V | NMOS pass-gate tree, 138 devices each |
| The lane's operating point failed in every segment at tt once the capture ring was in, in gmin and source stepping and then in the transient operating point, with node values diverging to 1e75 V (lane) | bisection showed the rest state of the clock trunk as the trigger, since the same deck converged with CKIN tied low | a nodeset of 0 V on the trunk, which rests low while the gate is closed |
| The gate opened and closed three times in the first 4 ns of every segment (lane) | st_gate's register started from whatever state the operating point gave it | LOAD is held high from the start with a pattern of zeros until the first real load, as the logic does out of reset |
| After the first-edge bleeders went in, the segments failed their operating point again, in Newton iteration, gmin and source stepping, each taking 2 to 4 minutes to fail (lane) | more nodes are held only by latch-like bleeder triggers and the ring's keepers while the gate is closed | the segments take their operating point from a pseudo-transient alone (ngspice optran, no iteration first) |
| With a 20 ns pseudo-transient every amplifier of the segment sat at zero current, so no strobe edge reached the pins and no bit reached Q (lane) | bias_gen's start-up takes up to 270 ns, and the pseudo-transient stopped at the self-biased zero state, which is also a DC solution | a 600 ns pseudo-transient in 200 ps steps, checked by a debug run in which DQS, the trunk and CK0 toggled from the first read |
| The lane's characterisation deck finds no operating point at ss, 1.14 V, -40 C, under iteration or pseudo-transient (lane) | singular rows at the ladder, st_gate and st_delay when cold | below 0 C the deck first finds the same circuit's operating point at 27 C, and takes it as a nodeset; the cold point then converged in 3 s (by hand, at ss -40 C) |
| The stream lost bits at ring positions 0 and 23 when its gate closed before the last lap had been read (lane) | the write pointer rests at slot 0 while RSTB is low, which leaves those two positions open to the front flops | RSTB as a fourth device in the write stacks of those two positions |
| A ring position that was read a second time a lap later counted as lost when the two reads disagreed (lane) | the lane's check took every read of a position, although the logic takes each group only once a lap | a decision counts at the first read after its store |
| The tt lane printed no cpu_s or timepoints (lane) | the characterisation deck's operating point, added before its DC sweep, had no rusage line after it, and the cost reader rejects an analysis without one | the deck prints rusage after its operating point too |
| The stream lost its bit 230 at tt, stored at ring position 10 and read after its gate had closed (lane) | RSTB clears the pointer's stages one after another, so the pointer passes through other pairs' states, and their write stacks stored the front flop's last bit over an unread one | RSTB turns off both halves of every write stack, two gates before the pointer starts to clear |
| With RSTB as a fourth device in every write stack, deser_reads missed 1 bit at slow and 3 at slow -40 C | a Y1 slot closed on the CK0 falling edge only some 70 ps after its front flop's output had settled at slow, and the four-high stack wrote too slowly in that time | the front flops' data lines were split into an NMOS line (a NOR with RSTB's inverse) and a PMOS line (a NAND with RSTB), so the stacks stay three high |
| With the split data lines, deser_reads still missed 1 bit at slow -40 C, and a tt threshold deck of the lane lost its operating point | the NOR's rising edge came 320 ps after the store clock at slow -40 C, when the slot's window closed; the threshold deck started from rest | each slot is written half a CK0 cycle after its store (Y0 of pair p while the master state is p + 1, Y1 while the slave state is p + 1); the threshold decks start from char_front's operating point |
| After the write windows moved, every segment of the fast lane stopped in its pseudo-transient operating point, node voltages NaN within the first steps (lane) | not found; the characterisation deck's operating point that the segments start from was the same as before but for one output flop's state | the pseudo-transient takes 100 ps steps in place of 200 ps, which converged in stream1 at fast (by hand) and in all 16 segments of the four lanes of the next CI run |
| rx_deskew instantiated with m=2 switched its second CK0 edge 55 ps earlier than two separate copies and drew 4 % less charge (check deck at tt, schematic) | cap_cmim takes no m, so an m on a subcircuit reaches its transistors and rppd but not its cap_cmim. Beside that, an m on a subcircuit instance replaces the m of every device and instance below it instead of multiplying it: a subcircuit with m=2 holding one with m=15 gave 2 copies, and one with m=3 holding devices with m=4 gave 3 (charge counts in the same check deck) | bench fixtures put m on device lines only and take a count of copies as a subcircuit parameter, and the other 15 pins on the trunk are their input devices |
| Every deck with the first other_pins fixture stopped at parsing with 'Mismatch: 0 formal but 1 actual params' on the instances inside it (clkbuf_delay, deser_reads) | ngspice gives a subcircuit a formal m only where some instance of it carries m, and then adds that m to every instance inside it, so an m=15 instance of a fixture whose own subcircuits were never instantiated with m does not parse | as above, no fixture is instantiated with m |
| gate_steps stopped with 'device already exists' once it loaded the trunk (gate_steps) | the new feed of the pins was named vld, the name of the deck's LOAD source | the feed is vpn |

## Lane cost

| Symptom | Cause | Fix |
|---|---|---|
| The lane's `cpu_s` read close to its wall time on a loaded machine, and the CI budgets could not be checked against it (lane) | it summed ngspice's "Total analysis time", which is elapsed time | `run_cost` takes each run's processor time from the shell's `times` beside its log, and prints the analysis time as `analysis_s` |
| Four segments each spent 391 to 419 s of processor time at tt on a 600 ns pseudo-transient, and all four reached the same operating point (lane, CI of e2f0e66) | every segment starts from idle with the same codes, so their sources agree at time zero | one op deck finds the point once by a 200 ns pseudo-transient, and each segment starts from it with a Newton solve; at tt the solve converged in every segment, and the op deck took 174 s |
| The characterisation decks carried the whole pin with its capture ring (2,009 MOS in char_strobe, 1,538 in each threshold deck) and took 1,714 s of processor time at tt (lane, CI of e2f0e66) | the decks instantiated rx_pin wherever a pin was needed | rx_front (the pin up to its slice) split out of rx_pin; char_front and the threshold decks hold rx_front with the ring's input gates on Y and the clocks, and char_strobe holds the pin's rx_deskew with its slice's and ring's clock inputs and the other 15 pins' input devices |
| With a first fixture for the other 15 pins (m=15 on instances of rx_deskew and of a clock load that held rx_slicer with m=2), char_strobe and char_deskew stopped at parse with "Mismatch: 0 formal but 1 actual params" (lane, tt) | besides that error, an m on a subcircuit instance replaces every m below it in ngspice: on resistor decks x(m=2) holding x(m=15) gave 2 copies, and x(m=3) holding a device with m=4 gave 3 | m stands only on device lines in bench/fixtures.sp, and no fixture is instantiated with m |
| char_front without the idle strobe path moved the pulse at VSS_die by 1.2 mV of its 4.5 mV, at OUTP by 1.1 mV, and the tt window by 0.016 UI (lane, tt); the strobe pads alone did not restore it | the strobe path's local supply filters and device capacitance load VSS_die | the idle strobe path stays in char_front (65 s of processor time at tt) |
| char_strobe without the DQ pin gave the strobe path's bounce sensitivity as 118 ps/V at slow against 227 ps/V before, and 569 against 599 ps/V at tt (model bench) | the DQ pin's 40 ohm termination and its channel damp VSS_die's ringing after the current step, and the sensitivity is fitted to that ringing | char_strobe keeps the DQ pin's pad path with its drive idle (222 ps/V at slow, 20 s more processor time) |
| st_delay's table in steps of up to 10 ps grew by 0.65 ps a coarse stage, 11.5 ps at code 15 (char_delay, tt) | the truncation error of 32 inverters adds up | st_delay stays at 5 ps steps, and each code's run stops once OUT has risen (245 s to 136 s at tt, same table); rx_deskew takes 10 ps steps, which move each code by about 2 ps and its steps by less than 1 ps (115 s to 69 s) |
| With the slicers' effective thresholds measured at the trained codes (a third threshold deck beside the op deck) in place of the line through the two measured sets, the inner eye of the CI run of b416186 read 175.6 mV at tt, 181.3 mV at slow and 185.7 mV at fast, and model agreement 15.4, 8.8 and 23.4 %, a miss at fast (lane) | the trained codes (41 or 42 for the Vref+h1 slicers) lie beyond both measured sets, and the line through them, each point read in 6 mV ramp steps, misses the measured threshold by 3 to 11 mV; the model trains against the line | not taken yet: the lane keeps the line, on which the same segments give 171.6, 170.8 and 196.9 mV and 18.1, 15.4 and 16.4 % (lane_eval run by hand on that CI run's folders); the third deck and a model that trains against it wait for the model's next revision (pending) |
| The model's eye sat 18 to 26 mV above the transistors' (review finding T7) | the pulse was taken 12 ns after launch while its tail still stood at 1.3 mV, so the cursors summed to 0.279 V against 0.293 V | char_front runs 30 ns past the launch, where the tail is 0.12 mV and the cursors sum to 0.291 V; the tt model eye fell from 211.7 to 202.5 mV |
| The op deck started its pseudo-transient with none of the pin's nodes set (lane, tt) | char_front names the pin's nodes under rx_front, the lane under rx_pin's xfront | the script renames them when it writes the op deck's start point |
| The clean-clone CI of c634160 took 77.8 minutes on an idle 8-core machine (549.5 processor minutes), against the 75-minute budget: 66.9 minutes of spec and 10.1 of planted faults (CI) | the fault amp_outp_wire was caught by sampling_window, which ran the model bench (characterisation, threshold decks and link model) at tt, slow and fast once more after the spec; the cold lane, a row of the configuration, was queued behind the 30 runs of the locked rows and started 26 minutes in | the fault is caught by amp_bandwidth, rx_amp's own bench (0.41 GHz at slow against 1.2 GHz, about 10 s), and the model's window on a table characterised with the same slip is a CTest case (0.334 UI at tt against 0.532 on the same circuit as landed; it first compared against the logic bench's older tt table, 0.558 UI, which changed the characterisation as well as the wire) |
| Eight copies of one threshold deck at once took 136 s of processor time each, 22 % more than one alone (111 s), and sixteen at once 141 s (by hand, on the threshold deck of that CI run's tt lane) | the eight cores share their cache and memory; running twice as many runs as cores adds only 4 % | lane and characterisation processor times are quoted as CI measured them, beside an idle run where one was made |
| With the fault on rx_amp's bench, the clean-clone CI of 9087092 took 75.5 minutes (552 processor minutes): faults 3.2 minutes, but the spec check 71.3 (CI) | the spec check is bound by processor time on 8 cores, and two tails were left: the cold lane started 28.5 minutes in, and the two deser_codes runs, queued last, ran alone for their last 4 minutes | signoff runs 12 runs of a configuration at once (patience 2 for the time-outs under that load); the cold lane started 14 minutes in, and the CI of 84f639b took 69.4 minutes (527 processor minutes) |

### Characterisation tables against the landed lane

The parameter files of the CI run of b416186 (model bench, tt, slow and fast) were compared item by item with the landed lane's, which are committed as tests/cases/model_tt.txt, model_slow.txt and model_fast.txt (a rerun of the landed model bench at slow reproduced its file exactly). All figures are from the schematic.

| Table | Largest change at tt, slow, fast | Cause |
|---|---|---|
| PAD, OUTP and VSS_die pulses | the same over the landed 12 ns, now 30 ns long (3001 points) | longer run |
| rx_amp transfer | under 0.1 uV | |
| ladder taps | 3.1, 3.4, 2.8 mV, at tap 62 | the one-hot selector and the lane's shunts (lane_shunt_taps in signoff/pending) |
| strobe path at code 0, DQS at st_gate | +0.16, +0.58, +0.05 ps | |
| st_delay coarse and fine steps | under 0.01 fs | |
| rx_deskew steps | 0.5, 0.5, 1.8 ps | 10 ps time steps |
| bounce sensitivity | -1.3, -3.8, +0.2 % | char_strobe's lighter neighbours |
| slicer offsets at the two code sets | 8.5, 6.6, 4.0 mV (slicer 2 or 0 at its higher set) | each point is read in 6 mV ramp steps, with the one-hot selector and the ring's input gates in place of the ring |

### Tap selector trial

The four binary rx_tapsel trees of a pin (126 pass gates and 6 select inverters each, 552 transistors) were about two thirds of a threshold deck's transistors and a quarter of a segment's, although their codes never change during a lane run. A trial cell selected in two one-hot levels, and is now rx_tapsel. Tap 8g + k reaches group node g through the switch on line Lk, which is high in all eight groups at once, and group node g reaches TH through the switch on line Hg. That is 72 pass gates and no inverter, with the code decoded outside the cell. The switches are 2 um NMOS as in the tree, and the hold cap and TH wire are the tree's. Settling and kickback come from tapsel_settle (`signoff sim`, the trial from a copy of the deck driving L0, H0, L7 and H7). The lane decks are copies of a tt model run's threshold_a folder (codes 32 21 32 21) and of a tt lane run's operating point and isolated segment (trained codes 41 27 40 26), run by hand with the trial cell in a copy of rx_front and rx_pin, each under /usr/bin/time with the other on the second core, at a load average of about 10 on 8 cores. All figures are from the schematic at tt unless the row says slow.

| Figure | Tree | One-hot |
|---|---|---|
| Transistors a selector | 138 | 72 |
| settle_2mv_ns, tt / slow | 103.7 / 146.2 | 76.2 / 100.0 |
| th_kick_pp_mv, tt / slow | 2.64 / 2.22 | 2.62 / 2.12 |
| Threshold deck, processor s (two runs) | 192.2, 193.6 | 135.0, 135.4 |
| Operating point deck, processor s | 168.7 | 150.8 |
| Isolated segment, processor s | 551.5 | 491.9 |

The threshold deck took 30 % less processor time at the same 4094 time points, and the operating point and the segment 11 % less, in line with the 264 of 2,084 transistors that the cell removes from them. The segment took 4677 time points with either cell and gave the same Q. The effective thresholds agreed to 0.13 mV, inside the ramp's 6 mV step, but TH itself sat 2.4 to 2.8 mV higher with the one-hot cell (3.3 mV in the segment). The cause is the lane's 100 Mohm rshunt. Every node at a tap voltage, the tree's 62 inner nodes a selector among them, draws a few nA from the ladder, and with the shunt at 100 Gohm both threshold decks put tap 32 at 303.7 mV, against 296.1 mV (tree) and 298.8 mV (one-hot) at 100 Mohm.

Once the one-hot cell was the product, the committed char_front deck, which holds every selector at code 0, took 92.7 s of processor time against 132.0 s for the tree's (tt, 1423 time points each, the two run side by side by hand).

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

## Slicer

| Symptom | Cause | Fix |
|---|---|---|
| A slicer that met slicer_resolve_cold (196.4 ps) moved CK to Y to 703 ps at slow -40 C and gave no Y edge at fast (slice_ck_to_y) | the wider pair, tail and clock grew the other phase's reset kick on OUTP (24 to 42 mV up to 42 to 54 mV), which cut the overdrive of the Vref-h1 falling decision to a few mV | not kept |

slicer_resolve_cold asks for 35 mV to be resolved in 200 ps at ss, 1.14 V and -40 C. The present cell gives 245.6 ps there and 192.4 ps at slow (slicer_resolve, schematic). At the highest threshold the input common mode is highest, and the NMOS latch pair conducts only late at ss -40 C, so the speed has to come from the pair current and a lighter load. Every change that strengthens the pair, the tail or the clock edge also grows the OUTP kick. Each attempt below was run with slicer_resolve at slow -40 C and with the slice benches at the corners named (schematic).

| Attempt | Change | slicer_resolve at slow -40 C | CK to Y and other rows |
|---|---|---|---|
| 1 | NMOS latch pair from 1.5 to 1 um | 230.0 ps in the run of that attempt | kept in the cell, which the present benches measure at 245.6 ps |
| 2 | pair 7 um (dummies 5.6 um), tail 24 um, clock inverter 16 um / 8 um, NMOS latch pair 0.3 um, resets 0.3 um / 0.4 um | 196.4 ps, met | slicer_resolve 171.7 ps at slow, rx_amp bandwidth 1.229 GHz at slow, slicer_offset -2.11 mV at tt, first_bit_ok at slow and fast, slice_011 without errors, but CK to Y 434 ps at tt, 575 ps at slow, 703 ps at slow -40 C and no Y edge measured at fast. Not kept |
| 3a | attempt 2 with the NMOS latch pair at 1 um | 207.7 ps | CK to Y 611 ps at slow -40 C |
| 3b | attempt 2 with a 1.5 um clock PMOS | 215.5 ps | no Y edge at slow -40 C, CK to Y 277 ps at fast |
| 3c | clock-inverter PMOS from 4 to 1 um alone | 238.1 ps | CK to Y unchanged, slicer_resolve at slow from 192.4 to 197.3 ps. Not kept |
| 3d | 3c with a 0.5 um NMOS latch pair and smaller resets | 230.6 ps | CK to Y 809.5 ps at slow -40 C |
| 3e | 3c with a 24 um tail and a 12 um clock NMOS | 244.0 ps | no Y edge at slow -40 C |

Single changes on the present cell gave 234.0 ps with 0.3 um / 0.4 um resets, 228.8 ps with 0.2 um resets, 251.0 ps and 235.5 ps with a 4.5 um and a 2 um latch PMOS, 224.6 ps with a 0.5 um NMOS latch pair and 225.5 ps with a 24 um tail. An 8 um pair reaches 196 to 201 ps but puts amp_bandwidth at slow at 1.174 GHz, below its 1.2 GHz row.

The row stays unmet at 245.6 ps.

## Strobe path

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
| st_restore 212 ps from the rx_amp crossing to OUT | the pull-up passed two mirror poles, and the small first inverter was slow on a slowly rising hz | single NMOS mirror load with hz on the INN drain, larger inverters (pad to OUT 281 to 198 ps at tt) |
| doubling the st_restore tail current gained only 30 ps | the 2 um diode loads sat at 0.78 V, so the pair ran in triode and the tail rose to 1.0 V | diodes of 8 to 10 um and a small pair, so the off device turns fully off |
| st_restore duty error 30 to 60 ps in the sweep | the direct pull-up and the mirrored pull-down differ by one pole | mirror at 0.6 of the diode current and a low first trip point |
| st_gate had 270 transistors | a static double-edge flop (two latches and a mux) for every bit | even and odd registers on opposite edges with one mux as the gate, 160 transistors |
| gate deck failed its operating point at fast | the closed dynamic latches floated at DC next to st_delay | weak keepers on the latches that are closed while CK800 is low |
| gate opened one step late at fast in the second trial | the first keepers (0.3 um by 0.5 um) held a master at 0.42 V against GPAT through 1 kohm and two switches | keepers of 0.15 um by 2 um |
| st_clkbuf 178 ps | four stages of fanout 2.6 against a wire-dominated load | two stages of fanout about 5 (106 ps rising, 113 ps falling) |
| a probe deck with cell copies named by suffix stopped with "device already exists" | a source named vd plus the suffix D clashed with vdd, since SPICE names are not case sensitive | suffixes that cannot spell another net |
| strobe_bounce at 43.5 ps against 40 ps at tt | mainly the reworked st_delay and rx_deskew (40.2 ps with the first strobe cells), plus about 3 ps from the new st_restore | not fixed; a 20 pF local-supply cap in st_restore and st_clkbuf did not help. With the present cells the figure is 41.2 ps at CK0 |
| st_restore duty-cycle error 10.08 ps at slow in the sign-off run, against 10 ps | making st_restore faster (PAD to its output 281 to 198 ps at tt) traded against its slow-corner duty cycle, and the margin of 0.9 ps seen in its own bench was spent | not fixed in that version. The present cell gives 2.6 ps at slow and 8.3 ps at fast (restore_duty) |
| The delay bench ran past its 30-minute time-out at every corner on a loaded machine, and took 11 minutes of processor time at tt on an idle one (delay) | one 560 ns transient on one ngspice thread walked all 256 codes | the bench is a script that runs four decks of four coarse codes side by side, each under 5 minutes of processor time at every corner, and strobe_codes joins their tables |
| With a run-in of eight pulses, the first codes of the later delay decks read up to 0.9 ps (rise) and 1.6 ps (duty error) off one long run over all 256 codes at tt (delay, split against a hand-run copy of the deck over coarse codes 0 to 15) | the path had not settled in the 10 ns of run-in from its operating point | a run-in of 16 pulses, after which those codes read within 0.2 ps (rise) and 1.0 ps (duty error) of the long run, the spread that codes far from a boundary show between the two runs |
| A hand-run copy of a delay deck stopped with "Mismatch: 0 formal but 2 actual params" on the fixtures | the deck included the cells twice, once through the header, and with the second copies ignored ngspice did not give rx_slicer the m parameter that the fixture's m=2 asks for | the netlist is included once |
| The fixtures' m=15 instances did not stand for 15 copies (ngspice 45, checked on resistors) | ngspice adds m={m} to every line below an instance with m, so an inner m is replaced rather than multiplied (m=3 around m=2 around a device gave 3 copies), and once one instance of a subcircuit has an m, the device m inside every other instance of it falls to 1 | the fixtures carry m on device lines only and are never instantiated with m (main, 759fc1d) |
| The delay decks could not write their table from the transient's plot (delay) | ngspice's control language can't name a vector of another plot through a variable (`$plot.vector`), nor assign into another plot, and `wrdata` of vectors with no scale wrote a single row | the deck's measure loop fills vectors in the transient plot, and a new plot with the code as its scale copies them from tran1 and writes them with wrdata |
| duty_error_max_ps at fast read 10.3 ps against its 10 ps row once the bench had the fixtures' pin clock loads, and 9.75 ps in the run with the longer run-in (delay, code 212) | the four real rx_slicer make CK1 rise 2 to 5 ps earlier against CK0 than the hand-written loads did, and single codes move by up to 3 ps of duty error between two runs at fast | not fixed, and the row has no margin left at fast. A slightly narrower st_delay entry PMOS would centre the path, since it moves the balance at every corner alike (about 8 ps for 0.15 um), but that is a change of the cell and is not made with the bench |

## Strobe path first edges

| Symptom | Cause | Fix |
|---|---|---|
| First edges 47 ps early at code 255 at tt (first_edge) | the bleeders stopped when GATE rose, but the cells draw nothing until the first edge arrives, so vl rose 14 mV in st_delay and 26 mV in rx_deskew | every bleeder is held on until the first edge reaches its part of the path |
| st_delay first edges 22 ps early at slow and code 255 after that fix (first_edge) | the rppd bleeder was about 25 % weak at slow against the running current, and 33 ohm turned that into 7.6 mV | local supply of 10 ohm and 82 pF, legs 7 % stronger |
| rx_deskew first edges 7.5 ps early at slow and 3.7 ps late at fast (first_edge) | the bleeder tracks the running current only to about 15 % | local supply of 55 ohm and 16 pF |
| First CK0 edge 15 to 25 ps late (first_edge) | the idle plates of the dn2 bank rest at VSS and are clamped on the first fall | plates tied to vl while the gate is closed |
| Deskew range at fast down to 119.8 ps and slow step up to 11.3 ps with those ties (deskew_codes) | junction capacitance of 0.3 um ties with the code device at the plate | 0.15 um ties with the GATE device at the plate |
| st_restore first edge 4 to 5 ps late at every corner (first_edge) | the tail swings kick the IB diode node through the tail gate, which adds 23 mV over about six edges | 1 pF cap_cmim from IB to vl |
| st_clkbuf vl 13 mV low at the first edge at fast (first_edge) | each rising edge takes about 160 fC of trunk charge from the 10 pF cap | 30 pF |
| strobe_duty at -9.7 ps at fast after the changes above (delay) | the rise-fall balance of the path moved | st_delay entry PMOS on the IN side from 2.4 to 2.25 um |
| Delay steps read 9.2 ps and then 1.0 ps around code 8 (delay) | a fine bit turned off between pulses leaves its plate at VSS, and the next edge clamps it | the pulse after a change to an even fine code is not measured |
| strobe_bounce rose from 39.4 to 41.2 ps at CK0 at tt with the changes above, against 40 ps (bounce) | no single change carries it, since undoing each one alone gave 40.4 to 41.6 ps | not fixed. The first-edge changes are kept, because without them the first edges of a read move by up to 94.5 ps |

## Capture ring

| Symptom | Cause | Fix |
|---|---|---|
| Q read wrong at slow (deser_reads) | the slave of each output flop took its input from the master's store node, which is held only by a clocked inverter, and charge sharing made Q settle about 0.5 ns late | the slave takes the master's inverter output, and an extra driver after each front flop restores the polarity |
| Bit 15 lost when the gate closed before the last CK1 edge of a read (deser_reads) | the ring stores bit 15 on that edge, and RSTB low stops the store clocks | the bench closes the gate 0.7 ns after that edge. GATE must reach the pin about 0.7 ns after its last CK1 edge at slow. The lane's gate windows close about 1.6 ns after the last DQS edge at st_gate, while the pin's last CK1 edge comes 0.9 ns (code 0 at tt) to about 2 ns (high codes) after it, so by estimate an isolated read may lose bit 15 at high codes |
| Setup of the front flops only 124 ps at slow (deser_reads) | the store clock was two gates after the other phase's edge, and the flop itself samples about 90 ps before its clock | store clock six gates after the edge |
| Groups not ready when read at slow (deser_reads) | a group is complete only about 1 ns after the edge that stores its last bit at slow | the bench's RCLK comes 0.6 ns later |
| Idle current inflated (deser_reads) | the slicers settle over about 1 ns after the gate closes (500 uA decaying), and the read port switches at every RCLK edge | measured 1.3 ns after the gate closes, between RCLK edges |
| deser_codes compared the previous word | Q at an RCLK edge still shows the word loaded one edge earlier | Q is read 1 ns after the edge |
| An intermediate deser_reads failed its operating point at slow -40 C with KLU (deser_reads) | not found | the final deck converges without a node shunt |
| deser_reads decided the first bit of read 2 wrong at fast with read 2 35 mV beyond the threshold in use | the bench's slicers are untrimmed, and at fast their thresholds sit 19 to 26 mV below their taps (trim bench, nominal devices), most of the 35 mV | read 2 puts OUTP 50 mV beyond the threshold in use |
| deser_reads at slow read Q past the end of its 35 ns run once RCLK carried the capture rings' read clock inverters in place of a 50 fF lump (deser_reads) | Q is read 1 ns after each RCLK edge, and the last edge came 12 ps later, at 34.0 ns | the run goes on to 36 ns |

## Clock cells

| Symptom | Cause | Fix |
|---|---|---|
| st_delay OUT stuck low (first cut) | internal nets f1 and f2 were the ports F1 and F2 (SPICE names ignore case) | renamed |
| delay bench read 7 ps at code 15 at slow (first cut) | the first OUT edge after an input edge belonged to the previous input edge once the delay passed one period | both edges are counted from the start of the run |
| fine full scale 1.05 of a coarse step at slow (first cut) | fine steps were pure cap_cmim delay, which grows faster over corners than the coarse step | rppd in series with the fine driver |
| coarse steps from 63 to 74 ps at fast, 1 ps left at code 63 to 64 (first cut) | idle taps coupled into the selected path through the off gates of the tap mux | entry-point chains with gated entries, no tap mux |
| st_delay code-0 delay 669 ps at tt | the edge passed a coarse stage, a tap buffer, four mux levels, two restoring inverters, two fine stages and an output driver at every code | entry-point chains (code 0 passes no cell), fine bank on OUT behind an rppd |
| first entry-point line 366 ps at code 0 at tt | NAND3 entry gates (IN and two select lines in series) and small merges driving four entries each | one-hot selects decoded once by NOR2, NAND2 entries, wider merges |
| 15 reversals on the falling edge at slow, rise-fall difference 386 ps at code 255 | the cell's rising step was 19 % longer than its falling step at slow, so the output pulse shrank along the line until the fine bank could no longer settle | wider PMOS in the cell NAND2 and inverter (87 ps difference left at slow) |
| fine ratio 0.98 on one edge and 0.70 on the other at slow | the fine delay of each edge is set by one side of the merge NAND2 | merge NMOS and PMOS set at slow so both ratios sit near 0.85 |
| fine_ratio_min 0.799 at fast | the fine full scale tracks the coarse step only to about 10 % from fast to slow | fine bank 3 % larger (0.822 at fast, 0.921 at slow) |
| single-node rx_deskew 390 ps at code 0 at tt | the split stage hung on the slow delay node and drove a large output inverter | smaller rppd, more cap_cmim, sized split (300 ps at tt) |
| single-node rx_deskew rising range 118 ps at fast, falling 128 ps | one delay node sees the driver PMOS on one edge and the NMOS on the other | driver PMOS below 2:1 (129 and 127 ps) |
| single-node rx_deskew step 11.5 ps and CK0-CK1 crossing 26.8 ps apart at slow | the split stage on the slow node gives a delay that grows less with each added cap (LSB 9.6 down to 4.5 ps) | not fixed, the first-cut cell is kept |
| deser errors not whole numbers (first cut) | `let x = a > b` in an ngspice control block redirects output to a file named b | comparison written with gt |

## Trim bench

| Symptom | Cause | Fix |
|---|---|---|
| One slicer at tt, nominal devices, fell outside the +-30 mV coarse window at the reset codes | reset codes 40 and 22 chosen from the taps alone, ignoring the 24 mV shift above | reset codes 45 and 27, the codes trained at tt |
| 3.4 s of CPU a ns of transient | a 10 ps step is also ngspice's maximum step | 25 ps output step, 100 ps maximum step, trtol 20 (the same flips as the default at tt) |
| A run at the tt corner also ran the 16 mismatch samples | a row with samples runs whenever its corner is run | `--samples 0` for corner runs |
| Mismatch sample 8 stopped with a time step too small on the bias_gen start-up node | trapezoidal ringing on a stiff high-impedance node at trtol 20 | xmu 0.4 |
| The trim run at tt stopped with a time step too small on ib0 once the capture ring and the first-edge strobe cells were in (last CI run) | the same trapezoidal ringing, which xmu 0.4 no longer damped enough | Gear integration |
| Mismatch sample 12 did not settle in six passes | decisions that depend on the neighbours by a few mV kept moving the predicted code | a slicer is settled once the search points to any code already measured, and keeps the nearest |
| Every pass spent 2.5 to 4 s of CPU reading the deck again, and the DC transfer took 14 to 16 s | each pass was set with alterparam and reset, and the DC transfer had 1201 points | codes and ramp set in place with alter, DC transfer of 201 points |
| With the one-hot tap selector, mismatch sample 8 stopped in its fourth pass at 15.6 ns with a time step too small, named on rx_term's ESD diode, which voided the 16-sample run at tt | not found; the new cell changes the sample's mismatch draws and the solver's path, and the same sample ran through both with a 50 ps step limit and with the default trtol (by hand) | 50 ps step limit in every pass, which carried all 16 samples and the three corners |
| Mismatch sample 4 at tt did not settle in eight passes in the CI runs of b416186 and 433ef75, so threshold_error printed no figure | TH0 at code 42 sat 2.5 mV below its target, while code 43 lay above the fine window (more than 6 mV high) and code 41 below it: a step near 9 mV there in that sample. The search went on between 41 and 43, and only codes found inside the window counted as measured, so it never stopped | every code tried in the fine window counts as tried, found or not; the slicer settles once the search points to a tried code, on the nearest code found inside the window, and one with none fails the search. The 16 samples at tt (`signoff sim` of 25fdb1b) gave 1.51 to 3.52 mV in 3 to 5 passes, sample 4 2.66 mV on TH1 |

## Link model and training logic

| Symptom | Cause | Fix |
|---|---|---|
| With st_gate's LOAD falling on the CK800 rising edge of RCLK edge r + 1, the phase that the step mapping 8(r + 1) + 2 implies, a tt lane run (schematic, README tt codes, G = 21, one isolated read, run by hand) opened the gate four times in one read and delivered fd80 for 2860, and at fast seven times; with LOAD as one CK800 cycle in every RCLK cycle, st_gate by hand (tt, schematic, ten patterns of 8 steps) differed from the datasheet on 1 of 80 steps, the bit-7 step of 00000000 followed by 00000001, which showed 1 | dq_gate holds gload at 1 and nothing in the IP makes the one-cycle LOAD pulse; with LOAD falling on that edge the even register's last loading edge comes 625 ps later, after gpat has changed, since RCLK lags CK800 by 0.29 to 0.56 ns; with a load every cycle the next pattern's GPAT0 shows from t0 + 9 steps, so GPAT7 is never shown, and dq_gate's patterns do not keep GPAT0 equal to the present gate state | the datasheet (ports, GATE paragraph), the strobe path's st_gate section and the logic's Timing name the LOAD pulse: high across one CK800 falling edge, falling 150 ps after the CK800 rising edge in the middle of the RCLK cycle, which gave error-free reads at tt, slow and fast (lane runs by hand), with the gate opening four steps earlier for the same G; the lost bit 7 (G with (G - 2) mod 8 = 0 opens a step early, G mod 8 = 5 closes a step early, and the model trains G = 21 at tt and fast) is written down, and no read was seen failing from it; the link model does not reproduce it |
| The rx_deskew characterisation took about a minute a code, 32 minutes in all (lane characterisation) | each code was set with alterparam and reset, which parses the deck again and finds the operating point from scratch | the codes are set in place with alter (about 3 s a code) |
| The model's bounce jitter came out at 168 ps at tt, 0.27 UI of the window (link_model) | the supply sensitivity was taken from a DC lift of VSS_die, 1.86 ns/V at tt, while the clock cells' supplies are filtered to VSS_die, so a fast bounce is mostly common to both of their rails | a current step into VSS_die, which rings on the bump network, and a least-squares ratio over the 15 pin clock edges after it: 0.57 ns/V at tt (51 ps of bounce jitter), against 41 ps for 80 mVpp in the bounce bench |
| The amplifier fit put its delay on a grid point, -5 ps at slow instead of -1.1 ps (model_params) | a coarse pole grid, with the delay refined only near the grid's best point | the best pole is found again for every delay |
| The link saw no gate opening during the coarse sweep, so no strobe edge was stored (link_model) | a gate change at exactly the end of an RCLK cycle was left for the next cycle, which then started its search after it | a change at the cycle's end is taken in that cycle |
| The model's inner eye of pin 0 read -490 mV while every word was right (link_model) | bits older than 40 ns were dropped as each read was sent, so the eye, taken after a stream of 15 reads, saw OUTP at its all-zero level | bits are kept for 400 ns, a whole stream |
| Pins 1 to 15 carried twice their seeded skew (link_model) | the link added each pin's skew to its launches and the pin model added it again | the pin model alone adds it |
| Training timed out in its coarse step at slow (link_model, slow table) | the codes between the eyes of j + 2 and j + 3 split their errors between two offsets, so their sum looked good, and the run of good codes joined both eyes under the offset of j + 3, which the preamble cannot serve | a run also ends where the best offset changes, and good codes lie within a sixteenth of the way from the fewest to the most errors rather than a quarter |
| At tt the strobe trained about 100 ps before the middle of the model's eye (link_model, tt table) | code 0 sat on the edge of the eye with a few errors, so with a quarter as the good bound the run reached down to code 0 and its middle was a step early | the sixteenth bound above leaves code 0 out at tt, and the run's middle moved to coarse code 3 |
| At slow the window came out at 0 UI, and pin 0's eye at 129 mV (link_model, slow table) | the eye of j + 2 is cut off below strobe code 0, so the middle of each fine and deskew run lay late in the eye, and one pin's trained instant fell outside its own window | where the coarse step had to take the eye that holds code 0, the strobe stays at code 0 and each pin's deskew takes the first code of its run (0.55 UI, 197 mV) |
| The model's inner eye of pin 0 at tt read 200 mV where the transistors read 117 mV at the same codes (lane at tt, an earlier logic version) | the strobe path had been characterised with 40 fF standing in for the pin's clock loads, on the first edge after idle, and came out about 75 ps longer than the lane's settled edges, so the model sampled later in the eye than the transistors did | char_strobe drives the pin's own rx_pin and the model takes the settled edges 3 to 6 (2328.6 ps at tt, against about 2320 ps in the lane) |
| model_params found no CK0 edge after 13 ns at slow (model bench, slow) | the eighth DQS edge's CK0 falls past the end of the 14 ns run at slow | edges 3 to 6 are averaged |
| The Verilated model failed to compile after an RTL change, with members missing from its generated classes | an incremental build kept generated files of the earlier RTL next to the new ones | after an RTL change in a working tree, the Verilated folder is rebuilt from nothing (rm -rf build/cmake/model/CMakeFiles/lichen_logic.dir/Vdq_read_top.dir) |
| The logic bench's check of the trained thresholds against the model's conditional-eye centre missed slicer 0 at slow by 23 mV (logic bench) | the check took the eye over bits 8 to 231 of a stream, while the search also sees the first bits after the idle preamble, and the strobe and deskew are recentred after the search | the eye is taken from the stream's first bit, and the bound is 4 ladder steps, half the h1 split that the checker slip of R3 takes away (that slip moves the upper codes by 54 and 64 mV at slow) |
| Synthesis of dq_train alone took 254 s and 8.1 GB (Yosys) | part-selects with a variable index into the 384-bit threshold vector and the wide count buses, inside per-pin loops, became full-width shifters | loops over a constant index with a condition, and each pin's slice taken first (18 s and 0.29 GB; the whole top 65 s) |
| The pin registers read back 0 (training testbench) | the pin blocks were decoded from address bits 7:6, which put pin 0 at 0x40 | decoded from 0x10 + 4p |
| An incomplete always_comb passed the latch check (synth-check) | read_slang turns it into a loop through a multiplexer rather than a latch cell | the check also runs Yosys's check -assert, which fails on the loop |
| The checker's self-check passed a checker that classed bits by the received previous bit (prbs_check) | errors placed on every third bit never changed a received previous bit | errors on two bits in three, so that runs of errors occur |
| Icarus rejected the RTL (reset test) | enum ternaries without a cast, and a for loop with a non-constant start inside always_ff | casts added and the loops made constant |
| The model's inner eye at fast read 242.1 mV against the transistors' 198.9 mV, 21.7 % apart (CI run of commit c5ff608) | the transistor lane takes its eye over the two isolated reads as well as the stream, and the first bits after the idle preamble set its worst margins, while the model took the stream alone | the model takes the same bits: both isolated reads, the second after the shortest gap, and stream bits 8 to 231 (234.6 mV, 17.9 %, link_model on that run's fast parameters) |
| The planted logic fault did not build in signoff's copy of the project (CI run of commit c5ff608) | the copied build folder's CMake cache names the original's paths, so cmake refused it | the fault's build configures a fresh build folder in the copy and builds the logic bench alone |

## Drawn slice

Figures in this section come from `signoff run signoff/rx_slice.toml --only drc,lvs,pex` on each drawing, summed per net with layout/net_wiring.py, and from hand runs of the named benches on those extracted netlists. Only the last drawing is committed.

| Symptom | Cause | Fix |
|---|---|---|
| In the first drawing (one NMOS and one PMOS row 166 um long, with an 11-track routing channel between them at 0.42 um pitch) the slicer outputs carried 35 fF of wiring, IN 72 fF and the latch outputs up to 29 fF, and the first bit at slow was decided wrong (bench slice_first_bit): phase 0's Vref-h1 slicer had not resolved 600 ps after its edge | every terminal rose on its own strap into the channel, nets of one phase ran past the other phase, and neighbouring tracks coupled over tens of microns (IN to RSTB 18 fF); with every extracted capacitor scaled by 0.25 the case still failed on its second edge, and with none it passed | two tiers, one for each phase, with a free track between nets and a free column between straps: slicer outputs 19 fF, IN 37 fF |
| With tracks laid over the rows instead of a channel, so that straps are short, the slicer outputs still carried 14 fF and IN 29 fF, and the first bit at slow was still late (bench slice_first_bit): the Vref-h1 slicer took about 450 ps to resolve where the schematic takes about 190 ps, and Y0 reached half swing 60 ps after its capture point | the latches and the mux of a phase sat at one end of the tier, so the latch outputs crossed a slicer and IN ran the tier's length; with every extracted capacitor scaled by 0.5 the case passed | each mux in the middle of its tier between two slicer and latch pairs: IN 17 fF, latch outputs 16 fF; slice_first_bit then passed at slow and fast |
| slice_011 at fast gave 3 wrong bits on the next drawing (extracted): a 90 mV input to the Vref+h1 slicer hung near 0.55 V on both outputs for about 300 ps | the slicer's own output terminals were spread over 15 um of its row, and its latch's S and R gates sat in the middle of the latch; a run with the slicer outputs' wiring removed gave 0 errors, and with the wiring of ckd or of the StrongARM's inner nodes removed it still failed | each slicer's cross-coupled pairs and output resets at the end that faces its latch, and the latch's S, R and Q devices at the end that faces the slicer: slicer outputs 11 fF, and slice_011 at fast gave 0 errors with ck_to_y 281 ps |
| IN carried 20 fF, 6.6 fF of it to RSTB | RSTB and IN were assigned neighbouring track levels over most of their length | IN keeps the levels on either side of its track free: 15.3 fF, the estimate that the schematic carries, for 18 % more area |
| rx_amp's bandwidth at slow fell to 1.178 GHz against its 1.2 GHz row (schematic, bench amp_corners with the slice's 15 fF input wire as a deck capacitor, on a branch without the slice's wire estimates) | amp_corners loads OUTP with four slicers alone, while the 15 fF estimate of the slice's input wire sat inside rx_slice, so the amplifier row never counted it | open: the lane keeps the estimate inside rx_slice until rx_amp gains the bandwidth or the bench loads OUTP with the extracted slice |
| The lane's strobe characterisation at slow stopped in its operating point with the extracted slice ("timestep too small" on a strobe ESD diode, singular rows on the latches' inner nodes) | the KLU solver; the same deck found its operating point under the default solver, and under KLU with the schematic slice | open, with the lane still on the schematic slice |
| The slice bench gave 49 wrong decisions of 127 at tt on the extracted slice, and 10, 14 and 38 at tt, slow and fast on the schematic (bench slice) | at the ends of the threshold span with 35 mV of overdrive, nearly every error is a bit after a 0 decided by a Vref-h1 slicer; we think the kickback dummies no longer cancel the tail step's charge on rx_amp's resistive output at the low end of the span, which is not proven | open; the slice is error-free with 50 mV of overdrive at tt and fast (schematic) |
| With the drawn slice in the lane in place of the schematic slice (lane runs by hand on the extracted slice, one isolated BL16 read after idle; ss, 1.14 V, -40 °C, wcs passives, VDDQ 0.57 V, tDQSCK 3 ns), a read lost 2 of 16 bits on the codes that training finds for the drawn slice's own offsets (31, 30, 31, 30; +26 mV on the Vref+h1 slicers, -30 mV on the Vref-h1 slicers) and 3 on the README's slow codes (word 2000 for 2860); at slow (125 °C) it delivered 160 of 160 bits on codes trained for it (33, 26, 33, 25) and lost bit 6 of each isolated read on the README's slow codes | every analog decision was on the right side of its threshold (inner eye about 210 mV against the effective thresholds); the lost bits are 1s after 0s decided by the phase-1 Vref-h1 slicer, whose Y rose 659 and 682 ps after its CK1 edge, 66 and 86 ps after the CK0 edge that stores it, so the capture ring kept the old 0 (falling Y takes 470 to 490 ps); at slow the drawn Vref+h1 slicers switch about 18 mV above their taps where the schematic's switch about 22 mV below, so codes trained on the schematic miss; the schematic slice in the same deck on the README's codes delivered all 16 bits, and no bench saw it, since the lane simulates the schematic slice and the slice bench runs the slice alone | open (rx_slice_layout in signoff/pending): the drawn slice's CK to Y must come under one UI at the slow corner at -40 °C |
