import numpy as np
import pytest
import skrf

from tests.conftest import ROOT
from thips import rf

CASES = ROOT / "tests" / "cases"
F0 = 19.5e9


def network(transmission, reflection=0.0, frequencies=(18e9, 19.5e9, 21e9)):
    """A 4-port whose only mixed-mode terms are Sdd21 = Sdd12 = transmission and Sdd11 = Sdd22 = reflection."""
    mixed = np.zeros((len(frequencies), 4, 4), complex)
    mixed[:, 1, 0] = mixed[:, 0, 1] = transmission
    mixed[:, 0, 0] = mixed[:, 1, 1] = reflection
    single = rf.MIXED.T @ mixed @ rf.MIXED
    return skrf.Network(frequency=skrf.Frequency.from_f(np.array(frequencies), unit="Hz"), s=single, z0=50)


def states(offset_deg=30.0, errors_deg=None, sense=1, gain_db=-10.0):
    errors_deg = np.zeros(32) if errors_deg is None else errors_deg
    angles = np.radians(offset_deg + sense * 11.25 * np.arange(32) + errors_deg)
    return 10 ** (gain_db / 20) * np.exp(1j * angles)


def test_mixed_mode_of_a_through():
    through = np.zeros((1, 4, 4), complex)
    through[0, 0, 2] = through[0, 2, 0] = through[0, 1, 3] = through[0, 3, 1] = 1
    straight = skrf.Network(frequency=skrf.Frequency.from_f(np.array([F0]), unit="Hz"), s=through, z0=50)
    assert rf.sdd21(straight, F0) == pytest.approx(1.0)
    crossed = straight.copy()
    crossed.renumber([2, 3], [3, 2])
    assert rf.sdd21(crossed, F0) == pytest.approx(-1.0)


def test_known_phase_errors():
    errors = 4.0 * np.sin(2 * np.pi * 3 * np.arange(32) / 32)
    transmissions = [rf.sdd21(network(value), F0) for value in states(errors_deg=errors)]
    assert rf.summary(transmissions)["phase_rms_deg"] == pytest.approx(4.0 / np.sqrt(2), abs=1e-6)


def test_doubled_error_doubles_the_figure():
    errors = np.tile([1.0, -1.0], 16)
    assert rf.summary(states(errors_deg=errors))["phase_rms_deg"] == pytest.approx(1.0, abs=1e-9)
    assert rf.summary(states(errors_deg=2 * errors))["phase_rms_deg"] == pytest.approx(2.0, abs=1e-9)


def test_swapped_q_sign_is_caught():
    figure = rf.summary(states(sense=-1))["phase_rms_deg"]
    assert figure > 8.0
    assert figure == pytest.approx(103.9, abs=0.5)


def test_insertion_phase_near_the_wrap():
    errors = np.tile([0.5, -0.5], 16)
    assert rf.summary(states(offset_deg=179.0, errors_deg=errors))["phase_rms_deg"] == pytest.approx(0.5, abs=1e-9)
    assert rf.summary(states(offset_deg=-179.0, errors_deg=errors))["phase_rms_deg"] == pytest.approx(0.5, abs=1e-9)


def test_gain_error_and_mean():
    values = states(gain_db=-12.0) * 10 ** (np.tile([0.5, -0.5], 16) / 20)
    figures = rf.summary(values)
    assert figures["gain_rms_db"] == pytest.approx(0.5, abs=1e-9)
    assert figures["gain_mean_db"] == pytest.approx(-12.0, abs=1e-9)


@pytest.mark.parametrize("order", [(0.5, 0.2), (0.2, 0.5)])
def test_s11_worst_in_both_orders(order):
    networks = [network(0.3, reflection) for reflection in order]
    level, code, frequency = rf.s11_worst_db(networks)
    assert level == pytest.approx(20 * np.log10(0.5))
    assert code == order.index(0.5)


def test_s11_outside_the_band_is_ignored():
    wide = network(0.3, 0.1, frequencies=(10e9, 19.5e9, 30e9))
    wide.s[0] = rf.MIXED.T @ np.diag([0.9, 0.9, 0, 0]) @ rf.MIXED
    assert rf.s11_worst_db([wide])[0] == pytest.approx(-20.0)


def test_sweep_file_round_trip():
    sweep = rf.read_sweep(CASES / "sweep_through.txt")
    assert sweep.nports == 4
    assert rf.sdd21(sweep, F0) == pytest.approx(0.5j, abs=1e-6)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        rf.read_sweep(tmp_path / "absent.txt")


def test_garbled_sweep_fails():
    with pytest.raises(ValueError):
        rf.read_sweep(CASES / "sweep_garbled.txt")


def test_frequency_not_in_sweep_fails():
    with pytest.raises(ValueError):
        rf.sdd21(network(1.0), 20e9)


def test_zero_transmission_is_refused():
    with pytest.raises(ValueError):
        rf.phase_errors([1.0, 0.0])


@pytest.mark.parametrize("order", [(0.6, 0.1), (0.1, 0.6)])
def test_s22_worst_in_both_orders_apart_from_s11(order):
    networks = []
    for reflection in order:
        sweep = network(0.3, 0.05)
        sweep.s[:, :, :] = rf.MIXED.T @ np.array([[0.05, 0.3, 0, 0], [0.3, reflection, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0]]) @ rf.MIXED
        networks.append(sweep)
    level, code, _ = rf.s22_worst_db(networks)
    assert level == pytest.approx(20 * np.log10(0.6))
    assert code == order.index(0.6)
    assert rf.s11_worst_db(networks)[0] == pytest.approx(20 * np.log10(0.05))
