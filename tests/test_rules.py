import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "layout" / "rules.py"
PLOT = ROOT / "layout" / "plot.py"
sys.path.insert(0, str(RULES.parent))

import rules

# SG13G2 layer numbers (layer, datatype)
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)
RULE_NAMES = ["LU.b"] + [f"M{n}.{r}" for n in range(1, 6) for r in "ef"] + ["TM2.bR"]


# HELPERS
def write(tmp_path, boxes, name="probe"):
    cell = gdstk.Cell(name)
    for (layer, datatype), corner, opposite in boxes:
        cell.add(gdstk.rectangle(corner, opposite, layer=layer, datatype=datatype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = tmp_path / f"{name}.gds"
    library.write_gds(path)
    return path


def run(path, *options, env=None):
    # One numpy thread per run, because the suite starts over a hundred of them
    env = {**(env or os.environ), "OPENBLAS_NUM_THREADS": "1"}
    result = subprocess.run([sys.executable, str(RULES), str(path), *options],
                            capture_output=True, text=True, timeout=300, env=env)
    figures = {}
    for line in result.stdout.splitlines():
        rule, _, margin, *rest = line.split()
        violations = int(rest[-1])
        figures[rule] = (None if margin == "none" else float(margin), violations)
    return result.returncode, figures, result


def tie(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0), (x1, y1)), (PSD, (x0 - 0.2, y0 - 0.2), (x1 + 0.2, y1 + 0.2))]


def island(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0), (x1, y1))]


def assert_only(figures, rule, margin, violations):
    assert list(figures) == RULE_NAMES
    assert figures[rule][0] == pytest.approx(margin, abs=1e-3)
    assert figures[rule][1] == violations
    for other, (other_margin, other_violations) in figures.items():
        if other != rule:
            assert other_violations == 0, other
            assert other_margin is None or other_margin >= 0, other


# LU.b
@pytest.mark.parametrize("distance, status", [(19.0, 0), (21.0, 1)])
def test_tie_distance(tmp_path, distance, status):
    path = write(tmp_path, island(0, 0, 1, 1) + tie(distance, -1, distance + 1, 2))
    code, figures, _ = run(path)
    assert code == status
    assert_only(figures, "LU.b", 20.0 - distance, status)


def test_tie_diagonal(tmp_path):
    path = write(tmp_path, island(0, 0, 1, 1) + tie(13, 13, 14, 14))
    code, figures, _ = run(path)
    assert code == 0
    assert_only(figures, "LU.b", 20.0 - 13 * 2 ** 0.5, 0)


def test_island_half_in_reach(tmp_path):
    # The kit's deck passes this island because its near end is 5 um from the tie.
    path = write(tmp_path, island(0, 0, 30, 1) + tie(35, -1, 36, 2))
    code, figures, result = run(path)
    assert code == 1
    assert_only(figures, "LU.b", -15.0, 1)
    assert "LU.b N+ out of reach at (0.000, 0.000) to (15.000, 1.000)" in result.stderr


def test_island_in_nwell(tmp_path):
    boxes = island(0, 0, 1, 1) + [(NWELL, (-1, -1), (2, 2))] + tie(60, 0, 61, 1)
    code, figures, _ = run(write(tmp_path, boxes))
    assert code == 0
    assert figures["LU.b"] == (None, 0)


def test_no_tie(tmp_path):
    code, figures, _ = run(write(tmp_path, island(0, 0, 1, 1)))
    assert code == 1
    assert figures["LU.b"] == (float("-inf"), 1)


@pytest.mark.parametrize("far_first", [True, False])
def test_worst_island(tmp_path, far_first):
    near, far = island(0, 0, 1, 1), island(-22, 0, -21, 1)
    boxes = (far + near if far_first else near + far) + tie(10, -1, 11, 2)
    code, figures, _ = run(write(tmp_path, boxes))
    assert code == 1
    assert_only(figures, "LU.b", -12.0, 1)


# WIDE-LINE SPACING
def pair(layer, wide, narrow, gap, run_length, wide_left=True, wide_first=True):
    """A wide and a narrow vertical line with the given gap, the wide one left or right."""
    if wide_left:
        first = (layer, (0, 0), (wide, run_length))
        second = (layer, (wide + gap, 0), (wide + gap + narrow, run_length))
    else:
        first = (layer, (narrow + gap, 0), (narrow + gap + wide, run_length))
        second = (layer, (0, 0), (narrow, run_length))
    return [first, second] if wide_first else [second, first]


CASES = [("M1.e", METAL[1], 0.5, 0.16, 0.22, 5.0)]
CASES += [(f"M{n}.e", METAL[n], 0.4, 0.2, 0.24, 5.0) for n in range(2, 6)]
CASES += [("M1.f", METAL[1], 10.01, 0.5, 0.6, 20.0)]
CASES += [(f"M{n}.f", METAL[n], 10.01, 0.5, 0.6, 20.0) for n in range(2, 6)]
CASES += [("TM2.bR", TOPMETAL2, 5.01, 2.0, 5.0, 60.0)]


@pytest.mark.parametrize("rule, layer, wide, narrow, space, run_length", CASES)
@pytest.mark.parametrize("wide_left, wide_first", [(True, True), (False, True), (True, False), (False, False)])
@pytest.mark.parametrize("shortfall", [0.0, 0.005])
def test_spacing(tmp_path, rule, layer, wide, narrow, space, run_length, wide_left, wide_first, shortfall):
    boxes = pair(layer, wide, narrow, space - shortfall, run_length, wide_left, wide_first)
    code, figures, result = run(write(tmp_path, boxes))
    missed = int(shortfall > 0)
    assert code == missed
    assert figures[rule] == (pytest.approx(-shortfall, abs=1e-6), missed)
    if rule.endswith(".f"):
        # The lower-width rule of the same layer sees the same pair.
        lower = rule[:-1] + "e"
        assert figures[lower][1] == 0 and figures[lower][0] > 0
    for other, (margin, violations) in figures.items():
        if other not in (rule, rule[:-1] + "e"):
            assert (margin, violations) == (None, 0), other
    if missed:
        assert f"{rule} gap {space - shortfall:.3f} um over {run_length:.3f} um" in result.stderr


def test_spacing_worst_of_two(tmp_path):
    # The tighter space is on the right of the wide line.
    boxes = pair(METAL[2], 0.4, 0.2, 0.25, 5.0) + [(METAL[2], (-0.46, 0), (-0.26, 5.0))]
    boxes += [(METAL[2], (0.4 + 0.25 + 0.2 + 0.3, 0), (2, 5.0))]
    code, figures, _ = run(write(tmp_path, boxes))
    assert code == 0
    assert figures["M2.e"] == (pytest.approx(0.01, abs=1e-6), 0)


@pytest.mark.parametrize("wide, run_length", [(0.3, 5.0), (0.5, 1.0)])
def test_narrow_or_short_pair(tmp_path, wide, run_length):
    # Exactly 0.3 um wide, or exactly 1 um of parallel run, is not in the rule's scope.
    code, figures, _ = run(write(tmp_path, pair(METAL[1], wide, 0.16, 0.2, run_length)))
    assert code == 0
    assert figures["M1.e"] == (None, 0)


def test_pair_just_in_scope(tmp_path):
    code, figures, _ = run(write(tmp_path, pair(METAL[1], 0.305, 0.16, 0.2, 1.005)))
    assert code == 1
    assert figures["M1.e"] == (pytest.approx(-0.02, abs=1e-6), 1)


def test_notch_of_one_shape(tmp_path):
    boxes = [(METAL[1], (0, 0), (0.5, 5)), (METAL[1], (0, 5), (1.2, 5.5)), (METAL[1], (0.7, 0), (1.2, 5))]
    code, figures, _ = run(write(tmp_path, boxes))
    assert code == 1
    assert figures["M1.e"] == (pytest.approx(-0.02, abs=1e-6), 1)


def test_ring_hole_cut_ignored(tmp_path):
    # gdstk joins a hole to its rim by a zero-width cut, which must not count as a space.
    ring = gdstk.boolean(gdstk.rectangle((0, 0), (10, 10)), gdstk.rectangle((3, 3), (7, 7)), "not",
                         layer=8, datatype=0)
    assert len(ring) == 1 and len(ring[0].points) > 8
    pieces = rules.boundary(ring)
    assert sum(len(rows) for rows in pieces.values()) == 8
    horizontal = sorted(map(tuple, pieces[(1.0, 0.0)].tolist()))
    assert horizontal == [(0, 0, 10, -1), (3, 3, 7, 1), (7, 3, 7, -1), (10, 0, 10, 1)]

    cell = gdstk.Cell("ring")
    cell.add(*ring, gdstk.rectangle((3.5, 4), (6.5, 6), layer=8, datatype=0))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(tmp_path / "ring.gds")
    code, figures, _ = run(tmp_path / "ring.gds")
    assert code == 0
    assert figures["M1.e"] == (pytest.approx(0.28, abs=1e-6), 0)


# FILES AND KIT
def test_missing_file(tmp_path):
    code, figures, result = run(tmp_path / "absent.gds")
    assert code == 2 and not figures
    assert "no such file" in result.stderr


def test_unreadable_file(tmp_path):
    (tmp_path / "garbage.gds").write_bytes(b"not a stream file" * 8)
    code, figures, result = run(tmp_path / "garbage.gds")
    assert code == 2 and not figures
    assert "unreadable GDS" in result.stderr


@pytest.mark.parametrize("with_cell", [False, True])
def test_empty_layout(tmp_path, with_cell):
    library = gdstk.Library()
    if with_cell:
        library.new_cell("blank")
    library.write_gds(tmp_path / "empty.gds")
    code, figures, result = run(tmp_path / "empty.gds")
    assert code == 2 and not figures


def test_unknown_kit(tmp_path):
    path = write(tmp_path, island(0, 0, 1, 1) + tie(5, 0, 6, 1))
    code, figures, result = run(path, "--kit", "nokit")
    assert code == 2 and not figures
    assert "layer map of kit nokit" in result.stderr


def test_layer_map_without_psd(tmp_path):
    source = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    text = source.read_text().replace("<name>pSD.drawing</name>", "<name>pSD.renamed</name>")
    copy = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    copy.parent.mkdir(parents=True)
    copy.write_text(text)
    path = write(tmp_path, island(0, 0, 1, 1) + tie(5, 0, 6, 1))
    code, figures, result = run(path, env={**os.environ, "PDK_ROOT": str(tmp_path / "pdk")})
    assert code == 2 and not figures
    assert "has no pSD.drawing" in result.stderr


# PLOT
def test_plot(tmp_path):
    boxes = island(0, 0, 1, 1) + tie(5, 0, 6, 1) + pair(METAL[1], 0.5, 0.16, 0.22, 5.0)
    boxes += [(NWELL, (10, 0), (20, 10)), ((5, 0), (12, 2), (13, 8))]
    output = tmp_path / "plot" / "probe.png"
    result = subprocess.run([sys.executable, str(PLOT), str(write(tmp_path, boxes)), str(output)],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert output.stat().st_size < 100_000


def test_plot_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(PLOT), str(tmp_path / "absent.gds"), str(tmp_path / "x.png")],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 2
    assert not (tmp_path / "x.png").exists()
