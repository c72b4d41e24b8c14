"""A lone npn13G2 at a fixed bias: ngspice reaches its operating point by gmin stepping at 85 C
with the kit's self-heating on (selft=1), and directly at 85 C with selft=0 and at 27 C with selft=1.

doc/failures.rst ("npn self-heating in the first Newton steps") traces the gmin stepping of the hot
corners' operating points to this. If a later ngspice solves the first case directly, this test fails.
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
