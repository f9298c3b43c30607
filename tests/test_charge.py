"""Tests of the feedback charge measurement on made-up records."""

import numpy as np
import pytest

from retime_sigma import charge, waves

PERIOD = charge.PERIOD
SPACING = PERIOD / 16 * 1.004
LATENCY = 1.3 * SPACING
CURRENT = 50e-6
STEP = 2e-12


def ramp(time, at, rise=20e-12):
    return np.clip((time - at) / rise + 0.5, 0, 1)


def record(errors=None, sequence=charge.SEQUENCE, vddd=1.2, shift=0.0, columns=charge.COLUMNS):
    """A record whose latch is high for exactly code taps, plus errors[code] taps on the reset edge."""
    errors = errors or {}
    stop = (len(sequence) + 0.3) * PERIOD
    time = np.arange(0, stop, STEP)
    tap0 = np.zeros_like(time)
    tap16 = np.zeros_like(time)
    p = np.zeros_like(time)
    pq = np.zeros_like(time)
    for period, code in enumerate(sequence):
        start = 0.4e-9 + period * PERIOD
        tap0 += ramp(time, start) - ramp(time, start + PERIOD / 2)
        tap16 += ramp(time, start + 16 * SPACING) - ramp(time, start + 16 * SPACING + PERIOD / 2)
        if code == 0:
            continue
        rise, fall = charge.edges(code)

        def instant(index):
            taps, periods = charge.before(index)
            return start + taps * SPACING - periods * PERIOD

        p += ramp(time, instant(rise)) - ramp(time, instant(fall) if fall is not None else start + PERIOD + 15 * SPACING)
        first = charge.set_index(code)
        pq_set = start + (first + 1) * SPACING + LATENCY
        if code == 16:
            pq_reset = start + PERIOD + 2 * SPACING + LATENCY
        else:
            pq_reset = start + (first + code + 1 + errors.get(code, 0.0) + (shift if code == 1 else 0)) * SPACING + LATENCY
        pq += ramp(time, pq_set) - ramp(time, pq_reset)
    pq = np.clip(pq, 0, 1)
    high = CURRENT * pq
    values = {"time": time, "v(p)": 1.2 * np.clip(p, 0, 1), "v(tapa0)": 1.2 * tap0, "v(tapa16)": 1.2 * tap16,
              "v(pq)": 1.2 * pq, "i(vm1p)": CURRENT - high, "i(vm1n)": high,
              "v(vdda)": np.full_like(time, 1.2), "v(vddd)": np.full_like(time, vddd)}
    return {name: values[name] for name in columns}


def supply_runs(shift_high=0.0):
    prefix = charge.SEQUENCE[:4]
    return [record(sequence=prefix, vddd=1.08), record(sequence=prefix, vddd=1.32, shift=shift_high)]


@pytest.fixture(autouse=True)
def fast_loop(monkeypatch):
    monkeypatch.setattr(charge, "sqndr", lambda corner, errors: 0.0 if errors is None else float(np.sum(errors)))


def test_exact_record_reads_every_code():
    result = charge.figures(record(), supply_runs(), "typical")
    for code in range(1, 16):
        assert result[f"q{code}_taps"] == pytest.approx(code, abs=2e-4)
    assert result["q0_taps"] == pytest.approx(0, abs=2e-4)
    assert result["inl_rms_taps"] < 1e-4
    assert result["history_taps"] < 1e-4
    assert result["dq_pct"] < 1e-3
    assert result["idac_ua"] == pytest.approx(50, rel=1e-3)
    assert result["latency_taps"] == pytest.approx(1.3, abs=0.01)


def test_corner_without_loop_delays_gives_no_sqndr():
    result = charge.figures(record(), supply_runs(), "nokit_corner")
    assert "sqndr_charge_db" not in result and "sqndr_exact_db" not in result
    assert result["dq_pct"] < 1e-3


def test_one_code_off_its_line():
    result = charge.figures(record({5: 0.02}), supply_runs(), "typical")
    assert result["q5_taps"] == pytest.approx(5.02, abs=3e-4)
    assert result["inl_max_taps"] == pytest.approx(0.02 * 14 / 15, abs=1e-3)
    assert result["inl_rms_taps"] == pytest.approx(0.02 * np.sqrt(14 / 15) / np.sqrt(15), rel=0.05)


def test_gain_error_is_not_nonlinearity():
    errors = {code: 0.01 * code for code in range(1, 16)}
    result = charge.figures(record(errors), supply_runs(), "typical")
    assert result["inl_rms_taps"] < 2e-4
    assert result["width_gain_pct"] == pytest.approx(1.0, abs=0.02)


def test_history_of_a_repeated_code():
    # Code 15 right after code 15 (period 20) is longer than its other occurrences
    sequence = list(charge.SEQUENCE)
    base = record()
    late = record({15: 0.03})
    window = (base["time"] > 20.3 * PERIOD) & (base["time"] < 22 * PERIOD)
    mixed = {name: np.where(window, late[name], base[name]) for name in base}
    result = charge.figures(mixed, supply_runs(), "typical")
    assert sequence[20] == 15 and sequence[19] == 15
    assert result["history_taps"] == pytest.approx(0.03, abs=2e-3)


def test_supply_change_at_code_one():
    # The differential charge moves by twice I_D times the change of the high time
    result = charge.figures(record(), supply_runs(shift_high=0.05), "typical")
    assert result["dq_pct"] == pytest.approx(2 * 0.05 * SPACING / PERIOD * 100, rel=0.02)


def test_supply_runs_alone_give_the_supply_figure():
    result = charge.figures(None, supply_runs(shift_high=-0.05), "slow_cold")
    assert result["dq_pct"] == pytest.approx(2 * 0.05 * SPACING / PERIOD * 100, rel=0.02)
    assert result["idac_ua"] == pytest.approx(50, rel=1e-3)
    assert "inl_rms_taps" not in result


def test_every_code_alone_gives_no_supply_figure():
    result = charge.figures(record(vddd=1.08), [], "slow_cold")
    assert "dq_pct" not in result
    assert result["inl_rms_taps"] < 1e-4


def test_no_record_fails():
    with pytest.raises(waves.WaveError):
        charge.figures(None, [], "typical")


def test_missing_supply_end_fails():
    with pytest.raises(waves.WaveError):
        charge.figures(record(), supply_runs()[:1], "typical")
    with pytest.raises(waves.WaveError):
        charge.figures(None, [record(sequence=charge.SEQUENCE[:4], vddd=1.2), supply_runs()[1]], "typical")


def test_wrong_code_in_record_fails():
    sequence = list(charge.SEQUENCE)
    sequence[5] = 13
    with pytest.raises(waves.WaveError):
        charge.figures(record(sequence=sequence), supply_runs(), "typical")


def test_short_record_fails():
    with pytest.raises(waves.WaveError):
        charge.figures(record(sequence=charge.SEQUENCE[:10]), supply_runs(), "typical")


def test_garbled_file_fails(tmp_path):
    (tmp_path / charge.RECORD).write_text("time v(p)\n0 nonsense\n")
    with pytest.raises(waves.WaveError):
        charge.measure(tmp_path, "typical")


def test_missing_file_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        charge.measure(tmp_path, "typical")


def test_pwl_places_every_edge():
    source = charge.pwl()
    assert source.startswith("vp psrc 0 pwl(") and source.endswith(")")
    assert source.count("{1*vdd}") == source.count("{0*vdd}")
    assert "{12.5n+toff+15.5*tap+50p} {1*vdd}" in source


def test_capture_grid_wraps_to_the_wave_before():
    spacing = PERIOD / 16 * 1.03
    assert charge.capture_offset(1, spacing) == pytest.approx(0.03 * PERIOD)
    assert charge.capture_offset(2, spacing) == pytest.approx(spacing)
    for index in range(2, 17):
        taps, periods = charge.before(index)
        midway = taps * spacing - periods * PERIOD
        low = charge.capture_offset(index - 1, spacing) if index > 2 else charge.capture_offset(1, spacing)
        assert low < midway < charge.capture_offset(index, spacing)


def test_loop_carries_code_errors_into_the_charge():
    from retime_sigma import loop, spectrum, study

    chosen = study.at_corner(study.CHOSEN, study.CORNERS["typical"])
    periods, settle, tone_bin, band_bin = 2048, 128, 13, 2048 // 40

    def tone(time):
        return 0.5 * np.sin(2 * np.pi * tone_bin / periods * (time - settle))

    def sndr(errors):
        run = loop.simulate(chosen, tone, periods + settle, errors)
        return run, spectrum.band_figures(run.output[settle:] / 8 - 1, tone_bin, band_bin)["sndr_db"]

    exact_run, exact = sndr(None)
    zero_run, zero = sndr(np.zeros(17))
    errors = np.zeros(17)
    errors[1:16] = 0.05 * (-1.0) ** np.arange(1, 16)
    error_run, with_errors = sndr(errors)
    assert zero == exact
    assert with_errors < exact - 6
    assert np.allclose(np.rint(error_run.width[settle:]), error_run.width[settle:], atol=1e-9)
    with pytest.raises(ValueError):
        loop.simulate(chosen, tone, 10, np.zeros(16))


def test_feedback_of_the_wrong_sign_fails():
    flipped = record()
    flipped["i(vm1p)"], flipped["i(vm1n)"] = flipped["i(vm1n)"], flipped["i(vm1p)"]
    with pytest.raises(waves.WaveError):
        charge.figures(flipped, supply_runs(), "typical")
