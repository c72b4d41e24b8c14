"""The model bench: block runs for the Verilog-A model's parameters, then the model and the
transistors over the 32 states at 19.5 GHz.

Runs from the project's root as a signoff command bench, in $SIGNOFF_DIR, with the corner's
$SIGNOFF_HEADER and the cells of $SIGNOFF_NETLIST.

python3 -m thips.model                                block runs, card, model and transistors at 19.5 GHz
python3 -m thips.model --frequencies 17e9:22e9:11     the same, with a card at each frequency (records/path.toml)
python3 -m thips.model --no-transistors               the cards alone
"""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from thips import codetable, modelfit, p1db, rf, spice

ROOT = Path(__file__).resolve().parent.parent
F0 = 19.5e9
CARD = "thips_card"

GATES = " ".join(f"g{k}" for k in range(codetable.LINES))
GATES_I = " ".join(f"gi{k}" for k in range(codetable.LINES))
GATES_Q = " ".join(f"gq{k}" for k in range(codetable.LINES))

# the blocks of cells/thips.sp at the top level, with 0 V probes on the buffer drains and
# between the arrays and outp, outn; the supply node is not called vdd, since ngspice
# takes a node of an instance line with more than 100 nodes for the .param of that name
PATH = f"""vsupply supply 0 {{vdd}}
vss vss 0 0
xqaf rfin_p rfin_n ip in qp qn vbuf vss qaf
xbuffer_i ip in bip bin vss buffer
xbuffer_q qp qn bqp bqn vss buffer
vbip bip dip 0
vbin bin din 0
vbqp bqp dqp 0
vbqn bqn dqn 0
xcore dip din dqp dqn corep coren
+ {GATES_I}
+ {GATES_Q}
+ vss vga_core
vcorep corep outp 0
vcoren coren outn 0
xload outp outn rfout_p rfout_n supply load
xbias vbuf vdet supply vss bias
xdetector outp outn vdet det_en det_out det_ref supply vss detector
xdrivers {GATES} test
+ {GATES_I}
+ {GATES_Q}
+ det_en supply vss drivers
* normal mode: test low, the detector off
vtest test 0 0
* det_en starts at its level. From zero it passes mid-rail in Newton's first
* steps, the npn13G2 self-heating reads NaN and the operating point falls back
* to gmin stepping, even at tt. Above about 65 C they read NaN at any det_en,
* so the hot corners still need gmin stepping.
.nodeset v(det_en)=0
rdo det_out 0 1meg
rdr det_ref 0 1meg
"""


def includes():
    return "\n".join([
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
    ])


def sweep(frequencies):
    low, high, count = frequencies
    return f"ac lin {count} {low:g} {high:g}"


def levels(word_value, vdd):
    return "\n".join(f"alter vg{k} dc = {vdd * (word_value >> k & 1):g}" for k in range(codetable.LINES))


def path_deck(vdd, frequencies):
    """The signal path from 50 ohm sources to 50 ohm loads, for each word of modelfit.probe_words.

    Every word is driven from the input; the dark word also from the output, for the
    arrays' output admittance.
    """
    vectors = " ".join(modelfit.PATH_VECTORS)
    runs = []
    for name, word_value in modelfit.probe_words():
        runs.append(f"""* {name}
{levels(word_value, vdd)}
op""")
        if name == "dark":
            runs.append("""let output_dc = v(outp)
echo "output_dc $&output_dc" > dark_op.txt""")
        runs.append(f"""{sweep(frequencies)}
wrdata path_{name}.txt {vectors}""")
        if name == "dark":
            runs.append(f"""alter @vsrcp[acmag] = 0
alter @vsrcn[acmag] = 0
alter @vlp[acmag] = 0.5
alter @vln[acmag] = 0.5
{sweep(frequencies)}
wrdata back_dark.txt {vectors}
alter @vsrcp[acmag] = 0.5
alter @vsrcn[acmag] = 0.5
alter @vlp[acmag] = 0
alter @vln[acmag] = 0""")
        runs.append("destroy all")
    body = "\n".join(runs)
    return f"""THIPS model: the signal path for each probe word
{includes()}
.include {ROOT / 'benches' / 'gate_sources.sp'}
{PATH}
* 1 V differential EMF from 50 ohm each side, 50 ohm loads driven for the backward run
vsrcp srcp 0 dc 0 ac 0.5
vsrcn srcn 0 dc 0 ac 0.5 180
rsrcp srcp rfin_p 50
rsrcn srcn rfin_n 50
vlp lp 0 dc 0 ac 0
vln ln 0 dc 0 ac 0 180
rlp lp rfout_p 50
rln ln rfout_n 50

.control
set wr_singlescale
set wr_vecnames
save {vectors}
{body}
.endc
.end
"""


# The path's compression: a 19.5 GHz tone stepped in power through the blocks of the path
# deck in one state, each step of 16 periods measured over its last 4. The model lays it on
# the buffers, as the gate amplitude at which the path is 1 dB compressed.
COMPRESSION_POWERS_DBM = (-30.0, -4.0, 0.0, 2.0, 4.0, 6.0, 8.0, 10.0, 12.0, 14.0)
COMPRESSION_CODE = 4
COMPRESSION_SETTLE_S = 1.5e-9
COMPRESSION_STEP_S = 16 / F0
COMPRESSION_PERIODS = 4


def compression_deck(vdd):
    sweep = (COMPRESSION_STEP_S, COMPRESSION_POWERS_DBM, COMPRESSION_SETTLE_S)
    _, time = p1db.schedule(*sweep)
    return f"""THIPS model: the path's compression at 19.5 GHz in state {COMPRESSION_CODE}
{includes()}
.include {ROOT / 'benches' / 'gate_sources.sp'}
{PATH}
{p1db.stepped_source(p1db.envelope(*sweep))}
* the p1db bench's integration settings
.option {p1db.METHOD}
.control
{levels(codetable.code_word(COMPRESSION_CODE), vdd)}
save v(src_p) v(src_n) v(rfout_p) v(rfout_n)
tran 2p {time * 1e9 + 0.05:.4f}n 0 {p1db.MAX_STEP_S * 1e12:g}p
wrdata compression.txt v(src_p,src_n) v(rfout_p,rfout_n)
.endc
.end
"""


# peak differential amplitudes at the detector's input: the test-mode readings at -20 dBm
# lie between 1 and 10 mV; each is held long enough to settle and be averaged
DETECTOR_LEVELS_V = (0.0, 1e-3, 2e-3, 3.5e-3, 5e-3, 7e-3, 9.6e-3, 12e-3)
DETECTOR_START_S = 3e-9
DETECTOR_HOLD_S = 1.8e-9
DETECTOR_PERIODS = 10
DETECTOR_GUARD_S = 50e-12
DETECTOR_STEP_S = 0.5e-12


def detector_schedule():
    """(start, stop, level) of each held amplitude; the run ends back at zero for the settling."""
    segments, time = [(0.0, DETECTOR_START_S, 0.0)], DETECTOR_START_S
    for level in DETECTOR_LEVELS_V[1:] + (0.0,):
        segments.append((time, time + DETECTOR_HOLD_S, level))
        time += DETECTOR_HOLD_S
    return segments


def detector_deck(output_dc):
    segments = detector_schedule()
    points = []
    for start, stop, level in segments:
        points += [f"{start + (20e-12 if start else 0):.6e} {level:.6e}", f"{stop:.6e} {level:.6e}"]
    end = segments[-1][1]
    return f"""THIPS model: the detector alone, its reading against the amplitude at 19.5 GHz
{includes()}
vsupply supply 0 {{vdd}}
xbias vbuf vdet supply 0 bias

* the core outputs at their operating point, 30 ohm each side
vamp amp 0 pwl({" ".join(points)})
brf rf 0 v = v(amp) * sin(2 * pi * {F0:g} * time)
bp sp 0 v = {output_dc:.6f} + v(rf) / 2
bn sn 0 v = {output_dc:.6f} - v(rf) / 2
rp sp inp 30
rn sn inn 30
* en tied to the supply, as in test mode
xdet inp inn vdet supply out ref supply 0 detector
cout out 0 20f
cref ref 0 20f

.control
set wr_singlescale
set wr_vecnames
op
tf v(out) vamp
let r_out = output_impedance_at_v(out)
echo "r_out $&r_out" > detector_op.txt
tf v(ref) vamp
let r_ref = output_impedance_at_v(ref)
echo "r_ref $&r_ref" >> detector_op.txt
* trap at 0.5 ps, as the detector bench, for the tuned stages' gain
option method=trap
save v(inp) v(inn) v(out) v(ref)
tran {DETECTOR_STEP_S:g} {end:.6e} 0 {DETECTOR_STEP_S:g}
wrdata detector.txt v(inp) v(inn) v(out) v(ref)
.endc
.end
"""


def sp_control(frequency=F0):
    """The 32 states by .sp at one frequency, with the built words at the gate sources."""
    return f""".control
{spice.word_sweep(range(codetable.STATES), frequency)}
.endc
"""


def sp_deck(title, dut, extra=""):
    """The 32 states at 19.5 GHz, at the drivers' inputs or at the model's gate inputs."""
    return f"""THIPS model: {title}
{includes()}
{extra}
.include {ROOT / 'benches' / 'gate_sources.sp'}
vdd vdd 0 {{vdd}}
vss vss 0 0
{spice.PORTS}
rdo det_out 0 1meg
rdr det_ref 0 1meg
{dut}
{sp_control()}.end
"""


def transistor_deck():
    dut = f"""vtest test 0 0
.nodeset v(xdut.det_en)=0
xdut rfin_p rfin_n rfout_p rfout_n
+ {GATES}
+ det_out det_ref test vdd vss thips"""
    return sp_deck("the transistors over the 32 states", dut, f".include {ROOT / 'cells' / 'thips.sp'}")


def model_deck(card_path):
    dut = f"""nmodel rfin_p rfin_n rfout_p rfout_n
+ {GATES}
+ det_out det_ref vdd vss {CARD}"""
    return sp_deck("the Verilog-A model over the 32 states", dut, f".include {card_path}")


def read_echo(path, names):
    """Values that a deck wrote with echo, 'name value' a line."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: not written")
    found = {}
    for line in path.read_text().splitlines():
        parts = line.split()
        if len(parts) == 2:
            found[parts[0]] = float(parts[1])
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise ValueError(f"{path}: no finite {', '.join(missing)}")
    return found


def read_columns(path, names):
    """Real vectors of a wrdata file written with wr_singlescale and wr_vecnames: (scale, {name: values})."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: no table")
    lines = path.read_text().splitlines()
    header = lines[0].split() if lines else []
    if [word.lower() for word in header[1:]] != [name.lower() for name in names]:
        raise ValueError(f"{path}: columns {header} are not {names}")
    table = np.atleast_2d(np.loadtxt(lines[1:]))
    if table.shape[1] != len(names) + 1 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: expected {len(names) + 1} finite columns")
    return table[:, 0], {name: table[:, k + 1] for k, name in enumerate(names)}


def compression_parameters(folder, parameters, index):
    """The gate amplitudes of the model's 1 dB point, from the path's compression against the EMF."""
    table = np.loadtxt(folder / "compression.txt")
    if table.ndim != 2 or table.shape[1] != 4:
        raise ValueError(f"{folder / 'compression.txt'}: expected 4 columns")
    gains = list(p1db.gains_db(table[:, 0], table[:, 1], table[:, 3], F0, COMPRESSION_STEP_S,
                               len(COMPRESSION_POWERS_DBM), COMPRESSION_PERIODS, settle=COMPRESSION_SETTLE_S))
    power, reached = p1db.compression_point(COMPRESSION_POWERS_DBM, gains)
    if not reached:
        raise ValueError(f"the path is not 1 dB compressed at {power:g} dBm")
    v_in = abs(1 / (1 + 2 * modelfit.PORT_OHM * parameters["y_in"][index])) * p1db.open_circuit_amplitude(power)
    return {"path_p1db_dbm": power, "path_gains_db": gains,
            **{f"v1db_{array}": abs(parameters[f"h_{array}"][index]) * v_in for array in modelfit.ARRAYS}}


def detector_parameters(folder):
    times, columns = read_columns(folder / "detector.txt", ["v(inp)", "v(inn)", "v(out)", "v(ref)"])
    inputs = columns["v(inp)"] - columns["v(inn)"]
    reading = columns["v(out)"] - columns["v(ref)"]
    segments = detector_schedule()
    window = DETECTOR_PERIODS / F0
    amplitudes, readings, references = [], [], []
    for start, stop, level in segments[:-1]:
        end = stop - DETECTOR_GUARD_S
        amplitudes.append(p1db.tone(times, inputs, F0, end - window, DETECTOR_PERIODS) if level else 0.0)
        readings.append(window_mean(times, reading, end - window, end))
        references.append(window_mean(times, columns["v(ref)"], end - window, end))
    dark, gain, knee, order = modelfit.detector_law(amplitudes, readings)
    start, stop, _ = segments[-1]
    settle = modelfit.settle_time(times, reading, start, stop - DETECTOR_GUARD_S, 1 / F0)
    resistances = read_echo(folder / "detector_op.txt", ["r_out", "r_ref"])
    return {"det_ref_v": references[0], "det_dark_v": dark, "det_gain": gain, "det_knee_v": knee, "det_order": order,
            "det_tau": settle / modelfit.TWO_POLE_SETTLE, "det_r_out": resistances["r_out"], "det_r_ref": resistances["r_ref"],
            "det_settle_s": settle, "det_amplitudes": amplitudes, "det_readings": readings}


def window_mean(times, values, start, stop):
    inside = (times > start) & (times < stop)
    grid = np.concatenate([[start], times[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, times, values), grid) / (stop - start))


def path_parameters(folder):
    """Network, chain and weights at each frequency of the path deck's sweep."""
    def signals(name):
        frequencies, vectors = modelfit.read_table(folder / f"{name}.txt", modelfit.PATH_VECTORS)
        return frequencies, modelfit.path_signals(vectors)

    frequencies, dark = signals("path_dark")
    runs = {"dark": dark}
    for name, _ in modelfit.probe_words()[1:]:
        found, runs[name] = signals(f"path_{name}")
        if not np.allclose(found, frequencies):
            raise ValueError(f"path_{name}: frequencies differ from the dark word's")
    parameters = modelfit.network(dark, signals("back_dark")[1])
    parameters["weights"] = modelfit.weights(runs, parameters["y_array"])
    parameters["output_dc"] = read_echo(folder / "dark_op.txt", ["output_dc"])["output_dc"]
    return frequencies, parameters


def simulate(folder, name, text):
    return spice.simulate(folder, name, text, "model")


def states(folder, prefix):
    """Sdd21 of the 32 states from the sp files of one deck."""
    networks = [rf.read_sweep(folder / f"{prefix}sp_{code}") for code in range(codetable.STATES)]
    return np.array([rf.sdd21(network, F0) for network in networks])


def parse_frequencies(text):
    low, high, count = text.split(":")
    return float(low), float(high), int(count)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--frequencies", type=parse_frequencies, default=(F0, F0, 1),
                        help="low:high:count of the path deck's sweep; a card is written for each")
    parser.add_argument("--no-transistors", action="store_true", help="cards only, no comparison")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))

    # The compression transient, the longest block run, and the whole transistor circuit
    # need nothing from the other runs, so they run beside the path and detector runs,
    # each ngspice on one thread.
    (folder / "model").mkdir(exist_ok=True)
    (folder / "transistors").mkdir(exist_ok=True)
    with ThreadPoolExecutor(max_workers=3) as pool:
        compression = pool.submit(simulate, folder, "compression", compression_deck(vdd))
        transistors = None if args.no_transistors else pool.submit(
            simulate, folder / "transistors", "transistors", transistor_deck())
        simulate(folder, "path", path_deck(vdd, args.frequencies))
        frequencies, parameters = path_parameters(folder)
        at = int(np.argmin(np.abs(frequencies - F0)))
        if abs(frequencies[at] - F0) > 1e3:
            raise SystemExit(f"model: the sweep misses {F0 / 1e9:g} GHz")
        simulate(folder, "detector", detector_deck(parameters["output_dc"]))
        parameters.update(detector_parameters(folder))
        compression.result()
        parameters.update(compression_parameters(folder, parameters, at))
        if transistors is not None:
            transistors.result()

    cards = []
    for index, frequency in enumerate(frequencies):
        path = folder / f"card_{frequency / 1e9:.2f}ghz.lib"
        path.write_text(modelfit.card(CARD, frequency, parameters, index))
        cards.append(path)
    card_f0 = cards[at]
    report_parameters(parameters, at)
    print(f"weight_error_pct = {modelfit.weight_error_pct(parameters['weights'], at):.4f}")
    if args.no_transistors:
        return 0

    simulate(folder / "model", "model", model_deck(card_f0))
    model = states(folder / "model", "")
    transistors = states(folder / "transistors", "")
    report_states(model, transistors)
    return 0


def report_parameters(parameters, index):
    def polar(value):
        return f"{abs(value):.4g} at {math.degrees(np.angle(value)):7.2f} deg"

    print("parameter                          value")
    for key in ("y_in", "h_i", "h_q", "gm_i", "gm_q", "y_array", "y_out", "y_couple", "y_pad", "y_dark"):
        print(f"{key:34s} {polar(parameters[key][index])}")
    for array in modelfit.ARRAYS:
        ratio, unit = modelfit.unit_weights(parameters["weights"], array, index)
        print(f"unit weight of array {array}             {polar(unit)}")
        print(f"half groups 0-7 of array {array} in units " + " ".join(f"{abs(r):.4f}" for r in ratio))
    h_i, h_q = parameters["h_i"][index], parameters["h_q"][index]
    print(f"qaf_quadrature_error_deg = {math.degrees(np.angle(h_q / h_i)) - 90 * codetable.Q_SENSE:.3f}")
    print(f"qaf_balance_db = {20 * math.log10(abs(h_q / h_i)):.3f}")
    for array in modelfit.ARRAYS:
        print(f"buffer_gm_{array}_ms = {1e3 * abs(parameters[f'gm_{array}'][index]):.3f}")
        print(f"buffer_v1db_{array}_mv = {1e3 * parameters[f'v1db_{array}']:.1f}")
    print(f"state {COMPRESSION_CODE}, gain against the EMF at each power: " + " ".join(f"{gain:.3f}" for gain in parameters["path_gains_db"]))
    print(f"path_input_p1db_dbm = {parameters['path_p1db_dbm']:.3f}")
    z_in = 1 / parameters["y_in"][index]
    print(f"input_resistance_ohm = {z_in.real:.2f}")
    print(f"input_reactance_ohm = {z_in.imag:.2f}")
    print(f"output_dc_v = {parameters['output_dc']:.4f}")
    print("detector: amplitude_mv reading_mv")
    for amplitude, reading in zip(parameters["det_amplitudes"], parameters["det_readings"]):
        print(f"  {1e3 * amplitude:8.3f} {1e3 * reading:9.4f}")
    print(f"detector_dark_mv = {1e3 * parameters['det_dark_v']:.4f}")
    print(f"detector_gain_per_v = {parameters['det_gain']:.3f}")
    print(f"detector_knee_mv = {1e3 * parameters['det_knee_v']:.3f}")
    print(f"detector_order = {parameters['det_order']:.2f}")
    print(f"detector_settle_ns = {1e9 * parameters['det_settle_s']:.3f}")


def comparison(model, transistors):
    """The model's figures and the transistors', the difference of their RMS phase errors, and the
    common rotation of the model's states against the transistors' with its spread."""
    model, transistors = np.asarray(model, dtype=complex), np.asarray(transistors, dtype=complex)
    if model.shape != (codetable.STATES,) or transistors.shape != model.shape:
        raise ValueError(f"expected {codetable.STATES} states of each")
    figures = {}
    for name, values in (("model", model), ("transistor", transistors)):
        for key, value in rf.summary(values).items():
            figures[f"{name}_{key}"] = value
    ratio = model / transistors
    offset = np.angle(np.mean(ratio / np.abs(ratio)))
    figures["state_phase_offset_deg"] = math.degrees(offset)
    figures["state_phase_spread_deg"] = float(np.max(np.abs(np.degrees(np.angle(ratio * np.exp(-1j * offset))))))
    figures["phase_rms_delta_deg"] = abs(figures["model_phase_rms_deg"] - figures["transistor_phase_rms_deg"])
    return figures


def report_states(model, transistors):
    figures = comparison(model, transistors)
    errors = {"model": rf.phase_errors(model), "transistor": rf.phase_errors(transistors)}
    print("code  model_deg  transistor_deg  difference_deg  model_db  transistor_db")
    for code in range(codetable.STATES):
        difference = math.degrees(np.angle(model[code] / transistors[code]))
        print(f"{code:4d} {errors['model'][code]:10.3f} {errors['transistor'][code]:15.3f} {difference:15.3f}"
              f" {20 * math.log10(abs(model[code])):9.3f} {20 * math.log10(abs(transistors[code])):14.3f}")
    for name in ("model", "transistor"):
        for key in ("phase_rms_deg", "gain_rms_db", "gain_mean_db"):
            print(f"{name}_{key} = {figures[f'{name}_{key}']:.4f}")
    for key in ("state_phase_offset_deg", "state_phase_spread_deg", "phase_rms_delta_deg"):
        print(f"{key} = {figures[key]:.4f}")


if __name__ == "__main__":
    sys.exit(main())
