import numpy as np
import pytest

from thips import testbench


def table(stop=91e-9, step=1e-12):
    """pass.txt of a run whose det_out steps by 1 mV at each clock edge from the pass's first, det_ref at 0.2 V."""
    times = np.arange(0, stop, step)
    level = 0.6 + 1e-3 * np.floor((times - testbench.PASS_EDGE_S) / testbench.PERIOD_S + 1).clip(0)
    columns = [times, level, times, np.full_like(times, 0.2)]
    for _ in range(3):
        columns += [times, np.zeros_like(times)]
    return np.column_stack(columns)


def test_each_reading_is_its_own_level():
    readings = testbench.readings(table())
    assert len(readings) == testbench.READINGS
    assert readings[0] == pytest.approx(0.401, abs=1e-9)
    assert readings[-1] == pytest.approx(0.400 + 1e-3 * testbench.READINGS, abs=1e-9)


def test_a_run_that_ends_early_fails():
    with pytest.raises(ValueError, match="before the last reading"):
        testbench.readings(table(stop=80e-9))


def test_a_garbled_table_fails():
    with pytest.raises(ValueError, match="10 columns"):
        testbench.readings(table()[:, :8])


def test_the_pass_takes_its_own_integration(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = testbench.transient_deck(tmp_path, 91e-9)
    assert f".option {testbench.TRANSIENT_OPTIONS}\n" in deck
    assert ".tran 2p 9.1000e-08 0 2p\n" in deck
    assert ".tran 2p 9.1000e-08 0 0.5p\n" in testbench.transient_deck(tmp_path, 91e-9, "method=trap", 0.5e-12)


def test_the_port_load_of_the_pass(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.sp")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    grounded = testbench.transient_deck(tmp_path, 91e-9)
    floating = testbench.transient_deck(tmp_path, 91e-9, load="floating")
    opened = testbench.transient_deck(tmp_path, 91e-9, load="open")
    assert "rout_p rfout_p 0 50\nrout_n rfout_n 0 50\n" in grounded and "rout_d" not in grounded
    assert "rout_d rfout_p rfout_n 100\n" in floating and "rout_p" not in floating
    assert "rout_" not in opened
