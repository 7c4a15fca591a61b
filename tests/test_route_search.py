"""Search states, their pruning, and the shape bins."""

import pytest

from blocksynth.route import BEND_COST, EPSILON, Router, Shapes, Terminal, dominated, gap_filled, separation

FULL = (0.43, False, -1)


@pytest.mark.parametrize("extra, pruned", [(0.0, True), (0.01, True), (-0.01, False)],
                         ids=["equal", "dearer", "cheaper"])
def test_a_state_is_pruned_only_when_it_costs_no_less(extra, pruned):
    taken = [(1.0, "h", (0.3, False, 0))]
    print(f"state at {1.0 + extra:.2f} after one at 1.00: {'pruned' if pruned else 'kept'}")
    assert dominated(taken, 1.0 + extra, "h", (0.3, False, 0)) == pruned


@pytest.mark.parametrize("extra, pruned", [(BEND_COST, True), (BEND_COST - 0.01, False)], ids=["at_bend", "under_bend"])
def test_another_heading_is_pruned_only_past_a_bend(extra, pruned):
    taken = [(1.0, "h", FULL)]
    assert dominated(taken, 1.0 + extra, "v", FULL) == pruned
    # a state that came through a via owes no bend, so it prunes either heading at its own cost
    assert dominated([(1.0, "z", FULL)], 1.0, "v", FULL)


def test_a_shorter_run_never_prunes_a_longer_one():
    short, long = (0.12, False, 0), (0.30, False, 0)
    for first, second, pruned in ((long, short, True), (short, long, False)):
        print(f"run {second[0]} after run {first[0]} at the same cost: {'pruned' if pruned else 'kept'}")
        assert dominated([(1.0, "h", first)], 1.0, "h", second) == pruned
    # runs within the rounding of each other count as equal
    assert dominated([(1.0, "h", (0.3 - EPSILON / 2, False, 0))], 1.0, "h", (0.3, False, 0))


def test_a_straight_vertical_run_prunes_a_bent_one_only_where_it_needs_less():
    vertical, bent = (0.3, True, 0), (0.3, False, 0)
    for upright in (True, False):
        print(f"vertical runs need {'less' if upright else 'more'}: a bent run is "
              f"{'pruned' if upright else 'kept'}, a vertical one kept")
        assert dominated([(1.0, "v", vertical)], 1.0, "v", bent, upright) == upright
        assert not dominated([(1.0, "v", bent)], 1.0, "v", vertical, upright)


def test_runs_through_other_vias_or_bent_runs_do_not_prune():
    assert not dominated([(1.0, "h", (0.3, False, 1))], 1.0, "h", (0.3, False, 0))
    assert not dominated([(1.0, "v", (0.3, False, 0))], 1.0, "v", (0.3, True, 0))
    assert dominated([(1.0, "v", (0.3, True, 0))], 1.0, "v", (0.3, False, 0))
    # a full run allows every via, but a short run never prunes a full one
    assert dominated([(1.0, "h", FULL)], 1.0, "h", (0.3, True, 1))
    assert not dominated([(1.0, "h", (0.3, True, 1))], 1.0, "h", FULL)
    assert not dominated([], 0.0, "", FULL)


def test_close_shapes_reach_just_the_space():
    shapes = Shapes()
    shapes.add("A", (1.0, 1.0, 1.2, 1.2))
    shapes.add("B", (1.41, 1.0, 1.6, 1.2))
    found = {net for net, _ in shapes.close((0.6, 1.0, 0.79, 1.2), 0.21)}
    print(f"shapes within 0.21 um of a box 0.21 um left of A: {found}")
    assert found == {"A"}
    assert {net for net, _ in shapes.close((0.6, 1.0, 0.78, 1.2), 0.21)} == set()
    assert {net for net, _ in shapes.close((1.0, 1.0, 1.2, 1.2), 0.21)} == {"A", "B"}


def test_full_run_is_the_longest_need_of_each_layer():
    router = Router(4.8, [Terminal("A", 0.4, 0.4, 0.56, 1.0)], metal3=True)
    print(f"full runs by layer: {router.full_run}")
    assert router.upright
    assert router.full_run[0] == pytest.approx(max(*router.area_run[0], router.via_pitch[0]))
    assert router.full_run[1] == pytest.approx(max(*router.area_run[1], *router.via_pitch.values()))
    assert router.full_run[2] == pytest.approx(max(*router.area_run[2], router.via_pitch[1]))
    # past its full run a state allows every via off its layer
    for layer, via in ((0, 0), (1, 0), (1, 1), (2, 1)):
        for vertical in (False, True):
            for entered in (-1, 0, 1):
                assert router.via_allowed(layer, (router.full_run[layer], vertical, entered), via)



def notch_case():
    """Net A from a Metal2 piece down to a Metal1 strip 0.3 um to its right, with B's Metal1 under
    the piece and B's Metal2 beside it, so that the cheapest path takes Via1 at once, runs 0.3 um
    on Metal1 and turns down."""
    x = 2.04
    piece = Terminal("A", x - 0.145, 1.99, x + 0.145, 2.19, "Metal2")
    strip = Terminal("A", x + 0.22, 1.2, x + 0.38, 1.7)
    obstacles = [Terminal("B", 1.0, 1.7, 2.08, 1.8), Terminal("B", 2.4, 1.8, 3.0, 2.4, "Metal2")]
    return Router(6.0, [piece, strip], obstacles=obstacles)


def own_gaps(router, net):
    boxes = router.drawn[net]
    return [(first, second) for first in boxes for second in boxes
            if first < second and first[0] == second[0]
            and 0 < separation(first[1], second[1]) < router.space[first[0]] - EPSILON]


def test_a_path_leaves_no_gap_to_its_own_landing():
    router = notch_case()
    router.route("A")
    gaps = own_gaps(router, "A")
    print(f"A drawn as {router.drawn['A']}, gaps to its own shapes: {gaps}")
    assert not gaps


def test_a_negotiation_that_closes_also_mends():
    router = notch_case()
    wires = router.negotiate(["A"], rounds=1)
    print(f"A mended as {wires['A']}")
    assert wires["A"]


@pytest.mark.parametrize("run, gap", [(0.18, False), (0.24, True), (0.36, True), (0.42, False)],
                         ids=["touching", "just_past_touching", "just_under_space", "past_space"])
def test_a_bend_after_a_via1_is_refused_only_within_the_space_of_the_landing(run, gap):
    router = notch_case()
    column, row = router.columns.index(2.04), router.m1_rows.index(2.09)
    state = ((1, column, router.m2_rows.index(2.09)), "", FULL)
    previous = {state: None}
    following = ((0, column, row), "z", (0.0, True, 0))
    previous[following] = state
    state = following
    for step in range(1, round(run / 0.06) + 1):
        following = ((0, column + step, row), "h", (0.06 * step, False, 0))
        previous[following], state = state, following
    down = (0, state[0][1], router.m1_rows.index(1.68))
    refused = router.own_gap(state, down, previous, {})
    print(f"bend {run} um after the via: {'refused' if refused else 'taken'}")
    assert refused == gap


def test_a_gap_is_filled_only_in_line_and_wholly():
    first, second = (0.0, 0.0, 0.2, 0.2), (0.3, 0.0, 0.5, 0.2)
    assert gap_filled(first, second, [(0.1, 0.0, 0.4, 0.2)])
    assert not gap_filled(first, second, [(0.1, 0.0, 0.25, 0.2)])
    assert not gap_filled(first, second, [(0.1, 0.05, 0.4, 0.2)])
    assert not gap_filled(first, second, [])
    # boxes that meet only at a corner leave a gap that nothing fills
    assert not gap_filled(first, (0.3, 0.3, 0.5, 0.5), [(0.0, 0.0, 0.5, 0.5)])


def landing_case():
    """A Metal2 landing of net A over a Metal1 strip of A, so that a Via1 at once joins them."""
    x = 2.04
    landing = Terminal("A", x - 0.145, 1.16, x + 0.145, 1.36, "Metal2")
    strip = Terminal("A", x - 0.08, 0.40, x + 0.08, 1.40)
    router = Router(6.0, [landing, strip], metal3=True)
    source = (1, router.columns.index(x), router.m2_rows.index(1.26))
    target = (0, router.columns.index(x), router.m1_rows.index(1.26))
    return router, source, target


@pytest.mark.parametrize("run, at_once", [(None, True), ((0.0, True, 1), False)],
                         ids=["from_a_terminal", "from_a_via2_landing"])
def test_a_path_from_its_own_landing_runs_to_least_area_before_a_via(run, at_once):
    router, source, target = landing_case()
    if run is not None:
        router.tree_runs = {source: run}
    path = router.search("A", {source}, {target})
    layers = [node[0] for node in path]
    metal2 = [router.point(node) for node in path if node[0] == 1]
    print(f"start run {run}: path over layers {layers}, Metal2 nodes {metal2}")
    assert (len(path) == 2) == at_once
    # no step goes straight back to the node before, which would lengthen the run without metal
    assert all(path[index] != path[index + 2] for index in range(len(path) - 2))
    if not at_once:
        # the Metal2 run before the Via1 is at least the least-area run of a vertical run from a Via2
        xs, ys = [x for x, _ in metal2], [y for _, y in metal2]
        length = max(xs) - min(xs) + max(ys) - min(ys)
        assert length >= router.need(1, length == max(ys) - min(ys), 1, 0) - EPSILON


def test_route_keeps_the_runs_of_earlier_paths_only_while_its_net_is_routed():
    router, source, target = landing_case()
    router.route("A")
    print(f"after routing A: tree runs {router.tree_runs}")
    assert router.tree_runs == {}


def test_a_run_longer_than_the_recursion_limit_is_walked():
    import sys

    steps = sys.getrecursionlimit() + 500
    router = Router.__new__(Router)
    # a straight Metal2 run of unit steps along x, entered from Metal1 by a via at its start
    nodes = [(1, index, 0) for index in range(steps + 1)]
    states = [(node, "h") for node in nodes]
    previous = {states[0]: ((0, 0, 0), "z")}
    previous[((0, 0, 0), "z")] = None
    for before, state in zip(states, states[1:]):
        previous[state] = before

    def shapes_of(node, other):
        low, high = sorted((node[1], other[1]))
        return [("Metal2", (float(low), 0.0, float(high) + 0.2, 0.2))]

    router.shapes_of = shapes_of
    print(f"a run of {steps} steps on Metal2")
    run = router.own_run(states[-1], previous, {})
    assert run == [(0.0, 0.0, float(steps) + 0.2, 0.2)]

    # a bend starts a second box
    bent = ((1, steps, 1), "v")
    previous[bent] = states[-1]
    assert len(router.own_run(bent, previous, {})) == 2
