Design review
=============

The plan of the read lane was reviewed before design by readers who had only the requirements and the plan, and who
worked concrete cases through it. Each finding below was recomputed on the plan and the plan was fixed before any
circuit was drawn. Severity is C (critical), M (major) or m (minor). A finding marked open is fixed in a later
revision of the part it names, and where it fails a row of the specification, that row stands in ``signoff/pending``
until the fix lands.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 5 40 30 20

   * - #
     - Sev
     - Failing case
     - Fix or reason for none
     - Test or run
   * - R1
     - C
     - The strobe path lags DQ by about 400 ps plus the strobe delay, so DQS edge j samples bit j+1. With a static
       2 tCK preamble no edge samples bit 0 of an isolated burst, and no training step sets the word framing.
     - Toggling read preamble (1 tCK static low, 1 tCK toggling). The gate is placed in 625 ps steps on both CK800
       edges so that it opens in the static part. A framing step stores a bit offset per pin.
     - ``lane`` starts with one isolated BL16 read and counts its bit 0 (row ``burst_bit0``). ``gate_steps`` shows
       the gate moving in 625 ps steps (rows ``gate_step`` and ``gate_glitches``). ``logic`` trains at all three
       corners' tables and compares isolated reads word by word (row ``logic_bench``).
   * - R2
     - C
     - Gate training ran first on the reset strobe code, so at fast and slow some pins fail at every gate position.
     - Coarse strobe centring first with the gate held open, then the gate sweep against each pin's known PRBS start.
     - ``logic`` at the three corners' tables: training from reset ends done, and a gate three steps past the trained
       one, which misses the preamble's toggling cycle, is rejected by the read check (row ``logic_bench``). A gate
       two steps late opens while the preamble is high and its runt edge still samples bit 0; the bench prints that
       case and does not judge it.
   * - R3
     - C
     - With FORCE on the Vref+h1 slicers, a checker that predicts from received bits counts errors on the wrong
       class, and the h1 split collapses.
     - ``dq_prbs_check`` runs from the pin's seed and counts a forced point only where the reference's previous bit
       selects the forced slicer.
     - CTest ``logic.prbs_check`` (errors after 0s only, and after 1s only). ``logic`` at slow: each trained code
       within 4 ladder steps of the model's conditional-eye centre. The planted fault ``checker_class`` moves three of
       them by 54, 64 and 18 mV and is caught there.
   * - R4
     - C
     - PAD moves by half of a VSS bounce while a VREF decoupled to VSS moves by all of it. The planned eye measure
       (minimum over ones plus minimum over zeros) cancels the threshold and hides a 40 mV threshold error.
     - ``vref_gen`` splits its decoupling between VDD and VSS so that VREF moves by half of the bounce. The inner eye
       is measured per slicer as twice its smaller margin to the threshold in use.
     - ``vref_bounce`` prints the PAD minus VREF residual (row ``vref_residual``). CTest
       ``meas.eye.threshold_high_ones_first`` and ``meas.eye.threshold_high_zeros_first`` (a 140 mV eye with the
       threshold 40 mV high reads 60 mV in both orders). ``inner_eye`` at slow.
   * - R5
     - M
     - Each mux output is valid for about one UI, not two, because the other phase's decision changes its select.
       A deserialiser that captures on its own phase's next edge stores the reselected value.
     - ``rx_deser`` captures Y0 on CK1 and Y1 on CK0.
     - ``slice_011`` at slow and fast (0-1-1 middle bits between the thresholds, row ``slice_011``). ``prbs_errors``
       at every corner.
   * - R6
     - M
     - A constant-gm bias moves the output common mode and the ladder by 1.4 to 2.3 times over corners, starving
       the StrongARM tail at slow and shrinking the ladder span at fast.
     - V/R bias, so that the common mode and the taps are resistor ratios. Ladder range restated as CM ± 125 mV.
     - ``amp_corners`` at all three corners (rows ``amp_common_mode``, ``amp_gain``, ``amp_bandwidth``,
       ``amp_saturation``). ``ladder_taps`` at all three corners. ``threshold_error_corners`` (bench ``trim``).
   * - R7
     - M
     - Releasing the latches at gate open lets the phase that idles in evaluation pass a stale decision, so bit 0
       is decided against Vref+h1 after a burst that ended in ones.
     - The first gated edges decide on the low preamble, so both phases hold a fresh 0 before bit 0.
     - ``slice_first_bit`` at slow and fast, with the idling StrongARM started at 1 (row ``first_bit``).
   * - R8
     - M
     - The lane took codes from a model pin with seeded offsets and skew that the transistor pin lacks.
     - Model pin 0 is the transistor pin's twin with no seeds.
     - ``logic`` at tt: pin 0's codes are the same with seeds 1 and 2 for pins 1 to 15. ``link_model`` with seeds 1,
       2 and 3 at all three corner tables gave the same codes and eye for pin 0.
   * - R9
     - M
     - A pulse response taken through ``rx_amp`` from the all-zero level sees 0.81 of the balanced gain.
     - The model takes the pulse response at PAD and applies the amplifier's measured DC transfer curve.
     - CTest ``model.amplifier``: a square-law stage on a known channel, 0.53 mV from direct evaluation against
       79.8 mV for superposed OUTP pulses. ``lane`` prints ``model_eye_error_pct`` (row ``model_agreement``).
   * - R10
     - m
     - A 4-bit deskew cannot give 120 ps at fast with steps of 10 ps or less at slow.
     - 5-bit ``rx_deskew`` code.
     - ``deskew_codes`` at fast (row ``deskew_range``) and slow (row ``deskew_step``).
   * - R11
     - m
     - A 700 ps strobe range at fast often holds no whole eye.
     - ``st_delay`` designed for 950 ps or more at fast.
     - ``delay`` at fast (row ``strobe_delay_design_range``, 950 ps).

Second review
-------------

A second reading of the plan raised four more cases. Each was worked through on the first lane, and each held.

.. list-table::
   :header-rows: 1
   :widths: 5 5 40 30 20

   * - #
     - Sev
     - Failing case
     - Fix or reason for none
     - Test or run
   * - S1
     - M
     - An isolated BL16 read brings at most 11 strobe cycles. The last beat is captured in cycle 9 and needs RCLK
       edges that never come once the gate closes, so the last bits of an isolated read never reach the FIFO.
     - ``rx_deser`` became a capture ring of 12 pairs that stores each decision by strobe count, read on RCLK from
       CK800 by group (see L1 and P1 below).
     - ``lane`` rows ``isolated_bits`` (16 of 16, both reads) and ``read_errors``. ``deser_reads`` at slow and
       fast (row ``deser_read_errors``).
   * - S2
     - M
     - RCLK branches off before ``rx_deskew`` while the shift registers run on the deskewed clocks, so at some legal
       code a register shifts just as RCLK loads it.
     - ``rx_deser`` retimes the load with the pin's own clock, on the edge farthest from RCLK's transition.
     - ``deser_codes`` at both end deskew codes at slow and fast (row ``deser_end_codes``).
   * - S3
     - M
     - The slicer and amplifier headroom was budgeted hot, but it is least at slow process, 1.14 V and -40 °C.
     - ``rx_slicer`` and ``rx_amp`` were checked at ss, 1.14 V, -40 °C. The slicer pair is held at 6 um by the
       amplifier's bandwidth at slow, so the slicer misses 200 ps there (245.6 ps after three recorded attempts,
       see the slicer section of the design notes).
     - ``slicer_resolve`` and ``lane`` at the slow corner at -40 °C (rows ``slicer_resolve_cold`` and
       ``prbs_errors_cold``). The slicer row stays open.
   * - S4
     - M
     - Timing is trained before thresholds, so a slicer whose untrimmed offset is still within the ladder's trim range
       makes errors at every delay code and training times out.
     - Until thresholds are trimmed, timing steps take the code with the fewest errors, and errors are counted by
       expected bit so that the threshold search knows which way to move (``dq_train``, ``dq_prbs_check``).
     - ``logic`` at tt with one slicer 70 mV off: training ends done and reads are right (row ``logic_bench``).

Review of the first lane
------------------------

The landed first lane was read again at a design review, netlists, benches and lane script, with one
scratch run of 16 amplifiers on one VREF at tt. Findings L6 to L8 rest on reading and hand estimates, so their
sizes were confirmed by the benches named.

.. list-table::
   :header-rows: 1
   :widths: 5 5 40 30 20

   * - #
     - Sev
     - Failing case
     - Fix or reason for none
     - Test or run
   * - L1
     - C
     - The deserialiser's reset fought a flop whose clock rests high once the strobe stops, so a second read
       loaded stale bits, lost bits 0 and 1, and the pins drew about 8 mA with the gate closed.
     - Capture ring whose pointer and store clocks clear through gates in their own loops, with data slots that are
       never cleared, and write stacks whose data lines RSTB turns off two gates before the pointer clears.
     - ``deser_reads`` (two reads with the strobe stopped high and then low) at slow and fast, rows
       ``deser_read_errors`` and ``deser_idle_current``. ``lane`` with two isolated reads 4 tCK apart, rows
       ``isolated_bits`` and ``read_errors``. Fault ``ring_early_start`` on ``deser_read_errors``.
   * - L2
     - C
     - VREF fed 16 amplifier INN gates, and their gate charge moved it by 44 mV with 16 pads stepping.
     - A 69 fF cap_cmim from each pin's OUTN to VREF returns the charge, and vref_gen has 15 pF a side.
     - ``vref_bounce`` with 16 real ``rx_amp`` behind their channels and seeded PRBS pads (row ``vref_residual``).
       ``lane`` with 15 neighbour ``rx_amp`` on VREF, each behind its own DRAM drive and channel.
   * - L3
     - C
     - CK to Y of 566 ps at slow left Y0 60 ps ahead of the CK1 edge that stored it, and none at -40 °C.
     - The ring's front flops store six gates after the other phase's edge, with hold checked at fast. CK to Y itself
       still misses 450 ps at slow (503 ps) and at -40 °C (538 ps).
     - ``deser_reads`` rows ``capture_setup`` (slow), ``capture_setup_cold`` (slow, -40 °C) and ``capture_hold``
       (fast). ``slice_011`` at slow, fast and slow -40 °C (rows ``slice_011`` and ``slice_011_cold``).
   * - L4
     - M
     - The falling edge was later than the rising edge in the strobe cells, so CK1 missed CK0 plus one UI by 41 ps
       at slow code 0 and by 69 ps at code 255.
     - Delay cells of two equal NAND2, both edges through the same devices, and the entry PMOS set for balance.
     - ``delay`` over all 256 codes at slow and fast (row ``strobe_duty``).
   * - L5
     - M
     - One phase's reset kicks OUTP during the other's decision, so effective thresholds sit about 24 mV below their
       taps and the eye against the tap read optimistic.
     - The lane measures each slicer's effective threshold on a slow ramp with both phases clocked and takes its
       eye and codes against it.
     - ``lane`` prints ``th_offset0_mv`` to ``th_offset3_mv``. CTest ``lane.lane_eye_against_effective_threshold``.
   * - L6
     - M
     - The filtered supplies of the clock-path cells rested at VDD with the gate closed and drooped within the
       first strobe cycles, so the first bits of a read were sampled 20 to 30 ps early.
     - Bleeders that load each local supply while the gate is closed and stay on until the first edge reaches
       their part, with stiffer local supplies.
     - ``first_edge`` at codes 0, 128 and 255 at every corner (row ``strobe_first_edge``).
   * - L7
     - M
     - A delay code change while the strobe runs cuts a runt pulse into the clock.
     - Codes change only while the gate is closed.
     - ``logic`` at the three corners' tables: no code changes with the gate open, counted by the link model over all
       of training and the reads (row ``logic_bench``).
   * - L8
     - M
     - Several benches passed with their block broken or with the wrong neighbours, and the lane counted only bits
       that reached Q.
     - Each bench loads its block with its real neighbours (gate pulse count and 16-pin GATE load, strobe bounce
       through rx_deskew, slicer benches through the real ``rx_amp``, first bit on the first and second gated
       edges, OUTN dummies of the present slicer). The lane compares every bit sent, and a bit that never reaches Q
       is an error.
     - The benches named, with their rows (``gated_pulses``, ``bounce_shift``, ``first_bit``, ``trim``). CTest
       ``lane.lane_group_never_read`` and ``lane.lane_read_lost_whole``.
   * - L9
     - M
     - The lane cost 5 CPU s a bit at tt, so CI took about 85 minutes on 8 cores.
     - The stream is cut into three segments run side by side with the isolated reads, one thread each, eight
       settle bits each, the operating point by a pseudo-transient from the characterisation deck's, reltol 3e-3,
       and cheaper trim and delay benches. Open: CI took 80 minutes on 8 cores and 522 minutes of processor
       time once the lane ran on trained codes with the model bench and two more faults beside it, over both of its
       budgets (``ci_time`` in ``signoff/pending``).
     - ``lane`` prints ``cpu_s`` and ``timepoints``. The CI time and CPU sum are in the README.

Review of the changed plan
--------------------------

The changed plan (read capture, one logic clock, training order, the trained lane, the CPU budget and the drawn
slice) was read once more against the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 5 40 30 20

   * - #
     - Sev
     - Failing case
     - Fix or reason for none
     - Test or run
   * - P1
     - M
     - An 8-pair ring reset at each gate opening loses a read's last pair when the next read follows 4 tCK later.
     - Ring of 12 pairs read in three groups of four (HSEL[1:0]).
     - ``lane`` with its second isolated read 4 tCK after the first (rows ``isolated_bits``, ``read_errors``).
       ``logic``: reads after the shortest gap at the three corners' tables (row ``logic_bench``).
   * - P2
     - M
     - A group of an 8-pair ring is stable for 9 UI only, too little for the read latency once centring moves CK0.
     - 12 pairs give 17 UI. The lane reads each group on the RCLK edge nearest the middle of that window.
     - CTest ``lane.ring_reads_of_a_stream`` and ``lane.ring_reads_of_close_reads``. ``dq_train`` checks the read
       latency again after re-centring, and ``logic`` passes through that check at the three corners' tables.
   * - P3
     - M
     - At slow the strobe range holds the eyes of j+1, j+2 and j+3, and j+3 needs an edge the preamble lacks.
     - Coarse centring takes the lowest-code eye that does not touch code 0. At slow, where the eye of j + 2 holds
       code 0 and the next is j + 3, it takes the lowest eye of offset 0 or 1 even though it touches code 0 (the
       coarse runs also end where the best offset changes, see the logic notes).
     - ``logic`` at the slow table: the strobe trains to code 0 with offset 1 (edge j samples bit j + 2) and every
       word is right. Framing flags any other offset.
   * - P4
     - M
     - Removing every tap-selector device still leaves about 3 CPU s a bit, so the lane cannot reach its budget by
       device count alone.
     - Segments simulated side by side, each with its own settle bits.
     - ``lane`` ``cpu_s`` at each corner, and the CI time in the README.
   * - P5
     - m
     - A deck that still includes the slice's schematic would keep it once the slice is drawn.
     - Once drawn, the slice is listed with its layout and no deck includes its schematic.
     - Open with the drawn slice (``rx_slice_layout`` in ``signoff/pending``).


Review of the trained lane and the drawn slice
----------------------------------------------

The landed lane, logic, link model and drawn slice were checked once more, part by part, with runs at one corner for
each part. The runs were held-input decks and the slice bench on the extracted slice at tt, link model and logic
bench cases added on the committed corner tables, a gate-closed operating point of the clock path, the Icarus training
bench with a check forced to fail, and the logic taken through the stock OpenROAD flow as far as detailed placement.
The CI figures come from a clean run of the landed commit. Every limit stands as it was.

.. list-table::
   :header-rows: 1
   :widths: 5 5 40 30 20

   * - #
     - Sev
     - Failing case
     - Fix or reason for none
     - Test or run
   * - T1
     - C
     - When three seamless reads are followed by a read at the shortest gap, the third loses bits 14 and 15 on 14
       pins of 16 at every corner (link model, committed tables, RL 5 and 6, with RL 4 and 7 failing other
       cases). RSTB rises with the next gate and lets pair 11 (positions 22 and 23) take stale front-flop outputs
       some 1.9 ns ahead of the RCLK load of group 2. Neither the gap case of the logic bench nor the isolated
       reads of the lane put two reads into one gate opening, so neither sees it.
     - Slot writes of each phase are held off after RSTB rises until the pointer leaves rest, by one latch per
       phase that RSTB clears.
     - Open: the capture ring's rest guard and its logic bench cases (commands 0, 2, 4, 7, and six seamless reads
       with a gap read after them, all words checked on every corner's tables) come with the next revision of the
       read path, along with a transistor deck at slow and fast of three seamless reads and one 4 tCK later.
   * - T2
     - C
     - The Vref−h1 slicers, with their tap at CM − 125 mV, return 1 for bits 35 mV under the tap every time
       (extracted slice, tt, 32 wrong of 32, and 49 wrong of 127 once errors propagate). The schematic slicer has
       not resolved 39 mV of held underdrive 450 ps after its clock. A +51 mV kick lands on OUTP some 95 ps after
       CK0. Roughly 33 mV of it comes from the sampling phase's tail, because ``ckd`` for the dummies (1 µm
       driver) reaches 0.6 V only at 130 ps where the tail reaches 0.9 V at 65 ps, and roughly 19 mV from the
       reset of the other phase. The block benches never put a slicer at the bottom of the span.
     - Release the dummies together with the tail (``ckd`` driver of 1 to 3 µm), take the other phase's reset
       away from the sampling edge, and size the slicer for 35 mV at either end of the span while both phases
       run.
     - Open: ``slicer_resolve`` and ``slicer_offset`` at both ends of the span (CM ± 125 mV), both phases
       clocked, fed by the real ``rx_amp`` and printing the effective threshold against the tap, and
       ``slice_decisions``, come with the next revision of the slicer and the drawn slice.
   * - T3
     - M
     - The drawn slicers differ from one another. Reversing the device order mirrors the right-hand groups, and
       all nets share tracks, so the coupling of ``xs1`` and ``xs3`` differs from that of ``xs0`` and ``xs2``
       (``xn`` to ``ckb`` is 0.945 fF in one pair and 0.256 fF in the other, extracted slice). Slicer outputs see
       11.5 to 12.3 fF against a 2 fF estimate, and latch outputs 14 to 16 fF through 25 to 45 µm to the central
       mux. The halves of the input pair are 7.6 µm apart with the cross-coupled PMOS in the middle, and IN sees
       2.88 fF to RSTB.
     - A single slicer cell and a single latch cell, each instanced four times with mirror transforms.
       Regeneration nodes are routed locally in Metal1 and Metal2, the input pair is interdigitated between end
       dummies, latches sit next to their mux, and RSTB and the clocks stay clear of IN.
     - Open: the extracted wiring sums checked against the layout budgets (``layout/net_wiring.py``) and
       ``slice_decisions`` on the extracted slice come with the next revision of the slicer and the drawn slice.
   * - T4
     - M
     - The bleeders added for the first edges pull the clock path's operating current the whole time the gate is
       shut. At tt that is 290 µA a ``rx_deskew``, 224 µA in ``st_clkbuf`` and 182 to 824 µA in ``st_delay``, so
       16 pins draw 5.1 to 5.7 mA between reads (schematic, operating point with the gate closed). Neither the
       energy figure, taken over stream bits, nor ``deser_idle_current``, which covers the slice and ring supply
       alone, shows it.
     - BLEED from the logic turns the bleeders on only between a read's command and the opening of its gate.
     - Open: rows on the gate-closed current of one pin including ``rx_deskew`` and of the strobe path, and
       ``first_edge`` with BLEED as the logic drives it, come with the next revision of the read path.
   * - T5
     - M
     - In the lane the 15 neighbours are plain ``rx_amp``, but the 69 fF INN neutralisation lives in ``rx_pin``.
       The lane therefore puts roughly four times the real gate charge on VREF (hand estimate, up to 16 mV),
       while ``vref_bounce`` neutralises every amplifier. The lane's eye and the model agreement are measured
       under a kick that the silicon would not see.
     - Move the neutralisation into ``rx_amp`` and give the neighbours the pin's output loads.
     - Open: ``vref_bounce`` and the lane on one and the same ``rx_amp`` come with the next revision of the read
       path.
   * - T6
     - M
     - Each pin's data skew is subtracted twice in the model's window, in ``Link::sample_after_launch`` and again
       in model/window.cpp. In the link model at tt with h1 doubled, training completes without word errors and
       pin 0 has a 139 mV eye, but ``window_ui`` is 0 (pin 11, +39.5 ps skew) against 0.412 UI for the worst pin
       once corrected.
     - Subtract the skew once.
     - Open: a link-level test of the model on a skewed pin of known window comes with the next revision of the
       model.
   * - T7
     - M
     - Characterised pulses are cut 12 ns after launch at about 1 mV, so the PAD cursors total 0.279 V where the
       DC level of the same run is 0.293 V. This makes the model's eye 18 to 26 mV too wide at all corners and
       accounts for most of the 17.9 % agreement figure at fast. The 16-pin bounce on OUTP is missing from the
       model as well.
     - Simulate each pulse to its settled level and reject a parameter file whose cursors miss the DC step by
       over 1 %. Fit the coupling of the bounce onto the slicer margin from the bounce run and apply it.
     - The pulse now runs to 30 ns after launch in char_front, and ``model_agreement`` is read at every corner in
       the CI run named in the README. Open: the refusal of a parameter file whose cursors miss the DC step, with
       its ``model_params`` test, and the bounce coupling come with the next revision of the model.
   * - T8
     - M
     - With the channel scaled to 60 %, training times out at tt and fast (link model and logic bench) though 15
       pins of 16 have 0.50 to 0.64 UI windows. The timing steps all run on the reset threshold codes, which put
       the Vref−h1 slicer at 0.246 V while a lone 1 reaches only about 0.255 V. After a failed latency check,
       training goes back to the gate step with some 1,050 watchdog cycles of 8,000 remaining and cannot
       complete. Forcing that case gives a time-out in deskew, with each pin's deskew stuck at its trial code and
       24 to 64 errors a pin.
     - Add a coarse threshold search under FORCE ahead of coarse centring, finish training in 16 µs so that a
       full redo fits inside the watchdog, and restore the last complete codes on a time-out.
     - Open: logic bench cases that must train on 60 % and 70 % of the channel and must time out on 2 % of it, a
       forced failed check that must end done, and ``training_time`` come with the next revision of the logic and
       its flow.
   * - T9
     - C
     - Synthesis gives 11,148 flops and 195,202 cells (1.72 mm² after resizing), and 200 MHz fails by 3.83 ns at
       the slow Liberty corner with a 5 % derate. The decode, class select, 13-bit sum and compare of a search
       point all fall in one cycle ending at ``search_fewest_at``, and the checker's 12-bit counters have −1.34
       ns of slack. Reaching detailed placement took the stock flow 46 minutes on two threads of a loaded
       machine, already beyond the CI aim. ``coarse_offsets`` duplicates ``scan_sums`` (1,104 flops), a pin keeps
       12 class counters where 4 are enough (1,536), ``dq_word`` holds unused delays for latencies 0 to 3 (512),
       and the checkers run on during mission reads until they saturate at about 512 reads.
     - Slim the logic to 3,000 flops or fewer, register the search decode, pipeline the sums and count only
       during training.
     - Open: the flow rows (slack and violations at slow and fast) and the flow bench's printed flop count come
       with the next revision of the logic and its flow.
   * - T10
     - M
     - The last landing's CI took 98 minutes of the 120 allowed, and 153 on a loaded machine where the delay
       bench timed out (30 minutes) at each corner. One lane costs some 107 processor minutes, 6,444 s at tt. Of
       that, characterisation takes 1,012 s, the threshold decks 702 s, four 600 ns pseudo-transients that all
       reach one operating point 1,650 s, and the segment transients 3,093 s, at 157 ms a time point over 2,084
       PSP devices of which 1,228 are in ``rx_deser`` and the tap selectors. A CI characterises ten times, once
       for each of four lanes and once a corner for the model bench and for its fault. ``cpu_s`` was the sum of
       elapsed analysis time rather than processor time.
     - A single operating point per lane, characterisation decks limited to the measured blocks and their real
       neighbours, a smaller ring and tap selector, a split delay bench, the ``rx_slice`` configuration run
       alongside the lane's, and ``cpu_s`` read from each run's processor time.
     - The lane's and the characterisation's processor time and the CI time, recorded in the README for each
       landing on an idle machine (section Results).
   * - T11
     - M
     - Model and transistors agree only on the channel the model was fitted to. On a channel with roughly 2 dB
       more loss at 800 MHz, the tt lane (schematic) trained as usual on the model (no errors in 256 bits, 34.9
       µs of training), and pin 0's inner eye was 167.8 mV in the model and 119.4 mV in the transistors, 40.5 %
       apart. Its effective thresholds were 28 to 35 mV under the taps.
     - The T7 model repairs, and agreement checked over several channel losses from the project's own channel
       fits.
     - Open: ``model_agreement`` at every corner on the nominal channel, and a make target running the tt lane on
       two further channel losses with its figures kept, come with the next revision of the model.

Review of the plan changed after the trained lane
-------------------------------------------------

The plan's answers to T1 to T10 were checked against the specification with link model runs on the committed corner
tables and the Verilated logic. One set of runs modelled the ring's rest guard, and another shortened the strobe path
by one UI so that training framed edge j on bit j+1. Every limit stands as it was.

.. list-table::
   :header-rows: 1
   :widths: 5 5 40 30 20

   * - #
     - Sev
     - Failing case
     - Fix or reason for none
     - Test or run
   * - Q1
     - C
     - Take the rest guard alone with edge j on bit j+1. The third read of a seamless run then puts its bit 15 in
       ring position 0, stored 30.6 ns after the first edge of the opening, and a read 4 tCK later overwrites
       that position at 35.6 ns, whereas the group's read window opens at 35.0 ns. Command pattern 0, 2, 4, 7 got
       read 2 wrong on 13 pins of 16 at tt and fast, in bit 15 alone, and six seamless reads with a gap read
       after them lost bit 15 on 7 pins. At the j+2 framing of the committed tables the guard passes all
       patterns, so T1's cases by themselves would miss this.
     - At a j+1 framing the first gated edge stores nothing, which places bit 0 in position 0 under either
       framing. On the model six patterns then passed at every corner.
     - Open: T1's logic bench cases run at both framings come with the next revision of the read path.
   * - Q2
     - M
     - A BLEED that runs from command to gate opening overlaps the gate of the read before. Commands follow each
       other by 15 ns at the shortest gap and by 10 ns when seamless, and a gate opens roughly 13 ns after its
       command for 13 ns. The bleeders thus load supplies that are already carrying the running clock, with some
       16 mV more droop in ``rx_deskew``, 2 to 7 mV in ``st_delay`` and 8 mV in ``st_clkbuf``. At roughly 3 ps/mV
       at slow these reads come 30 to 70 ps late (hand estimate), and seamless streams are centred under this
       load.
     - BLEED is high only while a read waits and the gate is shut.
     - Open: ``first_edge`` driven the way the logic drives it for commands 0, 3 and 0, 2, 4, 7, each edge
       printed against the settled stream, comes with the next revision of the read path.
   * - Q3
     - M
     - Reaching a 55-minute lane means cutting the operating point and segments to 0.74 of their cost, that is
       550 to 640 of the 2,084 devices. ``rx_tapsel`` is already a minimal binary tree (126 pass devices, 6
       inverters), which leaves the ring to give up most of its 676 devices. Under load the one operating point
       also needs some 412 s, beyond a 5-minute cap.
     - Budgets based on a measured trial. The lane may use 60 processor minutes and CI 65 minutes, and apart from
       the segments and the operating point no run may exceed 8 minutes. The next selector to try uses two levels
       of one-hot selection (72 pass devices).
     - The lane's and the characterisation's processor time and the CI time, recorded in the README for each
       landing on an idle machine (section Results).
   * - Q4
     - m
     - At slow, 16 µs of training is out of reach. The coarse and fine threshold searches hold 36 or more points
       that depend on each other and whose drain time cannot be overlapped, and 90 sweep points come to 16.6 to
       18.4 µs.
     - Train in 20 µs at most (15 µs as a goal) with the two FORCE groups searched interleaved, which still lets
       a redo from the gate step finish within 40 µs.
     - Open: ``training_time`` on each corner's tables comes with the next revision of the logic and its flow.
   * - Q5
     - m
     - A slicer's effective threshold can be up to 15 mV off its tap, so covering a 4σ slicer takes taps to
       roughly CM ± 137 mV, beyond the CM ± 125 mV the ladder is held to.
     - Hold the ladder span to CM ± 140 mV or more at every corner.
     - Met by the landed ladder. ``ladder_taps`` gives 143.6 to 150.2 mV either side of CM over the three corners
       (schematic, the run of ``.ci/run`` on commit c5ff608 in the README's table).
