"""Output codes from the captured tap levels, by replaying the feedback latch."""

import numpy as np

TAPS = 16
RETIME = 2
SET_TERMS = range(1, 9)
RESET_TERMS = range(9, 17)


class CaptureError(ValueError):
    pass


def replay(captured, start_high=False):
    """Codes of each period from Q[1..16] (one row a period), with the latch state carried across periods.

    Set term k fires at tap k + 2 when q[k] is high, reset term k at tap k + 2 when q[k] is low. The code of
    period n is the latch's high time, in taps, from tap 3 of period n to tap 3 of period n + 1. Returns the codes
    and the high time's first moment about the window's centre, in taps squared.
    """
    levels = np.asarray(captured)
    if levels.ndim != 2 or levels.shape[1] != TAPS or levels.shape[0] == 0:
        raise CaptureError(f"need one row of {TAPS} captured levels a period, got shape {levels.shape}")
    if not np.isin(levels, (0, 1)).all():
        raise CaptureError("captured levels must be 0 or 1")

    # List the latch's edges in taps from tap 0 of the first period
    edges = []
    for period, row in enumerate(levels):
        base = period * TAPS + RETIME
        edges += [(base + k, 1) for k in SET_TERMS if row[k - 1]]
        edges += [(base + k, 0) for k in RESET_TERMS if not row[k - 1]]
    edges.sort()

    periods = levels.shape[0]
    codes = np.zeros(periods)
    moments = np.zeros(periods)
    state, since = int(start_high), 0.0
    window_start = RETIME + 1

    def book(start, stop):
        for period in range(periods):
            low = max(start, window_start + period * TAPS)
            high = min(stop, window_start + (period + 1) * TAPS)
            if high > low:
                centre = window_start + period * TAPS + TAPS / 2
                codes[period] += high - low
                moments[period] += ((high - centre) ** 2 - (low - centre) ** 2) / 2

    for position, level in edges:
        if level != state:
            if state:
                book(since, position)
            state, since = level, position
    if state:
        book(since, window_start + periods * TAPS)
    return codes, moments


def triangular_mean(values):
    """Mean under a triangular (sinc2) window spanning the whole record."""
    record = np.asarray(values, dtype=float)
    if record.ndim != 1 or record.size < 3:
        raise CaptureError(f"need at least 3 values for a windowed mean, got {record.size}")
    weights = np.bartlett(record.size + 2)[1:-1]
    return float(np.sum(weights * record) / np.sum(weights))


def loop_health(values, window_start, band=2.0):
    """Spread of the codes in the window after window_start, and the periods the loop took to settle into it.

    ring_cycles counts the periods from the first one until the code stays within band taps of the window's mean
    to the end of the record; a loop that leaves the band inside the window counts every period.
    """
    record = np.asarray(values, dtype=float)
    if record.ndim != 1 or not 0 < window_start <= record.size - 3:
        raise CaptureError(f"need a window of at least 3 codes after period {window_start}, got {record.size} codes")
    window = record[window_start:]
    mean = window.mean()
    outside = np.nonzero(np.abs(record - mean) > band)[0]
    return {
        "code_rms": float(np.sqrt(np.mean((window - mean) ** 2))),
        "end_codes": int(np.count_nonzero((window <= 0) | (window >= TAPS))),
        "ring_cycles": int(outside[-1] + 1) if outside.size else 0,
    }


def code_to_input(code):
    """Input in full scale that the ideal transfer maps to a mean code (0 FS at code 8, +-1 FS at 16 and 0)."""
    return code / (TAPS / 2) - 1
