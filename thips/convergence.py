"""Transient convergence: the gain of state 0 at a steady -30 dBm in transients of each method and
largest step, against the S-parameter gain of the same circuit at the same corner.

Runs from the project's root as a signoff command bench (records/path.toml, make
transient-convergence), with the corner's $SIGNOFF_HEADER and the cells of $SIGNOFF_NETLIST.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from thips import p1db, rf, spice, testbench

CODE = 0
POWER_DBM = -30.0
# the settling of p1db, then two of its steps at the same power
POWERS_DBM = (POWER_DBM, POWER_DBM)
SETTINGS = [
    ("gear", 3e-12, "1e-3"), ("gear", 1e-12, "1e-3"), ("gear", 0.5e-12, "1e-3"),
    ("trap", 3e-12, "1e-3"), ("trap", 2e-12, "1e-3"), ("trap", 1.5e-12, "1e-3"),
    ("trap", 1e-12, "1e-3"), ("trap", 0.5e-12, "1e-3"),
]


def ac_gain_db(folder):
    deck = f"""THIPS convergence, Sdd21 of state {CODE}
{testbench.header(folder)}
.include {p1db.ROOT / 'benches' / 'gate_sources.sp'}
{spice.PORTS}
vtest test 0 0
.nodeset v(xdut.det_en)=0
{testbench.DUT}
.control
{spice.word_sweep([CODE], p1db.F0)}
.endc
.end
"""
    spice.simulate(folder, "ac", deck, "convergence")
    return 20 * np.log10(abs(rf.sdd21(rf.read_sweep(folder / f"sp_{CODE}"), p1db.F0)))


def transient_gain_db(folder, method, max_step, reltol):
    name = f"{method}_{max_step * 1e12:g}ps"
    work = folder / name
    work.mkdir(exist_ok=True)
    options = f"method={method} reltol={reltol} xtrtol=7 klu"
    text = p1db.deck(CODE, method=options, max_step=max_step, powers=POWERS_DBM).replace(
        f"p1db_{CODE}.txt", "tone.txt")
    spice.simulate(work, "tone", text, "convergence")
    return gain_db(np.loadtxt(work / "tone.txt"))


def gain_db(table):
    """Transducer gain into the matched 100 ohm from the run's table of source EMF and output."""
    if table.ndim != 2 or table.shape[1] != 4:
        raise ValueError("expected 4 columns: time, source EMF, time, output")
    times, inputs, outputs = table[:, 0], table[:, 1], table[:, 3]
    _, end = p1db.schedule(p1db.STEP_S, POWERS_DBM)
    start = end - p1db.MEASURED_PERIODS / p1db.F0
    ratio = p1db.tone(times, outputs, p1db.F0, start, p1db.MEASURED_PERIODS) / p1db.tone(
        times, inputs, p1db.F0, start, p1db.MEASURED_PERIODS)
    # output over the source EMF, plus 6.02 dB, is the transducer gain into the matched 100 ohm
    return 20 * np.log10(ratio) + 20 * np.log10(2)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    reference = ac_gain_db(folder)
    workers = int(os.environ.get("CONVERGENCE_JOBS", "4"))
    with ThreadPoolExecutor(workers) as pool:
        gains = list(pool.map(lambda setting: transient_gain_db(folder, *setting), SETTINGS))
    print(f"state {CODE}, {POWER_DBM:g} dBm, Sdd21 of the S-parameter run {reference:.3f} dB")
    print("method  largest_step_ps  reltol  gain_db  against_ac_db")
    for (method, max_step, reltol), gain in zip(SETTINGS, gains):
        print(f"{method:6s}  {max_step * 1e12:15g}  {reltol:6s}  {gain:7.3f}  {gain - reference:+13.3f}")
    print(f"sdd21_db = {reference:.4f}")
    chosen = gains[SETTINGS.index(("trap", p1db.MAX_STEP_S, "1e-3"))]
    print(f"benches_against_ac_db = {chosen - reference:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
