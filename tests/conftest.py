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
    for deck, raws in (("noise_probe.cir", ["noise_probe.raw"]),
                       ("noise_divider.cir", ["noise_schematic.raw", "noise_drawn.raw"])):
        probe = subprocess.run(["ngspice", "-b", deck], cwd=tree / "ngspice",
                               capture_output=True, text=True, timeout=120)
        if probe.returncode != 0 or not all((tree / "ngspice" / raw).exists() for raw in raws):
            raise RuntimeError(f"ngspice could not run ngspice/{deck}:\n" + probe.stdout + probe.stderr)
    return tree


# SIGNOFF OUTPUT, in the form signoff sim writes it
HEADER = "row,where,value,unit,netlist\n"
NETLISTS = "Not a sign-off. Schematic of pdctl, bias, core, divider; runs in build/x/spec"

# two corners of a configuration
TWO_CORNERS = """\
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 85
"""

# the core's entry once it is drawn
CORE_LAYOUT = """\
[[cell]]
name = "core"
layout = "build/gds/core.gds"
parasitics = "c"
"""


@pytest.fixture
def project_tree(tmp_path, monkeypatch):
    """A project folder with signoff/ and doc/, and every tool found on the PATH."""
    (tmp_path / "signoff").mkdir()
    (tmp_path / "doc").mkdir()
    monkeypatch.setattr(shutil, "which", lambda tool: f"/usr/bin/{tool}")
    return tmp_path
