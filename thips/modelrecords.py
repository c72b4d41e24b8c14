"""Records that use the Verilog-A model: input P1dB and output IP3 of the 32 states at the five
corners, RMS phase and gain error from 17 to 22 GHz, and a test-mode pass at stride 0 at tt.

Reads the cards and runs that `signoff sim records/path.toml model` leaves in one folder a corner
(make model-records runs both).

python3 -m thips.modelrecords RUNS --out records --plots doc
"""

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from thips import codetable, model, modelfit, p1db, rf, spice, testbench, testmode

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "thips.osdi"
F0 = 19.5e9
CORNERS = ("tt", "ss_cold", "ss_hot", "ss_hot_fastrc", "ff_cold")
LABEL = "from the Verilog-A model (model/thips.va), parameters from block runs of the extracted vga_core and the schematic blocks"

# input power stepped through 12 RF periods a level, each measured over its last 4
POWERS_DBM = (-30.0,) + tuple(float(power) for power in range(-10, 15))
PERIODS_PER_STEP = 12
MEASURED_PERIODS = 4
# two tones 390 MHz apart about 19.5 GHz, -15 dBm available each, measured over two beat periods
# after 1 ns; every tone and third-order product is a whole number of half beats
SPACING = F0 / 50
TONE_DBM = -15.0
TONE_SETTLE_S = 1e-9
TONE_WINDOW_S = 2 / SPACING
STEP_S = 1e-12


def read_vdd(folder):
    found = re.search(r"^\.param vdd=([0-9.eE+-]+)", (folder / "header.spice").read_text(), re.M)
    if not found:
        raise ValueError(f"{folder}: no vdd in header.spice")
    return float(found[1])


def cards(folder):
    """{frequency: card} of one corner's run."""
    found = {}
    for path in sorted(folder.resolve().glob("card_*ghz.lib")):
        found[float(path.name[5:-7]) * 1e9] = path
    if not found:
        raise FileNotFoundError(f"{folder}: no model cards")
    return found


def head(title, card, vdd, gate_sources=True):
    sources = f".include {ROOT / 'benches' / 'gate_sources.sp'}" if gate_sources else ""
    return f"""THIPS model record: {title}
.include {card}
.param vdd={vdd}
{sources}
vdd vdd 0 {{vdd}}
vss vss 0 0
rdo det_out 0 1meg
rdr det_ref 0 1meg
nmodel rfin_p rfin_n rfout_p rfout_n
+ {model.GATES}
+ det_out det_ref vdd vss {model.CARD}
"""


def frequency_deck(card, vdd, frequency):
    control = model.sp_control(frequency).replace(".control", f".control\npre_osdi {OSDI}", 1)
    return f"""{head(f'the 32 states at {frequency / 1e9:.2f} GHz', card, vdd)}
{model.PORTS}
{control}.end
"""


def word_alters(code_word, vdd):
    return "\n".join(f"  alter vg{k} dc = {vdd * (code_word >> k & 1):g}" for k in range(codetable.LINES))


def envelope():
    """PWL of the open-circuit differential amplitude, one level a step."""
    step = PERIODS_PER_STEP / F0
    points = []
    for index, power in enumerate(POWERS_DBM):
        level = p1db.open_circuit_amplitude(power)
        points += [(index * step + (1e-12 if index else 0.0), level), ((index + 1) * step, level)]
    return points


def linearity_deck(card, vdd, code_words):
    stop_steps = len(POWERS_DBM) * PERIODS_PER_STEP / F0
    stop_tones = TONE_SETTLE_S + TONE_WINDOW_S
    tone = p1db.open_circuit_amplitude(TONE_DBM) / 2
    pwl = " ".join(f"{t:.6e} {v:.6e}" for t, v in envelope())
    runs = []
    for code, code_word in enumerate(code_words):
        runs.append(f"""{word_alters(code_word, vdd)}
  alter vsteps dc = 1
  alter vtones dc = 0
  tran {STEP_S:g} {stop_steps:.6e} 0 {STEP_S:g}
  wrdata steps_{code}.txt v(src_p,src_n) v(rfout_p,rfout_n)
  destroy all
  alter vsteps dc = 0
  alter vtones dc = 1
  tran {STEP_S:g} {stop_tones:.6e} 0 {STEP_S:g}
  wrdata tones_{code}.txt v(src_p,src_n) v(rfout_p,rfout_n)
  destroy all""")
    body = "\n".join(runs)
    return f"""{head('stepped power and two tones in each state', card, vdd)}
* stepped 19.5 GHz tone, or two tones {SPACING / 1e6:g} MHz apart, 50 ohm each side
venv env 0 pwl({pwl})
vsteps steps 0 1
vtones tones 0 0
bsrc_p src_p 0 v = v(steps) * 0.5 * v(env) * sin(2 * pi * {F0:g} * time) + v(tones) * {tone:.6e} * (sin(2 * pi * {F0 - SPACING / 2:g} * time) + sin(2 * pi * {F0 + SPACING / 2:g} * time))
bsrc_n src_n 0 v = -v(steps) * 0.5 * v(env) * sin(2 * pi * {F0:g} * time) - v(tones) * {tone:.6e} * (sin(2 * pi * {F0 - SPACING / 2:g} * time) + sin(2 * pi * {F0 + SPACING / 2:g} * time))
rsrc_p src_p rfin_p 50
rsrc_n src_n rfin_n 50
rout_p rfout_p 0 50
rout_n rfout_n 0 50
.control
pre_osdi {OSDI}
option method=trap reltol=1e-4
{body}
.endc
.end
"""


def spectrum_line(times, values, frequency, start, stop):
    """Amplitude of one frequency over [start, stop], a whole number of its periods and of the window's."""
    grid = np.linspace(start, stop, int(round((stop - start) * 64 * F0)), endpoint=False)
    resampled = np.interp(grid, times, values)
    return 2 * abs(np.mean(resampled * np.exp(-2j * np.pi * frequency * grid)))


def output_ip3(path):
    """(OIP3 dBm, gain dB) from a two-tone run: power into the 100 ohm differential load."""
    table = np.loadtxt(path)
    times, outputs = table[:, 0], table[:, 3]
    start, stop = TONE_SETTLE_S, TONE_SETTLE_S + TONE_WINDOW_S
    if times[-1] < stop * (1 - 1e-6):
        raise ValueError(f"{path}: the run ends before the window")
    fundamental = [spectrum_line(times, outputs, F0 + sign * SPACING / 2, start, stop) for sign in (-1, 1)]
    products = [spectrum_line(times, outputs, F0 + sign * 3 * SPACING / 2, start, stop) for sign in (-1, 1)]
    if min(products) < 1e-7 * max(fundamental):
        raise ValueError(f"{path}: no third-order product above the numerical floor")
    power = 10 * math.log10(np.mean(np.square(fundamental)) / (2 * 100) / 1e-3)
    product = 10 * math.log10(np.mean(np.square(products)) / (2 * 100) / 1e-3)
    gain = power - TONE_DBM
    return power + (power - product) / 2, gain


def input_p1db(path):
    table = np.loadtxt(path)
    gains = p1db.gains_db(table[:, 0], table[:, 1], table[:, 3], F0, PERIODS_PER_STEP / F0, len(POWERS_DBM), MEASURED_PERIODS)
    # gain against the EMF, less 6.02 dB, is the transducer gain into a matched 100 ohm
    power, reached = p1db.compression_point(POWERS_DBM, gains)
    return power, reached, gains[0] + 20 * math.log10(2)


def pass_deck(card, vdd, stop):
    amplitude = p1db.open_circuit_amplitude(testbench.INPUT_DBM) / 2
    return f"""{head('one test-mode pass at stride 0', card, vdd, gate_sources=False)}
{testbench.cosim()}
{testbench.pass_sources(amplitude, 0)}
.option {p1db.METHOD}
.save v(det_out) v(det_ref)
.tran 2p {stop:.4e} 0 {p1db.MAX_STEP_S * 1e12:g}p
.control
pre_osdi {OSDI}
run
wrdata pass.txt v(det_out) v(det_ref)
.endc
.end
"""


def testmode_pass(folder, card, vdd):
    """Phases recovered from one pass of all 32 states, with the readings."""
    readings_count = 2 + 5 * codetable.STATES
    stop = testbench.pass_stop(readings_count)
    spice.simulate(folder, "pass", pass_deck(card, vdd, stop), "model records")
    table = np.loadtxt(folder / "pass.txt")
    times, reading = table[:, 0], table[:, 1] - table[:, 3]
    sequence = []
    for index in range(readings_count):
        end = testbench.window_end(index)
        sequence.append(testbench.window_mean(times, reading, end - testbench.AVERAGED_PERIODS / F0, end))
    dark, references, states = testmode.split_pass(sequence)
    recovered, beta = testmode.recover(dark, references, states)
    return recovered, beta, sequence


def ac_phases(folder):
    return np.degrees(np.angle(model.states(folder, "")))


def figures_of(log):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (-?[0-9.]+(?:e[-+]?\d+)?)$", log.read_text(), re.M)}


def write_csv(path, generated, label, header, rows):
    lines = [f"# {generated}", f"# {label}", ",".join(header)]
    lines += [",".join(value if isinstance(value, str) else f"{value:.4f}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("runs", type=Path, help="the model bench's folder, one subfolder a corner")
    parser.add_argument("--out", type=Path, default=ROOT / "records")
    parser.add_argument("--plots", type=Path, default=ROOT / "doc")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "model_records" / "decks")
    parser.add_argument("--commit", required=True, help="the commit that the records are made at, which they name")
    args = parser.parse_args(argv)
    generated = f"generated by make model-records (thips/modelrecords.py) at commit {args.commit}"
    # one thread a run, as signoff's start-up file has it
    args.work.mkdir(parents=True, exist_ok=True)
    (args.work / ".spiceinit").write_text("set num_threads=1\n")
    os.environ["SPICE_USERINIT_DIR"] = str(args.work.resolve())
    code_words = [int(line.split()[1], 16) for line in (ROOT / "build" / "ctrl" / "words.txt").read_text().split("\n") if line.strip()]
    if len(code_words) != codetable.STATES:
        raise SystemExit("model records: build/ctrl/words.txt does not hold 32 words")

    corners, frequency_rows, linearity_rows, timing = {}, [], [], {}
    for corner in CORNERS:
        folder = args.runs / corner
        corners[corner] = figures_of(folder / "command.log")
        found, vdd = cards(folder), read_vdd(folder)
        work = args.work / corner
        work.mkdir(parents=True, exist_ok=True)

        started = time.monotonic()
        for frequency, card in found.items():
            sweep = work / f"{frequency / 1e9:.2f}ghz"
            sweep.mkdir(exist_ok=True)
            spice.simulate(sweep, "states", frequency_deck(card, vdd, frequency), "model records")
            networks = [rf.read_sweep(sweep / f"sp_{code}") for code in range(codetable.STATES)]
            summary = rf.summary([rf.sdd21(network, frequency) for network in networks])
            frequency_rows.append((corner, frequency / 1e9, summary["phase_rms_deg"], summary["gain_rms_db"], summary["gain_mean_db"]))
        timing[f"frequency sweep at {corner}"] = time.monotonic() - started

        started = time.monotonic()
        card = found[min(found, key=lambda f: abs(f - F0))]
        spice.simulate(work, "linearity", linearity_deck(card, vdd, code_words), "model records")
        for code in range(codetable.STATES):
            power, reached, gain = input_p1db(work / f"steps_{code}.txt")
            oip3, tone_gain = output_ip3(work / f"tones_{code}.txt")
            linearity_rows.append((corner, str(code), gain, power, str(int(reached)), oip3, oip3 - tone_gain))
        timing[f"P1dB and IP3 at {corner}"] = time.monotonic() - started

    started = time.monotonic()
    work = args.work / "pass"
    work.mkdir(parents=True, exist_ok=True)
    card = cards(args.runs / "tt")
    card = card[min(card, key=lambda f: abs(f - F0))]
    recovered, beta, sequence = testmode_pass(work, card, read_vdd(args.runs / "tt"))
    model_ac = ac_phases(args.runs / "tt" / "model")
    transistor_ac = ac_phases(args.runs / "tt" / "transistors")
    against_model = testmode.centred(rf.wrap(recovered - model_ac))
    against_transistors = testmode.centred(rf.wrap(recovered - transistor_ac))
    timing["test-mode pass at tt"] = time.monotonic() - started

    args.out.mkdir(parents=True, exist_ok=True)
    write_csv(args.out / "model_frequency.csv", generated, f"RMS phase and gain error of the 32 states, {LABEL}",
              ["corner", "frequency_ghz", "phase_rms_deg", "gain_rms_db", "gain_mean_db"], frequency_rows)
    write_csv(args.out / "model_linearity.csv", generated, f"input P1dB and output IP3 of each state at 19.5 GHz, {LABEL}; "
              f"P1dB from {PERIODS_PER_STEP}-period steps of 1 dB, IP3 from two tones {SPACING / 1e6:g} MHz apart at {TONE_DBM:g} dBm each",
              ["corner", "code", "gain_db", "input_p1db_dbm", "p1db_reached", "output_ip3_dbm", "input_ip3_dbm"], linearity_rows)
    write_csv(args.out / "model_testmode.csv", generated, f"one test-mode pass at stride 0, -20 dBm, tt, {LABEL}; "
              f"angle between the references {beta:.2f} deg",
              ["state", "recovered_deg", "model_ac_deg", "transistor_ac_deg", "error_against_model_deg", "error_against_transistors_deg"],
              [(str(code), recovered[code], model_ac[code], transistor_ac[code], against_model[code], against_transistors[code])
               for code in range(codetable.STATES)])
    keys = ("model_phase_rms_deg", "transistor_phase_rms_deg", "phase_rms_delta_deg", "model_gain_rms_db", "transistor_gain_rms_db",
            "model_gain_mean_db", "transistor_gain_mean_db", "state_phase_offset_deg", "weight_error_pct",
            "buffer_v1db_i_mv", "detector_gain_per_v", "detector_knee_mv", "detector_order")
    write_csv(args.out / "model_corners.csv", generated, f"the model bench at each corner at 19.5 GHz: the model against the transistors, {LABEL}",
              ["corner", *keys], [(corner, *(corners[corner][key] for key in keys)) for corner in CORNERS])

    summary = [f"# {generated}", f"# {LABEL}", "# run times (s) of make model-records after the model bench"]
    summary += [f"{name}: {seconds:.0f}" for name, seconds in timing.items()]
    lowest = min(linearity_rows, key=lambda row: row[3])
    summary += [f"lowest input P1dB: {lowest[3]:.2f} dBm at {lowest[0]}, code {lowest[1]}",
                f"test-mode pass: recovered phase error {rf.rms(against_model):.3f} deg RMS against the model's AC phases, "
                f"{rf.rms(against_transistors):.3f} deg RMS against the transistors' AC phases"]
    (args.out / "model_records.txt").write_text("\n".join(summary) + "\n")
    print("\n".join(summary))
    plot(args.plots, frequency_rows, linearity_rows, against_model, against_transistors)
    return 0


def plot(folder, frequency_rows, linearity_rows, against_model, against_transistors):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.2), dpi=80)
    for corner in CORNERS:
        rows = [row for row in frequency_rows if row[0] == corner]
        axes[0].plot([row[1] for row in rows], [row[2] for row in rows], marker=".", label=corner)
        axes[1].plot([row[1] for row in rows], [row[3] for row in rows], marker=".", label=corner)
    axes[0].set_ylabel("RMS phase error (deg)")
    axes[1].set_ylabel("RMS gain error (dB)")
    finish(figure, axes, "frequency (GHz)", "32 states from 17 to 22 GHz, from the Verilog-A model", folder / "model_frequency.png")

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.2), dpi=80)
    for corner in CORNERS:
        rows = [row for row in linearity_rows if row[0] == corner]
        axes[0].plot([int(row[1]) for row in rows], [row[3] for row in rows], marker=".", label=corner)
        axes[1].plot([int(row[1]) for row in rows], [row[5] for row in rows], marker=".", label=corner)
    axes[0].set_ylabel("input P1dB (dBm)")
    axes[1].set_ylabel("output IP3 (dBm)")
    finish(figure, axes, "code", "P1dB and output IP3 at 19.5 GHz, from the Verilog-A model", folder / "model_linearity.png")

    figure, axes = plt.subplots(1, 1, figsize=(5, 3.2), dpi=80)
    axes.plot(against_model, marker=".", label="against the model's AC phase")
    axes.plot(against_transistors, marker=".", label="against the transistors' AC phase")
    axes.set_ylabel("recovered phase error (deg)")
    finish(figure, [axes], "state", "test-mode pass at stride 0, tt, -20 dBm, from the Verilog-A model", folder / "model_testmode.png")


def finish(figure, axes, xlabel, title, path):
    for axis in axes:
        axis.set_xlabel(xlabel)
        axis.grid(True, alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    sys.exit(main())
