"""Input 1 dB compression from transients with stepped input power, one run for each state.

Runs from the project's root as a signoff command bench, in $SIGNOFF_DIR, with the corner's
$SIGNOFF_HEADER and the cells of $SIGNOFF_NETLIST.

python3 -m thips.p1db [--periods N]             runs and measures
python3 -m thips.p1db --measure [--folder DIR]  figures from earlier runs
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from thips import spice


def tone(times, values, frequency, start, periods):
    """Amplitude of the fundamental over whole periods from start, by DFT on a uniform resample."""
    stop = start + periods / frequency
    if start < times[0] or stop > times[-1] + 1e-3 / frequency:
        raise ValueError(f"the window {start:.3e} to {stop:.3e} s is outside the run")
    samples = 64 * periods
    grid = start + np.arange(samples) / (64 * frequency)
    resampled = np.interp(grid, times, values)
    return 2 * abs(np.mean(resampled * np.exp(-2j * np.pi * frequency * grid)))


def gains_db(times, inputs, outputs, frequency, step_time, steps, periods, settle=0.0):
    """Gain of each step, measured over its last whole periods; the steps follow settle."""
    gains = []
    for step in range(steps):
        start = settle + (step + 1) * step_time - periods / frequency
        amplitude_in = tone(times, inputs, frequency, start, periods)
        amplitude_out = tone(times, outputs, frequency, start, periods)
        if amplitude_in <= 0:
            raise ValueError(f"step {step}: no input tone")
        gains.append(20 * np.log10(amplitude_out / amplitude_in))
    return np.array(gains)


def compression_point(powers_dbm, gains):
    """Input power at which the gain has fallen 1 dB below that of the smallest step.

    Returns (power, reached). Where the sweep ends before 1 dB of compression, the power is
    the largest swept, a lower bound, and reached is False.
    """
    powers_dbm, gains = np.asarray(powers_dbm, dtype=float), np.asarray(gains, dtype=float)
    if len(powers_dbm) != len(gains) or len(gains) < 2 or np.any(np.diff(powers_dbm) <= 0):
        raise ValueError("powers must rise, one gain for each")
    drop = gains[0] - gains
    beyond = np.flatnonzero(drop >= 1.0)
    if len(beyond) == 0:
        return float(powers_dbm[-1]), False
    upper = beyond[0]
    if upper == 0:
        raise ValueError("the first step is already compressed")
    share = (1.0 - drop[upper - 1]) / (drop[upper] - drop[upper - 1])
    return float(powers_dbm[upper - 1] + share * (powers_dbm[upper] - powers_dbm[upper - 1])), True


ROOT = Path(__file__).resolve().parent.parent

F0 = 19.5e9
PERIODS_PER_STEP = 20
MEASURED_PERIODS = 4
POWERS_DBM = (-30.0, -8.0, -4.0, 0.0, 2.0, 4.0, 6.0, 8.0, 10.0)
SETTLE_S = 2e-9
CODES = (0, 4)
STEP_S = PERIODS_PER_STEP / F0

# trapezoidal steps of at most 2 ps keep the small-signal gain within 0.11 dB of the
# ac bench (1.5 ps: 0.06 dB, at a third more time); gear at 3 ps damps the Q 17 gate
# tanks and reads 1.3 dB low. KLU gave the
# same test-mode pass as Sparse 1.3 to a nanovolt in a tenth less time (no .noise here,
# which KLU breaks)
METHOD = "method=trap reltol=1e-3 xtrtol=7 klu"
MAX_STEP_S = 2e-12


def open_circuit_amplitude(power_dbm, resistance=100.0):
    """Differential peak voltage of a source that makes this available power into its own resistance."""
    return math.sqrt(8 * resistance * 1e-3 * 10 ** (power_dbm / 10))


def schedule(step=STEP_S, powers=POWERS_DBM, settle=SETTLE_S):
    """Segments (start, stop, power, index of the step) of one state's run, and the run's end.

    Each state gets a run of its own from the operating point: the bias and the gate feeds
    take tens of nanoseconds to give back the last tenth of a dB after the top of a sweep,
    so a second state in the same run would start its sweep with too much gain.
    """
    segments, time = [(0.0, settle, powers[0], None)], settle
    for index, power in enumerate(powers):
        segments.append((time, time + step, power, index))
        time += step
    return segments, time


def envelope(step=STEP_S, powers=POWERS_DBM, settle=SETTLE_S):
    """PWL points of the open-circuit differential amplitude."""
    segments, _ = schedule(step, powers, settle)
    points = [(0.0, open_circuit_amplitude(powers[0]))]
    for start, stop, power, _ in segments:
        level = open_circuit_amplitude(power)
        points += [(start + 1e-12, level), (stop, level)]
    return points[:1] + points[2:]


def stepped_source(points):
    """The 19.5 GHz source stepped in amplitude along the PWL points, 50 ohm each side, and
    the 50 ohm loads; the tone is v(src_p,src_n) and the output v(rfout_p,rfout_n)."""
    pwl = "\n".join(f"+ {time:.6e} {value:.6e}" for time, value in points)
    return f"""* differential 19.5 GHz source, 50 ohm each side, stepped amplitude
venv env 0 pwl(
{pwl})
bsrc_p src_p 0 v=0.5*v(env)*sin(2*pi*{F0:g}*time)
bsrc_n src_n 0 v=-0.5*v(env)*sin(2*pi*{F0:g}*time)
rsrc_p src_p rfin_p 50
rsrc_n src_n rfin_n 50
rout_p rfout_p 0 50
rout_n rfout_n 0 50"""


def deck(code, step=STEP_S, method=METHOD, max_step=MAX_STEP_S, powers=POWERS_DBM):
    _, end = schedule(step, powers)
    phase_sources = "\n".join(f"vphase{bit} phase{bit} 0 {{vdd*{code >> bit & 1}}}" for bit in range(5))
    cosim = (ROOT / "benches" / "ctrl_cosim.sp").read_text().replace("$ROOT", str(ROOT))
    return f"""THIPS p1db: input power stepped at 19.5 GHz in state {code}, ctrl in the run
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT / 'cells' / 'thips.sp'}
{cosim}
vdd vdd 0 {{vdd}}
vss vss 0 0

{stepped_source(envelope(step, powers))}
rdo det_out 0 1meg
rdr det_ref 0 1meg

* ctrl inputs: code {code}, normal mode
{phase_sources}
vstride1 stride1 0 0
vstride0 stride0 0 0
vtest test 0 0
vrst rst_n 0 pwl(0 0 0.5n 0 0.55n {{vdd}})
vclk clk 0 0

xdut rfin_p rfin_n rfout_p rfout_n
+ {" ".join(f"g{k}" for k in range(40))}
+ det_out det_ref test vdd vss thips

* det_en starts at its level. From zero it passes mid-rail in Newton's first
* steps, the npn13G2 self-heating reads NaN and the operating point falls back
* to gmin stepping, even at tt. Above about 65 C they read NaN at any det_en,
* so the hot corners still need gmin stepping.
.nodeset v(xdut.det_en)=0

* reltol 1e-3 and trtol 7 for the transient: with d_cosim in the run ngspice
* otherwise takes trtol 1, and the run would take four times as long
.option {method}
.save v(src_p) v(src_n) v(rfout_p) v(rfout_n)
.tran 2p {end * 1e9 + 0.1:.4f}n 0 {max_step * 1e12:g}p
.control
run
option
wrdata p1db_{code}.txt v(src_p,src_n) v(rfout_p,rfout_n)
.endc
.end
"""


def simulate(folder, code, step=STEP_S):
    spice.simulate(folder, f"p1db_{code}", deck(code, step), "p1db")


def measure(path, step=STEP_S):
    """Gain of every step of one state's run, and its compression point."""
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 4:
        raise ValueError(f"{path}: expected 4 columns")
    times, inputs, outputs = table[:, 0], table[:, 1], table[:, 3]
    gains = np.full(len(POWERS_DBM), np.nan)
    for _, stop, _, index in schedule(step)[0]:
        if index is None:
            continue
        start = stop - MEASURED_PERIODS / F0
        amplitude_in = tone(times, inputs, F0, start, MEASURED_PERIODS)
        if amplitude_in <= 0:
            raise ValueError(f"{path}: step {index}: no input tone")
        gains[index] = 20 * np.log10(tone(times, outputs, F0, start, MEASURED_PERIODS) / amplitude_in)
    power, reached = compression_point(POWERS_DBM, gains)
    return power, reached, gains


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--measure", action="store_true", help="measure the runs already in the folder")
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")))
    parser.add_argument("--periods", type=int, default=PERIODS_PER_STEP, help="RF periods a power step")
    args = parser.parse_args(argv)
    step = args.periods / F0
    results = []
    for code in CODES:
        if not args.measure:
            simulate(args.folder, code, step)
        results.append((code, *measure(args.folder / f"p1db_{code}.txt", step)))
    for code, power, reached, gains in results:
        print(f"code {code}: gain {gains[0]:.2f} dB at {POWERS_DBM[0]:.0f} dBm, "
              f"input P1dB {power:.2f} dBm" + ("" if reached else " (not reached: the largest power swept)"))
        print("  gains " + " ".join(f"{gain:.3f}" for gain in gains))
    print(f"input_p1db_dbm = {min(power for _, power, _, _ in results):.3f}")
    print(f"p1db_reached = {int(all(reached for _, _, reached, _ in results))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
