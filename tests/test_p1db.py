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


def run_table(path, a1, a3):
    """The bench's four columns for y = a1 x - a3 x^3 of the half EMF, over one state's run."""
    _, end = p1db.schedule()
    times = np.arange(0, end + 0.1e-9, 1 / (64 * F0))
    envelope = np.array(p1db.envelope())
    inputs = np.interp(times, envelope[:, 0], envelope[:, 1]) * np.sin(2 * np.pi * F0 * times)
    outputs = a1 * inputs / 2 - a3 * (inputs / 2)**3
    np.savetxt(path, np.column_stack([times, inputs, times, outputs]))


def test_small_signal_step_comes_first():
    segments, _ = p1db.schedule()
    assert segments[0][3] is None and segments[1][3] == 0
    assert [power for _, _, power, index in segments if index is not None] == list(p1db.POWERS_DBM)


def test_measure_finds_the_compression_point(tmp_path):
    a1 = 0.1
    for a3 in (0.02, 0.08):
        path = tmp_path / f"p1db_{a3}.txt"
        run_table(path, a1, a3)
        power, reached, gains = p1db.measure(path)
        amplitude = np.sqrt((1 - 10 ** (-1 / 20)) * 4 / 3 * a1 / a3)
        expected = 10 * np.log10((2 * amplitude) ** 2 / (8 * 100) / 1e-3)
        assert reached
        assert gains[0] == pytest.approx(20 * np.log10(a1 / 2), abs=0.01)
        assert power == pytest.approx(expected, abs=0.3)


def test_measure_refuses_a_garbled_table(tmp_path):
    path = tmp_path / "p1db.txt"
    np.savetxt(path, np.zeros((10, 3)))
    with pytest.raises(ValueError):
        p1db.measure(path)


def test_deck_holds_test_low_at_the_circuit_and_at_ctrl(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    lines = p1db.deck(0).splitlines()
    assert "vtest test 0 0" in lines
    assert "+ det_out det_ref test vdd vss thips" in lines
    assert ".nodeset v(xdut.det_en)=0" in lines
