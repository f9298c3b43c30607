"""Calibration figures from the cal bench's waveforms."""

import sys

import numpy as np

from . import waves

PERIOD = 6.25e-9
RELEASE = 10e-9              # reset release in the cal bench
BITS = 6
FIRST_DECISION = 6           # clock edges after release: two for the reset synchroniser, four for a bit
BIT_CYCLES = 4
SETTLE_BAND = 0.0015         # of the period, a quarter of a 0.6% trim step
COLUMNS = ["time", "v(clkr)", "v(tapa0)", "v(tapa16)", "v(early)", "v(cal_done)", "v(trim5)", "v(trim4)",
           "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)", "v(vdda)", "v(vddd)"]


WaveError = waves.WaveError
rising = waves.rising


def load(path):
    return waves.load(path, COLUMNS)


def spans(time, tap0, tap16, level):
    """Span of each tap-0 edge: time to the tap-16 edge that follows it by more than half a period."""
    starts = rising(time, tap0, level)
    ends = rising(time, tap16, level)
    result = []
    for start in starts:
        later = ends[ends > start + PERIOD / 2]
        if later.size:
            result.append((start, later[0] - start))
    return np.array(result).reshape(-1, 2)


def figures(waves):
    time = waves["time"]
    vdd, vddd = waves["v(vdda)"][-1], waves["v(vddd)"][-1]
    done = rising(time, waves["v(cal_done)"], vddd / 2)
    if done.size == 0:
        raise WaveError("CAL_DONE never rose")
    edges = rising(time, waves["v(clkr)"], vdd / 2)
    edges = edges[edges > RELEASE]
    span = spans(time, waves["v(tapa0)"], waves["v(tapa16)"], vdd / 2)
    after = span[span[:, 0] > done[0] + 2 * PERIOD, 1]
    if after.size < 2:
        raise WaveError("fewer than two spans after CAL_DONE")

    # Compare the EARLY that each decision uses with the one a period later, still on the same trim
    disagreements = 0
    for bit in range(BITS):
        decision = FIRST_DECISION + BIT_CYCLES * bit
        if decision > edges.size:
            raise WaveError(f"the record ends before decision {bit + 1}")
        reads = [np.interp(edges[decision - lag] - 0.3e-9, time, waves["v(early)"]) > vddd / 2 for lag in (2, 1)]
        disagreements += reads[0] != reads[1]

    # Time the settling of the first, largest trim step
    # The span launched just before the next decision ends on the next trial trim, so it is left out.
    step = edges[FIRST_DECISION - 1]
    window = span[(span[:, 0] > step) & (span[:, 0] < edges[FIRST_DECISION + BIT_CYCLES - 2])]
    if window.shape[0] < 3:
        raise WaveError("too few spans after the first trim step")
    final = window[-1, 1]
    outside = np.nonzero(np.abs(window[:, 1] - final) > SETTLE_BAND * PERIOD)[0]
    settle = 0.0 if outside.size == 0 else window[outside[-1], 0] + window[outside[-1], 1] - step

    code = sum(int(waves[f"v(trim{bit})"][-1] > vddd / 2) << bit for bit in range(BITS))
    return {
        "cycles": (done[0] - RELEASE) / PERIOD,
        "span_err_pct": abs(after.mean() - PERIOD) / PERIOD * 100,
        "span_ps": after.mean() * 1e12,
        "trim_code": code,
        "early_disagreements": disagreements,
        "settle_ns": settle * 1e9,
    }


if __name__ == "__main__":
    sys.exit(waves.post(lambda path: figures(load(path)), "cal.txt", "calibration"))
