import pytest

from thips import testbench


def test_output_noise_is_read_from_the_log(tmp_path):
    log = tmp_path / "ac.log"
    log.write_text("No. of Data Rows : 1\nonoise_total = 3.0401600000e-05\n")
    assert testbench.output_noise(log) == pytest.approx(30.4016e-6)


def test_missing_output_noise_fails(tmp_path):
    log = tmp_path / "ac.log"
    log.write_text("noise simulation(s) aborted\n")
    with pytest.raises(SystemExit):
        testbench.output_noise(log)


def test_two_noise_figures_fail(tmp_path):
    log = tmp_path / "ac.log"
    log.write_text("onoise_total = 1e-05\nonoise_total = 2e-05\n")
    with pytest.raises(SystemExit):
        testbench.output_noise(log)
