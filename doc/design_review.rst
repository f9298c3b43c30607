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
     - ``cal`` bench (settle_ns of the first trim step, EARLY read twice before every decision); ``dline`` bench
       (settle_ns)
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
