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


def law_units():
    """Amplitudes of the I array in units in three readings of state 0: ref_i alone, the shifter alone,
    and both together. Every unit is alike and both come from the I buffer's drains, so the three
    stand in exact ratios and the last is the sum of the first two."""
    shifter, q = codetable.weights(0)
    if q != 0:
        raise ValueError("state 0 is not on the I axis")
    reference = sum(codetable.HALF_GROUP_UNITS[h] for h in codetable.REFERENCE_HALF_GROUPS)
    return reference, shifter, shifter + reference


def fit_law(ref_i, shifter, with_i):
    """(k, m) of the reading law r = k p + m p^2, p the power in units squared, by least squares on
    r / p = k + m p over the three readings of law_units."""
    p = np.array(law_units(), dtype=float) ** 2
    r = np.array([ref_i, shifter, with_i], dtype=float)
    if not np.all(np.isfinite(r)) or np.any(r <= 0):
        raise ValueError("the law readings must be finite and above dark")
    m, k = np.polyfit(p, r / p, 1)
    if k <= 0:
        raise ValueError(f"the fitted law has a gain of {k:.3g}, not above zero")
    return k, m


def invert_law(readings, k, m):
    """Power in units squared of each reading under r = k p + m p^2, on the branch that meets
    zero at zero."""
    readings = np.asarray(readings, dtype=float)
    discriminant = k * k + 4 * m * readings
    if np.any(discriminant <= 0):
        raise ValueError("a reading lies beyond the fitted law's largest value")
    return 2 * readings / (k + np.sqrt(discriminant))


def pass_law(dark, states):
    """(k, m) of the reading law from a pass: state 0's shifter and shifter+ref_i readings, and ref_i
    averaged over the states."""
    shifter, ref_i, with_i, _, _ = powers(states, dark).T
    return fit_law(ref_i.mean(), shifter[0], with_i[0])


def law_departure_pct(k, m):
    """Departure of the fitted law from the square law at the largest law reading, in %."""
    return 100 * m * law_units()[2] ** 2 / k


def recover(dark, references, states, law=True):
    """Phases (degrees) of the states against ref_i, and the angle between the references.

    states holds, for each state, the readings shifter, ref_i, shifter+ref_i, ref_q, shifter+ref_q,
    the first of them state 0. With law, each reading is first taken through the detector's law as
    fitted from state 0's shifter, ref_i (averaged over the states) and shifter+ref_i readings.
    """
    states = np.asarray(states, dtype=float)
    if states.ndim != 2 or states.shape[1] != 5 or len(states) == 0:
        raise ValueError("each state needs exactly five readings")
    shifter, ref_i, with_i, ref_q, with_q = powers(states, dark).T
    both = powers([references], dark)[0]
    if law:
        k, m = pass_law(dark, states)
        shifter, ref_i, with_i, ref_q, with_q, both = (
            invert_law(values, k, m) for values in (shifter, ref_i, with_i, ref_q, with_q, both))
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
