"""Bias loop gain study."""

import importlib.util
import re
from pathlib import Path

import pytest

from blocksynth import characterise

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("bias_loop_ac", ROOT / "studies" / "bias_loop_ac.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

CELL = """* test bias cell
.subckt bs_mcml_bias IREF VRFN VRFP VDD VSS
XMLR rlr VRFP vvr VDD sg13_lv_pmos w=1.1u l=0.5u ng=1
XMO1 VRFP pr VDD VDD sg13_lv_pmos w=1u l=1u ng=1
.ends bs_mcml_bias
"""

TT = characterise.Corner("tt", "tt", 1.2, 25)


def log(**values):
    return "\n".join(["Circuit: * bias loop gain", *(f"{name} = {value}" for name, value in values.items())]) + "\n"


# breaking the loop

def test_opened_moves_only_the_replica_gate():
    print("opened: the replica load's gate moves to loopgate, the output stage keeps VRFP")
    text = study.opened(CELL)
    assert ".subckt bs_mcml_bias_open IREF VRFN VRFP VDD VSS loopgate" in text
    assert "XMLR rlr loopgate vvr VDD sg13_lv_pmos w=1.1u l=0.5u ng=1" in text
    assert "XMO1 VRFP pr VDD VDD" in text
    assert ".ends bs_mcml_bias_open" in text


def test_opened_without_replica_load_fails():
    print("opened: a cell without XMLR fails")
    with pytest.raises(study.LoopError, match="one XMLR"):
        study.opened(CELL.replace("XMLR", "XMLQ"))


def test_opened_with_replica_load_twice_fails():
    print("opened: a cell with two XMLR lines fails")
    with pytest.raises(study.LoopError, match="found 2"):
        study.opened(CELL.replace("XMO1 VRFP", "XMLR VRFP"))


def test_opened_with_other_gate_fails():
    print("opened: a replica load whose gate is not VRFP fails")
    with pytest.raises(study.LoopError, match="not VRFP"):
        study.opened(CELL.replace("XMLR rlr VRFP", "XMLR rlr VRFN"))


def test_committed_cell_opens():
    print("opened: the committed bias cell opens at its replica load")
    assert "loopgate" in study.opened(study.BIAS.read_text())


# reading ngspice

def test_margin_reads_three_figures(monkeypatch, tmp_path):
    print("margin: gain, crossover and phase margin are read from the log")
    monkeypatch.setattr(characterise, "run_deck", lambda *args: log(dc_gain_db=15.5, crossover_hz=3.6e7, phase_margin_deg=74.2))
    assert study.margin(TT, "no", tmp_path) == (15.5, 3.6e7, 74.2)


@pytest.mark.parametrize("text, match", [
    (log(dc_gain_db=15.5, crossover_hz=3.6e7), "no phase_margin_deg"),
    (log(dc_gain_db=15.5, crossover_hz="failed", phase_margin_deg=74.2), "failed"),
    (log(dc_gain_db=15.5, crossover_hz=3.6e7, phase_margin_deg="7x.2"), "cannot read"),
    ("", "no dc_gain_db"),
])
def test_margin_bad_log_fails(monkeypatch, tmp_path, text, match):
    print(f"margin: a bad log fails ({match})")
    monkeypatch.setattr(characterise, "run_deck", lambda *args: text)
    with pytest.raises(study.LoopError, match=match):
        study.margin(TT, "no", tmp_path)


def test_full_load_deck_has_32_tails_and_wire():
    print("deck: the full load is 16 muxes and 0.5 pF on each bias net")
    text = study.deck(TT, "full")
    assert len(re.findall(r"(?m)^xm\d+ .* bs_mcml_mux2$", text)) == 16
    assert "cwn VRFN 0 0.5p" in text and "cwp VRFP 0 0.5p" in text
    assert "bs_mcml_mux2" not in study.deck(TT, "no").split(".ends bs_mcml_bias_open")[1]


# amplifier alone

AMPLIFIER_CELL = CELL.replace(".ends", "XMA2 pr rl cs VSS sg13_lv_nmos w=4u l=0.5u ng=1\n.ends")


def test_amplifier_moves_only_the_replica_input():
    print("amplifier: the input on rl moves to its own port, the replica keeps VRFP")
    text = study.amplifier(AMPLIFIER_CELL)
    assert ".subckt bs_mcml_bias_amplifier IREF VRFN VRFP VDD VSS input" in text
    assert "XMA2 pr input cs VSS sg13_lv_nmos w=4u l=0.5u ng=1" in text
    assert "XMLR rlr VRFP vvr VDD" in text
    assert ".ends bs_mcml_bias_amplifier" in text


def test_amplifier_without_input_device_fails():
    print("amplifier: a cell without XMA2 fails")
    with pytest.raises(study.LoopError, match="one XMA2, found 0"):
        study.amplifier(CELL)


def test_amplifier_with_other_input_fails():
    print("amplifier: an input device whose gate is not rl fails")
    with pytest.raises(study.LoopError, match="not rl"):
        study.amplifier(AMPLIFIER_CELL.replace("XMA2 pr rl", "XMA2 pr ref"))


def test_committed_cell_parts_amplifier_input():
    print("amplifier: the committed bias cell parts at its replica input")
    assert "input" in study.amplifier(study.BIAS.read_text()).splitlines()[1]


def test_offset_deck_holds_vrfp_and_drives_input_from_ref():
    print("deck: the offset deck holds VRFP and sweeps the input against ref")
    text = study.offset_deck(TT, "no", 0.193)
    assert "vhold VRFP 0 0.193" in text
    assert "vdiff input xbias.ref 0" in text
    assert "meas dc offset_v when i(vhold)=0" in text


def test_error_deck_closes_the_loop_with_full_load():
    print("deck: the error deck uses the committed cell with the full load")
    text = study.error_deck(TT, "full")
    assert "xbias IREF VRFN VRFP VDD 0 bs_mcml_bias" in text
    assert len(re.findall(r"(?m)^xm\d+ .* bs_mcml_mux2$", text)) == 16


# reading the error and the offset

def test_error_reads_vrfp_and_error(monkeypatch, tmp_path):
    print("error: VRFP and V(rl) - V(ref) are read from the log")
    monkeypatch.setattr(characterise, "run_deck", lambda *args: log(vrfp_v=0.193, loop_error_mv=-8.78))
    assert study.error(TT, "no", tmp_path) == (0.193, -8.78)


@pytest.mark.parametrize("text, match", [
    (log(vrfp_v=0.193), "no loop_error_mv"),
    (log(vrfp_v=0.193, loop_error_mv="-8.7.8"), "cannot read"),
    (log(vrfp_v="", loop_error_mv=-8.78), "no value"),
])
def test_error_bad_log_fails(monkeypatch, tmp_path, text, match):
    print(f"error: a bad log fails ({match})")
    monkeypatch.setattr(characterise, "run_deck", lambda *args: text)
    with pytest.raises(study.LoopError, match=match):
        study.error(TT, "no", tmp_path)


def test_offset_reads_offset(monkeypatch, tmp_path):
    print("offset: the offset is read from the log, just inside the sweep")
    monkeypatch.setattr(characterise, "run_deck", lambda *args: log(offset_mv=-49.95))
    assert study.offset(TT, "no", 0.193, tmp_path) == -49.95


@pytest.mark.parametrize("text, match", [
    (log(offset_mv=50.0), "sweep's end"),
    (log(offset_mv=-50.0), "sweep's end"),
    (" meas dc offset_v when i(vhold)=0 failed!\noffset_mv = \n", "failed"),
    (log(offset_mv="nan"), "not a finite number"),
    ("", "no offset_mv"),
])
def test_offset_bad_log_fails(monkeypatch, tmp_path, text, match):
    print(f"offset: a bad log fails ({match})")
    monkeypatch.setattr(characterise, "run_deck", lambda *args: text)
    with pytest.raises(study.LoopError, match=match):
        study.offset(TT, "no", 0.193, tmp_path)
