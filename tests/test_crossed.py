"""Tests of the crossed-corner table."""

from retime_sigma import crossed

GOOD = "\n".join(f"cal {corner}: cycles=25.43, span_err_pct=0.19, span_ps=6237.9, trim_code=48, settle_ns=7.09"
                 for corner in crossed.CORNERS)


def test_reads_every_corner():
    runs = crossed.read(GOOD + "\nrow span_error, met on the schematic: 0.19 % (at most 3)\n")
    assert len(runs) == len(crossed.CORNERS)
    assert runs["cal", "fast_hot_low"]["span_err_pct"] == 0.19
    text, problems = crossed.table(runs, ("cal",))
    assert problems == []
    assert "     - 6.25e+00" not in text and "     - 48" in text


def test_failed_run_is_a_problem():
    failed = GOOD.replace("cal slow_cold_short_rc: cycles=25.43, span_err_pct=0.19, span_ps=6237.9, trim_code=48, "
                          "settle_ns=7.09", "cal slow_cold_short_rc: ngspice: Error: Transient op failed")
    text, problems = crossed.table(crossed.read(failed), ("cal",))
    assert problems == ["cal at slow_cold_short_rc: ngspice: Error: Transient op failed"]
    assert "no value" in text


def test_missing_run_and_missing_figure_are_problems():
    lines = GOOD.splitlines()
    runs = crossed.read("\n".join(lines[1:]).replace("settle_ns=7.09", "settle=7.09"))
    _, problems = crossed.table(runs, ("cal",))
    assert problems[0] == f"cal at {crossed.CORNERS[0]}: no run in the logs"
    assert f"cal at {crossed.CORNERS[1]}: printed no settle_ns" in problems


def test_no_logs_fails():
    assert crossed.main([]) == 2


def test_row_conditions_add_rows():
    text = GOOD + "\ncal slow_cold_short_rc temp=85 vdd=1.08: cycles=25.43, span_err_pct=0.5, span_ps=6220, " \
                  "trim_code=20, settle_ns=7.0"
    runs = crossed.read(text)
    assert runs["cal", "slow_cold_short_rc temp=85 vdd=1.08"]["span_err_pct"] == 0.5
    table, problems = crossed.table(runs, ("cal",))
    assert problems == [] and "slow_cold_short_rc temp=85 vdd=1.08" in table


def test_range_is_kept_but_not_tabulated():
    runs = crossed.read(GOOD.replace("cycles=25.43", "tc=6.3e-09..1.2e-08, cycles=25.43"))
    assert runs["cal", "fast_hot_low"]["tc"] == "6.3e-09..1.2e-08"
    _, problems = crossed.table(runs, ("cal",))
    assert problems == []
    runs = crossed.read(GOOD.replace("span_err_pct=0.19", "span_err_pct=0.1..0.2"))
    _, problems = crossed.table(runs, ("cal",))
    assert len(problems) == len(crossed.CORNERS)
