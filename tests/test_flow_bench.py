import pytest

import flow_bench
from conftest import COMMITTED

CASES = COMMITTED / "flow"


# DETAILED ROUTER

def test_clean_route():
    assert flow_bench.read_drc(CASES / "route_clean.log", CASES / "drc_clean.rpt") == 0


def test_last_pass_counts():
    assert flow_bench.read_drc(CASES / "route_stopped.log", CASES / "drc_stopped.rpt") == 12


def test_missing_route_log(tmp_path):
    with pytest.raises(flow_bench.BenchError, match="is missing"):
        flow_bench.read_drc(tmp_path / "5_2_route.log", CASES / "drc_clean.rpt")


def test_missing_drc_report(tmp_path):
    with pytest.raises(flow_bench.BenchError, match="is missing"):
        flow_bench.read_drc(CASES / "route_clean.log", tmp_path / "5_route_drc.rpt")


def test_route_without_a_count(tmp_path):
    log = tmp_path / "route.log"
    text = (CASES / "route_clean.log").read_text()
    log.write_text("\n".join(line for line in text.splitlines() if "DRT-0199" not in line))
    with pytest.raises(flow_bench.BenchError, match="no violation count"):
        flow_bench.read_drc(log, CASES / "drc_clean.rpt")


def test_report_disagrees_with_count():
    with pytest.raises(flow_bench.BenchError, match="counts 0 violations but .* lists 12"):
        flow_bench.read_drc(CASES / "route_clean.log", CASES / "drc_stopped.rpt")


# STATIC TIMING

def test_clean_timing():
    timing = flow_bench.read_sta(CASES / "sta_clean.log")
    assert timing["setup"] == pytest.approx(9.596)
    assert timing["hold"] == pytest.approx(0.427)
    assert timing["die_um"] == pytest.approx((125.91, 125.91))
    assert timing["cells"] == 260
    assert timing["area_um2"] == pytest.approx(4008)


def test_missing_timing_log(tmp_path):
    with pytest.raises(flow_bench.BenchError, match="is missing"):
        flow_bench.read_sta(tmp_path / "sta_slow.log")


def test_unconstrained_outputs():
    with pytest.raises(flow_bench.BenchError, match="check_setup is not clean"):
        flow_bench.read_sta(CASES / "sta_unconstrained.log")


def damaged(tmp_path, old, new):
    log = tmp_path / "sta.log"
    text = (CASES / "sta_clean.log").read_text()
    assert old in text
    log.write_text(text.replace(old, new))
    return log


@pytest.mark.parametrize("slack", ["INF", "-INF", "nan", "0.4x", ""])
def test_unparsed_hold_slack(tmp_path, slack):
    log = damaged(tmp_path, "worst slack min 0.427\n", f"worst slack min {slack}\n")
    with pytest.raises(flow_bench.BenchError, match="hold"):
        flow_bench.read_sta(log)


def test_missing_setup_slack(tmp_path):
    log = damaged(tmp_path, "worst slack max 9.596\n", "")
    with pytest.raises(flow_bench.BenchError, match="no line for setup"):
        flow_bench.read_sta(log)


def test_setup_slack_twice(tmp_path):
    log = damaged(tmp_path, "worst slack max 9.596\n",
                  "worst slack max 9.596\nworst slack max 9.596\n")
    with pytest.raises(flow_bench.BenchError, match="more than one line for setup"):
        flow_bench.read_sta(log)


def test_missing_check_setup(tmp_path):
    log = damaged(tmp_path, "check_setup end\n", "")
    with pytest.raises(flow_bench.BenchError, match="no check_setup section"):
        flow_bench.read_sta(log)


# DERATES

def test_committed_derates():
    flow_bench.check_derates(flow_bench.SDC)


def test_missing_derate(tmp_path):
    sdc = tmp_path / "top.sdc"
    sdc.write_text("create_clock -name clk -period 31.25 [get_ports clk]\n"
                   "set_timing_derate -late 1.05\n")
    with pytest.raises(flow_bench.BenchError, match="5 % derates"):
        flow_bench.check_derates(sdc)


# ENVIRONMENT

def test_flow_home_unset(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow_bench.BenchError, match="FLOW_HOME"):
        flow_bench.flow_environment()


def test_kit_missing(monkeypatch, tmp_path):
    (tmp_path / "flow").mkdir()
    (tmp_path / "flow" / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(flow_bench.BenchError, match="sg13g2_stdcell_slow_1p08V_125C.lib is missing"):
        flow_bench.flow_environment()
