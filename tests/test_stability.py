import numpy as np
import pytest

from thips import stability


def write(path, frequency, y):
    """A wrdata file of outp and outn for 1 A into each output with admittance y."""
    volts = 1 / y
    columns = [frequency, volts.real, volts.imag, frequency, volts.real, volts.imag]
    np.savetxt(path, np.column_stack(columns))


def tank(frequency, conductance, capacitance=250e-15, inductance=0.26e-9):
    omega = 2 * np.pi * frequency
    return conductance + 1j * (omega * capacitance - 1 / (omega * inductance))


def test_the_conductance_at_the_resonance(tmp_path):
    frequency = np.linspace(1e9, 60e9, 1181)
    write(tmp_path / "cm_open", frequency, tank(frequency, -0.6e-3))
    (found,) = stability.resonances(*stability.admittance(tmp_path / "cm_open"))
    assert found[0] == pytest.approx(1 / (2 * np.pi * np.sqrt(250e-15 * 0.26e-9)), rel=1e-3)
    assert found[1] == pytest.approx(-0.6e-3)


def test_every_load_printed_and_the_least_kept(tmp_path, capsys):
    frequency = np.linspace(1e9, 60e9, 1181)
    for load, conductance in (("open", 2.4e-3), ("floating", 2.5e-3), ("grounded", 20e-3)):
        write(tmp_path / f"cm_{load}", frequency, tank(frequency, conductance))
    assert stability.main(["--folder", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "cm_conductance_open_ms = 2.4000" in out
    assert "cm_conductance_grounded_ms = 20.0000" in out


def test_no_resonance_fails(tmp_path):
    frequency = np.linspace(1e9, 60e9, 1181)
    for load in stability.LOADS:
        write(tmp_path / f"cm_{load}", frequency, 1e-3 + 1j * 2 * np.pi * frequency * 250e-15)
    with pytest.raises(SystemExit, match="no common-mode resonance"):
        stability.main(["--folder", str(tmp_path)])


def test_a_short_file_fails(tmp_path):
    np.savetxt(tmp_path / "cm_open", np.ones((2, 6)))
    with pytest.raises(ValueError, match="at least 3 rows"):
        stability.admittance(tmp_path / "cm_open")
