"""Waveform files written by ngspice's wrdata."""

import math
import os

import numpy as np


class WaveError(Exception):
    """A waveform file that is missing, empty or not in wrdata form."""


def read_wrdata(path, needed=()):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Lines starting with '#' are comments. The first other line holds the
    vector names, the first of which is the scale (time). Returns a dict of
    name to numpy array.
    """
    if not os.path.isfile(path):
        raise WaveError(f"{path}: no such waveform file")

    names = None
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            if names is None:
                names = fields
                continue
            if len(fields) != len(names):
                raise WaveError(f"{path}:{number}: {len(fields)} columns, expected {len(names)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise WaveError(f"{path}:{number}: not a number in {text[:60]!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise WaveError(f"{path}:{number}: non-finite value")
            rows.append(values)

    if names is None:
        raise WaveError(f"{path}: empty waveform file")
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two samples")

    data = np.array(rows)
    waves = {name.lower(): data[:, column] for column, name in enumerate(names)}
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time does not increase")
    for name in needed:
        if name.lower() not in waves:
            raise WaveError(f"{path}: no vector {name} (has {', '.join(names)})")
    return waves


def write_wrdata(path, columns, comment=None):
    """Write columns (a dict of name to sequence, scale first) in wrdata form."""
    names = list(columns)
    length = len(columns[names[0]])
    with open(path, "w") as handle:
        if comment:
            for line in comment.splitlines():
                handle.write(f"# {line}\n")
        handle.write(" ".join(names) + "\n")
        for index in range(length):
            handle.write(" ".join(f"{columns[name][index]:.7g}" for name in names) + "\n")
