"""Liberty and Verilog views."""

import re
from dataclasses import asdict, replace
from pathlib import Path

import pytest

from blocksynth import bias, characterise, liberty, sizes, verilog
from blocksynth.characterise import Arc
from blocksynth.liberty import LibertyError

ROOT = Path(__file__).resolve().parents[1]
LEF = ROOT / "lef"
LIB = ROOT / "lib"
SLEWS = (0.02, 0.3)
LOADS = (0.002, 0.01, 0.08)


# made-up results

def points(delay):
    return {
        f"{i},{j}": {"delay_ns": delay + 0.01 * i + 0.001 * j, "slew_ns": 0.02 + 0.01 * j, "energy_pj": 0.0015}
        for i in range(len(SLEWS)) for j in range(len(LOADS))
    }


def arc_entry(input_edge, output_edge, delay):
    return asdict(Arc("bs_inv_1", "A", "Y", input_edge, output_edge)) | {"side": [], "points": points(delay)}


def made_up_record():
    inverter = {
        "arcs": {"Ar_Yf": arc_entry("rise", "fall", 0.03), "Af_Yr": arc_entry("fall", "rise", 0.05)},
        "capacitance": {"A": {"rise_pf": 0.0029, "fall_pf": 0.0028}},
        "leakage": [{"when": "!A", "power_pw": 30.0}, {"when": "A", "power_pw": 70.0}],
    }
    tap = {"arcs": {}, "capacitance": {}, "leakage": [{"when": "", "power_pw": 0.0}]}
    corner = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25.0, "res": "typ", "cap": "typ"}
    return {
        "corners": [corner], "slews_ns": SLEWS, "loads_pf": LOADS,
        "results": {"tt": {"bs_inv_1": inverter, "bs_tap": tap}},
    }


def written(tmp_path, text=None):
    path = tmp_path / "probe.lib"
    path.write_text(text if text is not None else liberty.write(made_up_record(), "tt", LEF, "test"))
    return path


def timing(library):
    return library.one("cell", "bs_inv_1").one("pin", "Y").one("timing")


# liberty.write and read

def test_written_library_reads_back(tmp_path):
    print("liberty: write a made-up record and read it back")
    library = liberty.read(written(tmp_path))
    assert library.name == "blocksynth_typ_1p20V_25C"
    arc = timing(library)
    expected = [[points(0.05)[f"{i},{j}"]["delay_ns"] for j in range(len(LOADS))] for i in range(len(SLEWS))]
    for row, values in zip(expected, arc.one("cell_rise").floats("values"), strict=True):
        assert values == pytest.approx(row)
    assert arc.one("cell_rise").floats("index_1") == [list(SLEWS)]
    assert arc.one("cell_rise").floats("index_2") == [list(LOADS)]
    assert arc.attributes["timing_sense"] == "negative_unate"

    # compare the area with the committed LEF
    width, height = sizes.macro_size(LEF / "bs_inv_1.lef", "bs_inv_1")
    area = float(library.one("cell", "bs_inv_1").attributes["area"])
    print(f"area {area} against {width} x {height}")
    assert area == pytest.approx(width * height)


def test_only_rise_edge_fails():
    print("liberty: an arc with only a rise edge fails")
    record = made_up_record()
    del record["results"]["tt"]["bs_inv_1"]["arcs"]["Ar_Yf"]
    with pytest.raises(LibertyError, match="only a rise arc"):
        liberty.write(record, "tt", LEF, "test")


def test_recipe_without_footprint_fails(monkeypatch):
    print("liberty: a cell whose recipe gives no footprint fails")
    monkeypatch.setitem(liberty.RECIPES, "bs_tap", replace(liberty.RECIPES["bs_tap"], footprint=""))
    with pytest.raises(LibertyError, match="bs_tap: the recipe gives no cell footprint"):
        liberty.write(made_up_record(), "tt", LEF, "test")


def test_unknown_corner_fails():
    print("liberty: a corner not in the results fails")
    with pytest.raises(LibertyError, match="no corner ss"):
        liberty.write(made_up_record(), "ss", LEF, "test")


@pytest.mark.parametrize("change, message", [
    (lambda text: text + "}\n", "unbalanced brace"),
    (lambda text: text.rstrip().removesuffix("}"), "not closed"),
    (lambda text: text.replace("area : ", "area "), "cannot read"),
    (lambda text: text.replace("delay_model : table_lookup;", "delay_model : table_lookup"), "cannot read"),
    (lambda text: text + text, "second top group"),
    (lambda text: "", "not closed"),
])
def test_garbled_library_fails(tmp_path, change, message):
    print(f"liberty: a garbled library fails with {message!r}")
    text = liberty.write(made_up_record(), "tt", LEF, "test")
    with pytest.raises(LibertyError, match=message):
        liberty.read(written(tmp_path, change(text)))


def test_missing_library_fails(tmp_path):
    print("liberty: a missing library fails")
    with pytest.raises(LibertyError, match="cannot read"):
        liberty.read(tmp_path / "absent.lib")


# verilog.write on a made-up library

def test_specify_of_made_up_library(tmp_path):
    print("verilog: specify delays of a made-up library")
    text = verilog.write("bs_inv_1", liberty.read(written(tmp_path)))
    i, j = verilog.ENTRY
    rise, fall = points(0.05)[f"{i},{j}"]["delay_ns"], points(0.03)[f"{i},{j}"]["delay_ns"]
    assert f"(A => Y) = ({rise:.3f}, {fall:.3f});" in text


def test_short_table_row_fails(tmp_path):
    print("verilog: a table row short of one entry fails")
    text = liberty.write(made_up_record(), "tt", LEF, "test")
    short = text.replace('"0.06, 0.061, 0.062"', '"0.06, 0.061"', 1)
    assert short != text
    with pytest.raises(LibertyError, match="is not 2 by 3"):
        verilog.write("bs_inv_1", liberty.read(written(tmp_path, short)))


def test_garbled_table_number_fails(tmp_path):
    print("verilog: a garbled number in a table fails")
    text = liberty.write(made_up_record(), "tt", LEF, "test")
    garbled = text.replace('"0.05, 0.051, ', '"0.05, 0.0S1, ', 1)
    assert garbled != text
    with pytest.raises(LibertyError):
        verilog.write("bs_inv_1", liberty.read(written(tmp_path, garbled)))


# verilog.expression

def test_expression_of_inverter():
    print("verilog: !A gives ~A")
    assert verilog.expression("!A", ["A"]) == "~A"


def test_expression_unknown_pin_fails():
    print("verilog: a function with an unknown pin fails")
    with pytest.raises(LibertyError, match="names B"):
        verilog.expression("!(A&B)", ["A"])


def test_expression_garbled_fails():
    print("verilog: 'A B' fails")
    with pytest.raises(LibertyError):
        verilog.expression("A B", ["A", "B"])


# committed views

def corners():
    return characterise.read_corners(ROOT / characterise.LIMITS)


def test_committed_libraries_hold_cells():
    expected = sorted([f"{corner.library}.lib" for corner in corners()]
                      + [f"{bias.library_name(corner)}.lib" for corner in corners()])
    assert sorted(path.name for path in LIB.glob("*.lib")) == expected
    for corner in corners():
        print(f"reading lib/{corner.library}.lib")
        library = liberty.read(LIB / f"{corner.library}.lib")
        assert library.name == corner.library
        library.one("cell", "bs_tap")
        library.one("cell", "bs_inv_1")


@pytest.mark.parametrize("cell", ["bs_inv_1", "bs_tap"])
def test_committed_models_are_current(cell):
    print(f"writing {cell} from lib/{verilog.TYPICAL}")
    library = liberty.read(LIB / verilog.TYPICAL)
    assert verilog.write(cell, library) == (ROOT / "verilog" / f"{cell}.v").read_text(encoding="utf-8")


def test_committed_specify_is_typical_entry():
    arc = timing(liberty.read(LIB / verilog.TYPICAL))
    i, j = verilog.ENTRY
    rise = arc.one("cell_rise").floats("values")[i][j]
    fall = arc.one("cell_fall").floats("values")[i][j]
    print(f"cell_rise {rise} and cell_fall {fall} at {verilog.ENTRY}")

    # read the specify line
    text = (ROOT / "verilog" / "bs_inv_1.v").read_text(encoding="utf-8")
    (line,) = re.findall(r"\(A => Y\) = \(([\d.]+), ([\d.]+)\);", text)
    assert (float(line[0]), float(line[1])) == (round(rise, 3), round(fall, 3))

    # a swap would show only if the two differ
    assert round(rise, 3) != round(fall, 3)


def test_committed_bias_libraries_hold_the_bias_cell_alone():
    for corner in corners():
        name = bias.library_name(corner)
        print(f"reading lib/{name}.lib")
        library = liberty.read(LIB / f"{name}.lib")
        assert library.name == name
        assert [cell.name for cell in library.find("cell")] == [bias.CELL]
        assert float(library.attributes["nom_voltage"]) == corner.vdd
