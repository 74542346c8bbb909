import pytest

import datasheet
from conftest import CORE_LAYOUT, HEADER, TWO_CORNERS
from datasheet import DatasheetError

EXTRACTED = "core extracted, with bias, divider and pdctl from their netlists"

CONFIG = TWO_CORNERS + """
[library]
cells = ["bias", "core", "divider", "pdctl"]
schematic = "spice/{cell}.spice"
{layout}
[[spec]]
name = "noise"
about = "input-referred noise at 100 kHz"
figure = "noise.en_nv"
max = 15
unit = "nV/rtHz"

[[spec]]
name = "noise_stretch"
about = "input-referred noise at 100 kHz, stretch"
figure = "noise.en_nv"
max = 10
unit = "nV/rtHz"
stretch = true

[[spec]]
name = "bandwidth"
about = "closed-loop bandwidth"
figure = "closed.bw_mhz"
min = 8
unit = "MHz"

[[spec]]
name = "model_bw"
about = "closed-loop bandwidth of the model"
figure = "model.bw_mhz"
min = 8
unit = "MHz"
"""

LAYOUT = "\n" + CORE_LAYOUT

# Worst first for noise, best first for bandwidth, so both orders are seen.
VALUES = HEADER + """\
noise,tt vout=0.3,9.5,nV/rtHz,schematic
noise,tt vout=1.65,9.6,nV/rtHz,schematic
noise,tt vout=2.5,9.7,nV/rtHz,schematic
noise,ss_hot vout=0.3,11.4,nV/rtHz,schematic
noise,ss_hot vout=1.65,11.2,nV/rtHz,schematic
noise,ss_hot vout=2.5,11.3,nV/rtHz,schematic
noise_stretch,tt vout=0.3,9.5,nV/rtHz,schematic
noise_stretch,tt vout=1.65,9.6,nV/rtHz,schematic
noise_stretch,tt vout=2.5,9.7,nV/rtHz,schematic
noise_stretch,ss_hot vout=0.3,11.4,nV/rtHz,schematic
noise_stretch,ss_hot vout=1.65,11.2,nV/rtHz,schematic
noise_stretch,ss_hot vout=2.5,11.3,nV/rtHz,schematic
bandwidth,tt,15.9,MHz,schematic
bandwidth,ss_hot,11.7,MHz,schematic
model_bw,tt,15.2,MHz,schematic
model_bw,ss_hot,11.1,MHz,schematic
"""


def write(folder, layout=True, values=VALUES):
    config = folder / "config.toml"
    config.write_text(CONFIG.replace("{layout}", LAYOUT if layout else ""))
    values_path = folder / "values.csv"
    values_path.write_text(values)
    return config, values_path


def load(folder, layout=True, values=VALUES):
    config_path, values_path = write(folder, layout, values)
    config = datasheet.load_config(config_path)
    rows = datasheet.build_rows(datasheet.read_values(values_path), config)
    return config, rows


def row_lines(lines, about):
    start = next(index for index, line in enumerate(lines) if line.endswith(about))
    return [line.split("- ", 1)[1] for line in lines[start + 1:start + 8]]


# SOURCE MAPPING

def test_model_bench_is_model_and_others_extracted(tmp_path):
    config, rows = load(tmp_path)
    sources = {row.name: datasheet.figure_source(row.bench, config) for row in rows}
    assert sources == {"noise": EXTRACTED, "noise_stretch": EXTRACTED,
                       "bandwidth": EXTRACTED, "model_bw": "model"}


def test_without_core_layout_key_is_schematic(tmp_path):
    config, rows = load(tmp_path, layout=False)
    assert datasheet.figure_source("closed", config) == "schematic"
    assert datasheet.figure_source("model", config) == "model"
    assert datasheet.figure_source("record", config) == "model"


def test_record_note_names_the_run_and_bench(tmp_path):
    config_path, values_path = write(tmp_path)
    config = datasheet.load_config(config_path)
    config["spec"].append({"name": "model_spectrum", "about": "SINAD of the long record",
                           "figure": "record.sinad_db", "unit": "dB", "stretch": True})
    values = datasheet.read_values(values_path)
    values["model_spectrum"] = ("dB", [datasheet.Entry("tt", 72.8), datasheet.Entry("ss_hot", 70.9)])
    rows = datasheet.build_rows(values, config)
    record = datasheet.RunRecord(values=values_path, stamp="stamp", verdict="SIGNOFF PASS",
                                 changed=[])
    text = " ".join(datasheet.record_note(rows, record))
    assert "bench record of the signoff run of signoff/cesdriveamp.toml" in text
    assert "70.9 dB at ss_hot and 72.8 dB at tt" in text
    assert datasheet.record_note([row for row in rows if row.bench != "record"], record) == []


def test_table_ignores_the_netlist_column(tmp_path):
    config, rows = load(tmp_path)
    lines = datasheet.characteristics_table(rows, config)
    assert row_lines(lines, "Closed-loop bandwidth")[-1] == EXTRACTED
    assert row_lines(lines, "Closed-loop bandwidth of the model")[-1] == "model"
    assert not any("schematic" in line for line in lines)


# TABLE WRITER

def test_worst_typical_best_follow_the_limit(tmp_path):
    config, rows = load(tmp_path)
    by_name = {row.name: row for row in rows}

    worst, typical, best = datasheet.summarise(by_name["noise"])
    assert (worst.value, worst.where) == (11.4, "ss_hot vout=0.3")
    assert (typical.value, typical.where) == (9.6, "tt vout=1.65")
    assert (best.value, best.where) == (9.5, "tt vout=0.3")

    worst, typical, best = datasheet.summarise(by_name["bandwidth"])
    assert (worst.value, typical.value, best.value) == (11.7, 15.9, 15.9)


def test_table_rows_keep_units_and_fold_the_stretch_row(tmp_path):
    config, rows = load(tmp_path)
    lines = datasheet.characteristics_table(rows, config)
    noise = row_lines(lines, "Input-referred noise at 100 kHz")
    assert noise[:5] == ["at most 15 (stretch at most 10)", "11.4 (ss_hot, out 0.3 V)",
                         "9.6", "9.5", "nV/rtHz"]
    bandwidth = row_lines(lines, "Closed-loop bandwidth")
    assert bandwidth[:5] == ["at least 8", "11.7 (ss_hot)", "15.9", "15.9", "MHz"]
    assert not any("stretch)" in line and line.startswith("   * -") for line in lines)


def test_row_without_values_is_not_measured(tmp_path):
    values = "\n".join(line for line in VALUES.splitlines() if not line.startswith("model_bw"))
    config, rows = load(tmp_path, values=values + "\n")
    lines = datasheet.characteristics_table(rows, config)
    assert row_lines(lines, "Closed-loop bandwidth of the model")[1:6] == [
        "", "", "", "MHz", "not measured"]


def with_row(folder, name, about, figure, entries, layout=True):
    """The test configuration and values with one more row and its entries."""
    config_path, values_path = write(folder, layout)
    config = datasheet.load_config(config_path)
    config["spec"].append({"name": name, "about": about, "figure": figure, "unit": "uV"})
    values = datasheet.read_values(values_path)
    if entries:
        values[name] = ("uV", [datasheet.Entry(where, value) for where, value in entries])
    return config, datasheet.build_rows(values, config)


def test_a_run_without_chopped_figures_predates_the_chop_pin(tmp_path):
    _, rows = with_row(tmp_path, "chop_offset", "pair-averaged input offset", "chop.vos_uv", [])
    assert datasheet.before_chop(rows)
    _, rows = with_row(tmp_path, "chop_offset", "pair-averaged input offset", "chop.vos_uv",
                       [("tt", 37.1), ("ss_hot", 15.8)])
    assert not datasheet.before_chop(rows)


def test_offset_note_names_the_source_and_the_specification_measure(tmp_path):
    measure = "The specification takes offset sigma from schematic mismatch"
    config, rows = with_row(tmp_path, "offset", "offset sigma", "offset.vos_mv",
                            [("tt", 0.56), ("ss_hot", 0.58)])
    text = datasheet.offset_note(rows, config)
    assert f"with the {EXTRACTED}." in text
    assert measure in text
    config, rows = with_row(tmp_path, "offset", "offset sigma", "offset.vos_mv",
                            [("tt", 0.56), ("ss_hot", 0.58)], layout=False)
    text = datasheet.offset_note(rows, config)
    assert "with the schematic." in text
    assert measure not in text
    config, rows = load(tmp_path)
    assert datasheet.offset_note(rows, config) == ""


def test_sgnd_and_chop_pins_say_how_to_wire_them():
    pins = {name: function for name, _, function in datasheet.PINS}
    assert "never to vss" in pins["sgnd"]
    assert "It must be driven" in pins["chop"]


# BAD INPUT

def test_missing_values_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("row,where,value,unit\nnoise,tt,9.5,nV/rtHz\n", "header"),
    (VALUES.replace("11.4,", "11.4x,"), "not a number"),
    (VALUES.replace("11.4,", "nan,"), "not finite"),
    (VALUES.replace("bandwidth,tt,15.9,MHz,", "bandwidth,tt,15.9,MHz,"
                                                ",schematic,"), "fields"),
    (VALUES.replace("bandwidth,ss_hot,11.7,MHz", "bandwidth,ss_hot,11.7,kHz"), "changes unit"),
    (HEADER, "no values"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(path)


def test_values_of_one_corner_are_refused(tmp_path):
    values = "\n".join(line for line in VALUES.splitlines() if "ss_hot" not in line) + "\n"
    config, rows = load(tmp_path, values=values)
    with pytest.raises(DatasheetError, match="whole signoff run"):
        datasheet.check_corners(rows, config)


def test_row_unknown_to_the_configuration_fails(tmp_path):
    with pytest.raises(DatasheetError, match="lacks: offset"):
        load(tmp_path, values=VALUES + "offset,tt,0.6,mV,schematic\n")


# START-UP DECK

def test_startup_deck_writes_the_waveform_after_the_transient():
    deck = "* title\n.control\nsave v(out)\ntran 5n 40u 0 20n uic\nmeas tran x avg v(out)\n.endc\n"
    lines = datasheet.startup_deck(deck).splitlines()
    tran = lines.index("tran 5n 40u 0 20n uic")
    assert lines[tran + 3] == "wrdata startup.txt v(out) i(Vdd)"
    assert lines[-2:] == ["meas tran x avg v(out)", ".endc"]
    with pytest.raises(DatasheetError, match="no tran"):
        datasheet.startup_deck("* title\n.control\nop\n.endc\n")


def test_block_sizes_from_each_drawn_top_cell(tmp_path):
    import gdstk
    library = gdstk.Library()
    cell = library.new_cell("divider")
    cell.add(gdstk.rectangle((0, 0), (30, 12.5)))
    library.write_gds(str(tmp_path / "divider.gds"))
    config = {"cell": [{"name": "divider", "layout": "build/gds/divider.gds"},
                       {"name": "bias", "layout": "build/gds/bias.gds"},
                       {"name": "core"}]}
    sizes = datasheet.layout_sizes(tmp_path, config)
    assert sizes == {"divider": pytest.approx((30, 12.5)), "bias": None}
