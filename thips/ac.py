"""Figures of the ac and mc benches from the files that their decks write.

python3 -m thips.ac [--folder DIR] [--s11] [--s22] [--steering]
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from thips import codetable, rf, words

F0 = 19.5e9
ROOT = Path(__file__).resolve().parent.parent


def read_dc(path):
    """Output levels, supply current and the 80 gate lines at the operating point of one word."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: no operating-point file")
    row = np.loadtxt(path, ndmin=2)
    if row.shape != (1, 2 * 86) or not np.all(np.isfinite(row)):
        raise ValueError(f"{path}: expected one row of 172 finite columns, found {row.shape}")
    values = row[0, 1::2]
    return {"outp": values[0], "outn": values[1], "supply_ma": values[2], "outp_ua": values[3], "outn_ua": values[4],
            "margin_mv": values[5], "gi": values[6:46], "gq": values[46:86]}


def line_levels(dc, vdd):
    """The 40 control lines as read back at the drivers' true outputs, and their complements."""
    true = np.concatenate([dc["gi"][0::2], dc["gq"][0::2]]) > vdd / 2
    complement = np.concatenate([dc["gi"][1::2], dc["gq"][1::2]]) > vdd / 2
    return true, complement


def switch_counts(dc, vdd):
    """Switches on at (dp, dn, outp, outn) of each array, counted from the gate voltages."""
    counts = []
    for lines in (dc["gi"], dc["gq"]):
        on = (lines > vdd / 2).astype(int)
        dp = dn = outp = outn = 0.0
        for group, units in enumerate(codetable.HALF_GROUP_INSTANCES):
            a, a_bar, b, b_bar = on[4 * group:4 * group + 4]
            dp += units * (a + a_bar)
            dn += units * (b + b_bar)
            outp += units * (a + b_bar)
            outn += units * (a_bar + b)
        counts.append((dp, dn, outp, outn))
    return counts


def steering(folder, vdd, expected_words):
    """The steering table: output levels, switch counts and gate-line check for every code."""
    rows, line_errors = [], 0
    for code, word in enumerate(expected_words):
        dc = read_dc(folder / f"dc_{code}")
        true, complement = line_levels(dc, vdd)
        wanted = np.array([word >> line & 1 for line in range(codetable.LINES)], dtype=bool)
        line_errors += int(np.sum(true != wanted) + np.sum(complement == wanted))
        counts = switch_counts(dc, vdd)
        rows.append((code, dc["outp_ua"], dc["outn_ua"], dc["supply_ma"], counts, dc["outp"], dc["outn"], dc["margin_mv"]))
    return rows, line_errors


def spread(values):
    return float(np.max(values) - np.min(values))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")))
    parser.add_argument("--steering", action="store_true", help="also the steering table and the gate-line check")
    parser.add_argument("--s11", action="store_true", help="also the worst S11 over the band")
    parser.add_argument("--s22", action="store_true", help="also the worst S22 over the band and at 19.5 GHz")
    args = parser.parse_args(argv)

    networks = [rf.read_sweep(args.folder / f"sp_{code}") for code in range(codetable.STATES)]
    transmissions = np.array([rf.sdd21(network, F0) for network in networks])
    figures = rf.summary(transmissions)
    phases = rf.phase_errors(transmissions)

    print("code  phase_deg  error_deg  gain_db")
    for code, value in enumerate(transmissions):
        print(f"{code:4d} {np.degrees(np.angle(value)):9.2f} {phases[code]:9.2f} {20 * np.log10(abs(value)):8.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"phase_within_9deg = {int(figures['phase_rms_deg'] <= 9.0)}")

    if args.s11:
        level, code, frequency = rf.s11_worst_db(networks)
        print(f"s11_worst_db = {level:.3f}")
        print(f"s11 worst at code {code}, {frequency / 1e9:.2f} GHz")

    if args.s22:
        level, code, frequency = rf.s22_worst_db(networks)
        print(f"s22_worst_db = {level:.3f}")
        print(f"s22 worst at code {code}, {frequency / 1e9:.2f} GHz")
        level, code, _ = rf.s22_worst_db(networks, F0, F0)
        print(f"s22_19g5_db = {level:.3f}")
        print(f"s22 worst at 19.5 GHz at code {code}")

    if args.steering:
        vdd = float((args.folder / "supply.txt").read_text().split()[1])
        expected = words.read_dump(ROOT / "build" / "ctrl" / "words.txt")
        rows, line_errors = steering(args.folder, vdd, expected)
        print("code  outp_ua  outn_ua  supply_ma  margin_mv  on(dp dn outp outn): I array   Q array")
        for code, outp, outn, supply, counts, _, _, margin in rows:
            text = "  ".join(" ".join(f"{value:3.0f}" for value in array) for array in counts)
            print(f"{code:4d} {outp:8.2f} {outn:8.2f} {supply:9.3f} {margin:9.1f}   {text}")
        currents = np.array([[row[1], row[2]] for row in rows])
        levels = np.array([[row[5], row[6]] for row in rows])
        counts = np.array([row[4] for row in rows])
        print(f"gate_line_errors = {line_errors}")
        print(f"on_count_spread = {float(np.max(counts.max(axis=0) - counts.min(axis=0))):.0f}")
        print(f"output_current_spread_ua = {max(spread(currents[:, 0]), spread(currents[:, 1])):.4f}")
        print(f"output_dc_min_v = {levels.min():.4f}")
        print(f"output_dc_max_v = {levels.max():.4f}")
        print(f"supply_spread_ua = {1000 * spread([row[3] for row in rows]):.3f}")
        print(f"saturation_margin_dc_mv = {min(row[7] for row in rows):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
