"""Plots of the ac bench for the README and datasheet, from one run's folder.

python3 -m thips.plots RUN_FOLDER PNG --title "what ran"
"""

import argparse
import io
import sys
from pathlib import Path

import numpy as np

from thips import codetable, rf

F0 = 19.5e9


def save_png(figure, path, dpi=80, colors=64):
    """The figure as a PNG of a few colours, which keeps a line plot of this size under about 60 kB."""
    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=dpi)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=colors).save(path, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", type=Path, nargs="+", help="ac run folders, one a corner")
    parser.add_argument("png", type=Path)
    parser.add_argument("--title", required=True)
    args = parser.parse_args(argv)

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(12, 3.6), dpi=80)
    for folder in args.folder:
        networks = [rf.read_sweep(folder / f"sp_{code}") for code in range(codetable.STATES)]
        transmissions = np.array([rf.sdd21(network, F0) for network in networks])
        label = folder.name
        axes[0].plot(rf.phase_errors(transmissions), marker=".", label=label)
        axes[1].plot(20 * np.log10(np.abs(transmissions)), marker=".", label=label)
        worst = np.max([20 * np.log10(np.abs(rf.mixed_mode(network)[:, 0, 0])) for network in networks], axis=0)
        axes[2].plot(networks[0].f / 1e9, worst, label=label)
    axes[0].set_ylabel("phase error (deg)")
    axes[1].set_ylabel("gain (dB)")
    for axis in axes[:2]:
        axis.set_xlabel("code")
    axes[2].set_xlabel("frequency (GHz)")
    axes[2].set_ylabel("worst Sdd11 over the codes (dB)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    save_png(figure, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
