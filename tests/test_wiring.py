"""The wiring bench's reading of an extracted netlist."""

import pytest

from conftest import ROOT
from thips import wiring

CASE = ROOT / "tests" / "cases" / "wiring_small.spice"


def test_totals_imbalances_and_iq_coupling():
    found = wiring.figures(wiring.couplings(CASE))
    assert found["wiring_outp_ff"] == pytest.approx(10 + 3)
    assert found["wiring_dip_ff"] == pytest.approx(1.2 + 3 + 2.5 + 5)
    assert found["imbalance_outp_outn_ff"] == pytest.approx(abs(13 - 12))
    assert found["out_coupling_imbalance_dip_ff"] == pytest.approx(0.5)
    assert found["iq_coupling_max_ff"] == pytest.approx(1.2)


def test_a_netlist_without_capacitors_is_refused(tmp_path):
    path = tmp_path / "schematic.spice"
    path.write_text(".subckt vga_core dip outp vss\nX0 outp g dip vss sg13_lv_nmos w=1u l=0.13u\n.ends vga_core\n")
    with pytest.raises(SystemExit):
        wiring.couplings(path)


def test_unreadable_capacitance_is_refused():
    with pytest.raises(ValueError):
        wiring.farads("3fF")
