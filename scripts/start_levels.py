"""VE and VPOS before each set of a converter run"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure.converter import MeasureError, period_marks  # noqa: E402
from measure.waves import WaveError, read_wrdata  # noqa: E402

BEFORE_SET_S = 0.5e-6


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/start_levels.py")
    parser.add_argument("waves", nargs="?", help="wrdata file with on, ve, vpos and vdd (default: $SIGNOFF_DIR/waves.txt)")
    parser.add_argument("--sets", type=int, default=10, help="sets to print, the last ones (default 10)")
    arguments = parser.parse_args(argv)

    path = arguments.waves
    if not path:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("start_levels: error: no waves file given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
        path = os.path.join(folder, "waves.txt")

    try:
        waves = read_wrdata(path, ("time", "on", "ve", "vpos", "vdd"))
    except WaveError as error:
        print(f"start_levels: error: {error}", file=sys.stderr)
        return 1
    time = waves["time"]
    try:
        marks = period_marks(time, waves["on"], waves["vdd"])
    except MeasureError as error:
        print(f"start_levels: error: {error}", file=sys.stderr)
        return 1
    marks = marks[marks - BEFORE_SET_S > time[0]]
    if len(marks) == 0:
        print("start_levels: error: no set in the run", file=sys.stderr)
        return 1

    # levels at the start, where the start file put them
    ve_start = float(waves["ve"][0])
    vpos_start = float(waves["vpos"][0])
    print(f"start: VE {ve_start:.4f} V, VPOS {vpos_start:.5f} V, {len(marks)} sets")

    # levels 0.5 us before each of the last sets, as moves from the start
    print(f"{'set us':>9} {'VE V':>8} {'VE move mV':>11} {'VPOS V':>9} {'VPOS move mV':>13}")
    before = marks[-arguments.sets:] - BEFORE_SET_S
    ve = np.interp(before, time, waves["ve"])
    vpos = np.interp(before, time, waves["vpos"])
    for at, ve_level, vpos_level in zip(before, ve, vpos):
        print(f"{1e6 * (at + BEFORE_SET_S):9.3f} {ve_level:8.4f} {1e3 * (ve_level - ve_start):11.2f} "
              f"{vpos_level:9.5f} {1e3 * (vpos_level - vpos_start):13.2f}")

    # levels of the last set, for the deck's start
    print(f"ve_last_v = {ve[-1]:.5g}")
    print(f"ve_move_last_mv = {1e3 * (ve[-1] - ve[0]):.4g}")
    print(f"vpos_move_mv = {1e3 * (vpos[-1] - vpos_start):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
