import json
from pathlib import Path

import pytest

from thips import flow

CASES = Path(__file__).resolve().parent / "cases"
SLOW = (CASES / "flow_timing_slow.rpt").read_text()
ROUTE = (CASES / "flow_route.json").read_text()


def timing_report(setup, hold, late=1.05, early=0.95, recovery=1.2836, removal=0.2174, exit_delay=0.4364):
    return (f"[INFO ORD-0030] Using 1 thread(s).\nworst slack max {setup}\nworst slack min {hold}\n"
            f"worst slack recovery {recovery} at release_sync[0]$_DFF_PN0_/RESET_B\n"
            f"worst slack removal {removal} at state[1]$_DFFE_PN0P_/RESET_B\nexit delay {exit_delay} to g[27]\n"
            f"derate late {late:.5f} of 1.2778 ns\nderate early {early:.5f} of 0.2228 ns\n")


def run_folder(path, slow, fast, route=ROUTE):
    results = path / flow.RUN
    results.mkdir(parents=True)
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        (results / name).write_text("")
    metrics = path / flow.ROUTE_METRICS
    metrics.parent.mkdir(parents=True)
    metrics.write_text(route)
    (path / "timing_slow.rpt").write_text(slow)
    (path / "timing_fast.rpt").write_text(fast)
    return path


SLOW_FIGURES = {"setup": 0.1162, "hold": 0.2448, "recovery": 0.7801, "removal": 0.6174, "exit": 1.0093,
                "late": 1.05, "early": 0.95}


def test_known_slow_report():
    assert flow.parse_timing(SLOW) == SLOW_FIGURES


def test_garbled_report_fails():
    with pytest.raises(flow.FlowError, match="lacks hold, recovery, removal, exit, late, early"):
        flow.parse_timing((CASES / "flow_timing_garbled.rpt").read_text())


def test_slack_that_is_not_a_number_fails():
    with pytest.raises(flow.FlowError, match="lacks setup"):
        flow.parse_timing(SLOW.replace("worst slack max 0.1162", "worst slack max nan"))


@pytest.mark.parametrize("line", ["worst slack recovery", "worst slack removal", "exit delay"])
def test_missing_release_or_exit_line_fails(line):
    text = "\n".join(row for row in SLOW.splitlines() if not row.startswith(line))
    with pytest.raises(flow.FlowError, match="lacks"):
        flow.parse_timing(text)


def test_a_line_given_twice_fails():
    with pytest.raises(flow.FlowError, match="hold twice"):
        flow.parse_timing(SLOW + "worst slack min 0.1\n")


def test_known_route_metrics_and_their_sum():
    assert flow.parse_route(ROUTE) == 0
    metrics = json.loads(ROUTE) | {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 1}
    assert flow.parse_route(json.dumps(metrics)) == 4


@pytest.mark.parametrize("text", [ROUTE[:120], ROUTE.replace('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": null'),
                                  ROUTE.replace("detailedroute__antenna__violating__nets", "antenna_nets")])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.parse_route(text)


def test_derate_is_the_smallest_in_force_in_either_order():
    full, half = flow.parse_timing(timing_report(0.1, 0.1)), flow.parse_timing(timing_report(0.1, 0.1, 1.025, 0.95))
    assert flow.derate_pct([full, half]) == 2.5
    assert flow.derate_pct([half, full]) == 2.5
    assert flow.derate_pct([full, full]) == 5.0
    assert flow.derate_pct([flow.parse_timing(timing_report(0.1, 0.1, 1.0, 1.0))]) == 0.0


def test_figures_keep_each_corner_and_sign(tmp_path):
    folder = run_folder(tmp_path, SLOW, timing_report(-0.0629, 0.1872, recovery=1.25, removal=-0.02, exit_delay=0.52))
    assert flow.figures(folder) == {
        "route_violations": 0, "derate_pct": 5.0,
        "setup_slack_slow_ns": 0.1162, "hold_slack_slow_ns": 0.2448,
        "recovery_slack_slow_ns": 0.7801, "removal_slack_slow_ns": 0.6174, "exit_delay_slow_ns": 1.0093,
        "setup_slack_fast_ns": -0.0629, "hold_slack_fast_ns": 0.1872,
        "recovery_slack_fast_ns": 1.25, "removal_slack_fast_ns": -0.02, "exit_delay_fast_ns": 0.52}


def test_missing_report_fails(tmp_path):
    folder = run_folder(tmp_path, SLOW, SLOW)
    (folder / "timing_fast.rpt").unlink()
    with pytest.raises(flow.FlowError, match="timing_fast.rpt"):
        flow.figures(folder)


def test_missing_layout_fails(tmp_path):
    folder = run_folder(tmp_path, SLOW, SLOW)
    (folder / flow.RUN / "6_final.spef").unlink()
    with pytest.raises(flow.FlowError, match="6_final.spef"):
        flow.figures(folder)


def test_command_prints_nothing_and_fails_on_an_empty_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr("sys.argv", ["flow", str(tmp_path)])
    assert flow.main() == 1
    assert capsys.readouterr().out == ""
