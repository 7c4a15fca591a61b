"""Placer, router and abstract."""

import dataclasses
import re

import pytest

from blocksynth import devices, layout, lef, rules
from blocksynth.cells.static import RECIPES
from blocksynth.layout import LayoutError, Recipe, Router, Terminal


def test_unknown_device_kind_fails():
    with pytest.raises(devices.DeviceError):
        devices.Device("M1", "nokit_nmos", 1.0, 0.13).tcl()


def test_missing_kit_fails():
    with pytest.raises(devices.DeviceError):
        devices.magicrc("nokit")


def test_device_tcl_names_generator():
    text = devices.Device("MN", "sg13_lv_nmos", 0.74, 0.13, 2).tcl()
    assert "sg13g2::sg13_lv_nmos_draw" in text
    assert "w 0.74 l 0.13 nf 2" in text


def test_router_joins_strips_in_one_column():
    recipe = Recipe("probe", 3, ())
    terminals = [Terminal("Y", 0.5, 0.40, 1.00, 0.26), Terminal("Y", 0.5, 1.85, 2.60, 0.26)]
    router = Router(recipe, terminals)
    segments = router.route("Y")
    print(f"route of Y: {segments}")
    assert segments and all(first[0] == second[0] for first, second in segments)


def test_router_fails_when_walled_in():
    # a column of another net from rail to rail leaves no way across
    recipe = Recipe("probe", 4, ())
    terminals = [
        Terminal("A", 0.3, 1.18, 1.34, 0.26),
        Terminal("B", 0.9, 0.34, 2.60, 0.26),
        Terminal("A", 1.5, 1.18, 1.34, 0.26),
    ]
    router = Router(recipe, terminals)
    with pytest.raises(LayoutError):
        router.route("A")


def test_terminal_off_tracks_fails():
    recipe = Recipe("probe", 3, ())
    with pytest.raises(LayoutError):
        Router(recipe, [Terminal("A", 0.5, 1.40, 1.55, 0.26)])


def test_inverter_layout_and_abstract(tmp_path):
    recipe = RECIPES["bs_inv_1"]
    print("building bs_inv_1 in", tmp_path)
    drawing, cell = layout.build(recipe, tmp_path)
    labels = {text.text_string for text in cell.each_shape(drawing.layer(8, 25))}
    assert labels == {"A", "Y", "VDD", "VSS"}
    assert cell.bbox_per_layer(drawing.layer(189, 4)).width() * drawing.dbu == pytest.approx(1.44)
    text = lef.write(recipe, cell)
    assert "SIZE 1.440 BY 2.940 ;" in text
    assert "PIN A\n    DIRECTION INPUT" in text and "PIN Y\n    DIRECTION OUTPUT" in text


def test_abstract_fails_without_pin(tmp_path):
    recipe = RECIPES["bs_inv_1"]
    drawing, cell = layout.build(recipe, tmp_path)
    cell.shapes(drawing.layer(8, 2)).clear()
    with pytest.raises(lef.AbstractError):
        lef.write(recipe, cell)


def test_columns_closer_than_spacing_fail():
    # strips 0.43 apart leave 0.17 um of Metal1 between them, just under M1.b
    recipe = Recipe("probe", 3, ())
    terminals = [Terminal("A", 0.50, 0.40, 1.00, 0.26), Terminal("B", 0.93, 0.40, 1.00, 0.26)]
    with pytest.raises(LayoutError):
        Router(recipe, terminals)


def test_columns_at_spacing_pass():
    recipe = Recipe("probe", 3, ())
    terminals = [Terminal("A", 0.50, 0.40, 1.00, 0.26), Terminal("B", 0.94, 0.40, 1.00, 0.26)]
    Router(recipe, terminals)


def test_hv_pmos_keeps_thick_oxide(tmp_path):
    device = devices.Device("MH", "sg13_hv_pmos", 0.58, 0.45)
    print("drawing an hv PMOS with Magic in", tmp_path)
    paths = devices.generate([device], tmp_path)
    drawing, cell = devices.read(paths["MH"], device.cell_name)
    assert not cell.bbox_per_layer(drawing.layer(44, 0)).empty()


def test_tap_ties_keep_their_insets(tmp_path):
    drawing, cell = layout.build(RECIPES["bs_tap"], tmp_path)
    actives = sorted((shape.bbox().to_dtype(drawing.dbu) for shape in cell.shapes(drawing.layer(1, 0)).each()),
                     key=lambda item: item.bottom)
    print(f"tie actives: {actives}")
    substrate, well = actives
    width = RECIPES["bs_tap"].width
    assert substrate.left == pytest.approx(layout.tie_inset("VSS"))
    assert width - substrate.right == pytest.approx(layout.tie_inset("VSS"))
    assert well.left == pytest.approx(layout.tie_inset("VDD"))
    assert width - well.right == pytest.approx(layout.tie_inset("VDD"))
    assert layout.tie_inset("VDD") >= rules.rule("NW.e") - 1e-9
    assert layout.tie_inset("VSS") >= rules.rule("Act.b") / 2 - 1e-9


def test_tie_too_short_fails(tmp_path):
    # one site leaves the well tie less than a contact and its enclosures
    recipe = Recipe("probe", 1, ("VDD", "VSS"), ties=(layout.Tie("VDD"),))
    with pytest.raises(LayoutError, match="too short"):
        layout.build(recipe, tmp_path)


def test_tie_of_two_sites_passes(tmp_path):
    recipe = Recipe("probe", 2, ("VDD", "VSS"), ties=(layout.Tie("VDD"),))
    layout.build(recipe, tmp_path)


def test_fill_layout_and_abstract(tmp_path):
    recipe = RECIPES["bs_fill_1"]
    print("building bs_fill_1 in", tmp_path)
    drawing, cell = layout.build(recipe, tmp_path)
    labels = {text.text_string for text in cell.each_shape(drawing.layer(8, 25))}
    assert labels == {"VDD", "VSS"}
    assert cell.bbox_per_layer(drawing.layer(189, 4)).width() * drawing.dbu == pytest.approx(0.48)
    assert not cell.bbox_per_layer(drawing.layer(31, 0)).empty()
    assert not cell.bbox_per_layer(drawing.layer(14, 0)).empty()
    assert cell.bbox_per_layer(drawing.layer(1, 0)).empty()
    assert "CLASS CORE SPACER ;" in lef.write(recipe, cell)


def test_buffer_rails_clear_internal_net(tmp_path):
    recipe = RECIPES["bs_buf_1"]
    print("building bs_buf_1 in", tmp_path)
    drawing, cell = layout.build(recipe, tmp_path)
    labels = {text.text_string for text in cell.each_shape(drawing.layer(8, 25))}
    assert labels == {"A", "X", "VDD", "VSS"}
    text = lef.write(recipe, cell)

    # keep rail pins to the source strips, clear of net n
    for rail in ("VDD", "VSS"):
        pin = re.search(rf"^  PIN {rail}\n(.*?)^  END {rail}\n", text, re.M | re.S)
        assert pin, f"no PIN {rail}"
        boxes = [tuple(float(number) for number in found)
                 for found in re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", pin.group(1))]
        strips = [box for box in boxes if not (box[0] == pytest.approx(0) and box[2] == pytest.approx(recipe.width))]
        print(f"{rail} strips: {strips}")
        assert len(strips) < len(boxes), f"{rail} has no rail rectangle"
        assert all(right <= 0.70 or left >= 1.30 for left, _, right, _ in strips)


def test_unknown_role_fails(tmp_path):
    recipe = dataclasses.replace(RECIPES["bs_inv_1"], role="probe")
    print("an unknown role must fail in lef.write")
    drawing, cell = layout.build(recipe, tmp_path)
    with pytest.raises(lef.AbstractError, match="role"):
        lef.write(recipe, cell)


@pytest.mark.xfail(strict=True, reason="listed miss F4 of the design review: the router claims grid nodes, not the ends of strips")
def test_router_keeps_space_to_strip_ends():
    # B's strip ends at 0.59 um, above the 0.42 um track, so a wire of A on that track under it breaks M1.b
    recipe = Recipe("probe", 4, ())
    terminals = [
        Terminal("A", 0.465, 0.34, 0.50, 0.26),
        Terminal("B", 0.975, 0.59, 1.00, 0.26),
        Terminal("A", 1.485, 0.34, 0.50, 0.26),
    ]
    router = Router(recipe, terminals)
    segments = router.route("A")
    print(f"route of A: {segments}")
    under_strip = (1, 1)
    assert all(under_strip not in segment for segment in segments)
