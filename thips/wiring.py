"""Wiring capacitance of the drawn vga_core, from its extracted netlist.

A command bench (no corner bears on it): it reads the capacitors that Magic
extracted between the nets of vga_core from $SIGNOFF_NETLIST and prints, in fF,
each bus's total wiring capacitance, the p to n imbalance of each pair, and the
largest coupling between an I and a Q drain bus.
"""

import os
import re
import sys
from collections import defaultdict
from pathlib import Path

BUSES = ("outp", "outn", "dip", "din", "dqp", "dqn")
PAIRS = (("outp", "outn"), ("dip", "din"), ("dqp", "dqn"))
I_BUSES, Q_BUSES = ("dip", "din"), ("dqp", "dqn")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def farads(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnu]?)", text)
    if not match:
        raise ValueError(f"unreadable capacitance {text!r}")
    return float(match[1]) * SCALE[match[2]]


def couplings(netlist, cell="vga_core"):
    """{(a, b): farads} between the ports of cell, a and b sorted; 'vss' holds the ground."""
    inside, ports, found = False, [], defaultdict(float)
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
            ports = words[2:] if inside else ports
            continue
        if words[0].lower() == ".ends":
            if inside:
                break
            continue
        if inside and words[0][0] in "cC":
            found[tuple(sorted(words[1:3]))] += farads(words[3])
    if not ports:
        raise SystemExit(f"wiring: no subcircuit {cell} in {netlist}")
    if not found:
        raise SystemExit(f"wiring: {cell} in {netlist} has no capacitors: not an extracted netlist")
    return found


def figures(found):
    total = defaultdict(float)
    for (a, b), value in found.items():
        total[a] += value
        total[b] += value
    result = {f"wiring_{bus}_ff": total[bus] * 1e15 for bus in BUSES}
    for p, n in PAIRS:
        result[f"imbalance_{p}_{n}_ff"] = abs(total[p] - total[n]) * 1e15
    # an I bus's coupling to outp less its coupling to outn is a code-dependent error
    for bus in I_BUSES + Q_BUSES:
        result[f"out_coupling_imbalance_{bus}_ff"] = abs(found[tuple(sorted((bus, "outp")))] - found[tuple(sorted((bus, "outn")))]) * 1e15
    result["iq_coupling_max_ff"] = max(found[tuple(sorted((i, q)))] for i in I_BUSES for q in Q_BUSES) * 1e15
    return result


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not netlist:
        raise SystemExit("wiring: give the extracted netlist ($SIGNOFF_NETLIST or an argument)")
    for name, value in figures(couplings(netlist)).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
