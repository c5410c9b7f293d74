Design review
=============

The plan of the read lane was reviewed before design by readers who had only the requirements and the plan, and who
worked concrete cases through it. Each finding below was recomputed on the plan and the plan was fixed before any
circuit was drawn. Severity is C (critical), M (major) or m (minor). A finding marked open belongs to a part that is
not built yet, and it stands in ``signoff/pending`` until that part lands.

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

