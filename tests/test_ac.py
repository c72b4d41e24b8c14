import numpy as np
import pytest

from thips import ac, codetable, rf


def dc_row(word, vdd=1.2, outp=1.0, outn=1.0):
    """One operating-point row as the ac bench writes it, with the drivers doing as the word says."""
    lines = [word >> line & 1 for line in range(codetable.LINES)]
    gi = [vdd * level for line in lines[:20] for level in (line, 1 - line)]
    gq = [vdd * level for line in lines[20:] for level in (line, 1 - line)]
    values = [outp, outn, 10.0, 3600.0, 3600.0, 150.0] + gi + gq
    return " ".join(f"0 {value}" for value in values) + "\n"


def test_switch_counts_of_every_code(tmp_path):
    for code in range(32):
        path = tmp_path / f"dc_{code}"
        path.write_text(dc_row(codetable.code_word(code)))
        counts = ac.switch_counts(ac.read_dc(path), 1.2)
        assert counts == [(20, 20, 20, 20), (20, 20, 20, 20)]


def test_a_wrong_complement_changes_the_counts(tmp_path):
    path = tmp_path / "dc_0"
    text = dc_row(codetable.code_word(0)).split()
    text[2 * 6 + 1] = "0.0"
    path.write_text(" ".join(text))
    counts = ac.switch_counts(ac.read_dc(path), 1.2)
    assert counts[0][0] == 19


def test_gate_lines_against_the_word(tmp_path):
    words = [codetable.code_word(code) for code in range(32)]
    for code in range(32):
        (tmp_path / f"dc_{code}").write_text(dc_row(words[code]))
    rows, errors = ac.steering(tmp_path, 1.2, words)
    assert errors == 0
    shifted = words[1:] + words[:1]
    assert ac.steering(tmp_path, 1.2, shifted)[1] > 0


def test_missing_or_garbled_operating_point_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        ac.read_dc(tmp_path / "dc_0")
    (tmp_path / "dc_1").write_text("0 1.0 0 nan\n")
    with pytest.raises(ValueError):
        ac.read_dc(tmp_path / "dc_1")


def write_sweep(path, transmission, input_reflection, output_reflection, frequencies):
    """An sp file as the ac bench writes it, for a 4-port with the given mixed-mode terms at each frequency."""
    rows = []
    for f, out in zip(frequencies, output_reflection):
        mixed = np.zeros((4, 4), complex)
        mixed[1, 0] = mixed[0, 1] = transmission
        mixed[0, 0] = input_reflection
        mixed[1, 1] = out
        single = rf.MIXED.T @ mixed @ rf.MIXED
        rows.append(" ".join(f"{f:.9e} {value.real:.12e} {value.imag:.12e}" for value in single.reshape(-1)))
    path.write_text("\n".join(rows) + "\n")


def test_output_reflection_printed_over_the_band_and_at_19g5(tmp_path, capsys):
    frequencies = [18e9, 19.5e9, 21e9]
    for code in range(codetable.STATES):
        angle = np.exp(1j * np.radians(11.25 * code))
        # S22 of 0.5 at 18 GHz in code 7 and 0.4 at 19.5 GHz in code 20, S11 far lower
        output = [0.5 if code == 7 else 0.3, 0.4 if code == 20 else 0.2, 0.25]
        write_sweep(tmp_path / f"sp_{code}", 0.25 * angle, 0.05, output, frequencies)
    assert ac.main(["--folder", str(tmp_path), "--s11", "--s22"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["s22_worst_db"]) == pytest.approx(20 * np.log10(0.5), abs=1e-3)
    assert float(printed["s22_19g5_db"]) == pytest.approx(20 * np.log10(0.4), abs=1e-3)
    assert float(printed["s11_worst_db"]) == pytest.approx(20 * np.log10(0.05), abs=1e-3)
    assert float(printed["gain_mean_db"]) == pytest.approx(20 * np.log10(0.25), abs=1e-6)
