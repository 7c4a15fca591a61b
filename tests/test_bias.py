"""Bias cell characteriser and library."""

import json
from dataclasses import asdict
from pathlib import Path

import pytest

from blocksynth import bias, characterise, liberty
from blocksynth.characterise import CharacteriseError
from blocksynth.liberty import LibertyError

ROOT = Path(__file__).resolve().parents[1]
LEF = ROOT / "lef"
TT = characterise.Corner("tt", "tt", 1.2, 25.0)
OPERATING = "OPERATING 0.8735 0.1768 0.8735 1.0129e-04\n"
PINS = "PINS 5.83e-14 5.72e-14 1.009e-13 1.009e-13\n"


def parsed(log=OPERATING + PINS):
    return bias.parse(log, "probe")


# parse

def test_log_parses():
    print("bias.parse: a good log parses")
    values = parsed()
    assert values["vrfn_v"] == pytest.approx(0.8735)
    assert values["idd_a"] == pytest.approx(101.29e-6)
    assert values["pin_pf"]["VRFN"] == {"awake": pytest.approx(0.0583), "asleep": pytest.approx(0.0572)}
    assert values["pin_pf"]["VRFP"]["asleep"] == pytest.approx(0.1009)


@pytest.mark.parametrize("log, message", [
    (PINS, "one OPERATING line, read 0"),
    (OPERATING, "one PINS line, read 0"),
    (OPERATING + OPERATING + PINS, "one OPERATING line, read 2"),
    (OPERATING + PINS + PINS, "one PINS line, read 2"),
    ("OPERATING 0.8735 0.1768 0.8735\n" + PINS, "expected 4 numbers"),
    ("OPERATING 0.8735 0.1768 0.87,35 1e-4\n" + PINS, "cannot read"),
    (OPERATING + "PINS 5.83e-14 5.72e-14 1.009e-13 nan\n", "expected 4 numbers"),
    (OPERATING + "PINS 5.83e-14 5.72e-14 1.009e-13\n", "expected 4 numbers"),
    ("Error: no such vector cvrfn_awake\n" + OPERATING + PINS, "ngspice says"),
])
def test_garbled_log_fails(log, message):
    print(f"bias.parse: {log.splitlines()[0]!r} fails with {message!r}")
    with pytest.raises(CharacteriseError, match=message):
        parsed(log)


@pytest.mark.parametrize("supply", ["0", "-1e-12"])
def test_no_supply_current_fails(supply):
    print(f"bias.parse: a supply current of {supply} A fails")
    with pytest.raises(CharacteriseError, match="draws"):
        parsed(f"OPERATING 0.8735 0.1768 0.8735 {supply}\n" + PINS)


def test_tiny_supply_current_passes():
    print("bias.parse: a supply current of 1 pA passes")
    assert parsed("OPERATING 0.8735 0.1768 0.8735 1e-12\n" + PINS)["idd_a"] == pytest.approx(1e-12)


@pytest.mark.parametrize("capacitance", ["0", "-1e-18"])
def test_no_capacitance_fails(capacitance):
    print(f"bias.parse: a pin capacitance of {capacitance} F fails")
    with pytest.raises(CharacteriseError, match="not a capacitance"):
        parsed(OPERATING + f"PINS 5.83e-14 {capacitance} 1.009e-13 1.009e-13\n")


# worst_state and summary

@pytest.mark.parametrize("states, worst", [
    ({"awake": 0.0583, "asleep": 0.0572}, "awake"),
    ({"awake": 0.0572, "asleep": 0.0583}, "asleep"),
    ({"asleep": 0.0572, "awake": 0.0583}, "awake"),
    ({"asleep": 0.0583, "awake": 0.0572}, "asleep"),
])
def test_worst_state_takes_greatest(states, worst):
    print(f"bias.worst_state: {states} gives {worst}")
    assert bias.worst_state(states) == worst


def test_summary_adds_wire_and_muxes():
    print("bias.summary: 0.5 pF and sixteen of the larger pin capacitance")
    figures = bias.summary(parsed(), TT)
    assert figures["load"]["VRFN"] == {"state": "awake", "max_capacitance_pf": pytest.approx(0.5 + 16 * 0.0583)}
    assert figures["load"]["VRFP"]["max_capacitance_pf"] == pytest.approx(0.5 + 16 * 0.1009)
    assert figures["power_pw"] == pytest.approx(1.2 * 101.29e-6 * 1e12)


def test_library_name():
    print("bias.library_name: the kit's corner label")
    assert bias.library_name(TT) == "bs_mcml_bias_typ_1p20V_25C"


def test_deck_drives_each_probe_once():
    print("bias.deck: each probe mux's measured pin carries the stimulus, the other none")
    text = bias.deck(TT, "netlist.spice", "mux.spice")
    assert "vpvrfn_vrfn_awake vrfn_vrfn_awake cvrfn_vrfn_awake dc 0 ac 1" in text
    assert "vpvrfp_vrfn_awake vrfp_vrfn_awake cvrfp_vrfn_awake dc 0 ac 0" in text
    assert text.count(" ac 1") == 4
    assert sum(line.startswith("xload") for line in text.splitlines()) == 16


def test_deck_puts_probes_to_sleep_by_active():
    print("bias.deck: an asleep probe has ACTIVE low and S high, an awake one ACTIVE on the supply")
    lines = {line.split()[0]: line.split() for line in bias.deck(TT, "n.spice", "m.spice").splitlines() if line.startswith("xp")}
    ports = ["D0", "D1", "S", "ACTIVE", "Z", "ZN", "VRFN", "VRFP", "VDD", "VSS"]
    for name, words in lines.items():
        pins = dict(zip(ports, words[1:]))
        assert pins["S"] == "hi"
        assert pins["ACTIVE"] == ("0" if name.endswith("asleep") else "LVDD")


def test_missing_netlist_fails(tmp_path):
    print("bias.characterise_bias: a missing extracted netlist fails")
    with pytest.raises(CharacteriseError, match="no extracted netlist"):
        bias.characterise_bias([TT], tmp_path / "absent.spice", ROOT / bias.SCHEMATIC, tmp_path, 1)


# the bias cell's library

def record():
    return {
        "cell": bias.CELL, "iref_a": 20e-6, "wire_pf": 0.5, "load_muxes": 16,
        "corners": [asdict(TT)], "results": {"tt": {**bias.summary(parsed(), TT), "iref_pf": 1.33}},
    }


def test_library_reads_back(tmp_path):
    print("liberty.bias_write: the library reads back with its pins and limits")
    path = tmp_path / "bias.lib"
    path.write_text(liberty.bias_write(record(), "tt", LEF, "test"))
    cell = liberty.read(path).one("cell", bias.CELL)
    assert cell.one("pin", "IREF").attributes["direction"] == "input"
    assert float(cell.one("pin", "IREF").attributes["capacitance"]) == pytest.approx(1.33)
    vrfp = cell.one("pin", "VRFP").attributes
    assert vrfp["direction"] == "output"
    assert float(vrfp["max_capacitance"]) == pytest.approx(0.5 + 16 * 0.1009)
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(1.2 * 101.29e-6 * 1e12)


def test_library_of_missing_corner_fails():
    print("liberty.bias_write: a corner not in the results fails")
    with pytest.raises(LibertyError, match="no corner ss"):
        liberty.bias_write(record(), "ss", LEF, "test")


def test_libraries_need_the_bias_record(tmp_path):
    print("liberty.main: a build without the bias cell's record fails")
    (tmp_path / "char").mkdir()
    (tmp_path / "char" / "results.json").write_text(json.dumps({"corners": [], "results": {}}))
    assert liberty.main(["--build", str(tmp_path)]) == 1


def test_libraries_refuse_a_garbled_bias_record(tmp_path):
    print("liberty.main: a garbled bias record fails")
    (tmp_path / "char").mkdir()
    (tmp_path / "char" / "results.json").write_text(json.dumps({"corners": [], "results": {}}))
    (tmp_path / "char" / "bias.json").write_text("{\"corners\": [")
    assert liberty.main(["--build", str(tmp_path)]) == 1


@pytest.mark.parametrize("text", ['{"results": {}}', '{"corners": [], "results": {}}', '{"corners": [{"name": "tt"}]}'])
def test_libraries_refuse_a_bias_record_without_corners(tmp_path, text):
    print(f"liberty.main: a bias record {text} fails")
    (tmp_path / "char").mkdir()
    (tmp_path / "char" / "results.json").write_text(json.dumps({"corners": [asdict(TT)], "results": {}}))
    (tmp_path / "char" / "bias.json").write_text(text)
    assert liberty.main(["--build", str(tmp_path)]) == 1
    assert not (tmp_path / "lib").exists() or not list((tmp_path / "lib").iterdir())


# IREF's capacitance

def test_iref_parses():
    print("bias.parse_iref: a good log gives pF")
    assert bias.parse_iref("IREFPIN 1.33e-12\n", "probe") == pytest.approx(1.33)


@pytest.mark.parametrize("log, message", [
    ("", "one IREFPIN line, read 0"),
    ("IREFPIN 1e-12\nIREFPIN 1e-12\n", "one IREFPIN line, read 2"),
    ("IREFPIN 1.3.3e-12\n", "cannot read"),
    ("IREFPIN 0\n", "not a capacitance"),
    ("IREFPIN -1e-18\n", "not a capacitance"),
    ("Error: no such vector ciref\nIREFPIN 1e-12\n", "ngspice says"),
])
def test_garbled_iref_fails(log, message):
    print(f"bias.parse_iref: {log!r} fails with {message!r}")
    with pytest.raises(CharacteriseError, match=message):
        bias.parse_iref(log, "probe")


def test_tiny_iref_capacitance_passes():
    print("bias.parse_iref: 1 aF passes")
    assert bias.parse_iref("IREFPIN 1e-18\n", "probe") == pytest.approx(1e-6)


def test_iref_deck_has_the_load_and_no_probe():
    print("bias.iref_deck: the full load, an AC current into IREF and no probe mux")
    text = bias.iref_deck(TT, "netlist.spice", "mux.spice")
    assert "iac 0 IREF dc 0 ac 1" in text
    assert sum(line.startswith("xload") for line in text.splitlines()) == 16
    assert not any(line.startswith("xp") for line in text.splitlines())
    assert " ac 1" not in text.replace("iac 0 IREF dc 0 ac 1", "")
