import numpy as np
import pytest

from tests.test_testmode import PHASES, pass_readings
from thips import testconvergence

RUSAGE = """Total iterations = 19823
Transient timepoints = 6603
Accepted timepoints = 6603
Rejected timepoints = 12
Total analysis time (seconds) = 92.5067
Transient analysis time = 92.2811
"""


def test_statistics_of_the_log(tmp_path):
    log = tmp_path / "pass.log"
    log.write_text(RUSAGE)
    assert testconvergence.statistics(log) == {"cpu_s": 92.5067, "accepted": 6603, "rejected": 12}


def test_a_log_without_rusage_fails(tmp_path):
    log = tmp_path / "pass.log"
    log.write_text(RUSAGE.replace("Rejected", "rejected points"))
    with pytest.raises(ValueError, match="Rejected timepoints"):
        testconvergence.statistics(log)


def test_a_common_scale_moves_the_readings_but_no_phase():
    reference = np.array(pass_readings(PHASES))
    scaled = reference[0] + 1.02 * (reference - reference[0])
    figures = testconvergence.compare(scaled, reference, PHASES)
    assert figures["reading_percent"] == pytest.approx(2.0, abs=1e-9)
    assert figures["phase_deg"] == pytest.approx(0.0, abs=1e-9)
    assert figures["error_rms_deg"] == pytest.approx(0.0, abs=1e-9)


def test_one_state_moved():
    reference = pass_readings(PHASES)
    moved = pass_readings(PHASES + np.array([0, 0, 0.5, 0, 0, 0, 0, 0]))
    figures = testconvergence.compare(moved, reference, PHASES)
    assert figures["phase_deg"] == pytest.approx(0.5, abs=1e-6)
    assert 0 < figures["reading_percent"] < 5


def test_a_short_pass_fails():
    reference = pass_readings(PHASES)
    with pytest.raises(ValueError):
        testconvergence.compare(reference[:-5], reference, PHASES)
