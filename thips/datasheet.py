"""The datasheet's tables of electrical characteristics, from a sign-off run and the noise record.

python3 -m thips.datasheet RUN "RUN NAME" records/noise_figure.txt "NOISE NAME" doc/datasheet_figures.rst
python3 -m thips.datasheet --netlist FOLDER

RUN is a sign-off run folder of signoff/thips.toml (build/signoff/thips after make check). The
rows' limits come from signoff/thips.limits.toml and signoff/thips.toml; the figures from the
run's spec/values.csv and the testmode bench's logs, and the noise figures from the record of
make noise-figure. The output is an rst fragment that doc/datasheet.rst includes. The source of
each row is what its bench simulated in that run. --netlist prints that for a bench's run folder.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

from thips.curves import CORNERS

ROOT = Path(__file__).resolve().parent.parent

# (row, parameter, unit, digits): the summary table, in the datasheet's order; each row's
# source is read from the run folder of the bench behind its figure
SUMMARY = [
    ("phase_rms", "RMS phase error, 32 states, 19.5 GHz", "deg", 2),
    ("gain_rms", "RMS gain error, 32 states, 19.5 GHz", "dB", 3),
    ("mean_gain", "Mean gain (Sdd21), 32 states, 19.5 GHz", "dB", 2),
    ("s11", "Worst differential S11, 18 to 21 GHz, 32 states", "dB", 2),
    ("p1db", "Input P1dB, 19.5 GHz, states 0 and 4", "dBm", 2),
    ("power", "Supply power, normal mode, tt", "mW", 2),
    ("testmode_supply_current", "Supply current, test mode, tt", "mA", 2),
    ("noise", "Noise figure at 19.5 GHz, worst of 32 states", "dB", 2),
    ("mismatch", "Share of 40 mismatch samples at ss_cold with RMS phase error of 9 deg or less", "", 2),
    ("gain_spread", "Sigma of the mean gain, 40 mismatch samples at ss_cold", "dB", 2),
    ("testmode", "Test-mode phase at -20 dBm, 8 states, RMS error against the AC phase", "deg", 2),
    ("testmode_floating", "Test-mode phase as above, into a floating 100 ohm", "deg", 2),
    ("testmode_noise", "Smallest test-mode reading above dark over the detector output noise (1 Hz to 10 kHz)", "", 1),
    ("output_cm_conductance_open", "Net common-mode conductance of each output at its resonance, test high, port open", "mS", 2),
    ("output_ring_open", "Output ring 3 to 4 ns after a kick against the first ns, test high, port open", "%", 3),
    ("startup", "Bias within 1% of its final current after a supply ramp of 100 ns or 10 us", "ns", 0),
    ("path_current", "Path supply current through the load, idle", "mA", 2),
    ("vga_headroom", "Smallest saturation margin with the signal present, steering arrays", "mV", 1),
    ("vga_headroom_p1db", "Smallest saturation margin with the signal at -12 dBm, steering arrays", "mV", 1),
    ("qaf_quadrature", "QAF quadrature error, 19.5 GHz", "deg", 2),
    ("qaf_balance", "QAF I/Q balance, 19.5 GHz", "dB", 2),
    ("detector_floor", "Detector reading above dark for 2.41 mV peak differential", "mV", 2),
    ("detector_law", "Detector departure from square law at 19.3 mV peak differential", "%", 1),
    ("detector_settle", "Detector settling to 0.1% after a step of RF amplitude", "ns", 2),
    ("detector_current", "Detector supply current", "mA", 2),
    ("detector_rf_gain", "Detector RF gain to the pair's gates", "dB", 2),
    ("detector_law_hot", "Detector departure from square law at 19.3 mV, ff, 85 C, 1.26 V", "%", 1),
    ("detector_current_hot", "Detector supply current, ff, 85 C, 1.26 V", "mA", 2),
    ("detector_off_current", "Detector supply current with det_en low", "uA", 3),
    ("detector_start", "Detector current within 1% of its final value after det_en rises", "ns", 0),
    ("model_agreement", "Model against transistors, difference of RMS phase error, tt", "deg", 4),
]

# (row or testmode log key, parameter, digits, scale): the table by corner
BY_CORNER = [
    ("phase_rms", "RMS phase error, 32 states (deg)", 2),
    ("gain_rms", "RMS gain error, 32 states (dB)", 3),
    ("mean_gain", "Mean gain (dB)", 2),
    ("s11", "Worst S11, 18 to 21 GHz (dB)", 2),
    ("p1db", "Input P1dB, worse of states 0 and 4 (dBm)", 2),
    ("noise code 0", "Noise figure at 19.5 GHz, state 0 (dB)", 2),
    ("noise worst", "Noise figure at 19.5 GHz, worst state (dB)", 2),
    ("detector_floor", "Detector reading above dark for 2.41 mV (mV)", 2),
    ("detector_law", "Detector departure from square law at 19.3 mV (%)", 1),
    ("detector_settle", "Detector settling (ns)", 2),
    ("detector_current", "Detector supply current (mA)", 2),
    ("detector_rf_gain", "Detector RF gain to the pair's gates (dB)", 2),
    ("smallest_above_dark_mv", "Test mode: smallest reading above dark (mV)", 2),
    ("output_noise_uv", "Test mode: detector output noise, 1 Hz to 10 kHz (uV rms)", 1),
    ("testmode", "Test mode: recovered phase error (deg RMS)", 2),
    ("testmode_floating", "Test mode into a floating 100 ohm: recovered phase error (deg RMS)", 2),
    ("output_cm_conductance_open", "Test mode, port open: outputs' common-mode conductance (mS)", 2),
    ("clock_to_gate_ns", "Test mode: clock edge to gate word (ns)", 2),
]


def limits():
    """Each spec row's min, max and stretch flag, from the locked limits and the project's rows."""
    rows = {}
    for name in ("thips.limits.toml", "thips.toml"):
        for row in tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", []):
            rows[row["name"]] = row
    return rows


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    text = (f"{low:g} to {high:g}" if low is not None and high is not None
            else f"at least {low:g}" if low is not None else f"at most {high:g}")
    return f"stretch: {text}" if row.get("stretch") else text


def met(row, value):
    return (row.get("min") is None or value >= row["min"]) and (row.get("max") is None or value <= row["max"])


def run_values(run):
    """Values of each row by where, from the run's spec/values.csv."""
    table = {}
    path = Path(run) / "spec" / "values.csv"
    with path.open() as handle:
        for entry in csv.DictReader(handle):
            table.setdefault(entry["row"], {})[entry["where"]] = float(entry["value"])
    if not table:
        raise SystemExit(f"datasheet: no values in {path}")
    return table


def testmode_values(run):
    """The testmode bench's printed figures at each corner."""
    values = {}
    for corner in CORNERS:
        log = Path(run) / "spec" / "testmode" / corner / "command.log"
        text = log.read_text()
        for key in ("smallest_above_dark_mv", "output_noise_uv", "clock_to_gate_ns"):
            found = re.search(rf"^{key} = (\S+)", text, re.M)
            if not found:
                raise SystemExit(f"datasheet: {log} prints no {key}")
            values.setdefault(key, {})[corner] = float(found[1])
    return values


def netlist(folder):
    """What a bench simulated, from the cells.spice files that signoff writes into its run folders.

    signoff heads each block of that netlist with a comment line of the block's name, and an
    extracted block with one more line "* NAME, extracted by the project".
    """
    files = sorted(Path(folder).rglob("cells.spice"))
    if not files:
        raise SystemExit(f"datasheet: no cells.spice under {folder}")
    blocks, extracted = set(), set()
    for path in files:
        text = path.read_text()
        extracted |= set(re.findall(r"^\* (\w+), extracted by the project$", text, re.M))
        blocks |= {name for name in re.findall(r"^\* (\w+)$", text, re.M)
                   if re.search(rf"^\.subckt {name}\b", text, re.M)}
    if not blocks:
        raise SystemExit(f"datasheet: {folder} names no block in its cells.spice")
    schematic = sorted(blocks - extracted)
    parts = [f"{', '.join(sorted(extracted))} extracted"] if extracted else []
    if schematic:
        parts.append(f"{', '.join(schematic)} schematic")
    return "; ".join(parts)


def source(run, row):
    """The source column of a row: the blocks that its bench simulated, and the model where it took part."""
    bench = row["figure"].split(".")[0]
    text = netlist(Path(run) / "spec" / bench)
    return f"model, and {text}" if bench == "model" else text


def noise_source(path):
    """The netlist line that make noise-figure writes into the noise record."""
    found = re.search(r"^# netlist: (.+)$", Path(path).read_text(), re.M)
    if not found:
        raise SystemExit(f"datasheet: {path} names no netlist")
    return f"{found[1]}; estimate from .noise"


def noise_values(path):
    """State 0's and the worst state's noise figure at each corner, from the noise record."""
    values = {"noise code 0": {}, "noise worst": {}}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in CORNERS:
            values["noise code 0"][fields[0]] = float(fields[1])
            values["noise worst"][fields[0]] = float(fields[5])
    if set(values["noise worst"]) != set(CORNERS):
        raise SystemExit(f"datasheet: {path} lacks a corner")
    return values


def list_table(widths, header, rows):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell != "" else "     -" for cell in row[1:]]
    return "\n".join(lines)


def number(value, digits):
    return f"{value:.{digits}f}"


def summary_rows(values, rows, run, run_name, noise, noise_name):
    table = []
    for name, parameter, unit, digits in SUMMARY:
        if name == "noise":
            found = values["noise worst"]
            limit, named, simulated = "none", noise_name, noise_source(noise)
            where = max(found, key=found.get)
        else:
            found, row = values[name], rows[name]
            limit, named, simulated = limit_text(row), run_name, source(run, row)
            # the worst value is the one furthest outside or nearest the limit
            if row.get("max") is not None and row.get("min") is not None:
                where = max(found, key=lambda w: max(found[w] - row["max"], row["min"] - found[w]))
            elif row.get("max") is not None:
                where = max(found, key=found.get)
            else:
                where = min(found, key=found.get)
            if not all(met(row, value) for value in found.values()):
                limit += ", missed"
        table.append([parameter, number(min(found.values()), digits), number(max(found.values()), digits),
                      where, limit, unit, simulated, named])
    return table


def corner_rows(values):
    table = []
    for key, parameter, digits in BY_CORNER:
        found = values[key]
        table.append([parameter, *(number(found[corner], digits) if corner in found else "" for corner in CORNERS)])
    return table


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 2 and argv[0] == "--netlist":
        print(netlist(argv[1]))
        return 0
    if len(argv) != 5:
        raise SystemExit(__doc__)
    run, run_name, noise, noise_name, out = argv
    values = run_values(run)
    values.update(testmode_values(run))
    values.update(noise_values(noise))
    rows = limits()
    text = [f".. generated by python3 -m thips.datasheet from {run_name} and {noise_name}; do not edit", "",
            list_table([30, 8, 8, 12, 12, 8, 12, 10],
                       ["Parameter, conditions", "Least", "Greatest", "Worst at", "Limit", "Unit", "Source", "Run"],
                       summary_rows(values, rows, run, run_name, noise, noise_name)),
            "",
            f"The figures of each corner follow ({run_name}; the noise figures: {noise_name}). "
            "The mean gain of a corner is the mean of the 32 states' Sdd21.",
            "",
            list_table([36, 10, 10, 10, 12, 10], ["Parameter", *CORNERS], corner_rows(values)), ""]
    Path(out).write_text("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
