"""Behavioural loop: ideal integrators, edge-accurate PWM, the tap grid and two taps of retiming.

The comparator sees x2_weight x2 + weight x1 against the triangle, so x1 is the loop's proportional path.
"""

import dataclasses

import numpy as np

TAPS = 16
SET_TAPS = range(1, 9)
RESET_TAPS = range(9, 17)


@dataclasses.dataclass(frozen=True)
class Loop:
    """Loop coefficients in units of the clock period T and of full scale (FS = I_D R1)."""

    tau1: float = 2.0            # R1 C1
    tau2: float = 1.25           # R2 C2
    weight: float = 1.0          # x1's weight against the triangle at the comparator, a device ratio
    x2_weight: float = 1.0       # x2's weight against the triangle at the comparator, a device ratio
    amplitude: float = 0.4       # triangle peak, FS
    retime_taps: int = 2         # d
    comparator_delay: float = 0.3 / TAPS
    gate_delay: float = 0.25 / TAPS
    grid_offset: float = -0.25 / TAPS   # pulse centre against the tap grid
    centroid: bool = True
    x2_lag: float = 0.0          # time constant of the second integrator's closed loop, T (0 for an ideal one)
    x1_lag: float = 0.0          # the same for the first integrator, as x1 reaches the comparator

    def spread(self, gain=1.0, rc=1.0):
        """The same loop with the quantizer gain and every RC product scaled."""
        return dataclasses.replace(self, amplitude=self.amplitude / gain, tau1=self.tau1 * rc, tau2=self.tau2 * rc)


@dataclasses.dataclass
class Run:
    width: np.ndarray            # latch high time per period, taps
    moment: np.ndarray           # first moment of the high time about the period start, taps x T
    output: np.ndarray           # code with the centroid term, taps
    peak_x1: np.ndarray          # largest |x1| at the samples of each period, FS
    peak_x2: np.ndarray          # largest |x2| at the samples of each period, FS (amplifier output, unweighted)


def triangle(time, amplitude):
    phase = time % 1.0
    return amplitude * (1 - 4 * phase) if phase < 0.5 else amplitude * (4 * phase - 3)


def lagged(output, start, end, span, lag):
    """Output of a first-order lag after a ramp of its input from start to end over span, exact for the ramp."""
    if lag <= 0:
        return end
    decay = np.exp(-span / lag)
    slope = (end - start) / span
    return end + (output - start) * decay - slope * lag * (1 - decay)


def simulate(loop, source, periods, code_errors=None):
    """Run the loop for a number of periods; source(t) gives the input in FS at time t (in T).

    code_errors, 17 values in taps, moves the reset edge of each period whose set and reset both fall in it by
    its code's error, so the fed-back charge carries the error while the code itself stays exact.
    """
    errors = np.zeros(TAPS + 1) if code_errors is None else np.asarray(code_errors, dtype=float)
    if errors.shape != (TAPS + 1,):
        raise ValueError(f"code_errors needs {TAPS + 1} values, got shape {errors.shape}")
    sample_offset = loop.grid_offset
    dac_lag = loop.retime_taps / TAPS + loop.comparator_delay + loop.gate_delay
    x1 = x2i = x2f = x1f = 0.0
    latch = 0
    events = []
    width = np.zeros(periods)
    moment = np.zeros(periods)
    peak_x1 = np.zeros(periods)
    peak_x2 = np.zeros(periods)
    now = 0.0

    def advance(until, level):
        nonlocal x1, x2i, x2f, x1f, now
        span = until - now
        if span <= 0:
            return
        start, start1 = x2i, x1
        drive = source(now + span / 2) - (2 * level - 1)
        x2i += x1 * span / loop.tau2 + drive * span * span / (2 * loop.tau1 * loop.tau2)
        x1 += drive * span / loop.tau1
        x2f = lagged(x2f, start, x2i, span, loop.x2_lag)
        x1f = lagged(x1f, start1, x1, span, loop.x1_lag)
        now = until

    def record(start, stop, level):
        # Book the latch's high time into the periods it overlaps, windowed from tap 1 + the DAC lag
        if not level:
            return
        for index in range(int(np.floor(start - window_start)), int(np.floor(stop - window_start - 1e-12)) + 1):
            if 0 <= index < periods:
                low = max(start, window_start + index)
                high = min(stop, window_start + index + 1)
                if high > low:
                    width[index] += (high - low) * TAPS
                    moment[index] += (high * high - low * low) / 2 * TAPS - index * (high - low) * TAPS

    window_start = sample_offset + 1 / TAPS + dac_lag
    last_edge = 0.0
    for period in range(periods):
        first_set = first_reset = None
        for tap in range(1, TAPS + 1):
            instant = period + sample_offset + tap / TAPS
            # Apply every DAC edge due before this sample
            while events and events[0][0] + events[0][2] <= instant:
                edge, level, shift = events.pop(0)
                advance(edge + shift, latch)
                if level != latch:
                    record(last_edge, edge, latch)
                    last_edge = edge
                    latch = level
            advance(instant, latch)
            peak_x1[period] = max(peak_x1[period], abs(x1))
            peak_x2[period] = max(peak_x2[period], abs(x2f))
            captured = loop.x2_weight * x2f + loop.weight * x1f > triangle(instant, loop.amplitude)
            if tap in SET_TAPS and captured:
                first_set = tap if first_set is None else first_set
                events.append((instant + dac_lag, 1, 0.0))
            elif tap in RESET_TAPS and not captured:
                shift = 0.0
                if first_reset is None:
                    first_reset = tap
                    if first_set is not None:
                        shift = errors[tap - first_set] / TAPS
                events.append((instant + dac_lag, 0, shift))
            events.sort(key=lambda event: event[0] + event[2])
        if not np.isfinite(x1) or abs(x1) > 1e3:
            break
    record(last_edge, periods + window_start, latch)

    # Refer each moment to the window's centre, so that a fixed pulse position adds no term
    moment -= width * (window_start + 0.5)
    output = width.copy()
    if loop.centroid:
        output[1:] -= moment[1:] - moment[:-1]
    return Run(width, moment, output, peak_x1, peak_x2)
