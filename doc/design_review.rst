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
       the gate moving in 625 ps steps (rows ``gate_step`` and ``gate_glitches``). The logic bench part (isolated reads at all three corners' delay tables) is
       open with the logic.
   * - R2
     - C
     - Gate training ran first on the reset strobe code, so at fast and slow some pins fail at every gate position.
     - Coarse strobe centring first with the gate held open, then the gate sweep against each pin's known PRBS start.
     - Open with the logic (``dq_train``).
   * - R3
     - C
     - With FORCE on the Vref+h1 slicers, a checker that predicts from received bits counts errors on the wrong
       class, and the h1 split collapses.
     - ``dq_prbs_check`` runs from the pin's seed and counts a forced point only where the reference's previous bit
       selects the forced slicer.
     - Open with the logic and the model.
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
     - Open with the model.
   * - R9
     - M
     - A pulse response taken through ``rx_amp`` from the all-zero level sees 0.81 of the balanced gain.
     - The model takes the pulse response at PAD and applies the amplifier's measured DC transfer curve.
     - Open with the model. The lane's first codes already follow this rule (pulse at PAD, transfer curve of
       ``rx_amp``).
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
     - To be built with the logic: bits are stored by strobe count in a small capture ring per pin, read on CLK
       after a trained latency, and reset only after that read.
     - Open (``capture_ring`` in ``signoff/pending``). ``lane`` prints ``burst_bits_captured``, the bits of the
       isolated read that reached Q (10 of 16 at tt).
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
       amplifier's bandwidth at slow, so the slicer misses 200 ps there (248 ps).
     - ``slicer_resolve`` and ``lane`` at the slow corner at -40 °C (rows ``slicer_resolve_cold`` and
       ``prbs_errors_cold``). The slicer still takes 248 ps there against 200 ps, and the lane's operating point
       there converges only with the Sparse solver (0 errors in 268 bits), so the case stays open.
   * - S4
     - M
     - Timing is trained before thresholds, so a slicer whose untrimmed offset is still within the ladder's trim range
       makes errors at every delay code and training times out.
     - To be built with the logic: until thresholds are trimmed, timing steps take the code with the fewest errors,
       and errors are counted by expected bit so that the threshold search knows which way to move.
     - Open (``training_order`` in ``signoff/pending``).
