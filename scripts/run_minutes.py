"""Minutes per ngspice run of each bench in a signoff output folder."""

import pathlib
import re
import sys

ELAPSED = re.compile(r"Total elapsed time \(seconds\) = *([0-9.eE+-]+)")


def run_minutes(log):
    """ngspice's elapsed time of one run, first passes and resets included.

    Only decks that end with rusage print it; None for the others.
    """
    found = ELAPSED.findall(log.read_text(errors="replace"))
    return float(found[-1]) / 60.0 if found else None


def main(folder):
    spec = pathlib.Path(folder) / "spec"
    if not spec.is_dir():
        print(f"run_minutes: no spec folder in {folder}", file=sys.stderr)
        return 1
    total = 0.0
    untimed = []
    print(f"{'bench':16} {'runs':>5} {'mean':>6} {'least':>6} {'most':>6} {'all':>7}")
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        minutes = [run_minutes(log) for log in sorted(bench.glob("*/run.log"))]
        timed = [value for value in minutes if value is not None]
        if len(timed) < len(minutes):
            untimed.append(f"{bench.name} ({len(minutes) - len(timed)})")
        if not timed:
            continue
        total += sum(timed)
        print(f"{bench.name:16} {len(timed):5d} {sum(timed) / len(timed):6.2f} "
              f"{min(timed):6.2f} {max(timed):6.2f} {sum(timed):7.1f}")
    print(f"{'timed benches':16} {'':5} {'':6} {'':6} {'':6} {total:7.1f}")
    if untimed:
        print("runs without an elapsed time: " + ", ".join(untimed))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/akispwm"))
