import numpy as np
import pytest

from thips import ac, codetable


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
