import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "chopseq.sdc"
DESIGN = "chopseq"
PLATFORM = "ihp-sg13g2"
CORES = 2
FLOW_TIMEOUT = 1800  # s, synthesis to the finished layout
STA_TIMEOUT = 300  # s, for one corner

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

FIGURES = ["setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
           "hold_slack_fast_ns", "drc_violations"]

NUMBER = r"(-?\d+(?:\.\d+)?)"
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", re.MULTILINE)
DERATE = re.compile(r"^\s*set_timing_derate\s+-(early|late)\s+(\S+)\s*$", re.MULTILINE)

# One corner's Liberty in each session, with the committed SDC and its derates. The parasitics
# are the flow's own extraction, which has a single RC corner on this platform.
STA_SCRIPT = """\
read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_checks -path_delay max -fields {{slew cap fanout}} -digits 3
report_checks -path_delay min -fields {{slew cap fanout}} -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_design_area

set block [ord::get_db_block]
set die [$block getDieArea]
puts "die_um [ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]"
set cells 0
foreach inst [$block getInsts] {{
  if {{[[$inst getMaster] getType] ne "CORE_SPACER"}} {{ incr cells }}
}}
puts "cells $cells"
"""


class BenchError(Exception):
    pass


# FLOW

def flow_folders(work):
    base = Path(work)
    return {name: base / name / PLATFORM / DESIGN / "base"
            for name in ("results", "logs", "reports", "objects")}


def flow_environment():
    """The caller's environment, checked for the flow and the kit."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise BenchError("FLOW_HOME does not point at an ORFS flow folder with its Makefile")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    for liberty in LIBERTY.values():
        path = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / liberty
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not on the PATH")

    # Drop make's own variables, so that options given to the project's make (make flow X=Y)
    # do not reach the flow's Makefile.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    environment["PDK_ROOT"] = pdk_root
    return Path(flow_home), environment


def run_flow(work, flow_home, environment):
    """Run the flow through 'finish' in work, from a clean start."""
    for folder in flow_folders(work).values():
        shutil.rmtree(folder, ignore_errors=True)

    # The flow runs with work as its current folder, so that nothing it writes lands in FLOW_HOME.
    command = ["make", f"--file={flow_home / 'Makefile'}", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}", "finish"]
    log = Path(work) / "flow.log"
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, cwd=work, env=environment, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=FLOW_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise BenchError(f"the flow ran over {FLOW_TIMEOUT} s, see {log}") from None
    if result.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-20:])
        raise BenchError(f"the flow failed (exit code {result.returncode}), see {log}:\n{tail}")

    # The flow's 'make lvs' fails as installed on this machine, so the routed netlist is not
    # compared with the layout here.


# DETAILED ROUTER

def read_drc(route_log, drc_report):
    """The detailed router's last violation count, checked against its violation report."""
    for path in (route_log, drc_report):
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing")
    counts = VIOLATIONS.findall(Path(route_log).read_text(errors="replace"))
    if not counts:
        raise BenchError(f"{route_log} has no violation count from the detailed router")
    if not counts[-1].isdigit():
        raise BenchError(f"{route_log}: unparsed violation count: {counts[-1]}")
    count = int(counts[-1])

    listed = sum(1 for line in Path(drc_report).read_text(errors="replace").splitlines()
                 if line.startswith("violation type:"))
    if listed != count:
        raise BenchError(f"the detailed router counts {count} violations but {drc_report} "
                         f"lists {listed}")
    return count


# STATIC TIMING

def check_derates(sdc):
    derates = dict(DERATE.findall(Path(sdc).read_text()))
    if derates.get("early") not in ("0.95", "0.950") or derates.get("late") not in ("1.05", "1.050"):
        raise BenchError(f"{sdc} does not set the 5 % derates (set_timing_derate -early 0.95 "
                         "and -late 1.05)")


def read_sta(log):
    """Setup and hold slack, die, cell count and instance area from one corner's session."""
    if not Path(log).is_file():
        raise BenchError(f"{log} is missing")
    text = Path(log).read_text(errors="replace")

    section = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text,
                        re.MULTILINE | re.DOTALL)
    if not section:
        raise BenchError(f"{log} has no check_setup section")
    if section.group(1).strip():
        raise BenchError(f"{log}: check_setup is not clean:\n{section.group(1).strip()}")

    found = {}
    for key, pattern in (("setup", r"^worst slack max (\S+)$"),
                         ("hold", r"^worst slack min (\S+)$"),
                         ("area", r"^Design area (\S+) um\^2 (\S+)% utilization\.$"),
                         ("die", r"^die_um (\S+) (\S+)$"),
                         ("cells", r"^cells (\S+)$")):
        matches = re.findall(pattern, text, re.MULTILINE)
        if len(matches) != 1:
            raise BenchError(f"{log}: {'no' if not matches else 'more than one'} line for {key}")
        values = matches[0] if isinstance(matches[0], tuple) else (matches[0],)
        for value in values:
            if not re.fullmatch(NUMBER, value):
                raise BenchError(f"{log}: unparsed {key}: {value}")
        found[key] = [float(value) for value in values]
    return {
        "setup": found["setup"][0],
        "hold": found["hold"][0],
        "area_um2": found["area"][0],
        "utilization_pct": found["area"][1],
        "die_um": tuple(found["die"]),
        "cells": int(found["cells"][0]),
    }


def run_sta(work, corner, environment):
    folders = flow_folders(work)
    odb = folders["results"] / "6_final.odb"
    spef = folders["results"] / "6_final.spef"
    for path in (odb, spef, SDC):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    liberty = (Path(environment["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
               / "lib" / LIBERTY[corner])

    script = Path(work) / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(odb=odb, liberty=liberty, sdc=SDC, spef=spef))
    log = Path(work) / f"sta_{corner}.log"
    try:
        result = subprocess.run(["openroad", "-exit", "-no_init", "-threads", str(CORES),
                                 str(script)], cwd=work, env=environment, capture_output=True,
                                text=True, timeout=STA_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"openroad ran over {STA_TIMEOUT} s at the {corner} corner") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\[?ERROR", result.stdout + result.stderr,
                                           re.MULTILINE):
        raise BenchError(f"openroad failed at the {corner} corner (exit code "
                         f"{result.returncode}), see {log}")
    return read_sta(log)


# RESULTS

def measure(work):
    start = time.monotonic()
    flow_home, environment = flow_environment()
    check_derates(SDC)
    run_flow(work, flow_home, environment)
    flow_seconds = time.monotonic() - start

    folders = flow_folders(work)
    figures = {"drc_violations": read_drc(folders["logs"] / "5_2_route.log",
                                          folders["reports"] / "5_route_drc.rpt")}
    corners = {corner: run_sta(work, corner, environment) for corner in LIBERTY}
    for corner, timing in corners.items():
        figures[f"setup_slack_{corner}_ns"] = timing["setup"]
        figures[f"hold_slack_{corner}_ns"] = timing["hold"]

    layout = corners["slow"]
    width, height = layout["die_um"]
    comments = [
        f"die {width:.2f} x {height:.2f} um, {layout['cells']} cells without fill",
        f"instance area {layout['area_um2']:.0f} um2, {layout['utilization_pct']:.0f} % of the core",
        f"run time {time.monotonic() - start:.0f} s on {CORES} cores, of which the flow "
        f"{flow_seconds:.0f} s",
        f"work folder {work}",
    ]
    return comments, figures


def print_results(comments, figures):
    for line in comments:
        print(f"* {line}")
    for figure in FIGURES:
        value = figures[figure]
        print(f"{figure} = {value}" if figure == "drc_violations" else f"{figure} = {value:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Take the chop sequencer through the ORFS flow on ihp-sg13g2 and print its "
                    "slack at the slow and fast corners and its routing violations; run through "
                    "signoff as a command bench.")
    parser.parse_args(argv)

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    print_results(*measure(work))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        sys.exit(1)
