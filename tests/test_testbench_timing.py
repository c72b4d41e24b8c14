import re

import pytest

from thips import testbench

SOURCES = testbench.pass_sources(0.01, testbench.STRIDE)


def source_line(name):
    found = [line for line in SOURCES.splitlines() if line.split()[0] == name]
    assert len(found) == 1, f"no single {name} in the pass sources"
    return found[0]


def reset_release_s():
    times = re.match(r"vrst rst_n 0 pwl\(0 0 (\S+) 0 (\S+) \{vdd\}\)$", source_line("vrst"))
    assert times, "rst_n is not one rising step"
    return (float(times[1]) + float(times[2])) / 2


def clock_edges_s(count):
    pulse = re.match(r"vclk clk 0 pulse\(0 \{vdd\} (\S+) (\d+)p \d+p \S+ (\S+)\)$", source_line("vclk"))
    assert pulse, "the clock is not a pulse"
    first = float(pulse[1]) + float(pulse[2]) * 1e-12 / 2
    return [first + index * float(pulse[3]) for index in range(count)]


def test_test_is_high_from_the_operating_point():
    assert source_line("vtest") == "vtest test 0 {vdd}"


def test_pass_starts_on_the_third_edge_after_the_reset_release():
    after = [edge for edge in clock_edges_s(10) if edge > reset_release_s()]
    assert after[2] == pytest.approx(testbench.PASS_EDGE_S, abs=1e-15)
    assert testbench.PASS_EDGE_S == pytest.approx(5e-9)


def test_each_window_lies_inside_its_reading():
    edges = clock_edges_s(testbench.READINGS + 4)
    start = edges.index(min(edges, key=lambda edge: abs(edge - testbench.PASS_EDGE_S)))
    for index in (0, 1, testbench.READINGS - 1):
        end = testbench.window_end(index)
        assert edges[start + index] + 1e-9 < end - testbench.AVERAGED_PERIODS / testbench.F0
        assert end < edges[start + index + 1]
    assert testbench.window_end(0) == pytest.approx(6.95e-9)


def test_the_transient_holds_the_pass_and_the_period_after_it():
    assert testbench.pass_stop(testbench.READINGS) == pytest.approx(91e-9)
    assert testbench.pass_stop(testbench.READINGS) > testbench.window_end(testbench.READINGS - 1) + testbench.PERIOD_S


def test_the_circuit_takes_test_from_the_node_that_ctrl_reads():
    dut = testbench.DUT.split()
    assert dut[dut.index("thips") - 3] == "test"
    assert "[phase4 phase3 phase2 phase1 phase0 stride1 stride0 test rst_n clk]" in testbench.cosim()


def test_the_ac_run_holds_test_high_for_the_detector_noise(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = testbench.ac_deck(tmp_path).splitlines()
    assert "vtest test 0 {vdd}" in deck
