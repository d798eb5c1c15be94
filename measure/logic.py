"""Pulse counts of the set logic over windows of a transient."""

import numpy as np

from .converter import MeasureError, period_marks


def parse_windows(text):
    """'name:start:stop,...' in seconds to a list of (name, start, stop)."""
    windows = []
    for item in text.split(","):
        parts = item.split(":")
        if len(parts) != 3:
            raise MeasureError(f"window {item!r} is not name:start:stop")
        name, start, stop = parts[0], float(parts[1]), float(parts[2])
        if stop <= start:
            raise MeasureError(f"window {name} ends before it starts")
        windows.append((name, start, stop))
    return windows


def window_rates(waves, windows):
    """Pulses of the latch output and their rate in each window."""
    time = waves["time"]
    marks = period_marks(time, waves["on"], waves["vdd"])
    figures = {}
    for name, start, stop in windows:
        if stop > time[-1] + 1e-12:
            raise MeasureError(f"window {name} ends after the run")
        inside = marks[(marks >= start) & (marks < stop)]
        figures[f"{name}_pulses"] = len(inside)
        rate = (len(inside) - 1) / (inside[-1] - inside[0]) if len(inside) >= 2 else 0.0
        figures[f"{name}_khz"] = rate / 1e3
    return figures


def set_misses(waves, reach=20e-9):
    """Set pulses that no rising latch output follows within reach."""
    time = waves["time"]
    vdd = waves["vdd"]
    sets = period_marks(time, waves["set"], vdd)
    rises = period_marks(time, waves["on"], vdd)
    misses = 0
    for when in sets:
        if not np.any((rises >= when - 1e-9) & (rises <= when + reach)):
            misses += 1
    return len(sets), misses
