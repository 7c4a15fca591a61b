"""Device placement from the schematic."""

import dataclasses
import functools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from blocksynth import rules
from blocksynth.rules import KIT
from blocksynth.template import TEMPLATE

ROOT = Path(__file__).resolve().parent.parent
RAILS = {"n": "VSS", "p": "VDD"}

# kit devices the placer can draw, by kit
MODELS = {
    "ihp-sg13g2": {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"},
}

# kit resistors the placer can draw in a resistor lane
RESISTORS = {
    "ihp-sg13g2": {"rhigh", "rppd"},
}

# the kit's rule of each resistor for its least width, the implants' enclosure, the SalBlock's space to
# the head contact, the EXTBlock's enclosure and the least SalBlock length
RESISTOR_RULES = {
    "rhigh": {"width": "Rhi.a", "implant": "Rhi.c", "contact": "Rhi.d", "block": "Rhi.e", "length": "Rhi.f"},
    "rppd": {"width": "Rppd.a", "implant": "Rppd.b", "contact": "Rppd.c", "block": "Rppd.d", "length": "Rppd.e"},
}

# the implants each resistor draws: rhigh has nSD identical to its pSD (Rhi.b), rppd has none
RESISTOR_IMPLANTS = {"rhigh": ("pSD", "nSD"), "rppd": ("pSD",)}

# resistor lane of each body net: the lower lane on the substrate, the upper lane over NWell
LANES = {"VSS": "lower", "VDD": "upper"}

# kit devices it knows but cannot draw
OTHER_DEVICES = {
    "ihp-sg13g2": {"sg13_hv_nmos", "sg13_hv_pmos", "rsil", "cap_cmim"},
}

# most orderings the row search visits
SEARCH_LIMIT = 200_000


class PlaceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    row: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    ng: int
    line: int

    @property
    def kind(self):
        return self.model


@dataclass(frozen=True)
class Resistor:
    name: str
    model: str
    plus: str
    minus: str
    bulk: str
    w: float
    l: float
    line: int


@dataclass(frozen=True)
class Schematic:
    name: str
    ports: tuple
    devices: tuple
    path: str
    resistors: tuple = ()


@dataclass
class Finger:
    """One gate of a device, with the nets of its left and right strips once ordered."""

    device: Device
    index: int
    w: float
    left: str = ""
    right: str = ""
    x: float = 0.0
    contact: str = "band"
    y0: float = 0.0
    y1: float = 0.0
    apart: bool = False

    @property
    def row(self):
        return self.device.row

    @property
    def gate(self):
        return self.device.gate

    @property
    def l(self):
        return self.device.l


@dataclass
class Strip:
    """A source or drain column of one row, shared by the fingers on either side."""

    row: str
    net: str
    x: float
    left: object = None
    right: object = None
    contacted: bool = True
    y0: float = 0.0
    y1: float = 0.0


@dataclass
class Pad:
    """A gate contact in the band, or at the outer end of a row for a bias gate."""

    net: str
    x: float
    y: float
    fingers: list = field(default_factory=list)
    where: str = "band"


@dataclass
class Laid:
    """A resistor laid along x in one of the two lanes, its body from x0 to x1."""

    resistor: Resistor
    x0: float
    x1: float
    y0: float
    y1: float
    lane: str = "lower"

    def heads(self):
        """Each end's net and the centre of its contact."""
        reach = resistor_rule("contact", self.resistor.model) + rules.rule("Cnt.a") / 2
        middle = round((self.y0 + self.y1) / 2, 4)
        return [(self.resistor.plus, round(self.x0 - reach, 4), middle),
                (self.resistor.minus, round(self.x1 + reach, 4), middle)]


@dataclass
class TieColumn:
    """A one-contact tie in a column of its own row: P+ on VSS in the NMOS row, N+ on VDD in the PMOS row."""

    row: str
    x0: float
    x1: float

    @property
    def net(self):
        return RAILS[self.row]


@dataclass
class Placement:
    schematic: Schematic
    rows: dict
    strips: list
    pads: list
    width: float
    sites: int
    breaks: int
    visited: int
    resistors: list = field(default_factory=list)
    ties: list = field(default_factory=list)


# schematic reading

VALUE = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "u": 1.0, "um": 1.0, "n": 1e-3, "nm": 1e-3, "m": 1e3, "p": 1e-6}


def size(text, where):
    match = VALUE.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise PlaceError(f"{where}: unread value {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def read_schematic(path, kit=KIT):
    """Read one subcircuit of kit MOS devices; every fault names the cell and the line."""
    path = Path(path)
    if not path.is_file():
        raise PlaceError(f"no schematic at {path}")
    models = MODELS.get(kit)
    name = None
    ports = ()
    devices = []
    resistors = []
    ended = False

    # join continuation lines, keeping the first line's number
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        text = raw.split(";")[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number, text))

    for number, text in lines:
        words = text.split()
        where = f"{path}:{number}: {name or path.stem}"
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise PlaceError(f"{where}: a second .subckt before .ends")
            if len(words) < 2:
                raise PlaceError(f"{where}: .subckt without a name")
            name, ports = words[1], tuple(words[2:])
            continue
        if keyword == ".ends":
            if name is None:
                raise PlaceError(f"{where}: .ends without .subckt")
            ended = True
            continue
        if name is None or ended:
            raise PlaceError(f"{where}: line outside the subcircuit: {text.strip()}")
        plain = [word for word in words[1:] if "=" not in word]
        if keyword[0] != "x" or len(plain) < 2:
            raise PlaceError(f"{where}: not a kit device line: {text.strip()}")
        model = plain[-1]
        if models is None:
            raise PlaceError(f"{where}: {words[0]} needs kit {kit}, which the placer has no devices of")
        if model in RESISTORS.get(kit, ()):
            resistors.append(read_resistor(words, plain, where, number))
            continue
        if model not in models:
            if model in OTHER_DEVICES.get(kit, ()):
                raise PlaceError(f"{where}: {words[0]} is a {model}, which the placer cannot draw")
            raise PlaceError(f"{where}: {words[0]} has model {model}, which is no MOS device of kit {kit}")

        if len(plain) != 5:
            raise PlaceError(f"{where}: {words[0]} has {len(plain) - 1} nets, a MOS device needs 4")

        params = parameters(words, 6, where)
        ng = int(size(params.get("ng", "1"), where))
        if ng < 1:
            raise PlaceError(f"{where}: {words[0]} has ng={ng}")
        drain, gate, source, bulk = words[1:5]
        devices.append(Device(words[0], model, models[model], drain, gate, source, bulk,
                              size(params["w"], where), size(params["l"], where), ng, number))

    if name is None:
        raise PlaceError(f"{path}:1: no .subckt")
    if not ended:
        raise PlaceError(f"{path}:{lines[-1][0] if lines else 1}: {name}: no .ends")

    # SPICE folds case, so two nets that differ only in case are one net
    spelled = {}
    nets_of = [(device, (device.drain, device.gate, device.source, device.bulk)) for device in devices]
    nets_of += [(resistor, (resistor.plus, resistor.minus, resistor.bulk)) for resistor in resistors]
    for device, nets in sorted(nets_of, key=lambda item: item[0].line):
        for net in nets:
            other = spelled.setdefault(net.lower(), net)
            if other != net:
                raise PlaceError(f"{path}:{device.line}: {name}: nets {other} and {net} differ only in case")

    # every port other than the rails must reach a device
    touched = {net for _, nets in nets_of for net in nets}
    for port in ports:
        if nets_of and port not in touched:
            number = next(number for number, text in lines if text.split()[:1] and text.split()[0].lower() == ".subckt")
            raise PlaceError(f"{path}:{number}: {name}: port {port} reaches no device")
    for device in devices:
        rail = RAILS[device.row]
        if device.bulk != rail:
            raise PlaceError(f"{path}:{device.line}: {name}: {device.name} has its bulk on {device.bulk}, not {rail}")
    for resistor in resistors:
        if resistor.bulk not in LANES:
            raise PlaceError(f"{path}:{resistor.line}: {name}: {resistor.name} has its bulk on {resistor.bulk}; "
                             f"a resistor lane lies on {' or '.join(LANES)}")
    return Schematic(name, ports, tuple(devices), str(path), tuple(resistors))


def parameters(words, first, where):
    """The key=value words of a device line from its first parameter on, with w and l and no m."""
    params = {}
    for word in words[first:]:
        if "=" not in word:
            raise PlaceError(f"{where}: unread parameter {word}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise PlaceError(f"{where}: {words[0]} has no {key}")
    if params.get("m", "1") not in ("1", "1.0"):
        raise PlaceError(f"{where}: {words[0]} has m={params['m']}; repeat the instance instead")
    return params


def read_resistor(words, plain, where, number):
    """One straight kit resistor: two ends, a bulk, w and l, and no bend."""
    if len(plain) != 4:
        raise PlaceError(f"{where}: {words[0]} has {len(plain) - 1} nets, a resistor needs 3")
    params = parameters(words, 5, where)
    if params.get("b", "0") not in ("0", "0.0"):
        raise PlaceError(f"{where}: {words[0]} has b={params['b']}; the lane holds straight resistors only")
    w, l = size(params["w"], where), size(params["l"], where)
    model = plain[3]
    least_w, least_l = (RESISTOR_RULES[model][key] for key in ("width", "length"))
    if w < rules.rule(least_w) - 1e-9 or l < rules.rule(least_l) - 1e-9:
        raise PlaceError(f"{where}: {words[0]} of w={w:g} um and l={l:g} um is under {least_w} or {least_l}")
    for value in (w, l):
        if abs(snap(value) - value) > 1e-6:
            raise PlaceError(f"{where}: {words[0]} has a size off the {grid()} um grid")
    plus, minus, bulk = plain[:3]
    return Resistor(words[0], model, plus, minus, bulk, w, l, number)


def schematic_path(cell):
    return ROOT / "cells" / f"{cell}.spice"


# row geometry from the rule table

def grid():
    return rules.grid()


def snap(value):
    step = grid()
    return round(round(value / step) * step, 4)


def snap_up(value):
    step = grid()
    return round(math.ceil(value / step - 1e-6) * step, 4)


def pad_half():
    """Half the poly landing of a gate contact."""
    return rules.rule("Cnt.a") / 2 + rules.rule("Cnt.d")


def pad_metal():
    """Metal1 over a band contact: down to cover track 1.26, up by the end enclosure."""
    middle = TEMPLATE.gate_contact_y
    contact = rules.rule("Cnt.a") / 2
    low_track = max(track for track in TEMPLATE.tracks if track < middle)
    half_x = contact + rules.rule("M1.c1")
    low = min(middle - contact - rules.rule("M1.c1"), low_track - rules.rule("M1.a") / 2)
    high = middle + contact + rules.rule("M1.c1")
    return snap(low), snap(high), half_x


def contact_zone(row):
    """Heights where a strip's contacts may sit, keeping M1.b to the band pads and the rails."""
    low, high, _ = pad_metal()
    space = rules.rule("M1.b")
    cap = rules.rule("M1.c1")
    if row == "n":
        return snap(TEMPLATE.vss_rail[1] + space + cap), snap(low - space - cap)
    return snap(high + space + cap), snap(TEMPLATE.vdd_rail[0] - space - cap)


def gate_edge_limit(row):
    """The band-side edge nearest the band that a row's actives may reach."""
    if row == "n":
        return snap(TEMPLATE.well_edge - rules.rule("NW.d"))
    return snap(TEMPLATE.well_edge + rules.rule("NW.c"))


def gate_edge(row):
    """The band-side edge that gives the narrowest device a full contact below the pad's Metal1."""
    if row == "n":
        return snap(min(gate_edge_limit("n"), contact_zone("n")[1] + rules.rule("Cnt.c")))
    return snap(max(gate_edge_limit("p"), contact_zone("p")[0] - rules.rule("Cnt.c")))


def outer_edge(row):
    """How far a row's actives may reach towards their rail: Act.b to the mirrored row, the gate's
    end cap Gat.b from the mirrored row's end cap, for NMOS gates pSD.j to the substrate tie's pSD
    across the rail, and for PMOS gates pSD.i inside the template's pSD, which ends short of the
    mirrored row's gates."""
    half = max(rules.rule("Act.b"), rules.rule("Gat.b")) / 2
    cap = rules.rule("Gat.b") / 2 + rules.rule("Gat.c")
    if row == "n":
        return snap_up(max(half, cap, rules.rule("pSD.j")))
    return snap(min(TEMPLATE.height - half, TEMPLATE.height - cap, TEMPLATE.psd[1] - rules.rule("pSD.i")))


def row_edges(fingers):
    """The band-side edge of each row, from every finger of the cell."""
    return {row: row_edge(row, [finger.w for finger in fingers if finger.row == row]) for row in RAILS}


def row_edge(row, widths):
    """The band-side edge of one row of a cell: as near the band as its widest device needs."""
    edge = gate_edge(row)
    if row == "n" and widths:
        edge = min(gate_edge_limit("n"), max(edge, outer_edge("n") + max(widths)))
    if row == "p" and widths:
        edge = max(gate_edge_limit("p"), min(edge, outer_edge("p") - max(widths)))
    return snap(edge)


def psd_overhang():
    """How far the p row's pSD runs past the cell's sides, keeping pSD.d to a neighbouring well tie."""
    tie = max(rules.rule("Act.b") / 2, rules.rule("NW.e"), rules.rule("pSD.d1"))
    return snap(tie - rules.rule("pSD.d"))


def side_margin(row):
    """Least space from a row's actives to the cell's sides."""
    half = rules.rule("Act.b") / 2
    if row == "n":
        return snap_up(half)
    return snap_up(max(half, rules.rule("pSD.c") - psd_overhang()))


def nwell_overhang():
    """How far the NWell runs past the cell's sides, so that it encloses p actives by NW.c at a row's end."""
    return snap_up(rules.rule("NW.c") - side_margin("p"))


def widest(row):
    return round(abs(gate_edge_limit(row) - outer_edge(row)), 4)


def bias_pad_y(row):
    return TEMPLATE.vrfn_y if row == "n" else TEMPLATE.vrfp_y


def bias_reach(row):
    """The outer active edge that leaves room for a bias-gate contact under its track."""
    contact = rules.rule("Cnt.a") / 2 + rules.rule("Cnt.e")
    if row == "n":
        return snap_up(bias_pad_y("n") + contact)
    return snap(bias_pad_y("p") - contact)


def poly_reach(finger):
    """Half width of a finger's poly beyond its active's outer end, its bias pad included."""
    if finger.contact == "outer":
        return max(finger.l / 2, pad_half())
    return finger.l / 2


def end_reach():
    """Gate edge to active end across an end strip."""
    return rules.rule("Cnt.f") + rules.rule("Cnt.a") + rules.rule("Cnt.c")


def align_to_edge(finger, edge):
    """Put a finger's active against its row's band-side edge."""
    if finger.row == "n":
        finger.y0, finger.y1 = round(edge - finger.w, 4), edge
    else:
        finger.y0, finger.y1 = edge, round(edge + finger.w, 4)


def strip_landing(left, right):
    """Heights of the active that holds a strip's contacts.

    That is the narrower finger's span where it holds a contact inside the row's contact zone.
    Otherwise the strip gets a dogbone: its active runs on from the band-side edge, away from the
    band, until one contact fits Cnt.c inside it and inside the zone.
    """
    fingers = [finger for finger in (left, right) if finger is not None]
    low = max(finger.y0 for finger in fingers)
    high = min(finger.y1 for finger in fingers)
    contact = rules.rule("Cnt.a")
    enclosure = rules.rule("Cnt.c")
    zone_low, zone_high = contact_zone(fingers[0].row)
    if fingers[0].row == "n":
        top = min(zone_high, high - enclosure)
        return min(low, snap(top - contact - enclosure)), high
    bottom = max(zone_low, low + enclosure)
    return low, max(high, snap(bottom + contact + enclosure))


def covers(finger, landing):
    return finger.y0 <= landing[0] + 1e-9 and finger.y1 >= landing[1] - 1e-9


def strip_reach(finger, landing):
    """Gate edge to the centre of a contact beside the finger: Cnt.f to the contact, or a dogbone's
    step Gat.d from the poly and Cnt.c on from the step."""
    half = rules.rule("Cnt.a") / 2
    if covers(finger, landing):
        return rules.rule("Cnt.f") + half
    return poly_reach(finger) - finger.l / 2 + rules.rule("Gat.d") + rules.rule("Cnt.c") + half


def finger_reach(finger):
    """Gate centre to the end of a finger's active across an end strip."""
    reach = strip_reach(finger, strip_landing(finger, None))
    return finger.l / 2 + reach + rules.rule("Cnt.a") / 2 + rules.rule("Cnt.c")


def strip_gap(left, right):
    """Gate to gate across a contacted strip that two fingers share."""
    landing = strip_landing(left, right)
    return left.l / 2 + strip_reach(left, landing) + strip_reach(right, landing) + right.l / 2


# folding and pairing

def outer_contacted(device, width):
    """A bias gate of a narrow device is contacted at the outer end of its active, under its track."""
    bias = {"n": "VRFN", "p": "VRFP"}[device.row]
    if device.gate != bias:
        return False
    return width <= abs(gate_edge(device.row) - bias_reach(device.row)) + 1e-9


# row ordering

@dataclass(frozen=True)
class Move:
    """One column step: a paired n and p finger, or a finger of one row alone."""

    n: tuple | None
    p: tuple | None


def order(fingers, limit=SEARCH_LIMIT, entry=None):
    """Order both rows so that neighbours share strips and paired gates share a column.

    A move takes one finger of a device in one orientation. The search visits moves in the
    schematic's order and keeps the first ordering with the fewest breaks and band reopenings.
    `entry` is the gate net whose band run the fingers placed before left open; leaving it
    and coming back later counts as a reopening, so a group continues that run where it can.
    """
    devices = {}
    for finger in fingers:
        devices.setdefault(finger.device.name, []).append(finger)
    names = list(devices)
    gates = []
    for name in names:
        gate = devices[name][0].gate
        if gate not in gates:
            gates.append(gate)
    remaining = {name: len(devices[name]) for name in names}
    band = {name: devices[name][0].contact == "band" for name in names}

    def left_count(gate, row):
        return sum(remaining[name] for name in names
                   if devices[name][0].gate == gate and devices[name][0].row == row)

    def choices(gate, row):
        for name in names:
            device = devices[name][0].device
            if device.gate != gate or device.row != row or not remaining[name]:
                continue
            ends = [(device.source, device.drain)]
            if device.drain != device.source:
                ends.append((device.drain, device.source))
            for left, right in ends:
                yield name, left, right

    best = {"cost": None, "moves": None, "greedy": False}
    visited = [0]
    budget = [0]
    total = len(fingers)

    def options(gate, ends, band_net, closed, last):
        """Every move on one gate net, with the breaks and band reopenings it adds."""
        n_left, p_left = left_count(gate, "n"), left_count(gate, "p")
        pairs = []
        if n_left and p_left:
            pairs += [(n, p) for n in choices(gate, "n") for p in choices(gate, "p")]
        if n_left > p_left:
            pairs += [(n, None) for n in choices(gate, "n")]
        if p_left > n_left:
            pairs += [(None, p) for p in choices(gate, "p")]
        for n, p in pairs:
            added = 0
            new_ends = dict(ends)
            new_band, new_closed = band_net, closed
            follows = 0
            for row, pick in (("n", n), ("p", p)):
                if pick is None:
                    continue
                name, left, right = pick
                if new_ends[row] is not None and new_ends[row] != left:
                    added += 1
                new_ends[row] = right
                follows += last[row] != name
                if band[name] and gate != new_band:
                    if gate in new_closed:
                        added += 2
                    new_closed = new_closed | ({new_band} if new_band else set())
                    new_band = gate
            yield added, follows, n, p, new_ends, new_band, new_closed

    def step(moves, placed, ends, band_net, closed, cost, last, greedy):
        visited[0] += 1
        if visited[0] > budget[0]:
            return
        if best["cost"] is not None:
            # the schematic-order search keeps its own first ordering of a cost that the quick one found
            if cost > best["cost"] or (cost == best["cost"] and (greedy or not best["greedy"])):
                return
        if placed == total:
            best["cost"], best["moves"], best["greedy"] = cost, list(moves), greedy
            return
        candidates = [option for gate in gates for option in options(gate, ends, band_net, closed, last)]
        if greedy:
            candidates.sort(key=lambda option: option[:2])
        for added, _, n, p, new_ends, new_band, new_closed in candidates:
            for pick in (n, p):
                if pick:
                    remaining[pick[0]] -= 1
            moves.append(Move(n, p))
            new_last = {"n": n[0] if n else last["n"], "p": p[0] if p else last["p"]}
            step(moves, placed + (n is not None) + (p is not None), new_ends, new_band, new_closed, cost + added,
                 new_last, greedy)
            moves.pop()
            for pick in (n, p):
                if pick:
                    remaining[pick[0]] += 1

    # a quick search that tries the cheapest move first sets a bound, then the schematic-order
    # search looks for its own ordering within it
    start = {"n": None, "p": None}
    budget[0] = limit // 4
    step([], 0, dict(start), entry, frozenset(), 0, dict(start), True)
    budget[0] = visited[0] + limit
    step([], 0, dict(start), entry, frozenset(), 0, dict(start), False)
    if best["moves"] is None:
        raise PlaceError(f"no row order found in {limit} steps")
    return best["moves"], best["cost"], visited[0]


# columns

class Sweep:
    """Place gate columns left to right under the row, pairing and band rules.

    The band holds one run of poly per gate net. A finger contacted at its outer end still
    reaches the band with its end cap, so it stands in the band as an obstacle of no net.
    """

    def __init__(self, spread=0.0, edges=None, slots=frozenset()):
        self.spread = spread
        self.edges = edges or {}
        self.slots = slots
        self.split = set()
        self.count = {"n": 0, "p": 0}
        self.ties = []
        self.last = {"n": None, "p": None}
        self.band = None
        self.band_right = None
        self.n_floor = 0.0
        self.pad_half = pad_half()
        self.poly_space = rules.rule("Gat.b")

    def least(self, finger, shared, contacted):
        row = finger.row
        previous = self.last[row]
        if previous is None:
            x = side_margin(row) + finger_reach(finger)
        elif shared and contacted:
            x = previous.x + max(strip_gap(previous, finger), self.step_gap(previous, finger))
        elif shared:
            x = previous.x + previous.l / 2 + self.poly_space + finger.l / 2
        else:
            x = previous.x + finger_reach(previous) + rules.rule("Act.b") + finger_reach(finger)
        if row == "n":
            x = max(x, self.n_floor + max(end_reach() + max(finger.l / 2, pad_half()), finger_reach(finger)))
        tie = self.last_tie(row)
        if tie is not None:
            x = max(x, tie.x1 + tie_gap(row) + finger_reach(finger))
        net = finger.gate if finger.contact == "band" else None
        if self.band_right is not None and (net is None or self.band != net):
            x = max(x, self.band_right + self.poly_space + self.spread + (max(self.pad_half, finger.l / 2) if net else finger.l / 2))
        return x

    def step_gap(self, left, right):
        """Gate to gate across a shared strip where the widths differ: room for the Gat.d cut."""
        if abs(left.w - right.w) < 1e-9:
            return 0.0
        narrow, wide = (left, right) if left.w < right.w else (right, left)
        reach = poly_reach(narrow)
        return reach + rules.rule("Gat.d") + rules.rule("Act.a") + wide.l / 2

    def last_tie(self, row):
        """The row's tie if it stands after the row's last finger."""
        tie = next((tie for tie in reversed(self.ties) if tie.row == row), None)
        previous = self.last[row]
        if tie is None or (previous is not None and previous.x > tie.x1):
            return None
        return tie

    def put_tie(self, row, lane_end=None):
        """Stand a tie after the row's last finger, its pSD clear of the resistors laid so far."""
        previous = self.last[row]
        x0 = tie_side(row) if previous is None else previous.x + finger_reach(previous) + tie_gap(row)
        if row == "n":
            x0 = max(x0, self.n_floor - lane_clearance() + resistor_tie_space())
            if lane_end is not None:
                x0 = max(x0, lane_end + resistor_tie_space())
        x0 = snap_up(x0)
        self.ties.append(TieColumn(row, x0, round(x0 + tie_width(), 4)))

    def place(self, fingers, shared, contacted):
        for index, finger in enumerate(fingers):
            if (finger.row, self.count[finger.row]) in self.slots:
                if shared[index]:
                    if finger.left != RAILS[finger.row]:
                        raise PlaceError(f"a tie cannot split the shared strip of {finger.left} before "
                                         f"{finger.device.name}")
                    # split a shared rail strip, so that each side keeps a contacted strip of its own
                    shared[index], contacted[index] = False, True
                    self.split.add(id(finger))
                self.put_tie(finger.row)
            self.count[finger.row] += 1
        x = snap_up(max(self.least(finger, flag, contact)
                        for finger, flag, contact in zip(fingers, shared, contacted)))
        for finger in fingers:
            finger.x = x
            self.last[finger.row] = finger
            net = finger.gate if finger.contact == "band" else None
            reach = max(self.pad_half, finger.l / 2) if net else finger.l / 2
            if net is None or self.band != net:
                self.band = net
                self.band_right = x + reach
            self.band_right = max(self.band_right, x + reach)
        return x


def internal_nets(schematic):
    """Nets that only join two diffusions: a junction between them needs no contact."""
    uses = {}
    for device in schematic.devices:
        for net in (device.drain, device.source):
            uses.setdefault(net, []).append(device.name)
        uses.setdefault(device.gate, []).append("gate")
    return {net for net, users in uses.items()
            if len(users) == 2 and "gate" not in users and net not in schematic.ports}


def check_pass_gates(schematic):
    """Refuse a transmission gate: an NMOS and a PMOS across the same two nets."""
    pairs = {}
    for device in schematic.devices:
        key = frozenset((device.drain, device.source))
        pairs.setdefault(key, {}).setdefault(device.row, []).append(device)
    for key, rows in pairs.items():

        # a device with its drain and source on one net is a capacitor and passes nothing
        if len(key) == 1:
            continue
        if "n" in rows and "p" in rows and not key & set(RAILS.values()):
            n, p = rows["n"][0], rows["p"][0]
            raise PlaceError(
                f"{schematic.path}:{max(n.line, p.line)}: {schematic.name}: {n.name} and {p.name} form a transmission "
                f"gate between {' and '.join(sorted(key))}; the placer orders pull-up and pull-down networks only")


def fingers_of(schematic):
    """Fold every device into fingers no wider than its row, and say where each gate is contacted."""
    fingers = []
    for device in schematic.devices:
        if device.l < rules.rule("Gat.a") - 1e-9:
            raise PlaceError(f"{schematic.path}:{device.line}: {schematic.name}: {device.name} is shorter than Gat.a")
        count = max(device.ng, math.ceil(device.w / widest(device.row) - 1e-9))
        widths = split_width(device.w, count)
        if widths is None or max(widths) > widest(device.row) + 1e-9:
            raise PlaceError(f"{schematic.path}:{device.line}: {schematic.name}: {device.name} of w={device.w:g} um "
                             f"does not fold into {count} fingers on the {grid()} um grid")
        contact = "outer" if outer_contacted(device, max(widths)) else "band"
        fingers += [Finger(device, index, width, contact=contact) for index, width in enumerate(widths)]
    return fingers


def unstated_folds(schematic):
    """Devices folded into more or fewer fingers than their ng states, each as (name, ng, fingers). The
    kit's model takes ng as the finger count, so such a schematic simulates other fingers than are drawn."""
    counts = {}
    for finger in fingers_of(schematic):
        counts[finger.device.name] = counts.get(finger.device.name, 0) + 1
    return [(device.name, device.ng, counts[device.name]) for device in schematic.devices
            if device.ng != counts[device.name]]


def split_width(w, count):
    """Widths of count fingers on the grid that add up to w, the wider ones in the middle."""
    steps = w / grid()
    if abs(steps - round(steps)) > 1e-6:
        return None
    base, extra = divmod(int(round(steps)), count)
    if base == 0:
        return None
    widths = [base] * count
    start = (count - extra) // 2
    for index in range(start, start + extra):
        widths[index] += 1
    return [round(width * grid(), 4) for width in widths]


@functools.lru_cache(maxsize=64)
def row_order(schematic, limit, entry=None):
    """The rows' order of a schematic, searched once however many widths and sides are tried."""
    check_pass_gates(schematic)
    return order(fingers_of(schematic), limit, entry)


def split_groups(schematic, groups):
    """The schematic cut into the recipe's groups of device names, in order; devices that no group
    names form a last group."""
    names = [device.name for device in schematic.devices] + [resistor.name for resistor in schematic.resistors]
    seen = set()
    parts = []
    for group in list(groups) + [None]:
        if group is None:
            group = tuple(name for name in names if name not in seen)
            if not group:
                break
        for name in group:
            if name not in names:
                raise PlaceError(f"{schematic.path}: {schematic.name}: a group names {name}, which is no device of it")
            if name in seen:
                raise PlaceError(f"{schematic.path}: {schematic.name}: {name} is in two groups")
            seen.add(name)
        parts.append(dataclasses.replace(
            schematic,
            devices=tuple(device for device in schematic.devices if device.name in group),
            resistors=tuple(resistor for resistor in schematic.resistors if resistor.name in group)))
    return parts


def place(schematic, sites=None, limit=SEARCH_LIMIT, align=0.5, spread=0.0, groups=(), ties=False, slots=None):
    """Order, fold and column-place every device of a schematic, with its gate pads.

    Groups are placed left to right, each ordered on its own, and each group's lower-lane resistors
    are laid before the next group's NMOS. Upper-lane resistors are laid last, over the columns that
    the rows leave free. `align` puts the content at the left (0), middle (0.5) or right
    (1) of the spare width, and `spread` adds room between the band runs of different nets for
    pads and wires. With `ties` the cell carries its own substrate and well ties, the fewest that
    reach every active; `slots` places ties before the given (row, finger index) pairs instead.
    """
    if ties and slots is None:
        slots = choose_ties(schematic, limit, spread, groups)
    check_pass_gates(schematic)
    inner = internal_nets(schematic)
    sweep = Sweep(spread, row_edges(fingers_of(schematic)), frozenset(slots or ()))
    rows = {"n": [], "p": []}
    fingers = []
    laid = []
    lane = lane_side()
    breaks = visited = 0
    for part in split_groups(schematic, groups):
        group = place_group(part, sweep, rows, inner, limit)
        fingers += group[0]
        breaks += group[1]
        visited += group[2]

        # lay the group's lower-lane resistors before the next group's NMOS
        # the lane's last resistor so far stands at its right end
        last = max(laid, key=lambda item: resistor_span(item)[1]).resistor.model if laid else None
        more = lay_resistors(part, rows, row_strips(rows, inner), band_pads(rows), lane, last)
        if more:
            laid += more
            lane = max(resistor_span(item)[1] for item in more)
            sweep.n_floor = lane + lane_clearance()

    # stand the ties that close a row after its last finger and the resistors
    lane_end = max([resistor_span(item)[1] for item in laid], default=None)
    for row, members in rows.items():
        if (row, len(members)) in sweep.slots:
            sweep.put_tie(row, lane_end)
    check_tie_lane(schematic, sweep.ties, laid)

    # align every active of a row to its band-side edge
    for row, members in rows.items():
        edge = row_edge(row, [finger.w for finger in members])
        for finger in members:
            align_to_edge(finger, edge)

    strips = row_strips(rows, inner)
    pads = band_pads(rows) + outer_pads(rows)

    # lay the upper lane over what the rows leave free
    laid += lay_upper(schematic, rows, strips, pads, lane_side("upper"), sweep.ties)

    # size the cell and put the content at the asked side
    extent = max([content_extent(rows, pads, laid)] + [tie.x1 + tie_side(tie.row) for tie in sweep.ties])
    computed = max(1, math.ceil(extent / TEMPLATE.site_width - 1e-9))
    if sites is None:
        sites = computed
    elif sites < computed:
        raise PlaceError(f"{schematic.name}: the devices need {extent:.3f} um, more than {sites} sites")
    width = TEMPLATE.width(sites)
    shift = snap((width - extent) * align)
    for finger in fingers:
        finger.x = round(finger.x + shift, 4)
    for strip in strips:
        strip.x = round(strip.x + shift, 4)
    for pad in pads:
        pad.x = round(pad.x + shift, 4)
    for item in laid:
        item.x0, item.x1 = round(item.x0 + shift, 4), round(item.x1 + shift, 4)
    for tie in sweep.ties:
        tie.x0, tie.x1 = round(tie.x0 + shift, 4), round(tie.x1 + shift, 4)
    placement = Placement(schematic, rows, strips, pads, width, sites, breaks, visited, laid, sweep.ties)
    check_lanes(placement)
    return placement


def place_group(part, sweep, rows, inner, limit):
    """Order one group's fingers and place their columns after what is placed already."""
    if not part.devices:
        return [], 0, 0
    # continue the band run that the groups before left open
    moves, breaks, visited = row_order(part, limit, sweep.band)
    fingers = fingers_of(part)
    for finger in fingers:
        align_to_edge(finger, sweep.edges[finger.row])
    single = single_fingered(fingers)

    # take the fingers in the searched order
    pool = {}
    for finger in fingers:
        pool.setdefault(finger.device.name, []).append(finger)
    taken = {name: 0 for name in pool}
    for move in moves:
        chosen = []
        for pick in (move.n, move.p):
            if pick is None:
                continue
            name, left, right = pick
            finger = pool[name][taken[name]]
            taken[name] += 1
            finger.left, finger.right = left, right
            chosen.append(finger)

        # place the column
        shared, contacted, free = [], [], []
        for finger in chosen:
            previous = sweep.last[finger.row]
            same = previous is not None and previous.right == finger.left
            shared.append(same)
            contacted.append(not (same and junction(previous, finger, inner, single)))
            free.append(sweep.least(finger, False, True) if same else None)
        x = sweep.place(chosen, shared, contacted)

        # break a shared strip that the column's place stretches as far as a break would stand, so that
        # no active runs under the columns of the other row or under the resistor lane
        for finger, alone in zip(chosen, free):
            finger.apart = id(finger) in sweep.split or (alone is not None and x >= alone - 1e-9)
        for finger in chosen:
            rows[finger.row].append(finger)
    return fingers, breaks, visited


def single_fingered(fingers):
    """Names of the devices that fold into one finger."""
    counts = {}
    for finger in fingers:
        counts[finger.device.name] = counts.get(finger.device.name, 0) + 1
    return {name for name, count in counts.items() if count == 1}


def junction(previous, finger, inner, single):
    """Whether a strip that two fingers share is a junction that needs no contact: its net joins only
    these two devices, each one finger of equal width, so that the strip is the net's only diffusion.
    A folded device has the net on other strips as well, which only a contact joins."""
    return (finger.left in inner and previous.device.name != finger.device.name
            and previous.device.name in single and finger.device.name in single
            and abs(previous.w - finger.w) < 1e-9)


def row_strips(rows, inner):
    strips = []
    single = single_fingered([finger for fingers in rows.values() for finger in fingers])
    for row, fingers in rows.items():
        previous = None
        for finger in fingers:
            if previous is None or previous.right != finger.left or finger.apart:
                if previous is not None:
                    strips.append(end_strip(row, previous, None))
                strips.append(end_strip(row, None, finger))
            else:
                contacted = not junction(previous, finger, inner, single)
                landing = strip_landing(previous, finger)
                low = previous.x + previous.l / 2 + strip_reach(previous, landing)
                high = finger.x - finger.l / 2 - strip_reach(finger, landing)
                strips.append(Strip(row, finger.left, snap((low + high) / 2), previous, finger, contacted, *landing))
            previous = finger
        if previous is not None:
            strips.append(end_strip(row, previous, None))
    return strips


def end_strip(row, left, right):
    """The strip at a row's end or at a break, beside one finger."""
    finger = left or right
    landing = strip_landing(left, right)
    reach = finger.l / 2 + strip_reach(finger, landing)
    x = finger.x + reach if left else finger.x - reach
    net = left.right if left else right.left
    return Strip(row, net, snap(x), left, right, True, *landing)


def band_pads(rows):
    """One pad per run of band fingers on one net, at the run's middle; outer fingers end a run."""
    fingers = sorted((finger for row in rows.values() for finger in row), key=lambda finger: (finger.x, finger.row))
    pads = []
    run_open = False
    for finger in fingers:
        if finger.contact != "band":
            run_open = False
            continue
        if run_open and pads[-1].net == finger.gate:
            pads[-1].fingers.append(finger)
        else:
            pads.append(Pad(finger.gate, finger.x, TEMPLATE.gate_contact_y, [finger]))
            run_open = True
    for pad in pads:
        xs = [finger.x for finger in pad.fingers]
        pad.x = snap((min(xs) + max(xs)) / 2)
    return pads


def outer_pads(rows):
    pads = []
    for row, fingers in rows.items():
        for finger in fingers:
            if finger.contact != "outer":
                continue
            if pads and pads[-1].net == finger.gate and pads[-1].fingers[-1] is rows[row][rows[row].index(finger) - 1]:
                pads[-1].fingers.append(finger)
            else:
                pads.append(Pad(finger.gate, finger.x, bias_pad_y(row), [finger], "outer"))
    return pads


def content_extent(rows, pads, laid=()):
    """Width from the cell's left side to the right end of the rightmost active, pad or resistor, with its margin."""
    right = max([0.0] + [resistor_span(item)[1] + lane_side(item.lane) for item in laid])
    for row, fingers in rows.items():
        if fingers:
            last = fingers[-1]
            right = max(right, last.x + finger_reach(last) + side_margin(row))
    for pad in pads:
        right = max(right, pad.x + pad_half() + rules.rule("Gat.b") / 2)
    return round(right, 4)


# resistor lane

def resistor_rule(what, model=None):
    """One rule of a resistor model, or without a model the greatest over the models a lane may hold."""
    if model is not None:
        return rules.rule(RESISTOR_RULES[model][what])
    return max(rules.rule(names[what]) for names in RESISTOR_RULES.values())


def head_length(model=None):
    """Poly from a resistor's body to the end of its head: SalBlock to contact, contact, enclosure."""
    return resistor_rule("contact", model) + rules.rule("Cnt.a") + rules.rule("Cnt.d")


def resistor_reach(model=None):
    """How far a resistor's implants reach past the ends of its body."""
    return head_length(model) + resistor_rule("implant", model)


def model_gap(before, model):
    """Space between the implants of two lane neighbours: none between two of one model, whose
    implants merge, and pSD.b and EXTB.b between an rppd and an rhigh, whose pSD must equal its nSD."""
    if before is None or before == model:
        return 0.0
    return snap_up(max(rules.rule("pSD.b"), rules.rule("EXTB.b")))


def lane_body(lane="lower"):
    """Top of a resistor body in one lane.

    In the lower lane the SalBlock keeps Sal.d below the band pads' poly, and the EXTBlock keeps
    EXTB.c below the p row's pSD. In the upper lane the EXTBlock keeps EXTB.c, and the implants
    pSD.b, from the pSD that a flipped row above draws past the shared VDD edge.
    """
    if lane == "lower":
        pad_bottom = TEMPLATE.gate_contact_y - pad_half()
        top = min(pad_bottom - rules.rule("Sal.d") - rules.rule("Sal.c"),
                  TEMPLATE.psd[0] - rules.rule("EXTB.c") - block_reach())
        return snap(top)
    if lane != "upper":
        raise PlaceError(f"no resistor lane {lane}")
    above = TEMPLATE.height - (TEMPLATE.psd[1] - TEMPLATE.height)
    top = min(above - rules.rule("EXTB.c") - block_reach(), above - rules.rule("pSD.b") - resistor_rule("implant"))
    return snap(top)


def block_reach():
    """How far a resistor's SalBlock and EXTBlock reach past its body across the lane."""
    return max(rules.rule("Sal.c"), resistor_rule("block"))


def vss_keepout(bottom=None):
    """How far above its VSS edge a cell must draw no pSD, so that a flipped row's lower-lane resistor
    keeps EXTB.c from its EXTBlock and pSD.b from its implants across the shared edge. Without a
    body bottom, that of the least-width body."""
    if bottom is None:
        bottom = lane_body("lower") - min(resistor_rule("width", model) for model in RESISTOR_RULES)
    return snap_up(max(rules.rule("EXTB.c") - (bottom - block_reach()),
                       rules.rule("pSD.b") - (bottom - resistor_rule("implant"))))


def psd_floor():
    """Bottom of a substrate tie's pSD above the VSS rail's centre: half of pSD.b, so that a mirrored
    tie keeps pSD.b at any offset, and never inside the VSS keep-out."""
    return snap_up(max(rules.rule("pSD.b") / 2, vss_keepout()))


def lane_span(lane, width):
    """Bottom and top of a body of the given width in one lane; an upper-lane body must leave its
    whole resistor over the NWell and clear of the lower lane's blocks and implants."""
    top = lane_body(lane)
    bottom = round(top - width, 4)
    if lane == "lower" and vss_keepout(bottom) > psd_floor() + 1e-9:
        raise PlaceError(f"a {width:g} um body in the lower lane needs {vss_keepout(bottom):.3f} um free of pSD "
                         f"above the VSS edge, more than the {psd_floor():.3f} um that the cells keep")
    if lane == "upper":
        # the kit states no NWell enclosure of rhigh, but LVS takes the body from the well under
        # the resistor, so every layer of the resistor stays over the NWell
        lowest = bottom - max(block_reach(), resistor_rule("implant"))
        if lowest < TEMPLATE.well_edge - 1e-9:
            raise PlaceError(f"a {width:g} um body in the upper lane reaches {lowest:.3f} um, below the NWell "
                             f"at {TEMPLATE.well_edge} um")
        lower = lane_body("lower") + max(block_reach(), resistor_rule("implant"))
        space = max(rules.rule("Sal.b"), rules.rule("EXTB.b"), rules.rule("EXTB.c"), rules.rule("pSD.b"))
        if lowest < lower + space - 1e-9:
            raise PlaceError(f"a {width:g} um body in the upper lane comes {lowest - lower:.3f} um from the "
                             f"lower lane, under {space} um")
    return bottom, top


def resistor_span(item):
    """Left and right ends of a laid resistor's implants."""
    reach = resistor_reach(item.resistor.model)
    return round(item.x0 - reach, 4), round(item.x1 + reach, 4)


def lane_side(lane="lower"):
    """Least space from a resistor's implants to the cell's side.

    In the lower lane it is half of EXTB.c, so that a neighbour's substrate tie, held back by half of
    pSD.b, keeps EXTB.c. In the upper lane a neighbour's p row draws its pSD past its side, so the
    EXTBlock keeps EXTB.c from that.
    """
    if lane == "upper":
        return snap_up(rules.rule("EXTB.c") + psd_overhang())
    return snap_up(max(rules.rule("EXTB.c"), rules.rule("pSD.b")) / 2)


def lane_clearance():
    """Least space from a resistor's implants to an NMOS active or its poly."""
    return snap_up(max(rules.rule("EXTB.c"), rules.rule("pSD.d"), rules.rule("Sal.d")))


def upper_clearance():
    """Least space from an upper-lane resistor's implants to a PMOS active: the p row's pSD, cut back
    EXTB.c from the EXTBlock, must still enclose the active by pSD.c."""
    return snap_up(max(rules.rule("EXTB.c") + rules.rule("pSD.c"), lane_clearance()))


def lane_of(resistor):
    return LANES[resistor.bulk]


def aim_of(resistor, strips, pads):
    """The middle of the strips and pads of a resistor's nets other than the rails."""
    nets = {resistor.plus, resistor.minus} - set(RAILS.values())
    xs = [strip.x for strip in strips if strip.net in nets and strip.contacted]
    xs += [pad.x for pad in pads if pad.net in nets]
    return sum(xs) / len(xs) if xs else 0.0


def lay_resistors(schematic, rows, strips, pads, cursor, before=None):
    """Lay every lower-lane resistor along the lower half where no NMOS stands, in the order of their
    nets' places, each in the first free stretch right of the last, which is of model `before` for
    the first; implants of neighbours of one model abut."""
    resistors = [item for item in schematic.resistors if lane_of(item) == "lower"]
    if not resistors:
        return []
    clear = lane_clearance()
    blocked = []
    for finger in rows["n"]:
        half = max(max(finger.l / 2, pad_half()) + end_reach(), finger_reach(finger))
        blocked.append((finger.x - half - clear, finger.x + half + clear))
    blocked.sort()

    laid = []
    for resistor in sorted(resistors, key=lambda item: (aim_of(item, strips, pads), item.line)):
        reach = resistor_reach(resistor.model)
        span = resistor.l + 2 * reach
        bottom, top = lane_span("lower", resistor.w)

        # take the first free stretch of the lane right of the last resistor that holds it
        start = snap_up(cursor + model_gap(laid[-1].resistor.model if laid else before, resistor.model))
        moved = True
        while moved:
            moved = False
            for low, high in blocked:
                if start < high - 1e-9 and start + span > low + 1e-9:
                    start = snap_up(high)
                    moved = True
        x0 = round(start + reach, 4)
        laid.append(Laid(resistor, x0, round(x0 + resistor.l, 4), bottom, top))
        cursor = round(start + span, 4)
    return laid


def upper_blocked(rows, pads, body_bottom, ties=()):
    """Stretches of x where the upper lane cannot lie, each with what stands there: PMOS fingers with
    their actives and strips, well ties, band pads with their poly bars, and NMOS poly that rises too
    near the lane."""
    clear = lane_clearance()
    blocked = []
    for finger in rows["p"]:
        half = max(max(finger.l / 2, pad_half()) + end_reach(), finger_reach(finger)) + upper_clearance()
        blocked.append((finger.x - half, finger.x + half, finger.device.name))
    for tie in ties:
        if tie.row == "p":
            blocked.append((tie.x0 - upper_clearance(), tie.x1 + upper_clearance(), "a well tie"))
    for pad in pads:
        if pad.where != "band":
            continue
        low = min([pad.x - pad_half()] + [finger.x - finger.l / 2 for finger in pad.fingers])
        high = max([pad.x + pad_half()] + [finger.x + finger.l / 2 for finger in pad.fingers])
        blocked.append((low - clear, high + clear, f"the band pad of {pad.net}"))

    # an NMOS finger contacted at its outer end may stand under the lane if its poly, active and
    # gate keep Sal.d, pSD.d and pSD.j from the lane's blocks and implants
    salblock = body_bottom - rules.rule("Sal.c")
    implant = body_bottom - resistor_rule("implant")
    for finger in rows["n"]:
        fits = (finger.contact == "outer"
                and finger.y1 + rules.rule("Gat.c") + rules.rule("Sal.d") <= salblock + 1e-9
                and finger.y1 + max(rules.rule("pSD.d"), rules.rule("pSD.j")) <= implant + 1e-9)
        if not fits:
            half = max(max(finger.l / 2, pad_half()) + end_reach(), finger_reach(finger)) + clear
            blocked.append((finger.x - half, finger.x + half, finger.device.name))
    return sorted(blocked)


def check_lanes(placement):
    """Refuse an upper-lane resistor that lies over a PMOS, a band pad or rising NMOS poly."""
    schematic = placement.schematic
    for item in placement.resistors:
        if item.lane != "upper":
            continue
        low, high = resistor_span(item)
        for left, right, what in upper_blocked(placement.rows, placement.pads, item.y0, placement.ties):
            if low < right - 1e-9 and high > left + 1e-9:
                raise PlaceError(f"{schematic.path}:{item.resistor.line}: {schematic.name}: {item.resistor.name} "
                                 f"in the upper lane from x = {low} to {high} lies over {what}")


def lay_upper(schematic, rows, strips, pads, side, ties=()):
    """Lay every upper-lane resistor where no PMOS, band pad or rising NMOS poly stands, each as near
    its nets as a free stretch right of the last allows, or beyond the content."""
    resistors = [item for item in schematic.resistors if lane_of(item) == "upper"]
    if not resistors:
        return []
    laid = []
    cursor = side
    for resistor in sorted(resistors, key=lambda item: (aim_of(item, strips, pads), item.line)):
        reach = resistor_reach(resistor.model)
        cursor = round(cursor + model_gap(laid[-1].resistor.model if laid else None, resistor.model), 4)
        span = resistor.l + 2 * reach
        bottom, top = lane_span("upper", resistor.w)
        blocked = upper_blocked(rows, pads, bottom, ties)

        # free stretches right of the cursor, the last one open-ended
        gaps = []
        low = cursor
        for left, right, _ in blocked:
            if right <= low + 1e-9:
                continue
            if left - low >= span - 1e-9:
                gaps.append((low, left - span))
            low = max(low, right)
        gaps.append((low, math.inf))

        # the start nearest the aim in each stretch, then the nearest of those
        target = aim_of(resistor, strips, pads) - span / 2
        starts = [min(max(target, first), last) for first, last in gaps]
        start = snap_up(min(starts, key=lambda x: (abs(x - target), x)))
        if any(start < right - 1e-9 and start + span > left + 1e-9 for left, right, _ in blocked):
            start = snap_up(low)
        x0 = round(start + reach, 4)
        laid.append(Laid(resistor, x0, round(x0 + resistor.l, 4), bottom, top, "upper"))
        cursor = round(start + span, 4)
    return laid


# ties inside a cell

def tie_width():
    """A tie column's active, one contact wide."""
    return round(rules.rule("Cnt.a") + 2 * rules.rule("Cnt.c"), 4)


def tie_gap(row):
    """Least space from a tie's active to a device's active in its row: Act.b, and the tie's own pSD
    (NMOS row) or the row's pSD cut back from the tie (PMOS row) keeping pSD.d or pSD.c."""
    if row == "n":
        return snap_up(max(rules.rule("Act.b"), rules.rule("pSD.c1") + rules.rule("pSD.d")))
    return snap_up(max(rules.rule("Act.b"), rules.rule("pSD.d1") + rules.rule("pSD.c")))


def tie_side(row):
    """Least space from a tie's active to the cell's side, as for the ties of bs_tap."""
    # layout imports this module, so take its helper at call time
    from blocksynth import layout

    return layout.tie_inset(RAILS[row])


def tie_span(row):
    """Bottom and top of a tie column's active: a substrate tie with its pSD inside the cell's own half,
    a well tie clear of the pSD that a flipped row above draws past the VDD edge; each tall enough
    for Act.d."""
    from blocksynth import layout

    tall = snap_up(max(tie_width(), rules.rule("Act.d") / tie_width()))
    if row == "n":
        low = snap_up(max(layout.psd_floor() + rules.rule("pSD.c1"), rules.rule("Act.b") / 2))
        return low, round(low + tall, 4)
    above = TEMPLATE.height - (TEMPLATE.psd[1] - TEMPLATE.height)
    high = snap(above - max(rules.rule("Cnt.g1"), rules.rule("pSD.d1")))
    return round(high - tall, 4), high


def tie_reach(row):
    """How far any point of a row's actives may lie from a tie: LU.b for N+ in the substrate, LU.a
    for P+ in the NWell."""
    return rules.rule("LU.b") if row == "n" else rules.rule("LU.a")


def resistor_tie_space():
    """Least space from a resistor's implants to a substrate tie's active: EXTB.c and pSD.b to the
    tie's pSD, which encloses the active by pSD.c1."""
    return snap_up(max(rules.rule("EXTB.c"), rules.rule("pSD.b")) + rules.rule("pSD.c1"))


def check_tie_lane(schematic, ties, laid):
    """Refuse a substrate tie that a resistor laid after it comes too near."""
    space = resistor_tie_space()
    for tie in ties:
        if tie.row != "n":
            continue
        for item in laid:
            if item.lane != "lower":
                continue
            low, high = resistor_span(item)
            if tie.x0 < high + space - 1e-9 and tie.x1 > low - space + 1e-9:
                raise PlaceError(f"{schematic.name}: the substrate tie at x = {tie.x0} comes within {space} um "
                                 f"of {item.resistor.name}")


def tie_candidates(fingers):
    """Where a row can take a tie without splitting a shared strip: its start, each break, its end."""
    return [0] + [index for index in range(1, len(fingers))
                  if fingers[index - 1].right != fingers[index].left or fingers[index].apart] \
        + [len(fingers)]


def rail_splits(fingers, row):
    """Where a row can take a tie by splitting a strip that two fingers share on the row's rail."""
    return [index for index in range(1, len(fingers))
            if fingers[index - 1].right == fingers[index].left == RAILS[row] and not fingers[index].apart]


def active_boxes(placement, row):
    """Each finger's active with its strips, as (x0, y0, x1, y1), in the row's order."""
    reach = rules.rule("Cnt.a") / 2 + rules.rule("Cnt.c")
    sides = {}
    for strip in placement.strips:
        for finger in (strip.left, strip.right):
            if finger is not None:
                sides.setdefault(id(finger), []).append(strip)
    boxes = []
    for finger in placement.rows[row]:
        strips = sides[id(finger)]
        boxes.append((round(min(strip.x for strip in strips) - reach, 4),
                      min([finger.y0] + [strip.y0 for strip in strips]),
                      round(max(strip.x for strip in strips) + reach, 4),
                      max([finger.y1] + [strip.y1 for strip in strips])))
    return boxes


def tie_distance(box, tie):
    """Distance from the farthest point of an active box to a tie's active."""
    low, high = tie_span(tie.row)
    worst = 0.0
    for x in (box[0], box[2]):
        for y in (box[1], box[3]):
            dx = max(tie.x0 - x, 0.0, x - tie.x1)
            dy = max(low - y, 0.0, y - high)
            worst = max(worst, math.hypot(dx, dy))
    return worst


def reached(box, ties, row):
    """The stretches of x where a row's ties reach every point of an active box's height. At each x
    the farthest point of the box lies at its top or bottom."""
    stretches = []
    for tie in ties:
        low, high = tie_span(row)
        rise = max(max(low - y, 0.0, y - high) for y in (box[1], box[3]))
        if rise > tie_reach(row):
            continue
        run = math.sqrt(tie_reach(row) ** 2 - rise ** 2)
        stretches.append((tie.x0 - run, tie.x1 + run))
    return sorted(stretches)


def first_gap(box, ties, row):
    """The leftmost x of an active box that no tie of the row reaches, or None."""
    x = box[0]
    for first, last in reached(box, ties, row):
        if first <= x + 1e-9:
            x = max(x, last)
    return None if x >= box[2] - 1e-9 else x


def uncovered(placement):
    """Every point out of its row's tie reach, as (row, finger index, offset into the finger's active
    box), the leftmost first; a finger counts once, at its leftmost such point."""
    missing = []
    for row in placement.rows:
        ties = [tie for tie in placement.ties if tie.row == row]
        for index, box in enumerate(active_boxes(placement, row)):
            x = first_gap(box, ties, row)
            if x is not None:
                missing.append((x, row, index, x - box[0]))
    return [(row, index, offset) for _, row, index, offset in sorted(missing)]


def reaches(placement, row, index, offset):
    """Whether a row's ties reach just past the point at an offset into a finger's active box, which
    is where the last reach ended."""
    box = active_boxes(placement, row)[index]
    x = box[0] + offset + 1e-6
    ties = [tie for tie in placement.ties if tie.row == row]
    return any(first - 1e-9 <= x <= last + 1e-9 for first, last in reached(box, ties, row))


def choose_ties(schematic, limit=SEARCH_LIMIT, spread=0.0, groups=()):
    """The fewest tie slots that reach every active: the leftmost point out of reach takes a tie at
    the rightmost start, break or end of its row that still reaches it."""
    slots = set()
    while True:
        placement = place(schematic, None, limit, 0.0, spread, groups, slots=frozenset(slots))
        missing = uncovered(placement)
        if not missing:
            return frozenset(slots)
        row, index, offset = missing[0]
        chosen = None

        # split a shared rail strip only where no start, break or end reaches
        fingers = placement.rows[row]
        for candidates in (tie_candidates(fingers), rail_splits(fingers, row)):
            for candidate in reversed(candidates):
                if (row, candidate) in slots:
                    continue
                # a slot that a later resistor of the lower lane would crowd is no candidate
                try:
                    trial = place(schematic, None, limit, 0.0, spread, groups,
                                  slots=frozenset(slots | {(row, candidate)}))
                except PlaceError:
                    continue
                if reaches(trial, row, index, offset):
                    chosen = candidate
                    break
            if chosen is not None:
                break
        if chosen is None:
            finger = fingers[index]
            raise PlaceError(f"{schematic.name}: no start, break or end of the {row} row, and no split of a "
                             f"{RAILS[row]} strip, puts a tie within {tie_reach(row)} um of {finger.device.name}")
        slots.add((row, chosen))
