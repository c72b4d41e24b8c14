"""vga_core's extracted netlist with each switch's two fingers joined into one device.

Magic extracts every finger of a multi-finger transistor as a device of its own,
and a finger simulated alone carries up to a fifth more gate capacitance than it
has as part of its device. Every switch of the drawn array is one PCell of one
or two fingers, so the fingers that share all four nets are joined two by two
into devices of ng=2 with the total width and the summed junction areas and
perimeters, as the schematic has them; a finger left over is a half unit's
switch. Every capacitor is kept.

python3 -m thips.fingers MAGIC_NETLIST OUT
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

FINGERS = 2
SUMMED = ("w", "ad", "as", "pd", "ps")
UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match[1]) * UNITS[match[2]]


def oriented(words, drain):
    """The finger's parameters with its drain side on net drain."""
    params = dict(word.split("=", 1) for word in words[6:])
    if "w" not in params or "l" not in params:
        raise ValueError(f"a transistor without w and l: {' '.join(words)}")
    if words[1] != drain:
        params = {**params, "ad": params.get("as", "0"), "as": params.get("ad", "0"),
                  "pd": params.get("ps", "0"), "ps": params.get("pd", "0")}
    return params


def join(lines):
    """(other lines, device lines) with the fingers of equal model, length and nets joined in twos."""
    groups, others = OrderedDict(), []
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "xX" or len(words) < 6 or "=" in words[5]:
            others.append(line)
            continue
        drain, gate, source, body, model = words[1:6]
        key = (model, gate, body, *sorted((drain, source)))
        groups.setdefault(key, []).append(words)
    devices = []
    for (model, gate, body, first, second), fingers in groups.items():
        for start in range(0, len(fingers), FINGERS):
            chunk = [oriented(words, first) for words in fingers[start:start + FINGERS]]
            if len({params["l"] for params in chunk}) > 1:
                raise ValueError(f"fingers of unequal length on {gate}")
            total = {name: sum(value(params.get(name, "0")) for params in chunk) for name in SUMMED}
            rest = " ".join(f"{k}={v}" for k, v in chunk[0].items() if k not in (*SUMMED, "l", "ng"))
            devices.append(f"X{len(devices)} {first} {gate} {second} {body} {model} w={total['w']:.6g} l={chunk[0]['l']} "
                           f"ng={len(chunk)} ad={total['ad']:.6g} as={total['as']:.6g} pd={total['pd']:.6g} ps={total['ps']:.6g} {rest}".rstrip())
    return others, devices


def main():
    source, target = map(Path, sys.argv[1:3])
    lines = source.read_text().splitlines()
    start = next(n for n, line in enumerate(lines) if line.lower().startswith(".subckt"))
    end = next(n for n, line in enumerate(lines) if line.lower().startswith(".ends"))
    others, devices = join(lines[start + 1:end])
    if not devices:
        raise SystemExit(f"fingers: no transistor in {source}")
    text = [f"* vga_core extracted by Magic ({source.name}), fingers joined by thips/fingers.py", lines[start], *devices, *others, lines[end]]
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
