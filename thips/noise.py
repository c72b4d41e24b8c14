"""Noise figure of the signal path from the input-referred noise of the noise bench.

python3 -m thips.noise [--folder DIR]           figures of one run
python3 -m thips.noise --table DIR [DIR ...]    a table of runs, one folder a corner
python3 -m thips.noise --split [--folder DIR]   each block's share of the output noise (the noise_split bench)
"""

import argparse
import math
import os
import re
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


# the block of each instance of thips (cells/thips.sp)
BLOCKS = {
    "xcore": "steering switches",
    "xload": "load",
    "xdrivers": "drivers",
    "xbuffer_i": "I buffer",
    "xbuffer_q": "Q buffer",
    "xqaf": "QAF",
    "xbias": "bias",
    "xdetector": "detector",
}
# the bench's own resistors: the source, the 100 ohm of each gate source into the
# drivers (benches/gate_sources.sp) and the tester's 1 Mohm on the detector outputs
BENCH_RESISTORS = (
    (re.compile(r"rs[pn]"), "source resistors"),
    (re.compile(r"rg\d+"), "drivers"),
    (re.compile(r"rd[or]"), "detector"),
)
SPLIT_ORDER = (*BLOCKS.values(), "source resistors")


def read_raw(path):
    """(name, value) of every vector of an ascii raw file of one real point, in the file's order."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: no raw file")
    head, found, values = path.read_text().partition("Values:\n")
    if not found or not re.search(r"^Flags: real$", head, re.M):
        raise ValueError(f"{path}: not an ascii raw file of real vectors")
    points = re.search(r"^No\. Points:\s*(\d+)$", head, re.M)
    if not points or int(points[1]) != 1:
        raise ValueError(f"{path}: expected one point")
    names = [line.split("\t")[2] for line in head.partition("Variables:\n")[2].splitlines() if line.strip()]
    # the point's index, then one value a vector
    numbers = values.split()
    if len(numbers) != len(names) + 1:
        raise ValueError(f"{path}: {len(names)} vectors but {len(numbers) - 1} values")
    return list(zip(names, map(float, numbers[1:])))


def device_densities(vectors):
    """Output noise density (V per root hertz) of each device, and of the whole output.

    ngspice names a device's density onoise_DEVICE and those of its noise sources
    onoise_DEVICE_SOURCE; the devices' densities add up in power to onoise_spectrum.
    """
    names = {name for name, _ in vectors}
    values = dict(vectors)
    if "onoise_spectrum" not in values:
        raise ValueError("no onoise_spectrum: not the plot of a noise run")
    devices = {}
    for name, value in vectors:
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        cuts = [match.start() for match in re.finditer("_", name) if match.start() > len("onoise_")]
        if any(name[:cut] in names for cut in cuts):
            continue
        devices[name[len("onoise_"):]] = value
    if not devices:
        raise ValueError("no device's contribution: the noise run needs its points-per-summary argument")
    return devices, values["onoise_spectrum"]


def block_of(device):
    """The block of a device from its instance path, such as n.xdut.xcore.x41.nsg13_lv_nmos or rsp."""
    parts = device.split(".")
    # the first part is ngspice's letter for the kind of device
    if len(parts) > 2 and parts[1] == "xdut" and parts[2] in BLOCKS:
        return BLOCKS[parts[2]]
    if len(parts) == 1:
        for pattern, block in BENCH_RESISTORS:
            if pattern.fullmatch(device):
                return block
    raise ValueError(f"{device}: in no block")


def split(devices, total):
    """Each block's share of the output noise power, from the densities of its devices and the total's."""
    shares = dict.fromkeys(SPLIT_ORDER, 0.0)
    for device, density in devices.items():
        shares[block_of(device)] += (density / total) ** 2
    found = sum(shares.values())
    if abs(found - 1) > 0.01:
        raise ValueError(f"the devices make {100 * found:.2f}% of the output noise power")
    return shares


def read_split(folder):
    """The shares, the total density and the count of devices of a noise_split run."""
    vectors = read_raw(Path(folder) / "noise_split.raw")
    frequency = dict(vectors).get("frequency")
    if frequency is None or abs(frequency - F0) > 1e3:
        raise ValueError(f"{folder}: the run is not at {F0 / 1e9:g} GHz")
    devices, total = device_densities(vectors)
    return split(devices, total), total, len(devices)


def split_lines(shares, total, count):
    lines = [f"state 0 at {F0 / 1e9:g} GHz: output noise {1e9 * total:.4f} nV per root hertz from {count} devices",
             f"output_noise_nv = {1e9 * total:.4f}"]
    lines += [f"{block.lower().replace(' ', '_')}_pct = {100 * share:.2f}" for block, share in shares.items()]
    lines.append(f"shares_sum_pct = {100 * sum(shares.values()):.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")))
    parser.add_argument("--table", type=Path, nargs="+", help="run folders, one a corner")
    parser.add_argument("--split", action="store_true", help="each block's share of the output noise")
    args = parser.parse_args(argv)

    if args.split:
        print(split_lines(*read_split(args.folder)))
        return 0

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
