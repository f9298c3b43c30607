"""Loop study: the chosen loop's figures over the quantizer-gain and RC spread."""

import argparse
import dataclasses
import itertools
import sys
from multiprocessing import Pool

import numpy as np

from . import loop, spectrum

RECORD = 8192
SETTLE = 256
TONE_BIN = 51                 # 0.996 MHz at 160 MHz and 8192 points
BAND_BIN = RECORD // 40       # 4 MHz
TONE_AMPLITUDE = 0.5          # -6 dBFS
DC_INPUTS = (-0.8, 0.8)
SPREAD = (0.75, 1.0, 1.25)
REPLICA_ERRORS = (-0.3, -0.25, -0.1, 0.1, 0.25, 0.3)

# The comparator's delay (430 to 700 ps) and the pulse path's (about 300 ps) are those of the transistor blocks.
# The second amplifier's closed loop lags x2 by about half a period, which the transistor loop showed.
CHOSEN = loop.Loop(tau1=2.0, tau2=2.0, tauz=1.4, amplitude=0.4, comparator_delay=1.2 / loop.TAPS,
                   gate_delay=0.8 / loop.TAPS, x2_lag=0.5)

# A settled loop keeps x2 within twice the triangle's peak; the OTA cannot swing further
STABLE_SWING = 2.0

LIMITS = {"sndr_db": 68.0, "hd_dbc": -72.0}


def tone(time):
    return TONE_AMPLITUDE * np.sin(2 * np.pi * TONE_BIN / RECORD * (time - SETTLE))


def tone_case(case):
    name, chosen = case
    run = loop.simulate(chosen, tone, RECORD + SETTLE)
    figures = spectrum.band_figures(run.output[SETTLE:] / 8 - 1, TONE_BIN, BAND_BIN)
    histogram = np.bincount(np.rint(run.width[SETTLE:]).astype(int), minlength=loop.TAPS + 1)
    return name, figures, histogram, run.peak_x2[SETTLE:].max() / chosen.amplitude


def dc_case(case):
    name, chosen, level = case
    run = loop.simulate(chosen, lambda time: level, 2048)
    mean = run.output[SETTLE:].mean() / 8 - 1
    swing = run.peak_x2[SETTLE:].max() / chosen.amplitude
    bounded = bool(np.all(np.isfinite(run.output))) and swing < STABLE_SWING
    histogram = np.bincount(np.clip(np.rint(run.width[SETTLE:]), 0, 16).astype(int), minlength=loop.TAPS + 1)
    return name, level, mean, bounded, swing, histogram


def spread_cases(chosen):
    for gain, rc in itertools.product(SPREAD, SPREAD):
        yield f"gain {gain:4.2f} rc {rc:4.2f}", chosen.spread(gain, rc)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3, help="worker processes")
    args = parser.parse_args(argv)
    chosen = CHOSEN
    print(f"loop: {chosen}")
    failures = []
    codes_seen = np.zeros(loop.TAPS + 1, dtype=int)

    with Pool(args.jobs) as pool:
        print("\n-6 dBFS tone at 0.996 MHz, SQNDR in 4 MHz, codes with the centroid term")
        print(f"{'case':24s} {'sqndr_db':>9s} {'hd2_dbc':>8s} {'hd3_dbc':>8s} {'x2/A':>6s}  histogram of codes 0..16")
        cases = list(spread_cases(chosen))
        cases.append(("nominal, width only", dataclasses.replace(chosen, centroid=False)))
        for name, figures, histogram, swing in pool.imap(tone_case, cases):
            print(f"{name:24s} {figures['sndr_db']:9.1f} {figures['hd2_dbc']:8.1f} {figures['hd3_dbc']:8.1f} {swing:6.2f}  "
                  + " ".join(str(count) for count in histogram), flush=True)
            if "width only" in name:
                continue
            codes_seen += histogram
            if figures["sndr_db"] < LIMITS["sndr_db"]:
                failures.append(f"{name}: SQNDR {figures['sndr_db']:.1f} dB")
            if max(figures["hd2_dbc"], figures["hd3_dbc"]) > LIMITS["hd_dbc"]:
                failures.append(f"{name}: HD {max(figures['hd2_dbc'], figures['hd3_dbc']):.1f} dBc")
            if not (histogram[1::2].any() and histogram[2::2].any()):
                failures.append(f"{name}: codes of one parity only")

        print("\nReplica error (pulse centre moved against the tap grid), nominal spread")
        cases = [(f"replica {error:+.2f} tap", dataclasses.replace(chosen, grid_offset=chosen.grid_offset + error / loop.TAPS))
                 for error in REPLICA_ERRORS]
        for name, figures, histogram, swing in pool.imap(tone_case, cases):
            odd, even = histogram[1::2].sum(), histogram[0::2].sum()
            print(f"{name:24s} {figures['sndr_db']:9.1f} {figures['hd2_dbc']:8.1f} {figures['hd3_dbc']:8.1f} {swing:6.2f}  "
                  f"odd {odd} even {even}", flush=True)
            if figures["sndr_db"] < LIMITS["sndr_db"]:
                failures.append(f"{name}: SQNDR {figures['sndr_db']:.1f} dB")

        print("\nDC inputs, 2048 periods")
        cases = [(name, spread, level) for name, spread in spread_cases(chosen) for level in DC_INPUTS]
        for name, level, mean, bounded, swing, histogram in pool.imap(dc_case, cases):
            error = abs(mean - level) * 100
            print(f"{name:24s} input {level:+.2f} FS  mean {mean:+.4f} FS  error {error:5.2f} % FS  x2/A {swing:5.2f}  "
                  f"{'stable' if bounded else 'UNSTABLE'}", flush=True)
            codes_seen += histogram
            if not bounded or error > 1.0:
                failures.append(f"{name} at {level:+.2f} FS: {'unstable' if not bounded else f'error {error:.2f} % FS'}")

    missing = [code for code in range(loop.TAPS + 1) if not codes_seen[code]]
    print(f"\ncodes seen over every run: {' '.join(str(count) for count in codes_seen)}")
    if missing:
        failures.append(f"codes never seen: {missing}")
    for failure in failures:
        print(f"MISS {failure}")
    print(f"loop study: {len(failures)} misses")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
