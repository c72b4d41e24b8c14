"""The compiled Verilog-A model against the arithmetic of thips/modelfit.py, in ngspice."""

import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from tests.conftest import ROOT
from tests.test_model import card_parameters, law, synthetic
from thips import codetable, modelfit, p1db, rf

OSDI = ROOT / "build" / "model" / "thips.osdi"
F0 = 19.5e9


def run(tmp_path, name, body, y_in=None, y_out=None):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    if not OSDI.exists():
        pytest.fail(f"{OSDI} is not built (make model)")
    parameters = card_parameters(synthetic())
    if y_in is not None:
        parameters["y_in"] = np.array([y_in])
    if y_out is not None:
        parameters["y_out"] = np.array([y_out])
    deck = f"""model test {name}
{modelfit.card("card", F0, parameters)}
vdd vdd 0 1.2
vss vss 0 0
rdo det_out 0 1meg
rdr det_ref 0 1meg
nmodel rfin_p rfin_n rfout_p rfout_n {" ".join(f"g{k}" for k in range(codetable.LINES))} det_out det_ref vdd vss card
{body}
.end
"""
    (tmp_path / f"{name}.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    env = {**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)}
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True, text=True, env=env)
    text = done.stdout + done.stderr
    assert done.returncode == 0 and "error" not in text.lower(), text
    return parameters


def gates(word_value):
    return "\n".join(f"vg{k} g{k} 0 {1.2 * (word_value >> k & 1)}" for k in range(codetable.LINES))


INDUCTIVE = 0.0111 - 0.0006j
# an output tank a little under its centre
INDUCTIVE_OUT = 0.0115 - 0.0021j


@pytest.mark.parametrize("code, y_in, y_out", [(0, None, None), (5, None, None), (19, None, None), (5, INDUCTIVE, None),
                                               (5, None, INDUCTIVE_OUT)])
def test_states_by_sp(tmp_path, code, y_in, y_out):
    word = codetable.code_word(code)
    sparams = " ".join(f"S_{a}_{b}" for a in range(1, 5) for b in range(1, 5))
    parameters = run(tmp_path, "sp", f"""{gates(word)}
vp1 rfin_p 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfin_n 0 dc 0 ac 1 portnum 2 z0 50
vp3 rfout_p 0 dc 0 ac 1 portnum 3 z0 50
vp4 rfout_n 0 dc 0 ac 1 portnum 4 z0 50
.control
pre_osdi {OSDI}
op
sp lin 1 {F0:g} {F0:g}
wrdata sp {sparams}
.endc""", y_in, y_out)
    found = rf.sdd21(rf.read_sweep(tmp_path / "sp"), F0)
    assert found == pytest.approx(modelfit.transmission(parameters, 0, word), rel=1e-4)


def tone_run(tmp_path, name, amplitude, periods=80, y_in=None, y_out=None):
    """A differential tone of this EMF amplitude from 50 ohm each side, code 0; returns times and vectors."""
    stop = periods / F0
    run(tmp_path, name, f"""{gates(codetable.code_word(0))}
vsp sp 0 sin(0 {amplitude / 2:.6e} {F0:g})
vsn sn 0 sin(0 {-amplitude / 2:.6e} {F0:g})
rsp sp rfin_p 50
rsn sn rfin_n 50
rlp rfout_p 0 50
rln rfout_n 0 50
.control
pre_osdi {OSDI}
option method=trap
tran 0.5p {stop:.6e} 0 0.5p
wrdata {name}.txt v(rfout_p,rfout_n) v(det_out,det_ref) v(det_ref)
.endc""", y_in, y_out)
    table = np.loadtxt(tmp_path / f"{name}.txt")
    return table[:, 0], table[:, 1], table[:, 3], table[:, 5], stop


def test_detector_reading_of_a_tone(tmp_path):
    parameters = card_parameters(synthetic())
    word = codetable.code_word(0)
    v_in = 1 / (1 + 100 * parameters["y_in"][0])
    v_o, _ = modelfit.output_voltages(parameters, 0, modelfit.state_gain(parameters, 0, word) * v_in)
    emf = 8e-3 / abs(v_o)
    times, _, reading, reference, stop = tone_run(tmp_path, "detector", emf)
    window = times > stop - 20 / F0
    assert np.mean(reading[window]) == pytest.approx(law(8e-3), rel=2e-3)
    assert np.mean(reference[window]) == pytest.approx(0.9, rel=1e-3)


@pytest.mark.parametrize("y_in, y_out", [(None, None), (INDUCTIVE, None), (None, INDUCTIVE_OUT)])
def test_one_db_compression_at_the_gate_amplitude_of_the_card(tmp_path, y_in, y_out):
    parameters = card_parameters(synthetic())
    y = parameters["y_in"][0] if y_in is None else y_in
    v_in = 1 / (1 + 100 * y)
    emf = parameters["v1db_i"] / abs(parameters["h_i"][0] * v_in)
    gains = []
    for name, amplitude in (("small", emf / 100), ("large", emf)):
        times, output, _, _, stop = tone_run(tmp_path, name, amplitude, periods=40, y_in=y_in, y_out=y_out)
        gains.append(20 * math.log10(p1db.tone(times, output, F0, stop - 10 / F0, 10) / amplitude))
    assert gains[0] - gains[1] == pytest.approx(1.0, abs=0.03)
