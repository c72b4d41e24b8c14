import os

import pytest

from thips import walltime


def make_run(folder, start, end):
    folder.mkdir(parents=True)
    command = folder / "run.log.cmd"
    log = folder / "run.log"
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (end, end))


def test_each_run_is_timed_from_its_command_to_its_last_file(tmp_path):
    make_run(tmp_path / "spec" / "ac" / "tt", 1000.0, 1090.0)
    make_run(tmp_path / "spec" / "ac" / "ss_cold", 2000.0, 2030.0)
    make_run(tmp_path / "spec" / "mc" / "ss_cold_sample_1", 500.0, 560.0)
    runs = sorted(walltime.run_times(tmp_path))
    assert runs == [("spec/ac", 30.0), ("spec/ac", 90.0), ("spec/mc", 60.0)]


def test_a_run_with_a_post_script_counts_once(tmp_path):
    make_run(tmp_path / "spec" / "ac" / "tt", 1000.0, 1090.0)
    post = tmp_path / "spec" / "ac" / "tt" / "post.log.cmd"
    post.write_text("python3 -m thips.ac\n")
    os.utime(post, (1080.0, 1080.0))
    assert walltime.run_times(tmp_path) == [("spec/ac", 90.0)]


def test_table_puts_the_longest_bench_first(tmp_path):
    text = walltime.table([("spec/mc", 60.0), ("spec/ac", 90.0), ("spec/ac", 30.0)])
    lines = text.splitlines()
    assert lines[1] == "spec/ac  2  2.0  1.5"
    assert lines[2] == "spec/mc  1  1.0  1.0"


def test_a_folder_without_runs_fails(tmp_path, capsys):
    import sys
    sys.argv = ["walltime", str(tmp_path)]
    assert walltime.main() == 1
    assert "no run folder" in capsys.readouterr().err
