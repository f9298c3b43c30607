"""Tests of the loop-health table."""

import pytest

from retime_sigma import health

GOOD = "\n".join(["mos_count = 700", "mean_code = 8.1", "err_pct = 1.2", "code_rms = 0.8", "end_codes = 0",
                  "ring_cycles = 4", "pq_code_diff = -0.1", "cpu_s = 300", "power_mw = 5"])


def test_reads_every_figure():
    figures = health.read_run(GOOD)
    assert figures["code_rms"] == pytest.approx(0.8)
    assert figures["pq_code_diff"] == pytest.approx(-0.1)
    assert health.misses(figures) == []


def test_misses_in_both_directions():
    figures = health.read_run(GOOD.replace("code_rms = 0.8", "code_rms = 1.5")
                              .replace("pq_code_diff = -0.1", "pq_code_diff = -0.3"))
    assert health.misses(figures) == ["code_rms", "pq_code_diff"]
    figures = health.read_run(GOOD.replace("end_codes = 0", "end_codes = 2").replace("ring_cycles = 4", "ring_cycles = 11"))
    assert health.misses(figures) == ["end_codes", "ring_cycles"]


def test_missing_figure_fails():
    with pytest.raises(health.HealthError):
        health.read_run(GOOD.replace("ring_cycles = 4\n", ""))


def test_empty_folder_fails(tmp_path):
    assert health.main([str(tmp_path)]) == 1


def test_run_conditions_read_both_signs():
    assert health.run_conditions("slow_cold_vin_-0.7") == ("slow_cold", -0.7)
    assert health.run_conditions("typical_vin_0.35") == ("typical", 0.35)
    with pytest.raises(health.HealthError):
        health.run_conditions("typical")


def test_behavioural_rms_is_small_and_settled():
    rms = health.behavioural_rms("typical", 0.0, periods=512)
    assert 0.1 < rms < 1.2
