import pytest

from tests.conftest import ROOT
from thips import codetable, words

DUMP = ROOT / "build" / "ctrl" / "words.txt"


def test_every_code_keeps_the_same_switches_on():
    counts = {tuple(codetable.on_counts(codetable.code_word(code))[array]) for code in range(32) for array in range(2)}
    assert counts == {(19.0, 19.0, 19.0, 19.0)}


def test_words_put_the_table_weights_on_the_output():
    for code in range(32):
        i_value, q_value = codetable.weights(code)
        assert codetable.vector(i_value, q_value) == complex(i_value, q_value)


def test_references_add_four_units_each():
    assert codetable.vector(0, 0, True, False) == 4
    assert codetable.vector(0, 0, False, True) == 4j


def test_table_quantization():
    phase, gain = codetable.quantization()
    assert phase == pytest.approx(0.352, abs=0.001)
    assert gain == pytest.approx(0.229, abs=0.001)


def test_ctrl_words_equal_the_table():
    found = words.read_dump(DUMP)
    assert found == [codetable.code_word(code) for code in range(32)]


def test_garbled_dump_fails(tmp_path):
    bad = tmp_path / "words.txt"
    bad.write_text("00 999999ffff\n01\n")
    with pytest.raises(ValueError):
        words.read_dump(bad)


def test_missing_code_fails(tmp_path):
    short = tmp_path / "words.txt"
    short.write_text("".join(f"{code:02x} {codetable.code_word(code):010x}\n" for code in range(31)))
    with pytest.raises(ValueError):
        words.read_dump(short)
