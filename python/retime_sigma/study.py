"""Loop study: the chosen loop along the quantizer-gain and RC tracking line at each corner's measured delays."""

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
DC_PERIODS = 2048
TRACKING = (0.75, 1.0, 1.25)  # quantizer gain and RC together
APART = (0.9, 1.0, 1.1)       # quantizer gain against RC
BOX = (0.75, 1.0, 1.25)       # gain and RC each, for stability
REPLICA_ERRORS = (-0.3, -0.15, 0.15, 0.3)   # pulse centre moved against the tap grid, taps

# Each integrator output must stay within +-0.45 V differential: at slow_cold its common mode sits 0.34 V above
# ground, and the NMOS output device leaves about 0.1 V of that
STABLE_SWING = 0.45


@dataclasses.dataclass(frozen=True)
class Delays:
    """Measured excess delays of one corner, in taps, and the integrators' lags in T."""

    comparator: float
    pulse: float
    x1_lag: float
    x2_lag: float
    source: str


# Each corner's delays, typed in from the block benches named in source
CORNERS = {
    "typical": Delays(comparator=0.63, pulse=1.0, x1_lag=0.162, x2_lag=0.088, source="cmp, ota1 and ota2 benches; pulse path estimated"),
    "slow_hot": Delays(comparator=0.80, pulse=1.2, x1_lag=0.205, x2_lag=0.119, source="cmp, ota1 and ota2 benches; pulse path estimated"),
    "slow_cold": Delays(comparator=0.82, pulse=1.2, x1_lag=0.152, x2_lag=0.078, source="cmp, ota1 and ota2 benches; pulse path estimated"),
    "fast_cold": Delays(comparator=0.54, pulse=0.8, x1_lag=0.124, x2_lag=0.061, source="cmp, ota1 and ota2 benches; pulse path estimated"),
}

# tau1 = R1 C1, tau2 = R2 C2, the weights of x1's and x2's comparator pairs against the triangle's, triangle peak
CHOSEN = loop.Loop(tau1=2.4, tau2=1.667, weight=1.2, x2_weight=2.0, amplitude=0.4)

LIMITS = {"sndr_db": 68.0, "hd_dbc": -72.0}


def at_corner(chosen, delays):
    return dataclasses.replace(chosen, comparator_delay=delays.comparator / loop.TAPS,
                               gate_delay=delays.pulse / loop.TAPS, x1_lag=delays.x1_lag, x2_lag=delays.x2_lag)


def tone(time):
    return TONE_AMPLITUDE * np.sin(2 * np.pi * TONE_BIN / RECORD * (time - SETTLE))


def tone_case(case):
    name, chosen = case
    run = loop.simulate(chosen, tone, RECORD + SETTLE)
    figures = spectrum.band_figures(run.output[SETTLE:] / 8 - 1, TONE_BIN, BAND_BIN)
    histogram = np.bincount(np.clip(np.rint(run.width[SETTLE:]), 0, 16).astype(int), minlength=loop.TAPS + 1)
    return name, figures, histogram, max(run.peak_x1[SETTLE:].max(), run.peak_x2[SETTLE:].max())


def dc_case(case):
    name, chosen, level, on_line = case
    run = loop.simulate(chosen, lambda time: level, DC_PERIODS)
    mean = run.output[SETTLE:].mean() / 8 - 1
    swing = max(run.peak_x1[SETTLE:].max(), run.peak_x2[SETTLE:].max())
    bounded = bool(np.all(np.isfinite(run.output))) and swing < STABLE_SWING
    histogram = np.bincount(np.clip(np.rint(run.width[SETTLE:]), 0, 16).astype(int), minlength=loop.TAPS + 1)
    return name, level, mean, bounded, swing, histogram, on_line


def tracking_cases(chosen):
    for corner, delays in CORNERS.items():
        base = at_corner(chosen, delays)
        for rc, apart in itertools.product(TRACKING, APART):
            yield f"{corner:9s} rc {rc:4.2f} gain {rc * apart:5.3f}", base.spread(rc * apart, rc)


def replica_cases(chosen):
    base = at_corner(chosen, CORNERS["typical"])
    for error in REPLICA_ERRORS:
        yield f"typical   replica {error:+.2f} tap", dataclasses.replace(
            base, grid_offset=base.grid_offset + error / loop.TAPS)


def box_cases(chosen):
    for corner, delays in CORNERS.items():
        base = at_corner(chosen, delays)
        for gain, rc in itertools.product(BOX, BOX):
            for level in DC_INPUTS:
                yield f"{corner:9s} rc {rc:4.2f} gain {gain:5.3f}", base.spread(gain, rc), level, gain == rc


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="worker processes")
    args = parser.parse_args(argv)
    chosen = CHOSEN
    print(f"loop: {chosen}")
    for corner, delays in CORNERS.items():
        print(f"delays at {corner}: {delays}")
    sndr, hd, unstable = [], [], 0
    codes_seen = np.zeros(loop.TAPS + 1, dtype=int)

    with Pool(args.jobs) as pool:
        print("\n-6 dBFS tone at 0.996 MHz, SQNDR in 4 MHz, codes with the centroid term")
        print(f"{'case':30s} {'sqndr_db':>9s} {'hd2_dbc':>8s} {'hd3_dbc':>8s} {'swing':>6s}  histogram of codes 0..16")
        cases = list(tracking_cases(chosen)) + list(replica_cases(chosen))
        for name, figures, histogram, swing in pool.imap(tone_case, cases):
            print(f"{name:30s} {figures['sndr_db']:9.1f} {figures['hd2_dbc']:8.1f} {figures['hd3_dbc']:8.1f} "
                  f"{swing:6.2f}  " + " ".join(str(count) for count in histogram), flush=True)
            sndr.append(figures["sndr_db"])
            hd.append(max(figures["hd2_dbc"], figures["hd3_dbc"]))
            codes_seen += histogram

        print(f"\nDC inputs, {DC_PERIODS} periods, over the whole gain and RC box")
        for name, level, mean, bounded, swing, histogram, on_line in pool.imap(dc_case, list(box_cases(chosen))):
            print(f"{name:30s} input {level:+.2f} FS  mean {mean:+.4f} FS  swing {swing:5.2f} FS  "
                  f"{'stable' if bounded else 'UNSTABLE'}", flush=True)
            unstable += not bounded
            if on_line:
                codes_seen += histogram

    missing = [code for code in range(loop.TAPS + 1) if not codes_seen[code]]
    print(f"\ncodes seen along the tracking line: {' '.join(str(count) for count in codes_seen)}")
    print(f"limits: SQNDR at least {LIMITS['sndr_db']} dB, HD2 and HD3 below {LIMITS['hd_dbc']} dBc")
    print(f"sqndr_min_db = {min(sndr):.2f}")
    print(f"hd_max_dbc = {max(hd):.2f}")
    print(f"codes_missing = {len(missing)}")
    print(f"unstable_points = {unstable}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
