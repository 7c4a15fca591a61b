"""Template against the architecture and the rule table."""

import pytest

from blocksynth import rules
from blocksynth.template import TEMPLATE


def test_values():
    print("checking template values")
    assert TEMPLATE.height == 2.94
    assert TEMPLATE.site_width == 0.48
    assert TEMPLATE.site_name == "bs_site"
    assert TEMPLATE.rail_width == 0.30
    assert TEMPLATE.tracks == [0.42, 0.84, 1.26, 1.68, 2.10, 2.52]
    assert TEMPLATE.vrfn_y == 0.42 and TEMPLATE.vrfp_y == 2.52
    assert (TEMPLATE.gate_contact_low, TEMPLATE.gate_contact_high) == (1.30, 1.64)
    assert TEMPLATE.height == pytest.approx(7 * TEMPLATE.track_pitch)
    assert TEMPLATE.tap_pitch <= rules.rule("LU.b") + 10


def test_outer_tracks_clear_rails():
    # a minimum wire on the outer tracks keeps M1.b to both rails
    half = rules.rule("M1.a") / 2
    space = rules.rule("M1.b")
    print(f"outer tracks against rails, M1.b = {space}")
    assert TEMPLATE.tracks[0] - half - TEMPLATE.vss_rail[1] >= space - 1e-9
    assert TEMPLATE.vdd_rail[0] - (TEMPLATE.tracks[-1] + half) >= space - 1e-9


def test_track_pitch_fits_metal1():
    assert TEMPLATE.track_pitch >= rules.rule("M1.a") + rules.rule("M1.b")


def test_rails_stay_narrow():
    # M1.e applies only to wires wider than its width bound
    assert TEMPLATE.rail_width <= rules.rule("M1.e_w")
    assert TEMPLATE.rail_width >= rules.rule("M1.a")


def test_gate_contact_band_clears_actives():
    # a contact in the band keeps Cnt.e to actives that stop at the well edge less NW.d and NW.c
    n_top = TEMPLATE.well_edge - rules.rule("NW.d")
    p_bottom = TEMPLATE.well_edge + rules.rule("NW.c")
    print(f"n actives end at {n_top}, p actives start at {p_bottom}")
    assert TEMPLATE.gate_contact_low - n_top >= rules.rule("Cnt.e") - 1e-9
    assert p_bottom - TEMPLATE.gate_contact_high >= rules.rule("Cnt.e") - 1e-9


def test_well_edges():
    # NWell reaches past the rail by the row's overhang, and pSD past the row's edge by half of pSD.a
    assert TEMPLATE.nwell == pytest.approx((1.47, 3.40))
    assert TEMPLATE.psd == pytest.approx((1.47, 3.10))
    assert TEMPLATE.psd[1] < TEMPLATE.nwell[1]


def test_diagonal_psd_keeps_width():
    # a cell and its mirrored neighbour one site along meet only at a corner; their pSD corners
    # lie twice the overhang apart, which must keep pSD.a
    overhang = TEMPLATE.psd[1] - TEMPLATE.height
    print(f"pSD corners of diagonal neighbours lie {2 * overhang:.2f} um apart")
    assert 2 * overhang >= rules.rule("pSD.a") - 1e-9


def test_bias_tracks_leave_metal2_free():
    # Metal2 between the two bias tracks is free for pin vias
    width = rules.rule("Mn.a")
    space = rules.rule("Mn.b")
    free_low = TEMPLATE.vrfn_y + width / 2 + space
    free_high = TEMPLATE.vrfp_y - width / 2 - space
    print(f"Metal2 free from {free_low:.2f} to {free_high:.2f}")
    assert free_low <= 0.73 + 1e-9 and free_high >= 2.21 - 1e-9
