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
def target_level(time, target, after):
    """The target's level once its edge at after has settled, and the end of that level."""
    at = after + TARGET_EDGE_S
    level = float(np.interp(at, time, target))
    inside = time >= at
    moved = np.nonzero(inside & (np.abs(target - level) > TARGET_STEP_V))[0]
    return level, (float(time[moved[0]]) if len(moved) else None)


def dim_figures(waves, settle=10e-6):
    """Undershoot after a step to a lower code, overshoot after the step back,
    and the error over the last settle seconds before each step ends.

    Each code's target is read TARGET_EDGE_S after its step starts, because a
    sample inside the edge reads a level between the two codes.
    """
    time = waves["time"]
    target = waves["target"]
    vpos = waves["vpos"]
    left = np.nonzero(np.abs(target - target[0]) > TARGET_STEP_V)[0]
    if len(left) == 0:
        raise MeasureError("0 target steps in the run, 2 needed")
    down = float(time[left[0]])
    low, up = target_level(time, target, down)
    if up is None:
        raise MeasureError("1 target step in the run, 2 needed")
    high, third = target_level(time, target, up)
    if third is not None:
        raise MeasureError("more than 2 target steps in the run")
    if up - down < 2 * settle or time[-1] - up < 2 * settle:
        raise MeasureError("steps too close to each other or to the end of the run")
    last_low = float(time[np.searchsorted(time, up) - 1])
    between = (time > down) & (time < up)
    after = time > up
    return {
        "low_target_v": low,
        "high_target_v": high,
        "undershoot_down_pct": max(0.0, (low - float(np.min(vpos[between]))) / low * 100.0),
        "error_down_pct": error_pct(mean(time, vpos, last_low - settle, last_low), low),
        "overshoot_up_pct": max(0.0, (float(np.max(vpos[after])) - high) / high * 100.0),
        "error_up_pct": error_pct(mean(time, vpos, time[-1] - settle, time[-1]), high),
    }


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
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
