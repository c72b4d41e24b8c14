"""The testmode bench's recovered error in each run of a signoff sim, failed runs included.

python3 -m thips.testrecord FOLDER --corners tt,ff_cold [--samples N] [--figures dark_mv,pass_law_pct]

FOLDER is the bench's run folder (OUT/spec/testmode). Each corner's samples 1 to N are listed, or
the corner's own run when N is 0 (signoff sim runs no nominal case with --samples), and a run that
printed no error, or has no folder, is written as failed with its reason. --figures adds columns of
other figures that the bench prints, and a run that printed one of them but not its error keeps it. The exit status is 1 when any run failed, after the table is printed.
"""

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^phase_error_rms_deg = (\S+)$", re.M)
# ngspice names the node, or the device instance, where the step failed
STOP = re.compile(r"Timestep too small; time = (\S+), timestep = \S+: trouble with (?:node \"([^\"]+)\"|\S+-instance (\S+))")


def names(corners, samples):
    """Run folder names in the order of the record."""
    if samples == 0:
        return list(corners)
    return [f"{corner}_sample_{k}" for corner in corners for k in range(1, samples + 1)]


def outcome(folder):
    """(error in degrees, None) for a run that recovered the phases, or (None, reason) for one that did not."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        return None, "no run" if not Path(folder).is_dir() else "no command.log"
    text = log.read_text(errors="replace")
    found = FIGURE.findall(text)
    if len(found) == 1:
        try:
            return float(found[0]), None
        except ValueError:
            return None, f"unparsed figure '{found[0]}'"
    if len(found) > 1:
        return None, "more than one phase_error_rms_deg"
    # the bench's own message on a failure is its last line, and ngspice's log says where it stopped
    last = [line.strip() for line in text.splitlines() if line.strip()]
    reason = re.sub(r"/\S*/", "", last[-1]) if last else "empty command.log"
    for simulation in sorted(Path(folder).glob("*.log")):
        stop = STOP.search(simulation.read_text(errors="replace"))
        if stop:
            reason += f", at {float(stop[1]) * 1e9:.3f} ns on {stop[2] or stop[3]}"
    return None, reason


def figure(folder, key):
    """A figure that the run printed as "key = value", as text, or "-" where it printed none."""
    log = Path(folder) / "command.log"
    found = re.findall(rf"^{re.escape(key)} = (\S+)$", log.read_text(errors="replace"), re.M) if log.is_file() else []
    return found[-1] if found else "-"


def table(folder, corners, samples, figures=()):
    """Lines of the record and the count of failed runs."""
    lines = ["run                   phase_error_rms_deg" + "".join(f" {key:>22s}" for key in figures)]
    failed = 0
    for name in names(corners, samples):
        error, reason = outcome(Path(folder) / name)
        others = "".join(f" {figure(Path(folder) / name, key):>22s}" for key in figures)
        if error is None:
            failed += 1
            lines.append(f"{name:21s} failed: {reason}" + (f"; printed{others}" if figures else ""))
        else:
            lines.append(f"{name:21s} {error:{19 if figures else 0}.4f}{others}")
    return lines, failed


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("--corners", required=True)
    parser.add_argument("--samples", type=int, default=0)
    parser.add_argument("--figures", default="", help="comma-separated figures printed beside the error")
    arguments = parser.parse_args()
    figures = [key for key in arguments.figures.split(",") if key]
    lines, failed = table(arguments.folder, arguments.corners.split(","), arguments.samples, figures)
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
