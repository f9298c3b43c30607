"""Table of the block benches' figures at the crossed corners, read from the run folders that `signoff sim` leaves.

`make crossed-all` runs the benches and calls this on their output folders; a later folder's runs replace an
earlier one's. Every bench named here must have run at every crossed corner and printed every figure of its
columns; a run that gave no value, or a figure that is missing, fails the table.
"""

import pathlib
import re
import sys

CORNERS = ("slow_cold_vdda_low", "slow_cold_vddd_low", "fast_hot_low", "slow_cold_short_rc", "fast_cold_long_rc")

# The figures shown for each bench, in the order of the table
COLUMNS = {
    "ota1": ("ugf_mhz", "pm_deg", "cm_pm_deg", "tail_headroom_mv"),
    "ota2": ("pm_deg", "cm_pm_deg", "tail_headroom_mv"),
    "tri": ("amp_mv", "slope_err_pct"),
    "startup": ("settle_ns",),
    "cmp": ("tcmp_rise_ps", "tcmp_fall_ps", "offset_mv"),
    "tdc": ("tau_ps", "tcq_ps"),
    "early": ("offset_ps",),
    "pulse": ("w1_taps", "inl_rms_taps", "history_taps", "sr_gap_ps"),
    "dline": ("code_cal", "span32_ps", "step_pct"),
    "dline_taps": ("tapb_rms_ps", "tapa_peak_ps"),
    "dline_span": ("span32_ps",),
    "dacsw": ("share_min_pct",),
    "cal": ("span_err_pct", "trim_code", "cycles", "settle_ns"),
    "charge": ("dq_pct", "inl_rms_taps", "history_taps"),
}

LINE = re.compile(r"(?m)^(\w+) *= *(-?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?) *$")
FAILURE = re.compile(r"(?m)^.*(?:Error|measurement failed|had not finished).*$")


class CrossedError(ValueError):
    pass


def where_of(name):
    """The crossed corner and any row conditions of a run folder named like slow_cold_short_rc_temp_85_vdd_1.08."""
    for corner in sorted(CORNERS, key=len, reverse=True):
        if name == corner:
            return corner
        if name.startswith(corner + "_"):
            words = name[len(corner) + 1:].split("_")
            if len(words) % 2:
                raise CrossedError(f"cannot read the conditions of run folder {name}")
            return " ".join([corner] + [f"{key}={value}" for key, value in zip(words[::2], words[1::2])])
    return None


def read_run(text):
    """Figures printed as 'name = number' in a run's logs; one printed more than once reads as a range, a..b."""
    values = {}
    for name, value in LINE.findall(text):
        values.setdefault(name, []).append(float(value))
    figures = {name: found[0] if min(found) == max(found) else f"{min(found):.5g}..{max(found):.5g}"
               for name, found in values.items()}
    failure = FAILURE.search(text)
    return figures, (failure.group(0).strip() if failure else None)


def read(folder):
    """Each run's figures under a signoff output folder (its spec/BENCH/WHERE/ folders), keyed by bench and where."""
    runs = {}
    for run in sorted(pathlib.Path(folder).glob("spec/*/*/")):
        bench, where = run.parent.name, where_of(run.name)
        if bench not in COLUMNS or where is None:
            continue
        text = "".join((run / log).read_text(errors="replace") for log in ("post.log", "run.log")
                       if (run / log).exists())
        runs[bench, where] = read_run(text)
    return runs


def table(runs, benches):
    """An RST list-table, a row for each corner and a column for each figure of the benches given.

    A row's own conditions at a crossed corner (a project row that sets the temperature or a supply) add rows of
    their own after the five corners; there only the benches that ran are filled in.
    """
    problems = []
    header = ["Crossing"] + [f"{bench} {name}" for bench in benches for name in COLUMNS[bench]]
    extra = sorted({where for bench, where in runs if bench in benches and where not in CORNERS})
    rows = []
    for corner in CORNERS + tuple(extra):
        row = [corner]
        for bench in benches:
            run = runs.get((bench, corner))
            if run is None and corner in extra:
                row += [""] * len(COLUMNS[bench])
                continue
            if run is None:
                problems.append(f"{bench} at {corner}: no run folder")
                row += ["no run"] * len(COLUMNS[bench])
                continue
            figures, failure = run
            for name in COLUMNS[bench]:
                value = figures.get(name)
                if value is None:
                    problems.append(f"{bench} at {corner}: printed no {name}" + (f" ({failure})" if failure else ""))
                    row.append("no value")
                elif isinstance(value, str):
                    problems.append(f"{bench} at {corner}: {name} is not one number, {value}")
                    row.append(value)
                else:
                    row.append(f"{value:.4g}")
        rows.append(row)
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines), problems


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python -m retime_sigma.crossed FOLDER [FOLDER ...]", file=sys.stderr)
        return 2
    runs = {}
    for folder in argv:
        if not pathlib.Path(folder, "spec").is_dir():
            print(f"crossed table: {folder} holds no signoff runs", file=sys.stderr)
            return 1
        runs.update(read(folder))
    problems = []
    for benches in (("ota1", "ota2", "tri", "startup"), ("cmp", "tdc", "early", "pulse"),
                    ("dline", "dline_taps", "dline_span", "dacsw"), ("cal", "charge")):
        text, found = table(runs, benches)
        print(text)
        print()
        problems += found
    for problem in problems:
        print(f"crossed table: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
