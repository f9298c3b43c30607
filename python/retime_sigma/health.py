"""Table of the whole circuit's loop-health figures from the modulator runs under one folder."""

import pathlib
import re
import sys

FIGURES = ("mean_code", "err_pct", "code_rms", "end_codes", "ring_cycles", "pq_code_diff", "cpu_s")
LIMITS = {"code_rms": 1.2, "end_codes": 0, "ring_cycles": 10, "pq_code_diff": 0.25}


class HealthError(ValueError):
    pass


def read_run(log_text):
    """Figures printed as 'name = number' by one modulator run; every figure of the table must be there."""
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log_text))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise HealthError(f"the run printed no {' '.join(missing)}")
    return {name: float(found[name]) for name in FIGURES}


def misses(figures):
    return [name for name, limit in LIMITS.items() if abs(figures[name]) > limit]


def main(argv=None):
    folder = pathlib.Path((argv or sys.argv[1:] or ["build/loop-health"])[0])
    logs = sorted(folder.glob("spec/modulator/*/command.log"))
    if not logs:
        print(f"no modulator runs under {folder}", file=sys.stderr)
        return 1
    print(f"{'run':24s} " + " ".join(f"{name:>12s}" for name in FIGURES) + "  misses")
    failed = 0
    for log in logs:
        try:
            figures = read_run(log.read_text(errors="replace"))
        except HealthError as error:
            print(f"{log.parent.name:24s} failed: {error}")
            failed += 1
            continue
        missed = misses(figures)
        failed += bool(missed)
        print(f"{log.parent.name:24s} " + " ".join(f"{figures[name]:12.3f}" for name in FIGURES)
              + "  " + (" ".join(missed) or "none"))
    print(f"loop health: {len(logs)} runs, {failed} with a miss or no figures")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
