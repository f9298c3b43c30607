"""Tests of the start-up settling measurement."""

import numpy as np
import pytest

from retime_sigma import startup


def record(path, settle_at, amplitude_at):
    time = np.arange(0, 1e-6, 10e-12)
    common = np.where(time < settle_at, 0.2, 0.4) + 0.001 * np.sin(time * 1e8)
    phase = (time % startup.PERIOD) / startup.PERIOD
    triangle = 0.25 * np.where(phase < 0.5, 1 - 4 * phase, 4 * phase - 3)
    triangle *= np.where(time < amplitude_at, 0.5, 1.0)
    columns = [time, common + 0.1, common - 0.1, common + 0.05, common - 0.05, 0.4 + triangle / 2, 0.4 - triangle / 2]
    with open(path, "w") as handle:
        handle.write("time v(x1p) v(x1n) v(x2p) v(x2n) v(trip) v(trin)\n")
        np.savetxt(handle, np.column_stack(columns))
    return path


@pytest.mark.parametrize("common_at, amplitude_at", [(300e-9, 100e-9), (100e-9, 300e-9)])
def test_known_settling_in_both_orders(tmp_path, common_at, amplitude_at):
    settle, amplitude = startup.settle_time(startup.load(record(tmp_path / "w.txt", common_at, amplitude_at)))
    assert settle == pytest.approx(300e-9, abs=7e-9)
    assert amplitude == pytest.approx(0.25, rel=0.02)


def test_missing_record_fails(tmp_path):
    with pytest.raises(startup.WaveError):
        startup.load(tmp_path / "none.txt")


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time v(x1p)\n0 1\n")
    with pytest.raises(startup.WaveError):
        startup.load(path)
