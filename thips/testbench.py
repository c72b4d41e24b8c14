"""The testmode bench: AC phases of eight states, then one test-mode pass with ctrl in the run.

Runs from the project's root as a signoff command bench, in $SIGNOFF_DIR, with the corner's
$SIGNOFF_HEADER and the cells of $SIGNOFF_NETLIST.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from thips import codetable, rf, spice, testmode

ROOT = Path(__file__).resolve().parent.parent
F0 = 19.5e9
INPUT_DBM = -20.0
STRIDE = 2
CODES = tuple(range(0, codetable.STATES, 1 << STRIDE))
PERIOD_S = 2e-9
RESET_RELEASE_S = 0.5e-9
FIRST_EDGE_S = 1e-9
# test is high from the operating point, so the gate word is dark from there, rst_n
# releases ctrl's reset synchroniser, and the pass starts on the third clock edge after it
SYNCHRONISER_EDGES = 2
PASS_EDGE_S = FIRST_EDGE_S + SYNCHRONISER_EDGES * PERIOD_S
READINGS = 2 + 5 * len(CODES)
AVERAGED_PERIODS = 9
BEFORE_EDGE_S = 0.05e-9
# ref_i's b line (g17) rises on the edge after PASS_EDGE_S, which starts the reading
# of both references
LATENCY_LINE = "xdut.gi34"
# integration of the pass: the step is held by the largest step, never by the tolerances,
# and trapezoidal steps detune every tank of the RF chain as their square. At tt the 2 ps
# pass recovers the phases within 0.76 degrees of a 0.5 ps reference and reads up to 3.1%
# low, 3 ps 1.76 degrees and 7.9%, 4 ps 3.09 degrees and 15.5% (testmode convergence record).
# xtrtol, because with d_cosim in the run ngspice otherwise takes trtol 1
TRANSIENT_OPTIONS = "method=trap reltol=1e-3 xtrtol=7 klu"
TRANSIENT_MAX_STEP_S = 2e-12

DUT = """xdut rfin_p rfin_n rfout_p rfout_n
+ {gates}
+ det_out det_ref test vdd vss thips
""".format(gates=" ".join(f"g{k}" for k in range(40)))

# det_en starts at its level. From zero it passes mid-rail in Newton's first steps, the
# npn13G2 self-heating reads NaN and the operating point falls back to gmin stepping, even at tt.
DET_EN_HIGH = ".nodeset v(xdut.det_en)={vdd}"


def header(folder):
    return "\n".join([
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'cells' / 'thips.sp'}",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "rdo det_out 0 1meg",
        "rdr det_ref 0 1meg",
    ])


def ac_deck(folder):
    return f"""THIPS testmode, AC phases of the eight states
{header(folder)}
.include {ROOT / 'benches' / 'gate_sources.sp'}
{spice.PORTS}
* test high, the detector on, as in the pass
vtest test 0 {{vdd}}
{DET_EN_HIGH}
{DUT}

.control
{spice.word_sweep(CODES, F0)}
noise v(det_out,det_ref) vp1 dec 20 1 10k
print onoise_total
.endc
.end
"""


def cosim():
    """The d_cosim lines of benches/ctrl_cosim.sp, with the project's path in place of $ROOT."""
    return (ROOT / "benches" / "ctrl_cosim.sp").read_text().replace("$ROOT", str(ROOT))


# the port's load in the pass: 50 ohm from each side to ground, a floating 100 ohm across it
# (a balun or a differential next stage), which terminates no common mode, or none
LOADS = {
    "grounded": "rout_p rfout_p 0 50\nrout_n rfout_n 0 50",
    "floating": "rout_d rfout_p rfout_n 100",
    "open": "* the port open",
}


def pass_sources(amplitude, stride, load="grounded"):
    """The tone through 50 ohm, the port's load, ctrl's inputs and its clock for one test-mode pass."""
    return f"""vsrc_p src_p 0 sin(0 {amplitude:.6e} {F0:g})
vsrc_n src_n 0 sin(0 {-amplitude:.6e} {F0:g})
rsrc_p src_p rfin_p 50
rsrc_n src_n rfin_n 50
{LOADS[load]}
vphase4 phase4 0 0
vphase3 phase3 0 0
vphase2 phase2 0 0
vphase1 phase1 0 0
vphase0 phase0 0 0
vstride1 stride1 0 {{vdd*{stride >> 1 & 1}}}
vstride0 stride0 0 {{vdd*{stride & 1}}}
vtest test 0 {{vdd}}
vrst rst_n 0 pwl(0 0 {RESET_RELEASE_S:.4e} 0 {RESET_RELEASE_S + 50e-12:.4e} {{vdd}})
vclk clk 0 pulse(0 {{vdd}} {FIRST_EDGE_S - 25e-12:.4e} 50p 50p {PERIOD_S / 2 - 50e-12:.4e} {PERIOD_S:.4e})"""


def window_end(index):
    """End of the averaging window of reading index, just before the edge that ends it."""
    return PASS_EDGE_S + PERIOD_S * (index + 1) - BEFORE_EDGE_S


def pass_stop(readings):
    """End of a transient that holds every reading and one period of done after them."""
    return PASS_EDGE_S + PERIOD_S * (readings + 1)


def transient_deck(folder, stop, options=None, max_step=None, load="grounded"):
    options = TRANSIENT_OPTIONS if options is None else options
    max_step = TRANSIENT_MAX_STEP_S if max_step is None else max_step
    amplitude = math.sqrt(8 * 100 * 1e-3 * 10 ** (INPUT_DBM / 10)) / 2
    return f"""THIPS testmode, one pass at {INPUT_DBM:g} dBm with ctrl in the run, the port {load}
{header(folder)}
{cosim()}
{pass_sources(amplitude, STRIDE, load)}
{DET_EN_HIGH}
{DUT}
.option {options}
.save v(det_out) v(det_ref) v(clk) v({LATENCY_LINE}) v(done)
.tran 2p {stop:.4e} 0 {max_step * 1e12:g}p
.control
run
rusage all
wrdata pass.txt v(det_out) v(det_ref) v(clk) v({LATENCY_LINE}) v(done)
.endc
.end
"""


def output_noise(log):
    """Output noise between det_out and det_ref, V rms over the noise run's band, from the ac deck's log."""
    found = re.findall(r"^onoise_total\s*=\s*(\S+)", log.read_text(), re.M)
    if len(found) != 1:
        raise SystemExit(f"testmode: no output noise in {log}")
    return float(found[0])


def simulate(folder, name, text):
    return spice.simulate(folder, name, text, "testmode")


def window_mean(times, values, start, stop):
    inside = (times > start) & (times < stop)
    grid = np.concatenate([[start], times[inside], [stop]])
    samples = np.interp(grid, times, values)
    return np.trapezoid(samples, grid) / (stop - start)


def crossing(times, values, level, after):
    index = np.flatnonzero((times[1:] > after) & (values[:-1] < level) & (values[1:] >= level))
    if len(index) == 0:
        raise ValueError(f"no rising crossing of {level:.3f} V after {after * 1e9:.2f} ns")
    i = index[0]
    return times[i] + (level - values[i]) * (times[i + 1] - times[i]) / (values[i + 1] - values[i])


def readings(table):
    """The pass's readings, det_out less det_ref averaged over each window, from the table of pass.txt."""
    if table.ndim != 2 or table.shape[1] != 10:
        raise ValueError("expected the 10 columns of pass.txt")
    times, reading = table[:, 0], table[:, 1] - table[:, 3]
    if times[-1] < window_end(READINGS - 1):
        raise ValueError(f"the run ends at {times[-1] * 1e9:.2f} ns, before the last reading")
    return [window_mean(times, reading, window_end(index) - AVERAGED_PERIODS / F0, window_end(index))
            for index in range(READINGS)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--load", choices=sorted(LOADS), default="grounded",
                        help="the port's load in the pass; the AC phases are always the 50 ohm ports' Sdd21")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))

    simulate(folder, "ac", ac_deck(folder))
    noise = output_noise(folder / "ac.log")
    ac_phases = [math.degrees(np.angle(rf.sdd21(rf.read_sweep(folder / f"sp_{code}"), F0))) for code in CODES]

    stop = pass_stop(READINGS)
    simulate(folder, "pass", transient_deck(folder, stop, load=args.load))
    table = np.loadtxt(folder / "pass.txt")
    times, clock, line, done = table[:, 0], table[:, 5], table[:, 7], table[:, 9]
    sequence = readings(table)

    rows = []
    for index, value in enumerate(sequence):
        end = window_end(index)
        kind = index if index < 2 else 2 + (index - 2) % 5
        state = 0 if index < 2 else CODES[(index - 2) // 5]
        rows.append((index, state, kind, end - AVERAGED_PERIODS / F0, end, value))
    dark, references, states = testmode.split_pass(sequence)

    # the datasheet's plot of the pass
    np.savetxt(folder / "readings.txt", rows, fmt=["%d", "%d", "%d", "%.6e", "%.6e", "%.9e"],
               header="index state kind start_s end_s reading_v")

    print("reading  state  kind  value_mv")
    for index, state, kind, _, _, value in rows:
        print(f"{index:7d} {state:6d} {kind:5d} {1000 * value:9.4f}")
    print(f"dark_mv = {1000 * dark:.4f}")
    smallest = min(sequence[1:]) - dark
    print(f"smallest_above_dark_mv = {1000 * smallest:.4f}")
    # an estimate from .noise at the operating point, since the devices are silent in the transient
    print(f"output_noise_uv = {1e6 * noise:.3f}")
    print(f"noise_ratio = {smallest / noise:.2f}")
    print(f"ref_i_above_dark_mv = {1000 * (float(np.min(states[:, 1])) - dark):.4f}")

    edge = PASS_EDGE_S + PERIOD_S
    latency = crossing(times, line, vdd / 2, edge) - crossing(times, clock, vdd / 2, edge - 0.2e-9)
    print(f"clock_to_gate_ns = {latency * 1e9:.4f}")
    end_of_pass = PASS_EDGE_S + PERIOD_S * READINGS + 0.3e-9
    print(f"done_at_end = {int(window_mean(times, done, end_of_pass, end_of_pass + 0.4e-9) > vdd / 2)}")

    recovered, beta = testmode.recover(dark, references, states)
    np.savetxt(folder / "phases.txt", np.column_stack([CODES, recovered, ac_phases]), fmt=["%d", "%.4f", "%.4f"],
               header="state recovered_deg ac_deg")
    for code, found, expected in zip(CODES, recovered, ac_phases):
        print(f"state {code:2d}: recovered {found:8.2f} deg, ac {expected:8.2f} deg")
    print(f"reference_angle_deg = {beta:.3f}")
    # the detector's law as the pass measures it, and the recovery that assumes a square law
    law = testmode.fit_law(dark, references, states)
    print(f"pass_law_pct = {testmode.law_departure_pct(dark, states, law):.3f}")
    square, _ = testmode.recover(dark, references, states, law=False)
    print(f"phase_error_square_law_rms_deg = {testmode.error_rms(square, ac_phases):.4f}")
    print(f"phase_error_rms_deg = {testmode.error_rms(recovered, ac_phases):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
