import math

import numpy as np
import pytest

from thips import modelrecords, p1db

F0 = modelrecords.F0


def two_tones(tmp_path, gain=0.3, cubic=0.03, stop=None):
    """A tones file as the linearity deck writes it, for y = gain x - cubic x^3 of the differential EMF x."""
    stop = stop or modelrecords.TONE_SETTLE_S + modelrecords.TONE_WINDOW_S
    times = np.arange(0, stop + 0.5e-12, 0.5e-12)
    amplitude = p1db.open_circuit_amplitude(modelrecords.TONE_DBM)
    emf = amplitude * sum(np.sin(2 * np.pi * (F0 + sign * modelrecords.SPACING / 2) * times) for sign in (-1, 1))
    output = gain * emf - cubic * emf**3
    path = tmp_path / "tones_0.txt"
    np.savetxt(path, np.column_stack([times, emf, times, output]))
    return path, amplitude


def test_output_ip3_of_a_cubic(tmp_path):
    gain, cubic = 0.3, 0.03
    path, amplitude = two_tones(tmp_path, gain, cubic)
    fundamental = gain * amplitude - 9 / 4 * cubic * amplitude**3
    product = 3 / 4 * cubic * amplitude**3
    power = 10 * math.log10(fundamental**2 / 200 / 1e-3)
    expected = power + (power - 10 * math.log10(product**2 / 200 / 1e-3)) / 2
    oip3, found_gain = modelrecords.output_ip3(path)
    assert oip3 == pytest.approx(expected, abs=0.01)
    assert found_gain == pytest.approx(power - modelrecords.TONE_DBM, abs=0.01)
    # far from compression the intercept is that of the cubic alone
    assert oip3 == pytest.approx(10 * math.log10((gain * math.sqrt(4 * gain / (3 * cubic))) ** 2 / 200 / 1e-3), abs=0.1)


def test_a_doubled_cubic_lowers_the_intercept_by_3_db(tmp_path):
    first, _ = modelrecords.output_ip3(two_tones(tmp_path, cubic=0.03)[0])
    second, _ = modelrecords.output_ip3(two_tones(tmp_path, cubic=0.06)[0])
    assert first - second == pytest.approx(10 * math.log10(2), abs=0.1)


def test_a_linear_output_or_a_short_run_fails(tmp_path):
    with pytest.raises(ValueError):
        modelrecords.output_ip3(two_tones(tmp_path, cubic=0.0)[0])
    with pytest.raises(ValueError):
        modelrecords.output_ip3(two_tones(tmp_path, stop=3e-9)[0])


def test_cards_of_a_corner(tmp_path):
    with pytest.raises(FileNotFoundError):
        modelrecords.cards(tmp_path)
    (tmp_path / "card_17.50ghz.lib").write_text(".model c thips_model\n")
    (tmp_path / "card_19.50ghz.lib").write_text(".model c thips_model\n")
    assert sorted(modelrecords.cards(tmp_path)) == [17.5e9, 19.5e9]
    (tmp_path / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.14\n")
    assert modelrecords.read_vdd(tmp_path) == 1.14
