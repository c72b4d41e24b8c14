"""ngspice runs of the command benches, which fail on any error in the log."""

import re
import subprocess
from pathlib import Path

from thips import codetable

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


ROOT = Path(__file__).resolve().parent.parent

# the four 50 ohm ports of an S-parameter run of the whole circuit
PORTS = """vp1 rfin_p 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfin_n 0 dc 0 ac 1 portnum 2 z0 50
vp3 rfout_p 0 dc 0 ac 1 portnum 3 z0 50
vp4 rfout_n 0 dc 0 ac 1 portnum 4 z0 50"""


def word_sweep(codes, frequency):
    """Control lines: ctrl's built words, the operating point, then each code's word on the
    gate sources vg0 to vg39 and an S-parameter run at one frequency into sp_CODE."""
    sparams = " ".join(f"S_{a}_{b}" for a in range(1, 5) for b in range(1, 5))
    return f"""{(ROOT / 'build' / 'ctrl' / 'words.spice').read_text()}op
set opplot = $curplot
setplot const
let vddv = {{$opplot}}.v(vdd)
foreach code {" ".join(map(str, codes))}
  let w = word$code
  foreach k {" ".join(str(k) for k in range(codetable.LINES))}
    let level = w[$k]*vddv
    alter vg$k dc = $&level
  end
  sp lin 1 {frequency:g} {frequency:g}
  wrdata sp_$code {sparams}
end"""
