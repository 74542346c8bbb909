import csv

import numpy as np
import pytest

import gmid
import post_op
from headroom import Device, margins, worst
from post import run

NMOS = Device("Mn", "nmos", "d", "g", "s", "vss", 0.45)
PMOS = Device("Mp", "pmos", "dp", "gp", "vdd", "vdd", 1.0)


def linear(kind, length, vgs, vsb, vds):
    return 0.5 * vgs + 0.1 * vsb + 0.01 * vds


# MARGINS

def test_nmos_and_pmos_signs():
    nets = {"d": 1.0, "g": 0.8, "s": 0.2, "vdd": 3.3, "dp": 2.0, "gp": 2.5}
    found = {m.device: m for m in margins(nets, [NMOS, PMOS], linear)}
    assert found["Mn"].vds == pytest.approx(0.8) and found["Mn"].vgs == pytest.approx(0.6)
    assert found["Mn"].vsb == pytest.approx(0.2)
    assert found["Mn"].margin == pytest.approx(0.8 - (0.3 + 0.02 + 0.008))
    assert found["Mp"].vds == pytest.approx(1.3) and found["Mp"].vgs == pytest.approx(0.8)
    assert found["Mp"].margin == pytest.approx(1.3 - (0.4 + 0.013))


def test_drain_on_wrong_side_is_negative():
    nets = {"d": 0.1, "g": 0.8, "s": 0.2}
    assert margins(nets, [NMOS], linear)[0].margin < 0


@pytest.mark.parametrize("order", [(0.5, 0.9), (0.9, 0.5)])
def test_worst_in_both_orders(order):
    devices = [Device(f"M{k}", "nmos", f"d{k}", "g", "vss", "vss", 1.0) for k in range(2)]
    nets = {"g": 0.6, "d0": order[0], "d1": order[1]}
    least = worst(margins(nets, devices, linear))
    assert least.device == f"M{int(np.argmin(order))}"
    assert least.margin == pytest.approx(min(order) - 0.3 - 0.01 * min(order))


def test_missing_net_and_bad_kind_fail():
    with pytest.raises(ValueError, match="missing"):
        margins({"d": 1.0, "g": 0.8}, [NMOS], linear)
    with pytest.raises(ValueError, match="neither"):
        margins({"d": 1.0, "g": 0.8, "s": 0.0}, [Device("X", "npn", "d", "g", "s", "vss", 1)], linear)
    with pytest.raises(ValueError):
        worst([])


# TABLE INTERPOLATION

def write_table(path, slope=0.5):
    """A table whose Vdsat is linear in Vgs, Vsb and Vds, so interpolation is exact."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(gmid.FIELDS)
        for length in (0.45, 0.5, 1.0, 4.0):
            for vsb in gmid.SOURCE_BULK:
                for vds in gmid.DRAIN:
                    for vgs in np.arange(0.3, 1.61, 0.01):
                        row = dict(l_um=length, vsb=vsb, vds=vds, vgs=vgs, id_ua_per_um=1,
                                   gm_id=10, gm_gds=100, ft_ghz=1, vth=0.5,
                                   vdsat=slope * vgs + 0.1 * vsb + 0.01 * vds)
                        writer.writerow([row[key] for key in gmid.FIELDS])


@pytest.fixture
def tables(tmp_path):
    for kind in ("nmos", "pmos"):
        write_table(tmp_path / gmid.table_name(kind, "tt", 27))
    return tmp_path


def test_vdsat_interpolates_every_axis(tables):
    table = gmid.read_table("nmos", "tt", 27, tables)
    for vgs, vsb, vds in [(0.745, 0.15, 0.55), (1.2, 0.75, 1.3), (0.8, 0.0, 0.8)]:
        assert gmid.vdsat(table, 1.0, vgs, vsb, vds) == pytest.approx(
            0.5 * vgs + 0.1 * vsb + 0.01 * vds, abs=1e-9)


def test_vdsat_holds_vds_at_the_ends(tables):
    table = gmid.read_table("nmos", "tt", 27, tables)
    assert gmid.vdsat(table, 1.0, 0.8, 0.0, 3.0) == pytest.approx(0.4 + 0.018)
    assert gmid.vdsat(table, 1.0, 0.8, 0.0, 0.1) == pytest.approx(0.4 + 0.003)


@pytest.mark.parametrize("length, vgs, vsb", [(1.0, 0.8, 1.2), (1.0, 0.8, -0.1),
                                              (1.0, 2.0, 0.0), (2.0, 0.8, 0.0)])
def test_vdsat_outside_the_table_fails(tables, length, vgs, vsb):
    table = gmid.read_table("nmos", "tt", 27, tables)
    with pytest.raises(ValueError):
        gmid.vdsat(table, length, vgs, vsb)


def test_garbled_table_fails(tmp_path):
    (tmp_path / gmid.table_name("nmos", "tt", 27)).write_text("l_um,vgs\n1,0.5\n")
    with pytest.raises(ValueError, match="not a gm/ID table"):
        gmid.read_table("nmos", "tt", 27, tmp_path)


# POST SCRIPT

def write_op(folder, out_offset=0.0):
    nets = {"vdd": 3.3, "inp": 0.4125, "inn": 0.4125, "out": 1.65 + out_offset, "vbp": 2.5,
            "vbpc": 2.0, "vbn": 0.85, "vbnc": 1.1, "out1": 0.75, "cn": 0.4, "cnd": 0.41,
            "tail": 1.3, "tailc": 2.85, "mg": 2.2, "da": 2.85, "db": 2.85, "sa": 3.2, "sb": 3.2,
            "ga": 0.4125, "gb": 0.4125, "na": 0.396, "nb": 0.406, "pa": 2.85, "pb": 2.85,
            "md": 0.75, "lv": 1.6}
    names = list(nets)
    lines = [" ".join(["time"] + names)]
    for time in (0.0, 1e-6, 2e-6):
        lines.append(" ".join(f"{value:.6e}" for value in [time] + [nets[n] for n in names]))
    (folder / "op.txt").write_text("\n".join(lines) + "\n")
    return nets


def test_post_op_least_margin(tables, tmp_path, monkeypatch, capsys):
    folder = tmp_path / "run"
    folder.mkdir()
    nets = write_op(folder)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert run(post_op.main, ["--at", "1e-6", "--tables", str(tables)]) == 0
    out = capsys.readouterr().out.splitlines()
    expected = min(m.margin for m in margins(nets, post_op.CORE, linear)) * 1e3
    assert out[-1] == f"margin_mv = {expected:.6g}"


@pytest.mark.parametrize("argv, offset, env", [
    (["--at", "1e-6"], 0.01, True),
    (["--at", "5e-6"], 0.0, True),
    (["--at", "1e-6"], 0.0, False),
])
def test_post_op_fails(tables, tmp_path, monkeypatch, capsys, argv, offset, env):
    folder = tmp_path / "run"
    folder.mkdir()
    write_op(folder, offset)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if env:
        monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
        monkeypatch.setenv("SIGNOFF_TEMP", "27")
    else:
        monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    assert run(post_op.main, argv + ["--tables", str(tables)]) == 1
    assert "margin_mv" not in capsys.readouterr().out
