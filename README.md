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

RESULTS_TABLE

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
