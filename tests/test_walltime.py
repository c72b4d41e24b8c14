import os

from conftest import ROOT
from thips import walltime

# the head of an ngspice log of the detector bench at ss_hot, whose operating point steps gmin
STEPPED = (ROOT / "tests" / "cases" / "gmin_stepping.log").read_text()
DIRECT = """
Circuit: * run at tt, 1.2 v, 27 c

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
"""


def make_run(folder, start, end, log_text="done\n"):
    folder.mkdir(parents=True)
    command = folder / "run.log.cmd"
    log = folder / "run.log"
    command.write_text("ngspice -b run.sp\n")
    log.write_text(log_text)
    os.utime(command, (start, start))
    os.utime(log, (end, end))


def test_each_run_is_timed_from_its_command_to_its_last_file(tmp_path):
    make_run(tmp_path / "spec" / "ac" / "tt", 1000.0, 1090.0)
    make_run(tmp_path / "spec" / "ac" / "ss_cold", 2000.0, 2030.0)
    make_run(tmp_path / "spec" / "mc" / "ss_cold_sample_1", 500.0, 560.0)
    runs = sorted(walltime.run_times(tmp_path))
    assert runs == [("spec/ac", 30.0, False), ("spec/ac", 90.0, False), ("spec/mc", 60.0, False)]


def test_a_run_with_a_post_script_counts_once(tmp_path):
    make_run(tmp_path / "spec" / "ac" / "tt", 1000.0, 1090.0)
    post = tmp_path / "spec" / "ac" / "tt" / "post.log.cmd"
    (tmp_path / "spec" / "ac" / "tt" / "post.log").write_text("phase_rms_deg = 1.2\n")
    post.write_text("python3 -m thips.ac\n")
    os.utime(post, (1080.0, 1080.0))
    os.utime(tmp_path / "spec" / "ac" / "tt" / "post.log", (1085.0, 1085.0))
    assert walltime.run_times(tmp_path) == [("spec/ac", 90.0, False)]


def test_table_puts_the_longest_bench_first(tmp_path):
    text = walltime.table([("spec/mc", 60.0, True), ("spec/ac", 90.0, False), ("spec/ac", 30.0, True)])
    lines = text.splitlines()
    assert lines[0].split()[-1] == "gmin_stepped_runs"
    assert lines[1] == "spec/ac  2  2.0  1.5  1"
    assert lines[2] == "spec/mc  1  1.0  1.0  1"


def test_runs_through_gmin_stepping_are_counted(tmp_path):
    make_run(tmp_path / "spec" / "ac" / "ss_hot", 1000.0, 1100.0, STEPPED)
    make_run(tmp_path / "spec" / "ac" / "tt", 1000.0, 1060.0, DIRECT)
    make_run(tmp_path / "spec" / "ac" / "ss_cold", 1000.0, 1060.0, DIRECT)
    lines = walltime.table(walltime.run_times(tmp_path)).splitlines()
    assert lines[1] == "spec/ac  3  3.7  1.7  1"


def test_a_command_bench_counts_its_own_ngspice_logs(tmp_path):
    folder = tmp_path / "spec" / "p1db" / "ss_hot"
    make_run(folder, 1000.0, 1100.0, "input_p1db_dbm = -3.1\n")
    (folder / "p1db_0.log").write_text(DIRECT)
    (folder / "p1db_4.log").write_text(STEPPED)
    for name in ("p1db_0.log", "p1db_4.log"):
        os.utime(folder / name, (1050.0, 1050.0))
    assert walltime.run_times(tmp_path) == [("spec/p1db", 100.0, True)]


def test_a_missing_log_fails_and_never_counts_as_direct(tmp_path, capsys):
    import sys
    make_run(tmp_path / "spec" / "ac" / "tt", 1000.0, 1090.0, DIRECT)
    (tmp_path / "spec" / "ac" / "tt" / "run.log").unlink()
    sys.argv = ["walltime", str(tmp_path)]
    assert walltime.main() == 1
    assert "run.log" in capsys.readouterr().err


def test_a_log_that_is_a_folder_fails(tmp_path, capsys):
    import sys
    make_run(tmp_path / "spec" / "ac" / "tt", 1000.0, 1090.0, DIRECT)
    (tmp_path / "spec" / "ac" / "tt" / "broken.log").mkdir()
    sys.argv = ["walltime", str(tmp_path)]
    assert walltime.main() == 1


def test_a_folder_without_runs_fails(tmp_path, capsys):
    import sys
    sys.argv = ["walltime", str(tmp_path)]
    assert walltime.main() == 1
    assert "no run folder" in capsys.readouterr().err
