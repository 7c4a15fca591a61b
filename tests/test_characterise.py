"""Characteriser parsers and picks."""

import itertools
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from blocksynth import characterise
from blocksynth.cells.static import RECIPES
from blocksynth.characterise import Arc, CharacteriseError

ROOT = Path(__file__).resolve().parents[1]
GRID = characterise.grid()
MUX = "(S&D1)|(!S&D0)"


# ngspice logs

def point_line(i, j, **fields):
    values = {"delay": (20 + 5 * i + j) * 1e-12, "slew": (10 + i + 2 * j) * 1e-12, "energy": 3e-15, "settle": 0.001}
    values |= fields
    return f"POINT {i} {j} " + " ".join(str(values[key]) for key in ("delay", "slew", "energy", "settle"))


def arc_log(changed=None, **fields):
    """Log of every grid point, with `fields` at the point `changed`."""
    lines = ["", "Circuit: * bs_inv_1 Ar_Yf at tt", ""]
    for (i, _), (j, _) in GRID:
        lines.append(point_line(i, j, **(fields if (i, j) == changed else {})))
    return "\n".join(lines) + "\n"


def parse(log):
    return characterise.parse_arc(log, GRID, "probe arc")


# parse_arc

def test_arc_log_parses():
    print(f"parse_arc: a good log of {len(GRID)} points parses")
    found = parse(arc_log())
    assert set(found) == {(i, j) for (i, _), (j, _) in GRID}
    delay, slew, energy = found[(2, 3)]
    assert delay == pytest.approx(0.033)
    assert slew == pytest.approx(0.018)
    assert energy == pytest.approx(0.003)


def test_settle_just_past_fails():
    print("parse_arc: settle just past the limit fails")
    with pytest.raises(CharacteriseError, match="from its rail"):
        parse(arc_log((1, 2), settle=characterise.SETTLE_SHARE + 1e-6))


@pytest.mark.parametrize("settle", [characterise.SETTLE_SHARE - 1e-6, characterise.SETTLE_SHARE])
def test_settle_inside_passes(settle):
    print(f"parse_arc: settle {settle} passes")
    parse(arc_log((1, 2), settle=settle))


def test_missing_point_fails():
    print("parse_arc: a missing point fails")
    log = arc_log().replace(point_line(3, 4) + "\n", "")
    with pytest.raises(CharacteriseError, match=r"no result for points \[\(3, 4\)\]"):
        parse(log)


def test_point_twice_fails():
    print("parse_arc: a point printed twice fails")
    with pytest.raises(CharacteriseError, match="twice"):
        parse(arc_log() + point_line(0, 0) + "\n")


def test_unknown_point_fails():
    print("parse_arc: a point off the grid fails")
    with pytest.raises(CharacteriseError, match="unknown points"):
        parse(arc_log() + point_line(len(characterise.SLEWS), 0) + "\n")


@pytest.mark.parametrize("field, text", [("delay", "2.0x-11"), ("energy", "pJ"), ("settle", "")])
def test_garbled_number_fails(field, text):
    print(f"parse_arc: {field} {text!r} fails")
    with pytest.raises(CharacteriseError, match="point"):
        parse(arc_log((2, 2), **{field: text}))


@pytest.mark.parametrize("field", ["delay", "slew", "energy", "settle"])
def test_nan_fails(field):
    print(f"parse_arc: {field} nan fails")
    with pytest.raises(CharacteriseError, match="expected 4 numbers"):
        parse(arc_log((4, 0), **{field: math.nan}))


@pytest.mark.parametrize("slew", [0.0, -1e-12])
def test_non_positive_slew_fails(slew):
    print(f"parse_arc: slew {slew} fails")
    with pytest.raises(CharacteriseError, match="not positive"):
        parse(arc_log((0, 4), slew=slew))


def test_tiny_slew_passes():
    print("parse_arc: a slew of 1 fs passes")
    assert parse(arc_log((0, 4), slew=1e-15))[(0, 4)][1] == pytest.approx(1e-6)


@pytest.mark.parametrize("line", [
    "Error: no such vector tout",
    "meas tran tout when v(Y)=0.6 fall=1 failed!",
    "ERROR: simulation(s) aborted",
])
def test_ngspice_error_fails(line):
    print(f"parse_arc: {line!r} fails")
    with pytest.raises(CharacteriseError, match="ngspice says"):
        parse(arc_log() + line + "\n")


# parse_capacitance

def test_capacitance_parses():
    print("parse_capacitance: a good line parses")
    rise, fall = characterise.parse_capacitance("note\nCAPACITANCE 2.86e-15 2.85e-15\n", "probe")
    assert (rise, fall) == (pytest.approx(0.00286), pytest.approx(0.00285))


@pytest.mark.parametrize("log, message", [
    ("note\n", "read 0"),
    ("CAPACITANCE 2.86e-15 2.85e-15\nCAPACITANCE 2.86e-15 2.85e-15\n", "read 2"),
    ("CAPACITANCE 2.86e-15 2,85e-15\n", "cannot read"),
    ("CAPACITANCE 2.86e-15\n", "expected 2 numbers"),
    ("CAPACITANCE 2.86e-15 nan\n", "expected 2 numbers"),
    ("CAPACITANCE 0 2.85e-15\n", "not positive"),
    ("CAPACITANCE 2.86e-15 -1e-21\n", "not positive"),
    ("Error: no such vector qrise\nCAPACITANCE 2.86e-15 2.85e-15\n", "ngspice says"),
])
def test_bad_capacitance_fails(log, message):
    print(f"parse_capacitance: {log.splitlines()[0]!r} fails")
    with pytest.raises(CharacteriseError, match=message):
        characterise.parse_capacitance(log, "probe")


def test_tiny_capacitance_passes():
    print("parse_capacitance: 1 zF passes")
    assert characterise.parse_capacitance("CAPACITANCE 1e-21 1e-21\n", "probe") == pytest.approx((1e-9, 1e-9))


# parse_leakage

def test_leakage_parses():
    print("parse_leakage: two states parse in order")
    log = "STATE 1 6.9e-11\nSTATE 0 3.3e-11\n"
    assert characterise.parse_leakage(log, 2, "probe") == [pytest.approx(33), pytest.approx(69)]


@pytest.mark.parametrize("log, count, message", [
    ("STATE 0 3.3e-11\n", 2, "expected 2 states"),
    ("STATE 0 3.3e-11\nSTATE 1 6.9e-11\n", 1, "expected 1 states"),
    ("STATE 0 3.3e-11\nSTATE 0 3.3e-11\nSTATE 1 6.9e-11\n", 2, "twice"),
    ("STATE 0 3.3e-11\nSTATE 1 6.9e-1l\n", 2, "cannot read"),
    ("STATE 0 3.3e-11 1\nSTATE 1 6.9e-11\n", 2, "expected 1 numbers"),
    ("STATE 0 inf\nSTATE 1 6.9e-11\n", 2, "expected 1 numbers"),
    ("", 2, "expected 2 states"),
])
def test_bad_leakage_fails(log, count, message):
    print(f"parse_leakage: {log.splitlines()[:2]} of {count} states fails")
    with pytest.raises(CharacteriseError, match=message):
        characterise.parse_leakage(log, count, "probe")


# slowest

FAST = Arc("probe", "S", "Z", "rise", "fall", (("D0", 1), ("D1", 0)))
SLOW = Arc("probe", "S", "Z", "rise", "rise", (("D0", 0), ("D1", 1)))


@pytest.mark.parametrize("delays", [[(FAST, 0.031), (SLOW, 0.032)], [(SLOW, 0.032), (FAST, 0.031)]])
def test_slowest_takes_greatest(delays):
    print(f"slowest: {[(arc.name, delay) for arc, delay in delays]}")
    assert characterise.slowest(delays) == SLOW


def test_slowest_of_nothing_fails():
    print("slowest: an empty list fails")
    with pytest.raises(CharacteriseError, match="no side state"):
        characterise.slowest([])


@pytest.mark.parametrize("delay", [math.nan, math.inf])
def test_slowest_non_finite_fails(delay):
    print(f"slowest: a delay of {delay} fails")
    with pytest.raises(CharacteriseError, match="not a number"):
        characterise.slowest([(SLOW, 0.032), (FAST, delay)])


# evaluate

def test_evaluate_inverter():
    print("evaluate: !A at both levels")
    assert [characterise.evaluate("!A", {"A": level}) for level in (0, 1)] == [1, 0]


def test_evaluate_mux():
    print(f"evaluate: {MUX} at all eight levels")
    for s, d0, d1 in itertools.product((0, 1), repeat=3):
        expected = d1 if s else d0
        assert characterise.evaluate(MUX, {"S": s, "D0": d0, "D1": d1}) == expected, (s, d0, d1)


def test_evaluate_unknown_pin_fails():
    print("evaluate: a pin that is no input fails")
    with pytest.raises(CharacteriseError, match="names B, which is no input"):
        characterise.evaluate("A&B", {"A": 1})


@pytest.mark.parametrize("function", [
    "A &",
    "A $ B",
    "(A|B",
    "A B",
    "(A)(B)",
])
def test_evaluate_garbled_fails(function):
    print(f"evaluate: {function!r} fails")
    with pytest.raises(CharacteriseError, match="cannot read"):
        characterise.evaluate(function, {"A": 1, "B": 0})


# candidate_arcs

def test_inverter_arcs():
    print("candidate_arcs: bs_inv_1")
    groups = characterise.candidate_arcs(RECIPES["bs_inv_1"])
    assert groups == {
        ("A", "Y", "rise"): [Arc("bs_inv_1", "A", "Y", "rise", "fall")],
        ("A", "Y", "fall"): [Arc("bs_inv_1", "A", "Y", "fall", "rise")],
    }
    assert {arc.sense for arcs in groups.values() for arc in arcs} == {"negative_unate"}


def test_mux_select_has_two_side_states():
    # only the ports and the function matter here, so no schematic stands behind this recipe
    recipe = SimpleNamespace(name="probe", ports=("D0", "D1", "S", "Z", "VDD", "VSS"), logic={"Z": MUX})
    print(f"candidate_arcs: Z = {MUX}")
    groups = characterise.candidate_arcs(recipe)
    for edge in ("rise", "fall"):
        arcs = groups[("S", "Z", edge)]
        assert {arc.side for arc in arcs} == {(("D0", 0), ("D1", 1)), (("D0", 1), ("D1", 0))}
        assert {arc.sense for arc in arcs} == {"positive_unate", "negative_unate"}

    # check that a data input moves Z only while S selects it
    assert {arc.side for arc in groups[("D0", "Z", "rise")]} == {(("D1", 0), ("S", 0)), (("D1", 1), ("S", 0))}


# read_corners

def test_locked_corners():
    corners = characterise.read_corners(ROOT / characterise.LIMITS)
    print(f"read_corners: {[corner.label for corner in corners]}")
    assert [corner.name for corner in corners] == ["tt", "ss", "ff"]
    assert [corner.label for corner in corners] == ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]


@pytest.mark.parametrize("text, message", [
    ('kind = "cells"\nkit = "nokit"\n', "has no corner"),
    ('kit = "nokit"\n[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 25\n', "incomplete"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "1.2 V"\ntemp = 25\n', "incomplete"),
    ('[[corner]]\nname = "tt"\nprocess = "xx"\nvdd = 1.2\ntemp = 25\n', "unknown process xx"),
    ('[[corner]\nname = "tt"\n', "cannot read"),
])
def test_bad_limits_fail(tmp_path, text, message):
    print(f"read_corners: {text.splitlines()[-1]!r} fails")
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CharacteriseError, match=message):
        characterise.read_corners(path)


def test_missing_limits_fail(tmp_path):
    print("read_corners: a missing limits file fails")
    with pytest.raises(CharacteriseError, match="cannot read"):
        characterise.read_corners(tmp_path / "absent.toml")


# run_deck

def fake_ngspice(folder, body):
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    return folder


def test_run_deck_returns_log(tmp_path, monkeypatch):
    print("run_deck: a fake ngspice that prints its deck")
    monkeypatch.setenv("PATH", str(fake_ngspice(tmp_path / "bin", "/bin/cat deck.sp")))
    log = characterise.run_deck("* probe deck\n.end\n", tmp_path / "run", "probe")
    assert log == "* probe deck\n.end\n"
    assert (tmp_path / "run" / ".spiceinit").read_text().endswith("set num_threads=1\n")


def test_run_deck_exit_fails(tmp_path, monkeypatch):
    print("run_deck: ngspice exiting 1 fails")
    monkeypatch.setenv("PATH", str(fake_ngspice(tmp_path / "bin", "echo 'Error: probe' >&2\nexit 1")))
    with pytest.raises(CharacteriseError, match="exited with 1"):
        characterise.run_deck("* probe deck\n.end\n", tmp_path / "run", "probe")
    assert "Error: probe" in (tmp_path / "run" / "ngspice.log").read_text()


def test_run_deck_without_ngspice_fails(tmp_path, monkeypatch):
    print("run_deck: no ngspice on PATH fails")
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(CharacteriseError, match="not on PATH"):
        characterise.run_deck("* probe deck\n.end\n", tmp_path / "run", "probe")


def test_run_deck_without_spiceinit_fails(tmp_path, monkeypatch):
    print("run_deck: a kit without .spiceinit fails")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CharacteriseError, match="no .*spiceinit"):
        characterise.run_deck("* probe deck\n.end\n", tmp_path / "run", "probe")


# ramp_ns

def test_ramp_of_slew():
    print("ramp_ns: 0.6 ns from 20 to 80 % is a 1 ns ramp")
    assert characterise.ramp_ns(0.6) == pytest.approx(1.0)


# inputs digest

def test_digest_follows_the_netlist(tmp_path):
    print("inputs_digest: a changed netlist changes the digest, a missing one fails")
    limits = ROOT / characterise.LIMITS
    netlist = tmp_path / "bs_inv_1.spice"
    netlist.write_text(".subckt bs_inv_1 A Y VDD VSS\n.ends\n")
    first = characterise.inputs_digest(["bs_inv_1"], tmp_path, limits)
    assert characterise.inputs_digest(["bs_inv_1"], tmp_path, limits) == first
    netlist.write_text(".subckt bs_inv_1 A Y VDD VSS\nC1 A 0 1f\n.ends\n")
    assert characterise.inputs_digest(["bs_inv_1"], tmp_path, limits) != first
    with pytest.raises(CharacteriseError, match="cannot read"):
        characterise.inputs_digest(["bs_tap"], tmp_path, limits)
