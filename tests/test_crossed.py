"""Tests of the crossed-corner table."""

from retime_sigma import crossed

GOOD = "cycles = 25.43\nspan_err_pct = 0.19\nspan_ps = 6237.9\ntrim_code = 48\nsettle_ns = 7.09\n"


def write_runs(root, bench="cal", post=GOOD, wheres=crossed.CORNERS):
    for where in wheres:
        run = root / "spec" / bench / where
        run.mkdir(parents=True)
        (run / "run.log").write_text("Note: Starting source stepping\nNote: Source stepping completed\n")
        (run / "post.log").write_text(post)
    return root


def test_reads_every_corner(tmp_path):
    runs = crossed.read(write_runs(tmp_path))
    assert len(runs) == len(crossed.CORNERS)
    figures, failure = runs["cal", "fast_hot_low"]
    assert figures["span_err_pct"] == 0.19 and failure is None
    text, problems = crossed.table(runs, ("cal",))
    assert problems == []
    assert "     - 48" in text


def test_failed_run_is_a_problem(tmp_path):
    write_runs(tmp_path, wheres=crossed.CORNERS[1:])
    write_runs(tmp_path, post="calibration measurement failed: CAL_DONE never rose\n", wheres=crossed.CORNERS[:1])
    text, problems = crossed.table(crossed.read(tmp_path), ("cal",))
    assert len(problems) == 4
    assert problems[0].endswith("printed no span_err_pct (calibration measurement failed: CAL_DONE never rose)")
    assert "no value" in text


def test_missing_run_is_a_problem(tmp_path):
    write_runs(tmp_path, wheres=crossed.CORNERS[1:])
    _, problems = crossed.table(crossed.read(tmp_path), ("cal",))
    assert problems == [f"cal at {crossed.CORNERS[0]}: no run folder"]


def test_figure_printed_twice_differently_is_a_range(tmp_path):
    write_runs(tmp_path, post=GOOD + "span_err_pct = 0.25\n")
    runs = crossed.read(tmp_path)
    assert runs["cal", "fast_hot_low"][0]["span_err_pct"] == "0.19..0.25"
    _, problems = crossed.table(runs, ("cal",))
    assert len(problems) == len(crossed.CORNERS)


def test_row_conditions_add_rows(tmp_path):
    write_runs(tmp_path, wheres=crossed.CORNERS + ("slow_cold_short_rc_temp_85_vdd_1.08",))
    runs = crossed.read(tmp_path)
    assert ("cal", "slow_cold_short_rc temp=85 vdd=1.08") in runs
    text, problems = crossed.table(runs, ("cal",))
    assert problems == [] and "slow_cold_short_rc temp=85 vdd=1.08" in text


def test_no_folders_or_empty_folder_fails(tmp_path):
    assert crossed.main([]) == 2
    assert crossed.main([str(tmp_path)]) == 1
