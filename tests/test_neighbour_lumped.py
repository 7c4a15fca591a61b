"""Lumped neighbour study."""

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("neighbour_lumped", ROOT / "studies" / "neighbour_lumped.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

SS = study.characterise.Corner("ss", "ss", 1.08, 125, "wcs", "wcs")


def log(swings=None, extra=""):
    """A neighbour log of three samples a case, each at 1.0 V high and 0.6 V low unless `swings` moves one."""
    lines = ["Circuit: * run at ss"]
    for case in study.figures.NEIGHBOUR_CASES:
        for sample in range(3):
            swing = (swings or {}).get((case, sample), 0.4)
            lines += [f"hi_{case}_{sample} = {0.6 + swing:.9f}", f"lo_{case}_{sample} = 0.6"]
    return "\n".join(lines) + "\n" + extra


def faults(lumped, instances):
    return study.compare(study.figures_of(lumped), study.figures_of(instances))[1]


# the comparison

def test_same_logs_pass():
    print("compare: two equal logs give every figure with no difference and no fault")
    rows, found = study.compare(study.figures_of(log()), study.figures_of(log()))
    assert not found
    assert {name for name, *_ in rows} >= {"dv_min_v", "dv_max_v", "samples", "dv_max_powerup_v"}
    assert all(difference == 0 for *_, difference in rows)


def test_difference_just_under_the_tolerance_passes():
    print("compare: a swing 1.99 mV larger passes")
    assert not faults(log({("steady", 1): 0.40199}), log())


def test_difference_just_past_the_tolerance_fails():
    print("compare: a swing 2.01 mV larger fails on dv_max_v and the case's own figure")
    found = faults(log({("steady", 1): 0.40201}), log())
    assert any(fault.startswith("dv_max_v ") for fault in found)
    assert any(fault.startswith("dv_max_steady_v ") for fault in found)


@pytest.mark.parametrize("order", ("lumped first", "instances first"))
def test_larger_difference_fails_in_either_order(order):
    print(f"compare: a swing 30 mV smaller in one run fails, {order}")
    moved, calm = log({("powerup", 2): 0.37}), log()
    found = faults(moved, calm) if order == "lumped first" else faults(calm, moved)
    assert any(fault.startswith("dv_min_powerup_v ") for fault in found)


def test_missing_figure_fails():
    print("compare: a figure that one run lacks fails")
    lumped = study.figures_of(log())
    instances = dict(lumped)
    del instances["dv_min_sleep_v"]
    assert study.compare(lumped, instances)[1] == ["dv_min_sleep_v is missing from the instances run"]
    assert study.compare(instances, lumped)[1] == ["dv_min_sleep_v is missing from the lumped run"]


def test_sample_count_must_match():
    print("compare: a run with one sample less fails on the counts")
    short = "\n".join(line for line in log().splitlines() if not line.startswith(("hi_sleep_2", "lo_sleep_2")))
    found = faults(short, log())
    assert any(fault.startswith("samples ") for fault in found)


# reading a log

def test_case_without_samples_fails():
    print("figures_of: a log that lacks every sample of a case fails")
    text = "\n".join(line for line in log().splitlines() if "_powerup_" not in line)
    with pytest.raises(study.LumpError, match="powerup"):
        study.figures_of(text)


@pytest.mark.parametrize("garbled", ("hi_sleep_1 = 1.0x", "lo_steady_0 = failed", "hi_powerup_0 = nan"))
def test_garbled_log_fails(garbled):
    print(f"figures_of: the line {garbled!r} fails")
    name = garbled.split()[0]
    text = re.sub(rf"(?m)^{name} = .*$", garbled, log())
    with pytest.raises(study.LumpError):
        study.figures_of(text)


@pytest.mark.parametrize("message", ("doAnalyses: TRAN:  Timestep too small; time = 2.4e-08", "Error: no such vector z_sleep"))
def test_ngspice_error_fails(message):
    print(f"figures_of: a log with {message!r} fails")
    with pytest.raises(study.LumpError, match="ngspice says"):
        study.figures_of(log(extra=message + "\n"))


def test_missing_log_fails(tmp_path):
    print("read: a run folder without its log fails")
    with pytest.raises(study.LumpError, match="cannot read"):
        study.read(tmp_path)


def test_log_in_folder_is_read(tmp_path):
    print("read: a run folder's log gives its figures")
    (tmp_path / study.LOG).write_text(log())
    assert study.read(tmp_path)["dv_max_v"] == pytest.approx(0.4)


# the decks

def test_wrapped_decks_differ_only_in_the_neighbours():
    print("wrapped: both runs get signoff's corner header and cells, and differ only in the neighbours")
    lumped, instances = (study.wrapped(study.decks.neighbour_deck(lumped=lumped), SS).splitlines()
                         for lumped in (True, False))
    assert lumped[0] == "* run at ss, 1.08 V, 125 C, res wcs, cap wcs"
    for line in (".temp 125", ".param vdd=1.08", ".include cells.spice"):
        assert line in lumped and line in instances
    assert any(line.endswith("cornerMOSlv.lib mos_ss") for line in lumped)
    assert any(line.endswith("cornerRES.lib res_wcs") for line in lumped)
    assert not any(line.startswith((".include ../", "*", "+")) for line in lumped[1:])
    neighbours = re.compile(r"^(xn\d*_|vsense_|fcopies_)")
    assert [line for line in lumped if not neighbours.match(line)] == [line for line in instances if not neighbours.match(line)]
    assert lumped[-1] == ".end" and instances[-1] == ".end"


def test_cells_hold_both_schematics_without_comments():
    print("cells: the bias cell and the mux, each under its name and without comments")
    text = study.cells()
    assert text.startswith("* The cells of bench neighbour\n* bs_mcml_bias\n.subckt bs_mcml_bias ")
    assert "\n\n* bs_mcml_mux2\n.subckt bs_mcml_mux2 " in text
    assert [line for line in text.splitlines() if line.startswith("*")] == [
        "* The cells of bench neighbour", "* bs_mcml_bias", "* bs_mcml_mux2"]
