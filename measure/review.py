"""Review bench figures"""

import argparse
import os
import sys

import numpy as np

from .converter import (MeasureError, crossings, error_pct, frequency, mean, period_marks,
                        ripple, settled_window)
from .waves import WaveError, read_wrdata

STEP_FRACTION = 0.02
STEP_REFERENCE_PERIODS = 3
CROSSING_BAND_V = 0.2e-3
CONDUCTING_A = 10e-3
VBAT_TOLERANCE_V = 0.1
TARGET_STEP_V = 0.05
TARGET_EDGE_S = 0.1e-6
DIM_BAND = 0.03
DIM_MAX_STEPS = 2


def nominal(waves):
    return float(np.median(waves["vnom"]))


def marks_of(waves):
    return period_marks(waves["time"], waves["on"], waves["vdd"])


# load step
def step_start(time, iload):
    """First time the load leaves its starting value by 2 % of the whole change."""
    change = iload[-1] - iload[0]
    if abs(change) < 1e-6:
        raise MeasureError(f"no load step: the load changes by {change * 1e3:.4g} mA")
    moved = np.nonzero(np.abs(iload - iload[0]) > STEP_FRACTION * abs(change))[0]
    return float(time[moved[0]])


def period_means(time, values, marks):
    """Mean of values over each period, and the period's middle."""
    middles = 0.5 * (marks[1:] + marks[:-1])
    means = np.array([mean(time, values, start, stop) for start, stop in zip(marks[:-1], marks[1:])])
    return middles, means


def peak_to_peak(values, what):
    if len(values) < 2:
        raise MeasureError(f"{len(values)} periods in the {what}, at least 2 needed")
    return float(np.max(values) - np.min(values))


def level_crossings(values, level, band=CROSSING_BAND_V):
    """Times values pass from one side of level to the other, ignoring a band around it."""
    offsets = np.asarray(values, dtype=float) - level
    sides = np.sign(offsets)[np.abs(offsets) > band]
    return int(np.count_nonzero(sides[1:] != sides[:-1]))


def step_figures(waves):
    """Undershoot, ring-down and final error after a load step."""
    time = waves["time"]
    vpos = waves["vpos"]
    start = step_start(time, waves["iload"])
    marks = marks_of(waves)

    # reference from the whole periods before the step
    before = marks[marks <= start]
    if len(before) < 2:
        raise MeasureError(f"no whole period before the step at {start * 1e6:.3g} us")
    before = before[-(STEP_REFERENCE_PERIODS + 1):]
    reference = mean(time, vpos, before[0], before[-1])

    # per-period means after the step, split in thirds of the time left
    after = marks[marks >= start]
    if len(after) < 2:
        raise MeasureError(f"no whole period after the step at {start * 1e6:.3g} us")
    middles, means = period_means(time, vpos, after)
    third = (time[-1] - start) / 3.0
    first = means[middles < start + third]
    last = means[middles > time[-1] - third]
    ring_first = peak_to_peak(first, "first third after the step")
    ring_last = peak_to_peak(last, "last third of the run")
    if ring_first <= 0:
        raise MeasureError("per-period mean VPOS is flat after the step")

    # final level over the last third in whole periods
    tail = after[after >= time[-1] - third]
    if len(tail) < 2:
        raise MeasureError("no whole period in the last third of the run")
    final = mean(time, vpos, tail[0], tail[-1])

    return {
        "step_us": start * 1e6,
        "vpos_before_v": reference,
        "undershoot_mv": 1e3 * max(0.0, reference - float(np.min(means))),
        "ring_first_mv": 1e3 * ring_first,
        "ring_last_mv": 1e3 * ring_last,
        "ring_ratio": ring_last / ring_first,
        "final_crossings": level_crossings(means, final),
        "final_error_pct": error_pct(final, nominal(waves)),
        "fsw_after_khz": frequency(tail) / 1e3,
    }


# DCM boundary
def ccm_figures(waves, vbat=None):
    """Inductor current at each set, peak spread, ripple and frequency over the last ten periods."""
    time = waves["time"]
    il = waves["il"]
    window = settled_window(marks_of(waves))
    battery = mean(time, waves["vbat"], window[0], window[-1])
    if vbat is not None and abs(battery - vbat) > VBAT_TOLERANCE_V:
        raise MeasureError(f"the run is at VBAT {battery:.3f} V, not {vbat:.3f} V")
    peaks = np.array([np.max(il[(time >= start) & (time <= stop)])
                      for start, stop in zip(window[:-1], window[1:])])
    at_set = np.interp(window, time, il)
    vpos_mean = mean(time, waves["vpos"], window[0], window[-1])
    return {
        "vbat_v": battery,
        "il_at_set_ma": 1e3 * float(np.max(np.abs(at_set))),
        "il_peak_ma": 1e3 * float(np.mean(peaks)),
        "peak_spread_pct": 100.0 * float(np.max(peaks) - np.min(peaks)) / float(np.mean(peaks)),
        "ripple_mv": 1e3 * ripple(time, waves["vpos"], window),
        "fsw_khz": frequency(window) / 1e3,
        "vpos_error_pct": error_pct(vpos_mean, nominal(waves)),
    }


# skip at light load
def skip_figures(waves):
    """Largest VPOS error over the whole run and the number of pulses."""
    vpos = waves["vpos"]
    target = nominal(waves)
    return {
        "max_error_pct": 100.0 * float(np.max(np.abs(vpos - target))) / target,
        "vpos_final_v": float(vpos[-1]),
        "pulses": len(marks_of(waves)),
    }


# power-up
def conducting_marks(time, il, marks, threshold=CONDUCTING_A):
    """Marks of the periods in which the inductor current exceeds threshold."""
    ends = np.append(marks[1:], time[-1])
    return np.array([start for start, stop in zip(marks, ends)
                     if np.max(il[(time >= start) & (time <= stop)]) > threshold])


def powerup_figures(waves):
    """Peak inductor current, VPOS overshoot and the first conducting pulse while VDD comes up."""
    time = waves["time"]
    vpos = waves["vpos"]
    target = nominal(waves)
    marks = marks_of(waves)
    conducting = conducting_marks(time, waves["il"], marks)
    if len(conducting) == 0:
        raise MeasureError("no conducting pulse in the run")
    return {
        "il_peak_ma": 1e3 * float(np.max(np.abs(waves["il"]))),
        "overshoot_pct": 100.0 * max(0.0, float(np.max(vpos)) - target) / target,
        "max_error_pct": 100.0 * float(np.max(np.abs(vpos - target))) / target,
        "first_pulse_us": 1e6 * float(conducting[0] - time[0]),
        "pulses": len(marks),
        "idle_pulses": len(marks) - len(conducting),
    }


# enable
def enable_figures(waves):
    """VPOS error after EN rises and the delay to the first pulse."""
    time = waves["time"]
    vpos = waves["vpos"]
    target = nominal(waves)
    released = crossings(time, waves["en"], 0.5 * waves["vdd"], rising=True)
    if len(released) == 0:
        raise MeasureError("EN never rises")
    release = released[-1]
    marks = marks_of(waves)
    early = marks[marks < release]
    marks = marks[marks >= release]
    if len(marks) == 0:
        raise MeasureError("no pulse after EN rises")
    after = time >= release
    return {
        "release_us": 1e6 * release,
        "pulses_while_disabled": len(early),
        "max_error_pct": 100.0 * float(np.max(np.abs(vpos[after] - target))) / target,
        "vpos_at_release_v": float(np.interp(release, time, vpos)),
        "ve_at_release_v": float(np.interp(release, time, waves["ve"])),
        "first_pulse_us": 1e6 * float(marks[0] - release),
    }


# DIM_P step
class NotGiven:
    """A figure that the run cannot give, with the reason printed in its place."""

    def __init__(self, reason):
        self.reason = reason

    def __repr__(self):
        return f"NotGiven({self.reason!r})"


def target_level(time, target, after):
    """The target's level once its edge at after has settled, and the end of that level."""
    at = after + TARGET_EDGE_S
    level = float(np.interp(at, time, target))
    inside = time >= at
    moved = np.nonzero(inside & (np.abs(target - level) > TARGET_STEP_V))[0]
    return level, (float(time[moved[0]]) if len(moved) else None)


def target_steps(time, target):
    """Start, old level and new level of each step of the target."""
    left = np.nonzero(np.abs(target - target[0]) > TARGET_STEP_V)[0]
    if len(left) == 0:
        raise MeasureError("0 target steps in the run, 1 or 2 needed")
    steps = []
    start = float(time[left[0]])
    old = float(target[0])
    while start is not None:
        if len(steps) == DIM_MAX_STEPS:
            raise MeasureError(f"more than {DIM_MAX_STEPS} target steps in the run")
        new, following = target_level(time, target, start)
        steps.append((start, old, new))
        start, old = following, new
    return steps


def settle_time(time, vpos, target, start):
    """Time from start until vpos enters the band around target and stays in it to the end.

    time and vpos cover the step alone. Returns NotGiven when VPOS never enters
    the band, or leaves it again before the end.
    """
    band = DIM_BAND * target
    outside = np.abs(vpos - target) > band
    label = f"{100 * DIM_BAND:.3g} % of {target:.3g} V"
    if np.all(outside):
        return NotGiven(f"VPOS never enters {label}")
    if outside[-1]:
        return NotGiven(f"VPOS enters {label} but is outside it at the end")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]

    # band edge crossed between the last sample outside and the next one
    edge = target + np.sign(vpos[last] - target) * band
    before, after = vpos[last] - edge, vpos[last + 1] - edge
    fraction = before / (before - after) if before != after else 1.0
    entry = time[last] + fraction * (time[last + 1] - time[last])
    return 1e6 * (float(entry) - start)


def step_excursions(vpos, target, down):
    """Undershoot and overshoot of the new code, in percent, once VPOS has reached it."""
    reached = np.nonzero(vpos <= target if down else vpos >= target)[0]
    if len(reached) == 0:
        missing = NotGiven(f"VPOS never reaches {target:.3g} V")
        return missing, missing
    after = vpos[reached[0]:]
    return (100.0 * max(0.0, target - float(np.min(after))) / target,
            100.0 * max(0.0, float(np.max(after)) - target) / target)


def dim_figures(waves, settle=10e-6):
    """Each DIM_P step of the run, one step or two (a step and the step back).

    For each step, named down or up: how far VPOS passes under and over the
    new code once it has reached it, the time from the step until VPOS is
    within 3 % of the new code for good, and the error over the last settle
    seconds before the next step or the end of the run. Each code's target is
    read TARGET_EDGE_S after its step starts, because a sample inside the
    edge reads a level between the two codes.
    """
    time = waves["time"]
    vpos = waves["vpos"]
    steps = target_steps(time, waves["target"])
    ends = [start for start, _, _ in steps[1:]] + [float(time[-1])]
    directions = ["down" if new < old else "up" for _, old, new in steps]
    if len(set(directions)) < len(directions):
        raise MeasureError(f"two target steps {directions[0]} in the run, one each way needed")

    figures = {}
    for (start, old, new), end, direction in zip(steps, ends, directions):
        if end - start < 2 * settle:
            raise MeasureError(f"the step {direction} at {start * 1e6:.4g} us is too close "
                               "to the next step or to the end of the run")
        inside = (time > start) & (time < end) if end < time[-1] else time > start
        last = float(time[np.nonzero(inside)[0][-1]])
        under, over = step_excursions(vpos[inside], new, direction == "down")
        figures[f"step_{direction}_us"] = 1e6 * start
        figures[f"from_{direction}_v"] = old
        figures[f"target_{direction}_v"] = new
        figures[f"undershoot_{direction}_pct"] = under
        figures[f"overshoot_{direction}_pct"] = over
        figures[f"settle_{direction}_us"] = settle_time(time[inside], vpos[inside], new, start)
        figures[f"error_{direction}_pct"] = error_pct(mean(time, vpos, last - settle, last), new)
    return figures


BENCHES = {
    "step": (("time", "on", "vpos", "vdd", "iload", "vnom"), step_figures),
    "ccm": (("time", "on", "vpos", "vdd", "vbat", "il", "vnom"), ccm_figures),
    "skip": (("time", "on", "vpos", "vdd", "vnom"), skip_figures),
    "powerup": (("time", "on", "vpos", "vdd", "il", "vnom"), powerup_figures),
    "enable": (("time", "on", "vpos", "vdd", "en", "ve", "vnom"), enable_figures),
    "dim": (("time", "vpos", "target"), dim_figures),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.review")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--waves", help="wrdata file (default: $SIGNOFF_DIR/waves.txt)")
    parser.add_argument("--vbat", type=float, help="battery voltage that the run must have, V (ccm)")
    arguments = parser.parse_args(argv)

    path = arguments.waves
    if not path:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("measure.review: error: no --waves given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
        path = os.path.join(folder, "waves.txt")

    needed, figures_of = BENCHES[arguments.bench]
    try:
        waves = read_wrdata(path, needed)
        if arguments.bench == "ccm":
            figures = ccm_figures(waves, arguments.vbat)
        else:
            figures = figures_of(waves)
    except (WaveError, MeasureError) as error:
        print(f"measure.review: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if isinstance(value, NotGiven):
            print(f"{name}: {value.reason}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
