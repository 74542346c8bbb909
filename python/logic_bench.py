import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "logic"
TIMEOUT = 300  # s, for one compile or one run

# testbench, its sources, the lines it must print, and those that must not be zero
BENCHES = [
    ("tb_chopseq", ["chopseq.sv", "tb_chopseq.sv"], ["checked", "failures"], ["checked"]),
    ("tb_chopseq_reset", ["chopseq.sv", "tb_chopseq_reset.sv"],
     ["reset_samples", "reset_unknowns"], ["reset_samples"]),
]

# figures for signoff; the other lines go out as comments
FIGURES = ["failures", "checked", "reset_unknowns"]

LINE = re.compile(r"([a-z_]+) = (\d+)")


class BenchError(Exception):
    pass


def run_tool(command, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{' '.join(command)} ran over {TIMEOUT} s") from None
    return result


def compile_bench(name, sources, folder):
    """Compile the sources with iverilog into folder, and return the image."""
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{source} is missing")
    image = Path(folder) / f"{name}.vvp"
    result = run_tool(["iverilog", "-g2012", "-Wall", "-o", str(image)]
                      + [str(source) for source in sources], folder)

    # A warning fails the compile too, because the testbenches compile without any.
    if result.returncode != 0 or result.stdout.strip() or result.stderr.strip():
        text = (result.stdout + result.stderr).strip()
        raise BenchError(f"iverilog failed on {name} (exit code {result.returncode}):\n{text}")
    return image


def run_image(name, image, folder):
    result = run_tool(["vvp", "-n", str(image)], folder)
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or result.stderr.strip():
        raise BenchError(f"vvp failed on {name} (exit code {result.returncode}):\n"
                         + (result.stdout + result.stderr).strip())
    return result.stdout


def read_output(name, stdout, names, nonzero):
    """Split a testbench's output into comment lines and its figures, each printed exactly once."""
    comments, figures = [], {}
    for line in stdout.splitlines():
        if not line.strip():
            continue
        if line.startswith("*"):
            comments.append(line[1:].strip())
            continue
        match = LINE.fullmatch(line.strip())
        if not match or match.group(1) not in names:
            raise BenchError(f"{name}: unparsed line: {line}")
        if match.group(1) in figures:
            raise BenchError(f"{name}: {match.group(1)} printed twice")
        figures[match.group(1)] = int(match.group(2))

    missing = [figure for figure in names if figure not in figures]
    if missing:
        raise BenchError(f"{name}: no line for {', '.join(missing)}")
    for figure in nonzero:
        if figures[figure] == 0:
            raise BenchError(f"{name}: {figure} = 0, so the testbench checked nothing")
    return comments, figures


def run_benches(folder, benches=BENCHES):
    comments, figures = [], {}
    for name, sources, names, nonzero in benches:
        image = compile_bench(name, [LOGIC / source for source in sources], folder)
        bench_comments, bench_figures = read_output(name, run_image(name, image, folder), names,
                                                    nonzero)
        comments += [f"{name}: {line}" for line in bench_comments]
        figures.update(bench_figures)
    return comments, figures


def print_results(comments, figures):
    for line in comments:
        print(f"* {line}")
    for figure, value in figures.items():
        if figure not in FIGURES:
            print(f"* {figure} = {value}")
    for figure in FIGURES:
        print(f"{figure} = {figures[figure]}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Compile and run the chop sequencer's testbenches with Icarus Verilog and "
                    "print their figures; run through signoff as a command bench.")
    parser.parse_args(argv)

    # scratch files in the run's folder under signoff, else in a folder of their own
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        print_results(*run_benches(folder))
    else:
        with tempfile.TemporaryDirectory(prefix="logic_bench") as folder:
            print_results(*run_benches(folder))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)
