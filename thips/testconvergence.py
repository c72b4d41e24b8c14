"""Test-mode convergence: the testmode pass at each largest step and tolerance against a fine reference run.

Runs from the project's root as a signoff command bench (records/path.toml, make
testmode-convergence), with the corner's $SIGNOFF_HEADER and the cells of $SIGNOFF_NETLIST.

python3 -m thips.testconvergence                      runs every setting and prints the table
python3 -m thips.testconvergence --measure [--folder DIR]  the table from earlier runs
"""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from thips import rf, spice, testbench, testmode

# name, options, largest step; the first is the reference
SETTINGS = [
    ("reference", "method=trap reltol=1e-4 xtrtol=7 klu", 0.5e-12),
    ("trap_1ps", "method=trap reltol=1e-3 xtrtol=7 klu", 1e-12),
    ("trap_2ps", "method=trap reltol=1e-3 xtrtol=7 klu", 2e-12),
    ("trap_3ps", "method=trap reltol=1e-3 xtrtol=7 klu", 3e-12),
    ("trap_4ps", "method=trap reltol=1e-3 xtrtol=7 klu", 4e-12),
]
STATISTICS = {
    "cpu_s": r"Total analysis time \(seconds\)",
    "accepted": r"Accepted timepoints",
    "rejected": r"Rejected timepoints",
}


def statistics(log):
    """CPU seconds and accepted and rejected time points from ngspice's rusage in a pass log."""
    text = Path(log).read_text()
    found = {}
    for key, label in STATISTICS.items():
        values = re.findall(rf"^\s*{label}\s*=\s*(\S+)", text, re.M)
        if len(values) != 1:
            raise ValueError(f"no single '{label}' in {log}")
        found[key] = float(values[0])
    return found


def compare(sequence, reference, ac_phases):
    """Figures of one pass against the reference pass: recovered RMS error against the AC phases,
    largest phase difference (deg) and largest difference of a reading above dark (%)."""
    sequence, reference = np.asarray(sequence, dtype=float), np.asarray(reference, dtype=float)
    if sequence.shape != reference.shape:
        raise ValueError(f"{len(sequence)} readings against {len(reference)} in the reference")
    phases, _ = testmode.recover(*testmode.split_pass(sequence))
    reference_phases, _ = testmode.recover(*testmode.split_pass(reference))
    above = testmode.powers(sequence[1:], sequence[0])
    reference_above = testmode.powers(reference[1:], reference[0])
    return {
        "error_rms_deg": testmode.error_rms(phases, ac_phases),
        "phase_deg": float(np.max(np.abs(rf.wrap(phases - reference_phases)))),
        "reading_percent": float(np.max(np.abs(above / reference_above - 1)) * 100),
    }


def ac_phases(folder):
    spice.simulate(folder, "ac", testbench.ac_deck(folder), "testmode_convergence")
    return [math.degrees(np.angle(rf.sdd21(rf.read_sweep(folder / f"sp_{code}"), testbench.F0)))
            for code in testbench.CODES]


def run(folder, name, options, max_step):
    work = folder / name
    work.mkdir(exist_ok=True)
    deck = testbench.transient_deck(work, testbench.pass_stop(testbench.READINGS), options, max_step)
    spice.simulate(work, "pass", deck, "testmode_convergence")


def table(folder):
    """The table of every setting from the runs in folder."""
    phases = np.loadtxt(folder / "ac_phases.txt")
    passes = [testbench.readings(np.loadtxt(folder / name / "pass.txt")) for name, _, _ in SETTINGS]
    lines = ["setting    options                                largest_step_ps  accepted  rejected    cpu_s"
             "  error_rms_deg  against_reference_deg  reading_percent"]
    worst = {}
    for (name, options, max_step), sequence in zip(SETTINGS, passes):
        found = statistics(folder / name / "pass.log")
        figures = compare(sequence, passes[0], phases)
        lines.append(f"{name:10s} {options:38s} {max_step * 1e12:15g} {found['accepted']:9.0f} {found['rejected']:9.0f}"
                     f" {found['cpu_s']:8.1f} {figures['error_rms_deg']:14.4f} {figures['phase_deg']:22.4f}"
                     f" {figures['reading_percent']:16.3f}")
        worst[name] = figures
    return lines, worst


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--measure", action="store_true", help="the table from earlier runs")
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")))
    arguments = parser.parse_args()
    folder = arguments.folder

    if not arguments.measure:
        np.savetxt(folder / "ac_phases.txt", ac_phases(folder), fmt="%.6f")
        workers = int(os.environ.get("TESTMODE_CONVERGENCE_JOBS", "2"))
        with ThreadPoolExecutor(workers) as pool:
            list(pool.map(lambda setting: run(folder, *setting), SETTINGS))

    lines, _ = table(folder)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
