"""Table of the block benches' figures at the crossed corners, read from what `signoff sim` printed.

`make crossed-all` runs the benches and calls this on their logs. Every bench and corner named here must have
printed every figure of its columns; a run that gave no value, or a figure that is missing, fails the table.
"""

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

RUN = re.compile(r"^(\w+) (\w+(?: \w+=[-0-9.]+)*): (.*)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")
NUMBER = re.compile(r"^-?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?$")


class CrossedError(ValueError):
    pass


def read(text):
    """Each run's figures, or the reason it gave none, keyed by bench and corner."""
    runs = {}
    for line in text.splitlines():
        match = RUN.match(line)
        if not match or match.group(1) not in COLUMNS or match.group(2).split()[0] not in CORNERS:
            continue
        bench, corner, rest = match.groups()
        parts = [FIGURE.match(part.strip()) for part in rest.split(", ")]
        if all(parts):
            # A figure printed more than once reads as a range, a..b, and is kept as text
            runs[bench, corner] = {part.group(1): float(part.group(2)) if NUMBER.match(part.group(2))
                                   else part.group(2) for part in parts}
        else:
            runs[bench, corner] = rest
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
            elif run is None:
                problems.append(f"{bench} at {corner}: no run in the logs")
                row += ["no run"] * len(COLUMNS[bench])
            elif isinstance(run, str):
                problems.append(f"{bench} at {corner}: {run}")
                row += ["no value"] * len(COLUMNS[bench])
            else:
                for name in COLUMNS[bench]:
                    if name not in run:
                        problems.append(f"{bench} at {corner}: printed no {name}")
                        row.append("missing")
                    elif isinstance(run[name], str):
                        problems.append(f"{bench} at {corner}: {name} is not one number, {run[name]}")
                        row.append(run[name])
                    else:
                        row.append(f"{run[name]:.4g}")
        rows.append(row)
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines), problems


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python -m retime_sigma.crossed LOG [LOG ...]", file=sys.stderr)
        return 2
    runs = {}
    for path in argv:
        with open(path, encoding="utf-8") as handle:
            runs.update(read(handle.read()))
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
