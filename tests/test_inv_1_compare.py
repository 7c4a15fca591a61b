"""Inverter comparison study."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("inv_1_compare", ROOT / "studies" / "inv_1_compare.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

TINY = Path(__file__).resolve().parent / "cases" / "inv_1_compare" / "tiny.lib"


def rise_table():
    rise, _ = study.arc_tables(TINY, "inv_a")
    return rise


# worst of rise and fall

def test_worst_takes_a_larger_rise():
    print("rise 0.31 ns against fall 0.27 ns")
    assert study.worst(0.31, 0.27) == ("rise", 0.31)


def test_worst_takes_a_larger_fall():
    print("rise 0.27 ns against fall 0.31 ns")
    assert study.worst(0.27, 0.31) == ("fall", 0.31)


def test_worst_refuses_a_missing_delay():
    print("rise not a number")
    with pytest.raises(study.CompareError, match="not a number"):
        study.worst(float("nan"), 0.31)


# interpolation

def test_tables_read_as_written():
    print(f"reading inv_a from {TINY.name}")
    rise, fall = study.arc_tables(TINY, "inv_a")
    assert rise.slews == [0.1, 0.3] and rise.loads == [0.01, 0.02, 0.04]
    assert rise.values == [[1.0, 2.0, 4.0], [3.0, 5.0, 9.0]]
    print("the fall table takes its indices from its template")
    assert fall.slews == rise.slews and fall.loads == rise.loads
    assert fall.values[1] == [1.5, 2.5, 4.5]


@pytest.mark.parametrize("slew, load, value", [
    (0.1, 0.01, 1.0), (0.1, 0.04, 4.0), (0.3, 0.02, 5.0), (0.3, 0.04, 9.0),
])
def test_interpolation_at_an_index_point(slew, load, value):
    print(f"rise at the index point {slew} ns, {load} pF")
    assert study.interpolate(rise_table(), slew, load) == value


@pytest.mark.parametrize("slew, load, value", [
    # the middle of the upper cell: (2 + 4 + 5 + 9) / 4
    (0.2, 0.03, 5.0),
    # a quarter along the transition, half along the load: 0.375 + 0.375 + 0.75 + 0.625
    (0.15, 0.015, 2.125),
])
def test_interpolation_between_points(slew, load, value):
    print(f"rise at {slew} ns, {load} pF against the hand value {value}")
    assert study.interpolate(rise_table(), slew, load) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("slew, load, name", [
    (0.3001, 0.02, "input transition"),
    (0.0999, 0.02, "input transition"),
    (0.2, 0.0401, "load"),
    (0.2, 0.0099, "load"),
])
def test_interpolation_just_outside_fails(slew, load, name):
    print(f"rise at {slew} ns, {load} pF, just outside the table")
    with pytest.raises(study.CompareError, match=f"{name} .* outside"):
        study.interpolate(rise_table(), slew, load)


def test_common_point_is_the_nearest_index():
    print("nearest index points to 0.04 ns and 0.005 pF")
    assert study.nearest([0.0186, 0.0966, 0.174], 0.04) == 0.0186
    assert study.nearest([0.001, 0.0234, 0.039], 0.005) == 0.001


# faults in the Liberty

def test_missing_cell_fails():
    print("asking for inv_z, which the library lacks")
    with pytest.raises(study.CompareError, match="0 cells named inv_z"):
        study.arc_tables(TINY, "inv_z")


def test_missing_table_fails():
    print("inv_no_fall has no cell_fall")
    with pytest.raises(study.CompareError, match="inv_no_fall.*0 cell_fall"):
        study.arc_tables(TINY, "inv_no_fall")


def test_garbled_number_fails():
    print("inv_garbled has 5.O in its cell_rise")
    with pytest.raises(study.CompareError, match="inv_garbled.*cannot read values"):
        study.arc_tables(TINY, "inv_garbled")


def test_swapped_axes_fail():
    print("inv_swapped has the load as its first index")
    with pytest.raises(study.CompareError, match="inv_swapped.*axes"):
        study.arc_tables(TINY, "inv_swapped")


def test_missing_library_fails(tmp_path):
    print("reading a library that is not there")
    with pytest.raises(study.liberty.LibertyError, match="cannot read"):
        study.arc_tables(tmp_path / "absent.lib", "inv_a")
