# retime-sigma

retime-sigma is a second-order continuous-time delta-sigma modulator for the baseband of a low-IF receiver on IHP
SG13G2 (sg13_lv devices). It converts a 4 MHz band at a 160 MHz clock. A PWM comparator against a clock-synchronous
triangle and a 16-step time quantizer on a calibrated delay line take the place of a flash quantizer, and a
single-level current DAC carries the multi-bit information in pulse edges that are retimed to the delay-line taps.
Linearity therefore rests on timing and on one matched edge path, not on matched currents.

```
 VINP/VINN -> [rs_int1: R1, C1, rs_ota1] -x1-+-> [rs_int2: R2, C2, rs_ota2] -x2-> [rs_cmp: 2 x2 + 1.2 x1 - tri] <- [rs_tri] <- CLK, INT_RST
                    ^                        +-------------------------------------------^              | p
               [rs_dac] <- [rs_dacsw] <- pq/pqb -- [rs_pulse: enable-gated one-tap pulses, latch, mirrored drivers]
                                                        ^ taps b2..b18           ^ q[1:16]
 CLK -> rs_cmp replica -> clkr -> [rs_dline: 21 starved cells, threshold-over-rppd bias, trim[5:0]] -taps-> [rs_tdc: capture flops, VDDD]
                          tap0, tap16 -> early-late arbiter -> EARLY -> [rs_digital: SAR, 4 cycles a bit] -> TRIM[5:0], INT_RST, CAL_DONE
```

Each period gives one code from 0 to 16, the feedback pulse's high time in taps. The ideal transfer is
code = 8 (1 + vin / FS) with FS = I_D R1 = 1 V peak differential. The comparator weighs x2 twice and x1 1.2 times
against the triangle, so x1 is the loop's proportional path and rs_ota2 is a plain integrator. The capture flops
take the line's taps one place earlier than its own numbering (tap 16 of the previous wave serves as tap 1), which
puts the pulse centre near tap 8.25. Term k of the pulse generator acts on the pulse between the line's taps k + 1
and k + 2 of the same wave, two taps after its capture, so every edge of a period comes from one wave of the line
and only code 16 crosses into the next. An arbiter of two matched NAND halves compares the line's own taps 0 and 16
and decides at equal arrival.

rs_digital searches the trim once after RST_N rises, one bit every four clocks from the MSB, and then holds it with
CAL_DONE high. Nothing tracks the line after that, and the span at a held code moves with temperature, so
span_error holds at the temperature of the search. To search again after the temperature has moved, pulse RST_N
low. This also resets the integrators, because INT_RST stays high until CAL_DONE rises. RST_N must stay low until
the supplies, IBIAS and VCM have settled. The search takes its first decision on the sixth rising clock edge after
RST_N rises (two edges in the reset synchronizer, then four for the MSB) and cannot undo it, so a line that is
still settling at that edge leaves the trim off. The calibration figures below hold for a release from that settled
state, as in the cal bench, which releases RST_N 10 ns after a start from the operating point.

## Results

The `.ci/run` on a clean clone of commit 9be0e52 (8 cores, empty HOME, nothing beside the clone) ended with
`signoff run signoff/retime_sigma.toml` at SIGNOFF OPEN after 1544 s of checks, with every miss on the pending list.
`signoff run signoff/rs_dline.toml` and `signoff/rs_dacsw.toml` ended SIGNOFF PASS, and the 69 Python tests passed.
The whole `.ci/run` took 1624 s and 185 core-minutes, against 25 minutes and 200 core-minutes, and its whole-circuit
runs took 529 to 681 s of CPU against 720 s. The run of commit f6895b6, with the same decks, took 1851 s and 215
core-minutes with whole-circuit runs of 640 to 827 s, so the CI time and the whole-circuit CPU stay listed. rs_dline
and rs_dacsw are simulated from their extracted layouts in every bench, the other blocks from their schematics, and
the whole-circuit rows are transistors with the calibration RTL in Icarus through d_cosim. Both runs read the
figures below. At typical -0.7 FS its one code 0 is the window's first period, where the loop
still rings from the release (6 0 0 0 0 3 6 4 0 1 3 3 ...), and the 35 periods after it read 1 to 3, as in the
clean-clone runs of commits b5a36e0, 7d6ab3a and 0620320.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| function_typical: mean-code error, five DC inputs | at most 3 % FS | 0.76 % FS | typical, +0.7 FS | modulator bench | met |
| function_corners: mean-code error at +0.35 FS | at most 10 % FS | 1.99 % FS | slow_cold | modulator bench | met |
| power_typical | at most 10.5 mW | 6.47 mW | typical, +0.35 FS | modulator bench | met |
| fb_charge_vddd: feedback charge over VDDD, codes 1, 8, 15 | at most 0.5 % | 0.34 % | fast_cold | charge bench, drawn line | met |
| span_error: span after calibration, at the temperature of the search | at most 3 % | 1.14 % | fast_cold | cal bench, drawn line | met |
| span_error_vddd_high (own row): slow_cold with VDDD at 1.32 V | at most 3 % | 0.20 % | slow_cold, VDDD 1.32 V | cal bench, drawn line | met |
| span_error_mismatch: 8 mismatch samples | at most 3 % | 0.90 % | typical, sample 1 | cal bench, drawn line | met |
| cal_cycles | at most 64 | 25.4 | every corner | cal bench | met |
| cal_settle (own row): first trim step settled | at most 15.6 ns | 7.2 ns | typical | cal bench, drawn line | met |
| startup_settle | at most 500 ns | 175 ns | slow_hot | startup bench | met |
| loop_code_rms (own rows) | at most 1.2 taps | 0.76 taps | typical, +0.35 FS | modulator bench | met |
| loop_end_codes (own rows) | 0 | 1 | typical, -0.7 FS | modulator bench | missed, listed |
| loop_ring (own rows) | at most 10 clocks | 9 | typical, -0.7 FS | modulator bench | met |
| loop_code_charge (own rows) | within 0.25 tap | -0.12 tap | typical, -0.7 FS | modulator bench | met |
| loop_sqndr, loop_distortion (own rows) | 68 dB, -72 dBc | 63.5 dB, -66.2 dBc | worst tracking point | loop bench, behavioural model | missed, listed |
| loop_codes, loop_stability (own rows) | 0, 0 | 0, 0 | every corner's delays | loop bench | met |
| dline_span (rs_dline.toml) | 5460 to 7520 ps | in band | every corner | dline_span bench, drawn line | met |
| dacsw_split (rs_dacsw.toml) | at least 99.9 % | 100.0 % | every corner | dacsw bench, drawn pair | met |
| sndr_peak: -6 dBFS tone near 1 MHz | at least 60 dB | 55.4 dB | typical, fast_cold | charge bench, drawn line, behavioural loop with the measured charges | missed by the built core, model not built, listed |
| sndr_peak_mismatch, sndr_peak_stretch, ripple_spur*, model_agreement*, logic_*, flow_* | see the specification | | | not built | listed |

The amplifier rows (ota1_ugf, the ota1 and ota2 phase margins and the two crossed rows) were met in the same run.

The charge bench's CI runs of commits 0620320 and 7d6ab3a, which still recorded every code, printed each code's charge about its least-squares line (inl_rms_taps 0.0056 to 0.011 tap), the
largest change of code 1, 8 or 15 with the code before it (history_taps 0.024 to 0.037 tap) and the behavioural loop's SQNDR
with those errors (sqndr_charge_db 55.4 to 60.7 dB against 65.8 to 69.5 dB with exact charges). The loop needs 0.0025 tap, so these are
listed with their causes: the line's tap intervals and the pulse generator's set one tap after a reset (design
notes, "Feedback charge to a picosecond", "Tap intervals" and "Gated pulse generator"). CI now records only codes 1,
8 and 15 at both ends of VDDD, which is all that fb_charge_vddd reads; `make charge-codes` records every code.

In those runs the code at typical stays within 2 taps of its mean from at most 9 clocks after INT_RST falls at every input,
its rms is 0.62 to 0.76 taps, and the fed-back high time equals the code within 0.12 tap. One period at -0.7 FS
reads code 0. It is the window's first period, the ninth after INT_RST falls, where the loop still rings from the
release, and the 35 periods after it read 1 to 3. The behavioural loop at the same delays reaches code 0 in 22 of 896
settled periods at -0.7 FS (design notes, "End codes at -0.7 FS").

![Codes and integrator outputs, typical, +0.35 FS](doc/modulator_typical.png)

The plot was made by `python -m retime_sigma.plot` from the modulator bench's run at typical and +0.35 FS in the CI
run of commit 4e9e10a, before the line was drawn; `make main` makes it again.

The behavioural loop study (`make loop`) chose the loop, and its attempts and misses are in `doc/design_notes.rst`
with the crossed-corner table. The items not met or not built yet are all in `signoff/pending`, with their figures.

## Layout

The feedback core is drawn by a short gdstk script, `layout/draw.py`, with one module per block and the kit's
devices taken from its PCells through KLayout. `make layout` writes the GDS into `build/layout/`, and `make
layout-plots` draws the pictures below again. Each drawn block has its own configuration of kind analog
(`signoff/rs_dline.toml`, `signoff/rs_dacsw.toml`) with DRC, LVS and one row on the block
alone, and its extracted netlist replaces the schematic in every bench of `signoff/retime_sigma.toml`. rs_pulse
is not drawn into the design yet; the design notes give the reason.

| Block | Drawn as | Size | Own row |
|---|---|---|---|
| rs_dline | One delay cell with its two tap buffers, placed 21 times (a dummy at each end), taps rising straight to pins at one height, loads of the spare taps on top of their cells, bias, reference and trim row below | 316.5 x 29.5 um | span at code 32 (`dline_span`) |
| rs_dacsw | A B B A halves of two fingers each, a dummy at each end, in one well tied to dsrc | 111 um2 | current split (`dacsw`) |

![The delay line as drawn](doc/rs_dline.png)

![The DAC switch pair as drawn](doc/rs_dacsw.png)

## Sign-off

Only the last line of `signoff run`, SIGNOFF PASS, signs the design off. A run that ends SIGNOFF OPEN has every
miss listed in `signoff/pending`, with its figure and reason.

## Setting up

You need the machine's EDA tools (ngspice 45 with d_cosim, Icarus Verilog 13, KLayout with the IHP SG13G2 PCells,
Magic and Netgen, the IHP SG13G2 kit under `PDK_ROOT`) and `signoff`, the project's sign-off tool, on `PATH`.
Then:

```
python3 -m venv --system-site-packages build/venv && build/venv/bin/pip install -r requirements.txt
export PATH=$PWD/build/venv/bin:$PATH
```

The test command is `make test`: it compiles the calibration RTL, draws the switch pair, runs `signoff run` on
every configuration in `signoff/` (`retime_sigma.toml`, every bench at every corner, and `rs_dacsw.toml`, the drawn
switch pair), and then the Python and RTL tests with pytest. `.ci/run` installs the Python packages, calls it, and
prints each whole-circuit run's CPU seconds and the open items.

| Target | What it does |
|---|---|
| `make build` | Compiles `rtl/rs_digital.sv` for d_cosim and its SAR test, and draws the laid-out blocks |
| `make layout` | Draws the laid-out blocks into `build/layout/` |
| `make layout-plots` | Draws their pictures into `doc/` |
| `make main` | Runs the whole circuit at typical for one DC input (`VIN=0.35`), prints the mean code and plots the codes and integrators to `build/modulator_typical.png` |
| `make loop` | Prints the behavioural loop study along the gain and RC tracking line at each corner's delays |
| `make loop-health` | Runs the whole circuit at 0 and +-0.7 FS at every corner and tabulates its code sequences, outside CI |
| `make crossed BENCH=name CORNER=name` | Runs one bench at one crossed corner of `sweeps/crossed.toml`, outside CI |
| `make crossed-all` | Runs every block bench and the drawn blocks' own benches at the five crossed corners and tabulates their figures into `build/crossed/table.rst`, outside CI (several core-hours; its parts were run one by one) |
| `make charge-codes` | Runs the charge bench's record of every code (`codes=1`) at the four corners, outside CI; CI records codes 1, 8 and 15 at both ends of VDDD only |
| `make charge-span` | Records every code with the trim aimed at spans 3% long and 3% short, at typical and slow_hot, outside CI |
| `make charge-mismatch` | Records every code over the 8 mismatch samples at typical (`sweeps/charge_mismatch.toml`), outside CI |
| `make rtl-test` | Runs the SAR test in Icarus |
| `make test` | The test command |

## Layout of the repository

| Folder | Contents |
|---|---|
| `blocks/` | One SPICE subcircuit per block; the parents `rs_int1`, `rs_int2` and `rs_modulator` are included by benches |
| `benches/` | ngspice decks, one per bench |
| `layout/` | `draw.py` with one module per drawn block and `kit.py` for the kit's layers and shapes (gdstk and the kit's PCells), and `plot.py` for the pictures |
| `rtl/` | `rs_digital.sv`, the calibration logic |
| `python/retime_sigma/` | Loop study, latch-replay code rule, spectrum, and the measurement code of the command and post scripts |
| `signoff/` | The configurations, the locked limits copy and the pending list |
| `sweeps/` | The crossed corners and the configurations that run them, and the charge bench's mismatch configuration |
| `tests/` | pytest tests, the SAR test bench and the planted faults |
| `doc/` | Design review table, design notes and pictures |
