"""Datasheet plots from the sweep record and the model bench's runs."""

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DATA = pathlib.Path("doc/data")
BUILD = pathlib.Path("build")
OUT = pathlib.Path("doc")
CORNERS = ("tt", "ss_cold", "ff_hot")


def read_csv(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def settled(rows, corner, force=0):
    return [row for row in rows if row["corner"] == corner and int(row["force"]) == force
            and row["status"] == "settled"]


def model_file(corner, name):
    # the model bench's run at this corner (make model CORNER=...)
    path = BUILD / f"model_{corner}" / "spec" / "model" / corner / name
    if not path.exists():
        raise SystemExit(f"plots: {path} is missing; run make model CORNER={corner} first")
    return path


def save(figure, name):
    path = OUT / name
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"plots: wrote {path}")


def sweep_plots(rows):
    # Efficiency and frequency against load, one line a code at tt
    typical = settled(rows, "tt")
    if not typical:
        raise SystemExit("plots: no settled tt sweep run in doc/data/sweep.csv")
    for figure_name, column, label in (("efficiency.png", "efficiency_pct", "Efficiency (%)"),
                                       ("frequency.png", "fsw_khz", "Switching frequency (kHz)")):
        figure, axes = plt.subplots(figsize=(6, 3.8))
        for code in sorted({int(row["code"]) for row in typical}):
            points = sorted((float(row["load_ma"]), float(row[column])) for row in typical
                            if int(row["code"]) == code)
            axes.plot(*zip(*points), marker="o", label=f"code {code} ({2.0 + 0.1 * code:.1f} V)")
        for corner, style in (("ss_cold", "s--"), ("ff_hot", "^--")):
            points = sorted((float(row["load_ma"]), float(row[column]))
                            for row in settled(rows, corner) if int(row["code"]) == 5)
            if points:
                axes.plot(*zip(*points), style, color="black", label=f"code 5, {corner}")
        axes.set_xlabel("Load current (mA)")
        axes.set_ylabel(label)
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7, ncol=2)
        save(figure, figure_name)


def loop_plot():
    # Loop gain of the worst case at each corner, from the model
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner in CORNERS:
        path = model_file(corner, "loop_gain.csv")
        rows = read_csv(path)
        # keep the band around the crossover, below the switching frequency
        rows = [row for row in rows if float(row["frequency_hz"]) <= 300e3]
        frequency = [float(row["frequency_hz"]) for row in rows]
        gain.semilogx(frequency, [float(row["gain_db"]) for row in rows], label=corner)
        phase.semilogx(frequency, [float(row["phase_deg"]) for row in rows], label=corner)
    gain.axhline(0, color="black", linewidth=0.8)
    phase.axhline(-180, color="black", linewidth=0.8)
    gain.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    for axes in (gain, phase):
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=8)
    save(figure, "loop_gain.png")


def step_plot():
    # Load step 5 to 50 mA at code 5, from the model
    figure, (voltage, current) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for corner in CORNERS:
        rows = read_csv(model_file(corner, "load_step.csv"))
        time = [float(row["time_s"]) * 1e6 for row in rows]
        voltage.plot(time, [float(row["vpos_v"]) for row in rows], label=corner)
        current.plot(time, [float(row["iload_a"]) * 1e3 for row in rows], label=corner)
    voltage.set_ylabel("VPOS (V)")
    current.set_ylabel("Load (mA)")
    current.set_xlabel("Time (us)")
    for axes in (voltage, current):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8)
    save(figure, "load_step.png")


def main():
    sweep_plots(read_csv(DATA / "sweep.csv"))
    loop_plot()
    step_plot()
    return 0


if __name__ == "__main__":
    sys.exit(main())
