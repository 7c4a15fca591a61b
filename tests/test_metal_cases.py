"""Via2 row and Metal3 jog cases."""

import klayout.db as db
import pytest

from blocksynth import access, metal_cases, rules, stack_case
from blocksynth.template import TEMPLATE


def nm(value):
    return round(value * 1000)


def via2_layer(name):
    _, found = metal_cases.via2_shapes()
    return stack_case.region([item for item in found if item.layer == name])


def jog_layer(name):
    return stack_case.region([item for item in metal_cases.jog_shapes() if item.layer == name])


def test_a_stack_on_each_via2_row():
    stacks = metal_cases.via2_stacks()
    print(f"stacks (x, Metal2 row, Metal3 track, next Metal2 track): {stacks}")
    assert [(row, track) for _, row, track, _ in stacks] == TEMPLATE.via2_rows
    assert [following for *_, following in stacks] == [1.26, 1.68, 2.09, 1.68]
    assert via2_layer("Via2").count() == len(TEMPLATE.via2_rows)


def test_landing_keeps_mn_b_from_the_next_track():
    _, found = metal_cases.via2_shapes()
    space = nm(rules.rule("Mn.b"))
    gaps = []
    for index, (_, row, _, following) in enumerate(metal_cases.via2_stacks()):
        landing = next(item.box for item in found if item.net == f"S{index}" and item.layer == "Metal2")
        wire = next(item.box for item in found if item.net == f"W{index}")
        gap = nm(wire[1] - landing[3]) if following > row else nm(landing[1] - wire[3])
        print(f"S{index}: landing on {row} lies {gap} nm from W{index} on {following}")
        gaps.append(gap)

    # the rows 0.41 um apart leave exactly the space
    assert min(gaps) == space


def test_via2_rows_enclosures():
    cuts = via2_layer("Via2")
    for metal, enclosure in (("Metal2", "Vn.c"), ("Metal3", "Mn.c")):
        assert (cuts - via2_layer(metal)).is_empty()
        assert cuts.enclosed_check(via2_layer(metal), nm(rules.rule(enclosure))).is_empty()
    print(f"{cuts.count()} Via2 cuts enclosed by Metal2 and Metal3")


def test_via2_rows_abstract_reads():
    width, found = metal_cases.via2_shapes()
    text = stack_case.abstract_case(metal_cases.VIA2_NAME, found, metal_cases.via2_ports(), metal_cases.via2_layer,
                                    width, metal_cases.HEADER)
    macro = access.read_macro(text, metal_cases.VIA2_NAME)
    print(f"{macro.name}: {sorted(macro.pins)}")
    assert set(macro.pins) == set(metal_cases.via2_ports())


def test_jog_case_is_joined_on_metal3():
    metal3 = [item.box for item in metal_cases.jog_shapes() if item.layer == "Metal3" and item.net == "A"]
    jogs = [box for box in metal3 if box[3] - box[1] > TEMPLATE.track_pitch]
    print(f"A's Metal3: {len(metal3)} boxes, jog {jogs}")
    assert len(jogs) == 1
    assert all(box[1] >= rules.rule("Mn.b") / 2 and box[3] <= TEMPLATE.height - rules.rule("Mn.b") / 2 for box in metal3)


RULES = {"Metal1": ("M1.a", "M1.b", "M1.d"), "Metal2": ("Mn.a", "Mn.b", "Mn.d"), "Metal3": ("Mn.a", "Mn.b", "Mn.d")}


def broken_rules(metal, layer):
    """The width, space and area rules that a layer's merged metal breaks."""
    width, space, area = RULES[layer]
    broken = []
    if not metal.width_check(nm(rules.rule(width))).is_empty():
        broken.append(width)
    if not metal.space_check(nm(rules.rule(space))).is_empty():
        broken.append(space)
    if any(polygon.area() / 1e6 < rules.rule(area) - 1e-9 for polygon in metal.each()):
        broken.append(area)
    return broken


@pytest.mark.parametrize("case, layer", [("via2_rows", "Metal2"), ("via2_rows", "Metal3"), ("metal3_jog", "Metal1"),
                                         ("metal3_jog", "Metal2"), ("metal3_jog", "Metal3")])
def test_case_metal_keeps_width_space_and_area(case, layer):
    metal = via2_layer(layer) if case == "via2_rows" else jog_layer(layer)
    broken = broken_rules(metal, layer)
    print(f"{case} {layer}: {metal.count()} pieces, broken rules {broken}")
    assert broken == []


def test_broken_rules_are_found():
    # a wire one grid step narrow, two wires one step under the space, and a piece under the least area
    step = nm(rules.grid())
    width, space = nm(rules.rule("Mn.a")), nm(rules.rule("Mn.b"))
    narrow = db.Region(db.Box(0, 0, 2000, width - step))
    close = db.Region(db.Box(0, 0, 2000, width)) + db.Region(db.Box(0, width + space - step, 2000, 2 * width + space))
    small = db.Region(db.Box(0, 0, 700, width))
    print("narrow, close and small Metal2")
    assert "Mn.a" in broken_rules(narrow, "Metal2")
    assert broken_rules(close.merged(), "Metal2") == ["Mn.b"]
    assert broken_rules(small, "Metal2") == ["Mn.d"]


def test_jog_case_vias_are_enclosed():
    for via, below, above in (("Via1", "Metal1", "Metal2"), ("Via2", "Metal2", "Metal3")):
        cuts = jog_layer(via)
        print(f"{via}: {cuts.count()} cuts")
        assert cuts.count() >= 2
        assert (cuts - jog_layer(below)).is_empty() and (cuts - jog_layer(above)).is_empty()


def test_jog_case_written(tmp_path):
    metal_cases.write_jog(tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / f"{metal_cases.JOG_NAME}.gds"))
    print(f"cells in the jog case: {[cell.name for cell in layout.each_cell()]}")
    assert layout.cell(metal_cases.JOG_NAME) is not None
    assert (tmp_path / "lef" / f"{metal_cases.JOG_NAME}.lef").read_text().startswith(metal_cases.HEADER)


def test_jog_wall_keeps_m1_e_from_the_rails():
    # the Metal1 wall is wider than M1.e's width and runs longer than its parallel run beside the rails
    wall = next(item for item in metal_cases.jog_terminals()[1] if item.layer == "Metal1")
    half_rail = TEMPLATE.rail_width / 2
    gaps = (round(wall.y0 - half_rail, 4), round(TEMPLATE.height - half_rail - wall.y1, 4))
    print(f"wall {wall.box}, {gaps} um from the rails")
    assert wall.y1 - wall.y0 > rules.rule("M1.e_w") and wall.x1 - wall.x0 > rules.rule("M1.e_cr")
    assert min(gaps) >= rules.rule("M1.e") - 1e-9
