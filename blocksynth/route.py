"""Maze router for row cells."""

import heapq
import math
from dataclasses import dataclass

from blocksynth import rules
from blocksynth.template import TEMPLATE

EPSILON = 1e-6
BIN = 0.5

# cost of a via and of a length of Metal2 or Metal3, against the same length of Metal1
VIA_COST = 0.6
METAL2_COST = 1.5
METAL3_COST = 1.2
BEND_COST = 0.2

LAYERS = ("Metal1", "Metal2", "Metal3")
VIAS = ("Via1", "Via2")
VIA_LAYERS = (0, 1)

# Metal1 tracks where a block router reaches a pin through Via1, Via2 and Via3, past the bias tracks
ACCESS_ROWS = (1.26, 1.68)

# how far a path may stray beyond the span of the pieces it joins, in um
WINDOW = 3.0

# negotiated routing: rounds, the price of crossing another net's wire and its growth per round,
# and the history added where nets still overlap at the end of a round
ROUNDS = 100
PRESENT_START = 0.5
PRESENT_GROWTH = 1.25
HISTORY_STEP = 0.6

# once this few nets still cross, nets that pass within this reach of a crossing (um along x) gain
# history too, so that a net which blocks the way without crossing moves over
NEIGHBOUR_NETS = 10
NEIGHBOUR_REACH = 0.9


class RouteError(RuntimeError):
    def __init__(self, message, net=None, box=None):
        super().__init__(message)
        self.net = net
        self.box = box


@dataclass(frozen=True)
class Terminal:
    """A fixed shape of one net: a strip, pad or rail that the net must reach, or an obstacle."""

    net: str
    x0: float
    y0: float
    x1: float
    y1: float
    layer: str = "Metal1"

    @property
    def box(self):
        return (self.x0, self.y0, self.x1, self.y1)


def separation(first, second):
    """Euclidean distance between two boxes; negative or zero where they touch or overlap."""
    dx = max(second[0] - first[2], first[0] - second[2])
    dy = max(second[1] - first[3], first[1] - second[3])
    if dx <= 0 and dy <= 0:
        return max(dx, dy)
    return math.hypot(max(dx, 0.0), max(dy, 0.0))


def run(box):
    """'v' for a box taller than wide, 'h' for one wider than tall, '' for a square."""
    width, height = box[2] - box[0], box[3] - box[1]
    if abs(width - height) < EPSILON:
        return ""
    return "v" if height > width else "h"


def notch(first, second, space):
    """Whether two parallel runs of one net would leave a notch or a sliver.

    Runs closer than the space without touching leave a notch; runs that overlap side by side
    must nest across their width, or their offset leaves a step narrower than a wire.
    """
    kind = run(first)
    if not kind or kind != run(second):
        return False
    along = (1, 3) if kind == "v" else (0, 2)
    across = (0, 2) if kind == "v" else (1, 3)
    if min(first[along[1]], second[along[1]]) - max(first[along[0]], second[along[0]]) <= EPSILON:
        return False
    gap = max(second[across[0]] - first[across[1]], first[across[0]] - second[across[1]])
    if gap > EPSILON:
        return gap < space - EPSILON
    inside = first[across[0]] >= second[across[0]] - EPSILON and first[across[1]] <= second[across[1]] + EPSILON
    around = second[across[0]] >= first[across[0]] - EPSILON and second[across[1]] <= first[across[1]] + EPSILON
    return not (inside or around)


def neck(wire, fixed):
    """Whether a wire that meets a shape of its own net leaves a neck where it ends.

    A wire may lie across the shape within the shape's own width, or pass the shape's whole
    length; otherwise its end sticks out past the shape's edge and the corners come closer
    than a wire's width.
    """
    kind = run(wire)
    if not kind or separation(wire, fixed) > EPSILON:
        return False
    along = (0, 2) if kind == "h" else (1, 3)
    across = (1, 3) if kind == "h" else (0, 2)
    inside = wire[across[0]] >= fixed[across[0]] - EPSILON and wire[across[1]] <= fixed[across[1]] + EPSILON
    passes = wire[along[0]] <= fixed[along[0]] + EPSILON and wire[along[1]] >= fixed[along[1]] - EPSILON
    return not (inside or passes)


class Shapes:
    """Every drawn shape of one layer, binned along x; a wire may be marked as one that can be
    ripped up."""

    def __init__(self):
        self.bins = {}
        self.wires = {}

    def add(self, net, box, wire=False):
        item = (net, box)
        for index in range(int(math.floor(box[0] / BIN)) - 1, int(math.floor(box[2] / BIN)) + 2):
            self.bins.setdefault(index, []).append(item)
        if wire:
            self.wires[id(item)] = item

    def is_wire(self, item):
        return id(item) in self.wires

    def remove_wires(self, net):
        """Take every wire of one net out."""
        gone = {key for key, item in self.wires.items() if item[0] == net}
        if not gone:
            return
        for index, items in self.bins.items():
            self.bins[index] = [item for item in items if id(item) not in gone]
        for key in gone:
            del self.wires[key]

    def close(self, box, reach):
        """The shapes whose bounding box comes within the reach of a box, cheaper than `near` for a
        check that may see a shape twice: a shape that spans several bins comes once from each."""
        x0, y0, x1, y1 = box[0] - reach, box[1] - reach, box[2] + reach, box[3] + reach
        found = []
        for index in range(int(math.floor(x0 / BIN)), int(math.floor(x1 / BIN)) + 1):
            for item in self.bins.get(index, ()):
                fixed = item[1]
                if fixed[0] <= x1 and fixed[2] >= x0 and fixed[1] <= y1 and fixed[3] >= y0:
                    found.append(item)
        return found

    def near(self, box, reach):
        seen = set()
        for index in range(int(math.floor((box[0] - reach) / BIN)), int(math.floor((box[2] + reach) / BIN)) + 1):
            for item in self.bins.get(index, ()):
                if id(item) not in seen:
                    seen.add(id(item))
                    yield item


class Grid:
    """The routing grid of one cell and every shape drawn on it.

    Metal1 runs on the template's tracks and on the strip and pad columns, Metal2 both ways between
    the bias tracks, and Metal3, where a cell may use it, along every Metal3 track and vertically
    between them, with a Via2 only on the tracks that Via2 reaches. A step is taken only where its
    wire, with its landings, keeps the layer's spacing from every shape of another net: strips,
    pads, rails and wires already drawn.
    """

    def __init__(self, width, terminals, pitch=None, obstacles=(), tracks=(), metal3=False):
        self.width = width
        self.m1_half = rules.rule("M1.a") / 2
        self.m2_half = rules.rule("Mn.a") / 2
        # Magic reads the kit's Via1 and Via2 with a closing of 0.11 um (ihp-sg13g2-cifin.tech: grow 5, grow 105,
        # shrink 105), which joins cuts up to V1.b and Vn.b apart into one contact whatever their nets, so that
        # signoff's extraction shorts two nets whose cuts stand at the least space; keep one grid step more
        self.space = {"Metal1": rules.rule("M1.b"), "Metal2": rules.rule("Mn.b"), "Metal3": rules.rule("Mn.b"),
                      "Via1": rules.rule("V1.b") + rules.grid(), "Via2": rules.rule("Vn.b") + rules.grid()}
        self.via_half = rules.rule("V1.a") / 2
        self.via_m1 = (self.via_half + rules.rule("V1.c1"), self.via_half + rules.rule("V1.c"))
        # the kit's default deck states no Metal2 endcap over Via1; take Metal1's, as its maximal deck asks
        self.via_m2 = (self.via_half + rules.rule("V1.c1"), self.via_half + rules.rule("Mn.c"))
        # Via2 in Metal2 (Vn.c, Vn.c1) and in Metal3 (Mn.c, and the endcap that the maximal deck gives as Vn.c1)
        self.via2_half = rules.rule("Vn.a") / 2
        self.via2_m2 = (self.via2_half + rules.rule("Vn.c1"), self.via2_half + rules.rule("Vn.c"))
        self.via2_m3 = (self.via2_half + rules.rule("Vn.c1"), self.via2_half + rules.rule("Mn.c"))
        # a run between two vias keeps the metal's least area, which a straight vertical run between
        # landings reaches sooner than a horizontal one, and the via's own space where it goes back
        # through the same via layer
        self.via_pitch = {0: rules.rule("V1.a") + rules.rule("V1.b"), 1: rules.rule("Vn.a") + rules.rule("Vn.b")}
        self.area_run = {0: least_runs(rules.rule("M1.d"), rules.rule("M1.a"), self.via_m1),
                         1: least_runs(rules.rule("Mn.d"), rules.rule("Mn.a"), self.via_m2),
                         2: least_runs(rules.rule("Mn.d"), rules.rule("Mn.a"), self.via2_m3)}

        # past this run every via off the layer is allowed, so the search keeps one state for it
        self.full_run = {}
        for layer in range(len(LAYERS)):
            vias = [self.via_pitch[via] for via in VIA_LAYERS if via in (layer - 1, layer)]
            self.full_run[layer] = max(*self.area_run[layer], *vias)
        # a straight vertical run takes a via sooner on every layer of this kit, which the search's pruning uses
        self.upright = all(vertical <= horizontal + EPSILON for horizontal, vertical in self.area_run.values())
        self.m2_low = TEMPLATE.vrfn_y + self.m2_half + self.space["Metal2"]
        self.m2_high = TEMPLATE.vrfp_y - self.m2_half - self.space["Metal2"]

        # grid: strip and pad columns plus a fine regular grid, tracks plus the Metal2 tracks
        pitch = pitch or TEMPLATE.site_width / 8
        margin = self.space["Metal1"] / 2 + self.m1_half
        xs = {round(terminal.x0 / 2 + terminal.x1 / 2, 4) for terminal in terminals}
        count = int(math.floor(width / pitch))
        xs |= {round(index * pitch, 4) for index in range(count + 1)}
        self.columns = sorted(x for x in xs if margin - EPSILON <= x <= width - margin + EPSILON)
        # a bias track is reached only by a Via1 drop from Metal1, never along it
        self.tracks = list(tracks)
        bias_rows = {round((track.y0 + track.y1) / 2, 4) for track in self.tracks}

        # the Metal2 tracks lie on the Via2 rows, under the Metal3 tracks that Via2 reaches; the outer
        # Metal3 tracks lie over the bias tracks, where no Metal2 can take a Via2, and are reached by a jog
        self.via2_rows = dict(TEMPLATE.via2_rows) if metal3 else {}
        self.via2_below = {track: row for row, track in self.via2_rows.items()}
        self.m2_rows = sorted(set(TEMPLATE.metal2_tracks) | bias_rows)
        self.m1_rows = sorted({0.0, TEMPLATE.height, *TEMPLATE.tracks, *self.m2_rows})
        self.m3_rows = sorted(TEMPLATE.tracks) if metal3 else []
        self.rows = {0: self.m1_rows, 1: self.m2_rows, 2: self.m3_rows}
        widths = {0: 2 * self.m1_half, 1: 2 * self.m2_half, 2: 2 * self.m2_half}
        self.twins = {layer: [[other for other, y in enumerate(rows) if abs(y - at) < widths[layer] - EPSILON]
                              for at in rows] for layer, rows in self.rows.items()}

        # fixed shapes, with the rails
        self.shapes = {layer: Shapes() for layer in LAYERS + VIAS}
        self.drawn = {}
        # the run of a net's earlier paths at each of their nodes, while the net is routed
        self.tree_runs = {}
        self.path_runs = {}
        self.terminals = list(terminals)
        rails = [Terminal("VSS", 0, TEMPLATE.vss_rail[0], width, TEMPLATE.vss_rail[1]),
                 Terminal("VDD", 0, TEMPLATE.vdd_rail[0], width, TEMPLATE.vdd_rail[1])]
        for terminal in self.terminals + rails + list(obstacles) + self.tracks:
            self.shapes[terminal.layer].add(terminal.net, terminal.box)

        # the grid nodes of each net's fixed pieces
        self.pieces = {}
        for terminal in rails + self.terminals + self.tracks:
            nodes = self.inside(terminal)
            if not nodes:
                raise RouteError(f"terminal of {terminal.net} at {terminal.box} covers no grid node")
            self.pieces.setdefault(terminal.net, []).append(nodes)

    def inside(self, terminal):
        layer = LAYERS.index(terminal.layer)
        rows = self.rows[layer]
        return {(layer, column, row)
                for column, x in enumerate(self.columns) if terminal.x0 - EPSILON <= x <= terminal.x1 + EPSILON
                for row, y in enumerate(rows) if terminal.y0 - EPSILON <= y <= terminal.y1 + EPSILON}

    def point(self, node):
        layer, column, row = node
        return self.columns[column], self.rows[layer][row]

    def neighbours(self, node):
        layer, column, row = node
        rows = self.rows[layer]
        for step in (-1, 1):
            if 0 <= column + step < len(self.columns):
                yield (layer, column + step, row)
            if 0 <= row + step < len(rows):
                yield (layer, column, row + step)
        y = rows[row]
        if layer == 0 and y in self.m2_rows:
            yield (1, column, self.m2_rows.index(y))
        if layer == 1:
            yield (0, column, self.m1_rows.index(y))
            if y in self.via2_rows:
                yield (2, column, self.m3_rows.index(self.via2_rows[y]))
        if layer == 2 and y in self.via2_below:
            yield (1, column, self.m2_rows.index(self.via2_below[y]))

    def heading(self, first, second):
        if first[0] != second[0]:
            return "z"
        return "h" if first[1] != second[1] else "v"

    def cost(self, first, second):
        (x0, y0), (x1, y1) = self.point(first), self.point(second)
        if first[0] != second[0]:
            return VIA_COST
        length = abs(x1 - x0) + abs(y1 - y0)
        return length * (1.0, METAL2_COST, METAL3_COST)[first[0]]

    def step_shapes(self, first, second):
        """The boxes that a step between two neighbouring nodes draws, by layer."""
        (x0, y0), (x1, y1) = self.point(first), self.point(second)
        if first[0] != second[0]:
            lower, upper = sorted((first, second))
            x, y = self.point(lower)
            if lower[0] == 0:
                m1, m2 = self.via_m1, self.via_m2
                return [("Via1", (x - self.via_half, y - self.via_half, x + self.via_half, y + self.via_half)),
                        ("Metal1", (x - m1[0], y - m1[1], x + m1[0], y + m1[1]), "landing"),
                        ("Metal2", (x - m2[0], y - m2[1], x + m2[0], y + m2[1]), "landing")]

            # Via2 sits on its Metal2 row; its Metal3 landing reaches over the track's wire as well
            track = self.point(upper)[1]
            half, m2, m3 = self.via2_half, self.via2_m2, self.via2_m3
            return [("Via2", (x - half, y - half, x + half, y + half)),
                    ("Metal2", (x - m2[0], y - m2[1], x + m2[0], y + m2[1]), "landing"),
                    ("Metal3", (x - m3[0], min(y - m3[1], track - self.m2_half),
                                x + m3[0], max(y + m3[1], track + self.m2_half)), "landing")]
        layer = LAYERS[first[0]]
        half = self.m1_half if first[0] == 0 else self.m2_half
        box = (min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
        return [(layer, box)]

    def path_shapes(self, path):
        """The boxes of a path, with each straight run on one layer drawn as one box."""
        shapes = []
        run = None
        for first, second in zip(path, path[1:]):
            if first[0] != second[0]:
                if run:
                    shapes.append(run[1:])
                    run = None
                shapes += [(layer, box) for layer, box, *_ in self.step_shapes(first, second)]
                continue
            (layer, box), = self.step_shapes(first, second)
            heading = self.heading(first, second)
            if run and run[0] == heading:
                previous = run[2]
                run = (heading, layer, (min(previous[0], box[0]), min(previous[1], box[1]),
                                        max(previous[2], box[2]), max(previous[3], box[3])))
            else:
                if run:
                    shapes.append(run[1:])
                run = (heading, layer, box)
        if run:
            shapes.append(run[1:])
        return shapes

    def legal(self, net, shapes, crossed=None):
        """Whether the shapes keep every rule; with `crossed`, another net's wire is no bar but is
        added to that set."""
        for layer, box, *kind in shapes:
            landing = kind == ["landing"]
            space = self.space[layer]
            if layer not in VIAS:
                # keep half a space from the cell's sides for the neighbour's metal
                if box[0] < space / 2 - EPSILON or box[2] > self.width - space / 2 + EPSILON:
                    return False
            if layer == "Metal2" and (box[1] < self.m2_low - EPSILON or box[3] > self.m2_high + EPSILON):
                if not (landing and self.on_track(net, box)):
                    return False
            # keep Metal3 half a space inside the top and bottom edges, which a flipped row shares
            if layer == "Metal3" and (box[1] < space / 2 - EPSILON or box[3] > TEMPLATE.height - space / 2 + EPSILON):
                return False
            for item in self.shapes[layer].close(box, space):
                other, fixed = item
                if other == net and layer not in VIAS:
                    # a landing is drawn whole, so it may not stop short of its own net's shapes either
                    gap = separation(box, fixed)
                    if notch(box, fixed, space) or (landing and 0 < gap < space - EPSILON):
                        return False
                    # nor may a wire end half over one of them
                    if not landing and neck(box, fixed):
                        return False
                    continue
                if layer in VIAS and fixed == box:
                    continue
                if separation(box, fixed) < space - EPSILON:
                    # a via too near another of its own net, or of its access stack, is no crossing to price
                    own = layer in VIAS and net_of(other) == net_of(net)
                    if crossed is not None and self.shapes[layer].is_wire(item) and not own:
                        crossed.add(other)
                        continue
                    return False
        return True

    def on_track(self, net, box):
        return any(track.net == net and track.y0 - EPSILON <= box[1] and box[3] <= track.y1 + EPSILON
                   for track in self.tracks)


class Search:
    """Cheapest legal paths on the grid, with the via rules of each run."""

    def search(self, net, sources, targets, accept=None):
        """Cheapest legal path from any source node to any target node, bends costing extra.

        A state carries the run on its layer since the last via, up to the longest run that a via
        off the layer needs, so that a cheaper path with too short a run never hides one that may
        still take a via there. With `accept`, a target is taken only at the extra price that it
        gives, and never where it gives None.
        """
        # search within the pieces' span and a margin, so that a search that fails fails fast
        xs = [self.columns[node[1]] for node in list(sources) + list(targets)]
        low, high = min(xs) - WINDOW, max(xs) + WINDOW
        full = {layer: (length, False, -1) for layer, length in self.full_run.items()}
        # a node of the net's own earlier path starts with that path's run there, a terminal's with a full run
        start = [(node, "", self.tree_runs.get(node, full[node[0]])) for node in sorted(sources)]
        allowed = {}
        best = {state: 0.0 for state in start}
        previous = {state: None for state in start}

        # steer by the distance to the targets' box at the cheapest cost per um, which never overestimates
        points = [self.point(node) for node in targets]
        left, bottom = min(x for x, _ in points), min(y for _, y in points)
        right, top = max(x for x, _ in points), max(y for _, y in points)
        unit = min(1.0, METAL2_COST, METAL3_COST)

        def guess(node):
            x, y = self.point(node)
            return unit * (max(left - x, 0.0, x - right) + max(bottom - y, 0.0, y - top))

        queue = [(guess(state[0]), 0.0, state) for state in start]
        heapq.heapify(queue)
        pop, push = heapq.heappop, heapq.heappush
        expanded = {}
        runs = {}
        links, need, full_run = self.link_cache, self.via_need, self.full_run
        while queue:
            _, cost, state = pop(queue)
            if state[1] == "end":
                states = []
                state = previous[state]
                while state is not None:
                    states.append(state)
                    state = previous[state]
                states.reverse()
                # each stretch of the path between vias keeps the run that it reached at its end
                end = None
                for index in range(len(states) - 1, -1, -1):
                    node, _, run = states[index]
                    if end is None or states[index + 1][0][0] != node[0]:
                        end = run
                    self.path_runs.setdefault(node, end)
                return [state[0] for state in states]
            if cost > best[state] + EPSILON:
                continue
            node, heading, run = state
            labels = expanded.setdefault(node, [])
            if dominated(labels, cost, heading, run, self.upright):
                continue
            labels.append((cost, heading, run))
            if node in targets:
                extra = 0.0 if accept is None else accept(node, run)
                if extra is not None:
                    end = (node, "end", 0.0)
                    if cost + extra < best.get(end, math.inf) - EPSILON:
                        best[end] = cost + extra
                        previous[end] = state
                        push(queue, (cost + extra, cost + extra, end))
                    if accept is None:
                        continue
            layer = node[0]
            bends = heading in ("h", "v")
            steps = links.get(node) or self.links(node)
            # a step straight back draws no new metal, so it may not lengthen the run that a via needs
            came = previous[state][0] if previous[state] is not None else None
            for other, step, turn, length, via, x1, y1 in steps:
                if not low <= x1 <= high or other == came:
                    continue
                total = cost + step
                if bends and turn != heading and turn != "z":
                    total += BEND_COST
                if via is not None:
                    if run[0] < need[layer, run[1], run[2], via] - EPSILON:
                        continue
                    following = (other, turn, (0.0, True, via))
                else:
                    reach = run[0] + length
                    if reach >= full_run[layer] - EPSILON:
                        following = (other, turn, full[layer])
                    else:
                        following = (other, turn, (round(reach, 4), run[1] and turn == "v", run[2]))
                known = best.get(following, math.inf) - EPSILON
                if total >= known:
                    continue
                key = (node, other)
                price = allowed.get(key, False)
                if price is False:
                    price = allowed[key] = self.price(net, node, other)
                if price is None:
                    continue
                total += price
                if total >= known:
                    continue
                # a straight step only lengthens its stretch, so only a bend or a via can leave a gap
                if turn != heading and self.own_gap(state, other, previous, runs):
                    continue
                best[following] = total
                previous[following] = state
                push(queue, (total + unit * (max(left - x1, 0.0, x1 - right) + max(bottom - y1, 0.0, y1 - top)),
                             total, following))
        return None

    def own_gap(self, state, other, previous, runs):
        """Whether a step comes less than the space from the path's own run on its layer, back to the
        via that entered the layer, without touching it.

        Every step is checked against drawn shapes only, so a path could otherwise notch itself: a bend
        0.225 to 0.405 um after a Via1 leaves a gap between the landing, which is taller than the wire,
        and the wire that turns away, and no mend can fill it.
        """
        layer = LAYERS[state[0][0]]
        boxes = [box for kind, box, *_ in self.shapes_of(state[0], other) if kind == layer]
        run = self.own_run(state, previous, runs)
        space = self.space[layer]
        for new in boxes:
            for box in run:
                if 0 < separation(new, box) < space - EPSILON and not gap_filled(new, box, run + boxes):
                    return True
        return False

    def own_run(self, state, previous, runs):
        """The boxes of a path's run on its state's layer since the via that entered it, each straight
        stretch as one box, kept per search."""
        # walk back along the layer to a state whose run is known or that starts one, without recursion,
        # because a straight run may take more steps than Python's recursion limit
        chain = []
        while state not in runs:
            before = previous[state]
            if before is None:
                runs[state] = []
            elif before[0][0] != state[0][0]:
                layer = LAYERS[state[0][0]]
                runs[state] = [box for kind, box, *_ in self.shapes_of(before[0], state[0]) if kind == layer]
            else:
                chain.append((state, before))
                state = before

        # then extend the run forward, state by state
        for state, before in reversed(chain):
            (_, box), = self.shapes_of(before[0], state[0])
            run = list(runs[before])
            if run and before[1] == state[1]:
                run[-1] = hull(run[-1], box)
            else:
                run.append(box)
            runs[state] = run
        return runs[state]

    def shapes_of(self, node, other):
        shapes = self.step_cache.get((node, other))
        if shapes is None:
            shapes = self.step_cache[(node, other)] = self.step_shapes(node, other)
        return shapes

    def links(self, node):
        """Each neighbour of a node with the step's cost, heading, length, via layer and end point, kept
        once per router."""
        cached = self.link_cache.get(node)
        if cached is None:
            cached = []
            for other in self.neighbours(node):
                (x0, y0), (x1, y1) = self.point(node), self.point(other)
                via = min(node[0], other[0]) if other[0] != node[0] else None
                cached.append((other, self.cost(node, other), self.heading(node, other),
                               abs(x1 - x0) + abs(y1 - y0), via, x1, y1))
            self.link_cache[node] = cached
        return cached

    def price(self, net, node, other):
        """Extra cost of a step: None where it breaks a rule, otherwise the price of the wires of
        other nets that it crosses and the history of its node."""
        shapes = self.shapes_of(node, other)
        if self.present is None:
            return 0.0 if self.legal(net, shapes) else None
        crossed = set()
        if not self.legal(net, shapes, crossed):
            return None
        return self.present * len(crossed) + self.history.get(other, 0.0)

    def via_allowed(self, layer, run, via):
        """Whether a run on a layer since its last via may end in a via on the given via layer.

        `run` is the run's length, whether it went straight up or down, and the via layer it came
        in through (-1 for a path's start, which may take a via at once).
        """
        return run[0] >= self.need(layer, run[1], run[2], via) - EPSILON

    def need(self, layer, vertical, entered, via):
        """The least run before a via, by the run's layer and direction and the vias at either end."""
        if entered < 0:
            return 0.0
        need = self.area_run[layer][1 if vertical else 0]
        if entered == via:
            need = max(need, self.via_pitch[via])
        return need

    def route(self, net):
        """Join every piece of a net to its first piece; return the steps taken."""
        pieces = [piece for piece in self.pieces.get(net, []) if piece]
        if not pieces:
            raise RouteError(f"net {net} has no terminal")
        tree = set(pieces[0])
        steps = []
        # keep the run that each stretch of a path reached between its vias, so that a later path from
        # one of its nodes takes a via only where that metal reaches its least area, as a path from a
        # terminal may at once
        self.tree_runs = {}
        fixed = set().union(*pieces)
        for piece in pieces[1:]:
            if tree & piece:
                tree |= piece
                continue
            self.path_runs = {}
            path = self.search(net, tree, piece)
            if path is None:
                raise RouteError(f"no route for {net}", net)
            for node, run in self.path_runs.items():
                if node not in fixed and node not in self.tree_runs:
                    self.tree_runs[node] = run
            for layer, box in self.path_shapes(path):
                self.shapes[layer].add(net, box, wire=self.present is not None)
                self.drawn.setdefault(net, []).append((layer, box))
            steps += list(zip(path, path[1:]))
            tree |= set(path) | piece
        if net in self.access:
            steps += self.reach_access(net, tree)
        self.tree_runs = {}
        self.paths[net] = steps
        return steps

    def route_all(self, nets):
        for net in nets:
            self.route(net)
        return self.drawn


class Access:
    """Points where a block router's via stack reaches a pin of the cell."""

    def stack_shapes(self, net, node):
        """The via stack that a block router drops onto a pin at a node, as (layer, box, owner, drawn).

        On a Metal1 node the cell draws the Via1 landing, and the block draws the Metal2 landing,
        grown along Metal2's vertical tracks to its least area, and the Metal3 grown along its
        track. On a bias track the block drops a Via2 and grows its Metal3. The cell must clear
        every shape that it does not draw, and the block's Metal3 also clears the net's own
        Metal3, which the abstract shows as an obstruction.
        """
        x, y = self.point(node)
        along = rules.rule("Mn.d") / rules.rule("Mn.a") / 2
        block = access_name(net)
        metal3 = ("Metal3", (x - along, y - self.m2_half, x + along, y + self.m2_half), block, False)
        if node[0] == 1 and any(track.net == net for track in self.tracks):
            return [metal3]
        if node[0] == 1:
            m2 = self.via2_m2
            return [("Metal2", (x - m2[0], y - m2[1], x + m2[0], y + m2[1]), net, True), metal3]
        m1, m2 = self.via_m1, self.via_m2
        return [("Metal1", (x - m1[0], y - m1[1], x + m1[0], y + m1[1]), net, True),
                ("Metal2", (x - m2[0], y - m2[1], x + m2[0], y + m2[1]), net, False),
                ("Metal2", (x - self.m2_half, y - along, x + self.m2_half, y + along), net, False),
                metal3]

    def access_price(self, net, node, run=None):
        # the cell's own Metal2 under a Via2 needs its least area, as before any via
        if node[0] == 1 and run is not None and not self.via_allowed(1, run, 1):
            return None
        crossed = set() if self.present is not None else None
        for layer, box, owner, _ in self.stack_shapes(net, node):
            if not self.legal(owner, [(layer, box, "landing")], crossed):
                return None
        history = self.history.get(("access", net, node), 0.0)
        if not crossed:
            return history
        crossed.discard(net)
        return self.present * len(crossed) + history

    def reach_access(self, net, tree):
        """Take the net from its tree to the cheapest node where a block's via stack fits."""
        path = self.search(net, tree, self.access_nodes(net), accept=lambda node, run: self.access_price(net, node, run))
        if path is None:
            raise RouteError(f"no access point for {net}", net)
        for layer, box in self.path_shapes(path):
            self.shapes[layer].add(net, box, wire=self.present is not None)
            self.drawn.setdefault(net, []).append((layer, box))

        # draw the cell's part of the stack, and keep the block's part clear without drawing it
        stack = self.stack_shapes(net, path[-1])
        for layer, box, owner, drawn in stack:
            self.shapes[layer].add(owner, box, wire=self.present is not None or not drawn)
            if drawn:
                self.drawn.setdefault(net, []).append((layer, box))
        self.points[net] = self.point(path[-1])
        self.stacks[net] = (path[-1], stack)
        return list(zip(path, path[1:]))

    def access_nodes(self, net):
        """Metal1 and Metal2 nodes on the access rows, or a bias net's own track."""
        tracks = [track for track in self.tracks if track.net == net]
        if tracks:
            return set().union(*(self.inside(track) for track in tracks))
        nodes = set()
        for layer in (0, 1):
            rows = [self.rows[layer].index(y) for y in ACCESS_ROWS if y in self.rows[layer]]
            nodes |= {(layer, column, row) for column in range(len(self.columns)) for row in rows}
        return nodes


class Negotiation:
    """Routing by negotiation: nets may cross at a price that grows each round, until none cross."""

    def rip_up(self, net):
        for shapes in self.shapes.values():
            shapes.remove_wires(net)
            shapes.remove_wires(access_name(net))
        self.drawn.pop(net, None)
        self.paths.pop(net, None)
        self.points.pop(net, None)
        self.stacks.pop(net, None)

    def crossings(self):
        """Nets whose wires break spacing to another net's wire; the history of each crossing step grows,
        and once few nets cross, so does that of every step near a crossing."""
        nets = set()
        sites = []

        def crossed_by(owner, shapes):
            crossed = set()
            for layer, box, *_ in shapes:
                for item in self.shapes[layer].near(box, self.space[layer]):
                    if item[0] not in (owner, access_name(owner)) and self.shapes[layer].is_wire(item) \
                            and separation(box, item[1]) < self.space[layer] - EPSILON:
                        crossed.add(net_of(item[0]))
                        sites.append((box[0] - NEIGHBOUR_REACH, box[2] + NEIGHBOUR_REACH))
            return crossed

        for net, steps in self.paths.items():
            for node, other in steps:
                crossed = crossed_by(net, self.step_shapes(node, other))
                if crossed:
                    nets |= crossed | {net}
                    self.charge(other)

        for net, (node, stack) in self.stacks.items():
            crossed = set()
            for layer, box, owner, _ in stack:
                crossed |= crossed_by(owner, [(layer, box)])
            if crossed:
                nets |= crossed | {net}
                key = ("access", net, node)
                self.history[key] = self.history.get(key, 0.0) + HISTORY_STEP

        # charge the nets around the last few crossings
        if nets and len(nets) <= NEIGHBOUR_NETS:
            near = set()
            for steps in self.paths.values():
                for _, other in steps:
                    x = self.point(other)[0]
                    if any(low <= x <= high for low, high in sites):
                        near.add(other)
            for node in near:
                self.charge(node)
        return nets

    def charge(self, node):
        """Add history to a node and to every node of its column on a row less than a wire from it.

        Rows that close stand on one place, such as a Metal1 track and the Via1 row beside it, and a
        path that steps over to the other row would escape the history while it crosses as before,
        leaving runs side by side that no mend can join.
        """
        layer, column, row = node
        for twin in self.twins[layer][row]:
            key = (layer, column, twin)
            self.history[key] = self.history.get(key, 0.0) + HISTORY_STEP

    def negotiate(self, nets, rounds=None):
        """Route every net, letting wires of different nets cross at a price that grows each round,
        and route every net again until none cross."""
        rounds = rounds or ROUNDS
        self.present = PRESENT_START
        crossing = set()
        order = list(nets)
        for index in range(rounds):
            # route again every net, those that crossed ahead of the rest
            for net in order:
                self.rip_up(net)
                self.route(net)
            crossing = self.crossings()
            print(f"  round {index + 1}: {len(crossing)} nets cross"
                  + (f" ({', '.join(sorted(crossing))})" if 0 < len(crossing) <= 8 else ""), flush=True)
            if not crossing:
                try:
                    self.finish()
                    return self.drawn
                except RouteError as error:
                    if error.box is None:
                        raise
                    # leave a gap or piece that no mend can close to the next round, as a crossing
                    crossing = self.unmended(error)
                    print(f"  round {index + 1}: {error}; routing again", flush=True)
            order = [net for net in order if net in crossing] + [net for net in order if net not in crossing]
            self.present *= PRESENT_GROWTH
        raise RouteError(f"{', '.join(sorted(crossing))} still cross or stay unmended after {rounds} rounds",
                         sorted(crossing)[0])

    def unmended(self, error):
        """Charge every step within reach of a mend that failed, and return its net with the nets of
        those steps, which go first in the next round."""
        x0, y0, x1, y1 = error.box
        nets = {error.net}
        for net, steps in self.paths.items():
            for _, other in steps:
                x, y = self.point(other)
                if x0 - NEIGHBOUR_REACH <= x <= x1 + NEIGHBOUR_REACH and y0 - NEIGHBOUR_REACH <= y <= y1 + NEIGHBOUR_REACH:
                    self.charge(other)
                    nets.add(net)
        return nets


class Mend:
    """Gaps and small pieces closed after routing."""

    def finish(self):
        """Close each net's gaps under the layer's space, and grow each piece under its least area.

        Separate paths of one net may end in line a little under the space apart, and a via stack
        or a via on a node that an earlier path left may keep only its landing on a layer. Both
        are mended along the piece's own row or column, and a mend that would break a rule stops
        the cell.
        """
        least = {"Metal1": rules.rule("M1.d"), "Metal2": rules.rule("Mn.d"), "Metal3": rules.rule("Mn.d")}
        for net in sorted(self.drawn):
            for layer in LAYERS:
                # bridge boxes in line that stop under the space apart
                boxes = [box for kind, box in self.drawn[net] if kind == layer]
                for first in boxes:
                    for second in boxes:
                        gap = separation(first, second)
                        if first < second and 0 < gap < self.space[layer] - EPSILON:
                            # a gap that another box of the net fills already needs no bridge
                            joint = bridge(first, second)
                            if not covered(joint, [box for kind, box in self.drawn[net] if kind == layer]):
                                self.mend_gap(net, layer, joint, hull(first, second))

                # grow the pieces under the least area along their run
                # a strip, pad or bias track of the net gives a piece its area
                own = [terminal.box for terminal in self.terminals if terminal.net == net] if layer == "Metal1" else \
                    [track.box for track in self.tracks if track.net == net] if layer == "Metal2" else []
                boxes = [box for kind, box in self.drawn[net] if kind == layer]
                for piece in pieces(boxes, own):
                    if any(box in own for box in piece):
                        continue
                    area = union_area(piece)
                    if area < least[layer] - EPSILON:
                        self.mend(net, layer, *self.growth(net, layer, piece, least[layer] - area))

    def mend_gap(self, net, layer, joint, whole):
        """Fill a gap with the box between two boxes in line, or else with one run over both.

        Each box is judged against each shape of its net alone, so the bridge between two landings
        may seem to notch a pad that one of the landings overlaps; the run over both landings
        overlaps that pad as well and leaves no notch.
        """
        self.mend(net, layer, joint if self.legal(net, [(layer, joint)]) else whole)

    def mend(self, net, layer, *boxes):
        for box in boxes:
            if not self.legal(net, [(layer, box)]):
                raise RouteError(f"{net}: no room to mend {layer} at ({box[0]:.3f}, {box[1]:.3f})", net, box)
            # draw the mend as a wire of its net, so that a rip-up takes it with the rest
            self.shapes[layer].add(net, box, wire=True)
            self.drawn[net].append((layer, box))

    def growth(self, net, layer, piece, missing):
        """The least extension of a piece along its run that makes up the missing area, both ends
        first, then one end."""
        x0, y0, x1, y1 = (min(box[0] for box in piece), min(box[1] for box in piece),
                          max(box[2] for box in piece), max(box[3] for box in piece))
        step = rules.grid()
        if x1 - x0 >= y1 - y0 - EPSILON:
            length = math.ceil(missing / (y1 - y0) / step - EPSILON) * step
            half = math.ceil(length / 2 / step - EPSILON) * step
            choices = [[(x0 - half, y0, x0, y1), (x1, y0, x1 + half, y1)],
                       [(x1, y0, x1 + length, y1)], [(x0 - length, y0, x0, y1)]]
        else:
            length = math.ceil(missing / (x1 - x0) / step - EPSILON) * step
            half = math.ceil(length / 2 / step - EPSILON) * step
            choices = [[(x0, y0 - half, x1, y0), (x0, y1, x1, y1 + half)],
                       [(x0, y1, x1, y1 + length)], [(x0, y0 - length, x1, y0)]]
        for boxes in choices:
            boxes = [tuple(round(value, 4) for value in box) for box in boxes]
            if all(self.legal(net, [(layer, box)]) for box in boxes):
                return boxes
        raise RouteError(f"{net}: no room to grow {layer} at ({x0:.3f}, {y0:.3f}) to its least area", net,
                         (x0, y0, x1, y1))


class Router(Negotiation, Mend, Access, Search, Grid):
    """Grid maze router on Metal1 and Metal2 with Via1, and on Metal3 with Via2 where a cell may use
    it, keeping spacing to every shape of other nets."""

    def __init__(self, width, terminals, pitch=None, obstacles=(), tracks=(), metal3=False, access=()):
        super().__init__(width, terminals, pitch=pitch, obstacles=obstacles, tracks=tracks, metal3=metal3)
        self.link_cache = {}
        self.step_cache = {}
        self.via_need = {(layer, vertical, entered, via): self.need(layer, vertical, entered, via)
                         for layer in range(len(LAYERS)) for vertical in (False, True) for entered in (-1, 0, 1)
                         for via in VIA_LAYERS}

        # negotiated routing: the price of crossing another net's wire (None: never), and history
        self.present = None
        self.history = {}
        self.paths = {}

        # nets that need a point where a block router's via stack can reach them, and the points found
        self.access = set(access)
        self.points = {}
        self.stacks = {}


def dominated(labels, cost, heading, run, upright=True):
    """Whether a search state is no better than one already taken at its node: one that cost no
    more, counting the bend that its heading may still cost, and whose run allows every via that
    this run allows, now and after any further run. A straight vertical run counts as the longer
    only where it is `upright`, so that it needs no more run than a bent one."""
    for taken, turn, other in labels:
        margin = BEND_COST if turn in ("h", "v") and turn != heading else 0.0
        if taken + margin > cost + EPSILON:
            continue
        if other[2] < 0:
            return True
        if other[2] == run[2] and other[0] >= run[0] - EPSILON and (other[1] == run[1] or (upright and other[1])):
            return True
    return False


def bridge(first, second):
    """The box that joins two boxes in line across the gap between them."""
    if min(first[3], second[3]) - max(first[1], second[1]) > EPSILON:
        low, high = max(first[1], second[1]), min(first[3], second[3])
        left, right = sorted((first, second))
        return (left[2], low, right[0], high)
    if min(first[2], second[2]) - max(first[0], second[0]) > EPSILON:
        low, high = max(first[0], second[0]), min(first[2], second[2])
        under, over = sorted((first, second), key=lambda box: box[1])
        return (low, under[3], high, over[1])
    raise RouteError(f"boxes {first} and {second} stop under the space apart at a corner")


def gap_filled(first, second, boxes):
    """Whether boxes fill the gap between two boxes in line; a gap at a corner is never filled."""
    try:
        return covered(bridge(first, second), boxes)
    except RouteError:
        return False


def hull(first, second):
    """The least box over two boxes."""
    return (min(first[0], second[0]), min(first[1], second[1]), max(first[2], second[2]), max(first[3], second[3]))


def pieces(boxes, fixed=()):
    """Groups of boxes that touch, each with the fixed boxes it touches."""
    items = list(boxes) + list(fixed)
    groups = []
    seen = set()
    for start in range(len(items)):
        if start in seen:
            continue
        seen.add(start)
        group, todo = [], [start]
        while todo:
            index = todo.pop()
            group.append(items[index])
            for other in range(len(items)):
                if other not in seen and separation(items[index], items[other]) <= EPSILON:
                    seen.add(other)
                    todo.append(other)
        groups.append(group)
    return groups


def covered(box, boxes):
    """Whether a set of boxes covers the whole of a box."""
    clipped = [(max(other[0], box[0]), max(other[1], box[1]), min(other[2], box[2]), min(other[3], box[3]))
               for other in boxes]
    clipped = [other for other in clipped if other[2] - other[0] > EPSILON and other[3] - other[1] > EPSILON]
    width, height = box[2] - box[0], box[3] - box[1]
    return bool(clipped) and union_area(clipped) >= width * height - EPSILON * (width + height)


def union_area(boxes):
    """Area that a set of boxes covers."""
    xs = sorted({box[0] for box in boxes} | {box[2] for box in boxes})
    area = 0.0
    for left, right in zip(xs, xs[1:]):
        spans = sorted((box[1], box[3]) for box in boxes if box[0] <= left + EPSILON and box[2] >= right - EPSILON)
        covered, top = 0.0, None
        for low, high in spans:
            if top is None or low > top:
                covered += high - low
                top = high
            elif high > top:
                covered += high - top
                top = high
        area += covered * (right - left)
    return area


def least_runs(area, width, landing):
    """Least run between two via landings of half size `landing` that gives a layer its least area,
    along x and along y."""
    half_x, half_y = landing
    along_x = area / (2 * half_y) - 2 * half_x
    along_y = (area - 2 * (2 * half_x - width) * 2 * half_y) / width - 2 * half_y
    return max(along_x, 0.0), max(along_y, 0.0)


def access_name(net):
    """The name under which a net's block via stack is kept clear of the cell's own shapes."""
    return f"(access {net})"


def net_of(name):
    return name[len("(access "):-1] if name.startswith("(access ") else name


def net_order(terminals):
    """Signals with the most pieces first, then the rails."""
    rails = ["VSS", "VDD"]
    signals = sorted({terminal.net for terminal in terminals} - set(rails),
                     key=lambda net: (-sum(terminal.net == net for terminal in terminals), net))
    return signals + rails


def negotiate_cell(width, terminals, access, obstacles=(), tracks=()):
    """Route a cell on Metal1 to Metal3 by negotiation, with an access point for each net in `access`;
    return the wires and the points."""
    router = Router(width, terminals, obstacles=obstacles, tracks=tracks, metal3=True, access=access)
    wires = router.negotiate(net_order(terminals))
    return wires, dict(router.points)


def route_cell(width, terminals, tries=None, obstacles=(), tracks=(), metal3=False):
    """Route every net, retrying with a failing net moved to the front; return {net: [(layer, box)]}."""
    order = net_order(terminals)
    tries = tries or len(order) + 1
    failure = None
    for _ in range(tries):
        router = Router(width, terminals, obstacles=obstacles, tracks=tracks, metal3=metal3)
        try:
            return router.route_all(order)
        except RouteError as error:
            failure = error
            if error.net not in order or order[0] == error.net:
                break
            order = [error.net] + [other for other in order if other != error.net]
    raise RouteError(f"{failure} after {tries} orders")
