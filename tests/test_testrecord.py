import pytest

from thips import testrecord


def write(folder, name, text):
    run = folder / name
    run.mkdir()
    (run / "command.log").write_text(text)


def test_each_corners_samples():
    assert testrecord.names(["tt", "ff_cold"], 2) == [
        "tt_sample_1", "tt_sample_2", "ff_cold_sample_1", "ff_cold_sample_2"]
    assert testrecord.names(["ff_hot"], 0) == ["ff_hot"]


def test_figures_and_failures(tmp_path):
    write(tmp_path, "tt_sample_1", "state  0: recovered\nphase_error_rms_deg = 1.7900\n")
    write(tmp_path, "tt_sample_2", "reading 3\ntestmode: ngspice failed on pass.sp: timestep too small (see pass.log)\n")
    lines, failed = testrecord.table(tmp_path, ["tt"], 3)
    assert failed == 2
    assert lines[1].split() == ["tt_sample_1", "1.7900"]
    assert "failed: testmode: ngspice failed on pass.sp: timestep too small" in lines[2]
    assert lines[3].split()[:3] == ["tt_sample_3", "failed:", "no"]


def test_a_run_without_its_figure_fails(tmp_path):
    write(tmp_path, "tt", "reference_angle_deg = 97.1\n")
    assert testrecord.outcome(tmp_path / "tt") == (None, "reference_angle_deg = 97.1")
    write(tmp_path, "ss", "phase_error_rms_deg = nan?\n")
    error, reason = testrecord.outcome(tmp_path / "ss")
    assert error is None and "unparsed" in reason


def test_the_exit_status_counts_failures(tmp_path, capsys, monkeypatch):
    write(tmp_path, "tt", "phase_error_rms_deg = 2.5\n")
    monkeypatch.setattr("sys.argv", ["testrecord", str(tmp_path), "--corners", "tt"])
    assert testrecord.main() == 0
    monkeypatch.setattr("sys.argv", ["testrecord", str(tmp_path), "--corners", "tt", "--samples", "2"])
    assert testrecord.main() == 1
    assert "tt_sample_1           failed: no run" in capsys.readouterr().out


def test_where_ngspice_stopped(tmp_path):
    write(tmp_path, "ff_hot", "testmode: ngspice failed on /build/x/pass.sp: Timestep too small (see /build/x/pass.log)\n")
    (tmp_path / "ff_hot" / "pass.log").write_text(
        'doAnalyses: TRAN:  Timestep too small; time = 2.7975e-08, timestep = 2.5e-24: trouble with node "q.xq3n#collector"\n')
    assert testrecord.outcome(tmp_path / "ff_hot") == (
        None, "testmode: ngspice failed on pass.sp: Timestep too small (see pass.log), at 27.975 ns on q.xq3n#collector")


def test_other_figures_beside_the_error(tmp_path):
    write(tmp_path, "tt", "dark_mv = -12.6\nphase_error_rms_deg = 0.34\n")
    write(tmp_path, "ss_cold", "dark_mv = 232.4\ntestmode: ValueError: 31 reading(s) at or below the dark reading\n")
    lines, failed = testrecord.table(tmp_path, ["tt", "ss_cold"], 0, ["dark_mv", "pass_law_pct"])
    assert failed == 1
    assert lines[0].split() == ["run", "phase_error_rms_deg", "dark_mv", "pass_law_pct"]
    assert lines[1].split() == ["tt", "0.3400", "-12.6", "-"]
    assert lines[2].endswith("printed                  232.4                      -")


def test_where_ngspice_stopped_in_a_device(tmp_path):
    write(tmp_path, "ff_cold", "testmode: ngspice failed on /build/x/pass.sp: Timestep too small (see /build/x/pass.log)\n")
    (tmp_path / "ff_cold" / "pass.log").write_text(
        "doAnalyses: TRAN:  Timestep too small; time = 1.7975e-08, timestep = 2.5e-24: trouble with "
        "xdut.xdetector.xq2n:npn13g2_nx_vbic-instance q.xdut.xdetector.xq2n.qnpn13g2\n")
    assert testrecord.outcome(tmp_path / "ff_cold")[1].endswith("at 17.975 ns on q.xdut.xdetector.xq2n.qnpn13g2")
