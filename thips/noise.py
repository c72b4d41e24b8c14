"""Noise figure of the signal path from the input-referred noise of the noise bench.

python3 -m thips.noise [--folder DIR]           figures of one run
python3 -m thips.noise --table DIR [DIR ...]    a table of runs, one folder a corner
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from thips import codetable

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHM = 100.0
F0 = 19.5e9
SHOWN_CODES = (0, 8, 16, 24)


def read_spectrum(path):
    """Frequency (Hz), input-referred and output noise density (V per root hertz) of one word."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: no noise file")
    if not path.read_text().strip():
        raise ValueError(f"{path}: empty")
    try:
        table = np.atleast_2d(np.loadtxt(path))
    except ValueError as error:
        raise ValueError(f"{path}: not a table of numbers ({error})") from None
    if table.shape[1] != 4 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: expected 4 finite columns, found {table.shape[1]}")
    frequency, inoise, onoise = table[:, 0], table[:, 1], table[:, 3]
    if not np.array_equal(frequency, table[:, 2]):
        raise ValueError(f"{path}: the two frequency columns differ")
    if len(frequency) > 1 and np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequencies are not increasing")
    if np.any(inoise <= 0) or np.any(onoise <= 0):
        raise ValueError(f"{path}: a noise density at or below zero")
    return frequency, inoise, onoise


def noise_figure_db(inoise, source_ohm=SOURCE_OHM):
    """NF from the noise density referred to the source EMF, against the source's own at 290 K."""
    inoise = np.asarray(inoise, dtype=float)
    return 10 * np.log10(inoise**2 / (4 * BOLTZMANN * T0 * source_ohm))


def gain_db(inoise, onoise):
    """Sdd21 into the matched load, from the EMF-to-output ratio that the two densities give."""
    return 20 * np.log10(2 * np.asarray(onoise, dtype=float) / np.asarray(inoise, dtype=float))


def at(frequency, values, wanted):
    index = np.flatnonzero(np.isclose(frequency, wanted, rtol=0, atol=1e3))
    if len(index) != 1:
        raise ValueError(f"{wanted / 1e9:g} GHz is not a point of the sweep")
    return float(values[index[0]])


def read_run(folder):
    """Frequencies and the NF (dB) and gain (dB) of every word, one row a code."""
    spectra = [read_spectrum(Path(folder) / f"noise_{code}") for code in range(codetable.STATES)]
    frequency = spectra[0][0]
    for code, (other, _, _) in enumerate(spectra):
        if not np.array_equal(other, frequency):
            raise ValueError(f"{folder}: code {code} was swept at other frequencies")
    figures = np.array([noise_figure_db(inoise) for _, inoise, _ in spectra])
    gains = np.array([gain_db(inoise, onoise) for _, inoise, onoise in spectra])
    return frequency, figures, gains


def summary(frequency, figures, gains):
    """The printed figures of one run."""
    at_f0 = np.array([at(frequency, row, F0) for row in figures])
    worst = int(np.argmax(at_f0))
    result = {f"nf_db_code{code}": at_f0[code] for code in SHOWN_CODES}
    result.update({
        "nf_db_worst": at_f0[worst],
        "nf_worst_code": worst,
        "nf_db_mean": float(np.mean(at_f0)),
        "nf_db_band_worst": float(np.max(figures)),
        "noise_gain_db_code0": at(frequency, gains[0], F0),
    })
    return result


def table(folders):
    heads = ("corner", "code 0", "code 8", "code 16", "code 24", "worst", "worst code", "mean", "worst 17-22 GHz", "gain code 0")
    widths = [13] + [max(len(head), 6) for head in heads[1:]]
    lines = ["  ".join(f"{head:{width}s}" for head, width in zip(heads, widths))]
    for folder in folders:
        figures = summary(*read_run(folder))
        values = [figures[name] for name in ("nf_db_code0", "nf_db_code8", "nf_db_code16", "nf_db_code24", "nf_db_worst")]
        values += [figures["nf_worst_code"], figures["nf_db_mean"], figures["nf_db_band_worst"], figures["noise_gain_db_code0"]]
        cells = [f"{value:{width}d}" if isinstance(value, int) else f"{value:{width}.2f}" for value, width in zip(values, widths[1:])]
        lines.append("  ".join([f"{Path(folder).name:{widths[0]}s}"] + cells))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")))
    parser.add_argument("--table", type=Path, nargs="+", help="run folders, one a corner")
    args = parser.parse_args(argv)

    if args.table:
        print(table(args.table))
        return 0

    frequency, figures, gains = read_run(args.folder)
    print("code  " + "  ".join(f"{value / 1e9:5.1f}" for value in frequency) + "  (NF in dB against GHz)")
    for code, row in enumerate(figures):
        print(f"{code:4d}  " + "  ".join(f"{value:5.2f}" for value in row))
    for name, value in summary(frequency, figures, gains).items():
        print(f"{name} = {value:.0f}" if name.endswith("code") else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
