"""Router, drawing and abstract."""

import dataclasses
import re
import time
from pathlib import Path

import klayout.db as db
import pytest

from blocksynth import build as build_step
from blocksynth import layout, lef, place, route, rules
from blocksynth.cells.static import RECIPES
from blocksynth.layout import LayoutError, Recipe
from blocksynth.route import RouteError, Router, Terminal

WIDTH = 1.92


def strip(net, x, y0, y1, half=0.08):
    return Terminal(net, x - half, y0, x + half, y1)


def boxes(router, net, layer="Metal1"):
    return [box for shape_layer, box in router.drawn.get(net, []) if shape_layer == layer]


def test_router_joins_strips_in_one_column():
    router = Router(WIDTH, [strip("Y", 0.96, 0.40, 1.00), strip("Y", 0.96, 1.85, 2.60)])
    steps = router.route("Y")
    print(f"route of Y: {len(steps)} steps")
    assert steps and all(router.point(first)[0] == router.point(second)[0] == 0.96 for first, second in steps)


def test_router_fails_when_walled_in():
    # a column of another net from rail to rail, and Metal2 taken, leave no way across
    wall = Terminal("C", 0, 0.75, WIDTH, 2.19, "Metal2")
    terminals = [strip("A", 0.3, 1.18, 1.34), strip("B", 0.9, 0.34, 2.60), strip("A", 1.5, 1.18, 1.34)]
    router = Router(WIDTH, terminals, obstacles=[wall])
    with pytest.raises(RouteError):
        router.route("A")


def test_terminal_off_tracks_fails():
    with pytest.raises(RouteError):
        Router(WIDTH, [strip("A", 0.5, 1.40, 1.55)])


def walled(b_bottom):
    """A on track 0.42 at both sides of a B column that reaches down to b_bottom, with Metal2 taken."""
    wall = Terminal("C", 0, 0.75, WIDTH, 2.19, "Metal2")
    terminals = [strip("A", 0.465, 0.34, 0.50), strip("B", 0.975, b_bottom, 2.60), strip("A", 1.485, 0.34, 0.50)]
    return Router(WIDTH, terminals, obstacles=[wall])


def test_router_keeps_space_to_strip_ends():
    # B's strip ends at 0.59 um, above the 0.42 um track, so a wire of A on that track under it breaks M1.b
    router = Router(WIDTH, [strip("A", 0.465, 0.34, 0.50), strip("B", 0.975, 0.59, 1.00), strip("A", 1.485, 0.34, 0.50)])
    router.route("A")
    space = rules.rule("M1.b")
    b_strip = (0.895, 0.59, 1.055, 1.00)
    closest = min(route.separation(box, b_strip) for box in boxes(router, "A"))
    print(f"A comes {closest:.3f} um from B's strip end")
    assert closest >= space - 1e-9


def test_router_passes_strip_end_at_spacing():
    # the wire on track 0.42 tops out at 0.50, so a B strip ending M1.b above it leaves room
    bottom = 0.42 + rules.rule("M1.a") / 2 + rules.rule("M1.b")
    print(f"B ends at {bottom:.3f} um")
    walled(round(bottom, 3)).route("A")


def test_router_refuses_strip_end_one_step_closer():
    bottom = round(0.42 + rules.rule("M1.a") / 2 + rules.rule("M1.b") - rules.grid(), 3)
    print(f"B ends at {bottom:.3f} um, one grid step inside M1.b")
    with pytest.raises(RouteError):
        walled(bottom).route("A")


def test_notch_between_parallel_runs():
    space = rules.rule("M1.b")
    print("parallel runs of one net: apart by less than M1.b, nested, offset")
    assert route.notch((0.0, 0.0, 0.16, 1.0), (0.30, 0.0, 0.46, 1.0), space)
    assert not route.notch((0.0, 0.0, 0.16, 1.0), (0.34, 0.0, 0.50, 1.0), space)
    assert not route.notch((0.0, 0.0, 0.16, 1.0), (0.0, 0.5, 0.16, 2.0), space)
    assert route.notch((0.0, 0.0, 0.16, 1.0), (0.05, 0.5, 0.21, 2.0), space)
    assert route.notch((0.05, 0.5, 0.21, 2.0), (0.0, 0.0, 0.16, 1.0), space)
    assert not route.notch((0.0, 0.0, 0.16, 1.0), (0.0, 0.9, 1.0, 1.06), space)


def oriented(box, kind):
    return box if kind == "v" else (box[1], box[0], box[3], box[2])


@pytest.mark.parametrize("kind", ["v", "h"])
def test_notch_between_nested_runs_at_each_edge(kind):
    # a wire nested in a wider run of its own net, flush with one edge, then one grid step past it
    space, width, step = rules.rule("M1.b"), rules.rule("M1.a"), rules.grid()
    wide = oriented((0.40, 0.0, 0.70, 1.0), kind)
    for edge, low, shift in (("lower", 0.40, -step), ("upper", 0.70 - width, step)):
        flush = oriented((low, 0.5, low + width, 2.0), kind)
        past = oriented((low + shift, 0.5, low + width + shift, 2.0), kind)
        print(f"{kind} runs: a {width} um wire flush with the {edge} edge of a 0.3 um run, then {abs(shift)} um past it")

        # check the wire as the second run (around) and as the first (inside)
        assert not route.notch(wide, flush, space)
        assert not route.notch(flush, wide, space)
        assert route.notch(wide, past, space)
        assert route.notch(past, wide, space)


def test_separation_takes_corners_euclidean():
    assert route.separation((0, 0, 1, 1), (1.3, 1.4, 2, 2)) == pytest.approx(0.5)
    assert route.separation((0, 0, 1, 1), (0.5, 0.5, 2, 2)) < 0


def build(recipe):
    drawing, cell = layout.build(recipe)
    return drawing, cell


def test_inverter_layout_and_abstract():
    recipe = RECIPES["bs_inv_1"]
    print("building bs_inv_1")
    drawing, cell = build(recipe)
    labels = {text.text_string for text in cell.each_shape(drawing.layer(8, 25))}
    assert labels == {"A", "Y", "VDD", "VSS"}
    assert cell.bbox_per_layer(drawing.layer(189, 4)).width() * drawing.dbu == pytest.approx(1.44)
    text = lef.write(recipe, cell)
    assert "SIZE 1.440 BY 2.940 ;" in text
    assert "PIN A\n    DIRECTION INPUT" in text and "PIN Y\n    DIRECTION OUTPUT" in text


def test_buffer_takes_four_sites():
    print("building bs_buf_1")
    drawing, cell = build(RECIPES["bs_buf_1"])
    assert layout.plan(RECIPES["bs_buf_1"]).sites == 4
    assert cell.bbox_per_layer(drawing.layer(189, 4)).width() * drawing.dbu == pytest.approx(1.92)


def test_rebuild_is_byte_equal(tmp_path):
    # a fresh plan from the same schematic, written by the build step a second later, gives the same file
    paths = []
    for index in range(2):
        layout.PLANS.clear()
        place.row_order.cache_clear()
        folder = tmp_path / f"build_{index}"
        build_step.build_cell(RECIPES["bs_buf_1"], folder)
        paths.append(folder / "gds" / "bs_buf_1.gds")
        if index == 0:
            time.sleep(1.1)
    print(f"comparing {paths[0]} and {paths[1]}")
    assert paths[0].read_bytes() == paths[1].read_bytes()


def test_abstract_fails_without_pin():
    recipe = RECIPES["bs_inv_1"]
    drawing, cell = build(recipe)
    cell.shapes(drawing.layer(8, 2)).clear()
    with pytest.raises(lef.AbstractError):
        lef.write(recipe, cell)


def test_tap_ties_keep_their_insets():
    drawing, cell = build(RECIPES["bs_tap"])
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


def test_tie_too_short_fails():
    # one site leaves the well tie less than a contact and its enclosures
    recipe = Recipe("bs_tap", sites=1, ties=(layout.Tie("VDD"),), role="tap")
    with pytest.raises(LayoutError, match="too short"):
        build(recipe)


def test_tie_of_two_sites_passes():
    build(Recipe("bs_tap", sites=2, ties=(layout.Tie("VDD"),), role="tap"))


def test_cell_without_devices_needs_sites():
    with pytest.raises(LayoutError, match="sites"):
        build(Recipe("bs_fill_1", role="fill"))


def test_fill_layout_and_abstract():
    recipe = RECIPES["bs_fill_1"]
    print("building bs_fill_1")
    drawing, cell = build(recipe)
    labels = {text.text_string for text in cell.each_shape(drawing.layer(8, 25))}
    assert labels == {"VDD", "VSS"}
    assert cell.bbox_per_layer(drawing.layer(189, 4)).width() * drawing.dbu == pytest.approx(0.48)
    assert not cell.bbox_per_layer(drawing.layer(31, 0)).empty()
    assert not cell.bbox_per_layer(drawing.layer(14, 0)).empty()
    assert cell.bbox_per_layer(drawing.layer(1, 0)).empty()
    assert "CLASS CORE SPACER ;" in lef.write(recipe, cell)


def test_buffer_rails_clear_internal_net():
    recipe = RECIPES["bs_buf_1"]
    print("building bs_buf_1")
    drawing, cell = build(recipe)
    labels = {text.text_string for text in cell.each_shape(drawing.layer(8, 25))}
    assert labels == {"A", "X", "VDD", "VSS"}
    text = lef.write(recipe, cell)
    strips = [item for item in layout.plan(recipe).placement.strips if item.net == "n"]

    # keep rail pins to their own strips, clear of net n
    for rail in ("VDD", "VSS"):
        pin = re.search(rf"^  PIN {rail}\n(.*?)^  END {rail}\n", text, re.M | re.S)
        assert pin, f"no PIN {rail}"
        found = [tuple(float(number) for number in numbers)
                 for numbers in re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", pin.group(1))]
        print(f"{rail} pin: {found}")
        assert all(right < item.x - 0.08 or left > item.x + 0.08
                   for left, _, right, _ in found if right - left < recipe.width for item in strips)


def test_buffer_metal2_is_obstruction():
    recipe = RECIPES["bs_buf_1"]
    drawing, cell = build(recipe)
    text = lef.write(recipe, cell)
    has_metal2 = not cell.bbox_per_layer(drawing.layer(10, 0)).empty()
    print(f"bs_buf_1 draws Metal2: {has_metal2}")
    assert has_metal2 == ("LAYER Metal2 ;" in text)


def test_unknown_role_fails():
    recipe = dataclasses.replace(RECIPES["bs_inv_1"], role="probe")
    print("an unknown role must fail in lef.write")
    drawing, cell = build(recipe)
    with pytest.raises(lef.AbstractError, match="role"):
        lef.write(recipe, cell)


def test_wire_ending_half_over_a_landing_is_a_neck():
    # a resistor head's landing from 0.495 to 0.845, and a wire on track 0.84 that ends inside it
    landing = (1.525, 0.495, 1.785, 0.845)
    print("wire on 0.84 ending inside the landing, sticking out above it")
    assert route.neck((0.70, 0.76, 1.64, 0.92), landing)
    print("the same wire passing the whole landing")
    assert not route.neck((0.70, 0.76, 1.80, 0.92), landing)


def test_wire_within_the_landing_width_is_no_neck():
    landing = (1.525, 0.495, 1.785, 0.92)
    assert not route.neck((0.70, 0.76, 1.64, 0.92), landing)
    step = rules.grid()
    print(f"the landing's top one grid step below the wire's: {0.92 - step:.3f} um")
    assert route.neck((0.70, 0.76, 1.64, 0.92), (1.525, 0.495, 1.785, round(0.92 - step, 3)))


def test_resistor_landing_holds_its_track_wire():
    x0, y0, x1, y1 = layout.head_landing(1.655, 0.67)
    half = rules.rule("M1.a") / 2
    print(f"landing from {y0} to {y1} um")
    assert y0 <= 0.67 - layout.resistor_landing()[1] + 1e-9
    assert y1 == pytest.approx(0.84 + half)
    assert (x1 - x0) * (y1 - y0) >= rules.rule("M1.d") - 1e-9


def test_via_needs_a_run_of_least_length_on_metal2():
    router = Router(WIDTH, [strip("A", 0.48, 0.40, 1.00)])
    least = router.area_run[1][0]
    print(f"least Metal2 run between vias along x: {least:.3f} um")
    assert least == pytest.approx(rules.rule("Mn.d") / (rules.rule("V1.a") + 2 * rules.rule("Mn.c"))
                                  - rules.rule("V1.a") - 2 * rules.rule("V1.c1"))
    print(f"run of {least:.3f} um is long enough, {least - 0.005:.3f} um is too short")
    assert router.via_allowed(1, (least, False, 0), 0)
    assert not router.via_allowed(1, (least - 0.005, False, 0), 0)


def test_strip_drops_onto_its_bias_track():
    track = Terminal("VRFP", 0, 2.40, WIDTH, 2.60, "Metal2")
    router = Router(WIDTH, [strip("VRFP", 0.96, 1.85, 2.30)], tracks=[track])
    router.route("VRFP")
    vias = boxes(router, "VRFP", "Via1")
    print(f"vias: {vias}")
    assert vias and all(abs((box[1] + box[3]) / 2 - 2.50) < 1e-9 for box in vias)
    assert all(box[1] >= 2.40 - 1e-9 and box[3] <= 2.60 + 1e-9 for box in boxes(router, "VRFP", "Metal2"))


def test_other_net_cannot_use_a_bias_track_row():
    track = Terminal("VRFP", 0, 2.40, WIDTH, 2.60, "Metal2")
    router = Router(WIDTH, [strip("A", 0.30, 1.85, 2.30), strip("A", 1.60, 1.85, 2.30)], tracks=[track])
    router.route("A")
    print("A keeps Metal2 between the bias tracks")
    assert all(box[3] <= router.m2_high + 1e-9 for box in boxes(router, "A", "Metal2"))


def test_metal3_goes_under_obs():
    # every Metal3 shape of a cell is an obstruction, since pins stay on Metal1 and Metal2
    recipe = RECIPES["bs_inv_1"]
    drawing, cell = build(recipe)
    cell.shapes(drawing.layer(30, 0)).insert(layout.box(0.2, 0.74, 1.2, 0.94))
    text = lef.write(recipe, cell)
    obs = text[text.index("  OBS\n"):text.index("END bs_inv_1")]
    print(obs)
    assert "LAYER Metal3 ;" in obs and "RECT 0.200 0.740 1.200 0.940 ;" in obs
    pins = text[:text.index("  OBS\n")]
    assert "Metal3" not in pins


def test_pin_directions_follow_the_schematic():
    # ZN drives a gate and is driven; Z reaches only a drain and a resistor; the bias pins reach sources
    schematic = place.read_schematic(Path(__file__).parent / "cases" / "place" / "driven.spice")
    outputs = lef.outputs_of(schematic, schematic.ports)
    print(f"outputs of driven: {sorted(outputs)}")
    assert outputs == {"Z", "ZN", "VDD", "VSS"}


def test_pin_directions_of_the_mux():
    from blocksynth.cells.mcml import BS_MCML_MUX2
    outputs = lef.outputs_of(BS_MCML_MUX2.schematic(), BS_MCML_MUX2.ports)
    assert outputs - {"VDD", "VSS"} == {"Z", "ZN"}


def test_landing_exactly_the_space_from_its_own_net_is_allowed():
    # a Metal1 landing of net A beside A's own strip: at M1.b it is legal, one grid step closer it leaves a notch
    space = rules.rule("M1.b")
    router = Router(4.8, [Terminal("A", 0.40, 0.40, 0.56, 2.40)])
    at = (0.56 + space, 1.16, 0.56 + space + 0.29, 1.36)
    closer = (at[0] - rules.grid(), 1.16, at[2] - rules.grid(), 1.36)
    print(f"landing at {at[0] - 0.56:.3f} and {closer[0] - 0.56:.3f} um from its own strip, M1.b {space}")
    assert router.legal("A", [("Metal1", at, "landing")])
    assert not router.legal("A", [("Metal1", closer, "landing")])


def test_rppd_draws_pSD_without_nSD_and_rhigh_both():
    cases = Path(__file__).parent / "cases" / "place"
    recipe = Recipe("rppd_mixed", schematic_path=str(cases / "rppd_mixed.spice"))
    print("building rppd_mixed")
    drawing, cell = build(recipe)
    placement = layout.plan(recipe).placement

    def region(name):
        return db.Region(cell.begin_shapes_rec(drawing.layer(*layout.LAYERS[name]))).merged()

    nsd, psd, polyres = region("nSD"), region("pSD"), region("PolyRes")
    for item in placement.resistors:
        body = db.Region(db.Box(layout.um(item.x0), layout.um(item.y0), layout.um(item.x1), layout.um(item.y1)))
        print(f"{item.resistor.name} ({item.resistor.model}): nSD over the body {not (body & nsd).is_empty()}")
        assert (body - psd).is_empty() and not (body & polyres).is_empty()
        if item.resistor.model == "rppd":
            assert (body & nsd).is_empty() and nsd.interacting(body).is_empty()
        else:
            assert (body - nsd).is_empty()


def test_block_abstract_takes_the_recipes_outputs_and_no_site():
    drawing, cell = build(RECIPES["bs_inv_1"])
    block = dataclasses.replace(RECIPES["bs_inv_1"], role="block", outputs=("A",))
    text = lef.write(block, cell)
    print("bs_inv_1 drawn, abstracted as a block whose output is A")
    assert "CLASS BLOCK ;" in text and "SITE" not in text
    assert "PIN A\n    DIRECTION OUTPUT" in text and "PIN Y\n    DIRECTION INPUT" in text


def test_block_abstract_with_an_unknown_output_fails():
    drawing, cell = build(RECIPES["bs_inv_1"])
    block = dataclasses.replace(RECIPES["bs_inv_1"], role="block", outputs=("Q",))
    with pytest.raises(lef.AbstractError, match="outputs Q are no ports"):
        lef.write(block, cell)


def test_bias_abstract_drives_its_bias_pins_over_the_full_width():
    text = (Path(__file__).parents[1] / "lef" / "bs_mcml_bias.lef").read_text()
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", text)
    width = float(size.group(1))
    print(f"bs_mcml_bias abstract: {width} x {size.group(2)} um")
    assert "CLASS BLOCK ;" in text and "\n  SITE" not in text
    for port, direction in (("IREF", "INPUT"), ("VRFN", "OUTPUT"), ("VRFP", "OUTPUT")):
        assert f"PIN {port}\n    DIRECTION {direction}" in text
    for port in ("VRFN", "VRFP"):
        block = text.split(f"PIN {port}\n")[1].split(f"END {port}")[0]
        assert f"RECT 0.000" in block and f"{width:.3f}" in block
