"""Phase code to I/Q weights and to the 40 gate lines of the two steering arrays.

python3 -m thips.codetable        prints the table and its own quantization error
"""

import math

STATES = 32
STEP_DEG = 360.0 / STATES
RADIUS = 15
FULL_SCALE = 15

# Q leads I by 90 degrees at the QAF outputs. The code table and the test-mode
# recovery both take the sense from here.
Q_SENSE = 1

# half groups of one array, in units of the buffer drain current share
HALF_GROUP_UNITS = (0.5, 0.5, 1, 1, 2, 2, 4, 4, 2, 2)
# unit instances of each half group; the two least significant ones are half-width units
HALF_GROUP_INSTANCES = (1, 1, 1, 1, 2, 2, 4, 4, 2, 2)
REFERENCE_HALF_GROUPS = (8, 9)
LINES_PER_ARRAY = 2 * len(HALF_GROUP_UNITS)
LINES = 2 * LINES_PER_ARRAY

# (a, b): a drives dp to outp, b drives dn to outn; the drivers make the complements
PLUS = (1, 1)
MINUS = (0, 0)
CANCEL_OUTP = (1, 0)
CANCEL_OUTN = (0, 1)


def weights(code):
    """Integer I and Q weights of a phase code, on a circle of radius 15."""
    angle = math.radians(STEP_DEG * (code % STATES))
    return round(RADIUS * math.cos(angle)), Q_SENSE * round(RADIUS * math.sin(angle))


def half_group_states(value, reference=False):
    """The state of each half group of one array for a signed weight of -15 to 15."""
    if abs(value) > FULL_SCALE:
        raise ValueError(f"weight {value} is outside +-{FULL_SCALE}")
    on = MINUS if value < 0 else PLUS
    states = []
    for bit in range(4):
        if abs(value) >> bit & 1:
            states += [on, on]
        else:
            states += [CANCEL_OUTP, CANCEL_OUTN]
    states += [PLUS, PLUS] if reference else [CANCEL_OUTP, CANCEL_OUTN]
    return states


def array_lines(value, reference=False):
    """The 20 gate lines of one array, line 2h being a and 2h+1 being b of half group h."""
    return [level for pair in half_group_states(value, reference) for level in pair]


def word(i_value, q_value, reference_i=False, reference_q=False):
    """g[39:0] as an integer: g[19:0] for the I array, g[39:20] for the Q array."""
    lines = array_lines(i_value, reference_i) + array_lines(q_value, reference_q)
    return sum(level << index for index, level in enumerate(lines))


def code_word(code):
    return word(*weights(code))


def vector(i_value, q_value, reference_i=False, reference_q=False):
    """Complex weight that a word puts on the output, in units, with I real and Q imaginary."""
    total = 0j
    for value, reference, axis in ((i_value, reference_i, 1), (q_value, reference_q, 1j)):
        for units, state in zip(HALF_GROUP_UNITS, half_group_states(value, reference)):
            total += axis * units * {PLUS: 1, MINUS: -1}.get(state, 0)
    return total


def on_counts(lines_word):
    """Switches on at (dp, dn, outp, outn) of each array, counted in units, for a word."""
    counts = []
    for array in range(2):
        dp = dn = outp = outn = 0.0
        for group, units in enumerate(HALF_GROUP_UNITS):
            a = lines_word >> (LINES_PER_ARRAY * array + 2 * group) & 1
            b = lines_word >> (LINES_PER_ARRAY * array + 2 * group + 1) & 1
            dp += units
            dn += units
            outp += units * (a + (1 - b))
            outn += units * ((1 - a) + b)
        counts.append((dp, dn, outp, outn))
    return counts


def quantization():
    """RMS phase (degrees) and gain (dB) error of the table itself, means removed."""
    phases, gains = [], []
    for code in range(STATES):
        i_value, q_value = weights(code)
        error = math.degrees(math.atan2(Q_SENSE * q_value, i_value)) - STEP_DEG * code
        phases.append((error + 180) % 360 - 180)
        gains.append(20 * math.log10(math.hypot(i_value, q_value)))
    mean_phase, mean_gain = sum(phases) / STATES, sum(gains) / STATES
    phase_rms = math.sqrt(sum((p - mean_phase) ** 2 for p in phases) / STATES)
    gain_rms = math.sqrt(sum((g - mean_gain) ** 2 for g in gains) / STATES)
    return phase_rms, gain_rms


def main():
    print("code  I    Q   word")
    for code in range(STATES):
        i_value, q_value = weights(code)
        print(f"{code:4d} {i_value:4d} {q_value:4d}  {code_word(code):010x}")
    phase_rms, gain_rms = quantization()
    print(f"table_phase_rms_deg = {phase_rms:.3f}")
    print(f"table_gain_rms_db = {gain_rms:.3f}")


if __name__ == "__main__":
    main()
