import numpy as np
import pytest

from thips import convergence, p1db


def run(gain_db, length=4.5e-9):
    times = np.arange(0, length, 0.5e-12)
    emf = 0.02 * np.sin(2 * np.pi * p1db.F0 * times)
    output = 10 ** (gain_db / 20) / 2 * 0.02 * np.sin(2 * np.pi * p1db.F0 * times + 1.0)
    return np.column_stack([times, emf, times, output])


def test_gain_into_the_matched_load():
    # the output across the matched load is half the EMF times the gain
    assert convergence.gain_db(run(-12.0)) == pytest.approx(-12.0, abs=0.01)
    assert convergence.gain_db(run(-6.0)) == pytest.approx(-6.0, abs=0.01)


def test_a_short_run_fails():
    with pytest.raises(ValueError, match="outside the run"):
        convergence.gain_db(run(-12.0, length=2.5e-9))


def test_a_garbled_table_fails():
    with pytest.raises(ValueError, match="4 columns"):
        convergence.gain_db(run(-12.0)[:, :3])
