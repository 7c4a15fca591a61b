"""Metal3 routing, access points and negotiation."""

import pytest

from blocksynth import metal_cases, rules
from blocksynth.route import (HISTORY_STEP, NEIGHBOUR_NETS, RouteError, Router, Terminal, access_name, bridge, covered,
                              least_runs, union_area)
from blocksynth.template import TEMPLATE

WIDTH = 4.8


def strip(net, x, y0, y1, half=0.08):
    return Terminal(net, x - half, y0, x + half, y1)


def layers(router, net):
    return {layer for layer, _ in router.drawn.get(net, [])}


def test_via2_rows_reach_four_metal3_tracks():
    rows = TEMPLATE.via2_rows
    print(f"Via2 rows (Metal2, Metal3): {rows}")
    assert rows == [(0.85, 0.84), (1.26, 1.26), (1.68, 1.68), (2.09, 2.1)]

    # the Metal2 rows keep Mn.b to each other and to the bias tracks
    width, space = rules.rule("Mn.a"), rules.rule("Mn.b")
    metal2 = [row for row, _ in rows]
    assert all(high - low >= width + space - 1e-9 for low, high in zip(metal2, metal2[1:]))
    assert metal2[0] - width / 2 - (TEMPLATE.vrfn_y + TEMPLATE.bias_width / 2) >= space - 1e-9
    assert TEMPLATE.vrfp_y - TEMPLATE.bias_width / 2 - (metal2[-1] + width / 2) >= space - 1e-9


def test_least_runs_along_and_across():
    # a straight vertical run reaches the least area sooner, because its landings stick out sideways
    along_x, along_y = least_runs(rules.rule("Mn.d"), rules.rule("Mn.a"), (0.145, 0.1))
    print(f"least Metal2 run: {along_x:.3f} um along x, {along_y:.3f} um along y")
    assert along_x == pytest.approx(0.43)
    assert along_y == pytest.approx(0.34)


def test_via_rules_by_direction_and_via_layer():
    router = Router(WIDTH, [strip("A", 0.48, 0.40, 1.00)], metal3=True)
    # a vertical Metal2 run from Via1 to Via2 needs the area only; back down through Via1 also V1.a + V1.b
    assert router.via_allowed(1, (0.34, True, 0), 1)
    assert not router.via_allowed(1, (0.335, True, 0), 1)
    assert not router.via_allowed(1, (0.34, True, 0), 0)
    assert router.via_allowed(1, (0.41, True, 0), 0)
    # a bent or horizontal run needs the longer run, in both orders of the vias
    assert not router.via_allowed(1, (0.425, False, 0), 1)
    assert router.via_allowed(1, (0.43, False, 1), 0)
    # a path's start may take a via at once
    assert router.via_allowed(1, (0.0, True, -1), 1)


def test_metal3_passes_a_metal2_wall():
    # Metal1 and Metal2 are walled off between two pieces of A, so only Metal3 joins them
    wall1 = Terminal("B", 2.3, -0.2, 2.5, 3.2)
    wall2 = Terminal("B", 2.3, 0.3, 2.5, 2.6, "Metal2")
    terminals = [strip("A", 0.96, 0.40, 2.40), strip("A", 3.84, 0.40, 2.40)]
    router = Router(WIDTH, terminals, obstacles=[wall1, wall2], metal3=True)
    router.route("A")
    print(f"A uses {sorted(layers(router, 'A'))}")
    assert {"Metal3", "Via2"} <= layers(router, "A")
    assert all(box[1] > 0.3 and box[3] < TEMPLATE.height - 0.3 for layer, box in router.drawn["A"] if layer == "Metal3")


def test_metal3_jogs_between_its_tracks():
    # A's strips are walled apart on Metal1 and Metal2, and Metal3 is free on track 0.84 only at the left
    # and on 2.10 only at the right
    router = metal_cases.jog_router()
    router.route("A")
    router.finish()
    metal3 = [box for layer, box in router.drawn["A"] if layer == "Metal3"]
    jogs = [box for box in metal3 if box[3] - box[1] > TEMPLATE.track_pitch]
    print(f"A jogs on Metal3 at {jogs}")
    assert len(jogs) == 1
    jog = jogs[0]
    assert jog[2] - jog[0] == pytest.approx(rules.rule("Mn.a"))
    wall = next(terminal for terminal in metal_cases.jog_terminals()[1] if terminal.layer == "Metal2")
    assert wall.x0 < jog[0] and jog[2] < wall.x1
    assert all(box[1] >= rules.rule("Mn.b") / 2 and box[3] <= TEMPLATE.height - rules.rule("Mn.b") / 2 for box in metal3)


def outer_router():
    """A's strips walled apart on Metal1 and Metal2, with C's Metal3 over the four Via2 tracks
    between them, so that only an outer Metal3 track joins them."""
    wire = rules.rule("Mn.a") / 2
    tracks = [track for _, track in TEMPLATE.via2_rows]
    walls = [Terminal("B", 2.3, -0.2, 2.5, 3.2), Terminal("B", 2.3, 0.3, 2.5, 2.6, "Metal2"),
             Terminal("C", 1.6, tracks[0] - wire, 3.2, tracks[-1] + wire, "Metal3")]
    terminals = [strip("A", 0.96, 0.40, 2.40), strip("A", 3.84, 0.40, 2.40)]
    return Router(WIDTH, terminals, obstacles=walls, metal3=True)


def test_metal3_rows_include_the_outer_tracks():
    router = outer_router()
    print(f"Metal3 rows: {router.m3_rows}")
    assert router.m3_rows == TEMPLATE.tracks
    assert Router(WIDTH, [strip("A", 0.48, 0.40, 1.00)]).m3_rows == []


def test_walled_net_routes_over_an_outer_track():
    router = outer_router()
    router.route("A")
    router.finish()
    outer = (TEMPLATE.tracks[0], TEMPLATE.tracks[-1])
    runs = [box for layer, box in router.drawn["A"] if layer == "Metal3" and box[2] - box[0] > 1.6]
    print(f"A's Metal3 runs past C: {runs}")
    assert runs and all(round((box[1] + box[3]) / 2, 3) in outer for box in runs)
    assert all(box[1] >= rules.rule("Mn.b") / 2 and box[3] <= TEMPLATE.height - rules.rule("Mn.b") / 2
               for layer, box in router.drawn["A"] if layer == "Metal3")


def test_no_via2_on_an_outer_track():
    router = outer_router()
    router.route("A")
    rows = [row for row, _ in TEMPLATE.via2_rows]
    vias = [box for layer, box in router.drawn["A"] if layer == "Via2"]
    print(f"A's Via2 at y = {sorted({round((box[1] + box[3]) / 2, 3) for box in vias})}")
    assert vias and all(round((box[1] + box[3]) / 2, 3) in rows for box in vias)

    # an outer track has no step down, only along and to the next track
    for track in (TEMPLATE.tracks[0], TEMPLATE.tracks[-1]):
        row = router.m3_rows.index(track)
        for column in range(len(router.columns)):
            assert all(other[0] == 2 for other in router.neighbours((2, column, row)))


@pytest.mark.parametrize("edge", ["bottom", "top"])
def test_metal3_keeps_half_a_space_from_the_edges(edge):
    router = Router(WIDTH, [strip("A", 0.48, 0.40, 1.00)], metal3=True)
    half = rules.rule("Mn.b") / 2
    width = rules.rule("Mn.a")
    for inset, allowed in ((half, True), (round(half - rules.grid(), 3), False)):
        box = (2.0, inset, 2.0 + width, 1.0) if edge == "bottom" else (2.0, 2.0, 2.0 + width, TEMPLATE.height - inset)
        print(f"Metal3 {inset} um inside the {edge} edge: {'allowed' if allowed else 'refused'}")
        assert router.legal("A", [("Metal3", box)]) == allowed


def test_static_router_has_no_metal3():
    wall1 = Terminal("B", 2.3, -0.2, 2.5, 3.2)
    wall2 = Terminal("B", 2.3, 0.3, 2.5, 2.6, "Metal2")
    terminals = [strip("A", 0.96, 0.40, 2.40), strip("A", 3.84, 0.40, 2.40)]
    router = Router(WIDTH, terminals, obstacles=[wall1, wall2])
    print("without Metal3 the wall holds")
    with pytest.raises(RouteError):
        router.route("A")


def access_router(blocker=None):
    terminals = [strip("A", 2.40, 0.40, 1.00)]
    obstacles = [blocker] if blocker else []
    return Router(WIDTH, terminals, obstacles=obstacles, metal3=True, access=["A"])


def test_access_point_leaves_room_for_the_stack():
    router = access_router()
    router.route("A")
    x, y = router.points["A"]
    print(f"A is reached at ({x}, {y})")
    assert y in (1.26, 1.68)
    (_, stack) = router.stacks["A"]
    metal3 = [box for layer, box, owner, _ in stack if layer == "Metal3"][0]
    assert metal3[2] - metal3[0] == pytest.approx(rules.rule("Mn.d") / rules.rule("Mn.a"))


def test_access_point_avoids_other_metal3():
    # another net's Metal3 over both access tracks near A pushes the point out of its reach
    blocker = Terminal("B", 1.2, 1.16, 4.6, 1.78, "Metal3")
    router = access_router(blocker)
    router.route("A")
    x, y = router.points["A"]
    print(f"with Metal3 over both tracks from 1.2 um, A is reached at ({x}, {y})")
    assert x <= 1.2 - rules.rule("Mn.b") - rules.rule("Mn.d") / rules.rule("Mn.a") / 2 + 1e-9


def test_no_access_point_fails():
    blocker = Terminal("B", 0.0, 1.16, WIDTH, 1.78, "Metal3")
    router = access_router(blocker)
    print("Metal3 over both access tracks across the cell leaves A no access point")
    with pytest.raises(RouteError, match="no access point for A"):
        router.route("A")


def landing_price(wall):
    """The access price of a Metal1 node at x = 2.40 on track 1.68, beside another net's Metal2 wall."""
    router = access_router(wall)
    node = (0, router.columns.index(2.4), router.m1_rows.index(1.68))
    return router.access_price("A", node)


def test_access_landing_keeps_space_to_cell_metal2():
    # the stack's Metal2 landing ends Via1's long enclosure past x = 2.40
    space = rules.rule("Mn.b")
    edge = 2.4 + rules.rule("V1.a") / 2 + rules.rule("V1.c1")
    at = Terminal("B", round(edge + space, 3), 1.58, 4.0, 1.78, "Metal2")
    inside = Terminal("B", round(edge + space - rules.grid(), 3), 1.58, 4.0, 1.78, "Metal2")
    print(f"Metal2 of B from x = {at.x0} (Mn.b from the landing) and {inside.x0}")
    assert landing_price(at) == 0.0
    assert landing_price(inside) is None


def test_access_landing_is_as_tall_as_the_template_says():
    # the template spaces its Metal2 tracks for this landing, so a wire on the next track keeps Mn.b
    tracks = TEMPLATE.metal2_tracks
    router = access_router()
    node = (0, router.columns.index(2.4), router.m1_rows.index(tracks[2]))
    landing = next(box for layer, box, _, _ in router.stack_shapes("A", node) if layer == "Metal2")
    print(f"Metal2 landing on {tracks[2]}: {landing}")
    assert (landing[3] - landing[1]) / 2 == pytest.approx(TEMPLATE.landing_half)
    assert tracks[3] - rules.rule("Mn.a") / 2 - landing[3] >= rules.rule("Mn.b") - 1e-9


def test_jog_through_an_access_window_is_refused():
    router = access_router()
    router.route("A")
    x, y = router.points["A"]
    (_, stack) = router.stacks["A"]
    window = next(box for layer, box, _, _ in stack if layer == "Metal3")
    print(f"A is reached at ({x}, {y}), its block Metal3 at {window}")

    # a jog of B across the access track, through the window and just clear of it
    tracks = router.m3_rows
    low, high = tracks.index(y) - 1, tracks.index(y) + 1
    half = rules.rule("Mn.a") / 2
    clear = min(column for column, at in enumerate(router.columns)
                if at - half >= window[2] + rules.rule("Mn.b") - 1e-9)
    through = router.columns.index(x)
    for column, allowed in ((through, False), (clear - 1, False), (clear, True)):
        shapes = router.step_shapes((2, column, low), (2, column, low + 1)) + \
            router.step_shapes((2, column, low + 1), (2, column, high))
        print(f"B jogs at x = {router.columns[column]}: {'allowed' if allowed else 'refused'}")
        assert router.legal("B", shapes) == allowed


def test_access_name_is_its_own_net():
    assert access_name("A") == "(access A)"


def test_negotiation_separates_two_nets():
    # two nets whose cheapest paths share the Metal1 track are parted by negotiation
    terminals = [strip("A", 0.48, 0.40, 1.00), strip("A", 4.32, 0.40, 1.00),
                 strip("B", 0.96, 0.40, 1.00), strip("B", 3.84, 0.40, 1.00)]
    router = Router(WIDTH, terminals, metal3=True)
    router.negotiate(["A", "B"], rounds=6)
    print("A and B routed without crossing")
    assert not router.crossings()


def test_negotiation_fails_after_its_rounds():
    # B walls A in on every layer, so A must cross it and the rounds run out
    wall = [Terminal("B", 2.3, -0.2, 2.5, 3.2), Terminal("B", 2.3, 0.3, 2.5, 2.6, "Metal2"),
            Terminal("B", 1.0, 0.3, 3.8, 2.6, "Metal3")]
    terminals = [strip("A", 0.96, 0.40, 2.40), strip("A", 3.84, 0.40, 2.40)]
    router = Router(WIDTH, terminals, obstacles=wall, metal3=True)
    with pytest.raises(RouteError):
        router.negotiate(["A"], rounds=2)


def test_a_gap_no_mend_closes_is_routed_again():
    # the first finish fails as an unmendable gap over A's first strip would, the second passes
    terminals = [strip("A", 0.48, 0.40, 1.00), strip("A", 4.32, 0.40, 1.00),
                 strip("B", 0.96, 0.40, 1.00), strip("B", 3.84, 0.40, 1.00)]
    router = Router(WIDTH, terminals, metal3=True)
    finish = router.finish
    calls = []

    def failing_once():
        calls.append(len(calls))
        if len(calls) == 1:
            raise RouteError("A: no room to mend Metal1 at (0.400, 1.160)", "A", (0.40, 1.16, 0.60, 1.36))
        finish()

    router.finish = failing_once
    drawn = router.negotiate(["A", "B"], rounds=6)
    charged = [router.point(node) for node in router.history if len(node) == 3]
    print(f"finish ran {len(calls)} times; charged near the gap: {sorted(charged)[:4]}")
    assert len(calls) == 2 and set(drawn) == {"A", "B"}
    assert any(abs(x - 0.5) <= 1.0 and abs(y - 1.26) <= 1.0 for x, y in charged)


def test_a_gap_no_mend_closes_in_the_last_round_fails():
    terminals = [strip("A", 0.48, 0.40, 1.00), strip("A", 4.32, 0.40, 1.00)]
    router = Router(WIDTH, terminals, metal3=True)

    def failing():
        raise RouteError("A: no room to mend Metal1 at (0.400, 1.160)", "A", (0.40, 1.16, 0.60, 1.36))

    router.finish = failing
    with pytest.raises(RouteError, match="A still cross or stay unmended after 2 rounds"):
        router.negotiate(["A"], rounds=2)


def test_a_finish_error_without_a_place_stops_at_once():
    router = Router(WIDTH, [strip("A", 0.48, 0.40, 1.00), strip("A", 4.32, 0.40, 1.00)], metal3=True)

    def failing():
        raise RouteError("boxes stop under the space apart at a corner")

    router.finish = failing
    with pytest.raises(RouteError, match="at a corner"):
        router.negotiate(["A"], rounds=6)


def test_a_mend_goes_with_its_net_on_rip_up():
    space = rules.rule("Mn.b")
    router = mended([("A", "Metal3", (0.5, 1.58, 2.0, 1.78)), ("A", "Metal3", (2.0 + space - 0.01, 1.58, 3.5, 1.78))])
    assert len(router.drawn["A"]) == 3
    router.rip_up("A")
    left = {item[1] for item in router.shapes["Metal3"].close((0.5, 1.58, 3.5, 1.78), 0.0) if item[0] == "A"}
    print(f"Metal3 of A after the rip-up: {sorted(left)}")
    assert left == {(0.5, 1.58, 2.0, 1.78), (2.0 + space - 0.01, 1.58, 3.5, 1.78)}


def crossed_run(verticals):
    """A router after one round on A's Metal1 run along track 1.26, crossed by `verticals` nets.

    Each crossing net joins a strip below the track to one above it, both M1.b clear of A's wire,
    so that crossing A costs less in the first round than a Metal2 hop.
    """
    nets = ["A"] + [f"X{index}" for index in range(verticals)]
    columns = [1.44 * (index + 1) for index in range(verticals)]
    # end A's run a column past the last crossing, and never short of 7.20 um
    end = max(7.20, 1.44 * (verticals + 1))
    terminals = [strip("A", 0.48, 1.10, 1.42), strip("A", end, 1.10, 1.42)]
    for net, x in zip(nets[1:], columns):
        terminals += [strip(net, x, 0.40, 1.00), strip(net, x, 1.52, 2.40)]
    router = Router(end + 0.48, terminals, metal3=True)
    with pytest.raises(RouteError, match="still cross or stay unmended after 1 rounds"):
        router.negotiate(nets, rounds=1)
    return router, columns


@pytest.mark.parametrize("verticals, charged", [(NEIGHBOUR_NETS - 1, True), (NEIGHBOUR_NETS, False)],
                         ids=["at_the_limit", "one_past"])
def test_history_near_crossings_once_few_nets_cross(verticals, charged):
    router, columns = crossed_run(verticals)
    history = {(node[0], *(round(value, 4) for value in router.point(node))): value
               for node, value in router.history.items()}

    # count the crossing nets again, after the round's history is read
    crossing = router.crossings()
    print(f"{len(crossing)} nets cross after the first round: {', '.join(sorted(crossing))}")
    assert len(crossing) == verticals + 1

    # take A's node 0.48 um before each crossing, clear of every crossing net but within reach
    for x in columns:
        near = history.get((0, round(x - 0.48, 4), 1.26), 0.0)
        print(f"A at x = {x - 0.48:.2f} um, before the crossing at {x:.2f} um: history {near}")
        assert near == pytest.approx(HISTORY_STEP if charged else 0.0)


def mended(boxes, walls=()):
    """A router holding the given (net, layer, box) shapes as drawn wires, after its mend pass."""
    router = Router(WIDTH, [strip("A", 0.48, 0.40, 1.00)], obstacles=list(walls), metal3=True)
    for net, layer, box in boxes:
        router.shapes[layer].add(net, box)
        router.drawn.setdefault(net, []).append((layer, box))
    router.finish()
    return router


def area_of(router, net, layer):
    return union_area([box for kind, box in router.drawn[net] if kind == layer])


def test_union_area_counts_overlap_once():
    assert union_area([(0, 0, 1, 1), (0.5, 0, 1.5, 1)]) == pytest.approx(1.5)
    assert union_area([(0, 0, 1, 1), (2, 0, 3, 1)]) == pytest.approx(2.0)


def test_bridge_joins_boxes_in_line_and_refuses_a_corner():
    assert bridge((0, 1, 1, 1.2), (1.19, 1, 2, 1.2)) == (1, 1, 1.19, 1.2)
    assert bridge((1.19, 1, 2, 1.2), (0, 1, 1, 1.2)) == (1, 1, 1.19, 1.2)
    with pytest.raises(RouteError):
        bridge((0, 0, 1, 1), (1.1, 1.1, 2, 2))


def test_lone_landing_grows_to_least_area():
    # a Via1 and Via2 stacked on one node leave only their Metal2 landing, 0.29 by 0.2 um
    least = rules.rule("Mn.d")
    router = mended([("A", "Metal2", (2.255, 1.16, 2.545, 1.36))])
    print(f"Metal2 after the mend: {router.drawn['A']}")
    assert area_of(router, "A", "Metal2") >= least - 1e-9
    assert area_of(router, "A", "Metal2") < least + 0.2 * 0.02


def test_piece_at_least_area_is_left_alone_and_one_step_less_grows():
    at = mended([("A", "Metal2", (2.04, 1.16, 2.76, 1.36))])
    assert len(at.drawn["A"]) == 1
    below = mended([("A", "Metal2", (2.045, 1.16, 2.76, 1.36))])
    assert len(below.drawn["A"]) > 1
    assert area_of(below, "A", "Metal2") >= rules.rule("Mn.d") - 1e-9


def test_landing_with_no_room_to_grow_fails():
    # another net's Metal2 sits just past the space on both sides
    space = rules.rule("Mn.b")
    walls = [Terminal("B", 1.6, 1.16, 2.255 - space, 1.36, "Metal2"),
             Terminal("B", 2.545 + space, 1.16, 3.2, 1.36, "Metal2")]
    with pytest.raises(RouteError, match="least area"):
        mended([("A", "Metal2", (2.255, 1.16, 2.545, 1.36))], walls)


def test_gap_under_the_space_is_bridged_and_one_at_the_space_is_not():
    space = rules.rule("Mn.b")
    under = mended([("A", "Metal3", (0.5, 1.58, 2.0, 1.78)), ("A", "Metal3", (2.0 + space - 0.01, 1.58, 3.5, 1.78))])
    print(f"Metal3 after the mend: {under.drawn['A']}")
    assert area_of(under, "A", "Metal3") == pytest.approx(3.0 * 0.2)
    at = mended([("A", "Metal3", (0.5, 1.58, 2.0, 1.78)), ("A", "Metal3", (2.0 + space, 1.58, 3.5, 1.78))])
    assert len(at.drawn["A"]) == 2


def landing_pair(gap):
    """Two Via1 landings of A on one row, `gap` apart, the right one over the top of A's pad, as a
    Metal1 wire comes up off the pad and back down beside it."""
    pad = Terminal("A", 2.32, 1.18, 2.58, 1.60)
    left = (2.305 - gap - 0.29, 1.575, 2.305 - gap, 1.785)
    right = (2.305, 1.575, 2.595, 1.785)
    return pad, left, right


def pad_mended(gap, walls=()):
    pad, left, right = landing_pair(gap)
    router = Router(WIDTH, [pad], obstacles=list(walls), metal3=True)
    for box in (left, right):
        router.shapes["Metal1"].add("A", box)
        router.drawn.setdefault("A", []).append(("Metal1", box))
    router.finish()
    return router


def test_gap_beside_a_pad_is_filled_by_one_run_over_both_landings():
    # the bridge alone stops 0.015 um short of the pad, which the pairwise test calls a notch
    pad, left, right = landing_pair(0.17)
    router = pad_mended(0.17)
    print(f"Metal1 after the mend: {router.drawn['A']}")
    assert not router.legal("A", [("Metal1", bridge(left, right))])
    assert ("Metal1", (left[0], 1.575, right[2], 1.785)) in router.drawn["A"]
    assert area_of(router, "A", "Metal1") == pytest.approx((right[2] - left[0]) * 0.21)


@pytest.mark.parametrize("past, fails", [(0.0, False), (0.005, True)], ids=["at_the_space", "one_step_closer"])
def test_gap_beside_a_pad_with_another_net_above(past, fails):
    # another net's Metal1 over the gap, M1.b above the run's top, then one grid step closer
    space = rules.rule("M1.b")
    pad, left, right = landing_pair(0.17)
    wall = Terminal("B", left[2], 1.785 + space - past, right[0], 2.4)
    if fails:
        with pytest.raises(RouteError, match="no room to mend"):
            pad_mended(0.17, [wall])
    else:
        router = pad_mended(0.17, [wall])
        print(f"Metal1 after the mend: {router.drawn['A']}")
        assert ("Metal1", (left[0], 1.575, right[2], 1.785)) in router.drawn["A"]


def test_covered_needs_every_part_of_the_box():
    box = (1.0, 1.0, 1.4, 1.2)
    halves = [(0.8, 0.9, 1.2, 1.3), (1.2, 1.0, 1.5, 1.2)]
    print(f"{box} under {halves}: {covered(box, halves)}")
    assert covered(box, halves)
    # the same halves one grid step apart leave a sliver, in either order
    apart = [(0.8, 0.9, 1.2, 1.3), (1.205, 1.0, 1.5, 1.2)]
    assert not covered(box, apart) and not covered(box, apart[::-1])
    assert not covered(box, [(1.0, 1.0, 1.4, 1.195)])
    assert not covered(box, [])


def test_gap_filled_by_a_third_box_needs_no_bridge():
    # a Metal3 staircase: two jogs 0.04 um apart, joined by the run between them
    width = rules.rule("Mn.a")
    first = (2.0, 1.16, 2.0 + width, 1.78)
    run = (1.76, 1.58, 2.0 + width, 1.78)
    second = (1.76, 1.58, 1.96, 2.2)
    router = mended([("A", "Metal3", first), ("A", "Metal3", run), ("A", "Metal3", second)])
    print(f"Metal3 after the mend: {router.drawn['A']}")
    assert sorted(box for _, box in router.drawn["A"]) == sorted([first, run, second])


def test_history_charges_the_rows_within_a_wire():
    router = Router(WIDTH, [strip("A", 0.48, 0.40, 1.00)], metal3=True)
    rows = router.m1_rows
    track, beside = rows.index(0.84), rows.index(0.85)
    router.charge((0, 5, track))
    charged = sorted(router.point(node)[1] for node in router.history)
    print(f"a charge on Metal1 track 0.84 reaches rows {charged}")
    assert charged == [0.84, 0.85]
    assert all(value == pytest.approx(HISTORY_STEP) for value in router.history.values())

    # rows a whole wire or more apart stand on places of their own
    width = rules.rule("M1.a")
    for row, twins in enumerate(router.twins[0]):
        assert all(abs(rows[twin] - rows[row]) < width for twin in twins)
        assert all(abs(rows[other] - rows[row]) >= width - 1e-9 for other in range(len(rows)) if other not in twins)


@pytest.mark.parametrize("owner, legal", [("A", False), (access_name("A"), False), ("B", True)],
                         ids=["own_net", "own_access_stack", "other_net"])
def test_a_via_over_its_own_nets_via_is_no_crossing(owner, legal):
    # a Via1 wire of `owner`, and one of A that overlaps it by 0.07 um, as two vias once merged into 0.31 um
    router = Router(WIDTH, [strip("A", 0.48, 0.40, 1.00)], metal3=True)
    side = rules.rule("V1.a")
    router.shapes["Via1"].add(owner, (2.0, 0.755, 2.0 + side, 0.755 + side), wire=True)
    crossed = set()
    result = router.legal("A", [("Via1", (2.12, 0.755, 2.12 + side, 0.755 + side))], crossed)
    print(f"Via1 of A over a Via1 of {owner}: {'priced as a crossing' if result else 'refused'}")
    assert result == legal and crossed == ({owner} if legal else set())


@pytest.mark.parametrize("layer, rule", [("Via1", "V1.b"), ("Via2", "Vn.b")])
def test_cuts_of_two_nets_keep_a_step_past_the_least_space(layer, rule):
    # Magic's reading of the kit's via layers joins cuts at the least space into one contact
    router = Router(WIDTH, [strip("A", 0.48, 0.40, 1.00)], metal3=True)
    side = rules.rule("V1.a") if layer == "Via1" else rules.rule("Vn.a")
    router.shapes[layer].add("B", (2.0, 0.755, 2.0 + side, 0.755 + side))
    for gap, legal in ((rules.rule(rule), False), (rules.rule(rule) + rules.grid(), True)):
        x = 2.0 + side + gap
        result = router.legal("A", [(layer, (round(x, 4), 0.755, round(x + side, 4), 0.755 + side))])
        print(f"{layer} of A {gap:.3f} um from one of B: {'kept' if result else 'refused'}")
        assert result == legal
