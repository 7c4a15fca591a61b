"""Placer and router for row cells."""

import math
from collections import deque
from dataclasses import dataclass, field

import klayout.db as db

from blocksynth import devices, rules
from blocksynth.template import LAYERS, TEMPLATE

DBU = 0.001
RAILS = ("VSS", "VDD")


class LayoutError(RuntimeError):
    pass


@dataclass(frozen=True)
class Placement:
    """A device in the n row or the p row, centred on x, with one net per Metal1 strip."""

    device: devices.Device
    x: float
    strips: tuple
    gate: str


@dataclass(frozen=True)
class GatePad:
    """A poly contact in the middle of the cell, joined to the gates of every finger in `fingers`."""

    net: str
    x: float
    fingers: tuple


@dataclass(frozen=True)
class Tie:
    """A substrate (VSS) or well (VDD) tie under its rail, across the cell."""

    net: str


@dataclass
class Recipe:
    name: str
    sites: int
    ports: tuple
    n_row: tuple = ()
    p_row: tuple = ()
    pads: tuple = ()
    ties: tuple = ()
    function: str = ""
    counterpart: str = ""
    logic: dict = field(default_factory=dict)
    role: str = "logic"
    footprint: str = ""

    @property
    def devices(self):
        return [placement.device for placement in self.n_row + self.p_row]

    @property
    def width(self):
        return TEMPLATE.width(self.sites)


@dataclass
class Terminal:
    net: str
    x: float
    y0: float
    y1: float
    width: float


@dataclass
class Drawn:
    """What the placer leaves for the router and the abstract."""

    layout: db.Layout
    cell: db.Cell
    terminals: list = field(default_factory=list)
    fingers: dict = field(default_factory=dict)


def um(value):
    return int(round(value / DBU))


def box(x0, y0, x1, y1):
    return db.Box(um(x0), um(y0), um(x1), um(y1))


def snap(value):
    grid = rules.grid()
    return round(round(value / grid) * grid, 4)


def snap_up(value):
    grid = rules.grid()
    return round(math.ceil(value / grid - 1e-6) * grid, 4)


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(box(x0, y0, x1, y1))


def contact_size():
    return rules.rule("Cnt.a")


def pad_size():
    return contact_size() + 2 * rules.rule("Cnt.d")


def pad_metal():
    """Metal1 over a gate contact, as tall as it may be between the two rows' strips."""
    half = contact_size() / 2 + rules.rule("M1.c1")
    middle = TEMPLATE.gate_contact_y
    low_track = max(track for track in TEMPLATE.tracks if track < middle)
    wire = rules.rule("M1.a") / 2
    return snap(min(middle - half, low_track - wire)), snap(middle + half), half


def strip_limits():
    """Highest n strip top and lowest p strip bottom that keep M1.b to the pad metal."""
    pad_low, pad_high, _ = pad_metal()
    space = rules.rule("M1.b")
    return snap(pad_low - space), snap(pad_high + space)


def place_device(canvas, drawn, placement, row, run_dir):
    device = placement.device
    source, top = devices.read(run_dir / f"{device.cell_name}.gds", device.cell_name)
    active = source.layer(*LAYERS["Activ"])
    poly = source.layer(*LAYERS["GatPoly"])
    contact = source.layer(*LAYERS["Cont"])
    metal = source.layer(*LAYERS["Metal1"])
    active_box = top.bbox_per_layer(active)
    if active_box.empty():
        raise LayoutError(f"{device.name} has no active")

    # fit the active between the well edge and the gate contact band
    strip_boxes = [shape.bbox() for shape in top.shapes(metal).each() if not shape.is_text()]
    if not strip_boxes:
        raise LayoutError(f"{device.name} has no Metal1 strips")
    n_top, p_bottom = strip_limits()
    inset_top = (active_box.top - max(item.top for item in strip_boxes)) * DBU
    inset_bottom = (min(item.bottom for item in strip_boxes) - active_box.bottom) * DBU
    height = active_box.height() * DBU
    if row == "n":
        top_edge = min(TEMPLATE.well_edge - rules.rule("NW.d"), n_top + inset_top)
        y_centre = snap(top_edge - height / 2)
    else:
        bottom_edge = max(TEMPLATE.well_edge + rules.rule("NW.c"), p_bottom - inset_bottom)
        y_centre = snap(bottom_edge + height / 2)
    dx = um(placement.x) - active_box.center().x
    dy = um(y_centre) - active_box.center().y
    move = db.Trans(db.Vector(dx, dy))

    # copy active, poly, contacts, metal and the thick-oxide marker; wells and implants are the template's
    oxide = source.layer(*LAYERS["ThickGateOx"])
    copied = (("Activ", active), ("GatPoly", poly), ("Cont", contact), ("Metal1", metal), ("ThickGateOx", oxide))
    for name, layer in copied:
        for shape in top.shapes(layer).each():
            if shape.is_text():
                continue
            canvas.cell.shapes(canvas.index[name]).insert(shape.polygon.transformed(move))

    # read strips and fingers in cell coordinates
    strips = sorted((shape.bbox().transformed(move) for shape in top.shapes(metal).each()
                     if not shape.is_text()), key=lambda item: item.left)
    fingers = sorted((shape.bbox().transformed(move) for shape in top.shapes(poly).each()
                      if not shape.is_text()), key=lambda item: item.left)
    if len(strips) != len(placement.strips):
        raise LayoutError(f"{device.name} has {len(strips)} strips, the recipe names {len(placement.strips)}")
    if len(fingers) != device.nf:
        raise LayoutError(f"{device.name} has {len(fingers)} gate fingers, expected {device.nf}")
    for strip, net in zip(strips, placement.strips):
        drawn.terminals.append(Terminal(net, strip.center().x * DBU, strip.bottom * DBU,
                                        strip.top * DBU, strip.width() * DBU))
    for index, finger in enumerate(fingers):
        drawn.fingers[(device.name, index)] = (finger, row, placement.gate)
    if row == "n" and active_box.transformed(move).top * DBU > TEMPLATE.gate_contact_low:
        raise LayoutError(f"{device.name} is too wide for the n row")


def draw_pad(canvas, drawn, pad):
    middle = TEMPLATE.gate_contact_y
    half_pad = pad_size() / 2
    half_contact = contact_size() / 2
    pad_low, pad_high, half_metal = pad_metal()

    # poly landing, contact and metal
    canvas.rect("GatPoly", pad.x - half_pad, middle - half_pad, pad.x + half_pad, middle + half_pad)
    canvas.rect("Cont", pad.x - half_contact, middle - half_contact, pad.x + half_contact, middle + half_contact)
    canvas.rect("Metal1", pad.x - half_metal, pad_low, pad.x + half_metal, pad_high)
    drawn.terminals.append(Terminal(pad.net, pad.x, pad_low, pad_high, 2 * half_metal))

    # run each finger to the landing and join them with a poly bar
    left = um(pad.x - half_pad)
    right = um(pad.x + half_pad)
    for key in pad.fingers:
        if key not in drawn.fingers:
            raise LayoutError(f"pad {pad.net} names a missing finger {key}")
        finger, row, gate = drawn.fingers[key]
        if gate != pad.net:
            raise LayoutError(f"finger {key} is on {gate}, the pad on {pad.net}")
        if row == "n":
            stub = db.Box(finger.left, finger.top, finger.right, um(middle + half_pad))
        else:
            stub = db.Box(finger.left, um(middle - half_pad), finger.right, finger.bottom)
        canvas.cell.shapes(canvas.index["GatPoly"]).insert(stub)
        left = min(left, finger.left)
        right = max(right, finger.right)
    canvas.cell.shapes(canvas.index["GatPoly"]).insert(
        db.Box(left, um(middle - half_pad), right, um(middle + half_pad)))


def psd_inset():
    """Space from a substrate tie's pSD to the cell's side, half of pSD.b, so that ties side by side
    or diagonally across a shared VSS rail never meet at a corner."""
    return snap_up(rules.rule("pSD.b") / 2)


def tie_inset(net):
    """Least distance from a tie's active to the cell's side."""
    # keep Act.b to an abutted cell's active, which keeps half of it too
    half_space = rules.rule("Act.b") / 2
    if net == "VSS":
        # the tie's own pSD, held back from the side, must enclose it
        return snap_up(max(half_space, psd_inset() + rules.rule("pSD.c1")))
    # the NWell ends at the side of a lone cell, and an abutted cell's pSD runs to its side
    return snap_up(max(half_space, rules.rule("NW.e"), rules.rule("pSD.d1")))


def draw_tie(canvas, tie, width):
    """Draw a tie beside its rail, wholly inside the cell, with a Metal1 tab to the rail."""
    contact = contact_size()
    space = rules.rule("Cnt.b")
    enclosure = rules.rule("Cnt.c")
    tall = contact + 2 * enclosure
    x0 = tie_inset(tie.net)
    x1 = snap(width - x0)
    if tie.net == "VSS":
        # keep Act.b to the mirrored tie of the row below
        low = snap(max(rules.rule("pSD.c1"), rules.rule("Act.b") / 2))
        high = low + tall
    else:
        # the mirrored row above reaches down with its pSD; keep the whole tie Cnt.g1 and pSD.d1 clear of it
        edge = TEMPLATE.height - (TEMPLATE.psd[1] - TEMPLATE.height)
        high = snap(edge - max(rules.rule("Cnt.g1"), rules.rule("pSD.d1")))
        low = high - tall
    canvas.rect("Activ", x0, low, x1, high)

    # contacts along the tie
    count = int((x1 - x0 - 2 * enclosure + space + 1e-6) // (contact + space))
    if count < 1:
        raise LayoutError(f"tie {tie.net} is too short for a contact")
    span = count * contact + (count - 1) * space
    start = snap((x0 + x1 - span) / 2)
    middle = (low + high) / 2
    for index in range(count):
        x = start + index * (contact + space)
        canvas.rect("Cont", x, middle - contact / 2, x + contact, middle + contact / 2)

    # tab to the rail
    cap = rules.rule("M1.c1")
    rail = 0.0 if tie.net == "VSS" else TEMPLATE.height
    canvas.rect("Metal1", start - cap, min(rail, middle - contact / 2 - cap),
                start + span + cap, max(rail, middle + contact / 2 + cap))

    # substrate ties take pSD from the row's edge, so that mirrored ties merge
    if tie.net == "VSS":
        inset = psd_inset()
        canvas.rect("pSD", inset, 0, width - inset, high + rules.rule("pSD.c1"))


class Router:
    """Maze router on the template's tracks, one Metal1 layer, one net at a time."""

    def __init__(self, recipe, terminals):
        self.width = recipe.width
        self.rows = [0.0] + TEMPLATE.tracks + [TEMPLATE.height]
        self.columns = sorted({round(terminal.x, 4) for terminal in terminals})
        self.wire = rules.rule("M1.a")
        self.owner = {}
        self.column_width = {}
        self.pieces = {"VSS": [], "VDD": []}
        for terminal in terminals:
            column = self.columns.index(round(terminal.x, 4))
            self.column_width[column] = max(self.column_width.get(column, self.wire), terminal.width)
            rows = self.covered(terminal)
            if not rows:
                raise LayoutError(f"terminal of {terminal.net} at x = {terminal.x} covers no track")
            for row in rows:
                self.claim((column, row), terminal.net)
            self.pieces.setdefault(terminal.net, []).append({(column, row) for row in rows})
        # start each rail net from its rail, so that every strip drops straight onto it
        for net, row in (("VSS", 0), ("VDD", len(self.rows) - 1)):
            rail = {(column, row) for column in range(len(self.columns))}
            for node in rail:
                self.claim(node, net)
            self.pieces[net].insert(0, rail)
        self.check_columns()

    def check_columns(self):
        space = rules.rule("M1.b")
        for left, right in zip(range(len(self.columns)), range(1, len(self.columns))):
            gap = (self.columns[right] - self.columns[left]
                   - self.column_width[left] / 2 - self.column_width[right] / 2)
            if gap < space - 1e-6:
                raise LayoutError(f"columns at {self.columns[left]} and {self.columns[right]} are closer than M1.b")

    def covered(self, terminal):
        half = self.wire / 2
        return [index for index, y in enumerate(self.rows)
                if terminal.y0 - 1e-6 <= y - half and y + half <= terminal.y1 + 1e-6]

    def claim(self, node, net):
        held = self.owner.get(node)
        if held is not None and held != net:
            raise LayoutError(f"{net} and {held} both need the node at {self.point(node)}")
        self.owner[node] = net

    def point(self, node):
        return self.columns[node[0]], self.rows[node[1]]

    def neighbours(self, node):
        column, row = node
        for step_column, step_row in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            other = (column + step_column, row + step_row)
            if 0 <= other[0] < len(self.columns) and 0 <= other[1] < len(self.rows):
                yield other

    def route(self, net):
        pieces = [piece for piece in self.pieces.get(net, []) if piece]
        if not pieces:
            raise LayoutError(f"net {net} has no terminal")
        tree = set(pieces[0])
        segments = []
        for piece in pieces[1:]:
            if tree & piece:
                tree |= piece
                continue
            path = self.search(tree, piece, net)
            if path is None:
                raise LayoutError(f"no route for {net}")
            segments.extend(zip(path, path[1:]))
            tree |= set(path) | piece
            for node in path:
                self.owner[node] = net
        return segments

    def search(self, sources, targets, net):
        previous = {node: None for node in sources}
        queue = deque(sorted(sources))
        while queue:
            node = queue.popleft()
            if node in targets:
                path = []
                while node is not None:
                    path.append(node)
                    node = previous[node]
                return path[::-1]
            for other in self.neighbours(node):
                if other in previous:
                    continue
                held = self.owner.get(other)
                if held is not None and held != net:
                    continue
                previous[other] = node
                queue.append(other)
        return None

    def draw(self, canvas, segments):
        half = self.wire / 2
        for first, second in segments:
            (x0, y0), (x1, y1) = self.point(first), self.point(second)
            if x0 == x1:
                column_half = self.column_width.get(first[0], self.wire) / 2
                canvas.rect("Metal1", x0 - column_half, min(y0, y1) - half,
                            x0 + column_half, max(y0, y1) + half)
            else:
                canvas.rect("Metal1", min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)


def draw_template(canvas, recipe):
    width = recipe.width
    half = TEMPLATE.rail_width / 2

    # rails, boundary and wells
    canvas.rect("Metal1", 0, -half, width, half)
    canvas.rect("Metal1", 0, TEMPLATE.height - half, width, TEMPLATE.height + half)
    canvas.rect("prBoundary", 0, 0, width, TEMPLATE.height)
    canvas.rect("NWell", 0, TEMPLATE.nwell[0], width, TEMPLATE.nwell[1])

    # a fill carries the logic cells' pSD band across the gap it fills
    if recipe.p_row or recipe.role == "fill":
        canvas.rect("pSD", 0, TEMPLATE.psd[0], width, TEMPLATE.psd[1])


def label_point(recipe, port):
    if port == "VSS":
        return db.Point(um(recipe.width / 2), 0)
    if port == "VDD":
        return db.Point(um(recipe.width / 2), um(TEMPLATE.height))
    for pad in recipe.pads:
        if pad.net == port:
            return db.Point(um(pad.x), um(TEMPLATE.gate_contact_y))
    for placement in recipe.n_row + recipe.p_row:
        if port in placement.strips:
            return None
    raise LayoutError(f"{recipe.name}: port {port} is on no pad or strip")


def build(recipe, run_dir):
    """Return the finished layout of one cell."""
    run_dir.mkdir(parents=True, exist_ok=True)
    paths = devices.generate(recipe.devices, run_dir / "devices") if recipe.devices else {}
    canvas = Canvas(recipe.name)
    drawn = Drawn(canvas.layout, canvas.cell)

    # place both rows, the gate pads and the ties
    draw_template(canvas, recipe)
    for placement in recipe.n_row:
        place_device(canvas, drawn, placement, "n", paths[placement.device.name].parent)
    for placement in recipe.p_row:
        place_device(canvas, drawn, placement, "p", paths[placement.device.name].parent)
    for pad in recipe.pads:
        draw_pad(canvas, drawn, pad)
    for tie in recipe.ties:
        draw_tie(canvas, tie, recipe.width)

    # route every net of the strips and pads
    if drawn.terminals:
        router = Router(recipe, drawn.terminals)
        nets = sorted({terminal.net for terminal in drawn.terminals})
        for net in nets + [rail for rail in RAILS if rail not in nets]:
            router.draw(canvas, router.route(net))
        anchors = {net: next(t for t in drawn.terminals if t.net == net) for net in nets}
    else:
        anchors = {}

    # label ports on their metal
    metal = db.Region(canvas.cell.begin_shapes_rec(canvas.index["Metal1"])).merged()
    for port in recipe.ports:
        probe = label_point(recipe, port)
        if probe is None:
            anchor = anchors[port]
            probe = db.Point(um(anchor.x), um((anchor.y0 + anchor.y1) / 2))
        pieces = [polygon for polygon in metal.each() if polygon.inside(probe)]
        if not pieces:
            raise LayoutError(f"{recipe.name}: no metal under port {port}")
        for polygon in pieces:
            canvas.cell.shapes(canvas.index["Metal1.pin"]).insert(polygon)
        canvas.cell.shapes(canvas.index["Metal1.text"]).insert(db.Text(port, db.Trans(probe.to_v())))

    # merge each drawing layer into clean polygons
    for name in ("Activ", "GatPoly", "Metal1", "pSD", "NWell"):
        index = canvas.index[name]
        region = db.Region(canvas.cell.shapes(index)).merged()
        canvas.cell.shapes(index).clear()
        canvas.cell.shapes(index).insert(region)
    return canvas.layout, canvas.cell
