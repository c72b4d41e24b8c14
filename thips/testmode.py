"""Each state's phase from the detector readings of one test-mode pass."""

import math

import numpy as np

from thips import codetable
from thips.rf import rms, wrap

DARK, REFERENCES, SHIFTER, REF_I, SHIFTER_REF_I, REF_Q, SHIFTER_REF_Q = range(7)


def powers(readings, dark):
    """Readings less the dark reading. A power at or below zero can't be a square and is refused."""
    values = np.asarray(readings, dtype=float) - dark
    if not np.all(np.isfinite(values)):
        raise ValueError("a reading is not a number")
    if np.any(values <= 0):
        raise ValueError(f"{int(np.sum(values <= 0))} reading(s) at or below the dark reading")
    return values


def cosine(combined, alone, reference):
    """cos of the angle between two vectors from |a + b|^2, |a|^2 and |b|^2."""
    return (combined - alone - reference) / (2 * np.sqrt(alone * reference))


def reference_angle_deg(ref_i, ref_q, both):
    """Angle by which ref_q leads ref_i, from the reading of both together (0 to 180 degrees)."""
    value = cosine(both, ref_i, ref_q)
    if not -1 <= value <= 1:
        raise ValueError(f"the reference readings give cos(beta) = {value:.3f}, outside -1..1")
    return math.degrees(math.acos(value))


def recover(dark, references, states):
    """Phases (degrees) of the states against ref_i, and the angle between the references.

    states holds, for each state, the readings shifter, ref_i, shifter+ref_i, ref_q, shifter+ref_q.
    """
    states = np.asarray(states, dtype=float)
    if states.ndim != 2 or states.shape[1] != 5 or len(states) == 0:
        raise ValueError("each state needs exactly five readings")
    shifter, ref_i, with_i, ref_q, with_q = powers(states, dark).T
    both = powers([references], dark)[0]
    beta = math.radians(reference_angle_deg(ref_i.mean(), ref_q.mean(), both))
    c_i = cosine(with_i, shifter, ref_i)
    c_q = cosine(with_q, shifter, ref_q)
    phases = np.degrees(np.arctan2(codetable.Q_SENSE * (c_q - c_i * math.cos(beta)) / math.sin(beta), c_i))
    return wrap(phases), math.degrees(beta)


def centred(phases):
    phases = np.asarray(phases, dtype=float)
    mean = math.degrees(np.angle(np.mean(np.exp(1j * np.radians(phases)))))
    return wrap(phases - mean)


def error_rms(recovered, ac_phases):
    """RMS of the recovered phases against the AC phases, their circular mean difference removed."""
    if len(recovered) != len(ac_phases):
        raise ValueError(f"{len(recovered)} recovered phases against {len(ac_phases)} AC phases")
    return rms(centred(wrap(np.asarray(recovered, dtype=float) - np.asarray(ac_phases, dtype=float))))


def split_pass(sequence):
    """(dark, references, states) from the readings of a pass in the order the sequencer steps them."""
    sequence = list(sequence)
    if len(sequence) < 7 or (len(sequence) - 2) % 5:
        raise ValueError(f"a pass has 2 + 5 n readings, not {len(sequence)}")
    return sequence[0], sequence[1], np.reshape(sequence[2:], (-1, 5))
