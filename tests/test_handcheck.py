"""Hand checks of the typical library."""

import shutil
from pathlib import Path

import pytest

from blocksynth import handcheck, liberty
from blocksynth.cells.static import RECIPES
from blocksynth.characterise import CharacteriseError
from blocksynth.handcheck import Check, HandCheckError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "hand"
NETLIST = ROOT / "build" / "extracted" / "bs_inv_1.spice"


def check(library, reference, low=0.9, high=1.1):
    return Check("probe", library, reference, "fF", "test", low, high)


# bands

@pytest.mark.parametrize("library, passed", [(0.899, False), (0.901, True), (1.099, True), (1.101, False)])
def test_band_edges(library, passed):
    print(f"band: {library} against 1.0 in 0.9 to 1.1")
    assert check(library, 1.0).passed is passed


def test_zero_reference_fails():
    print("band: a zero reference fails")
    with pytest.raises(HandCheckError, match="zero"):
        check(1.0, 0.0).passed


# oxide capacitance by hand

def test_gate_capacitance_of_inverter():
    print("gate area times oxide capacitance of bs_inv_1")
    thickness = handcheck.oxide_thickness()
    assert thickness == {"sg13g2_lv_nmos": 2.2404e-09, "sg13g2_lv_pmos": 1.9704e-09}

    # 3.9 eps_0 (0.74 um 0.13 um / 2.2404 nm + 0.89 um 0.13 um / 1.9704 nm)
    assert handcheck.gate_capacitance(RECIPES["bs_inv_1"], thickness) == pytest.approx(3.510e-3, rel=1e-3)


@pytest.mark.parametrize("case", ["two_toxo.lib", "no_pmos.lib", "missing.lib"])
def test_bad_model_file_fails(case):
    print(f"oxide thickness from {case} fails")
    with pytest.raises(HandCheckError):
        handcheck.oxide_thickness(CASES / case)


# printed figures

@pytest.mark.parametrize("log, message", [
    ("", "expected one ENERGY line, read 0"),
    ("ENERGY 1e-15\nENERGY 2e-15\n", "expected one ENERGY line, read 2"),
    ("ENERGY 1e-1S\n", "cannot read"),
    ("ENERGY nan\n", "expected 1 numbers"),
    ("Error: no such vector energy\nENERGY 1e-15\n", "ngspice says"),
])
def test_bad_output_fails(log, message):
    print(f"printed figure from {log!r} fails")
    with pytest.raises((HandCheckError, CharacteriseError), match=message):
        handcheck.printed(log, "ENERGY", "probe")


# whole run against the committed library

def test_library_meets_hand_checks(tmp_path):
    print("hand checks of lib/ against bs_inv_1's extracted netlist")
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert NETLIST.is_file(), f"no {NETLIST}: run make first"
    results = handcheck.checks(ROOT / "lib", tmp_path, NETLIST)
    for result in results:
        print(f"  {result.name}: {result.library:.4g} against {result.reference:.4g} {result.unit}")
    assert [result.name.split()[0] for result in results] == ["A", "Y"] + ["leakage"] * 6
    assert all(result.passed for result in results)

    # show that a doubled or halved figure falls outside every band
    for result in results:
        for factor in (0.5, 2.0):
            wrong = Check(result.name, result.library * factor, result.reference, result.unit, "", result.low, result.high)
            assert not wrong.passed, (result.name, factor)

    # show that the fall edge's energy would not pass for the rise edge's
    power = liberty.read(ROOT / "lib" / handcheck.TYPICAL).one("cell", "bs_inv_1").one("pin", "Y").one("internal_power")
    i, j = handcheck.ENTRY
    fall = power.one("fall_power").floats("values")[i][j] * 1e3
    energy = results[1]
    assert not Check(energy.name, fall, energy.reference, "fJ", "", energy.low, energy.high).passed
