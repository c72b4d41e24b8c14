"""Curves of the datasheet, from the run folders of signoff sim or of a sign-off run.

python3 -m thips.curves law [--folder DIR]                       figures of the detector_law bench
python3 -m thips.curves plots ROOT[=RUN] [ROOT[=RUN] ...] --out DIR
    every plot, from the folders ROOT/spec/BENCH/CORNER of the ac, p1db, testmode,
    detector_law and noise benches; each plot's title names the runs that it shows
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from thips import codetable, noise, p1db, rf, testmode
from thips.plots import save_png

CORNERS = ("tt", "ss_cold", "ss_hot", "ss_hot_fastrc", "ff_cold")
COLORS = {corner: f"C{index}" for index, corner in enumerate(CORNERS)}
F0 = 19.5e9
DPI = 80
# a level is in the square law's fit up to this amplitude (mV peak differential)
SMALL_MV = 4.0
LAW_LEVELS = 10
LARGE_MV = 19.0


def corner_folders(roots, bench):
    """(corner, folder, run) of every corner that one of the roots holds for this bench, in the corners' order.

    Each root is a folder that holds spec/BENCH/CORNER, or FOLDER=RUN to name the run that made it.
    """
    found = {}
    for root in roots:
        path, _, run = str(root).partition("=")
        for corner in CORNERS:
            folder = Path(path) / "spec" / bench / corner
            if folder.is_dir():
                if corner in found:
                    raise ValueError(f"two runs of {bench} at {corner}: {found[corner][0]} and {folder}")
                found[corner] = (folder, run or path)
    if not found:
        raise FileNotFoundError(f"no run of the {bench} bench under {', '.join(map(str, roots))}")
    return [(corner, *found[corner]) for corner in CORNERS if corner in found]


def read_table(path, columns, rows=None):
    """A whitespace table of finite numbers with this many columns (and rows), '#' lines skipped."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: missing")
    if not any(line.strip() and not line.lstrip().startswith("#") for line in path.read_text().splitlines()):
        raise ValueError(f"{path}: no data")
    try:
        table = np.atleast_2d(np.loadtxt(path))
    except ValueError as error:
        raise ValueError(f"{path}: not a table of numbers ({error})") from None
    if table.shape[1] != columns or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: expected {columns} finite columns, found {table.shape[1]}")
    if rows is not None and len(table) != rows:
        raise ValueError(f"{path}: expected {rows} rows, found {len(table)}")
    return table


# detector law

def read_law(path):
    """Amplitude (mV peak differential) and reading above dark (mV) of each level of the detector_law bench."""
    table = read_table(path, 2, LAW_LEVELS)
    amplitude, reading = table[:, 0], table[:, 1]
    if np.any(amplitude <= 0) or np.any(np.diff(amplitude) <= 0):
        raise ValueError(f"{path}: amplitudes must be positive and rising")
    return amplitude, reading


def square_law(amplitude, reading, small=SMALL_MV):
    """k of reading = k A^2, fitted by least squares to the levels up to small, and each level's departure (%)."""
    amplitude, reading = np.asarray(amplitude, dtype=float), np.asarray(reading, dtype=float)
    fitted = amplitude <= small
    if np.count_nonzero(fitted) < 2:
        raise ValueError(f"fewer than two levels at or below {small} mV")
    k = np.sum(reading[fitted] * amplitude[fitted] ** 2) / np.sum(amplitude[fitted] ** 4)
    if k <= 0:
        raise ValueError("the small-signal readings do not rise above dark")
    return k, (reading / (k * amplitude**2) - 1) * 100


# test-mode pass

def read_phases(path):
    """State, recovered phase and AC phase (degrees) of each state of the testmode bench."""
    table = read_table(path, 3)
    states = table[:, 0].astype(int)
    if not np.array_equal(states, table[:, 0]) or np.any(states < 0) or np.any(states >= codetable.STATES):
        raise ValueError(f"{path}: the first column must hold states 0 to {codetable.STATES - 1}")
    return states, table[:, 1], table[:, 2]


def read_readings(path):
    """Index, state, kind, window start and end (s) and reading (V) of each reading of a pass."""
    table = read_table(path, 6)
    if not np.array_equal(table[:, 0], np.arange(len(table))) or np.any(table[:, 4] <= table[:, 3]):
        raise ValueError(f"{path}: readings out of order or empty windows")
    return table


def read_pass(path):
    """Time (s) and det_out - det_ref (V) of the testmode transient."""
    table = read_table(path, 10)
    return table[:, 0], table[:, 1] - table[:, 3]


# P1dB

def p1db_curve(folder, code):
    """Input power (dBm), output power into the 100 ohm load (dBm) and input P1dB of one state.

    The gain is taken against the source EMF, so the power gain against the available power is 6.02 dB more.
    """
    power, reached, gains = p1db.measure(Path(folder) / f"p1db_{code}.txt")
    inputs = np.array(p1db.POWERS_DBM)
    return inputs, inputs + gains + 20 * math.log10(2), power, reached


def plots(roots, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out.mkdir(parents=True, exist_ok=True)
    written = []

    def save(figure, name, title, found):
        runs = sorted({run for _, _, run in found})
        figure.suptitle(f"{title} ({', '.join(runs)})", fontsize=9)
        figure.tight_layout()
        path = out / name
        save_png(figure, path, DPI)
        plt.close(figure)
        written.append(path)

    def style(axis, x, y):
        axis.set_xlabel(x)
        axis.set_ylabel(y)
        axis.grid(True, alpha=0.3)

    # S11 of the 32 states
    figure, axis = plt.subplots(figsize=(6, 3.6))
    found = corner_folders(roots, "ac")
    for corner, folder, _ in found:
        networks = [rf.read_sweep(folder / f"sp_{code}") for code in range(codetable.STATES)]
        levels = np.array([20 * np.log10(np.abs(rf.mixed_mode(network)[:, 0, 0])) for network in networks])
        frequency = networks[0].f / 1e9
        axis.plot(frequency, levels.max(axis=0), color=COLORS[corner], label=corner)
        axis.fill_between(frequency, levels.min(axis=0), levels.max(axis=0), color=COLORS[corner], alpha=0.15)
    axis.axhline(-8, color="k", linestyle=":", linewidth=1)
    style(axis, "frequency (GHz)", "Sdd11 (dB)")
    axis.legend(fontsize=7, title="worst of 32, band: spread", title_fontsize=7)
    save(figure, "s11.png", "Input match of the 32 states", found)

    # P1dB of the two states
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    found = corner_folders(roots, "p1db")
    for corner, folder, _ in found:
        for axis, code in zip(axes, p1db.CODES):
            inputs, outputs, power, reached = p1db_curve(folder, code)
            label = f"{corner}: {power:+.1f} dBm" + ("" if reached else " or more")
            axis.plot(inputs, outputs, marker=".", color=COLORS[corner], label=label)
            small = outputs[0] - inputs[0]
            axis.plot(inputs, inputs + small, color=COLORS[corner], linestyle=":", linewidth=1)
            if reached:
                axis.plot(power, power + small - 1, marker="o", color=COLORS[corner], markerfacecolor="none")
    for axis, code in zip(axes, p1db.CODES):
        style(axis, "available input power (dBm)", "output power (dBm)" if code == p1db.CODES[0] else "")
        axis.set_title(f"state {code}", fontsize=8)
        axis.legend(fontsize=7, title="input P1dB", title_fontsize=7)
    save(figure, "p1db.png", "Output against input power at 19.5 GHz, circle at 1 dB compression", found)

    # detector law
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6))
    found = corner_folders(roots, "detector_law")
    for corner, folder, _ in found:
        amplitude, reading = read_law(folder / "law.txt")
        k, departure = square_law(amplitude, reading)
        axes[0].loglog(amplitude, reading, marker=".", linestyle="none", color=COLORS[corner], label=corner)
        sweep = np.geomspace(amplitude[0], amplitude[-1], 50)
        axes[0].loglog(sweep, k * sweep**2, color=COLORS[corner], linewidth=1)
        axes[1].plot(amplitude, departure, marker=".", color=COLORS[corner], label=corner)
    style(axes[0], "peak differential amplitude at the core outputs (mV)", "reading above dark (mV)")
    style(axes[1], "peak differential amplitude at the core outputs (mV)", "departure from square law (%)")
    for limit in (-5, 5):
        axes[1].axhline(limit, color="k", linestyle=":", linewidth=1)
    axes[0].legend(fontsize=7)
    save(figure, "detector_law.png", f"Detector law, lines: square law fitted up to {SMALL_MV:g} mV", found)

    # test-mode pass
    figure, axes = plt.subplots(1, 3, figsize=(12, 3.6), gridspec_kw={"width_ratios": [2, 1, 1]})
    found = corner_folders(roots, "testmode")
    shown, folder, _ = next((row for row in found if row[0] == "tt"), found[0])
    times, reading = read_pass(folder / "pass.txt")
    rows = read_readings(folder / "readings.txt")
    axes[0].plot(times * 1e9, reading * 1e3, linewidth=0.5, color="0.5")
    axes[0].plot((rows[:, 3] + rows[:, 4]) / 2 * 1e9, rows[:, 5] * 1e3, marker=".", linestyle="none", color="C0")
    style(axes[0], "time (ns)", f"det_out - det_ref at {shown} (mV)")
    for corner, folder, _ in found:
        states, recovered, ac = read_phases(folder / "phases.txt")
        offset = math.degrees(np.angle(np.mean(np.exp(1j * np.radians(recovered - ac)))))
        axes[1].plot(rf.wrap(ac), rf.wrap(recovered - offset), marker="o", linestyle="none", markerfacecolor="none",
                     color=COLORS[corner], label=corner)
        axes[2].plot(states, testmode.centred(rf.wrap(recovered - ac)), marker=".", color=COLORS[corner], label=corner)
    axes[1].plot([-180, 180], [-180, 180], color="k", linewidth=0.5)
    style(axes[1], "AC phase (deg)", "recovered phase (deg)")
    style(axes[2], "state", "recovered less AC phase (deg)")
    axes[2].legend(fontsize=7)
    save(figure, "testmode_pass.png", "Test-mode pass at -20 dBm: readings, recovered phase of 8 states", found)

    # noise figure
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6))
    found = corner_folders(roots, "noise")
    for corner, folder, _ in found:
        frequency, figures, _ = noise.read_run(folder)
        axes[0].plot(frequency / 1e9, figures.max(axis=0), color=COLORS[corner], label=corner)
        axes[0].fill_between(frequency / 1e9, figures.min(axis=0), figures.max(axis=0), color=COLORS[corner], alpha=0.15)
        axes[1].plot(range(codetable.STATES), [noise.at(frequency, row, F0) for row in figures], marker=".",
                     color=COLORS[corner], label=corner)
    style(axes[0], "frequency (GHz)", "NF (dB), worst of 32 and spread")
    style(axes[1], "state", "NF at 19.5 GHz (dB)")
    axes[0].legend(fontsize=7)
    save(figure, "noise_figure.png", "Noise figure, estimate from .noise, 100 ohm source at 290 K", found)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)
    law = commands.add_parser("law", help="figures of the detector_law bench")
    law.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")))
    plot = commands.add_parser("plots", help="the datasheet's plots")
    plot.add_argument("roots", nargs="+", help="folders that hold spec/BENCH/CORNER, each as FOLDER=RUN to name its run")
    plot.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    if args.command == "law":
        amplitude, reading = read_law(args.folder / "law.txt")
        k, departure = square_law(amplitude, reading)
        print("amplitude_mv  above_dark_mv  departure_pct")
        for row in zip(amplitude, reading, departure):
            print("{:12.3f} {:14.4f} {:14.2f}".format(*row))
        print(f"law_k_per_mv = {k:.5f}")
        index = np.flatnonzero(np.isclose(amplitude, LARGE_MV))
        if len(index) != 1:
            raise SystemExit(f"no level at {LARGE_MV} mV")
        print(f"law_error_large_pct = {departure[index[0]]:.3f}")
        print(f"law_error_worst_pct = {departure[np.argmax(np.abs(departure))]:.3f}")
        return 0

    for path in plots(args.roots, args.out):
        print(f"wrote {path} ({path.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
