"""Joining the extracted fingers of vga_core's switches."""

import pytest

from conftest import ROOT
from thips import fingers

CASE = ROOT / "tests" / "cases" / "fingers_small.spice"


def devices(tmp_path, monkeypatch):
    out = tmp_path / "joined.spice"
    monkeypatch.setattr("sys.argv", ["fingers", str(CASE), str(out)])
    fingers.main()
    text = out.read_text()
    return [line.split() for line in text.splitlines() if line.startswith("X")], text


def test_fingers_on_the_same_nets_are_joined_in_twos(tmp_path, monkeypatch):
    found, text = devices(tmp_path, monkeypatch)
    # four fingers between outp and dip on g1 make two switches of two fingers; the one on g2 stays alone
    counts = sorted((words[2], next(word for word in words if word.startswith("ng="))) for words in found)
    assert counts == [("g1", "ng=2"), ("g1", "ng=2"), ("g2", "ng=1")]
    assert "Cw0 outp vss 10f" in text


def test_areas_follow_the_drain_side(tmp_path, monkeypatch):
    found, _ = devices(tmp_path, monkeypatch)
    first = next(words for words in found if words[2] == "g1")
    params = dict(word.split("=") for word in first[6:])
    assert float(params["w"]) == pytest.approx(2.6e-6)
    # X0 (drain outp) and X1 (drain dip, turned round) give 0.442p + 0.442p on the outp side
    side = params["ad"] if first[1] == "outp" else params["as"]
    assert float(side) == pytest.approx(0.884e-12)


def test_a_transistor_without_width_is_refused():
    with pytest.raises(ValueError):
        fingers.join(["X0 a g b vss sg13_lv_nmos l=0.13u"])
