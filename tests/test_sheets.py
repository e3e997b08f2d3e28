import json
import re
import shutil

import klayout.db as kdb
import pytest

from conftest import CASES, ROOT, edit_result
from octick.characterise.cells import corners
from octick.sheets import SheetsError, layout, page, timing, wave
from octick.sheets.__main__ import main
from octick.sheets.values import Values, row_of_figure, spec_rows
from octick.views import CORNERS, TYPICAL, area
from octick.views.lef import kit_lef

ngspice = pytest.mark.ngspice

SHEETS = CASES / "sheets"
VALUES = SHEETS / "values.csv"
CONFIG = SHEETS / "central.toml"
HEADER = "row,where,value,unit,netlist"


def values_of(text, name="values.csv"):
    return Values(name, text)


def case_text(drop=None):
    """The case's values.csv, less every line of the row named."""
    lines = VALUES.read_text().splitlines()
    return "\n".join(l for l in lines if drop is None or not l.startswith(f"{drop},")) + "\n"


def inputs(tmp_path, char_dir, text=None, allow_missing=False, config=CONFIG, cell="oc_tspc_dff_1"):
    path = tmp_path / "values.csv"
    path.write_text(case_text() if text is None else text)
    return page.Inputs(
        cdl=ROOT / "cells" / cell / f"{cell}.cdl", lef_dir=ROOT / "lef", kit_lef=kit_lef(),
        char_dir=char_dir, values=Values(path), spec_rows=spec_rows(config, ROOT),
        config=config, gds=tmp_path / f"{cell}.gds", netlist=tmp_path / f"{cell}.spice",
        run=tmp_path / "sheets" / cell, allow_missing=allow_missing)


def section(text, heading):
    return text.split(f"## {heading}\n", 1)[1].split("\n## ", 1)[0]


# FMIN, THE WORST MARKED

def fmin_lines(a, b):
    lines = [HEADER]
    for corner in CORNERS:
        for temp in (25, 125):
            value = 1.0
            if (corner, temp) == (TYPICAL, 25):
                value = a
            if (corner, temp) == ("slow_1p08V_125C", 125):
                value = b
            lines.append(f"dff_fmin,{corner} temp={temp},{value},MHz,layout")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("a, b", [(3.2, 7.5), (7.5, 3.2)])
def test_worst_fmin_is_the_highest(a, b):
    values = values_of(fmin_lines(a, b))
    lines = page.grid(values.row("dff_fmin"), "lowest working frequency", "dff_fmin", "highest",
                      values.path)
    marked = [l for l in lines if "(worst)" in l]
    assert len(marked) == 1
    corner = TYPICAL if a > b else "slow_1p08V_125C"
    assert marked[0].startswith(f"| {corner} |")
    assert "**7.5** (worst)" in marked[0]
    assert "3.2" in "".join(lines) and "**3.2**" not in "".join(lines)


def test_tied_worst_fmin_marks_both():
    values = values_of(fmin_lines(7.5, 7.5))
    lines = page.grid(values.row("dff_fmin"), "f", "dff_fmin", "highest", values.path)
    assert sum(l.count("(worst)") for l in lines) == 2


def test_fmin_grid_with_a_hole_fails():
    text = fmin_lines(1, 2).replace("dff_fmin,fast_1p32V_m40C temp=125,1.0,MHz,layout\n", "")
    values = values_of(text)
    with pytest.raises(SheetsError, match="dff_fmin has no line at fast_1p32V_m40C temp=125"):
        page.grid(values.row("dff_fmin"), "f", "dff_fmin", "highest", values.path)


# MISSING ROWS

def test_missing_row_fails_without_allow_missing(tmp_path, char_dir):
    given = inputs(tmp_path, char_dir, case_text(drop="div2_fmax"), cell="oc_tspc_div2_1")
    with pytest.raises(SheetsError, match=r"values\.csv: no row div2_fmax; --allow-missing"):
        page.text(page.SHEETS["oc_tspc_div2_1"], given)


def test_missing_row_with_allow_missing(tmp_path, char_dir):
    given = inputs(tmp_path, char_dir, case_text(drop="div2_fmax"), allow_missing=True,
                   cell="oc_tspc_div2_1")
    text, _ = page.text(page.SHEETS["oc_tspc_div2_1"], given)
    figures = section(text, "Sign-off figures")
    assert ("| highest dividing frequency | div2_fmax | | not available | not available "
            "| not available |") in figures
    assert "The last run has no figure for div2_fmax, so it is marked" in figures
    assert "| wrong edges at 400 MHz | div2_toggle_400 |" in figures


def test_energy_row_found_by_its_figure(tmp_path, char_dir):
    text, _ = page.text(page.SHEETS["oc_tspc_dff_1"], inputs(tmp_path, char_dir))
    assert ("| energy per cycle at 400 MHz | energy_dff_400 | fJ | 21.5 | 20.1 | 26.3 |"
            in section(text, "Sign-off figures"))


def test_stretch_row_is_not_the_figure_row():
    rows = spec_rows(CONFIG, ROOT)
    assert row_of_figure(rows, "energy_400.dff_fj", CONFIG) == "energy_dff_400"
    assert row_of_figure(rows, "fmin_dff.mhz", CONFIG) == "dff_fmin"   # from the include
    assert row_of_figure(rows, "energy_400.nothing_fj", CONFIG) is None


def test_a_stretch_row_alone_is_the_figure_row(tmp_path):
    config = tmp_path / "central.toml"
    config.write_text('[[spec]]\nname = "energy_dff_400"\nfigure = "energy_400.dff_fj"\n'
                      'stretch = true\n')
    rows = spec_rows(config, tmp_path)
    assert row_of_figure(rows, "energy_400.dff_fj", config) == "energy_dff_400"


def test_two_rows_of_one_figure_fail(tmp_path):
    config = tmp_path / "two.toml"
    config.write_text('[[spec]]\nname = "a"\nfigure = "energy_400.dff_fj"\n\n'
                      '[[spec]]\nname = "b"\nfigure = "energy_400.dff_fj"\n')
    with pytest.raises(SheetsError, match="rows a, b all judge energy_400.dff_fj"):
        row_of_figure(spec_rows(config, tmp_path), "energy_400.dff_fj", config)
    config.write_text(config.read_text().replace('"energy_400.dff_fj"\n', '"energy_400.dff_fj"\n'
                                                 'stretch = true\n'))
    with pytest.raises(SheetsError, match="rows a, b all judge energy_400.dff_fj"):
        row_of_figure(spec_rows(config, tmp_path), "energy_400.dff_fj", config)


def test_energy_row_absent_from_the_config(tmp_path, char_dir):
    config = tmp_path / "central.toml"
    config.write_text('[[spec]]\nname = "dff_fmin"\nfigure = "fmin_dff.mhz"\nmax = 40\n')
    with pytest.raises(SheetsError, match="no \\[\\[spec\\]\\] row judges energy_400.dff_fj"):
        page.text(page.SHEETS["oc_tspc_dff_1"], inputs(tmp_path, char_dir, config=config))
    given = inputs(tmp_path, char_dir, config=config, allow_missing=True)
    text, _ = page.text(page.SHEETS["oc_tspc_dff_1"], given)
    assert ("| energy per cycle at 400 MHz | figure energy_400.dff_fj | | not available"
            in text)


def test_energy_row_absent_from_the_run(tmp_path, char_dir):
    with pytest.raises(SheetsError, match="no row energy_pshrink_400"):
        page.text(page.SHEETS["oc_pshrink_1"],
                  inputs(tmp_path, char_dir, case_text(drop="energy_pshrink_400"),
                         cell="oc_pshrink_1"))


def test_row_on_the_schematic_only():
    text = HEADER + "\ndiv2_fmax,typ_1p20V_25C,2.5,GHz,schematic\n"
    with pytest.raises(SheetsError, match="div2_fmax is there for the schematic only"):
        values_of(text).row("div2_fmax", allow_missing=True)


def test_missing_values_file(tmp_path):
    with pytest.raises(SheetsError, match=r"values\.csv: missing; `make signoff` writes it"):
        Values(tmp_path / "values.csv")


def test_main_fails_on_a_missing_row(tmp_path, char_dir, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)   # the case configuration's include is named from the root
    path = tmp_path / "values.csv"
    path.write_text(case_text(drop="dff_fmin"))
    code = main(["--out", str(tmp_path / "out"), "--values", str(path), "--config", str(CONFIG),
                 "--cell", "oc_tspc_dff_1", "--char", str(char_dir)])
    assert code == 1
    assert "no row dff_fmin; --allow-missing" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


# GARBLED VALUES.CSV

GARBLED = [
    ("row,where,value,netlist\n", r"values\.csv:1: no unit column"),
    ("", r"values\.csv:1: no row, where, value, unit, netlist column"),
    (HEADER + "\ndff_fmin,typ_1p20V_25C temp=25,fast,MHz,layout\n",
     r"values\.csv:2: dff_fmin = 'fast' is not a number"),
    (HEADER + "\ndff_fmin,typ_1p20V_25C temp=25,nan,MHz,layout\n", "'nan' is not a number"),
    (HEADER + "\ndff_fmin,typical temp=25,1.0,MHz,layout\n",
     r"values\.csv:2: where 'typical temp=25' is not a corner"),
    (HEADER + "\ndff_fmin,typ_1p20V_25C temp=,1.0,MHz,layout\n", "is not a corner"),
    (HEADER + "\ndff_fmin,typ_1p20V_25C,1.0,MHz,layout,extra\n", r"values\.csv:2: not 5 fields"),
    (HEADER + "\ndff_fmin,typ_1p20V_25C,1.0\n", r"values\.csv:2: not 5 fields"),
    (HEADER + "\ndff_fmin,typ_1p20V_25C,1.0,MHz,routed\n", "netlist 'routed' is not one of"),
    (HEADER + "\n,typ_1p20V_25C,1.0,MHz,layout\n", "the row is empty"),
    (HEADER + "\ndiv2_fmax,typ_1p20V_25C,1.0,GHz,layout\ndiv2_fmax,typ_1p20V_25C,1.1,GHz,layout\n",
     r"values\.csv:3: div2_fmax at typ_1p20V_25C on the layout is given twice"),
    (HEADER + "\ndiv2_fmax,typ_1p20V_25C,1.0,GHz,layout"
              "\ndiv2_fmax,fast_1p32V_m40C,1.1,MHz,layout\n",
     r"values\.csv:3: div2_fmax is in 'MHz' here and in 'GHz' above"),
    (HEADER + "\ndff_fmin,typ_1p20V_25C,1.0,MHz,layout"
              "\ndff_fmin,typ_1p20V_25C temp=125,1,MHz,layout\n",
     "dff_fmin mixes lines by corner, by temperature and by sample"),
]


@pytest.mark.parametrize("text, message", GARBLED)
def test_garbled_values(text, message):
    with pytest.raises(SheetsError, match=message):
        values_of(text)


def test_values_case_reads():
    values = Values(VALUES)
    fmin = values.row("dffr_fmin")
    assert len(fmin) == 6 and {v.temp for v in fmin} == {25.0, 125.0}
    assert [v.sample for v in values.row("pshrink_tpw_mismatch")] == [1, 2, 3]
    assert values.row("div2_fmax")[2].value == 3.92


def test_garbled_config(tmp_path):
    config = tmp_path / "central.toml"
    config.write_text("[[spec]\nname = 1\n")
    with pytest.raises(SheetsError, match="central.toml: not TOML"):
        spec_rows(config, tmp_path)


# CHARACTERISATION

def test_missing_json(char_dir):
    (char_dir / "slow_1p08V_125C" / "oc_tspc_dffr_1.json").unlink()
    with pytest.raises(SheetsError, match=r"slow_1p08V_125C/oc_tspc_dffr_1\.json: missing"):
        timing.table(char_dir, "oc_tspc_dffr_1", "RESET_B")


def test_garbled_json(char_dir):
    (char_dir / "fast_1p32V_m40C" / "oc_tspc_dff_1.json").write_text("{\"cell\": ")
    with pytest.raises(SheetsError, match=r"oc_tspc_dff_1\.json: not valid JSON"):
        timing.table(char_dir, "oc_tspc_dff_1")


def test_json_without_the_clear_arc(char_dir):
    edit_result(char_dir, TYPICAL, "oc_tspc_dffr_1",
                lambda d: d.update(tables=[t for t in d["tables"] if t["timing_type"] != "clear"]))
    with pytest.raises(SheetsError, match="0 entries with pin Q, related_pin RESET_B, "
                                          "timing_type clear"):
        timing.table(char_dir, "oc_tspc_dffr_1", "RESET_B")


def test_timing_takes_the_verilog_entries(char_dir):
    data = json.loads((char_dir / TYPICAL / "oc_tspc_dffr_1.json").read_text())
    entries, points, _ = timing.table(char_dir, "oc_tspc_dffr_1", "RESET_B")
    got = {e.label: e.values[0] for e in entries}
    arcs = {t["timing_type"]: t for t in data["tables"]}
    checks = {c["timing_type"]: c for c in data["constraints"]}
    assert got["CLK to Q, Q rising"] == pytest.approx(1000 * arcs["rising_edge"]["cell_rise"][1][1])
    assert got["CLK to Q, Q falling"] == pytest.approx(
        1000 * arcs["rising_edge"]["cell_fall"][1][1])
    assert got["RESET_B to Q, clear"] == pytest.approx(1000 * arcs["clear"]["cell_fall"][1][1])
    assert got["setup, D falling"] == pytest.approx(
        1000 * checks["setup_rising"]["fall_constraint"][0][0])
    assert got["removal, RESET_B rising"] == pytest.approx(
        1000 * checks["removal_rising"]["rise_constraint"][0][0])
    assert got["minimum period"] == pytest.approx(1000 * data["min_period"]["CLK"]["value"])
    leakage = [s["power"] for s in data["leakage"]]
    assert got["leakage, mean over the states"] == pytest.approx(sum(leakage) / len(leakage))
    assert points["slew"] == arcs["rising_edge"]["index_1"][1]
    assert points["load"] == arcs["rising_edge"]["index_2"][1]


def test_leakage_with_the_clock_low(char_dir):
    for corner in CORNERS:
        edit_result(char_dir, corner, "oc_tspc_dff_1", lambda d: d.update(
            leakage=[s for s in d["leakage"] if s["when"].startswith("!CLK")]))
    entries, _, _ = timing.table(char_dir, "oc_tspc_dff_1")
    assert entries[-1].label == "leakage, mean over the states with CLK low"


def test_corners_in_order(char_dir):
    edit_result(char_dir, "fast_1p32V_m40C", "oc_tspc_div2_1",
                lambda d: d["min_period"]["CLK"].update(value=0.111))
    entries, _, _ = timing.table(char_dir, "oc_tspc_div2_1")
    period = [e for e in entries if e.label == "minimum period"][0]
    assert period.values[2] == pytest.approx(111)


# PORTS AND AREA

def test_ports_from_pininfo():
    cdl = ROOT / "cells" / "oc_tspc_dffr_1" / "oc_tspc_dffr_1.cdl"
    assert page.ports(cdl, "oc_tspc_dffr_1") == [
        ("D", "input"), ("CLK", "input"), ("RESET_B", "input"), ("Q", "output"),
        ("VDD", "inout"), ("VSS", "inout")]


def test_device_counts():
    cells = ROOT / "cells"
    assert page.devices(cells / "oc_tspc_dff_1" / "oc_tspc_dff_1.cdl", "oc_tspc_dff_1") == (11, 0)
    assert page.devices(cells / "oc_tspc_dffr_1" / "oc_tspc_dffr_1.cdl", "oc_tspc_dffr_1") == (14, 0)
    assert page.devices(cells / "oc_pshrink_1" / "oc_pshrink_1.cdl", "oc_pshrink_1") == (12, 10)


@pytest.mark.parametrize("old, new, message", [
    ("*.PININFO A:I Y:O VDD:B VSS:B\n", "", "has no \\*.PININFO line"),
    ("Y:O", "Y:X", "'Y:X' is not PIN:I, PIN:O or PIN:B"),
    ("Y:O ", "", "PININFO names A VDD VSS and the .SUBCKT A Y VDD VSS"),
])
def test_garbled_pininfo(tmp_path, old, new, message):
    cdl = tmp_path / "oc_pshrink_1.cdl"
    text = (ROOT / "cells" / "oc_pshrink_1" / "oc_pshrink_1.cdl").read_text()
    assert old in text
    cdl.write_text(text.replace(old, new, 1))
    with pytest.raises(SheetsError, match=message):
        page.ports(cdl, "oc_pshrink_1")


@pytest.mark.parametrize("cell", page.SHEETS)
def test_area_ratio_is_the_area_tables(cell):
    kit = kit_lef()
    ratio = page.area_lines(cell, ROOT / "lef", kit)[-1].split("|")[-2].strip()
    assert ratio == f"{area.rows(ROOT / 'lef', kit, cells=(cell,))[0]['ratio']:.2f}"
    table = [l for l in area.text(ROOT / "lef", kit).splitlines() if l.startswith(f"| {cell} |")]
    assert table[0].split("|")[-2].strip() == ratio


# PAGES

@pytest.mark.parametrize("cell", page.SHEETS)
def test_page(tmp_path, char_dir, cell):
    text, pins = page.text(page.SHEETS[cell], inputs(tmp_path, char_dir, cell=cell))
    lines = text.splitlines()
    assert lines[0].startswith("<!-- Generated by python3 -m octick.sheets from ")
    assert lines[0].endswith(f"{cell}.spice. -->")
    assert lines[1] == f"# {cell}"
    assert f"![Layout of {cell}]({cell}_layout.svg)" in text
    assert f"({cell}_wave.svg)" in text
    assert "not available" not in text
    assert pins[-2:] == ["VDD", "VSS"]
    assert ("## Timing and power" in text) == (cell != "oc_pshrink_1")


def test_pshrink_page_figures(tmp_path, char_dir):
    given = inputs(tmp_path, char_dir, cell="oc_pshrink_1")
    text, _ = page.text(page.SHEETS["oc_pshrink_1"], given)
    figures = section(text, "Sign-off figures")
    assert "| pulse width T_pw | pshrink_tpw | ns | 1.181 | 1.321 | 1.135 |" in figures
    assert "| slow_1p08V_125C | 1.386 | 1.321 |" in figures
    assert "| typ_1p20V_25C | 3 | 1.177 | 1.201 | 1.227 |" in figures


def test_dffr_page_timing(tmp_path, char_dir):
    text, _ = page.text(page.SHEETS["oc_tspc_dffr_1"], inputs(tmp_path, char_dir,
                                                            cell="oc_tspc_dffr_1"))
    timing_part = section(text, "Timing and power")
    assert "| CLK to Q, Q rising | ps | 280 | 280 | 280 |" in timing_part
    assert "| RESET_B to Q, clear | ps | 193 | 193 | 193 |" in timing_part
    assert "| recovery, RESET_B rising | ps | 62 | 62 | 62 |" in timing_part
    assert "a CLK transition of 0.174 ns and a load of 0.039 pF" in timing_part


def test_page_describes_every_pin(tmp_path, char_dir):
    sheet = page.SHEETS["oc_tspc_dff_1"]
    lacking = page.Sheet(**{**sheet.__dict__, "pins": {"D": "data", "CLK": "clock"}})
    with pytest.raises(SheetsError, match="the datasheet describes D CLK"):
        page.text(lacking, inputs(tmp_path, char_dir))


# LAYOUT PICTURE

def small_gds(path, cell="oc_case_cell", label=True):
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cell)
    top.shapes(ly.layer(31, 0)).insert(kdb.Box(-240, 2000, 2160, 4170))
    top.shapes(ly.layer(1, 0)).insert(kdb.Box(200, 500, 1700, 1200))
    top.shapes(ly.layer(5, 0)).insert(kdb.Polygon([kdb.Point(600, 300), kdb.Point(600, 3000),
                                                   kdb.Point(900, 3000), kdb.Point(900, 300)]))
    top.shapes(ly.layer(6, 0)).insert(kdb.Box(300, 700, 460, 860))
    top.shapes(ly.layer(8, 0)).insert(kdb.Box(250, 650, 510, 2000))
    top.shapes(ly.layer(189, 4)).insert(kdb.Box(0, 0, 1920, 3780))
    if label:
        top.shapes(ly.layer(8, 25)).insert(kdb.Text("A", kdb.Trans(380, 1500)))
    top.shapes(ly.layer(8, 25)).insert(kdb.Text("inner", kdb.Trans(380, 1800)))
    ly.write(str(path))
    return path


def test_layout_svg(tmp_path):
    gds = small_gds(tmp_path / "case.gds")
    first = layout.svg(gds, "oc_case_cell", ["A"], "case.gds")
    second = layout.svg(gds, "oc_case_cell", ["A"], "case.gds")
    assert first == second
    assert first.startswith("<!-- Generated by python3 -m octick.sheets from case.gds. -->\n<svg ")
    assert "<?xml" not in first
    for name in ("NWell", "Activ", "GatPoly", "Cont", "Metal1", "boundary"):
        assert f">{name}</text>" in first
    assert ">pSD</text>" not in first and ">PolyRes</text>" not in first   # no shapes
    assert ">A</text>" in first and "inner" not in first


def test_layout_svg_written_twice_is_equal(tmp_path):
    gds = small_gds(tmp_path / "case.gds")
    paths = [tmp_path / "one.svg", tmp_path / "two.svg"]
    for path in paths:
        path.write_text(layout.svg(gds, "oc_case_cell", ["A"], "case.gds"))
    assert paths[0].read_bytes() == paths[1].read_bytes()


def test_layout_without_a_pin_label(tmp_path):
    gds = small_gds(tmp_path / "case.gds", label=False)
    with pytest.raises(SheetsError, match="no label for pin A"):
        layout.svg(gds, "oc_case_cell", ["A"], "case.gds")


def test_layout_missing_gds_or_cell(tmp_path):
    with pytest.raises(SheetsError, match=r"nothing\.gds: missing"):
        layout.svg(tmp_path / "nothing.gds", "oc_case_cell", ["A"], "x")
    gds = small_gds(tmp_path / "case.gds")
    with pytest.raises(SheetsError, match="no cell oc_other"):
        layout.svg(gds, "oc_other", ["A"], "x")


# WAVEFORM

def test_wave_svg_reproducible(tmp_path):
    data = SHEETS / "oc_tspc_div2_1.data"
    paths = [tmp_path / "one.svg", tmp_path / "two.svg"]
    for path in paths:
        path.write_text(wave.svg(data, "oc_tspc_div2_1", "the case run", 1.2))
    assert paths[0].read_bytes() == paths[1].read_bytes()
    text = paths[0].read_text()
    assert text.startswith("<!-- Generated by python3 -m octick.sheets from the case run. -->\n")
    assert "<?xml" not in text and "<dc:date>" not in text
    assert "CLK (V)" in text and "time (ns)" in text


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace("v(q)", "v(qb)", 1), "columns time v\\(clk\\) v\\(qb\\) where"),
    (lambda t: t.replace("2.50000000e-10", "x", 1), ":3: not 3 numbers"),
    (lambda t: t + " 1e-9 0\n", "not 3 numbers"),
    (lambda t: t.splitlines()[0] + "\n", "fewer than two time points"),
    (lambda t: "", "empty"),
])
def test_garbled_wave_data(tmp_path, change, message):
    path = tmp_path / "oc_tspc_div2_1.data"
    path.write_text(change((SHEETS / "oc_tspc_div2_1.data").read_text()))
    with pytest.raises(SheetsError, match=message):
        wave.read(path, wave.WAVES["oc_tspc_div2_1"].signals)


def typical():
    return [c for c in corners() if c.name == TYPICAL][0]


def test_decks(tmp_path):
    for cell in wave.WAVES:
        netlist = tmp_path / f"{cell}.spice"
        ports = " ".join(p for p, _ in page.ports(ROOT / "cells" / cell / f"{cell}.cdl", cell))
        netlist.write_text(f".subckt {cell} {ports}\n.ends\n")
        deck = wave.deck(cell, typical(), netlist, tmp_path / "run")
        assert deck.splitlines()[0].startswith(f"{cell} waveform")
        assert ".lib cornerMOSlv.lib mos_tt" in deck
        assert (".lib cornerRES.lib res_typ" in deck) == (cell == "oc_pshrink_1")
        assert "set num_threads=1" in deck and f"wrdata {cell}.data" in deck
        assert f".include ../{cell}.spice" in deck


@ngspice
def test_run_on_a_stand_in(tmp_path):
    netlist = tmp_path / "oc_tspc_dff_1.spice"
    shutil.copy(SHEETS / "oc_tspc_dff_1.spice", netlist)
    data = wave.run("oc_tspc_dff_1", typical(), netlist, tmp_path / "run")
    time, (clk, d, q) = wave.read(data, wave.WAVES["oc_tspc_dff_1"].signals)
    assert time[-1] == pytest.approx(wave.CLOCKED_STOP)
    for k, bit in enumerate(wave.D_BITS):
        # Q just before the next rising edge holds what D was at edge k
        t = wave.FIRST_EDGE + (k + 1) * wave.PERIOD - 0.3
        i = min(range(len(time)), key=lambda n: abs(time[n] - t))
        assert q[i] == pytest.approx(1.2 * bit, abs=0.05), (k, t)


@ngspice
def test_run_that_fails(tmp_path):
    netlist = tmp_path / "oc_tspc_dff_1.spice"
    netlist.write_text(".subckt oc_tspc_dff_1 D CLK Q VDD VSS\nR1 Q VSS 1k\n.ends\n")
    with pytest.raises(SheetsError, match="oc_tspc_dff_1.log"):
        wave.run("oc_tspc_dff_1", typical(), netlist, tmp_path / "run")


def test_no_machine_path_in_a_committed_name():
    sources = sorted((ROOT / "octick" / "sheets").glob("*.py"))
    for path in [ROOT / "benches" / "sheets" / "wave.sp.j2"] + sources:
        assert not re.search(r"/(work|opt)/", path.read_text()), path


def test_committed_datasheets_are_the_built_ones():
    # `make test` builds the pages after its sign-off run, from that run's figures
    built = ROOT / "build" / "docs" / "datasheets"
    committed = ROOT / "docs" / "datasheets"
    assert built.is_dir(), f"{built} is missing: `make sheets` writes it"
    names = sorted(path.name for path in built.iterdir())
    assert names == sorted(path.name for path in committed.iterdir())
    stale = [name for name in names if (built / name).read_bytes() != (committed / name).read_bytes()]
    assert not stale, f"docs/datasheets differs from the built pages: {stale}; run `make datasheets`"
