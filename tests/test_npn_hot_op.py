"""The kit's npn13G2 with self-heating needs gmin stepping at the hot corners, whatever the circuit.

This holds the cause of the open detector_startup item: if a later ngspice solves the
lone transistor directly, this test fails and the item is to be looked at again.
"""

import os
import shutil
import subprocess

import pytest

from conftest import ROOT

CASE = ROOT / "tests" / "cases" / "npn_hot_op.sp"


def operating_point(tmp_path, selft, temp):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    deck = CASE.read_text().replace("PDK_ROOT", os.environ["PDK_ROOT"]).replace("SELFT", str(selft)).replace("TEMP", str(temp))
    path = tmp_path / f"npn_{selft}_{temp}.sp"
    path.write_text(deck)
    env = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, env=env)
    text = done.stdout + done.stderr
    assert done.returncode == 0 and "i(vc) =" in text, text
    return text


@pytest.mark.parametrize("selft, temp, stepping", [(1, 85, True), (0, 85, False), (1, 27, False)])
def test_lone_npn(tmp_path, selft, temp, stepping):
    assert ("gmin stepping" in operating_point(tmp_path, selft, temp)) is stepping
