"""Resistor lanes between flipped rows."""

import klayout.db as db
import pytest

from blocksynth import lane_case, place, rules
from blocksynth.template import LAYERS, TEMPLATE


def regions():
    target, top = lane_case.compose()
    found = {}
    for name in ("pSD", "EXTBlock", "SalBlock", "PolyRes", "NWell"):
        found[name] = db.Region(top.begin_shapes_rec(target.layer(*LAYERS[name]))).merged()
    return found


def um(value):
    return round(value * 0.001, 4)


def test_both_lanes_keep_extb_c_and_psd_b_from_the_flipped_rows():
    found = regions()
    resistors = list(found["PolyRes"].each())
    assert len(resistors) == 2
    lower, upper = sorted((polygon.bbox() for polygon in resistors), key=lambda box: box.bottom)
    print(f"lower body {um(lower.bottom)} to {um(lower.top)}, upper body {um(upper.bottom)} to {um(upper.top)} um")
    assert (um(lower.bottom), um(lower.top)) == (0.42, 0.92)
    assert (um(upper.bottom), um(upper.top)) == (1.77, 2.27)

    # pSD of the flipped rows: p_row's band above, the taps' substrate ties below
    above = [box for box in (polygon.bbox() for polygon in found["pSD"].each()) if box.bottom > 2700]
    below = [box for box in (polygon.bbox() for polygon in found["pSD"].each()) if box.top < 0]
    assert above and below
    floor = min(um(box.bottom) for box in above)
    ceiling = max(um(box.top) for box in below)
    print(f"p_row pSD from {floor} um, tap pSD up to {ceiling} um")
    assert floor == pytest.approx(TEMPLATE.height - (TEMPLATE.psd[1] - TEMPLATE.height))
    assert ceiling == pytest.approx(-place.psd_floor())

    # the upper lane's EXTBlock is exactly EXTB.c under the row above, the lower lane's more than that over the taps
    blocks = sorted((polygon.bbox() for polygon in found["EXTBlock"].each()), key=lambda box: box.bottom)
    assert floor - um(blocks[-1].top) == pytest.approx(rules.rule("EXTB.c"))
    assert um(blocks[0].bottom) - ceiling >= rules.rule("EXTB.c") - 1e-9


def test_every_lane_block_keeps_extb_c_in_the_case():
    found = regions()
    space = round(rules.rule("EXTB.c") / 0.001)
    foreign = found["pSD"].not_interacting(found["EXTBlock"])
    violations = found["EXTBlock"].separation_check(foreign, space)
    print(f"{violations.count()} EXTB.c violations against pSD of other shapes")
    assert violations.count() == 0

    # the same rows one grid step closer must fail
    step = round(rules.grid() / 0.001)
    closer = found["EXTBlock"].separation_check(foreign.sized(0, step, 2), space)
    assert closer.count() > 0


def test_upper_resistor_lies_over_the_nwell():
    found = regions()
    upper = max((polygon.bbox() for polygon in found["PolyRes"].each()), key=lambda box: box.bottom)
    reach = round(rules.rule("Sal.c") / 0.001)
    outside = db.Region(upper.enlarged(db.Vector(reach, reach))) - found["NWell"]
    assert outside.is_empty()


def test_copies_cover_the_middle_row():
    print("2.88 um cells over 7.2 um, and a cell of exactly the width")
    assert lane_case.copies(7.2, 2.88) == 3
    assert lane_case.copies(7.2, 7.2) == 1
    assert lane_case.copies(7.2, 0.96) == 8


def upper_at(x0, length=3.0):
    resistor = place.Resistor("XR", "rhigh", "a", "b", "VDD", 0.5, length, 1)
    return place.Laid(resistor, x0, x0 + length, 1.77, 2.27, "upper")


def test_psd_band_is_cut_extb_c_from_an_upper_resistor():
    from blocksynth import layout
    item = upper_at(5.0)
    low, high = place.resistor_span(item)
    pieces = layout.psd_pieces(-0.06, 12.0, [item])
    print(f"resistor implants {low} to {high}, pSD pieces {pieces}")
    assert pieces == [(-0.06, round(low - rules.rule("EXTB.c"), 4)), (round(high + rules.rule("EXTB.c"), 4), 12.0)]


def test_psd_piece_under_psd_a_is_dropped():
    from blocksynth import layout
    reach = place.head_length() + rules.rule("Rhi.c")
    edge = rules.rule("EXTB.c") + reach
    # a piece exactly pSD.a wide stays, one grid step narrower goes
    kept = layout.psd_pieces(0.0, 12.0, [upper_at(round(rules.rule("pSD.a") + edge, 4))])
    dropped = layout.psd_pieces(0.0, 12.0, [upper_at(round(rules.rule("pSD.a") - rules.grid() + edge, 4))])
    print(f"kept {kept}, dropped {dropped}")
    assert len(kept) == 2 and kept[0][1] - kept[0][0] == pytest.approx(rules.rule("pSD.a"))
    assert len(dropped) == 1


def test_no_upper_resistor_leaves_the_band_whole():
    from blocksynth import layout
    assert layout.psd_pieces(-0.06, 12.0, []) == [(-0.06, 12.0)]


def test_head_landing_holds_a_track_wire_within_m1_b():
    from blocksynth import layout
    half_wire = rules.rule("M1.a") / 2
    _, half_y = layout.resistor_landing()

    # an upper-lane head at 2.02 um: track 1.68's wire would pass 0.085 um under the landing
    _, low, _, high = layout.head_landing(5.0, 2.02)
    print(f"upper head landing from {low} to {high} um")
    assert low == pytest.approx(1.68 - half_wire) and high >= 2.10 + half_wire - 1e-9

    # exactly M1.b below the landing stays apart, one grid step nearer is taken in
    apart = round(1.68 + half_wire + rules.rule("M1.b") + half_y, 4)
    assert layout.head_landing(5.0, apart)[1] == pytest.approx(apart - half_y)
    assert layout.head_landing(5.0, apart - rules.grid())[1] == pytest.approx(1.68 - half_wire)

    # the lower lane's head keeps its landing
    _, low, _, high = layout.head_landing(5.0, 0.67)
    assert (low, high) == (pytest.approx(0.67 - half_y), pytest.approx(0.84 + half_wire))
