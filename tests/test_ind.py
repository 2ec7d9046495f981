import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def test_inductor_self_test():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    run = subprocess.run(["ngspice", "-b", "ind.sp"], cwd=BENCHES,
                         capture_output=True, text=True, timeout=60)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE))
    assert run.returncode == 0
    assert float(figures["l_diff_nh"]) == pytest.approx(5.0, rel=0.005)
    assert float(figures["q_diff"]) == pytest.approx(10.0, rel=0.005)
