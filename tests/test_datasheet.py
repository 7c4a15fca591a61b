"""Cell datasheets."""

import re
import shutil
from pathlib import Path

import pytest

from blocksynth import datasheet
from blocksynth.cells.static import RECIPES
from blocksynth.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "lib"
DOCS = ROOT / "doc" / "datasheets"
TYPICAL = "blocksynth_typ_1p20V_25C.lib"


def copy_libraries(tmp_path):
    folder = tmp_path / "lib"
    shutil.copytree(LIB, folder)
    return folder


def edit(path, change):
    lines = path.read_text(encoding="utf-8").splitlines(keepends=True)
    path.write_text("".join(change(lines)), encoding="utf-8")


def without_cell(name):
    def change(lines):
        start = lines.index(f"  cell ({name}) {{\n")
        end = lines.index("  }\n", start)
        return lines[:start] + lines[end + 1:]
    return change


def test_inverter_beside_kit_cell():
    print("writing the datasheet of bs_inv_1 from lib/ and lef/")
    text = datasheet.text("bs_inv_1")
    assert "| `sg13g2_inv_1` (kit) | 1.44 x 3.78 | 5.44 |" in text
    assert "takes 78 % of the area of the kit's `sg13g2_inv_1`" in text


def test_every_corner_quoted():
    text = datasheet.text("bs_inv_1")
    for _, library in datasheet.CORNERS:
        print(f"looking for the run of {library}")
        assert f"Figures from lib/{library}.lib, characterised on " in text


def test_tap_has_no_tables():
    text = datasheet.text("bs_tap")
    assert "### Leakage" in text
    assert "### Delay" not in text and "### Internal energy" not in text


def test_missing_cell_fails(tmp_path):
    folder = copy_libraries(tmp_path)
    edit(folder / TYPICAL, without_cell("bs_inv_1"))
    print("reading a typical library without bs_inv_1")
    with pytest.raises(DatasheetError, match=rf"{TYPICAL}, cell bs_inv_1: the library has 0 cells"):
        datasheet.text("bs_inv_1", lib_folder=folder)


def test_missing_library_fails(tmp_path):
    folder = copy_libraries(tmp_path)
    (folder / TYPICAL).unlink()
    with pytest.raises(DatasheetError, match=rf"{TYPICAL}, cell bs_tap: cannot read"):
        datasheet.text("bs_tap", lib_folder=folder)


def garble_first(lines, pattern, replacement, after="cell (bs_inv_1) {"):
    """Spoil the first match of a pattern after a line of a library, and fail if there is none to spoil."""
    start = next((index for index, line in enumerate(lines) if line.strip() == after), 0)
    for index, line in enumerate(lines):
        if index >= start and pattern.search(line):
            return lines[:index] + [pattern.sub(replacement, line, count=1)] + lines[index + 1:]
    raise AssertionError(f"nothing matches {pattern.pattern}")


@pytest.mark.parametrize("garble", [
    lambda lines: lines[: len(lines) // 2],
    lambda lines: garble_first(lines, re.compile(r'^(\s*")(\d+)\.(\d+)'), r"\1\2.\3.5"),
    lambda lines: garble_first(lines, re.compile(r'date : "(\d{4})-(\d\d)-(\d\d)"'), r'date : "\3.\2.\1"', after=""),
    lambda lines: [line.replace("  cell_leakage_power : 51.3282;\n", "  cell_leakage_power : ;\n") for line in lines],
], ids=["cut short", "bad number", "bad date", "empty leakage"])
def test_garbled_library_fails(tmp_path, garble):
    folder = copy_libraries(tmp_path)
    edit(folder / TYPICAL, garble)
    print(f"reading a garbled copy of {TYPICAL}")
    with pytest.raises(DatasheetError, match=rf"{TYPICAL}, cell bs_inv_1"):
        datasheet.text("bs_inv_1", lib_folder=folder)


@pytest.mark.parametrize("kind", ["cell_rise", "fall_transition", "fall_power"])
def test_short_table_fails(tmp_path, kind):
    def change(lines):
        # drop the fourth of the five rows of bs_inv_1's table
        cell = next(i for i, line in enumerate(lines) if line.strip() == "cell (bs_inv_1) {")
        start = next(i for i, line in enumerate(lines) if i > cell and line.strip().startswith(f"{kind} ("))
        row = start + 4 + 3
        assert lines[row].strip().startswith('"')
        return lines[:row] + lines[row + 1:]

    folder = copy_libraries(tmp_path)
    edit(folder / "blocksynth_slow_1p08V_125C.lib", change)
    print(f"reading a slow library whose {kind} has a row too few")
    with pytest.raises(DatasheetError, match=rf"blocksynth_slow_1p08V_125C.lib, cell bs_inv_1: {kind} from A has 4 rows"):
        datasheet.text("bs_inv_1", lib_folder=folder)


def test_main_fails_without_writing(tmp_path, capsys):
    folder = copy_libraries(tmp_path)
    edit(folder / TYPICAL, without_cell("bs_tap"))
    out = tmp_path / "doc" / "datasheets"
    assert datasheet.main(["--lib", str(folder), "--out", str(out), "--no-pictures"]) == 1
    assert "cell bs_tap" in capsys.readouterr().err
    assert not out.exists()


def test_missing_gds_fails_after_writing(tmp_path, capsys):
    out = tmp_path / "doc" / "datasheets"
    arguments = ["--gds", str(tmp_path / "gds"), "--out", str(out), "--pictures", str(tmp_path / "pictures")]
    print("asking for pictures without any GDS")
    assert datasheet.main(arguments) == 1
    assert "is missing" in capsys.readouterr().err
    assert sorted(path.stem for path in out.glob("*.md")) == sorted([*RECIPES, "bs_mcml_bias"])


def test_picture_of_inverter(tmp_path):
    gds = ROOT / "build" / "gds" / "bs_inv_1.gds"
    assert gds.is_file(), f"no {gds}: run make first"
    png = tmp_path / "bs_inv_1.png"
    print(f"drawing {gds} into {png}")
    datasheet.draw("bs_inv_1", gds, png)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_committed_datasheets_are_current(tmp_path, capsys):
    # mirror the project's folders so that the picture links come out the same
    out = tmp_path / "doc" / "datasheets"
    assert datasheet.main(["--no-pictures", "--out", str(out), "--pictures", str(tmp_path / "build" / "datasheets")]) == 0
    assert "skipped the pictures" in capsys.readouterr().out
    names = sorted([*RECIPES, "bs_mcml_bias"])
    assert sorted(path.name for path in DOCS.glob("*.md")) == [f"{name}.md" for name in names]
    for name in names:
        print(f"comparing doc/datasheets/{name}.md")
        committed = (DOCS / f"{name}.md").read_text(encoding="utf-8")
        assert committed == (out / f"{name}.md").read_text(encoding="utf-8"), "run make views to renew the datasheets"


# the bias cell's datasheet

BIAS_TYPICAL = "bs_mcml_bias_typ_1p20V_25C.lib"


def test_bias_datasheet_states_load_and_estimate():
    print("writing the datasheet of bs_mcml_bias from lib/ and lef/")
    text = datasheet.bias_text()
    assert "0.500 pF of wire and 16 muxes" in text
    assert "about 130 um of width" in text
    assert "| lower (NMOS row and lower lane) |" in text
    for title in ("Typical", "Slow", "Fast"):
        assert f"| {title}, " in text


@pytest.mark.parametrize("garble, message", [
    (lambda lines: lines[: len(lines) // 2], "not closed"),
    (lambda lines: [line.replace("direction : output", "direction : input", 1) for line in lines], "pins"),
    (lambda lines: [line for line in lines if "bias_voltage :" not in line], "has no bias_voltage"),
    (lambda lines: [re.sub(r"supply_current : [0-9.]+", "supply_current : 1.0.1", line) for line in lines],
     "supply_current"),
], ids=["cut short", "VRFN an input", "no bias voltage", "bad number"])
def test_garbled_bias_library_fails(tmp_path, garble, message):
    folder = copy_libraries(tmp_path)
    edit(folder / BIAS_TYPICAL, garble)
    print(f"reading a garbled copy of {BIAS_TYPICAL}")
    with pytest.raises(DatasheetError, match=rf"{BIAS_TYPICAL}, cell bs_mcml_bias: .*({message})"):
        datasheet.bias_text(lib_folder=folder)


def test_missing_bias_library_fails(tmp_path):
    folder = copy_libraries(tmp_path)
    (folder / "bs_mcml_bias_fast_1p32V_m40C.lib").unlink()
    with pytest.raises(DatasheetError, match=r"bs_mcml_bias_fast_1p32V_m40C.lib, cell bs_mcml_bias: cannot read"):
        datasheet.bias_text(lib_folder=folder)


def test_bias_library_of_other_area_fails(tmp_path):
    folder = copy_libraries(tmp_path)
    edit(folder / BIAS_TYPICAL, lambda lines: [re.sub(r"area : [0-9.]+", "area : 500", line) for line in lines])
    with pytest.raises(DatasheetError, match=r"area 500 um2, the LEF gives"):
        datasheet.bias_text(lib_folder=folder)
