"""Start-up settling from the start-up bench's waveforms."""

import sys

import numpy as np

from . import waves

PERIOD = 6.25e-9
COMMON_MODE_BAND = 0.030
AMPLITUDE_BAND = 0.10
FINAL_SPAN = 50e-9


COLUMNS = ["time", "v(x1p)", "v(x1n)", "v(x2p)", "v(x2n)", "v(trip)", "v(trin)"]
WaveError = waves.WaveError


def load(path):
    return waves.load(path, COLUMNS)


def last_outside(time, good):
    """Time after which the condition holds to the end, or infinity if it never settles."""
    if not good[-1]:
        return float("inf")
    bad = np.nonzero(~good)[0]
    return 0.0 if bad.size == 0 else float(time[bad[-1] + 1])


def settle_time(waves):
    time = waves["time"]
    final = time >= time[-1] - FINAL_SPAN
    if final.sum() < 10:
        raise WaveError("the record is too short to find final values")
    times = []
    for first, second in (("v(x1p)", "v(x1n)"), ("v(x2p)", "v(x2n)")):
        common = (waves[first] + waves[second]) / 2
        times.append(last_outside(time, np.abs(common - common[final].mean()) <= COMMON_MODE_BAND))

    # Take the triangle's amplitude period by period
    grid = np.arange(time[0], time[-1], PERIOD / 64)
    difference = np.interp(grid, time, waves["v(trip)"] - waves["v(trin)"])
    per_period = 64
    whole = grid.size // per_period
    amplitude = np.ptp(difference[:whole * per_period].reshape(whole, per_period), axis=1) / 2
    starts = grid[:whole * per_period:per_period]
    final_amplitude = amplitude[starts >= time[-1] - FINAL_SPAN].mean()
    times.append(last_outside(starts + PERIOD, np.abs(amplitude / final_amplitude - 1) <= AMPLITUDE_BAND))
    return max(times), final_amplitude


def figures(path):
    settle, amplitude = settle_time(load(path))
    return {"settle_ns": settle * 1e9, "tri_amp_mv": amplitude * 1e3}


if __name__ == "__main__":
    sys.exit(waves.post(figures, "startup.txt", "startup"))
