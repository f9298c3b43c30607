Design review
=============

The plan was reviewed before any circuit was sized, and again later from the specification alone. Each row below
gives the failing case that was shown, its severity, the fix now in the design (or the reason there is none), and the
test or run that covers it. "Open" means the covering run exists and still misses; "not built" means the part that
the fix lives in does not exist yet, and the case is listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Set and reset as tap levels overlap for up to 8 taps, so a pulse never exceeds 8 taps.
     - blocker
     - One-tap set and reset terms. Each term starts two inverters after tap k+2 and ends one inverter after tap k+3,
       so the last set term and the first reset term are parted by one inverter delay.
     - ``pulse`` bench (gap at taps 3 and 11, widths at codes 0, 1, 8, 15, 16); ``charge`` bench (widths and overlap
       with the real line). Overlap is 0 (gap 33 ps). Open: code 1 delivers 0.2 tap of charge, see the design notes
   * - 2
     - The SAR cleared the trial bit when the line was slow, so true code 40 ended at 0.
     - blocker
     - The trial bit is cleared when EARLY is high (line fast).
     - ``tests/rtl/tb_sar.sv`` against a monotonic line model at true codes 0, 1, 31, 32, 62, 63 (run by pytest);
       ``cal`` bench at every corner
   * - 3
     - A 46 pF bias line behind a 0.32 mS diode settles in 150 ns, longer than the 37.5 ns wait.
     - blocker
     - The starving gate is driven by a 5.7 mS diode fed from the trim DAC.
     - ``cal`` bench (settle_ns of the first trim step on the drawn line, EARLY read at every decision and one
       period later); ``dline`` bench (settle_ns of the largest steps with the clock stopped)
   * - 4
     - At slow_cold no input pair fits at VCM = VDDA/2.
     - blocker
     - PMOS input pairs, summing nodes 0.2 V below VCM through I_cm, output common mode at the same level.
     - ``ota1`` and ``ota2`` benches (tail_headroom_mv at every corner); ``startup`` bench
   * - 5
     - The proportional path ripples x2 inside the period, so the pulse centre moves with the square of the input
       (HD2 near -55 dBc).
     - blocker
     - The encoder subtracts the centroid term, y[n] = w[n] - (w[n]c[n] - w[n-1]c[n-1])/T, computed from the set and
       reset taps.
     - Loop study (``make loop``: width-only and centroid rows); the model bench, not built
   * - 6
     - One tap of retiming leaves 2 to 3 metastability time constants at slow_cold.
     - major
     - Two taps of retiming (d = 2).
     - ``tdc`` bench (regeneration time constant). Open: 437 ps at slow_cold, see the second review, case 2
   * - 7
     - Comparator delay pushes p's edges out of their tap windows at +0.7 FS.
     - major
     - CLK reaches the line through a replica of the comparator delay, less a quarter tap. The code is the latch's
       high time with its state carried across periods.
     - ``cmp`` bench (residual_ps); ``tests/test_codes.py`` (periods with no set or no reset); ``function_typical``
       at +-0.7 FS
   * - 8
     - The prototype loop is unstable with the triangle 25% small.
     - major
     - Coefficients chosen by the loop study over +-25% of quantizer gain and RC.
     - Loop study, DC inputs of +-0.8 FS at every spread point. Open: see the design notes
   * - 9
     - About 800 transistors put the whole-circuit run at 21 to 24 minutes.
     - major
     - A transistor budget per block and 105-cycle runs.
     - ``modulator`` bench prints mos_count and cpu_s. Open: the first cut counts 716 transistors, and a run takes
       10 to 17 minutes of CPU
   * - 10
     - A 2% function limit needs the span within about 1.2%.
     - major
     - Span within 1% after calibration, trim step at most 0.7% of T.
     - ``cal`` bench (span_err_pct, 1.5 to 2.2%); ``dline`` bench (step_pct). Open: the step is 1.6 to 2.2% of T
   * - 11
     - The noise budget used an NTF with out-of-band gain 4.
     - major
     - The budget was restated for a gain of 2.
     - Model bench (sndr_peak, sndr_peak_mismatch), not built
   * - 12
     - A pulse centred on the tap grid gives odd codes only.
     - major
     - The replica is a quarter tap short, so the pulse centre lies a quarter tap off the grid.
     - Loop study (code histogram with replica errors); ``cmp`` bench (residual_ps)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - No clock edge reads q[1..15] inside their common stable window (tap 15 plus clock to Q, to tap 17), so a
       CLK-timed encoder would mix two periods on wide pulses.
     - major
     - The encoder must register q[1..8] near tap 12 and q[9..16] near tap 4 of the next period, align the halves in
       RTL, and carry these arrival times into the flow's constraints. Until the encoder exists the code is replayed
       from each q[k] sampled one and a half taps after its own tap.
     - Not built: ``encoder`` in ``signoff/pending``
   * - 2
     - The capture flop regenerates too slowly at slow_cold for two taps of retiming.
     - major
     - None yet. A regenerating flop costs about 16 to 18 transistors, which the budget does not hold.
     - ``tdc`` bench: regeneration time constant 437 ps at slow_cold. Open, listed
   * - 3
     - Each feedback edge has its own tap buffer, pulse gate and stack, whose mismatch the budget leaves out.
     - major
     - The model must take the 16 edge times measured at the DAC output, per mismatch sample.
     - Not built: ``model`` in ``signoff/pending``
   * - 4
     - A replica error of a quarter tap puts the pulse centre on the grid and removes every even (or odd) code.
     - major
     - The replica error is part of the loop study's spread. In the closed loop x2's ripple makes the pulse
       asymmetric, so both parities stay: at -0.25 tap the study counts 2909 odd and 5283 even codes, and SQNDR
       moves between 64.1 and 67.2 dB over -0.3 to +0.3 tap against 63.9 dB with no error. The ``cmp`` bench holds
       the replica residual within 24 to 68 ps (0.06 to 0.17 tap).
     - Loop study (``make loop``), replica errors of -0.3 to +0.3 tap; ``cmp`` bench

Review of the first whole circuit
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The whole-circuit loop rang: at a zero input the code swung from 4 to 11 every 6.5 clocks, and at +-0.7 FS
       it cycled to the end codes, while only mean codes were judged.
     - blocker
     - Diagnosed with ideal stand-ins (design notes, "Loop ringing in the whole circuit"): the second amplifier's
       lag, then the comparator's delay, and at an early release the triangle's start-up offset. The proportional
       path moved into a third comparator pair, rs_ota2 became a plain integrator, rs_tri recentres its outputs
       during INT_RST, and the loop was chosen again for the measured delays.
     - ``modulator`` bench: code_rms, end_codes, ring_cycles and pq_code_diff as rows at typical (five inputs) and
       at +0.35 FS at every corner; ``make loop-health`` for 0 and +-0.7 FS at every corner
   * - 14
     - The loop study spread quantizer gain and RC apart, but the triangle tracks R1 C, so the gain moves with RC.
     - major
     - The study runs the tracking line with +-10% of gain apart at each corner's measured delays, and stability at
       +-0.8 FS over the whole +-25% box.
     - ``loop`` bench (rows loop_sqndr, loop_distortion, loop_codes, loop_stability)
   * - 15
     - Short pulses lost charge (code 1 gave 0.2 to 0.55 tap), and the charge bench held the summing nodes with
       ideal sources.
     - major
     - The charge bench feeds the real rs_int1. The switch drivers make before they break, every tap makes its own
       one-tap pulse, and the DAC's cascode and switches were made smaller.
     - ``charge`` bench (q0_taps to q16_taps, lin_err_taps, dq_pct); ``pulse`` bench
   * - 16
     - Calibration could not reach its accuracy: the span moved 1.6:1 over the corners, the step was 1.6 to 2.2% of
       T, the line settled in 52 ns against a 37.5 ns wait, and the cal bench ran at a relaxed tolerance.
     - blocker
     - The starving current is a threshold over rppd with a bleed from VDDA, so the span moves 1.12:1 over the
       corners. The trim steers binary mirrors at the reference, which settles in 4 ns. EARLY is retimed in one
       flop and a bit takes 4 cycles, 26 in all.
     - ``dline`` bench (span32_ps, step_pct, settle_ns); ``cal`` bench (span_error, span_error_mismatch,
       cal_cycles)
   * - 17
     - The capture flops regenerate with a 437 ps time constant at slow_cold.
     - major
     - Not fixed yet; it belongs to the model's work, which carries the decision time.
     - ``tdc`` bench (tau_ps). Open, listed in ``signoff/pending``
   * - 18
     - The DAC is the loudest noise source, through its unfiltered sinks and reference.
     - major
     - Not fixed yet; the noise deck and the gate-line filters belong to the model's work.
     - Not built: ``noise`` in ``signoff/pending``
   * - 19
     - Benches replaced next stages with ideal parts: summing-node sources in the charge bench, an ideal virtual
       ground for R2 in the ota1 bench, 6 fF for rs_pulse in the cal bench.
     - major
     - The charge bench feeds the real rs_int1, the ota1 bench loads rs_ota1 with the real rs_int2 and the
       comparator's x1 pair, the ota2 bench with the comparator's x2 pair, and the cal bench loads the taps with the
       real rs_tdc and rs_pulse.
     - ``charge``, ``ota1``, ``ota2`` and ``cal`` benches
   * - 20
     - CI took 35 to 37 minutes on 8 cores and could not grow.
     - major
     - Calibration in 26 cycles, whole-circuit runs of 73 cycles, loop health judged on the existing runs and
       the other inputs and corners left to ``make loop-health``.
     - CI log: wall time and each whole-circuit run's CPU seconds

Review of the drawn delay line and switch pair
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The pulse between the line's tap 16 and the next wave's tap 1 was 16 - 15s taps wide for a span of sT, and
       the codes reset from the next wave came out short by 16(s - 1) taps. With the span 1.4 to 2% long the latch
       missed that pulse and reset one pulse late (10% FS error at slow_hot, +0.7 FS).
     - blocker
     - The line has two more tapped cells, and rs_pulse takes its sixteen pulses from the line's taps 2 to 18 of
       one wave, term k on pulse k. Only code 16 crosses the wave boundary, and no pulse is narrower than a cell.
     - ``charge`` bench (codes 1 to 15 on one line, and ``make charge-span`` with the span forced 3% long and
       short); ``dline_span`` row on the 21-cell drawing
   * - 22
     - The early-late flop took tap 16 as early up to 45 to 60 ps after tap 0, so the calibrated span was 0.4 to
       2.0% long.
     - major
     - A symmetric arbiter of two matched NAND halves on tap 16 and tap 0, read three taps later, decides at
       equal arrival.
     - ``early`` bench (offset_ps at each corner and both ends of VDDD); ``cal`` bench (span_err_pct)
   * - 23
     - The whole-circuit runs could not hold CI's time, and the drawn pulse generator's second pass would have added
       40 to 70% to each.
     - blocker for the drawn pulse generator
     - rs_pulse is one unit, the pulse gate with its term, defined once in its netlist, to be drawn with the fewest
       devices. The drawing is not done yet.
     - CPU of each whole-circuit run and CI's core-minutes, printed by ``.ci/run``. Open, listed in
       ``signoff/pending`` (layout, whole_circuit_cpu, ci_time)
   * - 24
     - The model cannot agree with the transistors within 1% FS unless it uses the span that the transistors
       calibrated to.
     - major
     - The modulator bench will read TRIM at CAL_DONE and characterise the line, pulse generator and switch at that
       code for the model.
     - Not built: ``model`` in ``signoff/pending``
   * - 25
     - The noise budget summed to about 61 dB with the loop's own SQNDR, and late capture decisions added more with
       a 55 ps regeneration time constant.
     - major
     - Capture-flop regeneration time constant at most 40 ps at slow_cold with VDDD at 1.08 V; the budget restated
       with the loop's own SQNDR.
     - Not built: ``tdc_regeneration`` and ``model`` in ``signoff/pending``
   * - 26
     - The feedback charge lay 0.020 to 0.033 tap rms off a straight line in the code, which costs the loop 17 to
       24 dB of SQNDR, while the plan held it to 0.1 tap.
     - blocker
     - The charge bench measures every code to its own least-squares line, the change of codes 1, 8 and 15 with
       the code before, and the loop SQNDR that those errors give. rs_pulse gates each pulse with its term's enable,
       so no disabled term shares charge with the latch's input nodes.
     - ``charge`` bench (inl_rms_taps, history_taps, sqndr_charge_db beside sqndr_exact_db); ``make
       charge-mismatch`` over the 8 samples. Open, listed in ``signoff/pending``
   * - 27
     - The trim is held after one search, so the span follows temperature, and a release before supplies, IBIAS
       and VCM settle misjudges the first bit.
     - major
     - None. The README states both conditions.
     - No run. The cal bench starts settled.
