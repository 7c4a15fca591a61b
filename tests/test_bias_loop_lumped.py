"""Lumped bias loop load study."""

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("bias_loop_lumped", ROOT / "studies" / "bias_loop_lumped.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

SS = study.runs.characterise.Corner("ss", "ss", 1.08, 125, "wcs", "wcs")
NS = 1e-9

FIGURES = {"settle_powerup_full_ns": 150.0, "settle_ns": 150.0, "phase_margin_step_full_deg": 60.0,
           "phase_margin_deg": 60.0, "overshoot_step_full_pct": 8.0}


def wrdata(points):
    lines = ["time             v(vrfp)         "]
    lines += [f" {time * NS:.12e}  {value:.12e}" for time, value in points]
    return "\n".join(lines) + "\n"


def run_folder(folder, settle_ns=100, overshoot=0.1, extra=""):
    """A bias_loop run folder with one power-up case and one step case."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / study.LOG).write_text("Circuit: * run at ss\nt0_powerup_full = 0\nt0_step_full = 0\n"
                                    f"tstep_step_full = 5e-07\n{extra}")
    (folder / "powerup_full.txt").write_text(wrdata([(0, 0.0), (settle_ns - 1, 0.98), (settle_ns + 1, 1.0), (1000, 1.0)]))
    (folder / "step_full.txt").write_text(wrdata([(0, 0.5), (500, 0.5), (520, 0.6 + 0.1 * overshoot),
                                                  (560, 0.6 - 0.01 * overshoot), (600, 0.6), (1000, 0.6)]))
    return folder


def moved(name, by):
    return dict(FIGURES, **{name: FIGURES[name] + by})


# the comparison

def test_equal_figures_pass():
    print("compare: equal figures give no difference and no fault")
    rows, faults = study.compare(FIGURES, dict(FIGURES))
    assert not faults and len(rows) == len(FIGURES)


@pytest.mark.parametrize("name, limit", (("settle_ns", 0.5), ("phase_margin_deg", 0.2), ("overshoot_step_full_pct", 0.2)))
def test_difference_at_each_tolerance(name, limit):
    print(f"compare: {name} passes {0.98 * limit:g} apart and fails {1.02 * limit:g} apart")
    assert not study.compare(moved(name, 0.98 * limit), FIGURES)[1]
    faults = study.compare(moved(name, 1.02 * limit), FIGURES)[1]
    assert len(faults) == 1 and faults[0].startswith(f"{name} differs by")


@pytest.mark.parametrize("order", ("lumped first", "instances first"))
def test_larger_difference_fails_in_either_order(order):
    print(f"compare: a phase margin 3 degrees lower in one run fails, {order}")
    low = moved("phase_margin_step_full_deg", -3)
    faults = study.compare(low, FIGURES)[1] if order == "lumped first" else study.compare(FIGURES, low)[1]
    assert [fault.split()[0] for fault in faults] == ["phase_margin_step_full_deg"]


def test_missing_figure_fails():
    print("compare: a figure that one run lacks fails, named for that run")
    short = dict(FIGURES)
    del short["settle_ns"]
    assert study.compare(FIGURES, short)[1] == ["settle_ns is missing from the instances run"]
    assert study.compare(short, FIGURES)[1] == ["settle_ns is missing from the lumped run"]


def test_figure_without_tolerance_fails():
    print("compare: a figure of a kind with no tolerance fails")
    with pytest.raises(study.LumpError, match="no tolerance"):
        study.compare(dict(FIGURES, swing_v=0.4), dict(FIGURES, swing_v=0.4))


# reading a run folder

def test_run_folder_gives_its_figures(tmp_path):
    print("figures_of: a run folder gives the settle time, the overshoot and the phase margin")
    found = study.figures_of(run_folder(tmp_path, settle_ns=100, overshoot=0.1))
    assert found["settle_powerup_full_ns"] == pytest.approx(100, abs=1)
    assert found["overshoot_step_full_pct"] == pytest.approx(10, abs=0.5)
    assert 55 < found["phase_margin_deg"] < 65


def test_slower_settling_shows_in_the_comparison(tmp_path):
    print("figures_of and compare: runs 20 ns apart in settling fail on settle_ns")
    slow = study.figures_of(run_folder(tmp_path / "slow", settle_ns=120))
    fast = study.figures_of(run_folder(tmp_path / "fast", settle_ns=100))
    assert any(fault.startswith("settle_ns ") for fault in study.compare(slow, fast)[1])


def test_missing_log_fails(tmp_path):
    print("figures_of: a run folder without its log fails")
    with pytest.raises(study.LumpError, match="cannot read"):
        study.figures_of(tmp_path)


def test_missing_waveform_fails(tmp_path):
    print("figures_of: a run folder without a waveform that its log names fails")
    (run_folder(tmp_path) / "step_full.txt").unlink()
    with pytest.raises(study.LumpError, match="step_full"):
        study.figures_of(tmp_path)


def test_garbled_waveform_fails(tmp_path):
    print("figures_of: a waveform with a garbled number fails")
    folder = run_folder(tmp_path)
    path = folder / "powerup_full.txt"
    path.write_text(path.read_text().replace("9.800000000000e-01", "9.8e-01x", 1))
    with pytest.raises(study.LumpError):
        study.figures_of(folder)


@pytest.mark.parametrize("message", ("doAnalyses: TRAN:  Timestep too small; time = 2.4e-08",
                                     "Error: no such vector vrfp_full"))
def test_ngspice_error_fails(tmp_path, message):
    print(f"figures_of: a log with {message!r} fails")
    with pytest.raises(study.LumpError, match="ngspice says"):
        study.figures_of(run_folder(tmp_path, extra=message + "\n"))


# the decks and cells

def test_wrapped_decks_differ_only_in_the_load():
    print("wrapped: both runs get signoff's corner header and differ only in the load muxes")
    lumped, instances = (study.runs.wrapped(study.decks.bias_loop_deck(lumped=lumped), SS).splitlines()
                         for lumped in (True, False))
    assert lumped[0] == "* run at ss, 1.08 V, 125 C, res wcs, cap wcs"
    assert ".include cells.spice" in lumped and ".temp 125" in lumped
    assert not any(line.startswith((".include ../", "*", "+")) for line in lumped[1:])
    load = re.compile(r"^(x[fl]\d+ |vsense_|fcopies_)")
    assert [line for line in lumped if not load.match(line)] == [line for line in instances if not load.match(line)]


def test_cells_hold_the_extracted_bias_cell_and_the_mux(tmp_path):
    print("cells: the extracted bias cell as given and the mux schematic without comments")
    extracted = tmp_path / "bs_mcml_bias.spice"
    extracted.write_text("* bs_mcml_bias, extracted by Magic\n.subckt bs_mcml_bias IREF VRFN VRFP VDD VSS\n.ends\n")
    text = study.cells(extracted)
    assert text.startswith("* The cells of bench bias_loop\n* bs_mcml_bias, extracted by Magic\n.subckt bs_mcml_bias ")
    assert "\n* bs_mcml_mux2\n.subckt bs_mcml_mux2 " in text
    assert [line for line in text.splitlines() if line.startswith("*")] == [
        "* The cells of bench bias_loop", "* bs_mcml_bias, extracted by Magic", "* bs_mcml_mux2"]


def test_missing_extracted_cell_fails(tmp_path):
    print("cells: a missing extracted netlist fails and names make extract")
    with pytest.raises(study.LumpError, match="make extract"):
        study.cells(tmp_path / "absent.spice")


def test_extracted_file_without_the_cell_fails(tmp_path):
    print("cells: an extracted netlist without the bias cell's subcircuit fails")
    extracted = tmp_path / "bs_mcml_bias.spice"
    extracted.write_text(".subckt other A B\n.ends\n")
    with pytest.raises(study.LumpError, match="no subcircuit"):
        study.cells(extracted)
