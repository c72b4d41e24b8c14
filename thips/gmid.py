"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at tt, drawn from ngspice sweeps.

python3 -m thips.gmid [--out build/gmid] [--plot doc/gmid.png]
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

LENGTHS_UM = (0.13, 0.2, 0.3, 0.5, 1.0)
WIDTH_UM = 10.0
FINGERS = 5
VDS = 0.6
COLUMNS = ("vgs", "id", "gm", "gds", "cgg", "cgsol", "cgdol")

DECK = """gmid {device} l={length}u
.lib cornerMOSlv.lib mos_tt
vd d 0 {vds}
vg g 0 0
xm1 d g 0 0 {device} w={width}u l={length}u ng={fingers}
.save v(g) @n.xm1.n{device}[ids] @n.xm1.n{device}[gm] @n.xm1.n{device}[gds] @n.xm1.n{device}[cgg] @n.xm1.n{device}[cgsol] @n.xm1.n{device}[cgdol]
.control
dc vg 0 {stop} {step}
let id = abs(@n.xm1.n{device}[ids])
wrdata {table} id @n.xm1.n{device}[gm] @n.xm1.n{device}[gds] @n.xm1.n{device}[cgg] @n.xm1.n{device}[cgsol] @n.xm1.n{device}[cgdol]
.endc
.end
"""


def sweep(device, length, folder):
    """One ngspice run: the columns of COLUMNS against |vgs|, at |vds| = VDS."""
    sign = -1 if device.endswith("pmos") else 1
    deck = folder / f"{device}_{length}.sp"
    table = folder / f"{device}_{length}.raw.txt"
    deck.write_text(DECK.format(device=device, length=length, width=WIDTH_UM, fingers=FINGERS, vds=sign * VDS, stop=sign * 1.2,
                                step=sign * 0.01, table=table.name))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True)
    if done.returncode or not table.exists():
        raise SystemExit(f"gmid: ngspice failed on {deck}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    raw = np.loadtxt(table)
    vgs, rest = np.abs(raw[:, 0]), raw[:, 1::2]
    return np.column_stack([vgs, np.abs(rest[:, :3]), rest[:, 3:]])


def figures(table):
    """gm/ID (1/V), fT (Hz), intrinsic gain gm/gds and current density ID/W (A/m), where the device conducts."""
    vgs, current, gm, gds, cgg, cgsol, cgdol = table.T
    on = current > 1e-9 * WIDTH_UM
    capacitance = cgg + cgsol + cgdol
    return {
        "vgs": vgs[on],
        "gm_id": gm[on] / current[on],
        "ft_hz": gm[on] / (2 * np.pi * capacitance[on]),
        "gain": gm[on] / gds[on],
        "density_a_per_m": current[on] / (WIDTH_UM * 1e-6),
    }


def write(out):
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text() + "set num_threads=1\n")
    tables = {}
    for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
        for length in LENGTHS_UM:
            found = figures(sweep(device, length, out))
            tables[device, length] = found
            rows = np.column_stack(list(found.values()))
            np.savetxt(out / f"{device}_l{length}.csv", rows, delimiter=",", header=",".join(found), comments="", fmt="%.6g")
    return tables


def plot(tables, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 3, figsize=(11, 6), dpi=80)
    for row, device in enumerate(("sg13_lv_nmos", "sg13_lv_pmos")):
        for length in LENGTHS_UM:
            found = tables[device, length]
            keep = found["gm_id"] < 30
            label = f"L={length} um"
            axes[row, 0].plot(found["gm_id"][keep], found["ft_hz"][keep] / 1e9, label=label)
            axes[row, 1].plot(found["gm_id"][keep], found["gain"][keep], label=label)
            axes[row, 2].semilogy(found["gm_id"][keep], found["density_a_per_m"][keep], label=label)
        axes[row, 0].set_ylabel(f"{device}\nfT (GHz)")
        axes[row, 1].set_ylabel("gm/gds")
        axes[row, 2].set_ylabel("ID/W (A/m)")
    for axis in axes.flat:
        axis.set_xlabel("gm/ID (1/V)")
        axis.grid(True, alpha=0.3)
    axes[0, 0].legend(fontsize=7)
    figure.suptitle(f"sg13_lv at tt, 27 C, |VDS| = {VDS} V (thips/gmid.py)")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


def lookup(device, length, gm_id, out=Path("build/gmid")):
    """fT, intrinsic gain, current density and |VGS| at one gm/ID, read from the written tables."""
    table = np.genfromtxt(out / f"{device}_l{length}.csv", delimiter=",", names=True)
    strong = table[np.argmax(table["gm_id"]):]
    order = np.argsort(strong["gm_id"])
    pick = {name: float(np.interp(gm_id, strong["gm_id"][order], strong[name][order])) for name in ("ft_hz", "gain", "density_a_per_m", "vgs")}
    return pick


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", type=Path, default=Path("build/gmid"))
    parser.add_argument("--plot", type=Path)
    args = parser.parse_args(argv)
    tables = write(args.out)
    if args.plot:
        plot(tables, args.plot)
    for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
        for gm_id in (8, 12, 16):
            found = lookup(device, 0.13, gm_id, args.out)
            print(f"{device} l=0.13u gm/ID={gm_id}: fT={found['ft_hz'] / 1e9:.1f} GHz, gm/gds={found['gain']:.1f}, "
                  f"ID/W={found['density_a_per_m']:.2f} A/m, VGS={found['vgs']:.3f} V")


if __name__ == "__main__":
    sys.exit(main())
