"""Substrate and well ties inside SRMCML cells."""

from pathlib import Path

import klayout.db as db
import pytest

from blocksynth import layout, place, rules
from blocksynth.cells.mcml import BS_MCML_MUX2
from blocksynth.cells.static import BS_INV_1
from blocksynth.place import PlaceError, TieColumn
from blocksynth.template import TEMPLATE

CASES = Path(__file__).parent / "cases" / "place"
TIE_CASES = ("tie_inside", "tie_past")


def schematic(name):
    return place.read_schematic(CASES / f"{name}.spice")


def worst_with_one_tie(name):
    """Placed with one substrate tie at the end of the NMOS row: how far its active's farthest point lies."""
    placement = place.place(schematic(name), slots=frozenset({("n", 1), ("p", 0)}))
    tie = next(tie for tie in placement.ties if tie.row == "n")
    return place.tie_distance(place.active_boxes(placement, "n")[0], tie)


def test_nmos_just_inside_one_tie_gets_one():
    worst = worst_with_one_tie("tie_inside")
    reach = rules.rule("LU.b")
    print(f"tie_inside: farthest NMOS point {worst:.4f} um from one tie, LU.b {reach} um")
    assert reach - 0.01 < worst <= reach
    placement = place.place(schematic("tie_inside"), ties=True)
    print(f"ties: {[(tie.row, tie.x0) for tie in placement.ties]}")
    assert [tie.row for tie in placement.ties].count("n") == 1
    assert place.uncovered(placement) == []


def test_nmos_just_past_one_tie_gets_a_second():
    worst = worst_with_one_tie("tie_past")
    reach = rules.rule("LU.b")
    print(f"tie_past: farthest NMOS point {worst:.4f} um from one tie, LU.b {reach} um")
    assert reach < worst < reach + 0.01
    placement = place.place(schematic("tie_past"), ties=True)
    print(f"ties: {[(tie.row, tie.x0) for tie in placement.ties]}")
    assert [tie.row for tie in placement.ties].count("n") == 2
    assert place.uncovered(placement) == []


def test_static_cells_get_no_tie():
    inverter = layout.plan(BS_INV_1).placement
    case = place.place(schematic("nand2"))
    print(f"bs_inv_1 ties {inverter.ties}, nand2 ties {case.ties}")
    assert not BS_INV_1.own_ties and inverter.ties == [] and case.ties == []


def test_tie_reach_is_read_from_the_rule_table():
    assert place.tie_reach("n") == rules.rule("LU.b")
    assert place.tie_reach("p") == rules.rule("LU.a")


def test_gap_is_found_past_each_reach():
    # one tie and a box whose far end lies just inside, then just past, its reach
    reach = place.tie_reach("n")
    low, high = place.tie_span("n")
    tie = TieColumn("n", 0.0, place.tie_width())
    inside = (1.0, low, round(tie.x1 + reach, 4), high)
    past = (1.0, low, round(tie.x1 + reach + rules.grid(), 4), high)
    print(f"boxes ending at {inside[2]} and {past[2]} um beside a tie ending at {tie.x1} um")
    assert place.first_gap(inside, [tie], "n") is None
    assert place.first_gap(past, [tie], "n") == pytest.approx(tie.x1 + reach)

    # a box reaching higher than the tie loses run along x
    tall = (1.0, low, inside[2], high + 1.0)
    assert place.first_gap(tall, [tie], "n") is not None


def test_gap_does_not_depend_on_the_order_of_the_ties():
    reach = place.tie_reach("p")
    width = place.tie_width()
    near = TieColumn("p", 0.0, width)
    far = TieColumn("p", 2 * reach, 2 * reach + width)
    low, high = place.tie_span("p")
    box = (0.0, low, 2 * reach + width, high)
    print(f"a box from 0 to {box[2]} um between ties at 0 and {far.x0} um")
    assert place.first_gap(box, [near, far], "p") is None
    assert place.first_gap(box, [far, near], "p") is None
    assert place.first_gap(box, [far], "p") == 0.0
    assert place.first_gap(box, [], "p") == 0.0


def test_unreachable_middle_fails():
    with pytest.raises(PlaceError, match="no start, break or end of the n row, and no split of a VSS strip, puts a tie"):
        place.place(schematic("tie_unreached"), ties=True)


@pytest.mark.parametrize("row", ["n", "p"])
def test_long_device_takes_ties_in_split_rail_strips(row):
    placement = place.place(schematic("tie_split"), ties=True)
    ties = sorted(tie.x0 for tie in placement.ties if tie.row == row)
    fingers = placement.rows[row]
    print(f"tie_split: {len(fingers)} {row} fingers over {placement.width} um, ties at {ties}")
    assert place.uncovered(placement) == []

    # a tie inside the row stands between two fingers whose rail strips are apart
    inside = 0
    for x0 in ties:
        before = [finger for finger in fingers if finger.x < x0]
        after = [finger for finger in fingers if finger.x > x0]
        if before and after:
            inside += 1
            assert after[0].apart and before[-1].right == after[0].left == place.RAILS[row]
            assert before[-1].x + place.finger_reach(before[-1]) + place.tie_gap(row) <= x0 + 1e-9
    assert inside >= 1


def test_long_device_without_rail_strips_fails():
    with pytest.raises(PlaceError, match="no start, break or end of the n row, and no split of a VSS strip, puts a tie"):
        place.place(schematic("tie_nosplit"), ties=True)


def test_tie_splits_only_a_rail_strip():
    print("a slot inside tie_split's PMOS splits a VDD strip; one inside tie_nosplit's NMOS stops")
    place.place(schematic("tie_split"), slots=frozenset({("p", 0), ("p", 20), ("p", 45)}))
    with pytest.raises(PlaceError, match="cannot split the shared strip of [YZ] before XMN"):
        place.place(schematic("tie_nosplit"), slots=frozenset({("n", 0), ("n", 20)}))


def test_tie_cannot_split_a_shared_strip():
    with pytest.raises(PlaceError, match="cannot split the shared strip"):
        place.place(schematic("nand2"), slots=frozenset({("n", 1)}))


@pytest.mark.parametrize("name", TIE_CASES)
def test_tie_shapes_hold_the_rules(name):
    recipe = layout.Recipe(name, schematic_path=str(CASES / f"{name}.spice"), family="srmcml")
    drawing, cell = layout.build(recipe)
    placement = layout.plan(recipe).placement

    def region(layer):
        return db.Region(cell.shapes(drawing.layer(*layer))).merged()

    active, contacts, metal, psd = region((1, 0)), region((6, 0)), region((8, 0)), region((14, 0))
    dbu = drawing.dbu
    floor = round(0.07 / dbu)
    below = psd & db.Region(db.Box(-10_000, -10_000, round(placement.width / dbu) + 10_000, floor))
    print(f"{name}: pSD below 0.07 um: {below.count()} shapes")
    assert below.is_empty()
    for tie in placement.ties:
        low, high = place.tie_span(tie.row)
        tie_box = db.Region(db.DBox(tie.x0, low, tie.x1, high).to_itype(dbu))
        own = contacts & tie_box
        print(f"{tie.row} tie at {tie.x0} to {tie.x1}, {low} to {high}: {own.count()} contact")
        assert own.count() == 1 and (tie.x1 - tie.x0) == pytest.approx(rules.rule("Cnt.a") + 2 * rules.rule("Cnt.c"))
        assert (own.sized(round(rules.rule("Cnt.c") / dbu)) - active).is_empty()
        assert (high - low) * (tie.x1 - tie.x0) >= rules.rule("Act.d") - 1e-9

        # Metal1 from the contact to the tie's own rail
        rail = 0 if tie.row == "n" else round(TEMPLATE.height / dbu)
        joined = metal.interacting(own)
        assert any(polygon.bbox().contains(db.Point(polygon.bbox().center().x, rail)) for polygon in joined.each())
        if tie.row == "n":
            # P+ with its own pSD, inside the cell's half
            enclosure = round(rules.rule("pSD.c1") / dbu)
            assert (tie_box.sized(enclosure) - psd).is_empty()
        else:
            # N+ with no pSD over it or within pSD.d1
            space = round(rules.rule("pSD.d1") / dbu)
            assert (tie_box.sized(space) & psd).is_empty()


def test_mux_ties_reach_every_active():
    placement = place.place(BS_MCML_MUX2.schematic(), groups=BS_MCML_MUX2.groups, ties=True)
    bare = place.place(BS_MCML_MUX2.schematic(), groups=BS_MCML_MUX2.groups)
    print(f"mux: {placement.sites} sites with ties, {bare.sites} without; "
          f"ties {[(tie.row, tie.x0) for tie in placement.ties]}")
    assert place.uncovered(placement) == []
    assert {tie.row for tie in placement.ties} == {"n", "p"}
