# retime-sigma

retime-sigma is a second-order continuous-time delta-sigma modulator for the baseband of a low-IF receiver on IHP
SG13G2 (sg13_lv devices). It converts a 4 MHz band at a 160 MHz clock. A PWM comparator against a clock-synchronous
triangle and a 16-step time quantizer on a calibrated delay line take the place of a flash quantizer, and a
single-level current DAC carries the multi-bit information in pulse edges that are retimed to the delay-line taps.
Linearity therefore rests on timing and on one matched edge path, not on matched currents.

```
 VINP/VINN -> [rs_int1: R1, C1, rs_ota1] -x1-> [rs_int2: R2, C2, Rz, rs_ota2] -x2-> [rs_cmp] <-tri- [rs_tri] <- CLK
                    ^                                                                  | p
               [rs_dac] <- [rs_dacsw] <- pq/pqb -- [rs_pulse: enables, one-tap terms, latch]
                                                        ^ tapb[1:16]      ^ q[1:16]
 CLK -> rs_cmp replica -> clkr -> [rs_dline: 16 starved cells, trim[5:0]] -tapa[0:16]-> [rs_tdc: capture flops, VDDD]
                          tap0, tap16 -> early-late flop -> EARLY -> [rs_digital: SAR] -> TRIM[5:0], INT_RST, CAL_DONE
```

Each period gives one code from 0 to 16, the feedback pulse's high time in taps. The ideal transfer is
code = 8 (1 + vin / FS) with FS = I_D R1 = 1 V peak differential.

## Results

All figures below come from `.ci/run` on a clean clone of this design (commit b8e76d3, 8 cores, 37 minutes in all,
36 of them for `signoff run signoff/retime_sigma.toml`), which ended SIGNOFF OPEN; an earlier clean-clone run of
the same circuits gave the same table. Every circuit figure is from the SPICE netlists of the blocks, with estimated
wire loads and no layout (kind models: "schematic"). The whole-circuit rows are transistors with the calibration RTL
in Icarus through d_cosim.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| function_typical: mean-code error, five DC inputs | at most 3 % FS | 2.13 % FS | typical, -0.35 FS | modulator bench, transistors with RTL | met |
| function_corners: mean-code error at +0.35 FS | at most 10 % FS | 1.74 % FS | slow_hot | modulator bench, transistors with RTL | met |
| power_typical: VDDA, VDDD and references | at most 10.5 mW | 4.65 mW | typical, +0.35 FS | modulator bench, transistors with RTL | met |
| fb_charge_vddd: feedback charge over VDDD, codes 1, 8, 15 | at most 0.5 % | 0.41 % | slow_hot | charge bench, schematic | met |
| span_error: span after calibration | at most 3 % | 2.17 % | slow_cold | cal bench, schematic with RTL | met |
| span_error_mismatch: 8 mismatch samples | at most 3 % | 3.30 % | typical, sample 3 | cal bench, schematic with RTL | missed, listed |
| cal_cycles: calibration after reset release | at most 64 | 55.4 | every corner | cal bench, schematic with RTL | met |
| ota1_ugf: first amplifier with its integrator load | at least 150 MHz | 214 MHz | slow_hot | ota1 bench, schematic | met |
| ota1_pm, ota1_cm_pm | 60 deg, 45 deg | 72.6 deg, 48.0 deg | slow_hot, fast_cold | ota1 bench, schematic | met |
| ota2_pm, ota2_cm_pm | 60 deg, 45 deg | 64.6 deg, 74.3 deg | fast_cold, slow_hot | ota2 bench, schematic | met |
| startup_settle: from supplies ramping in 100 ns | at most 500 ns | 177 ns | slow_cold | startup bench, schematic | met |
| sndr_peak, sndr_peak_mismatch, ripple_spur, model_agreement* | see the specification | | | model, not built | listed |
| logic_*, flow_* | see the specification | | | logic bench and flow, not built | listed |

The whole-circuit run counts 716 MOS and took 14 to 17 minutes of CPU each in that run, with eight running side by
side (modulator bench, `mos_count` and `cpu_s`; 10 to 12 minutes in the earlier run).
The mean codes at typical are 2.35, 5.03, 7.94, 10.81 and 13.66 for -0.7, -0.35, 0, +0.35 and +0.7 FS, and the
code agrees with the latch's measured high time within 0.2 tap at every point (`pq_code_diff`).

![Codes and integrator outputs, typical, +0.35 FS](doc/modulator_typical.png)

The plot was made by `python -m retime_sigma.plot` from the modulator bench's run at typical and +0.35 FS in the same
CI run; `make main` makes it again.

The behavioural loop study (`make loop`) chose the loop and records its own misses in `doc/design_notes.rst`. The
items not met or not built yet are all in `signoff/pending`, with their figures.

Only the last line of `signoff run signoff/retime_sigma.toml`, SIGNOFF PASS, signs the design off. A run that ends
SIGNOFF OPEN has every miss listed in `signoff/pending`, with its figure and reason.

## Setting up

You need the machine's EDA tools (ngspice 45 with d_cosim and Icarus Verilog 13, the IHP SG13G2 kit under
`PDK_ROOT`) and `signoff`, the project's sign-off tool, on `PATH`. Then:

```
python3 -m venv --system-site-packages build/venv && build/venv/bin/pip install -r requirements.txt
export PATH=$PWD/build/venv/bin:$PATH
```

The test command is `make test`: it compiles the calibration RTL, runs `signoff run signoff/retime_sigma.toml`
(every bench at every corner, about 35 minutes on 8 cores), and then the Python and RTL tests with pytest.
`.ci/run` installs the Python packages and calls it.

| Target | What it does |
|---|---|
| `make build` | Compiles `rtl/rs_digital.sv` for d_cosim and its SAR test |
| `make main` | Runs the whole circuit at typical for one DC input (`VIN=0.35`), prints the mean code and plots the codes and integrators to `build/modulator_typical.png` |
| `make loop` | Prints the behavioural loop study over the quantizer-gain and RC spread |
| `make rtl-test` | Runs the SAR test in Icarus |
| `make test` | The test command |

## Layout of the repository

| Folder | Contents |
|---|---|
| `blocks/` | One SPICE subcircuit per block; the parents `rs_int1`, `rs_int2` and `rs_modulator` are included by benches |
| `benches/` | ngspice decks, one per bench |
| `rtl/` | `rs_digital.sv`, the calibration logic |
| `python/retime_sigma/` | Loop study, latch-replay code rule, spectrum, and the measurement code of the command and post scripts |
| `signoff/` | The configuration, the locked limits copy and the pending list |
| `tests/` | pytest tests and the SAR test bench |
| `doc/` | Design review table, design notes and datasheet |
