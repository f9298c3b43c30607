Design notes
============

These notes record each design failure met while the first circuit was built, with its cause and the fix. Every
figure names the run that made it.

Loop choice
-----------

The behavioural loop (``python/retime_sigma/loop.py``, run by ``make loop``) has ideal integrators, an edge-exact
comparator against the triangle, the tap grid, two taps of retiming, the comparator and pulse-path delays and the
latch-replay code rule. It integrates the states exactly between samples and DAC edges, so no crossing is
interpolated.

The prototype's proportional path ripples x2 inside the period, and counting only the pulse width gave HD2 of -58 dBc
and 54 dB SQNDR at -6 dBFS (``make loop`` with the first coefficients, tau2 = tau_z = 0.72 T, A = 0.25 V and 0.5 tap
of comparator delay). The encoder's centroid term, y[n] = w[n] - (w[n]c[n] - w[n-1]c[n-1])/T, took HD2 to -94 dBc
and SQNDR to 69 dB in the same run, so the centroid term was chosen over a loop that keeps the ripple off the
comparator. The term needs only the set and
reset taps, which the encoder already has.

The first coefficients assumed 0.5 tap of comparator delay and 0.5 tap of pulse-path delay. The comparator built
later has 430 to 700 ps (1.1 to 1.8 taps) and the pulse path about 300 ps, and with them the first coefficients
became unstable at a quarter of the spread points. A sweep of the two free coefficients (k = T^2 / (A tau1 tau2)
and tau_z / tau2) with 1.2 taps and 0.8 tap of delay found no point that holds 68 dB over the whole +-25% spread, and
the study's point became tau2 = 1.4 T, tau_z = 0.7 T, A = 0.25 V.

The first whole-circuit run at that point oscillated: x1 and x2 grew to +-0.9 V and the codes swung between 0 and 16
with a period of about ten clocks, while the mean code still came within 2.5% FS of the ideal (``modulator`` bench,
typical, 0.35 FS). The second amplifier's closed loop was the cause. Its feedback factor at high frequency is
Rz / (R2 + Rz), which the loop coefficients fix at a third, so its 180 MHz unity-gain frequency gives x2 a lag of
about half a period. The loop study took this lag as a first-order filter on x2 (``Loop.x2_lag``) and showed the
same instability at 0.5 T of lag. Two more whole-circuit runs at typical and 0.35 FS confirmed the trend: a larger
zero (tau_z = 1.0 T) still oscillated, and a smaller quantizer gain with the larger zero (A = 0.4 V) grew more slowly
but still grew.

The loop now has tau1 = 2 T, tau2 = 2 T, tau_z = 1.4 T and A = 0.4 V (R1 = 20 kohm, C1 = 0.625 pF, R2 = 20 kohm,
C2 = 0.625 pF, Rz = 14 kohm), which the study keeps stable with up to 0.7 T of lag on x2. With 0.5 T of lag,
``make loop`` gives 63.9 dB SQNDR, HD2 -82 dBc and HD3 -72 dBc at the nominal point, and 52.7 dB at the worst spread
point (quantizer gain +25%, RC -25%), where x2 reaches six times the triangle's peak. The study's 68 dB over the
spread is therefore missed, and so is stability at one spread point; both are listed in ``signoff/pending``. The
levers are the second amplifier's speed and the comparator's delay: with an ideal second amplifier, 0.3 tap of
comparator delay and 0.25 tap of pulse-path delay, the first coefficients reached 68.5 dB at the worst of five spread
points.

At -6 dBFS the mean code spans 4 to 12, so codes 0, 1, 15 and 16 appear only in the DC runs near +-0.8 FS. Odd and
even codes are both present at every spread point and at replica errors up to +-0.3 tap.

Triangle amplitude
------------------

The triangle was cut from 0.4 V to 0.25 V (charging current 80 uA to 50 uA, 252 mV in the ``tri`` bench at typical)
to keep x2's swing off the second amplifier's NMOS output device at the slow corners. The retuned loop above needs
the smaller quantizer gain of 0.4 V, and its x2 stays within the triangle's peak in the study, so the 80 uA current
is back.

Pulse generator
---------------

A ratioed SR latch overturned by the term stacks was the first latch. Its PMOS had to be weak for a stack of three to
win, so the slow side of the latch took 500 ps to rise (``pulse`` bench, typical) and a one-tap pulse lost a quarter
of its width. The latch is now a cross-coupled NAND pair fed by two term nodes. Each term node floats while its terms
can act, and a PMOS restores it once the latch has taken its edge, so later pulses of a train fight only that device.

The floating nodes then drooped by charge sharing from idle stacks whose middle devices were on, and code 0 showed
glitches on pq. A weak keeper (0.5/0.5 um) holds each node, and the enable device now sits at the top of its stack,
so an idle term shares no charge with the node.

With the enable on top, the node's capacitance grows with the number of enabled terms. The set edge slows as more
set enables are on, and the reset edge likewise, so the width error is linear in the code: +0.24 tap at code 1 and
-0.24 tap at code 15, exact at code 8 (``pulse`` bench, typical). A linear error is a gain error of about 3.4%, and
the loop turns it into a mean-code error of up to 2.5% FS at 0.7 FS. Putting the tap device on top gave +0.47 and
-0.46 tap, and the enable in the middle +0.67 and -0.67 tap, so the enable stays on top. The fix that remains open is
a dummy device per term that adds the same capacitance when its enable is off.

In the charge bench, with the real line and the DAC switch pair, code 1 gave only 0.2 tap of charge. The NAND latch
drove the 16/0.2 um switch gates and the restore devices directly, so pq rose 300 ps after its term node fell and
the reset, one tap later, caught pqb half way down. The latch now drives the switch gates through two inverter
stages, and the restore devices take the latch's own nodes.

Simulation cost
---------------

The first whole-circuit run used the default charge tolerance and a 10 ps TMAX. It needed 167 accepted steps and
870 Newton iterations per simulated nanosecond (8.5 s of CPU per ns, a 20 ns run at typical), so 105 cycles would
have taken over an hour, and the run was stopped at its 25-minute limit. Hundreds of edges a period each forced
a few short steps on small internal nodes. The whole-circuit and calibration decks now set chgtol = 1e-12 and
reltol = 1e-3 with a 50 ps TMAX, which gave 23 steps and 120 iterations per ns on the same run. The charge bench keeps
the full accuracy for its measured runs and relaxes it only for its trim search.

The charge bench's record of every code, 27 periods at full accuracy, took 12.5 of the 20.5 CPU minutes of its run at
typical, and in the clean-clone CI run of commit b5a36e0 the runs at typical and fast_cold took 25 to 30 CPU minutes
each on the loaded machine. Only codes 1, 8 and 15 at both ends of VDDD reach a row (fb_charge_vddd), so CI now
records those alone, four periods at each end (33 CPU minutes for the four corners together, searches included).
The record of every code runs with ``codes=1`` in ``make charge-codes``, ``make charge-span`` and ``make
charge-mismatch``. dq_pct read 0.0727% at typical either way (``signoff sim`` runs on the tree of commit 6bb271b),
and the clean-clone CI run of commit f6895b6 took 215 core-minutes against 253 for that of b5a36e0.

Calibration logic test
----------------------

The first SAR test counted 57 cycles where the logic takes 56, because it read CAL_DONE in the same time step as the
clock edge that sets it. The test now samples 0.1 ns after each edge.

Feedback charge at short codes
------------------------------

With the buffered latch, the charge bench still finds code 1 feeding back 0.55 tap of charge at typical and 0.2 tap
at the slow corners, and code 15 between 13.8 and 15.3 taps, while code 8 is within 0.1 tap at every corner
(CI signoff run, ``charge`` bench). The waveforms at typical show the differential current into the summing nodes
taking most of a tap to settle after each switch edge, with spikes of up to 100 uA as the switch pair changes over.
A switch pair cut from 16/0.2 um to 4/0.13 um gave 0.49 tap at code 1 (``charge`` bench at typical, on a scratch
copy), no better, so the switches' own gate charge is not the main cause, and the source node's recovery through
the cascode is the next suspect. The VDDD sensitivity that the specification limits is 0.09 to 0.41% over the
corners, so the row is met, but the short codes are a nonlinearity near both ends of the range.

Whole-circuit results
---------------------

The retuned loop converts at every point that CI runs. The codes hover within a few steps of the mean after the
integrators are released, and the mean-code error is 0.09 to 2.13% FS at typical over -0.7 to +0.7 FS, and 1.74%,
1.00% and 0.16% FS at slow_hot, slow_cold and fast_cold for +0.35 FS (CI signoff run, ``modulator`` bench). At
-0.7 FS the codes are 0, 3, 4 and 5 only, and at +0.7 FS 12, 13 and 16, so codes 1, 2, 14 and 15 are missing there;
the short-code charge above is the likely cause.

The calibration bench runs with the relaxed tolerance that the whole-circuit run uses. At typical it measured a
1.75% span error against 1.04% with the default tolerances, both at a 50 ps TMAX and trim code 12, so the relaxed
run reads the span about 0.7% long.

Time quantizer
--------------

Each delay cell is two inverters with NMOS starving devices, so a clock edge passes one starved transition, and each
tap is buffered from the inverted node. The starved ramp ends where the next stage's PMOS turns on, so the cell delay
follows the PMOS threshold and VDDA, and at a fixed trim code the span moves about 1.6:1 from fast_cold to slow_cold
(``dline`` bench). To let every corner calibrate, the trim range was widened, which made the step 1.6 to 2.2% of T
against the 0.7% that the span budget needs, and leaves fast_cold at code 1. A second line with starving on both
edges, a mid-rail receiver and a unit-cell trim DAC reached 0.59% steps at fast_cold in a scratch run, but at
slow_cold its span stayed above T at every code: its bias chain still followed VDDA, and the current rose about 20%
from slow_cold to fast_cold. A bias whose drain voltages do not follow VDDA is the next step.

The capture flop is a 12-transistor true single-phase flop with a weak keeper. Its regeneration time constant is
437 ps at slow_cold (``tdc`` bench), far from the ten time constants in two taps that the retiming assumes. A flop
with a cross-coupled output pair (191 MOS for the 17 flops) reached 292 ps in the same bench but captured 240 ps
later, which the charge bench's data placement and the loop's delay do not allow, and a 174-MOS flop with a keeper
held its output at a middle level for over 2.5 ns after a falling capture near the boundary. Both stayed out of the
design.

Loop ringing in the whole circuit
---------------------------------

The first whole circuit's codes swung far more than the behavioural loop's. To find the block behind it, the
modulator bench's netlist was run at typical and zero input with the trim fixed at code 12, the integrators
released after 100 ns and 40 clocks recorded, once with every block as transistors and once each with one block
replaced by an ideal stand-in. These were scratch decks for diagnosis only, not kept in the repository.

.. list-table::
   :header-rows: 1

   * - Run
     - Code rms (taps)
     - Codes seen
   * - Every block as transistors
     - 1.10
     - 5.7 to 9.4, a swing of about 6.5 clocks
   * - Ideal second integrator (same R2, Rz and C2 around an ideal amplifier)
     - 0.62
     - 6.2 to 8.4
   * - Ideal comparator (no delay)
     - 0.82
     - 6.3 to 9.3
   * - Ideal second integrator and ideal comparator
     - 0.46
     - 7.2 to 9.3

The behavioural loop at the same coefficients gives 0.47 tap, so the two stand-ins together account for the
difference. The second amplifier's closed loop made the larger part of it: with the proportional path through Rz it
worked at a feedback factor of about a third and lagged x2 by about half a period. The comparator's 430 to 590 ps
delay made the rest. An ideal DAC in place of rs_dac and rs_dacsw did not reduce the spread at zero input.

The same runs released 20 ns after the start showed a second cause. The triangle's outputs are coupled through
600 fF capacitors with 250 kohm returns, so they start off centre by the ramp's level when the clock starts (a
vertex, 0.4 V) and recentre with a 150 ns time constant. Released that early, the codes spanned 3 to 16 (3.65 taps
rms), with the differential midpoint still 0.4 V low. After the first circuit's 56-cycle calibration the offset had
decayed to about 36 mV, but a 20-cycle calibration would leave about 0.15 V.

Both causes were fixed at the block:

- The proportional path moved out of rs_int2 into a third input pair of rs_cmp, which weighs x1 against x2. rs_ota2
  now works as a plain integrator at a feedback factor near one, and the behavioural loop takes x2's lag on the
  integral alone.
- rs_tri gained switches that tie each output to vocm through 25 kohm while INT_RST is high. A hard clamp would
  leave the output off centre by the ramp's level at release, which is a vertex because INT_RST moves on a clock
  edge. Through 25 kohm the ramp is averaged in 15 ns, so the midpoint is centred long before the loop is released.

Loop coefficients for the comparator's proportional path
--------------------------------------------------------

With x1 at the comparator the loop has two free gains, k1 = w2 T^2 / (A tau1 tau2) and k2 = w1 T / (A tau1), where
w1 and w2 are the weights of x1's and x2's comparator pairs against the triangle's. Along the tracking line the
quantizer gain follows the RC products, so k2 stays put while k1 moves as 1/RC, by 1.33 at the short end of the
+-25% box and 2.2 where a high quantizer gain meets short RC. The loop study (``make loop``) judges every corner's
delays along that line and at +-0.8 FS over the whole box. The delays were first taken as 0.3 to 0.5 tap for the
comparator, 0.6 to 1.0 tap for the pulse path and 0.08 to 0.14 T of lag on x2 (the ``ota2`` bench's loop crossover,
184 to 327 MHz), until the new blocks' benches gave their own.

.. list-table::
   :header-rows: 1

   * - Attempt
     - k1, k2
     - Lowest SQNDR
     - Highest HD
     - Runs out of range
   * - tau1 = 1.46 T, tau2 = 0.78 T, w1 = 0.7, w2 = 1
     - 2.2, 1.2
     - 60.9 dB
     - -70.4 dBc
     - 16 of 72
   * - tau1 = 2 T, tau2 = 0.625 T, w1 = 1, w2 = 1
     - 2.0, 1.25
     - 67.2 dB
     - -70.9 dBc
     - 12 of 72
   * - The same loop with w2 = 2 and tau2 = 1.25 T, which halves x2
     - 2.0, 1.25
     - 67.2 dB
     - -70.9 dBc
     - 9 of 72
   * - tau1 = 2 T, tau2 = 1.47 T, w1 = 1.2, w2 = 2
     - 1.7, 1.5
     - 65.6 dB
     - -68.2 dBc
     - 0 of 72

A run is out of range when x1 or x2 leaves +-0.45 V differential, the second amplifier's range at slow_cold, where its
outputs sit 0.34 V above ground. The first three attempts lose the loop at the short-RC end of the box: the codes
spread from 10 to 16 at +0.8 FS and x2 grows past 0.45 V, although the mean code stays right. The last attempt holds
every point of the box and shows all 17 codes, but it gives up about 1.5 dB of SQNDR and 3 dB of HD3 at the long-RC
end, where k1 is lowest. With these delays no pair of gains met 68 dB and -72 dBc along the line together with the
box.

The comparator with the third pair then measured 575 ps at typical and 741 ps at slow_hot (``cmp`` bench), three to
four times the 0.5 tap of the plan, and the first whole-circuit run with it (typical, zero input, the previous delay
line) settled for 25 clocks and then grew a limit cycle of four clocks (codes 5, 10, 10, 5). The behavioural loop
missed part of the cause: x1, now the proportional path, lags by the first amplifier's closed-loop time constant,
0.11 to 0.23 T (``ota1`` bench, which now prints x1_lag_t). With both measured delays and lags the loop study gave
60.8 dB and 11 runs out of range at k1 = 1.7, k2 = 1.5. A scan of both gains at slow_hot's delays kept the box in
range only up to k1 = 1.0 and k2 = 1.0 or 1.25, so the loop now has tau1 = 3 T (C1 = 0.94 pF) and tau2 = 1.67 T
(C2 = 1.04 pF), with x2 weighed twice the triangle and x1 1.2 times. The larger C1 also cut x1's lag by about a
fifth. The study then gives 61.1 dB at the worst point of the tracking line (64 to 68 dB at each corner's nominal
point), HD -63 dBc and no run out of range, and the whole circuit at typical and zero input held codes 7 to 9, 0.55
tap rms, against 0.73 tap in the behavioural loop at the same delays (both from scratch runs at typical).

The second cut of the comparator (resistor-loaded folds and differential gain stages, with shunt feedback that holds
its output node at the buffer's threshold) measured 211 to 319 ps over the corners (``cmp`` bench). With its delays a
scan at slow_hot allowed both gains up to 1.25 with the box still in range, so C1 came down to 0.75 pF (tau1 = 2.4 T)
with C2 at 1.04 pF. The loop study then gives 63.5 dB at the worst point of the tracking line, HD3 -66.2 dBc, all 17
codes and no run out of range.

The two study figures stay listed in ``signoff/pending``. The comparator's delay, the pulse path and x1's lag (0.12
to 0.21 T) are the levers: they add to the 2 taps of retiming, about 4 to 6 taps of excess delay in all.

Crossed corners
---------------

The specification's ranges are taken apart at five crossed corners (``sweeps/crossed_corners.toml``): slow and cold
with VDDA at 1.08 V and VDDD at 1.32 V (slow_cold_vdda_low) and the reverse (slow_cold_vddd_low), fast and hot with
both supplies at 1.08 V (fast_hot_low), slow devices with short RC (slow_cold_short_rc) and fast devices with long RC
(fast_cold_long_rc). ``make crossed`` runs one bench at one of them; ``make crossed-all`` runs every block bench and
the drawn blocks' own benches at all five and tabulates their figures. Signoff also runs each project row's own
conditions at a crossed corner, so the amplifier rows that set 85 C and VDDA at 1.08 V add slow, hot runs with the
crossing's passives (the rows marked ``temp=85 vdd=1.08`` below). None of this gates CI.

First run
~~~~~~~~~

The first run was made before the line was drawn, with the comparator's third input pair, and the charge and cal
benches were not run at the crossings.

Two rows failed at fast_hot_low. The first amplifier's common-mode loop had 43.7 deg against 45, and the second
amplifier's differential loop 59.4 deg against 60. The Miller capacitors were raised from 1.3 to 1.54 pF in rs_ota1
and from 0.6 to 0.66 pF in rs_ota2, which gave 46.5 deg and 63.4 deg there, with rs_ota1's unity-gain frequency
still 188 MHz at slow_hot and x2's lag 0.12 T at most. Both cases are now rows of the project's configuration
(``ota1_cm_pm_fast_hot_low`` and ``ota2_pm_fast_hot_low``, at fast_cold with VDDA at 1.08 V and 85 C).

At slow_cold_short_rc the input pairs of rs_ota1 and rs_ota2 keep only 87 mV and 76 mV across their tails, against
the 100 mV that the amplifiers were sized for, because the summing nodes sit higher when R1 is short. They still
work there, and both loops keep their margins. The capture flops' regeneration time constant reaches 437 ps at slow
and cold, as at the locked slow_cold corner, and stays listed in ``signoff/pending``.

The schematic line calibrated at code 62 at fast_cold_long_rc, outside the 4 to 60 window. The drawn line, with
Xpvt widened, calibrates at code 49 there (``dline`` bench, ``make crossed``), and its span at code 32 reads 5809 to
6729 ps over the five crossings (``dline_span`` bench), inside the 5460 to 7520 ps of its row.

Second run, on the drawn line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The second run took every block bench, with the drawn line, the arbiter and the gated pulse generator, to the five
corners, the cal and charge benches among them. Its figures follow, from ``python -m retime_sigma.crossed`` on the
run folders of the same ``signoff sim`` commands as ``make crossed-all``, made in parts: the block benches on the blocks of commit
21e8b11, the cal bench from a scratch copy with 10 pS from each node (as in commit c3d655e) and the charge bench
from a scratch copy that finds its operating point in ngspice's own order (see below for both). The
slow_cold_vddd_low charge run gave no value, as the fourth item below says.

Amplifiers, triangle and start-up:

.. list-table::
   :header-rows: 1

   * - Crossing
     - ota1 ugf_mhz
     - ota1 pm_deg
     - ota1 cm_pm_deg
     - ota1 tail_headroom_mv
     - ota2 pm_deg
     - ota2 cm_pm_deg
     - ota2 tail_headroom_mv
     - tri amp_mv
     - tri slope_err_pct
     - startup settle_ns
   * - slow_cold_vdda_low
     - 265.9
     - 84.35
     - 57.27
     - 118.3
     - 79.64
     - 65.01
     - 108.3
     - 322
     - 0.3974
     - 173.8
   * - slow_cold_vddd_low
     - 302.9
     - 85.83
     - 59.24
     - 242
     - 77.93
     - 67.65
     - 231.2
     - 364.1
     - 0.5597
     - 173.3
   * - fast_hot_low
     - 230.1
     - 70.78
     - 46.25
     - 192.1
     - 61.84
     - 54.46
     - 185.2
     - 435.9
     - 0.1121
     - 156.2
   * - slow_cold_short_rc
     - 285.8
     - 77.53
     - 48.59
     - 86.5
     - 70.67
     - 56.03
     - 75.81
     - 371.1
     - 0.4752
     - 157.9
   * - fast_cold_long_rc
     - 338.3
     - 87.51
     - 60.06
     - 325.8
     - 73.96
     - 68.79
     - 321.4
     - 404.9
     - 0.2655
     - 163.4
   * - fast_cold_long_rc temp=85 vdd=1.08
     - 200.3
     - 76.12
     - 53.78
     - 230.9
     - 71.03
     - 62.21
     - 220.7
     - 
     - 
     - 
   * - fast_hot_low temp=85 vdd=1.08
     - 230.1
     - 70.78
     - 46.25
     - 192.1
     - 61.84
     - 54.46
     - 185.2
     - 
     - 
     - 
   * - slow_cold_short_rc temp=85 vdd=1.08
     - 216.4
     - 69.53
     - 44.62
     - 105.2
     - 62.16
     - 52.92
     - 91.6
     - 
     - 
     - 
   * - slow_cold_vdda_low temp=85 vdd=1.08
     - 188.2
     - 74.32
     - 53.37
     - 138.6
     - 71.07
     - 60.91
     - 125.9
     - 
     - 
     - 
   * - slow_cold_vddd_low temp=85 vdd=1.08
     - 188.2
     - 74.32
     - 53.37
     - 138.6
     - 71.07
     - 60.91
     - 125.9
     - 
     - 
     - 

Comparator, capture flops, arbiter and pulse generator:

.. list-table::
   :header-rows: 1

   * - Crossing
     - cmp tcmp_rise_ps
     - cmp tcmp_fall_ps
     - cmp offset_mv
     - tdc tau_ps
     - tdc tcq_ps
     - early offset_ps
     - pulse w1_taps
     - pulse inl_rms_taps
     - pulse history_taps
     - pulse sr_gap_ps
   * - slow_cold_vdda_low
     - 301.3
     - 336.2
     - -3.654
     - 141.3
     - 167.1
     - 0.2475
     - 0.99
     - 0.004171
     - 0.01382
     - 18.97
   * - slow_cold_vddd_low
     - 243.8
     - 249.1
     - -0.6172
     - 381.4
     - 195.9
     - 0.25
     - 0.9987
     - 0.0008847
     - 0.001024
     - 9.43
   * - fast_hot_low
     - 256.1
     - 244.2
     - 1.669
     - 105.1
     - 138.4
     - 0.2505
     - 0.9996
     - 0.0005136
     - 0.002048
     - 7.35
   * - slow_cold_short_rc
     - 295.5
     - 341.8
     - -5.604
     - 437
     - 235.5
     - -0.2505
     - 0.9897
     - 0.004192
     - 0.01357
     - 18.93
   * - fast_cold_long_rc
     - 240.9
     - 229.5
     - 1.463
     - 56.96
     - 95.23
     - 0.255
     - 1
     - 0.0004189
     - 0.002048
     - 7.49

Delay line and switch pair (the last two are the drawn blocks' own rows):

.. list-table::
   :header-rows: 1

   * - Crossing
     - dline code_cal
     - dline span32_ps
     - dline step_pct
     - dline_taps tapb_rms_ps
     - dline_taps tapa_peak_ps
     - dline_span span32_ps
     - dacsw share_min_pct
   * - slow_cold_vdda_low
     - 48
     - 6684
     - 0.4491
     - 1.563
     - 28.93
     - 6722
     - 100
   * - slow_cold_vddd_low
     - 28
     - 6137
     - 0.5669
     - 3.219
     - 28.34
     - 6154
     - 100
   * - fast_hot_low
     - 21
     - 5943
     - 0.5883
     - 4.165
     - 34.16
     - 5928
     - 100
   * - slow_cold_short_rc
     - 14
     - 5768
     - 0.5124
     - 1.761
     - 28.7
     - 5803
     - 100
   * - fast_cold_long_rc
     - 50
     - 6734
     - 0.5505
     - 3.704
     - 27.48
     - 6680
     - 100

Calibration and feedback charge:

.. list-table::
   :header-rows: 1

   * - Crossing
     - cal span_err_pct
     - cal trim_code
     - cal cycles
     - cal settle_ns
     - charge dq_pct
     - charge inl_rms_taps
     - charge history_taps
   * - slow_cold_vdda_low
     - 0.1931
     - 48
     - 25.43
     - 7.093
     - 0.09641
     - 0.004392
     - 0.02194
   * - slow_cold_vddd_low
     - 0.04244
     - 28
     - 25.43
     - 7.351
     - no value
     - no value
     - no value
   * - fast_hot_low
     - 1.038
     - 23
     - 25.43
     - 7.112
     - 0.1098
     - 0.008629
     - 0.0281
   * - slow_cold_short_rc
     - 0.06149
     - 14
     - 25.43
     - 6.828
     - 0.06065
     - 0.004787
     - 0.02151
   * - fast_cold_long_rc
     - 1.191
     - 53
     - 25.43
     - 0
     - 0.3262
     - 0.0116
     - 0.02497

What failed, and what was done:

- The cal bench's run at the held code found no operating point at slow_cold_vdda_low and slow_cold_short_rc:
  source stepping failed at full accuracy, with 1 pS from each node, while the search at its relaxed tolerance had
  converged on the same circuit. At slow_cold_vdda_low the held code, 48, failed, as did codes 0 and 16 tried in
  its place, while 63 converged; a reltol of 1e-3, or 10 pS from each node, converged on code 48. With 10 pS from
  each node (about 10 pA) the span there read 0.6 ps off a run whose operating point came from gmin stepping
  (6237.9 against 6238.5 ps), and the held run converged at all five crossings. At the four locked corners the calibrated spans moved by at most 1.2 ps (cal bench, scratch runs of commit
  c3d655e), and a row held the crossing at slow_cold with VDDD at 1.32 V. In the clean-clone CI run of commit
  5eecf91, though, the held run at typical mismatch sample 5 failed its operating point with 10 pS, where 1 pS had
  converged in every earlier CI run. The bench went back to 1 pS and the row was taken out. The held run was
  mended afterwards by starting its operating point from gmin stepping (see below).
- The charge bench found no operating point at slow_cold_vdda_low (its fourth run, code 47 at full accuracy, where
  the third run at the search's relaxed tolerance had converged on the same code) and at slow_cold_short_rc (a
  search run). At slow_cold_vdda_low source stepping with 10 pS failed as well. ngspice's own order, Newton, then gmin stepping, then
  source stepping, with 10 pS from each node, converged at all five crossings, but at typical its operating point
  takes 38 s of CPU against 10 s from source stepping alone, about 4 CPU minutes more a charge run with its eight or
  so operating points, and two of its runs at the locked corners passed the 30-minute limit on the loaded machine.
  CI is already over its 200 core-minutes, so the bench keeps source stepping and the miss is listed in
  ``signoff/pending`` (charge_crossed_op).
- The charge bench's measurement stopped at every crossing, because the behavioural loop has no measured delays
  there. It now gives every other figure and leaves out sqndr_charge_db and sqndr_exact_db, and says so.
- At slow_cold_vddd_low, with the line and the pulse generator on 1.32 V and the capture flops on 1.08 V, codes 1 to
  7 feed back one tap too many (1.02 taps more for code 1, 8.01 taps for code 7), while codes 8 to 15 are right and
  code 1 is right again with VDDD at 1.32 V (scratch charge bench). The charge measurement stops on that. The
  capture flops there take 381 ps to regenerate and 196 ps from clock to output (tdc bench). It is not mended and
  is listed (crossed_short_codes).
- rs_ota1's common-mode loop had 44.6 deg against 45 with slow devices, short RC, 85 C and VDDA at 1.08 V (the
  ``slow_cold_short_rc temp=85 vdd=1.08`` run of ota1_cm_pm_fast_hot_low's conditions). Sense capacitors of 150 fF
  instead of 100 fF, a zero near 13 MHz with the 80 kohm sense resistors, gave 45.6 deg there (220 fF gave 45.2
  deg), moved rs_ota1's unity-gain frequency at slow_hot from 188.2 to 187.7 MHz and its differential phase margins
  by 1 deg at most. In the clean-clone CI run of commit 5eecf91 the whole circuit at typical and -0.7 FS then read
  code 0 once more, at period 28 (6 0 0 0 0 3 6 4 0 1 3 3 ... 3 2 0 4 3 2 ...), and loop_ring read 29 clocks against
  10. The capacitors went back to 100 fF. A capacitor at another node, described next, was tried afterwards.

The other figures hold their rows at every crossing: span_error 0.04 to 1.19 % and cal_cycles 25.4 (with 10 pS),
ota1_ugf, the phase margins but the one above, startup_settle and the drawn blocks' own rows. The arbiter reads -0.25 to +0.26 ps from equal arrival at
every crossing, at the bench's 0.5 ps step (early bench).

Common-mode loop of the first amplifier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Below the crossover, rs_ota1's common-mode loop phase is flattest at about -134 deg between 40 and 60 MHz, and with
slow devices, short RC, 85 C and 1.08 V it crosses over at 76 MHz, where the sense and cmfb nodes add lag quickly.
A lower CMFB loop gain could therefore not reach much more than 46 deg, and larger sense capacitors buy phase only by
loading each output differentially, which is what made the whole circuit ring.

A 1 pF capacitor from the CMFB pair's common source (cmtail) to ground holds that node at high frequency. The
sense transistor then sees the whole common-mode swing across its gate and source instead of half, which doubles the
pair's transconductance above about 100 MHz (0.7 mS into 1 pF) and returns about 9 deg at the crossover. For a
differential signal the sense node is a virtual ground, so cmtail carries none, and the low-frequency common-mode
gain and the DC point do not move. The ota1 bench, run with ``signoff sim`` on the tree of commit 6bb271b with and
without the capacitor, reads:

.. list-table::
   :header-rows: 1

   * - Corner and conditions
     - cm_pm_deg without
     - cm_pm_deg with
     - pm_deg with
     - ugf_mhz
   * - slow_cold_short_rc, 85 C, 1.08 V
     - 44.62
     - 53.69
     - 69.53
     - 216.4
   * - fast_hot_low
     - 46.25
     - 55.31
     - 70.78
     - 230.1
   * - typical
     - 52.04
     - 61.88
     - 76.74
     - 248.8
   * - slow_hot
     - 53.37
     - 63.44
     - 74.32
     - 188.2
   * - slow_cold
     - 57.27
     - 67.88
     - 84.34
     - 265.9
   * - fast_cold
     - 51.67
     - 61.21
     - 79.60
     - 346.0

pm_deg moved by 0.005 deg at most, and ugf_mhz, x1_lag_t, the gain, the noise and the tail headroom by less than
0.01%. Values of 0.5, 0.7, 1, 1.4, 2 and 4 pF gave 50.5, 52.2, 53.7, 54.2, 52.8 and 48.0 deg at the failing case
(scratch copies of its deck), and 1 pF sits on the flat part. The whole circuit at typical and -0.7 FS (modulator
bench, ``signoff sim``) read 9 clocks of ringing, one end code, 0.70 tap rms and -0.14 tap of pq_code_diff with the
capacitor, against 9, 1, 0.69 and -0.12 without it.

The capacitor was taken back all the same. With it, the charge bench's confirming run at slow_cold (code 47, full
accuracy) found no operating point from source stepping, where the same run without it had converged (``make
charge-codes`` on the tree of commit 2ab6127, against the ``signoff sim`` run of the charge bench on commit 6bb271b).
A capacitor adds nothing to the DC solution, so the extra node can only have changed the solver's path, which shows
how little margin the bench's operating point has at slow_cold. Replacing the initial condition on the pulse
generator's latch with a nodeset brought that run back, but then the runs at both ends of VDDD failed in ngspice's
own order. The case stays listed (crossed_ota1_cm), and no CI row could hold it, because no locked corner carries
slow devices with short RC.

Operating points at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cal bench's held-code run and the charge bench's search and confirming runs started their operating points
from source stepping alone, which failed at slow_cold_vdda_low and slow_cold_short_rc. Scratch copies of the held
run at slow_cold_vdda_low (code 48) showed why ngspice's own order had worked there: its gmin stepping converges
once the first Newton pass is left out. A failed Newton pass first leaves gmin stepping failing too, at typical as
well, and only source stepping then converges (21.5 s of CPU for the operating point at typical). Fixed source
stepping (20 or 100 steps), an iteration limit of 500 or 2000, a pivot tolerance of 1e-2 and a gmin of 1e-11 all
failed at slow_cold_vdda_low.

The held run now skips the first Newton pass and starts from gmin stepping, with source stepping behind it (6.0 s
at typical against 4.7 s from source stepping alone, for a deck that computes the operating point only). The cal bench then converged at the four corners, the 8 typical
samples and the five crossings (``signoff sim`` runs on the tree of commit 565d12f):

.. list-table::
   :header-rows: 1

   * - Run
     - span_err_pct
     - Before (CI run of commit b5a36e0, or the 10 pS runs at the crossings)
   * - typical
     - 0.604
     - 0.60
   * - slow_hot
     - 0.162
     - 0.14
   * - slow_cold
     - 0.144
     - 0.14
   * - fast_cold
     - 1.139
     - 1.17
   * - typical samples 1 to 8
     - 0.230 to 0.905
     - 0.22 to 0.89
   * - slow_cold_vdda_low
     - 0.200
     - no operating point (0.193 with 10 pS)
   * - slow_cold_vddd_low
     - 0.041
     - 0.042 with 10 pS
   * - fast_hot_low
     - 1.023
     - 1.038 with 10 pS
   * - slow_cold_short_rc
     - 0.057
     - no operating point (0.061 with 10 pS)
   * - fast_cold_long_rc
     - 1.204
     - 1.191 with 10 pS

The spans moved by 2 ps at most. The held run's two kept spans at typical still differ by 9 ps (6208.2 and 6217.3
ps), because the gate line is still settling from the operating point, so the start moves the figure by about that
much. span_error_vddd_high now holds the crossing at slow_cold with VDDD at 1.32 V.

The same start did not serve the charge bench, whose runs carry the first integrator and the DAC as well. Its search
and confirming runs converged at slow_cold_short_rc, fast_hot_low and slow_cold_vddd_low, but at the locked corner
slow_cold gmin stepping failed on the confirming run at code 47 and source stepping failed after it. At
slow_cold_vdda_low the run at VDDD 1.08 V failed in ngspice's own order, from gmin stepping, with KLU and with
nodesets on vcm and x1 (scratch copies of that run). These runs were made with rs_ota1's 1 pF on cmtail, which the
section before shows to upset the slow_cold operating point by itself, so they do not separate the two causes. The
charge bench keeps source stepping, and the crossing stays listed (charge_crossed_op).

Capture flops with VDDA above VDDD
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The extra tap at slow_cold_vddd_low comes from the capture flops, not from the pulse generator. In a scratch copy
of the charge bench there (trim code 28, codes 8, 8, 1, 12), tapa12 crossed VDDA/2 157 ps after p had fallen through
it, less than the half tap that the bench aims for because of p's 200 ohm, its ramp and the uneven tap spacing.
Flop 13's first-stage node f13_x1 began to rise only about 100 ps before the tap and stalled at 0.60 V as the tap
turned the clocked PMOS off, so f13_x2 sagged from 1.08 to 0.97 V only, y never rose, and q13 stayed high. Every
failing code showed one extra q high (q5 to q13 for code 8, q8 and q9 for code 1), so rs_pulse received an enable
pattern that was already a tap long. Code 8 read 8.99 taps in that run and was right in the earlier one, so the failures
sit on a margin of a few ps.

The first stage pulls its node up through two 0.5 um PMOS in series on VDDD, and the clocked one is gated straight
from the VDDA tap. That device turns off once the tap passes VDDD - |Vtp|, which comes before the tap's midpoint
when VDDA is the higher supply, while p falls from VDDA and must pass well below VDDD - |Vtp| before the data PMOS
conducts. A rising p passes one NMOS with the full VDDA drive and stays fast. On a flop-only scratch deck (ideal taps
with 200 ps edges, ss, -40 C) a falling p had to lead the tap by 160 ps with VDDA at 1.32 V and VDDD at 1.08 V,
while a rising p could trail it by about 25 ps. The tdc bench measured the rising edge only, so it never showed
this. It now finds the capture boundary for both edges (setup_ps and setup_fall_ps):

.. list-table::
   :header-rows: 1

   * - Corner
     - setup_ps (rising p)
     - setup_fall_ps
     - tcq_ps
     - tau_ps
   * - typical
     - 15.0
     - -70.6
     - 140.5
     - 103
   * - slow_cold
     - 18.0
     - -110.8
     - 235.5
     - 375
   * - slow_cold_vddd_low
     - 17.0
     - -116.4
     - 195.9
     - 367
   * - slow_cold_vdda_low
     - 15.0
     - -61.5
     - 167.1
     - 122

Both setup figures give how far p's edge may trail the clock's and still be taken, so a negative one is a lead that
p needs (tdc bench on the flops as built, ``signoff sim sweeps/crossed.toml tdc`` on the tree of commit 403a8ff).
Even at slow_cold a falling p needs 111 ps of lead where a rising one may trail by 18 ps, so the two edges of p are
resolved about a third of a tap apart there.

Clocking each flop through two VDDD inverters (0.5/1.4 um, then 1.2/0.3 um, the same gate area on the tap) delays
the capture by about as much as the pull-up lags. On the flop-only deck both edges were then decided within 80 ps
of the tap at either crossing of the supplies, and the charge bench at slow_cold_vddd_low read every code right
(code 1 1.02 to 1.03 taps, code 8 7.99 to 8.00, inl_rms_taps 0.0076 against 0.245). It was not taken in: its clock
to output read 273 ps at slow_cold against the plan's 250 ps (tdc bench), it adds 68 transistors to whole-circuit
runs already over their CPU budget, and no whole-circuit run was finished with it. The crossing stays listed
(crossed_short_codes).

While the falling edge was added, the bench's capture test turned out to write ``let ok = cap > $vhd`` as a
redirection: ngspice's ``let`` took ``>`` as output to a file named after the threshold and left the captured
voltage in ``ok``, which read right for a rising p only because the captured voltage is itself near 0 or VDDD.
The tests now use ``gt`` and ``lt``.

Comparator with the proportional path
-------------------------------------

rs_cmp sums x2, x1 and the triangle in pseudo-differential PMOS units with an rppd between their sources, so each
pair stays linear over +-0.4 V and the weights are ratios of identical units (x2 ten, triangle five, x1 six). Its
first cuts failed in ways worth keeping:

- Diode loads with a 1:0.5 mirror into an inverter transimpedance stage gave 246 and 785 ps at typical (scratch runs
  with an ideal triangle). A mirror offset of a few percent of 270 uA swamped the summed signal current.
- With the transimpedance stage holding its node at the inverter's threshold (0.49 V) while the mirror diode sat at
  0.39 V, a 57 mV offset appeared at slow_cold and the +-0.3 V windows of the ``cmp`` bench lost their crossings.
  Two PMOS gain stages at the mirror diode's current density now switch where the mirror's drains are equal, and
  the offset is 7 to 21 mV.
- The first folded cascode left its sinks in triode at 0.07 V. A 28 kohm rppd under the cascode reference puts the
  folding nodes near 0.2 to 0.27 V.

Keeping the x1 pair linear costs about ten times in gm per current, and the transimpedance stage recovers slowly
from saturation, so the delay is 475 to 741 ps over the corners (``cmp`` bench). Halving the degeneration, larger
transimpedance inverters and 20 uA units each traded one corner or edge against another, or cost 2 mA. The delay
stays listed in ``signoff/pending``.

In the whole circuit the captured high run of p centred near tap 7.4 at zero input and 6.9 at -0.7 FS (modulator
bench at typical), because the line's input dummy and first cell put its tap 0 about a tap after the comparator's
replica. Codes 1 and 2 could then not be formed: a short pulse lying wholly in the set half always reset at tap 11,
and at -0.7 FS the codes ran 3, 3, 0, 3. The capture flops and pulse terms now take the line's taps one place
earlier, with the early-late flop on a data tap of its own, and at -0.7 FS the codes run 1 to 3 once settled.

Delay line and calibration
--------------------------

The line's starving current is a device threshold held across an rppd resistor, with a second rppd from VDDA into
the same node. The resistor and the threshold alone moved together over the corners, so the current hardly changed
while the cells slowed down, and the span at code 32 moved 1.41:1 from fast_cold to slow_cold, 13% with VDDA alone
(scratch runs of the line). The bleed from VDDA makes the current fall as VDDA rises, and the span now moves 1.12:1
over the corners and 1.20:1 with the crossed corners (``dline`` bench).

Halving the trim mirrors' widths pushed the reference follower into triode at VDDA = 1.08 V, and the span at code
32 rose from 6678 to 7618 ps at slow_cold, so the widths were restored. The steering switches kicked the mirror gate,
which recovered with a 6 to 7 ns time constant (settle_ns 8.0 at typical); slow-rising switch gates did not help,
and a 40 x 5 um PMOS capacitor on the gate brought settling to 2.4 to 4.0 ns at all nine corners. The post script
first counted the span that ends on the next trial trim as unsettled (19.9 ns on sample 1); that span is now left
out.

The SAR spends four clocks a bit. A retiming flop for EARLY was dropped, since EARLY changes a fixed delay after
tap 0 and the trim flops can take it directly, and a bit then took three clocks, with the decision on the first span
launched after the trial trim. On the schematic that span had settled (3.8 ns to a quarter step, ``dline`` bench).
On the drawn line it had not: the cal bench's settle_ns of the first trim step, the end of the last span more than
a quarter step from the settled one, read 7.2 ns at typical and 13.1 ns at slow_hot, so the first span after the
step was still out at slow_hot. The decision is now taken on the second span after the trial trim, which starts
12.5 ns after it, so settle_ns must stay below about 15.6 ns (the end of the first span). Calibration ends in 25.4
cycles, and the whole-circuit runs last 73 cycles.

The calibrated span comes out 0.6 to 1.3% long (``cal`` bench), because the early-late flop decides about 45 ps past
T: at typical code 33 gave 6297 ps in the ``dline`` bench, yet calibration kept code 32. It meets the specification's
3% but not the plan's 1%, and stays listed.

Feedback charge
---------------

The charge bench now feeds rs_dac and rs_dacsw into the real rs_int1. Its failures on the way:

- With INT_RST low from the start the integrator's operating point was undefined and x1n sat at 20 mV, and an
  initial condition left its common mode settling for 15 ns at slow_hot. The bench holds INT_RST high for 1 ns.
- The NAND latch's second output lagged its first, so the turning-off switch gate rose about 80 ps before the
  turning-on gate fell. With both switches off, dsrc rose from 0.52 to 0.77 V and the current came back as a tail of
  up to 86 uA lasting 1.5 taps. Cross-coupled NOR drivers now make before they break, both gates follow the latch's
  one output, and dsrc stays within 0.36 to 0.57 V.
- With the enable on top of each term's stack, every enabled stack added its internal nodes to the term node, so
  code 1 came out 1.17 taps and code 2 2.06. Dummy stacks equalised the load but made a one-tap set too slow at
  slow_cold. Each tap now makes its own one-tap pulse (tap j AND NOT tap j+1), and each term is a two-device stack
  with the pulse device on top, which gave widths of 0.994 to 14.993 taps.
- The gate kick left dsrc 35 mV high for most of a tap at slow_hot, and code 1 lost 0.05 tap. 1 pF on the DAC's gate
  lines made it worse; a smaller cascode (40/0.5 um) and switches (8/0.2 um) brought it to 0.026 tap.
- Pulses 10 and 11 overlapped by 10.7 ps with the real tap edges. The pulse NOR now pulls down at 1 um and up at
  0.8 um, which parts them by 67 to 130 ps.

rs_pulse's width error is now a constant -0.06 tap at codes 1, 8 and 15 (``pulse`` bench), so the 3% width gain
error of the first circuit is gone. The charge at the codes whose reset falls on the next period's taps carries the
span error, 16 x (span/T - 1) taps, so the linearity of codes 12 to 15 rests on the calibrated span.

The cal bench ran 19 to 31 CPU minutes at the project's accuracy, far too long for 12 runs in CI. It now runs the
calibration as a search at reltol 1e-3 and chgtol 1e-12, reads the chosen trim back, and measures the span in a
25 ns run at full accuracy with the trim held at that code (5.0 to 5.4 CPU minutes at typical and slow_cold). The
relaxed search ends about four codes lower than a full-accuracy one (28 against 32 at typical, 44 against 48 at
slow_cold), because EARLY's decision moves by 100 to 150 ps, so the span figure is that of the code the relaxed
search chose. Icarus cannot restart inside one ngspice run after ``reset``, so the held run drives the trim from
sources and loads no co-simulator.

The charge bench's operating point gave NaN at every node at slow_cold, with Newton, gmin and source stepping alike.
A 1 pS shunt from every node, the size of the junctions' own gmin, with source stepping first made it converge. Its
trim search also ran at full accuracy, because ``reset`` drops options set with ``option``; each run now sets its own
options.

In the clean-clone CI run, mismatch sample 7 of the cal bench stopped with "timestep too small" at 19.6 ns, in the
relaxed search. The same deck with a 1 pS shunt from every node (``rshunt``) ran through and chose code 31, as did
a variant with chgtol 1e-13 (scratch copies of that run's deck). The shunt was kept, because it leaves the search's
tolerances as they were.

Loop health of the whole circuit
--------------------------------

The table gives the modulator bench's figures for the merged circuit. The typical rows and the +0.35 FS rows come
from the clean-clone CI run (commit 4e9e10a); the other corners at 0 and +-0.7 FS from ``make loop-health``
(``signoff sim`` of the modulator bench on the same circuit; the slow_cold and fast_cold runs were repeated after the
first attempt, started at low priority beside CI, ran past the bench's 40-minute limit). The last column is the behavioural loop's code rms at
the same corner's delays and input (``study_code_rms``).

.. list-table::
   :header-rows: 1

   * - Corner, input
     - Error (% FS)
     - Code rms (taps)
     - End codes
     - Ring (clocks)
     - pq_code_diff (tap)
     - Behavioural rms
   * - typical, -0.7
     - 0.14
     - 0.98
     - 3
     - 31
     - -0.01
     - 1.06
   * - typical, -0.35
     - 0.13
     - 0.62
     - 0
     - 3
     - -0.10
     - 0.69
   * - typical, 0
     - 0.15
     - 0.53
     - 0
     - 0
     - -0.01
     - 0.81
   * - typical, +0.35
     - 0.45
     - 0.78
     - 0
     - 0
     - 0.01
     - 0.51
   * - typical, +0.7
     - 0.80
     - 0.62
     - 0
     - 3
     - 0.01
     - 0.71
   * - slow_hot, +0.35
     - 2.43
     - 0.64
     - 0
     - 0
     - 0.14
     - 0.68
   * - slow_cold, +0.35
     - 0.42
     - 0.89
     - 0
     - 0
     - 0.14
     - 0.69
   * - fast_cold, +0.35
     - 2.02
     - 0.60
     - 0
     - 2
     - 0.00
     - 0.60
   * - slow_hot, -0.7
     - 3.94
     - 1.45
     - 10
     - 17
     - 0.46
     - 1.08
   * - slow_hot, 0
     - 0.22
     - 0.47
     - 0
     - 0
     - 0.00
     - 0.71
   * - slow_hot, +0.7
     - 5.16
     - 1.24
     - 1
     - 33
     - 0.36
     - 0.59
   * - slow_cold, -0.7
     - 2.59
     - 1.44
     - 11
     - 43
     - -0.04
     - 1.07
   * - slow_cold, 0
     - 1.57
     - 0.57
     - 0
     - 0
     - -0.15
     - 0.80
   * - slow_cold, +0.7
     - 1.87
     - 0.79
     - 0
     - 6
     - 0.37
     - 0.67
   * - fast_cold, -0.7
     - 3.98
     - 1.26
     - 7
     - 39
     - 0.05
     - 0.93
   * - fast_cold, 0
     - 0.15
     - 0.73
     - 0
     - 1
     - -0.02
     - 0.44
   * - fast_cold, +0.7
     - 3.61
     - 1.00
     - 5
     - 43
     - 0.06
     - 0.66

At typical every input but -0.7 FS meets the four targets; at -0.7 FS three window periods read code 0, and the
last of them, 30 clocks after INT_RST, sets ring_cycles to 31 (the count runs to the last period more than 2 taps
from the window's mean, so an isolated excursion reads as ringing). At zero input every corner meets them. At +-0.7 FS the other
corners miss as well: the loop needs 39 to 43 clocks to settle at slow_cold and fast_cold, with 5 to 11 end codes in
the window and mean-code errors up to 4% FS. At slow_hot the two large inputs also miss: the code no longer
equals the fed-back charge (0.36 to 0.46 tap) and the mean-code error grows to 4 to 5% FS. There the pulse
centre moves about 0.6 tap early at +-0.7 FS, as the captured runs at typical show, and the comparator is slowest, so
the p edges leave their tap windows. The behavioural loop's code rms lies within 30% of the circuit's at +0.35 FS
at slow_hot and fast_cold, but not at typical, where it reads 0.81 against 0.53 tap at zero input and 0.51 against
0.78 tap at +0.35 FS, so it does not yet carry every dynamic of the circuit.

Drawn delay line
----------------

``layout/rs_dline.py`` draws the delay cell once, 6.2 um wide with four gate columns of p over n and the starve
devices below, and places it twenty-one times (a dummy at each end). The rails and the starve line run straight
through the row, and every tap that leaves the block rises straight to a pin at the same height. The unused taps of
the tapped cells (tapb1, tapa17 and tapa18) drive their load inverters drawn on top of their own cells, which take
vdda from the cell's rail and vss from a Metal3 track along the top of the line. The first dummy's taps, tapb0 and
the last dummy's nets run to loads at the ends of the row below. That row holds the bias, the threshold reference
with its rppd resistors, the starve mirror and the six binary trim units with their buffers, wired through a Metal3
channel. The block is 316.5 x 29.5 um and passes DRC and LVS (``signoff/rs_dline.toml``), and its own row is the
span at code 32 (``dline_span`` bench).

Six failures were met on the way.

- The first cell was routed through a channel, and its xb and out nets carried 16.7 and 13.1 fF against the 2 fF
  estimated, so the span at code 32 read 14.6 ns at typical (``dline_span`` bench). The column cell brought both
  nets down to about 1.5 fF.
- The extracted line then ran a third faster than its schematic and calibrated at code 0 with a 22% span error,
  because the extracted devices leave out the gate and overlap allowances of the schematic's device models
  (checked by forcing them back in, which gave 5833 against 4226 ps at code 32). Xpvt was widened from 8 to 13.4 um,
  which scales every mirrored current by 1/1.675 and brings the calibrated code to 24 at typical, 44 at slow_hot,
  16 at fast_cold and 48 at slow_cold (``dline`` bench).
- The last dummy's toggling tap wires ran beside the reference's high-impedance nodes vx and vy (about 16 fF each),
  and the span climbed from 6063 to 6821 ps over six edges while nstarve sagged 14 mV. Those wires now come down
  beyond the periphery.
- pvt ran on the Metal3 track next to nstarve over 210 um and picked up 35 fF, and the step from code 32 to 16 took
  8.0 ns to settle to a quarter step with the clock stopped (``dline`` bench, typical). With a track of its own at
  the top of the channel the coupling is 8 fF and that step settles in 4.9 ns. The step from 32 to 48 still takes
  14.2 ns at typical and slow_hot, against 3.4 ns on the schematic: the step kicks pvt by about 0.3 mV, and the
  large gate capacitance on pvt brings it back with a time constant of about 12 ns (scratch run of the same step).
  The SAR therefore judges the second span after each trial trim (see "Delay line and calibration").
- Cells 17 and 18 were first drawn with tapb1, tapa17 and tapa18 wired like tapb0 to loads at the ends of the row
  below. Those wires carried 15 to 87 fF, and a cell whose spare tap drives such a wire runs fast. At typical the
  interval from tapa0 to tapa1 read 17.6 ps under the mean and the one from tapb16 to tapb17 19.9 ps under it,
  against 6.0 and 3.3 ps on the schematic (scratch copy of the ``dline_span`` deck that times the second rising
  edge of every tap). With the loads drawn on top of their cells these taps carry 1.4 to 1.6 fF of wiring, and the
  two intervals read 7.2 and 5.1 ps under the mean. That is inside the spread of about 5 ps (7 ps at fast_cold)
  that the schematic line also shows from tap to tap.
- In that first drawing tapa17 and tapa18 came down just past the row and shared the channel with vy, whose track
  ran out to the bleed resistor's far end, and tapa18 coupled 3.4 fF into vy. The bleed resistor now has vy at its
  left end, so vy's track stops at the reference, and the last dummy's wires come down beyond the resistors.
  Nothing that toggles now couples into vx or vy, where the nineteen-cell drawing had 0.8 fF from dum_out_x.

Against the nineteen-cell drawing the span at code 32 is 5.7 to 7.5 ps shorter (``dline_span`` bench):

.. list-table::
   :header-rows: 1

   * - Corner
     - Nineteen cells (ps)
     - Twenty-one cells (ps)
   * - typical
     - 6062.6
     - 6056.3
   * - slow_hot
     - 6604.5
     - 6597.0
   * - fast_cold
     - 5819.9
     - 5814.2
   * - slow_cold
     - 6728.9
     - 6721.8

Tap intervals
-------------

The ``dline_taps`` bench times the third rising wave on every tap of the extracted line at trim code 24, clocked
through 50 ohm with 100 ps edges. The tapa taps drive rs_tdc wired as in the modulator (tapa16 clocks flop 1 and
is also the early-late flop's data), and every tapb drives a copy of the pulse generator's tap buffer with its
loads. It prints each interval into a tap (``tapa1_ps`` to ``tapa16_ps``, ``tapb3_ps`` to ``tapb18_ps``) and the
rms and peak deviation from the mean of each set. Halving TMAX and reltol moved no interval by more than 0.06 ps
at typical, so the bench resolves 0.1 ps. The drawn line reads as follows at that code:

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean tapb interval (ps)
     - tapb rms / peak (ps)
     - tapa rms / peak (ps)
   * - typical
     - 392.5
     - 3.36 / 7.9
     - 4.41 / 13.4
   * - slow_cold
     - 434.8
     - 1.6 / 3.4
     - 5.3 / 18.8
   * - fast_cold
     - 377.1
     - 4.7 / 10.3
     - 4.4 / 7.5

Two causes were found in scratch copies of the typical deck.

- Every starved edge lifts the drain of its starve device and kicks nstarve through the device's gate charge.
  The line holds 21 cells against a 16-tap period, so the number of edges in flight changes over the period,
  and nstarve carries a 4.5 mV peak-to-peak pattern that repeats every clock. Cells that switch while nstarve is
  low run slow (398 ps at tap 5 against 389 ps at tap 9). With nstarve held by 1 uF, every interval of cells
  1 to 15 lay within 0.1 ps of the mean. Holding pvt instead changed nothing.
- The early-late flop's data input on tapa16 makes that interval 14 to 20 ps long. Through the tap buffer's
  Miller capacitance it also lets xb16 fall earlier, and tapb16 comes 3.2 ps early. With the data input moved
  to a source of its own (nstarve held), every interval lay within 0.7 ps of the mean. An inverter of 0.5/0.3 um
  on every other tapa brought tapa16 to 1.1 ps under the mean, but cells 17 and 18, whose tapa loads are inside
  the line, then read 3.6 and 2.5 ps long, so those loads must carry the same copy.

The fixes tried on the starve line, each with the load copies in place where noted:

- Eleven more dummy cells, so that 32 starved cells carry two rising and two falling edges in every tap, left
  intervals up to 3.5 ps from the mean (4.4 ps at tapb16).
- 10 pF from nstarve to vss gave +-0.8 ps over cells 1 to 15. An NMOS of 450/2 um (45 fingers) there, with the
  load copies, gave every tapb interval within 0.78 ps of the mean (0.46 ps rms) and every tapa within 1.74 ps.
  It was not taken, because it slows nstarve after a trim step: from code 32 to 48 with the clock stopped,
  nstarve was still 3 mV from its final value after 10 ns, against 0.2 mV without it, and the SAR judges the
  span 12.5 ns after each trial trim.
- 40 kohm from nstarve to each cell's starve gates kept cells 1 to 15 within 0.35 ps, but each cell's own kick
  then stays on its own gates and the line ran 20% faster (315 against 392 ps at code 24). That moves the
  calibrated codes out of range unless the mirror ratio is changed with it.

The line is therefore drawn as before, and its intervals still miss the 1 ps target.

The table predates the arbiter, which now loads tapa0 and tapa16. The same bench on the line as it stands
(four corners, on the tree of commit 7d6ab3a, outside CI) reads tapb at 3.5 / 8.5 ps at typical, 1.5 / 3.4 ps at
slow_cold, 2.1 / 4.7 ps at slow_hot and 4.8 / 11.1 ps at fast_cold. The tapa interval into tapa1 is 22 to 34 ps short
and the one into tapa16 17 to 27 ps long, because both of the arbiter's inputs are late by its load. The tapa span
from tapa0 to tapa16, which the arbiter holds to T, differs from the tapb span that times the feedback by -5.1 ps
at slow_hot to +8.1 ps at fast_cold (0.13% of T at most).

A per-cell starve filter was drawn next (branch rcline, commit 2aee259, kept in the history without its changes): each cell takes
its starve gates through an rhigh of about 13 kohm from nstarve and holds them with a 1 x 4 um NMOS gate, so a
cell's own kick stays on its own gates and the other cells' kicks are filtered, and Xpvt went from 13.4 to 15.6 um to
bring the calibrated codes back. At code 24 every tapb interval lies within 1.13 ps of the mean at typical, 1.53 ps
at slow_cold and 2.04 ps at fast_cold (``dline_taps`` bench), and the charge bench at typical reads 0.0067 tap rms
and 62.2 dB against 0.0081 and 56.9 dB. The block passes DRC, LVS and dline_span, and the first trim step still
settles in 14.2 ns. It is not taken in yet: the calibrated code at fast_cold falls to 4, the bottom of its range,
dline_span at fast_cold sits 24 ps above its floor, the tapa intervals into the arbiter still read up to 8 to 12 ps
off (the arbiter's NAND pair loads its taps while its outputs switch, more than a fixed copy of its gates matches),
and the whole circuit has not run with it. A larger trim step and buffered arbiter inputs come next.

Drawn pulse generator
---------------------

The pulse generator was drawn but is not yet part of the design. Its drawing, ``layout/rs_pulse.py`` with its
configuration and bench, stays in the repository's history at commit 8e2082a. There the netlist is built from three units, the one-tap pulse gate (sixteen), the set term
(eight) and the reset term (eight), with a dummy slice at each end of both arrays, and the reset term keeps a
second enable inverter with its input held on vss, so both terms carry the same devices. The drawing places the set
slices on the left and their mirror image on the right, runs the sixteen tap tracks down the middle so that every
tap crosses the whole block, and sets the latch and the switch drivers below. It is 84 x 111 um, passes DRC and
LVS, and its own row (the error of pq's high time at codes 1, 8 and 15) is met at the four corners.

- The first drawing took sn and rn from each slice over a track to an outer line, which put 44 fF on sn, and pq
  never switched (``pulse_width`` bench, typical). One Metal1 line straight through all the stack drains brought
  sn to 21 fF.
- The tap tracks of a slice ran side by side, and neighbouring taps coupled by 8.7 fF each way. Reordering the
  gate tracks and shifting the reset slices left a free track on each side, and each tap now carries 22 fF.
- The right-hand dummies' taps floated in LVS, because their supplies used the reset unit's local vss track, which
  met the others only through the substrate. They now take the outer track.
- With the schematic's sizes the drawn block lost its pulses at slow_hot and slow_cold and read 9.4 taps of
  linearity error in the charge bench at typical. The pulse gate tolerated only about 2 fF on its pulse node and
  inverted tap (temporary capacitors on the schematic at slow_hot), and the drawing puts 6 to 7 fF there. The tap
  inverter, the NOR, the stacks, the node restore devices and the latch were widened for the drawn wiring, with
  the pull-down still stronger than the pull-up so that neighbouring pulses stay parted (about 40 ps at typical,
  ``pulse`` bench).
- The widened block still read 0.56 tap at slow_hot and slow_cold (``pulse_width`` bench): with 18.6 fF of wiring
  on lq the latch took longer than a tap to set and restore, and pq's rising edge passes two more driver stages
  than its falling edge, so codes 1 and 8 came out about half a tap short. The latch's input pull-ups went to 4 um
  and the first driver's pull-down to 1.6 um, and the worst error is now 0.18 tap.
- Once the latency had grown by about 0.75 tap, the ``pulse_width`` deck took a fall from the period before as a
  pulse's end. Each fall is now measured after its own rise.

In the whole circuit the drawn block did not hold (CI run of commit 3534c9a, stopped once these were in): the
fed-back high time exceeded the code by 0.16 to 0.40 tap, the mean-code error rose to 2.0 to 2.9% FS at typical
(+0.35 and +0.7 FS) and 5.5% at slow_hot, every run took 800 to 911 s of CPU with 1020 MOS, and the operating
point at slow_cold failed with "timestep too small". The design therefore keeps the schematic pulse generator
until the drawn one matches it in the whole circuit.

On the drawn block the charge bench meets its linearity at typical (0.095 tap, every code 1 to 15 against the
line through codes 3 and 13) and fb_charge_vddd at typical and slow_hot (0.064 and 0.30%), but not the linearity at
slow_hot: code 1 gives 1.77 taps and the error reads 0.79 tap, with 106 ps between the set and reset pulses, while
the ``pulse_width`` bench reads 0.85 tap at code 1 there. The difference between the two benches lies in the tap
edges, as the second pass below found.

A second pass on the drawn block (branch pulse3, merged into the history without its changes) buffered each tap
inside its pulse gate, so the tap tracks across the block no longer load the line's tap buffers, widened the latch's
lq pull-down, so the reset edge no longer trails the set edge by a fifth of a tap, and shortened the sn and rn
keepers. On the charge bench with the edges placed from a full-accuracy run (scratch runs of main with that block),
every code from 1 to 15 then sits within 0.15 tap of its value at typical, slow_hot and slow_cold, the linearity
error is at most 0.058 tap, and fb_charge_vddd reads 0.046% at typical, 0.085% at slow_hot and 0.036% at slow_cold,
where the schematic block reads 0.072, 0.61 and 1.23%.

Its failures on the way:

- The tap lines of the first drawing carried 22.6 fF of wiring and about 10 um of gates on the line's own 1.2/0.6 um
  tap buffer. At slow_hot the tapb edges took 300 to 600 ps, the one-tap pulses shrank to about 300 ps at 0.85 to
  0.9 V, a single reset pulse took rn only to 0.47 V, and code 1 gave 1.77 taps (charge bench, scratch copies at
  trim 36). The pulse_width bench drives the block with 60 ps edges, which is why it read 0.85 tap there. A
  two-inverter tap buffer in each gate unit brought the linearity error from 0.79 to 0.054 tap.
- lq falls two stages after rn but rises one stage after sn, and its pull-down was a 2 um series pair on 18.7 fF, so
  codes came out 0.16 to 0.28 tap long at slow_hot. The pull-down pair went to 4 um (worst error 0.18 tap).
- A disabled term whose enable was on in the previous period shares its discharged middle node with sn or rn on
  every pulse, because the pulse device sits on top of each stack. sn sagged to 0.90 to 0.95 V before a late set and
  the 0.5/0.5 um keeper could not refill it (width gain -2.8%). A 0.5/0.13 um keeper brought the worst error to
  0.143 tap.
- Still open at fast_cold: the pulses are only 27 ps apart there, a disabled term firing just before an active reset
  drops rn and the keeper cannot refill it in time, and codes 10 and 11 read 0.19 tap short with a linearity error
  of 0.131 tap (charge bench, edges placed from the relaxed search).

It is still not taken in, for its cost. Its extracted netlist holds 476 MOS against the 200 of the schematic block,
because the unit netlist has 344 and every finger is extracted as a device of its own. The whole circuit grows from
846 to 1126 MOS. Four whole-circuit runs with it, and with the early-late flop's data delay of commit c3a8c8c as
well, took 1014 to 1487 s of CPU against 574 to 868 s, and the charge bench at fast_cold was stopped after 45
minutes without a figure, which would take CI past its time on two cores. Those four runs read 3.14% FS at typical
+0.7 FS (function_typical's limit is 3%), 3.52% FS with a 4-clock ring at fast_cold, 0.31% FS at slow_hot and 2.90%
FS at slow_cold, where the code took 23 clocks to settle.

Gated pulse generator
---------------------

rs_pulse now gates each one-tap pulse with its term's enable in the pulse gate itself, so that a set edge and a
reset edge pass identical gates into identical loads whatever the code. The repeated unit (``rs_pulse_unit``)
contains a tap inverter, a second inverter that hands the buffered tap to the previous unit, a VDDA enable
inverter, a three-input NOR of the inverted tap, the next unit's buffered tap and the inverted enable, and a single
pull-down on sn or rn. It is placed sixteen times with a disabled dummy at each end, so every tap line sees one
inverter gate, every pulse gate sees the same neighbour, and each term node carries nine equal drains. A disabled
term's pull-down gate is held low, so no internal node of a term ever reaches sn or rn. The reset units take q
through one more VDDA inverter.

The pull-downs of each node return to a foot that the latch drives. The foot rises once the latch has taken the
node's edge, so later pulses of the train draw nothing and the node is restored while its pulse still runs. It
falls again only inside a window of taps where none of its own terms can act (taps 2 to 10 for the set foot, 10 to
18 for the reset foot). The latch is the NAND pair of the earlier design, and the switch drivers follow lq and lqb
through mirror-image paths, so a set and a reset differ only in which half of the circuit they use.

The ``pulse`` bench drives the taps through copies of the line's tap buffer with 10 fF of wiring, q through copies
of the capture flop's VDDD output inverter, and loads pq and pqb with rs_dacsw and rs_dac. It runs every code from
1 to 15 and codes 1, 8 and 15 after a short and a long code in one transient, and prints each code's pq high time
from the crossing of the two switch gates. ``.param spread`` moves the tap spacing.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_cold
   * - inl_rms_taps (limit 0.0025)
     - 0.00060
     - 0.0042
     - 0.00042
   * - inl_max_taps
     - 0.0013
     - 0.0097
     - 0.00062
   * - history_taps (limit 0.0025)
     - 0.0031
     - 0.0136
     - 0.0020
   * - one_tap_err_taps (limit 0.05)
     - 0.0008
     - 0.0103
     - 0.0004
   * - sr_gap_ps
     - 9.4
     - 18.9
     - 7.5
   * - latency_ps (tap 5 to the set crossing)
     - 495
     - 790
     - 328
   * - idd_ma
     - 0.134
     - 0.117
     - 0.152

A copy of the typical deck with TMAX and reltol halved moved no width by more than 0.0005 tap, but it read the
history as 0.0020 tap, so the typical history sits within the simulation's own resolution of its limit. The first
block in the same bench read 0.0026 tap rms and 0.0136 tap of history at typical. The block has 286 MOS against the
200 of the first block.

Its failures on the way:

- A footer device cut by the latch left each foot floating at whatever charge the last pulse of the train had put
  there. The next set on tap 1 came 3 ps early after codes 14 and 15, whose reset falls on pulse 16 (history
  0.0092 tap at typical). Driving each foot to a rail took it to 0.0038 tap, and the wider restore and latch of the third item to
  0.0005 tap.
- The second inverter and the NOR's pull-down end a pulse through one more stage than the pull-up starts the
  next, and pulses 8 and 9 overlapped by 7 ps at typical. A wider pull-down through the next tap and a faster second
  inverter part them by 7.5 to 19 ps over the corners.
- At slow_cold code 1 read 1.56 taps. sn came back only after both latch stages and a 1 um restore device, and the
  reset waited for it. A 3 um restore, a 2 um foot pull-up and a wider latch brought code 1 to 1.033 taps.
- With each foot driven by an inverter from the other latch node, the foot of the other side fell one tap after
  a set while the next reset's pulse gate was rising, and coupled through its pull-down's overlap capacitance.
  Code 1 read 1.033 taps and code 15 after a reset on pulse 16 lost 0.037 tap at slow_cold. The windowed feet
  brought these to 0.990 and 0.010 tap.

Still open at slow_cold: the window edges of taps 2 and 10 fall on the set at tap 2 and the reset at tap 10 and
move them by 1 to 2 ps, code 1 is 4 ps short, and a set on tap 1 comes 5 ps early when the previous reset fell on
pulse 16, because rn is not yet fully restored there. All three come from the latch taking about two taps to settle
at slow_cold. At typical the windows cost history: 0.0031 tap against 0.0005 with the inverter-driven feet. With the tap spacing 3% long (typical) no reset is missed and the gain reads +3.08%, but pulse 16 of one wave
overlaps pulse 1 of the next by 172 ps, and code 15 after a reset on pulse 16 moves by 0.044 tap (inl_rms_taps
0.0072). With the spacing 3% short no reset is missed either, the gain reads -3.02%, inl_rms_taps 0.0013 and the
narrowest pulse 366 ps.

A second pass on the latch (branch latch, kept in the history without its changes) put the drawn wiring's loads
into the schematic as estimates (17.5 fF on sn and rn, 14 fF on lq and lqb, 23 fF on pq and pqb), with which the
first latch lost eight periods and read code 1 as 1.88 taps at slow_cold (``pulse`` bench). Restoring sn and rn
from the NAND that raises each foot, which follows the latch's first node alone, wider feet and terms, and faster
drivers brought every corner within its linearity (0.0010, 0.0022 and 0.0006 tap rms at typical, slow_cold and
fast_cold) with no missed period. It is not taken in yet, because it doubles the history at typical (0.0079 tap
against 0.0031), lengthens the latency by 22 to 32 ps, draws 0.201 mA at typical and 0.224 mA at fast_cold against
the 0.2 mA budget, and has not run in the charge bench or the whole circuit.

Early-late arbiter
------------------

The early-late flop read the line's tap 16 as early up to 45 to 60 ps after tap 0, so the calibrated span came out
0.4 to 2.0% long. It is now an arbiter of two cross-coupled NAND halves, one on tap 16 (tapd) and one on tap 0
(tapa0). The halves are copies, so the decision falls at equal arrival by symmetry and needs no delay that tracks
the corners. A grant appears only once the pair has split, and a flop clocked three taps later (rs_tdc's tapa4 port,
the line's tap 3) holds it as EARLY, which rs_digital takes on its own clock. tapa0 carries a copy of a capture flop
with its data low, so both taps see the load that tapd sees from capture flop 1. The early-late part grows from 12
to 42 MOS on VDDD, and EARLY now follows tap 0 by 1.27 to 1.42 ns.

The ``early`` bench drives rs_tdc through copies of the line's tap buffer, loads it as the modulator does, and
bisects the skew at which EARLY flips to 0.5 ps. It reads 0.25 ps at every corner and at both ends of VDDD at
slow_cold and fast_cold. The cal bench with the arbiter gives a span error of 0.22% at typical and 0.19% at
slow_cold on the 19-cell line (scratch runs of the design before the line gained its two tail cells) and 0.13% at
slow_hot on the 21-cell line, against 0.4 to 2.0% before.

Its failures on the way:

- With a plain gate load of a capture flop's clock area on tapa0, the offset read 2.0 to 2.6 ps at most corners
  and 4.8 ps at slow_cold with VDDD at 1.32 V. A capture flop loads tapd differently from an inverter, so the two
  tap edges differed in shape, and with VDDD above VDDA the NAND switches on the edge. A copy of a capture flop on
  tapa0 brought every corner to 0.25 ps.
- Reading the grant one tap after tapa0 gave -4.2 ps at slow_cold and -1.3 ps at slow_hot. Near equal arrival at
  1.08 V and cold the pair regenerates with a time constant of about 200 ps, and with tapd 4 ps ahead the grant
  rose 511 ps after tapa0, just after the read. Reading three taps later gave -0.25 ps.

The cal bench at typical with the arbiter read a settling time of 19.85 ns against the 15.6 ns that ``cal_settle``
holds. The spans after the first trim step read 6480, 6548, 6550 and 6539 ps, and the last of them ran until 1.1 ns
after the next decision, where the next trial trim shortened it by 11 ps. The measurement took that span as the
settled value, so the span before it seemed 10.8 ps away. It now takes only the spans that end before the next
decision, and reads 7.2 ns on the same record. At slow_cold the bench's operating point failed as the whole
circuit's did, and both of its runs now start from source stepping with 1 pS from every node.

Feedback charge to a picosecond
-------------------------------

The charge bench now records its runs and leaves the arithmetic to ``python -m retime_sigma.charge``, its post
script. The deck drives 27 periods: one of each code from 1 to 15, codes 1, 8 and 15 again after a short and after
a long code, and codes 0 and 16 last. The script reads each period's code back from p at its capture instants, so
a record that does not hold the driven sequence fails. Each period's charge is the integral of the drain current
difference over one clock period. The window opens midway between the latest reset edge of the period before and
the earliest set edge of its own, both placed from period 1's set edge, so every window holds exactly its own two
edges and the windows tile the record. The high time in taps is the window length plus the charge over I_D, halved,
divided by the tap spacing that the record's own tap 0 and tap 16 give.

The script prints every code from 0 to 16, ``inl_rms_taps`` and ``inl_max_taps`` about the least-squares line
through codes 1 to 15, ``history_taps`` (the largest change of code 1, 8 or 15 between two different preceding
codes), ``dq_pct`` from the supply runs, and the behavioural loop's SQNDR at the corner's delays with each code's
residual on its reset edge (``sqndr_charge_db``) beside the same loop with exact charges (``sqndr_exact_db``).
``make charge-span`` runs the bench with the trim search aimed at spans 3% long and short, and ``make
charge-mismatch`` over the 8 mismatch samples.

The bench does not resolve 0.001 tap. Four copies of the typical deck at the interim pulse generator (the old
block re-indexed to one wave of the line, commit 3c636fd), each with TMAX and reltol halved from the one before,
gave these figures for the main run (scratch runs, the trim search and the confirmation run left as in the bench):

.. list-table::
   :header-rows: 1

   * - TMAX, reltol
     - Time points
     - Span (ps)
     - inl_rms_taps
     - Largest code change against the row above (taps)
   * - 50 ps, 1e-4 (the bench)
     - 11187
     - 6279.2
     - 0.0126
     -
   * - 25 ps, 5e-5
     - 14774
     - 6279.8
     - 0.0133
     - 0.0072
   * - 12.5 ps, 2.5e-5
     - 20054
     - 6284.2
     - 0.0132
     - 0.0116
   * - 6.25 ps, 1.25e-5
     - 30844
     - 6282.3
     - 0.0130
     - 0.0046

The rms figure holds to about 0.001 tap, but single codes move by 0.005 to 0.01 tap and the span itself by up to
4 ps, so the line's own edge times carry the uncertainty. pq's crossing times move with the charge at every
accuracy (within 0.002 tap of each other), so the switch pair's edge times cannot stand in for the charge: the
charge exceeds pq's high time by 0.22 tap at code 1 and 0.19 tap at code 15, a slope of about 0.002 tap per code
that the switch pair and the DAC's settling add. The line's tap intervals ripple by about +-5 ps from cell to cell
at typical, in the schematic as well as the drawing (scratch copies of the ``dline_span`` deck), which is the size
of the residuals that the charge bench finds.

With the gated pulse generator and the arbiter the charge bench reads as follows (scratch runs of commit fdab123
at typical and slow_cold, 980afb1 at fast_cold and 675aeb9 at slow_hot, the trim taken as the largest code whose
span exceeds a period):

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim, span (ps)
     - inl_rms_taps (largest)
     - history_taps
     - sqndr_charge_db against sqndr_exact_db
     - dq_pct
   * - typical
     - 25, 6272.6
     - 0.0081 (0.014)
     - 0.021
     - 56.9 against 67.9
     - 0.042
   * - slow_hot
     - 44, 6271.4
     - 0.0074 (0.016)
     - 0.037
     - 57.9 against 69.5
     - 0.070
   * - slow_cold
     - 48, 6268.7
     - 0.0045 (0.0078)
     - 0.021
     - 60.1 against 68.5
     - 0.054
   * - fast_cold
     - 16, 6280.7
     - 0.011 (0.020)
     - 0.023
     - 55.3 against 65.9
     - 0.276

fb_charge_vddd now holds at every corner (1.23% at slow_cold before): every enable is a VDDA copy that settles
before its pulse, and no feedback edge passes a gate whose input moves with VDDD. The linearity target of 0.0025
tap rms is missed by a factor of two to four, mostly through the line's tap intervals (see "Tap intervals"). The
largest history term is code 15 right after code 15 at every corner. At slow_hot its set on pulse 1, one tap after
the reset on pulse 16, comes 16 ps early in pq's own edges, because rn is not yet restored. At typical and
fast_cold about half of the 0.02 tap lies in pq's edges and half in the previous reset's settling tail, which the
window boundary half a tap after that reset cuts.

``make charge-span`` aims the trim search at spans 3% long and short. At typical with the span 2.9% short (trim 31,
6071.8 ps) every code holds its line to 0.0061 tap rms (largest 0.012) with 0.0092 tap of history, and the loop
reads 61.1 dB. At slow_hot with the span 3.3% long (6459.5 ps) codes 1 to 14 stay within 0.046 tap of their line,
but code 15 right after code 15 loses its set to the next window: pulse 16 of one wave runs from the line's tap 17
to tap 18 and pulse 1 of the next wave starts at that wave's tap 2, so the two overlap by 16(s - 1) taps for a
span of sT, about half a tap here and 0.03 tap at the calibrated span. The first runs of this target failed
in the bench: the p edge before capture index 1 sat half a tap before the line's tap 0, while that index captures on
the previous wave's tap 16, which a long span puts half a tap later, and at slow_hot with the span 3% short the
capture flop on VDDD 1.08 V took a p edge half a tap (184 ps) ahead of its tap as still high. The bench now places
each p edge midway between the real capture instants; the second failure is the capture flop's setup time, which
half a tap at slow_hot only just covers.

Drawing of the gated pulse generator
-----------------------------------

The gated pulse generator was drawn (branch pdraw, commit 4545a55, kept in the history by the merge 675aeb9 without its changes) as
one 8.1 um unit placed eighteen times, each tap coming straight down onto its own tap inverter, sn, rn and the two
feet on straight Metal3 lines over the pull-down drains, and one periphery row below, drawn for the set side and
mirrored for the reset side. The block is 149 x 22 um, passes DRC and LVS, and extracts to 286 MOS, as many as its
schematic, because every device has one finger. Its wiring carries 17.5 fF on sn and rn, 18 to 19 fF on the feet,
14 fF on lq and lqb and 23 fF on pq and pqb, against the 4 fF estimated on sn and rn and none on lq and lqb.

It is not taken in. In its own bench (``pulse_width``: codes 1, 8 and 15 from the line's tap buffer copies into the
switch pair) the high time is within 0.021 tap at typical and 0.006 tap at fast_cold, but at slow_cold and slow_hot
codes 1 and 15 give no pulse on pq. At slow_cold lqb falls about 300 ps after sn, two latch stages, and the reset a
tap later brings it back after only about 150 ps, too short for the driver to turn pqb off. A 6 um restore did not
help. The periphery is next to be redrawn as two short rows with the latch and the drivers at the middle, where pq
and pqb no longer run side by side for 33 um (10.9 fF between them). The drawing needed the estimated wire loads out
of the schematic for LVS, so the design keeps the schematic with its estimates until the drawn block holds.

Whole circuit with the gated pulse generator
--------------------------------------------

With the pulses taken from one wave of the line, the gated pulse generator and the arbiter, the whole circuit's
operating point failed at slow_cold ("timestep too small" at the first time point). Newton and gmin stepping do not
converge there with the new latch and arbiter, so the modulator bench now starts from source stepping with 1 pS
from every node, as the charge bench does. The runs of the modulator bench that CI makes then read as follows
(scratch runs of commit 61dd298, one at a time beside other work, 988 MOS):

.. list-table::
   :header-rows: 1

   * - Corner, input
     - Error (% FS)
     - code_rms (taps)
     - End codes
     - ring_cycles
     - pq_code_diff (taps)
     - CPU (s)
   * - typical, -0.7
     - 0.50
     - 0.69
     - 1
     - 9
     - -0.117
     - 602
   * - typical, -0.35
     - 0.23
     - 0.70
     - 0
     - 3
     - -0.021
     - 607
   * - typical, 0
     - 0.40
     - 0.71
     - 0
     - 0
     - 0.008
     - 604
   * - typical, +0.7
     - 0.76
     - 0.62
     - 0
     - 3
     - 0.035
     - 615
   * - slow_hot, +0.35
     - 1.34
     - 0.46
     - 0
     - 0
     - 0.033
     - 532
   * - slow_cold, +0.35
     - 1.99
     - 0.55
     - 0
     - 0
     - -0.037
     - 595
   * - fast_cold, +0.35
     - 1.37
     - 0.55
     - 0
     - 2
     - 0.024
     - 680

The typical run at +0.35 FS (commit fdab123, without the shunt) read 0.90% FS, 0.66 tap rms and no ringing. The
fast_cold ringing (21 clocks) and the slow_cold excess charge (0.30 tap) of the drawn line are gone, because the span
now sits within 0.2% of T there and no pulse spans two waves. Before the shunt the typical run at -0.7 FS read three
end codes and a burst of 0 4 4 0 late in its window (ring_cycles 43); with it, one end code and 9 clocks, so that
input sits at the edge of the loop's own excursions, as the behavioural loop at the same delays shows (code rms 1.06
against 0.69).

End codes at -0.7 FS
--------------------

At -0.7 FS and typical the codes alternate between 2 and 3 (mean 2.4), code 1 never occurs, and three single
periods drop to code 0, each where x1 and x2 are both low (typical run of the modulator bench, commit 4e9e10a). A
scratch deck of rs_cmp with the real rs_tri, with x2 ramped slowly past the triangle's lower vertex, showed that the
comparator is not the cause: p's high time grows smoothly from 0.18 tap and reads 1.00 tap where the triangle gives
0.98. The behavioural loop at the typical delays reaches code 0 too, in 22 of 896 periods at -0.7 FS with 1.06 taps
rms, and never at +0.7 FS (0.71 taps rms), so the end codes belong to the loop at these delays.

With the one-wave pulse generator and the arbiter (modulator bench, CI run of commit 7d6ab3a) a
single code 0 is left at -0.7 FS, in the window's first period, the ninth after INT_RST falls, where the loop still
rings from the release. The 35 periods after it read 1 to 3.

Three changes were tried in the loop study, each with one coefficient changed (scratch runs).

.. list-table::
   :header-rows: 1

   * - Change
     - End codes at -0.7 FS, typical
     - SQNDR, worst (dB)
     - HD, worst (dBc)
   * - None (chosen loop)
     - 22 of 896
     - 63.5
     - -66.2
   * - x2 weight 1.6 against 2
     - 0
     - 61.2
     - -64.3
   * - Triangle peak 0.5 FS against 0.4
     - 0
     - 61.2
     - -63.9
   * - Pulse centre on the tap grid (offset 0 against -0.25 tap)
     - 0
     - 62.6
     - -65.3

Each removes the end codes only by losing SQNDR and distortion, both already short of their targets, and the last
would need a half-tap shift of the retiming. The chosen loop stays, and loop_end_codes and loop_ring stay listed.

Whole circuit with the drawn line
---------------------------------

With the drawn line and four clocks a calibration bit, the CI run of commit 382fe14 gave mean-code errors of 0.07
to 1.20% FS at typical and 0.97 to 1.78% FS at the other corners (+0.35 FS), code rms 0.62 to 1.05 taps and no end
code outside -0.7 FS. Three rows of the project's own configuration and one locked row missed. At fast_cold the
codes swing between 9 and 13 for about 20 clocks after INT_RST falls (ring_cycles 21); at slow_cold the fed-back
high time exceeds the code by 0.30 tap. The charge bench's fb_charge_vddd read 46.6% at fast_cold and 0.81% at
slow_cold, against 0.12% at worst on the schematic line, while its linearity stayed within 0.16 tap. The drawn
line puts the tap grid about 66 ps later at fast_cold than the schematic did (whole-circuit runs).

The 46.6% at fast_cold came from the charge bench, not from the circuit. The bench placed p's edges from the span
and tap 0 of its relaxed trim search, which reads the span 1.2% long at fast_cold (6.26 ns against 6.18 ns at full
accuracy, code 18, scratch runs of that corner's deck). With VDDD at 1.08 V, p then fell only 125 ps ahead of tap
16 instead of half a tap, inside the capture flop's setup time there. Flop 16 took code 15's p as high, the latch
missed that period's reset, and codes 2, 3, 14 and 15 read 3 to 5 taps long. The bench now places the edges from a
full-accuracy run at the chosen code, reading its third wave, and moves the code to the largest one whose span
stays above a period (at most three such runs). fb_charge_vddd then read 0.097% at fast_cold with VDDD at 1.08 V
(a first form of this step, which stopped at code 14) and 0.035% at fast_cold, with the linearity within 0.063 tap (``charge`` bench, scratch runs).

With the edges placed correctly, code 1 moves with VDDD at the slow corners: 0.61% at slow_hot and 1.23% at
slow_cold, where the relaxed placement read 0.30% and 0.81%. Codes 8 and 15 move by 0.12 to 0.15% only. In a
scratch run at slow_cold (code 47), code 1's latch output lq was high for 473 ps with VDDD at 1.08 V and 464 ps
at 1.32 V, and pq for 346 and 323 ps. The line's trim buffers sit on VDDA, yet holding the trim sources at 1.08 V
for both runs only brought the change from 1.05% to 0.81%, so most of it comes from the capture flops on VDDD,
whose outputs change 80 to 100 ps apart at the two supplies while the set and reset pulses of code 1 are under way.
The switch drivers then narrow a one-tap pulse by about 130 ps at slow_cold (lq to pq rising 390 ps, falling
260 ps), so a 9 ps change in the latch's high time comes out as 23 ps at pq. The row stays listed until the pulse
generator passes a one-tap pulse without that narrowing.

The ringing at fast_cold and the excess charge at slow_cold both trace to the calibrated span, which sits 1.55% and
1.42% past T in the running circuit there (trim 16 and 44, scratch copies of the CI decks with more nodes saved; the
codes match the CI runs). The early-late flop reads tapa16 as early up to 55 to 60 ps after tapa0 at every corner
(a scratch deck of the flop alone at full accuracy), and narrower or longer data devices did not shrink that window.

- With the span 1.42% long, the pulse between the line's tapb16 and the next wave's tapb1, 1 - 15 x span error taps
  wide, stayed above VDDA/2 for only 0.39 tap and no longer reset the latch. Every period with q15 low was reset
  by the next pulse, 0.68 tap late, and pq_code_diff read 0.30 tap at slow_cold. The same late reset shows at
  slow_hot (0.72 tap) and on the schematic line at slow_cold.
- Two minimum inverters on the early-late flop's data (commit c3a8c8c) brought the span to within 0.16 to 1.18% of T
  in the cal bench and cleared both misses (fast_cold ring 21 to 1 clock, slow_cold pq_code_diff 0.30 to -0.21 tap).
  With the span at T, however, the schematic pulse generator's high time fell about 0.1 tap short of the code at
  typical, code 15 lost 0.7 tap, the typical error at +0.7 FS rose to 3.43% FS, and slow_hot rang for 36 clocks.
  pq's rising edge passes two more stages than its falling edge there. The change was taken out again (commit
  9b58e78); the span excess had been hiding that shortfall. The behavioural loop does not ring with a span error of
  -0.4 to +1.55%, a grid shift of up to half a tap or 0.5 tap of extra comparator delay.

