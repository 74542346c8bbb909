import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(COMMITTED))

import make_cases


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    # The raw noise files are written here at test time rather than committed, because the
    # project keeps no simulator output in the repository.
    tree = tmp_path_factory.mktemp("cases")
    shutil.copytree(COMMITTED, tree, dirs_exist_ok=True)
    make_cases.main(tree)
    probe = subprocess.run(["ngspice", "-b", "noise_probe.cir"], cwd=tree / "ngspice",
                           capture_output=True, text=True, timeout=120)
    if probe.returncode != 0 or not (tree / "ngspice" / "noise_probe.raw").exists():
        raise RuntimeError("ngspice could not run ngspice/noise_probe.cir:\n" + probe.stdout + probe.stderr)
    return tree
