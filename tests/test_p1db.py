import numpy as np
import pytest

from thips import p1db

F0 = 19.5e9
STEP = 10 / F0


def stepped(powers_dbm, a1=0.5, a3=0.0):
    """Input and output of y = a1 x - a3 x^3 for a tone stepped through the powers (available, 100 ohm)."""
    times = np.arange(0, len(powers_dbm) * STEP + 1 / (256 * F0), 1 / (128 * F0))
    amplitudes = np.sqrt(8 * 100 * 1e-3 * 10 ** (np.asarray(powers_dbm) / 10)) / 2
    level = amplitudes[np.minimum((times / STEP).astype(int), len(powers_dbm) - 1)]
    inputs = level * np.sin(2 * np.pi * F0 * times)
    return times, inputs, a1 * inputs - a3 * inputs**3


def test_cubic_compression_point():
    powers = np.linspace(-45, -15, 61)
    a1, a3 = 0.5, 40.0
    times, inputs, outputs = stepped(powers, a1, a3)
    gains = p1db.gains_db(times, inputs, outputs, F0, STEP, len(powers), 4)
    power, reached = p1db.compression_point(powers, gains)
    amplitude = np.sqrt((1 - 10 ** (-1 / 20)) * 4 / 3 * a1 / a3)
    expected = 10 * np.log10((2 * amplitude) ** 2 / (8 * 100) / 1e-3)
    assert reached
    assert power == pytest.approx(expected, abs=0.15)


def test_linear_amplifier_gives_a_lower_bound():
    powers = np.linspace(-30, -10, 6)
    times, inputs, outputs = stepped(powers)
    gains = p1db.gains_db(times, inputs, outputs, F0, STEP, len(powers), 4)
    assert gains == pytest.approx(np.full(6, 20 * np.log10(0.5)), abs=1e-3)
    assert p1db.compression_point(powers, gains) == (-10.0, False)


def test_window_outside_the_run_fails():
    times, inputs, _ = stepped([-30, -20])
    with pytest.raises(ValueError):
        p1db.tone(times, inputs, F0, times[-1], 4)


def test_falling_powers_are_refused():
    with pytest.raises(ValueError):
        p1db.compression_point([-10, -20], [0, 0])


def run_table(path, a1, a3_by_code):
    """The bench's four columns for y = a1 x - a3 x^3 of the half EMF, with a3 set by the code of each segment."""
    segments, end = p1db.schedule()
    times = np.arange(0, end + 0.1e-9, 1 / (64 * F0))
    envelope = np.array(p1db.envelope())
    amplitude = np.interp(times, envelope[:, 0], envelope[:, 1]) / 2
    inputs = 2 * amplitude * np.sin(2 * np.pi * F0 * times)
    a3 = np.zeros_like(times)
    for start, stop, code, _, _ in segments:
        a3[(times >= start) & (times < stop)] = a3_by_code[code]
    outputs = a1 * inputs / 2 - a3 * (inputs / 2)**3
    np.savetxt(path, np.column_stack([times, inputs, times, outputs]))


def test_small_signal_steps_come_first():
    segments, _ = p1db.schedule()
    measured = [(code, index) for _, _, code, _, index in segments if index is not None]
    assert measured[:2] == [(p1db.CODES[0], 0), (p1db.CODES[1], 0)]
    assert all(power == p1db.POWERS_DBM[0] for _, _, _, power, index in segments[:4])
    assert sorted(measured) == sorted((code, index) for code in p1db.CODES for index in range(len(p1db.POWERS_DBM)))


def test_phase_inputs_follow_the_code():
    segments, _ = p1db.schedule()
    for start, stop, code, _, _ in segments:
        middle = (start + stop) / 2
        for bit in range(5):
            points = np.array(p1db.phase_pwl(bit))
            assert np.interp(middle, points[:, 0], points[:, 1]) == code >> bit & 1


def test_measure_finds_each_states_compression(tmp_path):
    path = tmp_path / "p1db.txt"
    a1 = 0.1
    a3_by_code = {p1db.CODES[0]: 0.02, p1db.CODES[1]: 0.08}
    run_table(path, a1, a3_by_code)
    results = p1db.measure(path)
    for code, power, reached, gains in results:
        amplitude = np.sqrt((1 - 10 ** (-1 / 20)) * 4 / 3 * a1 / a3_by_code[code])
        expected = 10 * np.log10((2 * amplitude) ** 2 / (8 * 100) / 1e-3)
        assert reached
        assert gains[0] == pytest.approx(20 * np.log10(a1 / 2), abs=0.01)
        assert power == pytest.approx(expected, abs=0.3)
    assert results[0][1] > results[1][1] + 5


def test_measure_refuses_a_garbled_table(tmp_path):
    path = tmp_path / "p1db.txt"
    np.savetxt(path, np.zeros((10, 3)))
    with pytest.raises(ValueError):
        p1db.measure(path)
