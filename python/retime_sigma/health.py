"""Table of the whole circuit's loop-health figures from the modulator runs under one folder."""

import pathlib
import re
import sys

import numpy as np

from . import loop, study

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


def behavioural_rms(corner, level, periods=1024, settle=128):
    """Code rms of the behavioural loop at a DC input, with the corner's measured delays and the circuit's own loop."""
    if corner not in study.CORNERS:
        raise HealthError(f"no delays for corner {corner}")
    chosen = study.at_corner(study.CHOSEN, study.CORNERS[corner])
    run = loop.simulate(chosen, lambda time: level, periods)
    return float(np.std(run.width[settle:]))


def run_conditions(name):
    """Corner and input of a run folder named like typical_vin_0.35."""
    match = re.fullmatch(r"(\w+?)_vin_(-?[0-9.]+)", name)
    if not match:
        raise HealthError(f"cannot read the corner and input from {name}")
    return match.group(1), float(match.group(2))


def misses(figures):
    return [name for name, limit in LIMITS.items() if abs(figures[name]) > limit]


def main(argv=None):
    folder = pathlib.Path((argv or sys.argv[1:] or ["build/loop-health"])[0])
    logs = sorted(folder.glob("spec/modulator/*/command.log"))
    if not logs:
        print(f"no modulator runs under {folder}", file=sys.stderr)
        return 1
    print(f"{'run':24s} " + " ".join(f"{name:>12s}" for name in FIGURES) + f" {'model_rms':>12s}  misses")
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
        corner, level = run_conditions(log.parent.name)
        print(f"{log.parent.name:24s} " + " ".join(f"{figures[name]:12.3f}" for name in FIGURES)
              + f" {behavioural_rms(corner, level):12.3f}  " + (" ".join(missed) or "none"), flush=True)
    print(f"loop health: {len(logs)} runs, {failed} with a miss or no figures")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
