"""Tests of the calibration measurement on made-up records."""

import numpy as np
import pytest

from retime_sigma import calibration

PERIOD = calibration.PERIOD


def square(time, delay):
    return np.where(((time - delay) % PERIOD) < PERIOD / 2, 1.2, 0.0) * (time > delay)


def record(path, span, done_at, settle_tau=2e-9, flip_early_at=None, kick_at=None):
    time = np.arange(0, 420e-9, 5e-12)
    step = calibration.RELEASE + PERIOD * (calibration.FIRST_DECISION) - PERIOD / 2
    span_now = np.where(time < step, span * 1.05, span + 0.05 * span * np.exp(-(time - step) / settle_tau))
    clock = square(time, 0.0)
    tap0 = square(time, 100e-12)
    tap16 = np.zeros_like(time)
    for start in np.arange(100e-12, 420e-9, PERIOD):
        delay = np.interp(start, time, span_now)
        if kick_at is not None and start < kick_at < start + delay:
            delay *= 0.997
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


def span_record(path, span, code=0b001001, first_span=None, stop=4 * PERIOD):
    """Held-code run: tap 16 follows tap 0 by span, the first span by first_span when given."""
    time = np.arange(0, stop, 5e-12)
    tap0 = square(time, 100e-12)
    tap16 = np.zeros_like(time)
    for index, start in enumerate(np.arange(100e-12, stop, PERIOD)):
        delay = first_span if index == 0 and first_span is not None else span
        tap16 = np.where((time >= start + delay) & (time < start + delay + PERIOD / 2), 1.2, tap16)
    trims = [np.full_like(time, 1.2 * ((code >> bit) & 1)) for bit in (5, 4, 3, 2, 1, 0)]
    columns = [time, tap0, tap16, *trims, np.full_like(time, 1.2), np.full_like(time, 1.2)]
    with open(path, "w") as handle:
        handle.write(" ".join(calibration.SPAN_COLUMNS) + "\n")
        np.savetxt(handle, np.column_stack(columns))
    return path


def measure(folder, span, done_at=10e-9 + 25.4 * PERIOD, flip_early_at=None, search_span=PERIOD, **held):
    print(f"measuring a span of {span * 1e12:.1f} ps, CAL_DONE at {done_at * 1e9:.2f} ns")
    record(folder / "cal.txt", search_span, done_at, flip_early_at=flip_early_at)
    span_record(folder / calibration.SPAN_RECORD, span, **held)
    return calibration.measure(folder / "cal.txt")


def test_known_span_and_cycles(tmp_path):
    values = measure(tmp_path, PERIOD * 1.02)
    assert values["cycles"] == pytest.approx(25.4, abs=0.01)
    assert values["span_err_pct"] == pytest.approx(2.0, abs=0.1)
    assert values["span_ps"] == pytest.approx(PERIOD * 1.02e12, abs=0.5)
    assert values["trim_code"] == 0b001001
    assert values["early_disagreements"] == 0
    assert 5e-9 < values["settle_ns"] * 1e-9 < 13e-9


def test_span_cut_by_the_next_trial_trim_is_not_taken_as_settled(tmp_path):
    # The next trial trim, at the decision four clocks after the first step, shortens the span that it cuts
    decision = 12.5e-9 + (calibration.FIRST_DECISION + calibration.BIT_CYCLES - 1) * PERIOD
    folder = tmp_path
    record(folder / "cal.txt", PERIOD * 1.02, 25.4 * PERIOD + calibration.RELEASE, kick_at=decision + 0.2e-9)
    span_record(folder / calibration.SPAN_RECORD, PERIOD * 1.02)
    values = calibration.measure(folder / "cal.txt")
    assert 5e-9 < values["settle_ns"] * 1e-9 < 13e-9


def test_span_comes_from_the_held_code_run(tmp_path):
    # The search record's own span is 3% long and the held-code run's is exact
    values = measure(tmp_path, PERIOD, search_span=PERIOD * 1.03)
    assert values["span_err_pct"] == pytest.approx(0.0, abs=0.1)


def test_first_held_span_is_left_out(tmp_path):
    values = measure(tmp_path, PERIOD * 1.01, first_span=PERIOD * 1.2)
    assert values["span_err_pct"] == pytest.approx(1.0, abs=0.1)


def test_short_span_reads_the_same_distance(tmp_path):
    values = measure(tmp_path, PERIOD * 0.98)
    assert values["span_err_pct"] == pytest.approx(2.0, abs=0.1)


def test_a_disagreeing_early_read_is_counted(tmp_path):
    # EARLY rises between the two reads around the first decision (clock edges 5 and 6 after release)
    assert measure(tmp_path, PERIOD, flip_early_at=40e-9)["early_disagreements"] == 1


def test_no_cal_done_fails(tmp_path):
    with pytest.raises(calibration.WaveError):
        measure(tmp_path, PERIOD, done_at=1.0)


def test_missing_span_record_fails(tmp_path):
    record(tmp_path / "cal.txt", PERIOD, 10e-9 + 25.4 * PERIOD)
    with pytest.raises(calibration.WaveError, match="missing"):
        calibration.measure(tmp_path / "cal.txt")


def test_missing_search_record_fails(tmp_path):
    span_record(tmp_path / calibration.SPAN_RECORD, PERIOD)
    with pytest.raises(calibration.WaveError, match="missing"):
        calibration.measure(tmp_path / "cal.txt")


def test_garbled_span_record_fails(tmp_path):
    record(tmp_path / "cal.txt", PERIOD, 10e-9 + 25.4 * PERIOD)
    (tmp_path / calibration.SPAN_RECORD).write_text(" ".join(calibration.SPAN_COLUMNS) + "\n0 0 0\n")
    with pytest.raises(calibration.WaveError):
        calibration.measure(tmp_path / "cal.txt")


def test_span_record_on_another_code_fails(tmp_path):
    with pytest.raises(calibration.WaveError, match="code"):
        measure(tmp_path, PERIOD, code=0b100000)


def test_too_short_span_run_fails(tmp_path):
    with pytest.raises(calibration.WaveError, match="fewer than two spans"):
        measure(tmp_path, PERIOD, stop=2.5 * PERIOD)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "e.txt"
    path.write_text("time v(clkr)\n0 0\n")
    with pytest.raises(calibration.WaveError):
        calibration.load(path)
