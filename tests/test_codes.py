"""Tests of the latch-replay rule and the windowed mean."""

import numpy as np
import pytest

from retime_sigma import codes


def thermometer(first_high, first_low):
    """Q[1..16] for a PWM level that rises before tap first_high and falls before tap first_low."""
    row = np.zeros(16, dtype=int)
    for k in range(1, 17):
        row[k - 1] = first_high <= k < first_low
    return row


def test_steady_code_eight():
    rows = np.array([thermometer(5, 13)] * 6)
    values, _ = codes.replay(rows)
    assert np.allclose(values[1:], 8)


def test_known_codes_in_both_orders():
    rows = np.array([thermometer(8, 9), thermometer(1, 16), thermometer(8, 9), thermometer(5, 13)])
    values, _ = codes.replay(rows)
    assert values[:3].tolist() == [1, 15, 1]
    rows = rows[::-1]
    values, _ = codes.replay(rows)
    assert values[:3].tolist() == [8, 1, 15]


def test_no_reset_carries_the_latch():
    # p stays high past tap 16, so the latch holds until the next period's reset
    rows = np.array([thermometer(1, 17), thermometer(1, 17), thermometer(3, 12)])
    values, _ = codes.replay(rows)
    # The third period finds the latch still set, so it codes from tap 3 to its reset at tap 14
    assert values.tolist() == [16, 16, 11]


def test_no_set_codes_zero():
    rows = np.array([thermometer(17, 17)] * 3)
    values, _ = codes.replay(rows)
    assert values.tolist() == [0, 0, 0]


def test_moment_sign_follows_the_pulse_position():
    early = codes.replay(np.array([thermometer(3, 11)] * 3))[1][1]
    late = codes.replay(np.array([thermometer(6, 14)] * 3))[1][1]
    assert early < 0 < late


def test_triangular_mean_known_answer():
    values = np.full(36, 8.0)
    values[::2] = 10.0
    assert codes.triangular_mean(values) == pytest.approx(9.0, abs=0.03)
    assert codes.code_to_input(12) == pytest.approx(0.5)
    assert codes.code_to_input(4) == pytest.approx(-0.5)


@pytest.mark.parametrize("bad", [np.zeros((3, 15)), np.zeros((0, 16)), np.full((2, 16), 2), np.zeros(16)])
def test_garbled_capture_fails(bad):
    with pytest.raises(codes.CaptureError):
        codes.replay(bad)


def test_short_window_fails():
    with pytest.raises(codes.CaptureError):
        codes.triangular_mean([1.0, 2.0])


def test_loop_health_known_sequence():
    # Ring for five periods, then alternate 7 and 9 about a mean of 8 with one end code late in the window
    values = np.array([0, 16, 2, 14, 4] + [7, 9] * 20 + [0, 9], dtype=float)
    health = codes.loop_health(values, 8)
    window = values[8:]
    assert health["code_rms"] == pytest.approx(np.std(window), rel=1e-9)
    assert health["end_codes"] == 1
    assert health["ring_cycles"] == 46


def test_loop_health_settled_sequence_in_both_orders():
    settled = np.array([3.0, 13.0] + [8.0, 9.0] * 20)
    assert codes.loop_health(settled, 8)["ring_cycles"] == 2
    assert codes.loop_health(settled, 8)["end_codes"] == 0
    assert codes.loop_health(settled, 8)["code_rms"] == pytest.approx(0.5, abs=1e-9)
    reversed_order = np.array([13.0, 3.0] + [9.0, 8.0] * 20)
    assert codes.loop_health(reversed_order, 8)["ring_cycles"] == 2


def test_loop_health_short_record_fails():
    with pytest.raises(codes.CaptureError):
        codes.loop_health(np.arange(9.0), 8)
