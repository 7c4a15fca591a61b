"""Via stack beside the bias tracks."""

import klayout.db as db
import pytest

from blocksynth import access, rules, stack_case
from blocksynth.template import TEMPLATE


def nm(value):
    return round(value * 1000)


def layer(name, stack=True):
    return stack_case.region([item for item in stack_case.shapes(stack) if item.layer == name])


def test_stack_point():
    x, y = stack_case.stack_point()
    print(f"stack at ({x}, {y}) in a cell {stack_case.width()} um wide")
    assert (x, y) == (1.92, 1.26)


@pytest.mark.parametrize("name, width, space, area", [
    ("Metal1", "M1.a", "M1.b", "M1.d"),
    ("Metal2", "Mn.a", "Mn.b", "Mn.d"),
    ("Metal3", "Mn.a", "Mn.b", "Mn.d"),
    ("Metal4", "Mn.a", "Mn.b", "Mn.d"),
])
def test_metal_width_space_and_area(name, width, space, area):
    metal = layer(name)
    least = min(polygon.area() for polygon in metal.each()) / 1e6
    print(f"{name}: {metal.count()} pieces, least area {least:.4f} um2")
    assert metal.width_check(nm(rules.rule(width))).is_empty()
    assert metal.space_check(nm(rules.rule(space))).is_empty()
    assert least >= rules.rule(area) - 1e-9


@pytest.mark.parametrize("via, below, above, enclosure_below, enclosure_above, size", [
    ("Via1", "Metal1", "Metal2", "V1.c", "Mn.c", "V1.a"),
    ("Via2", "Metal2", "Metal3", "Vn.c", "Mn.c", "Vn.a"),
    ("Via3", "Metal3", "Metal4", "Vn.c", "Mn.c", "Vn.a"),
])
def test_via_enclosures(via, below, above, enclosure_below, enclosure_above, size):
    cuts = layer(via)
    print(f"{via}: enclosed by {below} ({enclosure_below}) and {above} ({enclosure_above})")
    assert cuts.count() == 1
    cut = next(cuts.each()).bbox()
    assert cut.width() == cut.height() == nm(rules.rule(size))
    for metal, enclosure in ((below, enclosure_below), (above, enclosure_above)):
        assert (cuts - layer(metal)).is_empty()
        assert cuts.enclosed_check(layer(metal), nm(rules.rule(enclosure))).is_empty()


def test_via1_landing_on_two_opposite_sides():
    # V1.c1 asks for the wider enclosure on two opposite sides of Via1
    cut = next(layer("Via1").each()).bbox()
    landing = next(polygon for polygon in layer("Metal1").each() if polygon.inside(cut.center()))
    wide = db.Region(cut.enlarged(nm(rules.rule("V1.c1")), 0))
    print(f"Metal1 around Via1: {landing}")
    assert (wide - db.Region(landing)).is_empty()


def test_metal3_window():
    _, y = stack_case.stack_point()
    stack3 = next(item.box for item in stack_case.shapes() if item.layer == "Metal3" and item.net == "A")
    track = sorted(item.box for item in stack_case.shapes() if item.layer == "Metal3" and item.net == ""
                   and abs((item.box[1] + item.box[3]) / 2 - y) < 1e-6)
    window = round(track[1][0] - track[0][2], 3)
    print(f"stack Metal3 {stack3}, free track {track[0][2]} to {track[1][0]}, {window} um")
    assert window == pytest.approx(2 * rules.rule("Mn.b") + rules.rule("Mn.d") / rules.rule("Mn.a"))
    assert window == pytest.approx(1.14)


def test_neighbour_tracks_hold_metal3():
    # full wires on 0.84 and 1.68 keep Mn.b from the stack's Metal3
    centres = sorted(round((item.box[1] + item.box[3]) / 2, 3) for item in stack_case.shapes()
                     if item.layer == "Metal3" and item.box[2] - item.box[0] >= stack_case.width())
    print(f"full Metal3 wires on {centres}")
    assert centres == [0.84, 1.68]


def test_bias_tracks_and_rails():
    metal2 = layer("Metal2")
    width = nm(stack_case.width())
    for y in (TEMPLATE.vrfn_y, TEMPLATE.vrfp_y):
        track = db.Region(db.Box(0, nm(y - TEMPLATE.bias_width / 2), width, nm(y + TEMPLATE.bias_width / 2)))
        assert (track - metal2).is_empty()
    print("bias tracks run the full width on Metal2")
    stack2 = next(item.box for item in stack_case.shapes() if item.layer == "Metal2" and item.net == "A")
    gap = min(stack2[1] - (TEMPLATE.vrfn_y + TEMPLATE.bias_width / 2), TEMPLATE.vrfp_y - TEMPLATE.bias_width / 2 - stack2[3])
    print(f"stack Metal2 lies {gap:.3f} um from the nearer bias track")
    assert gap >= rules.rule("Mn.b") - 1e-9


def test_access_check_finds_the_stack():
    text = stack_case.abstract(stack=False)
    found = access.access_points(text, stack_case.NAME)
    print(f"access points: A {found['A']}, VRFN {len(found['VRFN'])}, VRFP {len(found['VRFP'])}")
    assert found["A"] == [stack_case.stack_point()]
    assert found["VRFP"]

    # the full Metal3 wire on track 0.84 comes 0.20 um from a Via2 stack on VRFN, under Mn.b
    assert found["VRFN"] == []


def test_drawn_stack_takes_the_access_point():
    found = access.access_points(stack_case.abstract(), stack_case.NAME)
    print(f"with the stack drawn, A has {len(found['A'])} access points")
    assert found["A"] == []
