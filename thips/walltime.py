"""Wall time of each bench from a sign-off run's folders, and its runs that needed gmin stepping.

python3 -m thips.walltime build/signoff/thips
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

# ngspice's notice when an operating point falls back from Newton's iteration
GMIN_STEPPING = re.compile(r"Starting (dynamic |true )?gmin stepping")


def gmin_stepped(folder):
    """True if any log in a run folder shows an operating point reached by gmin stepping.

    The logs are those that its *.cmd files name (run.log for run.log.cmd) and every other *.log
    below it, such as the ngspice runs of a command bench. A log that is missing or can't be read
    raises: it never counts as a run that solved directly.
    """
    folder = Path(folder)
    named = {command.with_suffix("") for command in folder.glob("*.cmd")}
    logs = sorted(named | set(folder.rglob("*.log")))
    found = False
    for log in logs:
        text = log.read_bytes().decode("utf-8", errors="replace")
        found = found or bool(GMIN_STEPPING.search(text))
    return found


def run_times(root):
    """(group, seconds, gmin stepped) for every run folder below root, a run being a folder that holds a *.cmd file.

    A run starts when its command file is written and ends with the last file written in it.
    The group is the run's path below root without the run's own folder (spec/ac for spec/ac/tt).
    """
    root = Path(root)
    runs = []
    for folder in sorted({command.parent for command in root.rglob("*.cmd")}):
        files = [path for path in folder.iterdir() if path.is_file()]
        start = min(path.stat().st_mtime for path in folder.glob("*.cmd"))
        end = max(path.stat().st_mtime for path in files)
        group = folder.parent.relative_to(root).as_posix()
        runs.append((group, end - start, gmin_stepped(folder)))
    return runs


def table(runs):
    totals = defaultdict(list)
    for group, seconds, stepped in runs:
        totals[group].append((seconds, stepped))
    lines = ["bench  runs  total_min  longest_min  gmin_stepped_runs"]
    for group in sorted(totals, key=lambda name: -sum(seconds for seconds, _ in totals[name])):
        seconds = [run[0] for run in totals[group]]
        stepped = sum(run[1] for run in totals[group])
        lines.append(f"{group}  {len(seconds)}  {sum(seconds) / 60:.1f}  {max(seconds) / 60:.1f}  {stepped}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder")
    arguments = parser.parse_args()
    try:
        runs = run_times(arguments.folder)
    except OSError as error:
        print(f"walltime: {error}", file=sys.stderr)
        return 1
    if not runs:
        print(f"walltime: no run folder below {arguments.folder}", file=sys.stderr)
        return 1
    print(table(runs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
