"""ngspice runs of the command benches, which fail on any error in the log."""

import re
import subprocess

ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|mismatched|simulation\(s\) aborted|no such vector|cannot open", re.I | re.M)


def simulate(folder, name, text, bench):
    """Write name.sp in folder, run it in batch mode and keep name.log; exit naming the bench on a failure."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    found = ERRORS.search(done.stdout + done.stderr)
    if done.returncode or found:
        raise SystemExit(f"{bench}: ngspice failed on {deck}: {found[0] if found else f'exit {done.returncode}'} (see {log})")
    return log
