"""Mux width breakdown study."""

import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest

from blocksynth import place
from blocksynth.cells.mcml import BS_MCML_BIAS, BS_MCML_MUX2

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("mux_breakdown", ROOT / "studies" / "mux_breakdown.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)


@pytest.mark.parametrize("intervals", [[(0.0, 1.0), (0.5, 2.0)], [(0.5, 2.0), (0.0, 1.0)]], ids=["in_order", "reversed"])
def test_overlapping_intervals_count_once_in_either_order(intervals):
    print(f"{intervals}: {study.length(intervals)}")
    assert study.length(intervals) == pytest.approx(2.0)


def test_intervals_one_step_apart_stay_apart():
    assert study.length([(0.0, 1.0), (1.005, 2.0)]) == pytest.approx(1.995)
    assert study.length([(1.005, 2.0), (0.0, 1.0)]) == pytest.approx(1.995)


def test_a_garbled_interval_fails():
    with pytest.raises(ValueError, match="ends before it starts"):
        study.length([(1.0, 0.5)])


def test_a_resistor_in_no_known_lane_fails():
    laid = SimpleNamespace(resistor=SimpleNamespace(name="XR1"), lane="middle", x0=0.0, x1=1.0)
    result = SimpleNamespace(resistors=[laid], strips=[], rows={"n": [], "p": []}, ties=[], width=4.8)
    with pytest.raises(ValueError, match="XR1 lies in no known lane"):
        study.breakdown(result)


def test_upper_lane_holds_the_four_load_resistor_bodies():
    # hand figure: four bodies of 4.9 um each, apart, are 19.6 um, or 40.83 sites of 0.48 um
    result = place.place(BS_MCML_MUX2.schematic(), BS_MCML_MUX2.sites, groups=BS_MCML_MUX2.groups, ties=True)
    figures = study.breakdown(result)
    print(figures)
    assert figures["upper"]["resistor_count"] == 4
    assert figures["upper"]["resistors"] == pytest.approx(4 * 4.9 / 0.48, abs=0.01)
    assert figures["lower"]["resistors"] == pytest.approx((6.0 + 5.0 + 5.0) / 0.48, abs=0.01)


@pytest.fixture(scope="module")
def bias():
    print("placing bs_mcml_bias with its own ties")
    return place.place(BS_MCML_BIAS.schematic(), BS_MCML_BIAS.sites, groups=BS_MCML_BIAS.groups, ties=True)


def test_bias_lower_lane_holds_its_eight_resistor_bodies(bias):
    # hand figure: 5 + 0.96 + 4.9 + 5 + 5 + 5 um of rhigh and 2 x 19.6 um of rppd are 65.06 um, or 135.54 sites
    figures = study.breakdown(bias)
    print(f"{bias.sites} sites: {figures}")
    assert figures["lower"]["resistor_count"] == 8 and figures["upper"]["resistor_count"] == 0
    assert figures["lower"]["resistors"] == pytest.approx(65.06 / 0.48, abs=0.01)
    models = sorted(item.resistor.model for item in bias.resistors)
    assert models == ["rhigh"] * 6 + ["rppd"] * 2


def test_bias_places_with_every_active_in_reach_of_a_tie(bias):
    ties = sorted((tie.row, tie.x0) for tie in bias.ties)
    print(f"ties: {ties}")
    assert place.uncovered(bias) == []
    assert {tie.row for tie in bias.ties} == {"n", "p"}


def test_breakdown_names_an_unknown_cell():
    with pytest.raises(SystemExit):
        study.main(["nokit"])
