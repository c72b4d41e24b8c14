"""Figures of the stability bench: the outputs' common-mode conductance at their resonances.

python3 -m thips.stability [--folder DIR]

With 1 A of ac into each output, each output's common-mode admittance is Y = 1 / v. A
resonance of the output common mode lies where Im Y rises through zero; Re Y there is
the net conductance that damps it, and a negative one oscillates.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

LOADS = ("open", "floating", "grounded")


def admittance(path):
    """Frequency and the common-mode admittance of one output, the mean of outp's and outn's, from a wrdata file."""
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 6 or len(table) < 3 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: expected at least 3 rows of 6 finite columns, found {table.shape}")
    volts = (table[:, 1] + 1j * table[:, 2] + table[:, 4] + 1j * table[:, 5]) / 2
    return table[:, 0], 1 / volts


def resonances(frequency, y):
    """(frequency, conductance) where Im Y rises through zero, interpolated between points."""
    found = []
    for k in np.flatnonzero((y.imag[:-1] < 0) & (y.imag[1:] >= 0)):
        share = -y.imag[k] / (y.imag[k + 1] - y.imag[k])
        found.append((frequency[k] + share * (frequency[k + 1] - frequency[k]),
                      y.real[k] + share * (y.real[k + 1] - y.real[k])))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")))
    args = parser.parse_args(argv)
    for load in LOADS:
        frequency, y = admittance(args.folder / f"cm_{load}")
        found = resonances(frequency, y)
        if not found:
            raise SystemExit(f"stability: no common-mode resonance of the outputs from "
                             f"{frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz with the port {load}")
        for where, conductance in found:
            print(f"{load}: resonance at {where / 1e9:.2f} GHz, net conductance {1e3 * conductance:+.3f} mS")
        print(f"cm_conductance_{load}_ms = {1e3 * min(g for _, g in found):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
