"""Maze router for row cells."""

import heapq
import math
from dataclasses import dataclass

from blocksynth import rules
from blocksynth.template import TEMPLATE

EPSILON = 1e-6
BIN = 0.5

# cost of a via and of a length of Metal2, against the same length of Metal1
VIA_COST = 0.6
METAL2_COST = 1.5
BEND_COST = 0.2

# how far a path may stray beyond the span of the pieces it joins, in um
WINDOW = 3.0


class RouteError(RuntimeError):
    def __init__(self, message, net=None):
        super().__init__(message)
        self.net = net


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
    """Every drawn shape of one layer, binned along x."""

    def __init__(self):
        self.bins = {}

    def add(self, net, box):
        for index in range(int(math.floor(box[0] / BIN)) - 1, int(math.floor(box[2] / BIN)) + 2):
            self.bins.setdefault(index, []).append((net, box))

    def near(self, box, reach):
        seen = set()
        for index in range(int(math.floor((box[0] - reach) / BIN)), int(math.floor((box[2] + reach) / BIN)) + 1):
            for item in self.bins.get(index, ()):
                if id(item) not in seen:
                    seen.add(id(item))
                    yield item


class Router:
    """Grid maze router on Metal1 and Metal2 with Via1, keeping spacing to every shape of other nets.

    Metal1 runs on the template's tracks and on the strip and pad columns; Metal2 runs both ways
    between the bias tracks. A step is taken only where its wire, with its landings, keeps the
    layer's spacing from every shape of another net: strips, pads, rails and wires already drawn.
    """

    def __init__(self, width, terminals, pitch=None, obstacles=(), tracks=()):
        self.width = width
        self.m1_half = rules.rule("M1.a") / 2
        self.m2_half = rules.rule("Mn.a") / 2
        self.space = {"Metal1": rules.rule("M1.b"), "Metal2": rules.rule("Mn.b"), "Via1": rules.rule("V1.b")}
        self.via_half = rules.rule("V1.a") / 2
        self.via_m1 = (self.via_half + rules.rule("V1.c1"), self.via_half + rules.rule("V1.c"))
        # the kit's default deck states no Metal2 endcap over Via1; take Metal1's, as its maximal deck asks
        self.via_m2 = (self.via_half + rules.rule("V1.c1"), self.via_half + rules.rule("Mn.c"))
        # a run between a via up and the next via down keeps V1.b between the vias and the metal's least area
        via_pitch = rules.rule("V1.a") + rules.rule("V1.b")
        self.least_run = {0: max(via_pitch, rules.rule("M1.d") / (2 * self.via_m1[1]) - 2 * self.via_m1[0]),
                          1: max(via_pitch, rules.rule("Mn.d") / (2 * self.via_m2[1]) - 2 * self.via_m2[0])}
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
        self.m2_rows = sorted(set(TEMPLATE.metal2_tracks) | {round((track.y0 + track.y1) / 2, 4) for track in self.tracks})
        self.m1_rows = sorted({0.0, TEMPLATE.height, *TEMPLATE.tracks, *self.m2_rows})

        # fixed shapes, with the rails
        self.shapes = {layer: Shapes() for layer in ("Metal1", "Metal2", "Via1")}
        self.drawn = {}
        self.terminals = list(terminals)
        rails = [Terminal("VSS", 0, TEMPLATE.vss_rail[0], width, TEMPLATE.vss_rail[1]),
                 Terminal("VDD", 0, TEMPLATE.vdd_rail[0], width, TEMPLATE.vdd_rail[1])]
        for terminal in self.terminals + rails + list(obstacles) + self.tracks:
            self.shapes[terminal.layer].add(terminal.net, terminal.box)
        self.pieces = {}
        for terminal in rails + self.terminals + self.tracks:
            nodes = self.inside(terminal)
            if not nodes:
                raise RouteError(f"terminal of {terminal.net} at {terminal.box} covers no grid node")
            self.pieces.setdefault(terminal.net, []).append(nodes)

    # grid

    def inside(self, terminal):
        layer = 0 if terminal.layer == "Metal1" else 1
        rows = self.m1_rows if layer == 0 else self.m2_rows
        return {(layer, column, row)
                for column, x in enumerate(self.columns) if terminal.x0 - EPSILON <= x <= terminal.x1 + EPSILON
                for row, y in enumerate(rows) if terminal.y0 - EPSILON <= y <= terminal.y1 + EPSILON}

    def point(self, node):
        layer, column, row = node
        rows = self.m1_rows if layer == 0 else self.m2_rows
        return self.columns[column], rows[row]

    def neighbours(self, node):
        layer, column, row = node
        rows = self.m1_rows if layer == 0 else self.m2_rows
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

    def step_shapes(self, first, second):
        """The boxes that a step between two neighbouring nodes draws, by layer."""
        (x0, y0), (x1, y1) = self.point(first), self.point(second)
        if first[0] != second[0]:
            m1, m2 = self.via_m1, self.via_m2
            return [("Via1", (x0 - self.via_half, y0 - self.via_half, x0 + self.via_half, y0 + self.via_half)),
                    ("Metal1", (x0 - m1[0], y0 - m1[1], x0 + m1[0], y0 + m1[1]), "landing"),
                    ("Metal2", (x0 - m2[0], y0 - m2[1], x0 + m2[0], y0 + m2[1]), "landing")]
        layer = "Metal1" if first[0] == 0 else "Metal2"
        half = self.m1_half if first[0] == 0 else self.m2_half
        box = (min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
        return [(layer, box)]

    def legal(self, net, shapes):
        for layer, box, *kind in shapes:
            landing = kind == ["landing"]
            space = self.space[layer]
            if layer != "Via1":
                # keep half a space from the cell's sides for the neighbour's metal
                if box[0] < space / 2 - EPSILON or box[2] > self.width - space / 2 + EPSILON:
                    return False
            if layer == "Metal2" and (box[1] < self.m2_low - EPSILON or box[3] > self.m2_high + EPSILON):
                if not (landing and self.on_track(net, box)):
                    return False
            for other, fixed in self.shapes[layer].near(box, space):
                if other == net and layer != "Via1":
                    # a landing is drawn whole, so it may not stop short of its own net's shapes either
                    gap = separation(box, fixed)
                    if notch(box, fixed, space) or (landing and 0 < gap < space - EPSILON):
                        return False
                    # nor may a wire end half over one of them
                    if not landing and neck(box, fixed):
                        return False
                    continue
                if layer == "Via1" and fixed == box:
                    continue
                if separation(box, fixed) < space - EPSILON:
                    return False
        return True

    def on_track(self, net, box):
        return any(track.net == net and track.y0 - EPSILON <= box[1] and box[3] <= track.y1 + EPSILON
                   for track in self.tracks)

    def cost(self, first, second):
        (x0, y0), (x1, y1) = self.point(first), self.point(second)
        if first[0] != second[0]:
            return VIA_COST
        length = abs(x1 - x0) + abs(y1 - y0)
        return length * (METAL2_COST if first[0] == 1 else 1.0)

    # search

    def search(self, net, sources, targets):
        """Cheapest legal path from any source node to any target node, bends costing extra."""
        # search within the pieces' span and a margin, so that a search that fails fails fast
        xs = [self.columns[node[1]] for node in list(sources) + list(targets)]
        low, high = min(xs) - WINDOW, max(xs) + WINDOW
        start = [(node, "") for node in sorted(sources)]
        best = {state: 0.0 for state in start}
        previous = {state: None for state in start}
        queue = [(0.0, state) for state in start]
        heapq.heapify(queue)
        while queue:
            cost, state = heapq.heappop(queue)
            if cost > best.get(state, math.inf) + EPSILON:
                continue
            node, heading = state
            if node in targets:
                path = []
                while state is not None:
                    path.append(state[0])
                    state = previous[state]
                return path[::-1]
            for other in self.neighbours(node):
                if not low <= self.columns[other[1]] <= high:
                    continue
                turn = self.heading(node, other)
                total = cost + self.cost(node, other)
                if heading and turn != heading and "z" not in (turn, heading):
                    total += BEND_COST
                following = (other, turn)
                if total >= best.get(following, math.inf) - EPSILON:
                    continue
                if other[0] != node[0] and self.short_run(state, previous):
                    continue
                if not self.legal(net, self.step_shapes(node, other)):
                    continue
                best[following] = total
                previous[following] = state
                heapq.heappush(queue, (total, following))
        return None

    def short_run(self, state, previous):
        """Whether the run on this layer since the last via is too short for another via."""
        node = state[0]
        length = 0.0
        while True:
            before = previous.get(state)
            if before is None:
                return False
            if before[0][0] != node[0]:
                return length < self.least_run[node[0]] - EPSILON
            (x0, y0), (x1, y1) = self.point(before[0]), self.point(state[0])
            length += abs(x1 - x0) + abs(y1 - y0)
            state = before

    def heading(self, first, second):
        if first[0] != second[0]:
            return "z"
        return "h" if first[1] != second[1] else "v"

    def route(self, net):
        """Join every piece of a net to its first piece; return the steps taken."""
        pieces = [piece for piece in self.pieces.get(net, []) if piece]
        if not pieces:
            raise RouteError(f"net {net} has no terminal")
        tree = set(pieces[0])
        steps = []
        for piece in pieces[1:]:
            if tree & piece:
                tree |= piece
                continue
            path = self.search(net, tree, piece)
            if path is None:
                raise RouteError(f"no route for {net}", net)
            for first, second in zip(path, path[1:]):
                for layer, box, *_ in self.step_shapes(first, second):
                    self.shapes[layer].add(net, box)
                    self.drawn.setdefault(net, []).append((layer, box))
                steps.append((first, second))
            tree |= set(path) | piece
        return steps

    def route_all(self, nets):
        for net in nets:
            self.route(net)
        return self.drawn


def route_cell(width, terminals, tries=None, obstacles=(), tracks=()):
    """Route every net, retrying with a failing net moved to the front; return {net: [(layer, box)]}."""
    rails = ["VSS", "VDD"]
    signals = sorted({terminal.net for terminal in terminals} - set(rails),
                     key=lambda net: (-sum(terminal.net == net for terminal in terminals), net))
    order = signals + rails
    tries = tries or len(order) + 1
    failure = None
    for _ in range(tries):
        router = Router(width, terminals, obstacles=obstacles, tracks=tracks)
        try:
            return router.route_all(order)
        except RouteError as error:
            failure = error
            if error.net not in order or order[0] == error.net:
                break
            order = [error.net] + [other for other in order if other != error.net]
    raise RouteError(f"{failure} after {tries} orders")
