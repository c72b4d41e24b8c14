import numpy as np
import pytest

from thips import curves, p1db

LEVELS = np.array([1.0, 2.0, 2.39, 3.0, 4.0, 6.0, 9.6, 14.4, 19.0, 24.0])


def write_law(path, amplitude, reading):
    np.savetxt(path, np.column_stack([amplitude, reading]), header="amplitude_mv above_dark_mv")


def test_square_law_from_the_small_levels(tmp_path):
    # square law up to 4 mV, then 10% short at 19 mV and 20% short at 24 mV
    shortfall = np.where(LEVELS == 19.0, 0.9, np.where(LEVELS == 24.0, 0.8, 1.0))
    write_law(tmp_path / "law.txt", LEVELS, 1.25 * LEVELS**2 * shortfall)
    amplitude, reading = curves.read_law(tmp_path / "law.txt")
    k, departure = curves.square_law(amplitude, reading)
    assert k == pytest.approx(1.25)
    assert departure[LEVELS == 19.0][0] == pytest.approx(-10.0)
    assert departure[LEVELS == 24.0][0] == pytest.approx(-20.0)
    assert departure[LEVELS <= 4.0] == pytest.approx(np.zeros(5), abs=1e-9)


def test_law_figures_printed(tmp_path, capsys):
    write_law(tmp_path / "law.txt", LEVELS, 2.0 * LEVELS**2 * np.where(LEVELS > 5, 1.05, 1.0))
    assert curves.main(["law", "--folder", str(tmp_path)]) == 0
    text = capsys.readouterr().out
    assert "law_k_per_mv = 2.00000" in text
    assert "law_error_large_pct = 5.000" in text


def test_square_law_refuses_falling_or_too_few_levels():
    with pytest.raises(ValueError):
        curves.square_law(LEVELS, -LEVELS**2)
    with pytest.raises(ValueError):
        curves.square_law(LEVELS, LEVELS**2, small=0.6)


@pytest.mark.parametrize("text", ["", "# header only\n", "0.5 0.3\n1.0 1.2\n", "0.5 0.3 1\n" * 10,
                                  "".join(f"{value} nan\n" for value in LEVELS),
                                  "".join(f"{value} x\n" for value in LEVELS),
                                  "".join(f"{value} 1\n" for value in LEVELS[::-1])])
def test_garbled_law_fails(tmp_path, text):
    path = tmp_path / "law.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        curves.read_law(path)


def test_missing_files_fail(tmp_path):
    for reader in (curves.read_law, curves.read_phases, curves.read_readings, curves.read_pass):
        with pytest.raises(FileNotFoundError):
            reader(tmp_path / "none.txt")


def test_phases(tmp_path):
    path = tmp_path / "phases.txt"
    np.savetxt(path, [[0, 10.0, 12.5], [4, 55.0, 57.0]], header="state recovered_deg ac_deg")
    states, recovered, ac = curves.read_phases(path)
    assert list(states) == [0, 4] and list(recovered) == [10.0, 55.0] and list(ac) == [12.5, 57.0]
    for bad in ("32 1 2\n", "1.5 1 2\n", "0 1\n"):
        path.write_text(bad)
        with pytest.raises(ValueError):
            curves.read_phases(path)


def test_readings_in_order(tmp_path):
    path = tmp_path / "readings.txt"
    np.savetxt(path, [[0, 0, 0, 1e-9, 2e-9, 0.01], [1, 0, 1, 3e-9, 4e-9, 0.02]])
    assert curves.read_readings(path).shape == (2, 6)
    np.savetxt(path, [[1, 0, 0, 1e-9, 2e-9, 0.01], [0, 0, 1, 3e-9, 4e-9, 0.02]])
    with pytest.raises(ValueError):
        curves.read_readings(path)
    np.savetxt(path, [[0, 0, 0, 2e-9, 1e-9, 0.01]])
    with pytest.raises(ValueError):
        curves.read_readings(path)


@pytest.mark.parametrize("a1, offset_db", [(1.0, 0.0), (0.5, -6.0206)])
def test_p1db_output_power_against_available_power(tmp_path, a1, offset_db):
    # a linear stage whose output is a1 times the voltage of a matched input
    _, end = p1db.schedule()
    times = np.arange(0, end + 0.1e-9, 1 / (64 * p1db.F0))
    envelope = np.array(p1db.envelope())
    emf = np.interp(times, envelope[:, 0], envelope[:, 1]) * np.sin(2 * np.pi * p1db.F0 * times)
    np.savetxt(tmp_path / "p1db_0.txt", np.column_stack([times, emf, times, a1 * emf / 2]))
    inputs, outputs, _, reached = curves.p1db_curve(tmp_path, 0)
    assert not reached
    assert outputs - inputs == pytest.approx(np.full(len(inputs), offset_db), abs=0.01)


def test_corner_folders(tmp_path):
    for root, corner in (("one", "ff_cold"), ("one", "tt"), ("two", "ss_hot")):
        (tmp_path / root / "spec" / "ac" / corner).mkdir(parents=True)
    (tmp_path / "one" / "spec" / "ac" / "ss_cold_s1").mkdir()
    found = curves.corner_folders([f"{tmp_path / 'one'}=CI run", tmp_path / "two"], "ac")
    assert [(corner, run) for corner, _, run in found] == [("tt", "CI run"), ("ss_hot", str(tmp_path / "two")),
                                                          ("ff_cold", "CI run")]
    assert found[1][1] == tmp_path / "two" / "spec" / "ac" / "ss_hot"
    with pytest.raises(FileNotFoundError):
        curves.corner_folders([tmp_path / "one"], "noise")
    (tmp_path / "two" / "spec" / "ac" / "tt").mkdir()
    with pytest.raises(ValueError):
        curves.corner_folders([tmp_path / "one", tmp_path / "two"], "ac")
