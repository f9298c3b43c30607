"""Tests of the calibration measurement on a made-up record."""

import numpy as np
import pytest

from retime_sigma import calibration

PERIOD = calibration.PERIOD


def square(time, delay):
    return np.where(((time - delay) % PERIOD) < PERIOD / 2, 1.2, 0.0) * (time > delay)


def record(path, span, done_at, settle_tau=2e-9, flip_early_at=None):
    time = np.arange(0, 420e-9, 5e-12)
    step = calibration.RELEASE + PERIOD * (calibration.FIRST_DECISION) - PERIOD / 2
    span_now = np.where(time < step, span * 1.05, span + 0.05 * span * np.exp(-(time - step) / settle_tau))
    clock = square(time, 0.0)
    tap0 = square(time, 100e-12)
    tap16 = np.zeros_like(time)
    for start in np.arange(100e-12, 420e-9, PERIOD):
        delay = np.interp(start, time, span_now)
        tap16 = np.where((time >= start + delay) & (time < start + delay + PERIOD / 2), 1.2, tap16)
    early = np.zeros_like(time)
    if flip_early_at is not None:
        early = np.where((time > flip_early_at) & (time < flip_early_at + PERIOD), 1.2, early)
    done = np.where(time > done_at, 1.2, 0.0)
    trims = [np.full_like(time, 1.2 if bit in (0, 3) else 0.0) for bit in (5, 4, 3, 2, 1, 0)]
    columns = [time, clock, tap0, tap16, early, done, *trims, np.full_like(time, 1.2), np.full_like(time, 1.2)]
    with open(path, "w") as handle:
        handle.write(" ".join(calibration.COLUMNS) + "\n")
        np.savetxt(handle, np.column_stack(columns))
    return path


def test_known_span_and_cycles(tmp_path):
    values = calibration.figures(calibration.load(record(tmp_path / "a.txt", PERIOD * 1.02, 10e-9 + 25.4 * PERIOD)))
    assert values["cycles"] == pytest.approx(25.4, abs=0.01)
    assert values["span_err_pct"] == pytest.approx(2.0, abs=0.1)
    assert values["trim_code"] == 0b001001
    assert values["early_disagreements"] == 0
    assert 5e-9 < values["settle_ns"] * 1e-9 < 25e-9


def test_short_span_reads_the_same_distance(tmp_path):
    values = calibration.figures(calibration.load(record(tmp_path / "b.txt", PERIOD * 0.98, 10e-9 + 25.4 * PERIOD)))
    assert values["span_err_pct"] == pytest.approx(2.0, abs=0.1)


def test_a_disagreeing_early_read_is_counted(tmp_path):
    # EARLY rises between the two reads around the first decision (clock edges 5 and 6 after release)
    path = record(tmp_path / "c.txt", PERIOD, 10e-9 + 25.4 * PERIOD, flip_early_at=40e-9)
    assert calibration.figures(calibration.load(path))["early_disagreements"] == 1


def test_no_cal_done_fails(tmp_path):
    with pytest.raises(calibration.WaveError):
        calibration.figures(calibration.load(record(tmp_path / "d.txt", PERIOD, 1.0)))


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "e.txt"
    path.write_text("time v(clkr)\n0 0\n")
    with pytest.raises(calibration.WaveError):
        calibration.load(path)
