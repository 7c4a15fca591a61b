"""Row cell drawing."""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from blocksynth import place, route, rules
from blocksynth.rules import KIT
from blocksynth.template import LAYERS, TEMPLATE

DBU = 0.001
RAILS = ("VSS", "VDD")

# extra sites tried when a cell does not route at its least width
WIDEN_LIMIT = 3


class LayoutError(RuntimeError):
    pass


@dataclass(frozen=True)
class Tie:
    """A substrate (VSS) or well (VDD) tie under its rail, across the cell."""

    net: str


@dataclass
class Recipe:
    """What the schematic cannot say about a cell."""

    name: str
    function: str = ""
    counterpart: str = ""
    logic: dict = field(default_factory=dict)
    role: str = "logic"
    footprint: str = ""
    sites: int | None = None
    ties: tuple = ()
    groups: tuple = ()
    clear_rail_tracks: bool = False
    schematic_path: str = ""
    kit: str = KIT
    family: str = "static"
    # the ports the cell drives, where the schematic cannot tell: a current input reaches a drain
    outputs: tuple = ()

    @property
    def metal3(self):
        """SRMCML cells wire on Metal3 as well; static cells leave it to the block."""
        return self.family == "srmcml"

    @property
    def own_ties(self):
        """SRMCML cells carry their own substrate and well ties; static cells lean on bs_tap."""
        return self.family == "srmcml"

    def schematic(self):
        path = Path(self.schematic_path) if self.schematic_path else place.schematic_path(self.name)
        return place.read_schematic(path, self.kit)

    @property
    def ports(self):
        return self.schematic().ports

    @property
    def devices(self):
        return list(self.schematic().devices)

    @property
    def width(self):
        return plan(self).width


@dataclass
class Plan:
    """A placement that routes, with the wiring it needs and the points where a block reaches its pins."""

    placement: object
    width: float
    sites: int
    wires: dict
    terminals: list
    points: dict = field(default_factory=dict)


def um(value):
    return int(round(value / DBU))


def box(x0, y0, x1, y1):
    return db.Box(um(x0), um(y0), um(x1), um(y1))


def snap(value):
    return place.snap(value)


def snap_up(value):
    return place.snap_up(value)


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(box(x0, y0, x1, y1))


# strips and fingers

def finger_span(finger):
    return finger.y0, finger.y1


def strip_contacts(strip, placement, recipe):
    """Contacts of one strip, kept inside its landing (the narrower of its two actives, or its dogbone)
    and clear of pads and tracks.

    Returns the contacts' bottoms and the heights that the strip's Metal1 may span.
    """
    contact = rules.rule("Cnt.a")
    pitch = contact + rules.rule("Cnt.b")
    enclosure = rules.rule("Cnt.c")
    cap = rules.rule("M1.c1")
    space = rules.rule("M1.b")
    half_wire = rules.rule("M1.a") / 2

    # room for contacts in the row: clear of the band pads, and of the rail unless on it
    low, high = place.contact_zone(strip.row)
    rail = place.RAILS[strip.row]
    if strip.net == rail:
        if strip.row == "n":
            low = -TEMPLATE.height
            if recipe.clear_rail_tracks:
                high = min(high, TEMPLATE.tracks[2] - half_wire - space - cap)
        else:
            high = 2 * TEMPLATE.height
            if recipe.clear_rail_tracks:
                low = max(low, TEMPLATE.tracks[3] + half_wire + space + cap)

    # keep M1.b to an outer bias pad's landing beside the strip
    half_x, half_y = bias_landing()
    for pad in placement.pads:
        if pad.where != "outer" or pad.fingers[0].row != strip.row:
            continue
        if abs(pad.x - strip.x) < half_x + space + contact / 2 - 1e-9:
            if strip.row == "n":
                low = max(low, pad.y + half_y + space + cap)
            else:
                high = min(high, pad.y - half_y - space - cap)

    # then inside the landing
    first = max(low, strip.y0 + enclosure)
    last = min(high, strip.y1 - enclosure)
    length = last - first
    if length < contact - 1e-9:
        raise LayoutError(f"{recipe.name}: the {strip.net} strip at x = {strip.x} has no room for a contact")
    count = int((length - contact) / pitch + 1e-9) + 1
    span = count * contact + (count - 1) * rules.rule("Cnt.b")
    start = snap_up(first + (length - span) / 2)
    return [round(start + index * pitch, 4) for index in range(count)], (low, high)


def strip_metal(strip, bottoms, zone):
    """Metal1 over a strip's contacts, grown along the strip, inside its contact zone, to the least area."""
    contact = rules.rule("Cnt.a")
    cap = rules.rule("M1.c1")
    low = bottoms[0] - cap
    high = bottoms[-1] + contact + cap
    shortest = rules.rule("M1.d") / contact
    if high - low < shortest:
        grow = snap_up((shortest - (high - low)) / 2)
        limit_low, limit_high = zone[0] - cap, zone[1] + cap
        low, high = low - grow, high + grow
        if low < limit_low:
            high, low = high + (limit_low - low), limit_low
        if high > limit_high:
            low, high = low - (high - limit_high), limit_high
    return round(low, 4), round(high, 4)


def bias_landing():
    """Half width and half height of the Metal1 under a bias gate's contact and its Via1, long enough
    for the least Metal1 area."""
    via = rules.rule("V1.a") / 2
    half_y = snap_up(via + rules.rule("V1.c"))
    half_x = max(via + rules.rule("V1.c1"), rules.rule("M1.d") / (4 * half_y))
    return snap_up(half_x), half_y


def draw_actives(canvas, placement):
    """One rectangle per finger, cut back to Gat.d from a narrower neighbour's gate."""
    contact_reach = rules.rule("Cnt.a") / 2 + rules.rule("Cnt.c")
    strips = {}
    for strip in placement.strips:
        if strip.left is not None:
            strips[(id(strip.left), "right")] = strip
        if strip.right is not None:
            strips[(id(strip.right), "left")] = strip
    for fingers in placement.rows.values():
        for finger in fingers:
            bottom, top = finger_span(finger)
            edges = []
            for side, sign in (("left", -1), ("right", 1)):
                strip = strips[(id(finger), side)]
                other = strip.left if side == "left" else strip.right
                if not strip.contacted:
                    edges.append(other.x)
                    continue
                edge = strip.x + sign * contact_reach
                if other is not None and other.w < finger.w - 1e-9:
                    reach = place.poly_reach(other)
                    cut = other.x - sign * (reach + rules.rule("Gat.d"))
                    edge = max(edge, cut) if sign < 0 else min(edge, cut)
                edges.append(edge)
            canvas.rect("Activ", edges[0], bottom, edges[1], top)

    # widen each dogbone strip from Gat.d beyond the poly of a finger that does not cover it
    for strip in placement.strips:
        landing = (strip.y0, strip.y1)
        sides = (strip.left, strip.right)
        if not strip.contacted or all(place.covers(finger, landing) for finger in sides if finger is not None):
            continue
        edges = []
        for finger, sign in zip(sides, (-1, 1)):
            if finger is None or place.covers(finger, landing):
                edges.append(strip.x + sign * contact_reach)
            else:
                edges.append(finger.x - sign * (place.poly_reach(finger) + rules.rule("Gat.d")))
        canvas.rect("Activ", edges[0], strip.y0, edges[1], strip.y1)


def draw_gates(canvas, placement):
    extension = rules.rule("Gat.c")
    half_pad = place.pad_half()
    for fingers in placement.rows.values():
        for finger in fingers:
            bottom, top = finger_span(finger)
            low, high = bottom - extension, top + extension
            if finger.contact == "band":
                if finger.row == "n":
                    high = TEMPLATE.gate_contact_y + half_pad
                else:
                    low = TEMPLATE.gate_contact_y - half_pad
            elif finger.row == "n":
                low = place.bias_pad_y("n") - half_pad
            else:
                high = place.bias_pad_y("p") + half_pad
            canvas.rect("GatPoly", finger.x - finger.l / 2, low, finger.x + finger.l / 2, high)


def draw_pad(canvas, pad):
    """Poly landing, contact and Metal1 of one gate pad, with a poly bar to every finger."""
    half_pad = place.pad_half()
    half_contact = rules.rule("Cnt.a") / 2
    left = min([pad.x - half_pad] + [finger.x - finger.l / 2 for finger in pad.fingers])
    right = max([pad.x + half_pad] + [finger.x + finger.l / 2 for finger in pad.fingers])
    canvas.rect("GatPoly", left, pad.y - half_pad, right, pad.y + half_pad)
    canvas.rect("Cont", pad.x - half_contact, pad.y - half_contact, pad.x + half_contact, pad.y + half_contact)
    if pad.where == "band":
        low, high, half = place.pad_metal()
        canvas.rect("Metal1", pad.x - half, low, pad.x + half, high)
        return

    # a bias gate drops through Via1 onto its track
    half_x, half_y = bias_landing()
    via = rules.rule("V1.a") / 2
    canvas.rect("Metal1", pad.x - half_x, pad.y - half_y, pad.x + half_x, pad.y + half_y)
    canvas.rect("Via1", pad.x - via, pad.y - via, pad.x + via, pad.y + via)


BIAS_TRACKS = {"VRFN": TEMPLATE.vrfn_y, "VRFP": TEMPLATE.vrfp_y}


def bias_tracks(placement, width):
    """Metal2 bias tracks across the whole cell, one for each bias net that a pad drops onto or
    that is a port of the cell."""
    half = TEMPLATE.bias_width / 2
    tracks = []
    for net, y in BIAS_TRACKS.items():
        if net in placement.schematic.ports or any(pad.where == "outer" and pad.net == net for pad in placement.pads):
            tracks.append(route.Terminal(net, 0, round(y - half, 4), width, round(y + half, 4), "Metal2"))
    return tracks


def draw_bias_tracks(canvas, placement, width):
    for track in bias_tracks(placement, width):
        canvas.rect("Metal2", *track.box)


def resistor_landing():
    """Half width and half height of the Metal1 over a resistor head's contact, long enough for
    the least Metal1 area."""
    half_x = rules.rule("Cnt.a") / 2 + rules.rule("M1.c1")
    half_y = max(half_x, rules.rule("M1.d") / (4 * half_x))
    return snap_up(half_x), snap_up(half_y)


def head_landing(x, y):
    """Metal1 over a resistor head's contact, grown to hold the nearest track's wire whole, so that
    a wire on that track ends inside it."""
    half_x, half_y = resistor_landing()
    low, high = y - half_y, y + half_y
    track = min(TEMPLATE.tracks, key=lambda item: (abs(item - y), item))
    half_wire = rules.rule("M1.a") / 2
    low, high = min(low, track - half_wire), max(high, track + half_wire)

    # also hold a track wire that would pass under M1.b from the landing, because a wire of the
    # same net there would leave a notch
    space = rules.rule("M1.b")
    for other in TEMPLATE.tracks:
        if high < other - half_wire < high + space - 1e-9:
            high = other + half_wire
        if low - space + 1e-9 < other + half_wire < low:
            low = other - half_wire
    return round(x - half_x, 4), round(low, 4), round(x + half_x, 4), round(high, 4)


def draw_resistors(canvas, placement):
    """Body, heads, contacts, SalBlock, implants and EXTBlock of every laid resistor."""
    block = rules.rule("Sal.c")
    half = rules.rule("Cnt.a") / 2
    for item in placement.resistors:
        model = item.resistor.model
        head = place.head_length(model)
        implant = place.resistor_rule("implant", model)
        canvas.rect("PolyRes", item.x0, item.y0, item.x1, item.y1)
        canvas.rect("GatPoly", item.x0 - head, item.y0, item.x0, item.y1)
        canvas.rect("GatPoly", item.x1, item.y0, item.x1 + head, item.y1)
        canvas.rect("SalBlock", item.x0, item.y0 - block, item.x1, item.y1 + block)

        # draw the model's implants, nSD exactly over pSD for an rhigh
        low, high = place.resistor_span(item)
        for layer in place.RESISTOR_IMPLANTS[model] + ("EXTBlock",):
            canvas.rect(layer, low, item.y0 - implant, high, item.y1 + implant)
        canvas.rect("EXTBlock", item.x0, item.y0 - block, item.x1, item.y1 + block)
        for _, x, y in item.heads():
            canvas.rect("Cont", x - half, y - half, x + half, y + half)


# ties and template

def psd_inset():
    """Space from a substrate tie's pSD to the cell's side, half of pSD.b, so that ties side by side
    or diagonally across a shared VSS rail never meet at a corner."""
    return snap_up(rules.rule("pSD.b") / 2)


def psd_floor():
    return place.psd_floor()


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
    contact = rules.rule("Cnt.a")
    space = rules.rule("Cnt.b")
    enclosure = rules.rule("Cnt.c")
    tall = contact + 2 * enclosure
    x0 = tie_inset(tie.net)
    x1 = snap(width - x0)
    if tie.net == "VSS":
        # hold the tie's pSD half of pSD.b above the rail, so that a mirrored tap keeps pSD.b at any offset
        low = snap_up(max(psd_floor() + rules.rule("pSD.c1"), rules.rule("Act.b") / 2))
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

    # substrate ties carry their own pSD
    if tie.net == "VSS":
        inset = psd_inset()
        top = max(high + rules.rule("pSD.c1"), psd_floor() + rules.rule("pSD.k") / (width - 2 * inset))
        canvas.rect("pSD", inset, psd_floor(), width - inset, snap_up(top))


def tie_contact(tie):
    """Bottom of a tie column's contact, at the rail end of its active."""
    low, high = place.tie_span(tie.row)
    if tie.row == "n":
        return round(low + rules.rule("Cnt.c"), 4)
    return round(high - rules.rule("Cnt.c") - rules.rule("Cnt.a"), 4)


def tie_metal(tie):
    """Metal1 from a tie column's contact to its rail, one contact wide."""
    middle = (tie.x0 + tie.x1) / 2
    half = rules.rule("Cnt.a") / 2
    bottom = tie_contact(tie)
    if tie.row == "n":
        return round(middle - half, 4), 0.0, round(middle + half, 4), round(bottom + 2 * half + rules.rule("M1.c1"), 4)
    return round(middle - half, 4), round(bottom - rules.rule("M1.c1"), 4), round(middle + half, 4), TEMPLATE.height


def draw_column_ties(canvas, placement, width):
    """Active, contact and implant of each tie column; a well tie cuts the row's pSD from the well's
    edge past the cell's top, and to the cell's side where no PMOS stands between."""
    half = rules.rule("Cnt.a") / 2
    for tie in placement.ties:
        low, high = place.tie_span(tie.row)
        canvas.rect("Activ", tie.x0, low, tie.x1, high)
        middle = (tie.x0 + tie.x1) / 2
        bottom = tie_contact(tie)
        canvas.rect("Cont", middle - half, bottom, middle + half, bottom + 2 * half)
        if tie.row == "n":
            enclosure = rules.rule("pSD.c1")
            wide = tie.x1 - tie.x0 + 2 * enclosure
            top = snap_up(max(high + enclosure, psd_floor() + rules.rule("pSD.k") / wide))
            canvas.rect("pSD", tie.x0 - enclosure, psd_floor(), tie.x1 + enclosure, top)

    # cut the PMOS row's pSD around each well tie
    wells = [tie for tie in placement.ties if tie.row == "p"]
    if not wells:
        return
    boxes = place.active_boxes(placement, "p")
    space = rules.rule("pSD.d1")
    beyond = place.psd_overhang() + space
    holes = db.Region()
    for tie in wells:
        left = tie.x0 - space if any(item[2] < tie.x0 for item in boxes) else -beyond
        right = tie.x1 + space if any(item[0] > tie.x1 for item in boxes) else width + beyond
        holes.insert(box(left, TEMPLATE.psd[0], right, TEMPLATE.psd[1] + space))
    # keep each resistor's own implant, which a cut to the cell's side would take with the row's pSD
    for item in placement.resistors:
        implant = place.resistor_rule("implant", item.resistor.model)
        low, high = place.resistor_span(item)
        holes -= db.Region(box(low, item.y0 - implant, high, item.y1 + implant))
    index = canvas.index["pSD"]
    kept = db.Region(canvas.cell.shapes(index)) - holes
    canvas.cell.shapes(index).clear()
    canvas.cell.shapes(index).insert(kept)


def draw_template(canvas, recipe, width, has_p, upper=()):
    half = TEMPLATE.rail_width / 2

    # rails, boundary and wells
    canvas.rect("Metal1", 0, -half, width, half)
    canvas.rect("Metal1", 0, TEMPLATE.height - half, width, TEMPLATE.height + half)
    canvas.rect("prBoundary", 0, 0, width, TEMPLATE.height)
    well = place.nwell_overhang()
    canvas.rect("NWell", -well, TEMPLATE.nwell[0], width + well, TEMPLATE.nwell[1])

    # a fill carries the logic cells' pSD band across the gap it fills
    if has_p or recipe.role == "fill":
        implant = place.psd_overhang()
        if not upper:
            canvas.rect("pSD", -implant, TEMPLATE.psd[0], width + implant, TEMPLATE.psd[1])
            return
        for low, high in psd_pieces(-implant, width + implant, upper):
            canvas.rect("pSD", low, TEMPLATE.psd[0], high, TEMPLATE.psd[1])


def psd_pieces(left, right, upper):
    """The p row's pSD band cut back EXTB.c from every upper-lane resistor, less pieces under pSD.a."""
    cuts = sorted((low - rules.rule("EXTB.c"), high + rules.rule("EXTB.c"))
                  for low, high in (place.resistor_span(item) for item in upper))
    pieces = []
    start = left
    for low, high in cuts:
        if low > start:
            pieces.append((start, min(low, right)))
        start = max(start, high)
    if start < right:
        pieces.append((start, right))
    return [(round(low, 4), round(high, 4)) for low, high in pieces if high - low >= rules.rule("pSD.a") - 1e-9]


# pads

def slide_pads(placement, width):
    """Move each band pad along its net's poly, away from the columns where other nets cross the band.

    A pad's Metal1 and a Metal1 wire crossing the band need M1.b between them. Pads move only
    within the room their neighbours' poly leaves, left to right, and stay where they are when
    no position clears every crossing.
    """
    rows_of = {}
    for strip in placement.strips:
        if strip.contacted and strip.net not in RAILS:
            rows_of.setdefault(strip.net, set()).add(strip.row)
    crossings = sorted({strip.x for strip in placement.strips
                        if strip.contacted and len(rows_of.get(strip.net, ())) == 2})

    # a strip of a net with other strips or a resistor head may have to leave through the band too
    ends = {net for item in placement.resistors for net, _, _ in item.heads()}
    counts = {}
    for strip in placement.strips:
        if strip.contacted and strip.net not in RAILS:
            counts[strip.net] = counts.get(strip.net, 0) + 1
    exits = sorted({strip.x for strip in placement.strips
                    if strip.contacted and strip.net not in RAILS and (counts[strip.net] > 1 or strip.net in ends)})
    _, _, pad_half_metal = place.pad_metal()
    clear = pad_half_metal + rules.rule("M1.b") + rules.rule("M1.a") / 2
    half_pad = place.pad_half()
    space = rules.rule("Gat.b")
    step = rules.grid()

    # keep Gat.b to other nets' poly in the band, and to the cell's side
    fingers = [finger for row in placement.rows.values() for finger in row]
    placed = []
    for pad in sorted((item for item in placement.pads if item.where == "band"), key=lambda item: item.x):
        low = max(half_pad + space / 2, pad_half_metal + rules.rule("M1.b") / 2)
        high = width - low
        for finger in fingers:
            if finger.contact == "band" and finger.gate == pad.net:
                continue
            reach = finger.l / 2 + space + half_pad
            if finger.x < pad.x:
                low = max(low, finger.x + reach)
            else:
                high = min(high, finger.x - reach)
        for other in placed:
            right = max([other.x + half_pad] + [finger.x + finger.l / 2 for finger in other.fingers])
            low = max(low, right + space + half_pad)

        # and stay out from under the upper lane
        for item in placement.resistors:
            if item.lane != "upper":
                continue
            left, right = place.resistor_span(item)
            reach = place.lane_clearance() + half_pad
            if right <= pad.x + 1e-9:
                low = max(low, right + reach)
            else:
                high = min(high, left - reach)

        # take the position nearest the fingers that blocks the fewest crossings
        best = None
        count = int(round((high - low) / step)) + 1 if high >= low - 1e-9 else 0
        for index in range(count):
            x = round(low + index * step, 4)
            blocked = sum(abs(x - column) < clear - 1e-9 for column in crossings)
            closed = sum(abs(x - column) < clear - 1e-9 for column in exits)
            key = (blocked, closed, abs(x - pad.x), x)
            if best is None or key < best[0]:
                best = (key, x)
        if best is not None:
            pad.x = snap(best[1])
        placed.append(pad)


# plan and build

def terminals_of(placement, recipe):
    """Strips and pads as the router's terminals, with the contacts and Metal1 of each strip."""
    terminals = []
    contacts = []
    half = rules.rule("Cnt.a") / 2
    for strip in placement.strips:
        if not strip.contacted:
            continue
        bottoms, zone = strip_contacts(strip, placement, recipe)
        low, high = strip_metal(strip, bottoms, zone)
        terminals.append(route.Terminal(strip.net, strip.x - half, low, strip.x + half, high))
        contacts += [(strip.x, bottom) for bottom in bottoms]
    for pad in placement.pads:
        if pad.where == "band":
            low, high, half_x = place.pad_metal()
            terminals.append(route.Terminal(pad.net, pad.x - half_x, low, pad.x + half_x, high))
    for item in placement.resistors:
        for net, x, y in item.heads():
            terminals.append(route.Terminal(net, *head_landing(x, y)))
    for tie in placement.ties:
        terminals.append(route.Terminal(tie.net, *tie_metal(tie)))
    return terminals, contacts


def obstacles_of(placement, pin_keepouts=True):
    """Metal1 and Via1 of the bias pads, which the bias tracks join and the router must pass, and
    Metal2 kept off each input pin, so that a block router can drop a via onto it. A cell whose
    router finds its own access points needs no keepouts."""
    shapes = []
    ports = set(placement.schematic.ports) - set(RAILS)
    low, high, half = place.pad_metal()
    for pad in placement.pads:
        if pin_keepouts and pad.where == "band" and pad.net in ports:
            shapes.append(route.Terminal("(pin access)", pad.x - half, low, pad.x + half, high, "Metal2"))
    half_x, half_y = bias_landing()
    via = rules.rule("V1.a") / 2
    for pad in placement.pads:
        if pad.where == "outer":
            shapes.append(route.Terminal(pad.net, pad.x - half_x, pad.y - half_y, pad.x + half_x, pad.y + half_y))
            shapes.append(route.Terminal(pad.net, pad.x - via, pad.y - via, pad.x + via, pad.y + via, "Via1"))
    return shapes


def plan(recipe):
    """Place the cell at its least width and route it, widening by a site when it does not route."""
    key = (recipe.name, recipe.schematic_path, recipe.kit, recipe.sites, recipe.clear_rail_tracks, recipe.groups,
           recipe.family)
    if key in PLANS:
        return PLANS[key]
    schematic = recipe.schematic()
    if not schematic.devices:
        if recipe.sites is None:
            raise LayoutError(f"{recipe.name}: a cell with no device needs its sites in the recipe")
        result = Plan(None, TEMPLATE.width(recipe.sites), recipe.sites, {}, [])
        PLANS[key] = result
        return result
    # a schematic that the placer refuses stops here with its own message
    try:
        place.place(schematic, recipe.sites, groups=recipe.groups, ties=recipe.own_ties)
    except place.PlaceError as error:
        raise LayoutError(str(error)) from error
    if recipe.metal3:
        result = plan_metal3(recipe, schematic)
        PLANS[key] = result
        return result

    # at the least width that routes, keep the layout with the least Metal2, then the fewest vias;
    # try the content centred and at either side, pads slid and at their fingers, then spread the
    # band runs apart
    failure = None
    tried = []
    for spread in SPREADS:
        least = place.place(schematic, recipe.sites, spread=spread, groups=recipe.groups).sites
        last = least if recipe.sites is not None else least + WIDEN_LIMIT
        for sites in range(least, last + 1):
            routed = []
            for align in ALIGNMENTS:
                for slide in (True, False):
                    placement = place.place(schematic, sites, align=align, spread=spread, groups=recipe.groups)
                    if slide:
                        slide_pads(placement, placement.width)
                    try:
                        terminals, _ = terminals_of(placement, recipe)
                        wires = route.route_cell(placement.width, terminals, obstacles=obstacles_of(placement),
                                                 tracks=bias_tracks(placement, placement.width))
                    except route.RouteError as error:
                        failure = error
                        continue
                    routed.append((wiring_cost(wires), len(routed), Plan(placement, placement.width, sites, wires, terminals)))
            tried.append(sites)
            if routed:
                result = min(routed, key=lambda item: item[:2])[2]
                PLANS[key] = result
                return result
    raise LayoutError(f"{recipe.name}: {failure}, at {min(tried)} to {max(tried)} sites")


def plan_metal3(recipe, schematic):
    """Place an SRMCML cell at its least width, content centred, and route it on Metal1 to Metal3
    by negotiation, which also finds each signal pin's access point. One placement is tried,
    because a negotiation takes minutes."""
    access = [port for port in schematic.ports if port not in RAILS]
    placement = place.place(schematic, recipe.sites, groups=recipe.groups, ties=recipe.own_ties)
    slide_pads(placement, placement.width)
    terminals, _ = terminals_of(placement, recipe)
    print(f"{recipe.name}: routing {placement.sites} sites by negotiation", flush=True)
    try:
        wires, points = route.negotiate_cell(placement.width, terminals, access,
                                             obstacles=obstacles_of(placement, pin_keepouts=False),
                                             tracks=bias_tracks(placement, placement.width))
    except route.RouteError as error:
        raise LayoutError(f"{recipe.name}: {error}, at {placement.sites} sites") from error
    return Plan(placement, placement.width, placement.sites, wires, terminals, points)


def wiring_cost(wires):
    """Metal2 area, Via1 count and Metal1 area of a cell's wiring, in that order of weight."""
    totals = {"Metal1": 0.0, "Metal2": 0.0, "Metal3": 0.0, "Via1": 0.0, "Via2": 0.0}
    for shapes in wires.values():
        region = {layer: db.Region() for layer in totals}
        for layer, shape in shapes:
            region[layer].insert(box(*shape))
        for layer in totals:
            merged = region[layer].merged()
            totals[layer] += merged.count() if layer == "Via1" else merged.area() * DBU * DBU
    return round(totals["Metal2"], 4), int(totals["Via1"]), round(totals["Metal1"], 4)


SPREADS = (0.0, 0.24)
ALIGNMENTS = (0.5, 0.0, 1.0)
PLANS = {}


def label_point(recipe, result, port):
    if port in result.points:
        x, y = result.points[port]
        return db.Point(um(x), um(y))
    if port == "VSS":
        return db.Point(um(result.width / 2), 0)
    if port == "VDD":
        return db.Point(um(result.width / 2), um(TEMPLATE.height))
    placement = result.placement
    for pad in placement.pads if placement else ():
        if pad.net == port and pad.where == "band":
            return db.Point(um(pad.x), um(TEMPLATE.gate_contact_y))
    strips = [terminal for terminal in result.terminals if terminal.net == port]
    if not strips:
        raise LayoutError(f"{recipe.name}: port {port} is on no pad or strip")
    # label the longest strip of the net that no Metal2 of the cell covers
    metal2 = [box for shapes in result.wires.values() for layer, box in shapes if layer == "Metal2"]

    def covered(item):
        return any(route.separation(item.box, box) < 0 for box in metal2)

    strip = min(strips, key=lambda item: (covered(item), -(item.y1 - item.y0), item.x0))
    return db.Point(um((strip.x0 + strip.x1) / 2), um((strip.y0 + strip.y1) / 2))


def build(recipe):
    """Return the finished layout of one cell."""
    result = plan(recipe)
    canvas = Canvas(recipe.name)
    placement = result.placement
    width = result.width
    upper = [item for item in placement.resistors if item.lane == "upper"] if placement else []
    draw_template(canvas, recipe, width, bool(placement and placement.rows["p"]), upper)

    # devices, strips and pads
    if placement:
        try:
            place.check_lanes(placement)
        except place.PlaceError as error:
            raise LayoutError(str(error)) from error
        draw_actives(canvas, placement)
        draw_gates(canvas, placement)
        half = rules.rule("Cnt.a") / 2
        terminals, contacts = terminals_of(placement, recipe)
        for x, bottom in contacts:
            canvas.rect("Cont", x - half, bottom, x + half, bottom + 2 * half)
        for terminal in terminals:
            canvas.rect("Metal1", *terminal.box)
        for pad in placement.pads:
            draw_pad(canvas, pad)
        draw_resistors(canvas, placement)
        draw_column_ties(canvas, placement, width)
        draw_bias_tracks(canvas, placement, width)
        for net, shapes in result.wires.items():
            for layer, shape in shapes:
                canvas.rect(layer, *shape)
    for tie in recipe.ties:
        draw_tie(canvas, tie, width)

    # label bias ports on their Metal2 tracks, the rest on Metal1
    metal = db.Region(canvas.cell.begin_shapes_rec(canvas.index["Metal1"])).merged()
    tracks = {"VRFN": TEMPLATE.vrfn_y, "VRFP": TEMPLATE.vrfp_y}
    drawn_tracks = db.Region(canvas.cell.shapes(canvas.index["Metal2"]))
    for port in recipe.ports:
        if port in tracks:
            probe = db.Point(um(width / 2), um(tracks[port]))
            pieces = [polygon for polygon in drawn_tracks.merged().each() if polygon.inside(probe)]
            if pieces:
                for polygon in pieces:
                    canvas.cell.shapes(canvas.index["Metal2.pin"]).insert(polygon)
                canvas.cell.shapes(canvas.index["Metal2.text"]).insert(db.Text(port, db.Trans(probe.to_v())))
                continue
        probe = label_point(recipe, result, port)
        pieces = [polygon for polygon in metal.each() if polygon.inside(probe)]
        own = db.Region([box(*shape) for layer, shape in result.wires.get(port, []) if layer == "Metal2"]).merged()
        on_metal2 = not pieces and port in result.points and any(polygon.inside(probe) for polygon in own.each())
        if not pieces and not on_metal2:
            raise LayoutError(f"{recipe.name}: no metal under port {port}")
        if pieces:
            for polygon in pieces:
                canvas.cell.shapes(canvas.index["Metal1.pin"]).insert(polygon)
            canvas.cell.shapes(canvas.index["Metal1.text"]).insert(db.Text(port, db.Trans(probe.to_v())))

        # a signal's own Metal2 is part of its pin, so that a block router may reach it there; an
        # access point on Metal2 carries the label itself
        if port not in RAILS and not own.is_empty():
            for polygon in own.each():
                canvas.cell.shapes(canvas.index["Metal2.pin"]).insert(polygon)
            anchor = probe if on_metal2 else \
                next(box(*shape) for layer, shape in result.wires[port] if layer == "Metal2").center()
            canvas.cell.shapes(canvas.index["Metal2.text"]).insert(db.Text(port, db.Trans(anchor.to_v())))

    # merge each drawing layer into clean polygons
    for name in ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "pSD", "nSD", "EXTBlock", "SalBlock", "NWell"):
        index = canvas.index[name]
        region = db.Region(canvas.cell.shapes(index)).merged()
        canvas.cell.shapes(index).clear()
        canvas.cell.shapes(index).insert(region)
    return canvas.layout, canvas.cell
