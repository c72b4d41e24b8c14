import math
import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT
from thips import codetable, noise

CASE = ROOT / "tests" / "cases" / "noise_pad.sp"
PAD_DB = 6.0


def source_density(factor):
    return math.sqrt(factor * 4 * noise.BOLTZMANN * noise.T0 * noise.SOURCE_OHM)


def run_pad(tmp_path, temp):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "pad.sp").write_text(CASE.read_text().replace("TEMP", str(temp)))
    done = subprocess.run(["ngspice", "-b", "pad.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return noise.read_spectrum(tmp_path / "noise_0")


def write_spectrum(path, inoise, onoise, frequency=None):
    frequency = np.linspace(17e9, 22e9, 11) if frequency is None else frequency
    inoise = np.broadcast_to(inoise, frequency.shape)
    onoise = np.broadcast_to(onoise, frequency.shape)
    np.savetxt(path, np.column_stack([frequency, inoise, frequency, onoise]))


def test_noise_figure_of_a_known_factor():
    assert noise.noise_figure_db(source_density(1.0)) == pytest.approx(0.0, abs=1e-9)
    assert noise.noise_figure_db(source_density(4.0)) == pytest.approx(6.0206, abs=1e-4)
    assert noise.noise_figure_db(2 * source_density(1.0)) == pytest.approx(6.0206, abs=1e-4)


def test_matched_pad_at_290_kelvin(tmp_path):
    frequency, inoise, onoise = run_pad(tmp_path, 16.85)
    assert noise.noise_figure_db(inoise) == pytest.approx(np.full(11, PAD_DB), abs=0.01)
    assert noise.gain_db(inoise, onoise) == pytest.approx(np.full(11, -PAD_DB), abs=0.01)
    assert noise.at(frequency, inoise, 19.5e9) > 0


def test_hot_pad_keeps_the_source_at_290_kelvin(tmp_path):
    _, inoise, _ = run_pad(tmp_path, 85)
    loss = 10 ** (PAD_DB / 10)
    expected = 10 * math.log10(1 + (loss - 1) * (85 + 273.15) / noise.T0)
    assert noise.noise_figure_db(inoise) == pytest.approx(np.full(11, expected), abs=0.01)


def test_worst_state_in_both_orders(tmp_path):
    for worst in (3, 29):
        folder = tmp_path / str(worst)
        folder.mkdir()
        for code in range(codetable.STATES):
            factor = 100.0 if code == worst else 50.0 + code
            write_spectrum(folder / f"noise_{code}", source_density(factor), 1e-9)
        figures = noise.summary(*noise.read_run(folder))
        assert figures["nf_worst_code"] == worst
        assert figures["nf_db_worst"] == pytest.approx(20.0, abs=1e-6)
        assert figures["nf_db_code8"] == pytest.approx(10 * math.log10(58.0), abs=1e-6)


def test_missing_word_fails(tmp_path):
    for code in range(codetable.STATES - 1):
        write_spectrum(tmp_path / f"noise_{code}", 1e-8, 1e-9)
    with pytest.raises(FileNotFoundError):
        noise.read_run(tmp_path)


@pytest.mark.parametrize("text", ["", "17e9 1e-8 17e9\n", "17e9 nan 17e9 1e-9\n", "17e9 1e-8 18e9 1e-9\n",
                                  "17e9 -1e-8 17e9 1e-9\n", "17e9 1e-8 17e9 onoise\n",
                                  "18e9 1e-8 18e9 1e-9\n17e9 1e-8 17e9 1e-9\n"])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "noise_0"
    path.write_text(text)
    with pytest.raises(ValueError):
        noise.read_spectrum(path)


def test_frequency_outside_the_sweep_fails():
    with pytest.raises(ValueError):
        noise.at(np.array([17e9, 18e9]), np.array([1.0, 2.0]), 19.5e9)


def raw_file(path, vectors):
    lines = ["Title: noise split", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(vectors)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, (name, _) in enumerate(vectors)]
    lines += ["Values:", f" 0\t{vectors[0][1]:.15e}"] + [f"\t{value:.15e}" for _, value in vectors[1:]]
    path.write_text("\n".join(lines) + "\n")


def contributions(extra=()):
    # densities in V per root hertz whose powers are 60, 25, 10 and 5 parts of 100
    devices = [("n.xdut.xcore.x41.nsg13_lv_nmos", math.sqrt(0.6)), ("r.xdut.xload.xlp.r1", math.sqrt(0.25)),
               ("rsp", math.sqrt(0.05)), ("n.xdut.xdrivers.xt4.xp0.nsg13_lv_pmos", math.sqrt(0.09)),
               ("rg17", math.sqrt(0.01)), *extra]
    vectors = [("frequency", 19.5e9), ("inoise_spectrum", 3.0)]
    for name, density in devices:
        vectors += [(f"onoise_{name}", density), (f"onoise_{name}_thermal", density)]
    total = math.sqrt(sum(density**2 for _, density in devices))
    # a noise source whose name holds spaces, as ngspice names some
    vectors += [("onoise_n.xdut.xdetector.xe1n.nr3", 0.0), ("onoise_n.xdut.xdetector.xe1n.nr3_end 1 parasitic shot noise", 0.0)]
    return vectors + [("onoise_spectrum", total)]


def test_split_by_block(tmp_path):
    raw_file(tmp_path / "noise_split.raw", contributions())
    shares, total, count = noise.read_split(tmp_path)
    assert total == pytest.approx(1.0)
    assert count == 6
    assert shares["steering switches"] == pytest.approx(0.6)
    assert shares["load"] == pytest.approx(0.25)
    assert shares["drivers"] == pytest.approx(0.1)
    assert shares["source resistors"] == pytest.approx(0.05)
    assert shares["detector"] == shares["QAF"] == 0


def test_a_device_in_no_block_fails(tmp_path):
    raw_file(tmp_path / "noise_split.raw", contributions([("r.xdut.xspare.r1", 0.1)]))
    with pytest.raises(ValueError, match="xspare.r1: in no block"):
        noise.read_split(tmp_path)
    with pytest.raises(ValueError, match="rload: in no block"):
        noise.block_of("rload")


def test_shares_short_of_the_total_fail():
    with pytest.raises(ValueError, match="95.00%"):
        noise.split({"n.xdut.xqaf.xm1.nsg13_lv_nmos": math.sqrt(0.95)}, 1.0)
    assert noise.split({"n.xdut.xqaf.xm1.nsg13_lv_nmos": math.sqrt(0.995)}, 1.0)["QAF"] == pytest.approx(0.995)
