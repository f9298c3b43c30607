"""Transient records written by ngspice's wrdata with vector names."""

import pathlib

import numpy as np


class WaveError(ValueError):
    pass


def load(path, columns=None, minimum_rows=100):
    """Columns of a record by name; with columns given, the record must hold exactly those."""
    path = pathlib.Path(path)
    if not path.exists():
        raise WaveError(f"{path} is missing")
    with open(path) as handle:
        names = handle.readline().split()
    if columns is not None and names != list(columns):
        raise WaveError(f"{path}: columns {names}, expected {list(columns)}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise WaveError(f"{path}: unreadable rows ({error})") from error
    if data.shape[1] != len(names) or data.shape[0] < minimum_rows:
        raise WaveError(f"{path}: {data.shape} rows of {len(names)} named columns is not a transient record")
    return {name: data[:, index] for index, name in enumerate(names)}


def rising(time, signal, level):
    """Times at which the signal rises through the level, interpolated between samples."""
    above = signal > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def post(measure, record, what):
    """Print a post script's figures from the record in the run folder; a record that cannot be read fails."""
    import os
    import sys

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure(folder / record)
    except WaveError as error:
        print(f"{what} measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
