"""Wall time of each bench from a sign-off run's folders.

python3 -m thips.walltime build/signoff/thips
"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


def run_times(root):
    """(group, seconds) for every run folder below root, a run being a folder that holds a *.cmd file.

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
        runs.append((group, end - start))
    return runs


def table(runs):
    totals = defaultdict(list)
    for group, seconds in runs:
        totals[group].append(seconds)
    lines = ["bench  runs  total_min  longest_min"]
    for group in sorted(totals, key=lambda name: -sum(totals[name])):
        seconds = totals[group]
        lines.append(f"{group}  {len(seconds)}  {sum(seconds) / 60:.1f}  {max(seconds) / 60:.1f}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder")
    arguments = parser.parse_args()
    runs = run_times(arguments.folder)
    if not runs:
        print(f"walltime: no run folder below {arguments.folder}", file=sys.stderr)
        return 1
    print(table(runs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
