"""Figures of ctrl's run through the stock OpenROAD flow, from the folder that flow/run.sh fills.

python3 -m thips.flow build/flow
"""

import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
RUN = Path("results/ihp-sg13g2/ctrl/base")
ROUTE_METRICS = Path("logs/ihp-sg13g2/ctrl/base/5_2_route.json")
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"

TIMING_LINES = {
    "setup": re.compile(rf"^worst slack max ({NUMBER})$"),
    "hold": re.compile(rf"^worst slack min ({NUMBER})$"),
    "recovery": re.compile(rf"^worst slack recovery ({NUMBER}) at \S+$"),
    "removal": re.compile(rf"^worst slack removal ({NUMBER}) at \S+$"),
    "exit": re.compile(rf"^exit delay ({NUMBER}) to \S+$"),
    "late": re.compile(rf"^derate late ({NUMBER}) of {NUMBER} ns$"),
    "early": re.compile(rf"^derate early ({NUMBER}) of {NUMBER} ns$"),
}


class FlowError(Exception):
    pass


def parse_timing(text):
    """{setup, hold, recovery, removal: worst slack in ns; exit: delay from test falling to the gate lines
    in ns; late, early: derate factor} from one corner's report of flow/slack.tcl."""
    found = {}
    for line in text.splitlines():
        for name, pattern in TIMING_LINES.items():
            match = pattern.match(line.strip())
            if match:
                if name in found:
                    raise FlowError(f"the timing report gives {name} twice")
                found[name] = float(match[1])
    missing = [name for name in TIMING_LINES if name not in found]
    if missing:
        raise FlowError(f"the timing report lacks {', '.join(missing)}")
    return found


def parse_route(text):
    """Detailed-route DRC errors plus antenna-violating nets, from the route step's metrics."""
    try:
        metrics = json.loads(text)
        counts = [metrics["detailedroute__route__drc_errors"], metrics["detailedroute__antenna__violating__nets"]]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise FlowError(f"the route metrics can't be read: {error}") from None
    if not all(type(count) is int and count >= 0 for count in counts):
        raise FlowError(f"the route metrics hold no counts: {counts}")
    return sum(counts)


def derate_pct(timings):
    """The smallest derate in force, in percent, over the corners' late and early factors."""
    shares = []
    for timing in timings:
        shares += [(timing["late"] - 1) * 100, (1 - timing["early"]) * 100]
    return round(min(shares), 2)


def figures(folder):
    folder = Path(folder)
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        if not (folder / RUN / name).is_file():
            raise FlowError(f"the flow left no {name} in {folder / RUN}")
    try:
        route = (folder / ROUTE_METRICS).read_text()
        timings = {corner: (folder / f"timing_{corner}.rpt").read_text() for corner in CORNERS}
    except OSError as error:
        raise FlowError(str(error)) from None
    values = {"route_violations": parse_route(route)}
    parsed = {corner: parse_timing(text) for corner, text in timings.items()}
    values["derate_pct"] = derate_pct(parsed.values())
    for corner in CORNERS:
        values[f"setup_slack_{corner}_ns"] = parsed[corner]["setup"]
        values[f"hold_slack_{corner}_ns"] = parsed[corner]["hold"]
        values[f"recovery_slack_{corner}_ns"] = parsed[corner]["recovery"]
        values[f"removal_slack_{corner}_ns"] = parsed[corner]["removal"]
        values[f"exit_delay_{corner}_ns"] = parsed[corner]["exit"]
    return values


def main():
    if len(sys.argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        values = figures(sys.argv[1])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
