"""Feedback charge of every code, from the charge bench's records."""

import os
import sys

import numpy as np

from . import loop, spectrum, study, waves

PERIOD = 6.25e-9
TAPS = 16

# Codes by period. Period 0 follows the integrator's reset and is left out. Each short code is followed by its
# complement so that x1 stays within half a volt; periods 16 to 23 repeat codes 1, 8 and 15 after short and long
# codes, and codes 0 and 16 come last, where no code follows them.
SEQUENCE = (8, 8, 1, 15, 2, 14, 3, 13, 4, 12, 5, 11, 6, 10, 7, 9, 15, 1, 1, 15, 15, 8, 1, 8, 0, 16, 16)
LINE_PERIODS = range(1, 16)      # one period of each code 1 to 15, for the straight line
ZERO_PERIOD = 24
FULL_PERIOD = 26                 # code 16 after code 16, so the latch is high across the whole window
SUPPLY_PERIODS = {1: 2, 8: 1, 15: 3}
HISTORY_CODES = (1, 8, 15)
RISE = 50e-12                    # half the p ramp

COLUMNS = ["time", "v(p)", "v(tapa0)", "v(tapa16)", "v(pq)", "i(vm1p)", "i(vm1n)", "v(vdda)", "v(vddd)"]
RECORD = "charge.txt"
SUPPLY_RECORDS = ("charge_vddd_low.txt", "charge_vddd_high.txt")


def set_index(code):
    """Capture index of the first high sample of a code, which centres the codes near index 8.25."""
    return 8 - (code - 1) // 2


def edges(code):
    """Capture indices before which p rises and falls; None where p does not rise or fall in the period."""
    if code == 0:
        return None
    if code == TAPS:
        return 1, None
    first = set_index(code)
    return first, first + code


def capture_offset(index, spacing):
    """Capture instant of an index after the line's tap 0 of its period; index 1 is tap 16 of the wave before."""
    return TAPS * spacing - PERIOD if index == 1 else (index - 1) * spacing


def before(index):
    """Taps and periods of the instant midway between a capture instant and the one before it."""
    if index == 1:
        return 15.5, 1.0
    if index == 2:
        return 8.5, 0.5
    return index - 1.5, 0.0


def pwl(sequence=SEQUENCE):
    """The p source of the deck, as ngspice lines with each edge placed from the toff and tap parameters."""
    points, level = ["0 0"], 0
    for period, code in enumerate(sequence):
        indices = edges(code)
        targets = [] if indices is None else [(index, value) for index, value in zip(indices, (1, 0))
                                              if index is not None]
        if code == 0 and level:
            targets = [(1, 0)]
        for index, value in targets:
            if value == level:
                continue
            taps, periods = before(index)
            start = f"{(period - periods) * PERIOD * 1e9:g}n+toff+{taps:g}*tap"
            points.append(f"{{{start}-50p}} {{{level}*vdd}}")
            points.append(f"{{{start}+50p}} {{{value}*vdd}}")
            level = value
    lines = ["vp psrc 0 pwl("]
    for index in range(0, len(points), 4):
        lines.append("+ " + " ".join(points[index:index + 4]))
    lines[-1] += ")"
    return "\n".join(lines)


def crossings(time, signal, level):
    """Times at which the signal crosses the level either way, interpolated between samples."""
    above = signal > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def integral(time, signal, start, stop):
    """Trapezoidal integral of the signal from start to stop, with the ends interpolated."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


class Charges:
    """Charge of each period of one record, referred to the line's tap grid."""

    def __init__(self, record, sequence=SEQUENCE):
        time = record["time"]
        half = record["v(vdda)"][-1] / 2
        self.vddd = record["v(vddd)"][-1]
        starts = waves.rising(time, record["v(tapa0)"], half)
        ends = waves.rising(time, record["v(tapa16)"], half)
        if starts.size < 3:
            raise waves.WaveError("fewer than three tap 0 edges in the record")
        spans = [ends[ends > start + PERIOD / 2][0] - start for start in starts[1:-1] if np.any(ends > start + PERIOD / 2)]
        if not spans:
            raise waves.WaveError("no tap 16 edge follows a tap 0 edge")
        self.spacing = float(np.median(spans)) / TAPS
        self.tap0 = starts[0]
        if np.any(np.abs(np.diff(starts) - PERIOD) > 0.02 * PERIOD):
            raise waves.WaveError("the tap 0 edges are not one period apart")

        # Open each window midway between the last possible reset edge of the period before and the first possible
        # set edge of its own, both found from period 1's set edge
        pq = crossings(time, record["v(pq)"], half)
        after = pq[pq > self.tap0 + PERIOD + 3 * self.spacing]
        if after.size == 0:
            raise waves.WaveError("pq never switches in period 1")
        first_set = after[0] - (set_index(sequence[1]) - 1) * self.spacing
        self.latency = first_set - (self.tap0 + PERIOD + 2 * self.spacing)
        origin = first_set - PERIOD + (15 * self.spacing - PERIOD) / 2
        count = int(np.floor((time[-1] - origin) / PERIOD))
        if count < 2:
            raise waves.WaveError("the record holds fewer than two whole windows")
        self.windows = origin + PERIOD * np.arange(count + 1)

        # Read the code of every period from p at its capture instants, the line's taps one place earlier
        self.codes = []
        for period in range(count):
            instants = self.tap0 + period * PERIOD + np.array([capture_offset(index, self.spacing)
                                                               for index in range(1, TAPS + 1)])
            self.codes.append(int(np.sum(np.interp(instants, time, record["v(p)"]) > half)))
        expected = list(sequence[:count])
        if self.codes != expected:
            raise waves.WaveError(f"p holds codes {self.codes}, the bench drives {expected}")

        # Integrate the drain current difference over each window
        difference = record["i(vm1n)"] - record["i(vm1p)"]
        total = record["i(vm1n)"] + record["i(vm1p)"]
        self.charge = np.array([integral(time, difference, self.windows[index], self.windows[index + 1])
                                for index in range(count)])
        self.current = integral(time, total, self.windows[1], self.windows[-1]) / (self.windows[-1] - self.windows[1])
        if not self.current > 0:
            raise waves.WaveError("no DAC current in the switch drains")

    def taps(self, period):
        """High time of a period's window in taps: the window length plus the charge over I_D, halved."""
        return (self.charge[period] / self.current + PERIOD) / 2 / self.spacing


def straight_line(codes, values):
    """Residuals of values about their least-squares line in codes, with the line's gain."""
    codes, values = np.asarray(codes, dtype=float), np.asarray(values, dtype=float)
    slope, offset = np.polyfit(codes, values, 1)
    return values - (slope * codes + offset), slope


def sqndr(corner, code_errors):
    """Behavioural loop's SQNDR at a -6 dBFS tone near 1 MHz, with each code's charge error on its reset edge."""
    chosen = study.at_corner(study.CHOSEN, study.CORNERS[corner])
    run = loop.simulate(chosen, study.tone, study.RECORD + study.SETTLE, code_errors)
    return spectrum.band_figures(run.output[study.SETTLE:] / 8 - 1, study.TONE_BIN, study.BAND_BIN)["sndr_db"]


def code_figures(own, corner):
    """Every code's charge about the straight line, the history of codes 1, 8 and 15, and the loop's SQNDR."""
    if len(own.codes) < len(SEQUENCE):
        raise waves.WaveError(f"the record ends after {len(own.codes)} of {len(SEQUENCE)} periods")
    result = {f"q{code}_taps": own.taps(period) for period, code in enumerate(SEQUENCE)
              if period in LINE_PERIODS}
    result["q0_taps"] = own.taps(ZERO_PERIOD)
    result["q16_taps"] = own.taps(FULL_PERIOD)

    # Check that the feedback follows the code before judging its line
    for period in LINE_PERIODS:
        if abs(own.taps(period) - SEQUENCE[period]) > 1:
            raise waves.WaveError(f"period {period} feeds back {own.taps(period):.2f} taps for code {SEQUENCE[period]}")

    # Remove gain and offset with a least-squares line through codes 1 to 15
    line_codes = [SEQUENCE[period] for period in LINE_PERIODS]
    residuals, slope = straight_line(line_codes, [own.taps(period) for period in LINE_PERIODS])
    result["inl_rms_taps"] = float(np.sqrt(np.mean(residuals ** 2)))
    result["inl_max_taps"] = float(np.max(np.abs(residuals)))
    result["width_gain_pct"] = (slope - 1) * 100

    # Compare each repeated code after its different predecessors
    history = 0.0
    for code in HISTORY_CODES:
        values = {}
        for period in range(1, len(SEQUENCE)):
            if SEQUENCE[period] == code:
                values.setdefault(SEQUENCE[period - 1], own.taps(period))
        if len(values) < 2:
            raise waves.WaveError(f"code {code} follows only one code in the sequence")
        history = max(history, max(values.values()) - min(values.values()))
    result["history_taps"] = history

    # Feed the line's residuals into the behavioural loop at this corner's delays, where they were measured
    if corner in study.CORNERS:
        errors = np.zeros(TAPS + 1)
        errors[line_codes] = residuals
        result["sqndr_charge_db"] = sqndr(corner, errors)
        result["sqndr_exact_db"] = sqndr(corner, None)
    return result


def supply_figures(supply_runs):
    """Change of codes 1, 8 and 15 over the digital supply, as a share of I_D T, from a run at each end."""
    ends = {}
    for record in supply_runs:
        run = Charges(record, SEQUENCE[:max(SUPPLY_PERIODS.values()) + 1])
        ends[round(run.vddd, 3)] = run
    if sorted(ends) != [1.08, 1.32]:
        raise waves.WaveError(f"records at VDDD {sorted(ends)}, need 1.08 and 1.32 V")
    full = ends[1.08].current * PERIOD
    dq_pct = max(abs(ends[1.32].charge[period] - ends[1.08].charge[period]) / full * 100
                 for period in SUPPLY_PERIODS.values())
    return {"dq_pct": dq_pct}, ends[1.08]


def figures(main, supply_runs, corner):
    """Figures of the records that the bench wrote: every code at one supply, or codes 1, 8 and 15 at both ends."""
    if main is None and not supply_runs:
        raise waves.WaveError("no record of either kind")
    result, reference = {}, None
    if main is not None:
        reference = Charges(main)
        result.update(code_figures(reference, corner))
    if supply_runs:
        figures_of_supply, low = supply_figures(supply_runs)
        result.update(figures_of_supply)
        reference = reference or low
    result["idac_ua"] = reference.current * 1e6
    result["latency_taps"] = reference.latency / reference.spacing
    result["span_ps"] = reference.spacing * TAPS * 1e12
    return result


def measure(folder, corner):
    main = waves.load(folder / RECORD, COLUMNS) if (folder / RECORD).exists() else None
    supply_runs = [waves.load(folder / name, COLUMNS) for name in SUPPLY_RECORDS if (folder / name).exists()]
    return figures(main, supply_runs, corner)


def main(argv=None):
    import pathlib

    argv = sys.argv[1:] if argv is None else argv
    if argv == ["pwl"]:
        print(pwl())
        return 0
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    print(f"measuring the feedback charge in {folder} at {corner}", flush=True)
    if corner not in study.CORNERS:
        print(f"no loop delays were measured at {corner}, so sqndr_charge_db and sqndr_exact_db are not computed",
              flush=True)
    found = [name for name in (RECORD, *SUPPLY_RECORDS) if (folder / name).exists()]
    print(f"records found: {', '.join(found) if found else 'none'}", flush=True)
    try:
        result = measure(folder, corner)
    except waves.WaveError as error:
        print(f"charge measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
