"""Calibration figures from the cal bench's search and held-code records."""

import sys

import numpy as np

from . import waves

PERIOD = 6.25e-9
RELEASE = 10e-9              # reset release in the cal bench
BITS = 6
FIRST_DECISION = 6           # clock edges after release: two for the reset synchroniser, four for a bit
BIT_CYCLES = 4
SETTLE_BAND = 0.0015         # of the period, a quarter of a 0.6% trim step
TRIMS = [f"v(trim{bit})" for bit in range(BITS - 1, -1, -1)]
COLUMNS = ["time", "v(clkr)", "v(tapa0)", "v(tapa16)", "v(early)", "v(cal_done)", *TRIMS, "v(vdda)", "v(vddd)"]
SPAN_RECORD = "cal_span.txt"
SPAN_COLUMNS = ["time", "v(tapa0)", "v(tapa16)", *TRIMS, "v(vdda)", "v(vddd)"]
SPAN_SKIP = PERIOD           # the first span of the held-code run is left out


WaveError = waves.WaveError
rising = waves.rising


def load(path):
    return waves.load(path, COLUMNS)


def load_span(path):
    return waves.load(path, SPAN_COLUMNS)


def code(record):
    vddd = record["v(vddd)"][-1]
    return sum(int(record[f"v(trim{bit})"][-1] > vddd / 2) << bit for bit in range(BITS))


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


def held_span(record, searched):
    """Mean span of the held-code run, which must hold the code that the search chose."""
    held = code(record)
    if held != searched:
        raise WaveError(f"the span run holds code {held}, the search chose {searched}")
    vdd, vddd = record["v(vdda)"][-1], record["v(vddd)"][-1]
    for bit in range(BITS):
        level = record[f"v(trim{bit})"]
        if np.ptp(level) > 0.01 * vddd:
            raise WaveError(f"trim bit {bit} moves during the span run")
    span = spans(record["time"], record["v(tapa0)"], record["v(tapa16)"], vdd / 2)
    kept = span[span[:, 0] > SPAN_SKIP, 1]
    if kept.size < 2:
        raise WaveError("fewer than two spans in the span run")
    return kept.mean()


def figures(waves, span_record):
    time = waves["time"]
    vdd, vddd = waves["v(vdda)"][-1], waves["v(vddd)"][-1]
    done = rising(time, waves["v(cal_done)"], vddd / 2)
    if done.size == 0:
        raise WaveError("CAL_DONE never rose")
    edges = rising(time, waves["v(clkr)"], vdd / 2)
    edges = edges[edges > RELEASE]

    # Compare the EARLY that each decision uses with the one a period later, from the next span on the same trim
    disagreements = 0
    for bit in range(BITS):
        decision = FIRST_DECISION + BIT_CYCLES * bit
        if decision >= edges.size:
            raise WaveError(f"the record ends before decision {bit + 1}")
        reads = [np.interp(edges[decision - lag] - 0.3e-9, time, waves["v(early)"]) > vddd / 2 for lag in (1, 0)]
        disagreements += reads[0] != reads[1]

    # Time the settling of the first, largest trim step against the last span that ends before the next decision
    # A span still running when the next trial trim arrives is moved by it, so it is left out.
    span = spans(time, waves["v(tapa0)"], waves["v(tapa16)"], vdd / 2)
    step = edges[FIRST_DECISION - 1]
    window = span[(span[:, 0] > step) & (span[:, 0] + span[:, 1] < edges[FIRST_DECISION + BIT_CYCLES - 1])]
    if window.shape[0] < 3:
        raise WaveError("too few spans after the first trim step")
    final = window[-1, 1]
    outside = np.nonzero(np.abs(window[:, 1] - final) > SETTLE_BAND * PERIOD)[0]
    settle = 0.0 if outside.size == 0 else window[outside[-1], 0] + window[outside[-1], 1] - step

    # Take the span from the held-code run at full accuracy
    searched = code(waves)
    mean = held_span(span_record, searched)
    return {
        "cycles": (done[0] - RELEASE) / PERIOD,
        "span_err_pct": abs(mean - PERIOD) / PERIOD * 100,
        "span_ps": mean * 1e12,
        "trim_code": searched,
        "early_disagreements": disagreements,
        "settle_ns": settle * 1e9,
    }


def measure(path):
    """Figures from the search record at path and the span record beside it; both must be readable."""
    return figures(load(path), load_span(path.with_name(SPAN_RECORD)))


if __name__ == "__main__":
    sys.exit(waves.post(measure, "cal.txt", "calibration"))
