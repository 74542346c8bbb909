import numpy as np
import pytest

from spicedata import SpiceDataError, read_raw, read_wrdata


def test_complex_and_real_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency       m               v(b)            v(b)           \n"
                    " 1.00000000e+06  9.99980261e-01  9.99960523e-01 -6.28293727e-03 \n"
                    " 1.00000000e+07  9.98031905e-01  9.96067682e-01 -6.25847783e-02 \n")
    scale, vectors = read_wrdata(path, names=["v(b)", "m"], scale_name="frequency")
    assert scale.tolist() == [1e6, 1e7]
    assert vectors["m"].dtype.kind == "f"
    assert vectors["v(b)"][1] == pytest.approx(9.96067682e-01 - 6.25847783e-02j)


def test_ngspice_files(cases):
    frequency, vectors = read_wrdata(cases / "ngspice" / "probe_loop.txt",
                                     names=["t"], scale_name="frequency")
    assert len(frequency) == 201 and vectors["t"].dtype.kind == "c"
    time, vectors = read_wrdata(cases / "ngspice" / "probe_step.txt",
                                names=["v(o)"], scale_name="time")
    assert time[-1] == pytest.approx(25e-9)
    assert vectors["v(o)"][-1] == pytest.approx(1.0, abs=1e-5)


def test_good_reference(cases):
    frequency, vectors = read_wrdata(cases / "garbled" / "good.txt", names=["t"])
    assert len(frequency) == 41


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty"),
    ("no_header.txt", "header"),
    ("truncated_row.txt", "cut short"),
    ("short_row.txt", "values, header has"),
    ("truncated_end.txt", "cut short"),
    ("word.txt", "not a number"),
    ("nan.txt", "not finite"),
    ("inf.txt", "not finite"),
    ("backwards.txt", "does not increase"),
    ("blank_line.txt", "blank line"),
])
def test_garbled_files_fail(cases, name, message):
    with pytest.raises(SpiceDataError, match=message):
        read_wrdata(cases / "garbled" / name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpiceDataError, match="missing"):
        read_wrdata(tmp_path / "loop.txt")


def test_too_few_points_fail(cases):
    with pytest.raises(SpiceDataError, match="at least 10"):
        read_wrdata(cases / "garbled" / "few_points.txt", min_points=10)


def test_missing_vector_and_scale_fail(cases):
    with pytest.raises(SpiceDataError, match=r"no vector v\(out\)"):
        read_wrdata(cases / "garbled" / "good.txt", names=["v(out)", "t"])
    with pytest.raises(SpiceDataError, match="expected time"):
        read_wrdata(cases / "garbled" / "good.txt", scale_name="time")


@pytest.mark.parametrize("header", [
    " frequency       t               t               t              \n",
    " frequency       t               x               t              \n",
    " frequency       frequency       t               t              \n",
])
def test_ambiguous_headers_fail(tmp_path, header):
    path = tmp_path / "bad.txt"
    path.write_text(header + " 1.0e+00  1.0e+00  2.0e+00  3.0e+00 \n"
                             " 2.0e+00  1.0e+00  2.0e+00  3.0e+00 \n")
    with pytest.raises(SpiceDataError, match="twice|more than two"):
        read_wrdata(path)


def test_raw_names_with_spaces(cases):
    plotname, variables = read_raw(cases / "ngspice" / "noise_probe.raw")
    names = [name for name, _, _ in variables]
    assert plotname.startswith("Noise Spectral Density Curves")
    assert "onoise_n.xr1.nr1_body thermal noise" in names
    assert names.count("onoise_n.xm1.nsg13_hv_nmos_flicker") == 2
    assert variables[0][2][0] == 1e3 and len(variables[0][2]) == 9


def test_raw_truncated_fails(cases, tmp_path):
    lines = (cases / "noise_good" / "noise.raw").read_text().splitlines()
    (tmp_path / "cut.raw").write_text("\n".join(lines[:-30]) + "\n")
    with pytest.raises(SpiceDataError, match="value tokens"):
        read_raw(tmp_path / "cut.raw")


def test_raw_nan_fails(cases, tmp_path):
    text = (cases / "noise_good" / "noise.raw").read_text()
    values = text.index("Values:")
    tail = text[values:].split("\n")
    tail[5] = "\tnan"
    (tmp_path / "nan.raw").write_text(text[:values] + "\n".join(tail))
    with pytest.raises(SpiceDataError, match="not finite"):
        read_raw(tmp_path / "nan.raw")


def test_raw_without_header_fails(cases, tmp_path):
    text = (cases / "noise_good" / "noise.raw").read_text()
    (tmp_path / "bare.raw").write_text(text[text.index("Values:"):])
    with pytest.raises(SpiceDataError):
        read_raw(tmp_path / "bare.raw")
