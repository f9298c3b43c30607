"""Tests of the whole-circuit measurement on a made-up record."""

import numpy as np
import pytest

from retime_sigma import codes, modulator

PERIOD = modulator.PERIOD
TAP = PERIOD / codes.TAPS


def square(time, start, width):
    phase = (time - start) % PERIOD
    return np.where((time >= start) & (phase < width), 1.2, 0.0)


def record(path, first_high, first_low, vdda_ma=2.0, vddd_ma=0.5):
    """A steady code of first_low - first_high: p high from before tap first_high to before tap first_low."""
    time = np.arange(0, modulator.RELEASE + modulator.CYCLES * PERIOD, 10e-12)
    tap0_start = 0.3e-9
    done_at = modulator.RELEASE + 20 * PERIOD + 1e-9
    columns = {"time": time}
    for k in range(1, codes.TAPS + 1):
        level = first_high <= k < first_low
        columns[f"v(q{k})"] = np.full_like(time, 1.2 if level else 0.0)
    columns["v(xmod.tapa15)"] = square(time, tap0_start, PERIOD / 2)
    high = square(time, tap0_start + (first_high + 2) * TAP, (first_low - first_high) * TAP)
    columns["v(xmod.pq)"] = high
    columns["v(xmod.pqb)"] = 1.2 - high
    for name in ("x1p", "x1n", "x2p", "x2n"):
        columns[f"v(xmod.{name})"] = np.full_like(time, 0.4)
    columns["v(cal_done)"] = np.where(time > done_at, 1.2, 0.0)
    columns["v(int_rst)"] = 1.2 - columns["v(cal_done)"]
    columns["i(vdda)"] = np.full_like(time, -vdda_ma * 1e-3)
    columns["i(vddd)"] = np.full_like(time, -vddd_ma * 1e-3)
    columns["i(vcm)"] = np.zeros_like(time)
    columns["v(nbias)"] = np.full_like(time, 0.5)
    columns["v(vcm)"] = np.full_like(time, 0.6)
    names = ["time"] + modulator.PROBES
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]))
    return path


def test_known_code_error_and_power(tmp_path):
    waves = modulator.read_waves(record(tmp_path / "a.txt", 3, 14))
    figures, values = modulator.measure(waves, 1.2, 1.2, 0.35)
    assert figures["mean_code"] == pytest.approx(11.0, abs=1e-6)
    assert figures["err_pct"] == pytest.approx(2.5, abs=1e-3)
    assert figures["power_mw"] == pytest.approx(2.4 + 0.6 + 0.005, rel=1e-3)
    assert figures["cal_cycles"] == pytest.approx(20.16, abs=0.01)
    assert abs(figures["pq_code_diff"]) < 0.05


def test_error_has_no_sign_to_hide(tmp_path):
    waves = modulator.read_waves(record(tmp_path / "b.txt", 6, 11))
    figures, _ = modulator.measure(waves, 1.2, 1.2, -0.35)
    assert figures["mean_code"] == pytest.approx(5.0, abs=1e-6)
    assert figures["err_pct"] == pytest.approx(2.5, abs=1e-3)


def test_missing_cal_done_fails(tmp_path):
    waves = modulator.read_waves(record(tmp_path / "c.txt", 3, 14))
    waves["v(cal_done)"] = np.zeros_like(waves["time"])
    with pytest.raises(modulator.RunError):
        modulator.measure(waves, 1.2, 1.2, 0.35)


def test_garbled_waves_fail(tmp_path):
    path = tmp_path / "d.txt"
    path.write_text("time v(q1)\n0 0 0\n")
    with pytest.raises((modulator.RunError, ValueError)):
        modulator.read_waves(path)


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(modulator.RunError):
        modulator.environment()


def test_transistor_count_expands_units():
    netlist = "\n".join([
        ".subckt unit a b vss", "xm1 a b vss vss sg13_lv_nmos w=1u l=1u", "xm2 b a vss vss sg13_lv_pmos w=1u l=1u",
        ".ends",
        ".subckt rs_dline a b vss", "xu1 a n1 vss unit", "xu2 n1 b vss unit", "xm3 a b vss vss sg13_lv_nmos w=1u l=1u",
        ".ends",
    ] + [f".subckt {cell} a\nxm a a a a sg13_lv_nmos w=1u l=1u\n.ends" for cell in modulator.LEAVES if cell != "rs_dline"])
    counts = modulator.subcircuit_devices(netlist)
    assert counts["unit"] == 2
    assert counts["rs_dline"] == 5
    parents = 4  # reset switches of rs_int1 and rs_int2
    assert modulator.transistor_count(netlist) == 5 + len(modulator.LEAVES) - 1 + parents


def test_transistor_count_needs_every_leaf():
    with pytest.raises(modulator.RunError):
        modulator.transistor_count(".subckt rs_bias a\nxm a a a a sg13_lv_nmos w=1u l=1u\n.ends\n")
