"""Spectrum figures of a modulator output record."""

import numpy as np

SIGNAL_HALF_WIDTH = 3


class RecordError(ValueError):
    pass


def check_record(samples, minimum=64):
    record = np.asarray(samples, dtype=float)
    if record.ndim != 1 or record.size < minimum:
        raise RecordError(f"need a one-dimensional record of at least {minimum} samples, got shape {record.shape}")
    if not np.all(np.isfinite(record)):
        raise RecordError("the record holds NaN or infinite samples")
    return record


def power_spectrum(samples):
    """One-sided power spectrum with a Hann window, scaled so that the bins of a full-scale sine add up to 0 dB."""
    record = check_record(samples)
    window = np.hanning(record.size)
    spectrum = np.fft.rfft((record - record.mean()) * window)
    return 4 * np.abs(spectrum) ** 2 / (record.size * np.sum(window ** 2))


def band_figures(samples, signal_bin, band_bin):
    """SNDR, HD2 and HD3 of a tone at signal_bin, integrating noise up to band_bin."""
    power = power_spectrum(samples)
    if not 2 * SIGNAL_HALF_WIDTH < signal_bin < band_bin < power.size:
        raise RecordError(f"signal bin {signal_bin} and band edge {band_bin} do not fit a spectrum of {power.size} bins")

    def tone(centre):
        low, high = centre - SIGNAL_HALF_WIDTH, centre + SIGNAL_HALF_WIDTH + 1
        return power[low:high].sum(), range(low, high)

    signal, signal_bins = tone(signal_bin)
    in_band = np.zeros(power.size, dtype=bool)
    in_band[SIGNAL_HALF_WIDTH + 1:band_bin + 1] = True
    in_band[list(signal_bins)] = False
    noise = power[in_band].sum()

    harmonics = {}
    for order in (2, 3):
        centre = order * signal_bin
        if centre + SIGNAL_HALF_WIDTH < power.size:
            harmonics[order] = 10 * np.log10(tone(centre)[0] / signal)
        else:
            harmonics[order] = float("nan")

    return {
        "signal_dbfs": 10 * np.log10(signal),
        "sndr_db": 10 * np.log10(signal / noise),
        "hd2_dbc": harmonics[2],
        "hd3_dbc": harmonics[3],
    }
