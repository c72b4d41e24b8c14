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


# bounds of the law's shape, a r_max: -0.24 keeps the inversion real, 1 is a reading
# twice the square law's at its largest
LAW_SHAPE_BOUNDS = (-0.24, 1.0)
LAW_GRID = 125
LAW_REFINEMENTS = 60


def invert_law(readings, a):
    """Power, in the units of the readings, of each reading under r = u + a u^2, on the branch that
    meets zero at zero."""
    readings = np.asarray(readings, dtype=float)
    discriminant = 1 + 4 * a * readings
    if np.any(discriminant <= 0):
        raise ValueError("a reading lies beyond the law's largest value")
    return 2 * readings / (1 + np.sqrt(discriminant))


def geometry(shifter, ref_i, with_i, ref_q, with_q, both):
    """c_i, the sine against ref_i that c_q and beta give, and beta in radians, from powers."""
    beta = math.radians(reference_angle_deg(ref_i.mean(), ref_q.mean(), both))
    c_i = cosine(with_i, shifter, ref_i)
    c_q = cosine(with_q, shifter, ref_q)
    return c_i, (c_q - c_i * math.cos(beta)) / math.sin(beta), beta


def circle_residual(dark, references, states, a):
    """Sum over the states of (|(c_i, s_i)| - 1)^2 with every reading taken through the law a."""
    readings = [invert_law(values, a) for values in powers(states, dark).T]
    both = invert_law(powers([references], dark)[0], a)
    c_i, s_i, _ = geometry(*readings, both)
    return float(np.sum((np.hypot(c_i, s_i) - 1) ** 2))


def fit_law(dark, references, states):
    """The shape a of the law r = u + a u^2 that puts every state's two cosines on the unit circle.

    Under a square law the cosine of a state against ref_i and the one against ref_q, with the
    measured angle between the references, give a point on the unit circle whatever the vectors
    are, so the law is measured without assuming any ratio of the arrays' units. A grid over
    a r_max, then golden-section steps about its best point.
    """
    largest = float(np.max(powers(states, dark)))

    def cost(shape):
        try:
            return circle_residual(dark, references, states, shape / largest)
        except ValueError:
            return math.inf

    low, high = LAW_SHAPE_BOUNDS
    grid = np.linspace(low, high, LAW_GRID)
    costs = [cost(shape) for shape in grid]
    best = int(np.argmin(costs))
    if not math.isfinite(costs[best]):
        raise ValueError("no law within its bounds gives the readings a geometry")
    left, right = grid[max(best - 1, 0)], grid[min(best + 1, LAW_GRID - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(LAW_REFINEMENTS):
        inner_left = right - ratio * (right - left)
        inner_right = left + ratio * (right - left)
        if cost(inner_left) <= cost(inner_right):
            right = inner_right
        else:
            left = inner_left
    return (left + right) / 2 / largest


def law_departure_pct(dark, states, a):
    """Departure of the law a from the square law at the pass's largest reading, in %."""
    largest = float(np.max(powers(states, dark)))
    return 100 * (largest / invert_law(largest, a) - 1)


def recover(dark, references, states, law=True):
    """Phases (degrees) of the states against ref_i, and the angle between the references.

    states holds, for each state, the readings shifter, ref_i, shifter+ref_i, ref_q, shifter+ref_q.
    With law, every reading is first taken through the detector's law as fit_law measures it.
    """
    states = np.asarray(states, dtype=float)
    if states.ndim != 2 or states.shape[1] != 5 or len(states) == 0:
        raise ValueError("each state needs exactly five readings")
    a = fit_law(dark, references, states) if law else 0.0
    readings = [invert_law(values, a) for values in powers(states, dark).T]
    both = invert_law(powers([references], dark)[0], a)
    c_i, s_i, beta = geometry(*readings, both)
    phases = np.degrees(np.arctan2(codetable.Q_SENSE * s_i, c_i))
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
