import os
import subprocess
import sys

import pytest

import logic_bench
from conftest import ROOT

NAMES = ["checked", "failures"]


# TESTBENCH OUTPUT

def test_figures_and_comments():
    stdout = "* pairs 10\n\nchecked = 12\nfailures = 0\n"
    comments, figures = logic_bench.read_output("tb", stdout, NAMES, ["checked"])
    assert comments == ["pairs 10"]
    assert figures == {"checked": 12, "failures": 0}


def test_missing_line_fails():
    with pytest.raises(logic_bench.BenchError, match="no line for failures"):
        logic_bench.read_output("tb", "checked = 12\n", NAMES, [])


def test_line_twice_fails():
    with pytest.raises(logic_bench.BenchError, match="failures printed twice"):
        logic_bench.read_output("tb", "checked = 1\nfailures = 0\nfailures = 0\n", NAMES, [])


@pytest.mark.parametrize("line", ["failures = -1", "failures = x", "errors = 0",
                                  "tb.sv:10: $finish called at 100 (1ps)"])
def test_unparsed_line_fails(line):
    with pytest.raises(logic_bench.BenchError, match="unparsed line"):
        logic_bench.read_output("tb", f"checked = 1\n{line}\n", NAMES, [])


def test_nothing_checked_fails():
    with pytest.raises(logic_bench.BenchError, match="checked nothing"):
        logic_bench.read_output("tb", "checked = 0\nfailures = 0\n", NAMES, ["checked"])


# ICARUS

def test_compile_failure(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken;\n  initial $display(\"failures = 0\")\nendmodule\n")
    with pytest.raises(logic_bench.BenchError, match="iverilog failed on broken"):
        logic_bench.compile_bench("broken", [source], tmp_path)


def test_missing_source(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="is missing"):
        logic_bench.compile_bench("gone", [tmp_path / "gone.sv"], tmp_path)


def test_testbench_without_a_line(tmp_path):
    source = tmp_path / "short.sv"
    source.write_text("module short;\n  initial begin\n    $display(\"failures = 0\");\n"
                      "    $finish(0);\n  end\nendmodule\n")
    image = logic_bench.compile_bench("short", [source], tmp_path)
    stdout = logic_bench.run_image("short", image, tmp_path)
    with pytest.raises(logic_bench.BenchError, match="no line for checked"):
        logic_bench.read_output("short", stdout, NAMES, [])


def test_runner_prints_its_figures(tmp_path):
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path / "run")}
    result = subprocess.run([sys.executable, "python/logic_bench.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if not line.startswith("*")]
    assert [line.split(" = ")[0] for line in lines] == logic_bench.FIGURES
    assert (tmp_path / "run" / "tb_chopseq.log").is_file()
