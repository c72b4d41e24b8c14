import math

import numpy as np
import pytest

from thips import codetable, testmode

BETA = 100.0


def pass_readings(phases_deg, beta_deg=BETA, shifter=15.0, reference=4.0, dark=0.02, gain=2e-3, law=0.0):
    """Readings of a pass for states of given phase against ref_i, ref_q leading ref_i by beta, in units
    of the arrays, through a detector whose reading departs from the square law by law at 19 units."""
    ref_i = reference
    ref_q = reference * 1.1 * np.exp(1j * math.radians(beta_deg))

    def reading(vector):
        power = abs(vector) ** 2
        return dark + gain * power * (1 + law * power / 19 ** 2)

    sequence = [dark, reading(ref_i + ref_q)]
    for phase in phases_deg:
        state = shifter * np.exp(1j * math.radians(phase))
        for vector in (state, ref_i, state + ref_i, ref_q, state + ref_q):
            sequence.append(reading(vector))
    return sequence


# state 0 lies on ref_i, as in the code table
PHASES = 45.0 * np.arange(8) + np.array([0, 1.5, -2, 0.5, 3, -1, 0, 2])


def test_recovers_phases_with_a_reference_angle_of_100_degrees():
    recovered, beta = testmode.recover(*testmode.split_pass(pass_readings(PHASES)))
    assert beta == pytest.approx(BETA, abs=1e-9)
    assert testmode.error_rms(recovered, PHASES) == pytest.approx(0.0, abs=1e-9)


def test_assuming_90_degrees_would_be_wrong():
    dark, references, states = testmode.split_pass(pass_readings(PHASES, beta_deg=110.0))
    recovered, beta = testmode.recover(dark, references, states)
    assert beta == pytest.approx(110.0, abs=1e-9)
    assert testmode.error_rms(recovered, PHASES) == pytest.approx(0.0, abs=1e-9)
    shifter, ref_i, with_i, ref_q, with_q = testmode.powers(states, dark).T
    c_i = testmode.cosine(with_i, shifter, ref_i)
    c_q = testmode.cosine(with_q, shifter, ref_q)
    naive = np.degrees(np.arctan2(c_q, c_i))
    assert testmode.error_rms(naive, PHASES) > 4.0


def test_known_error_against_ac_phases():
    recovered, _ = testmode.recover(*testmode.split_pass(pass_readings(PHASES)))
    shifted = PHASES + np.tile([3.0, -3.0], 4)
    assert testmode.error_rms(recovered, shifted) == pytest.approx(3.0, abs=1e-9)


def test_phases_across_the_wrap():
    phases = np.concatenate([[0.0], 179.0 + 45.0 * np.arange(7)])
    recovered, _ = testmode.recover(*testmode.split_pass(pass_readings(phases)))
    assert testmode.error_rms(recovered, phases) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("level", [0.0, -0.01])
def test_power_at_or_below_zero_is_refused(level):
    sequence = pass_readings(PHASES)
    sequence[3] = sequence[0] + level
    with pytest.raises(ValueError):
        testmode.recover(*testmode.split_pass(sequence))


def test_a_short_pass_fails():
    with pytest.raises(ValueError):
        testmode.split_pass(pass_readings(PHASES)[:-1])


def test_garbled_reading_fails():
    sequence = pass_readings(PHASES)
    sequence[5] = float("nan")
    with pytest.raises(ValueError):
        testmode.recover(*testmode.split_pass(sequence))


def test_inverted_q_path_reads_as_its_mirror_image():
    # the datasheet's limit of the test mode: the recovery returns the negative of each true phase
    beta = math.radians(BETA)
    ref_i, ref_q = 4.0, -4.4 * np.exp(1j * beta)
    weights = [codetable.weights(code) for code in range(0, codetable.STATES, 4)]
    states = [i - q * np.exp(1j * beta) for i, q in weights]
    sequence = [0.0, abs(ref_i + ref_q) ** 2]
    for state in states:
        sequence += [abs(vector) ** 2 for vector in (state, ref_i, state + ref_i, ref_q, state + ref_q)]
    recovered, found = testmode.recover(*testmode.split_pass(sequence))
    assert found == pytest.approx(180.0 - BETA, abs=1e-9)
    assert recovered == pytest.approx(-np.degrees(np.angle(states)), abs=1e-9)
    assert np.all(np.diff(np.unwrap(np.radians(recovered))) > 0)


def test_square_law_inverts_to_the_reading_itself():
    assert testmode.invert_law([0.5, 2.0], 0.0) == pytest.approx([0.5, 2.0])


def test_inverted_law_gives_back_the_power():
    power = np.array([0.1, 1.0, 3.0])
    assert testmode.invert_law(power + 0.05 * power ** 2, 0.05) == pytest.approx(power, rel=1e-12)


def test_a_reading_beyond_the_laws_peak_is_refused():
    with pytest.raises(ValueError):
        testmode.invert_law(1.0, -1.0)


@pytest.mark.parametrize("law", [-0.12, 0.0, 0.08, 0.2])
def test_the_measured_law_removes_a_compressed_or_expanded_detector(law):
    sequence = pass_readings(PHASES, law=law)
    dark, references, states = testmode.split_pass(sequence)
    fitted, _ = testmode.recover(dark, references, states)
    assert testmode.error_rms(fitted, PHASES) == pytest.approx(0.0, abs=0.01)
    departure = testmode.law_departure_pct(dark, states, testmode.fit_law(dark, references, states))
    largest = max(abs(15 * np.exp(1j * math.radians(p)) + 4 * 1.1 * np.exp(1j * math.radians(BETA))) ** 2
                  for p in PHASES)
    assert departure == pytest.approx(100 * law * largest / 19 ** 2, abs=0.2)
    if law:
        square, _ = testmode.recover(dark, references, states, law=False)
        assert testmode.error_rms(square, PHASES) > 0.3


def test_the_law_needs_no_ratio_of_the_units():
    # references and states off their code-table sizes, as unit mismatch leaves them
    sequence = pass_readings(PHASES, shifter=14.2, reference=4.3, law=0.15)
    fitted, _ = testmode.recover(*testmode.split_pass(sequence))
    assert testmode.error_rms(fitted, PHASES) == pytest.approx(0.0, abs=0.01)


def test_a_pass_without_a_geometry_fails():
    sequence = pass_readings(PHASES)
    sequence[1] = sequence[0] + 1e-9
    with pytest.raises(ValueError):
        testmode.recover(*testmode.split_pass(sequence))
