"""Hand checks of the typical library."""

import shutil
from pathlib import Path

import pytest

from blocksynth import characterise, handcheck, liberty, place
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


# the bias cell's figures

BIAS_NETLIST = ROOT / "build" / "extracted" / "bs_mcml_bias.spice"


def test_mirror_sum_of_bias_cell():
    print("mirror copies of IREF in bs_mcml_bias's schematic")
    branches = dict(handcheck.mirror_branches(place.read_schematic(ROOT / handcheck.BIAS_SCHEMATIC), 20e-6))
    print("  " + ", ".join(f"{label} {amps * 1e6:.4g} uA" for label, amps in branches.items()))

    # 20 + 20 + 20 + 10 + 10 + 2.5 + 5 + 8 x 5 uA
    assert branches["amplifier tail XMTA"] == pytest.approx(10e-6)
    assert branches["cascode shift XMB5"] == pytest.approx(2.5e-6)
    assert branches["8 output copies"] == pytest.approx(40e-6)
    assert sum(branches.values()) == pytest.approx(127.5e-6)


@pytest.mark.parametrize("case, message", [
    ("bias_no_xmb5.spice", "no device XMB5"),
    ("bias_no_output.spice", "no PMOS output copy"),
])
def test_mirror_sum_of_incomplete_schematic_fails(case, message):
    print(f"mirror sum of {case} fails")
    with pytest.raises(HandCheckError, match=message):
        handcheck.mirror_branches(place.read_schematic(CASES / case), 20e-6)


def test_pin_charge_deck_steps_one_pin():
    print("pin charge deck: the measured pin steps, the other is held, ACTIVE follows the state")
    corner = characterise.Corner("tt", "tt", 1.2, 25.0)
    voltages = {"VRFN": 0.87, "VRFP": 0.18}
    text = handcheck.pin_charge_deck(corner, "mux.spice", "VRFP", "asleep", voltages)
    assert "vvrfn VRFN 0 0.87" in text
    assert "vstep VRFP 0 pwl(0 0.18 1e-08 0.18 1.1e-08 0.19)" in text
    assert "x1 lo hi hi 0 Z ZN VRFN VRFP VDD VSS bs_mcml_mux2" in text
    awake = handcheck.pin_charge_deck(corner, "mux.spice", "VRFN", "awake", voltages)
    assert "vstep VRFN 0 pwl(0 0.87 1e-08 0.87 1.1e-08 0.88)" in awake
    assert "x1 lo hi hi VDD Z ZN" in awake


def test_bias_library_meets_hand_checks(tmp_path):
    print("hand checks of lib/'s bias cell against its extracted netlist and the mux schematic")
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert BIAS_NETLIST.is_file(), f"no {BIAS_NETLIST}: run make first"
    results = handcheck.bias_checks(ROOT / "lib", tmp_path, BIAS_NETLIST)
    for result in results:
        print(f"  {result.name}: {result.library:.4g} against {result.reference:.4g} {result.unit}")
    assert [result.name for result in results] == [
        "bias cell VDD current", "IREF capacitance", "VRFN bias voltage", "VRFP bias voltage",
        "VRFN load pin capacitance", "VRFP load pin capacitance",
    ]
    assert all(result.passed for result in results)

    # show that a doubled or halved figure, or VRFN and VRFP exchanged, falls outside every band
    for result in results:
        for factor in (0.5, 2.0):
            wrong = Check(result.name, result.library * factor, result.reference, result.unit, "", result.low, result.high)
            assert not wrong.passed, (result.name, factor)
    for first, second in ((2, 3), (4, 5)):
        one, other = results[first], results[second]
        assert not Check(one.name, other.library, one.reference, one.unit, "", one.low, one.high).passed
        assert not Check(other.name, one.library, other.reference, other.unit, "", other.low, other.high).passed
