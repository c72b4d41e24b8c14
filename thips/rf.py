"""S-parameters of the 32 states: mixed-mode conversion, phase and gain error, S11."""

import math
from pathlib import Path

import numpy as np
import skrf

from thips import codetable

# single-ended port order of every bench: rfin_p, rfin_n, rfout_p, rfout_n
MIXED = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / math.sqrt(2)


def read_sweep(path, z0=50.0):
    """A 4-port network from the file that the bench writes with wrdata.

    The columns are, for S11, S12, ... S44 in turn, the frequency, the real and the imaginary part.
    """
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: no S-parameter file")
    try:
        table = np.atleast_2d(np.loadtxt(path))
    except ValueError as error:
        raise ValueError(f"{path}: not a table of numbers ({error})") from None
    if table.shape[1] != 48 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: expected 48 finite columns, found {table.shape[1]}")
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0) and len(frequency) > 1:
        raise ValueError(f"{path}: frequencies are not increasing")
    s = (table[:, 1::3] + 1j * table[:, 2::3]).reshape(len(frequency), 4, 4)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=z0, name=path.stem)


def mixed_mode(network):
    """Differential and common-mode S-parameters, [dd, dc; cd, cc], ports ordered (in, out)."""
    if network.nports != 4:
        raise ValueError(f"{network.name}: {network.nports} ports, not 4")
    if not np.allclose(network.z0, network.z0[0, 0]):
        raise ValueError(f"{network.name}: ports of unequal reference impedance")
    return MIXED @ network.s @ MIXED.T


def sdd21(network, frequency):
    """Differential transmission at one frequency of the sweep (Hz), within 1 kHz."""
    index = np.flatnonzero(np.isclose(network.f, frequency, rtol=0, atol=1e3))
    if len(index) != 1:
        raise ValueError(f"{network.name}: {frequency / 1e9:g} GHz is not a point of the sweep")
    return mixed_mode(network)[index[0], 1, 0]


def wrap(degrees):
    return (np.asarray(degrees, dtype=float) + 180.0) % 360.0 - 180.0


def phase_errors(transmissions):
    """Each state's phase minus its ideal 11.25 degree step, with the circular mean removed."""
    transmissions = np.asarray(transmissions, dtype=complex)
    if transmissions.size == 0 or np.any(transmissions == 0) or not np.all(np.isfinite(transmissions)):
        raise ValueError("every state needs a finite, non-zero transmission")
    steps = codetable.STEP_DEG * np.arange(len(transmissions))
    residues = wrap(np.degrees(np.angle(transmissions)) - steps)
    mean = np.degrees(np.angle(np.mean(np.exp(1j * np.radians(residues)))))
    return wrap(residues - mean)


def gain_errors(transmissions):
    gains = 20 * np.log10(np.abs(np.asarray(transmissions, dtype=complex)))
    return gains - gains.mean()


def rms(values):
    values = np.asarray(values, dtype=float)
    return float(np.sqrt(np.mean(values**2)))


def reflection_worst_db(networks, port, low=18e9, high=21e9):
    """Worst differential reflection at port 0 (input) or 1 (output) over the band and over
    every state, with the state and frequency."""
    worst = (-math.inf, None, None)
    for code, network in enumerate(networks):
        band = (network.f >= low - 1e3) & (network.f <= high + 1e3)
        if not band.any():
            raise ValueError(f"{network.name}: no point between {low / 1e9:g} and {high / 1e9:g} GHz")
        level = 20 * np.log10(np.abs(mixed_mode(network)[band, port, port]))
        at = int(np.argmax(level))
        if level[at] > worst[0]:
            worst = (float(level[at]), code, float(network.f[band][at]))
    return worst


def s11_worst_db(networks, low=18e9, high=21e9):
    return reflection_worst_db(networks, 0, low, high)


def s22_worst_db(networks, low=18e9, high=21e9):
    return reflection_worst_db(networks, 1, low, high)


def summary(transmissions):
    """The figures of a set of 32 states at one frequency."""
    phase = phase_errors(transmissions)
    gain = gain_errors(transmissions)
    return {
        "phase_rms_deg": rms(phase),
        "phase_worst_deg": float(np.max(np.abs(phase))),
        "gain_rms_db": rms(gain),
        "gain_mean_db": float(np.mean(20 * np.log10(np.abs(transmissions)))),
    }
