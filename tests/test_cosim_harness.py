import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def test_controller_under_d_cosim():
    assert shutil.which("ngspice"), "ngspice is needed"
    assert (ROOT / "build/cosim/tutsa_config_cosim.so").exists(), "run make first"
    run = subprocess.run(["ngspice", "-b", "tests/cases/cosim_harness.sp"], cwd=ROOT, capture_output=True,
                         text=True, timeout=300)
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", run.stdout))
    assert found.get("decisions") == "3"
    assert found.get("keeps") == "1" and found.get("drops") == "1"
    assert found.get("errors") == "0", run.stdout[-2000:]
