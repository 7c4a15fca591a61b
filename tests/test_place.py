"""Placement from the schematic."""

from pathlib import Path

import klayout.db as db
import pytest

from blocksynth import layout, place, rules
from blocksynth.place import PlaceError
from blocksynth.template import TEMPLATE

CASES = Path(__file__).parent / "cases" / "place"
ERRORS = CASES / "errors"


def placed(name, sites=None):
    print(f"placing {name}")
    return place.place(place.read_schematic(CASES / f"{name}.spice"), sites)


def order(placement, row):
    return [(finger.device.name, finger.left, finger.right) for finger in placement.rows[row]]


def strips(placement, row):
    return [(item.net, item.contacted) for item in placement.strips if item.row == row]


def band_pads(placement):
    return sorted((pad for pad in placement.pads if pad.where == "band"), key=lambda pad: pad.x)


def check_pad_slots(placement):
    pads = band_pads(placement)
    slot = 2 * place.pad_half() + rules.rule("Gat.b")
    for first, second in zip(pads, pads[1:]):
        print(f"pads {first.net} at {first.x} and {second.net} at {second.x}")
        assert second.x - first.x >= slot - 1e-9
    assert len({pad.net for pad in pads}) == len(pads)


def test_nand_shares_strips_and_columns():
    placement = placed("nand2")
    assert order(placement, "n") == [("XMN1", "Y", "m"), ("XMN2", "m", "VSS")]
    assert order(placement, "p") == [("XMP1", "VDD", "Y"), ("XMP2", "Y", "VDD")]
    assert [finger.x for finger in placement.rows["n"]] == [finger.x for finger in placement.rows["p"]]
    assert strips(placement, "n") == [("Y", True), ("m", False), ("VSS", True)]
    assert strips(placement, "p") == [("VDD", True), ("Y", True), ("VDD", True)]
    assert placement.breaks == 0 and placement.sites == 4
    check_pad_slots(placement)


def test_internal_net_of_folded_devices_is_contacted_on_every_strip():
    # n joins only XMA and XMB, but both fold into fingers, so n lies on several strips that only
    # contacts join; an uncontacted strip would leave each junction a net of its own
    placement = placed("folded_series")
    found = [item for item in strips(placement, "n") if item[0] == "n"]
    print(f"strips of n: {found}")
    assert len(found) > 1
    assert all(contacted for _, contacted in found)


def test_nor_shares_strips_and_columns():
    placement = placed("nor2")
    assert strips(placement, "n") == [("VSS", True), ("Y", True), ("VSS", True)]
    assert strips(placement, "p") == [("VDD", True), ("m", False), ("Y", True)]
    assert [finger.x for finger in placement.rows["n"]] == [finger.x for finger in placement.rows["p"]]
    check_pad_slots(placement)


def test_diffpair_shares_its_tail():
    # three devices on the tail net leave four odd nets, so one break is the least
    placement = placed("diffpair")
    assert placement.breaks == 1
    tails = [item for item in placement.strips if item.net == "tail" and item.left and item.right]
    print(f"shared tail strips: {[(item.left.device.name, item.right.device.name) for item in tails]}")
    assert tails
    check_pad_slots(placement)


def test_wide_devices_fold():
    placement = placed("folded")
    widths = {row: [finger.w for finger in placement.rows[row]] for row in "np"}
    print(f"finger widths: {widths}")
    assert widths == {"n": [0.6, 0.6, 0.6], "p": [0.665, 0.67, 0.665]}
    assert [net for net, _ in strips(placement, "n")] == ["VSS", "Y", "VSS", "Y"]
    assert [net for net, _ in strips(placement, "p")] == ["VDD", "Y", "VDD", "Y"]
    assert max(widths["n"]) <= place.widest("n") and max(widths["p"]) <= place.widest("p")


def test_ng_sets_the_least_finger_count():
    placement = placed("stage2")
    header = [finger for finger in placement.rows["p"] if finger.device.name == "XMH"]
    assert len(header) == 3 and all(finger.w == pytest.approx(0.89) for finger in header)


def test_steps_cut_the_wider_active():
    recipe = layout.Recipe("steps", schematic_path=str(CASES / "steps.spice"))
    drawing, cell = layout.build(recipe)
    placement = layout.plan(recipe).placement
    active = db.Region(cell.shapes(drawing.layer(1, 0))).merged()
    space = rules.rule("Gat.d")
    for row in "np":
        fingers = placement.rows[row]
        assert [finger.w < fingers[1].w for finger in fingers] == [True, False, True]
        for narrow, side in ((fingers[0], 1), (fingers[2], -1)):
            # probe the wide active just past the narrow one's outer end
            y = narrow.y0 - 0.01 if row == "n" else narrow.y1 + 0.01
            probe = db.Region(db.Box(0, round(y * 1000), round(recipe.width * 1000), round(y * 1000) + 2))
            pieces = sorted((piece.bbox().to_dtype(drawing.dbu) for piece in (active & probe).each()),
                            key=lambda item: item.left)
            edge = pieces[0].left if side > 0 else pieces[-1].right
            gap = (edge - (narrow.x + narrow.l / 2)) if side > 0 else ((narrow.x - narrow.l / 2) - edge)
            print(f"{row} row: the wide active steps {gap:.3f} um from {narrow.device.name}'s gate")
            assert gap >= space - 1e-9


def test_steps_keep_contacts_in_the_narrower_active():
    recipe = layout.Recipe("steps", schematic_path=str(CASES / "steps.spice"))
    placement = layout.plan(recipe).placement
    for item in placement.strips:
        if not (item.left and item.right and item.contacted):
            continue
        bottoms, _ = layout.strip_contacts(item, placement, recipe)
        narrow = min((item.left, item.right), key=lambda finger: finger.w)
        print(f"{item.net}: contacts {bottoms} inside {narrow.device.name} ({narrow.y0} to {narrow.y1})")
        assert min(bottoms) >= narrow.y0 + rules.rule("Cnt.c") - 1e-9
        assert max(bottoms) + rules.rule("Cnt.a") <= narrow.y1 - rules.rule("Cnt.c") + 1e-9


def test_stage2_pad_slots():
    placement = placed("stage2")
    check_pad_slots(placement)
    band = {pad.net for pad in band_pads(placement)}
    outer = {pad.net: pad.y for pad in placement.pads if pad.where == "outer"}
    print(f"band pads {sorted(band)}, outer pads {outer}")
    assert band == {"SLEEP", "ZN", "vv", "ST", "D1", "D0", "SN"}
    assert outer == {"VRFN": pytest.approx(0.44), "VRFP": pytest.approx(2.50)}


def test_inverter_pad_clears_the_output_crossing():
    from blocksynth.cells.static import RECIPES

    placement = layout.plan(RECIPES["bs_inv_1"]).placement
    pad = band_pads(placement)[0]
    output = [item.x for item in placement.strips if item.net == "Y"]
    clear = place.pad_metal()[2] + rules.rule("M1.b") + rules.rule("M1.a") / 2
    print(f"pad A at {pad.x}, Y strips at {output}")
    assert all(abs(pad.x - x) >= clear - 1e-9 for x in output)


def test_mos_capacitors_on_one_net_are_no_transmission_gate():
    # an NMOS and a PMOS with drain and source on Y join no two nets, unlike the tgate case below
    placement = placed("mos_caps")
    fingers = {finger.device.name for row in placement.rows.values() for finger in row}
    print(f"fingers {sorted(fingers)} in {placement.sites} sites")
    assert fingers == {"XMN", "XMP", "XMCN", "XMCP"}
    for row in ("n", "p"):
        capacitor = next(finger for finger in placement.rows[row] if finger.device.name.startswith("XMC"))
        assert (capacitor.left, capacitor.right) == ("Y", "Y")


def test_too_few_sites_fail():
    with pytest.raises(PlaceError, match="more than 3 sites"):
        placed("steps", sites=3)


def test_search_limit_fails():
    schematic = place.read_schematic(CASES / "nand2.spice")
    with pytest.raises(PlaceError, match="no row order"):
        place.place(schematic, limit=1)


@pytest.mark.parametrize("name, message", [
    ("unknown_model", r"unknown_model.spice:3: unknown_model: XMN has model sg13_lv_nmoz"),
    ("no_ends", r"no_ends.spice:4: no_ends: no \.ends"),
    ("loose_port", r"loose_port.spice:2: loose_port: port B reaches no device"),
    ("tgate", r"tgate.spice:4: tgate: XMN and XMP form a transmission gate"),
    ("case_nets", r"case_nets.spice:4: case_nets: nets n and N differ only in case"),
    ("multiplier", r"multiplier.spice:3: multiplier: XMN has m=2"),
    ("resistor", r"resistor.spice:4: resistor: XR is a rsil"),
    ("rppd_short", r"rppd_short.spice:4: rppd_short: XR of w=0.5 um and l=0.495 um is under Rppd.a or Rppd.e"),
    ("rppd_garbled", r"rppd_garbled.spice:4: rppd_garbled: unread value 19.6uu"),
    ("bent", r"bent.spice:4: bent: XR has b=1"),
    ("resistor_bulk", r"resistor_bulk.spice:4: resistor_bulk: XR has its bulk on VRFN; a resistor lane lies on VSS or VDD"),
])
def test_schematic_faults_name_cell_and_line(name, message):
    print(f"{name} must fail")
    with pytest.raises(PlaceError, match=message):
        place.place(place.read_schematic(ERRORS / f"{name}.spice"))


def test_kit_not_on_machine_fails():
    with pytest.raises(PlaceError, match=r"bs_inv_1.spice:3: bs_inv_1: XMN needs kit nokit"):
        place.read_schematic(Path(__file__).parents[1] / "cells" / "bs_inv_1.spice", kit="nokit")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(PlaceError, match="no schematic"):
        place.read_schematic(tmp_path / "absent.spice")


def test_garbled_size_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt garbled A Y VDD VSS\nXMN Y A VSS VSS sg13_lv_nmos w=0.7x4u l=0.13u\n.ends garbled\n")
    with pytest.raises(PlaceError, match="garbled.spice:2: garbled: unread value"):
        place.read_schematic(path)


def test_split_width_adds_up_on_the_grid():
    print("2 um in three fingers, 2.67 um in three, a width off the grid, a width too small to split")
    assert place.split_width(2.0, 3) == [0.665, 0.67, 0.665]
    assert place.split_width(2.67, 3) == [0.89, 0.89, 0.89]
    assert place.split_width(2.003, 3) is None
    assert place.split_width(0.01, 3) is None


def test_resistor_lies_in_the_lane():
    placement = placed("series_r")
    (item,) = placement.resistors
    print(f"XR body from {item.x0} to {item.x1}, {item.y0} to {item.y1} um")
    assert item.x1 - item.x0 == pytest.approx(3.0) and item.y1 - item.y0 == pytest.approx(0.5)
    assert item.y1 == place.lane_body()

    # implants clear of every NMOS active and its poly, and of the cell's sides
    low, high = place.resistor_span(item)
    clear = place.lane_clearance()
    for finger in placement.rows["n"]:
        reach = max(finger.l / 2, place.pad_half()) + place.end_reach()
        assert finger.x + reach + clear <= low + 1e-9 or high + clear <= finger.x - reach + 1e-9
    assert low >= place.lane_side() - 1e-9 and high <= placement.width - place.lane_side() + 1e-9
    assert [net for net, _, _ in item.heads()] == ["m", "Y"]


def test_lane_keeps_sal_d_and_extb_c_exactly():
    top = place.lane_body()
    pad_bottom = 1.47 - place.pad_half()
    salblock = top + rules.rule("Sal.c")
    extblock = top + max(rules.rule("Sal.c"), rules.rule("Rhi.e"))
    print(f"SalBlock {pad_bottom - salblock:.3f} um below the band pads, EXTBlock {1.47 - extblock:.3f} um below pSD")
    assert min(pad_bottom - salblock - rules.rule("Sal.d"), 1.47 - extblock - rules.rule("EXTB.c")) == pytest.approx(0)
    # one grid step higher would break the nearer of the two
    step = rules.grid()
    assert min(pad_bottom - salblock - step - rules.rule("Sal.d"), 1.47 - extblock - step - rules.rule("EXTB.c")) < 0


def test_upper_lane_keeps_extb_c_from_the_row_above_exactly():
    bottom, top = place.lane_span("upper", 0.5)
    print(f"upper lane body from {bottom} to {top} um")
    assert (bottom, top) == (1.77, 2.27)

    # the flipped row above draws pSD 0.16 um past the shared VDD edge
    above = 2.94 - 0.16
    extblock = top + max(rules.rule("Sal.c"), rules.rule("Rhi.e"))
    implant = top + rules.rule("Rhi.c")
    margin = min(above - extblock - rules.rule("EXTB.c"), above - implant - rules.rule("pSD.b"))
    assert margin == pytest.approx(0)
    assert margin - rules.grid() < 0


def test_upper_lane_sits_over_the_nwell_and_clear_of_the_lower_lane():
    # 0.53 um keeps Sal.b from the lower lane's SalBlock; one grid step wider does not
    bottom, _ = place.lane_span("upper", 0.53)
    print(f"0.53 um body from {bottom} um, SalBlock from {bottom - rules.rule('Sal.c'):.3f} um")
    assert bottom - rules.rule("Sal.c") >= 1.47 - 1e-9
    with pytest.raises(PlaceError, match="0.535 um body in the upper lane comes"):
        place.lane_span("upper", 0.535)


def test_lower_lane_keeps_the_vss_keepout():
    # the lower lane's EXTBlock reaches 0.22 um, so a flipped row's pSD stays 0.09 um past the edge
    print(f"VSS keep-out {place.vss_keepout()} um, tie pSD from {place.psd_floor()} um")
    assert place.vss_keepout() == pytest.approx(rules.rule("EXTB.c") - (0.42 - rules.rule("Sal.c")))
    assert place.psd_floor() >= place.vss_keepout() - 1e-9
    place.lane_span("lower", 0.565)
    with pytest.raises(PlaceError, match="0.57 um body in the lower lane needs 0.160 um free of pSD"):
        place.lane_span("lower", 0.57)


def test_no_library_cell_draws_psd_in_the_vss_keepout():
    keepout = place.vss_keepout()
    for name in ("bs_tap", "bs_fill_1", "bs_inv_1", "bs_buf_1"):
        cell_layout = db.Layout()
        cell_layout.read(str(Path(__file__).parents[1] / "build" / "gds" / f"{name}.gds"))
        region = db.Region(cell_layout.top_cell().begin_shapes_rec(cell_layout.layer(14, 0)))
        lowest = min((box.bottom * cell_layout.dbu for box in (polygon.bbox() for polygon in region.each())),
                     default=None)
        print(f"{name}: lowest pSD at {lowest} um")
        assert lowest is None or lowest >= keepout - 1e-9


def test_rppd_at_the_least_length_is_read():
    print("an rppd of exactly Rppd.e is taken, as an rhigh of Rhi.f is")
    line = f"XR m Y VSS rppd w=0.5u l={rules.rule('Rppd.e')}u b=0".split()
    resistor = place.read_resistor(line, [word for word in line[1:] if "=" not in word], "case", 1)
    assert (resistor.model, resistor.l) == ("rppd", rules.rule("Rppd.e"))


def test_rppd_and_rhigh_in_one_lane_keep_their_implants_apart():
    placement = placed("rppd_mixed")
    laid = sorted(placement.resistors, key=lambda item: item.x0)
    for item in laid:
        print(f"{item.resistor.name} ({item.resistor.model}): implants {place.resistor_span(item)}")
    assert [item.resistor.model for item in laid] in (["rppd", "rhigh"], ["rhigh", "rppd"])
    gap = place.resistor_span(laid[1])[0] - place.resistor_span(laid[0])[1]
    assert gap >= max(rules.rule("pSD.b"), rules.rule("EXTB.b")) - 1e-9
    print("two of one model abut, an rppd beside an rhigh keeps pSD.b and EXTB.b, in both orders")
    assert place.model_gap("rhigh", "rhigh") == 0 and place.model_gap("rppd", "rppd") == 0
    assert place.model_gap("rppd", "rhigh") == place.model_gap("rhigh", "rppd") == 0.31
    assert place.model_gap(None, "rppd") == 0


@pytest.mark.parametrize("groups", [(("XMN", "XRP"), ("XMP", "XRH")), (("XMN", "XRH"), ("XMP", "XRP"))],
                         ids=["rppd_first", "rhigh_first"])
def test_rppd_and_rhigh_of_two_groups_keep_their_implants_apart(groups):
    placement = place.place(place.read_schematic(CASES / "rppd_mixed.spice"), groups=groups)
    laid = sorted(placement.resistors, key=lambda item: item.x0)
    spans = [place.resistor_span(item) for item in laid]
    print(f"{[item.resistor.model for item in laid]}: implants {spans}")
    assert laid[0].resistor.model != laid[1].resistor.model
    assert spans[1][0] - spans[0][1] >= max(rules.rule("pSD.b"), rules.rule("EXTB.b")) - 1e-9


def test_rppd_heads_keep_rppd_c_exactly():
    placement = placed("rppd_upper")
    (item,) = placement.resistors
    spaces = [round(abs(x - end) - rules.rule("Cnt.a") / 2, 4)
              for (_, x, _), end in zip(item.heads(), (item.x0, item.x1))]
    print(f"head contacts {spaces} um from the SalBlock, Rppd.c {rules.rule('Rppd.c')} um (a minimum and a maximum)")
    assert spaces == [rules.rule("Rppd.c")] * 2


def test_two_lanes_case_places_each_resistor_by_its_body():
    placement = placed("two_lanes")
    lanes = {item.resistor.name: item for item in placement.resistors}
    for name, item in lanes.items():
        print(f"{name}: {item.lane} lane, body x {item.x0} to {item.x1}, y {item.y0} to {item.y1}")
    assert lanes["XRN"].lane == "lower" and (lanes["XRN"].y0, lanes["XRN"].y1) == (0.42, 0.92)
    assert lanes["XRP"].lane == "upper" and (lanes["XRP"].y0, lanes["XRP"].y1) == (1.77, 2.27)

    # the upper resistor stands beyond the PMOS, clear of it by the upper clearance, and stacked over the lower one
    low, high = place.resistor_span(lanes["XRP"])
    for finger in placement.rows["p"]:
        reach = max(finger.l / 2, place.pad_half()) + place.end_reach() + place.upper_clearance()
        assert finger.x + reach <= low + 1e-9 or high <= finger.x - reach + 1e-9
    lower = place.resistor_span(lanes["XRN"])
    assert low < lower[1] and high > lower[0]
    assert high <= placement.width - place.lane_side("upper") + 1e-9


def test_upper_lane_over_a_band_pad_is_refused():
    placement = placed("two_lanes")
    item = next(item for item in placement.resistors if item.lane == "upper")
    (pad,) = band_pads(placement)
    length = item.x1 - item.x0
    item.x0 = pad.x - length / 2
    item.x1 = item.x0 + length
    print(f"XRP moved over the pad of {pad.net} at x = {pad.x}")
    with pytest.raises(PlaceError, match=r"two_lanes.spice:6: two_lanes: XRP in the upper lane from .* lies over"):
        place.check_lanes(placement)


def test_upper_lane_faults_name_the_pad_and_the_pmos():
    placement = placed("two_lanes")
    item = next(item for item in placement.resistors if item.lane == "upper")
    (pad,) = band_pads(placement)
    blocked = place.upper_blocked(placement.rows, placement.pads, item.y0)
    print(blocked)
    assert any(what == f"the band pad of {pad.net}" for _, _, what in blocked)
    assert any(what == "XMP" for _, _, what in blocked)


def test_third_body_net_fails_with_file_line_and_resistor():
    print("a resistor on VRFN fits no lane")
    with pytest.raises(PlaceError, match=r"resistor_bulk.spice:4: resistor_bulk: XR has its bulk on VRFN"):
        place.read_schematic(ERRORS / "resistor_bulk.spice")


def test_groups_are_placed_left_to_right():
    schematic = place.read_schematic(CASES / "nand2.spice")
    names = [device.name for device in schematic.devices]
    first, second = tuple(names[::2]), tuple(names[1::2])
    placement = place.place(schematic, groups=(second, first))
    right = max(finger.x for row in placement.rows.values() for finger in row if finger.device.name in second)
    left = min(finger.x for row in placement.rows.values() for finger in row if finger.device.name in first)
    print(f"group {second} ends at {right}, group {first} starts at {left}")
    assert right < left


def test_group_faults_fail():
    schematic = place.read_schematic(CASES / "nand2.spice")
    first, second = (device.name for device in schematic.devices[:2])
    print("a group naming a device the schematic lacks, and a device in two groups")
    with pytest.raises(PlaceError, match="nand2: a group names XNOPE, which is no device of it"):
        place.place(schematic, groups=((first, "XNOPE"),))
    with pytest.raises(PlaceError, match=f"nand2: {first} is in two groups"):
        place.place(schematic, groups=((first,), (first, second)))


def test_quick_search_bounds_the_mux_pull_down():
    # stage 2 of the mux, 21 fingers on seven devices: one break, at the tail
    from blocksynth.cells.mcml import BS_MCML_MUX2
    schematic = BS_MCML_MUX2.schematic()
    part = place.split_groups(schematic, BS_MCML_MUX2.groups)[4]
    moves, breaks, visited = place.row_order(part, place.SEARCH_LIMIT)
    print(f"stage 2 pull-down: {breaks} breaks after {visited} steps")
    assert breaks <= 1


def band_poly_gaps(placement):
    """Gaps between the band poly of neighbouring fingers on different gate nets."""
    fingers = sorted((finger for row in placement.rows.values() for finger in row if finger.contact == "band"),
                     key=lambda finger: finger.x)
    gaps = []
    for left, right in zip(fingers, fingers[1:]):
        if left.gate != right.gate:
            reach = [max(place.pad_half(), finger.l / 2) for finger in (left, right)]
            gaps.append((left.device.name, right.device.name, round(right.x - left.x - sum(reach), 4)))
    return gaps


def test_long_gate_keeps_poly_space_in_the_band():
    # the 1 um gate of XC enters the band at its full length, wider than a pad
    placement = placed("long_gate")
    gaps = band_poly_gaps(placement)
    print(f"band poly gaps: {gaps}, Gat.b {rules.rule('Gat.b')}")
    assert gaps
    assert all(gap >= rules.rule("Gat.b") - 1e-9 for _, _, gap in gaps)


def test_mux_band_runs_keep_poly_space():
    from blocksynth.cells.mcml import BS_MCML_MUX2
    placement = place.place(BS_MCML_MUX2.schematic(), groups=BS_MCML_MUX2.groups)
    gaps = band_poly_gaps(placement)
    least = min(gaps, key=lambda item: item[2])
    print(f"least band poly gap in the mux: {least}")
    assert least[2] >= rules.rule("Gat.b") - 1e-9


def test_widest_finger_stays_whole_and_one_step_more_folds():
    # each row holds one device exactly at its widest finger and one a grid step wider
    limits = {row: place.widest(row) for row in ("n", "p")}
    print(f"widest fingers read from the template: {limits}, grid {rules.grid()}")
    schematic = place.read_schematic(CASES / "widest.spice")
    widths = {device.name: device.w for device in schematic.devices}
    assert widths["XP1"] == pytest.approx(limits["p"]) and widths["XN1"] == pytest.approx(limits["n"])
    assert widths["XP2"] == pytest.approx(limits["p"] + rules.grid())
    assert widths["XN2"] == pytest.approx(limits["n"] + rules.grid())

    placement = placed("widest")
    counts = {}
    for row in placement.rows.values():
        for finger in row:
            counts[finger.device.name] = counts.get(finger.device.name, 0) + 1
    print(f"fingers per device: {counts}")
    assert counts == {"XP1": 1, "XP2": 2, "XN1": 1, "XN2": 2}

    # the widest PMOS gate keeps pSD.i inside the template's pSD, and its end cap stops half of Gat.b
    # short of the VDD edge, so that a flipped row's end cap at the same x keeps Gat.b
    whole = next(finger for finger in placement.rows["p"] if finger.device.name == "XP1")
    enclosure = round(TEMPLATE.psd[1] - whole.y1, 4)
    cap = round(TEMPLATE.height - (whole.y1 + rules.rule("Gat.c")), 4)
    print(f"XP1's gate ends at y = {whole.y1}, {enclosure} um inside the pSD at {TEMPLATE.psd[1]}, "
          f"its end cap {cap} um short of the VDD edge")
    assert enclosure >= rules.rule("pSD.i") - 1e-9
    assert cap == pytest.approx(rules.rule("Gat.b") / 2)

    # the NMOS gate's end cap keeps the same half space from the VSS edge
    whole = next(finger for finger in placement.rows["n"] if finger.device.name == "XN1")
    cap = round(whole.y0 - rules.rule("Gat.c"), 4)
    print(f"XN1's end cap stops {cap} um above the VSS edge")
    assert cap >= rules.rule("Gat.b") / 2 - 1e-9


def test_outer_fingers_on_one_net_share_one_pad():
    # two VRFP loads side by side get one outer pad, so one poly bar joins both gates (design review P4)
    placement = placed("outer_same")
    outer = [pad for pad in placement.pads if pad.where == "outer"]
    print(f"outer pads: {[(pad.net, [finger.device.name for finger in pad.fingers]) for pad in outer]}")
    assert len(outer) == 1
    assert outer[0].net == "VRFP"
    assert sorted(finger.device.name for finger in outer[0].fingers) == ["XL1", "XL2"]


def test_outer_fingers_on_two_nets_never_share_a_pad():
    placement = placed("outer_two")
    outer = [pad for pad in placement.pads if pad.where == "outer"]
    print(f"outer pads: {[(pad.net, [finger.device.name for finger in pad.fingers]) for pad in outer]}")
    assert sorted(pad.net for pad in outer) == ["VRFN", "VRFP"]
    assert all(len({finger.gate for finger in pad.fingers}) == 1 for pad in outer)


def drawn_case(name):
    recipe = layout.Recipe(name, schematic_path=str(CASES / f"{name}.spice"))
    print(f"drawing {name}")
    drawing, cell = layout.build(recipe)
    active = db.Region(cell.shapes(drawing.layer(1, 0))).merged()
    contacts = db.Region(cell.shapes(drawing.layer(6, 0)))
    return layout.plan(recipe).placement, active, contacts


def dogbones(placement):
    """Each contacted strip with a finger beside it that its landing runs past."""
    found = []
    for item in placement.strips:
        landing = (item.y0, item.y1)
        short = [finger for finger in (item.left, item.right) if finger and not place.covers(finger, landing)]
        if item.contacted and short:
            found.append((item, short))
    return found


def test_dogbone_steps_gat_d_from_the_narrow_gate():
    placement, active, _ = drawn_case("dogbone")
    found = dogbones(placement)
    print(f"dogbone strips: {[(item.row, item.net) for item, _ in found]}")
    assert sorted((item.row, item.net) for item, _ in found) == [("n", "Y"), ("n", "nb"), ("p", "Y"), ("p", "pb")]
    for item, short in found:
        for finger in short:
            # probe the strip's active just past the narrow finger's outer end
            y = finger.y0 - 0.01 if finger.row == "n" else finger.y1 + 0.01
            probe = db.Region(db.Box(0, round(y * 1000), round(placement.width * 1000), round(y * 1000) + 2))
            pieces = [piece.bbox().to_dtype(0.001) for piece in (active & probe).each()]
            piece = next(piece for piece in pieces if piece.left <= item.x <= piece.right)
            if item.x > finger.x:
                gap = piece.left - (finger.x + finger.l / 2)
            else:
                gap = (finger.x - finger.l / 2) - piece.right
            print(f"{item.row} {item.net}: the dogbone steps {gap:.3f} um from {finger.device.name}'s gate")
            assert gap == pytest.approx(rules.rule("Gat.d"))


def test_dogbone_contacts_sit_cnt_c_inside_the_step():
    placement, active, contacts = drawn_case("dogbone")
    enclosure = round(rules.rule("Cnt.c") * 1000)
    tall = rules.rule("Cnt.a") + 2 * rules.rule("Cnt.c")
    for item, short in dogbones(placement):
        low, high = sorted((item.y0, item.y1))
        column = db.Region(db.Box(round((item.x - 0.01) * 1000), round(low * 1000),
                                  round((item.x + 0.01) * 1000), round(high * 1000)))
        own = contacts.interacting(column)
        outside = own.sized(enclosure) - active
        print(f"{item.row} {item.net}: {own.count()} contacts in a landing from {item.y0} to {item.y1}")
        assert own.count() >= 1 and outside.is_empty()
        assert item.y1 - item.y0 >= tall - 1e-9

        # the dogbone keeps the row's band-side edge and widens towards the rail
        edge = placement.rows[item.row][0].y1 if item.row == "n" else placement.rows[item.row][0].y0
        assert (item.y1 if item.row == "n" else item.y0) == pytest.approx(edge)
        for finger in short:
            step = finger.x + finger.l / 2 + rules.rule("Gat.d") if item.x > finger.x \
                else finger.x - finger.l / 2 - rules.rule("Gat.d")
            near = item.x - rules.rule("Cnt.a") / 2 if item.x > finger.x else item.x + rules.rule("Cnt.a") / 2
            print(f"  the contact stands {abs(near - step):.3f} um inside the step beside {finger.device.name}")
            assert abs(near - step) >= rules.rule("Cnt.c") - 1e-9


def test_dogbone_starts_one_grid_step_under_a_contact():
    # a device exactly Cnt.a plus twice Cnt.c wide holds its contact, one a grid step narrower does not
    tall = round(rules.rule("Cnt.a") + 2 * rules.rule("Cnt.c"), 4)
    placement, _, _ = drawn_case("dogbone_edge")
    for row in "np":
        whole, narrow = placement.rows[row]
        print(f"{row} row: {whole.device.name} {whole.w} um and {narrow.device.name} {narrow.w} um against {tall} um")
        assert whole.w == pytest.approx(tall) and narrow.w == pytest.approx(tall - rules.grid())
        beside = {finger.device.name: [] for finger in (whole, narrow)}
        for item in placement.strips:
            if item.row != row:
                continue
            for finger in (item.left, item.right):
                if finger is not None:
                    beside[finger.device.name].append(place.covers(finger, (item.y0, item.y1)))
        print(f"  strips that each device covers: {beside}")
        assert beside[whole.device.name] == [True, True]
        assert beside[narrow.device.name] == [False, False]


def test_mux_weak_paths_get_dogbones():
    from blocksynth.cells.mcml import BS_MCML_MUX2

    placement = place.place(BS_MCML_MUX2.schematic(), groups=BS_MCML_MUX2.groups)
    weak = {}
    for item in placement.strips:
        for finger in (item.left, item.right):
            if finger is not None and finger.w < rules.rule("Cnt.a") + 2 * rules.rule("Cnt.c"):
                weak.setdefault(finger.device.name, []).append(item.y1 - item.y0)
    print(f"landings beside the mux's narrow devices: {weak}")
    assert sorted(weak) == ["XMWN", "XMWP"]
    assert all(len(heights) == 2 for heights in weak.values())
    assert min(min(heights) for heights in weak.values()) >= rules.rule("Cnt.a") + 2 * rules.rule("Cnt.c") - 1e-9


def test_every_library_schematic_states_the_fingers_it_is_drawn_with():
    # a device folded into more fingers than its ng simulates as one wide finger, and the model's
    # narrow-width effect then parts the schematic from the extracted layout (design review F26)
    from blocksynth.cells.mcml import BS_MCML_BIAS
    from blocksynth.cells.mcml import RECIPES as MCML
    from blocksynth.cells.static import RECIPES as STATIC

    recipes = {**STATIC, **MCML, BS_MCML_BIAS.name: BS_MCML_BIAS}
    unstated = {name: place.unstated_folds(recipe.schematic()) for name, recipe in sorted(recipes.items())}
    print(f"{len(recipes)} cells read; unstated folds: {unstated}")
    assert all(not folds for folds in unstated.values())


@pytest.mark.parametrize("ng, folds", [(1, [("XMN", 1, 3)]), (3, []), (4, [])], ids=["unstated", "stated", "more"])
def test_an_unstated_fold_is_found(tmp_path, ng, folds):
    path = tmp_path / "wide.spice"
    path.write_text(f".subckt wide A Y VDD VSS\nXMN Y A VSS VSS sg13_lv_nmos w=2u l=1u ng={ng}\n"
                    "XMP Y A VDD VDD sg13_lv_pmos w=0.89u l=0.13u ng=1\n.ends wide\n")
    found = place.unstated_folds(place.read_schematic(path))
    print(f"a 2 um NMOS with ng={ng}: {found}")
    assert found == folds
