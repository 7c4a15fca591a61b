"""Device placement from the schematic."""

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

# kit devices it knows but cannot draw in a row
OTHER_DEVICES = {
    "ihp-sg13g2": {"sg13_hv_nmos", "sg13_hv_pmos", "rhigh", "rppd", "rsil", "cap_cmim"},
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
class Schematic:
    name: str
    ports: tuple
    devices: tuple
    path: str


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


@dataclass
class Pad:
    """A gate contact in the band, or at the outer end of a row for a bias gate."""

    net: str
    x: float
    y: float
    fingers: list = field(default_factory=list)
    where: str = "band"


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
        if model not in models:
            if model in OTHER_DEVICES.get(kit, ()):
                raise PlaceError(f"{where}: {words[0]} is a {model}, which the placer cannot draw in a row")
            raise PlaceError(f"{where}: {words[0]} has model {model}, which is no MOS device of kit {kit}")

        if len(plain) != 5:
            raise PlaceError(f"{where}: {words[0]} has {len(plain) - 1} nets, a MOS device needs 4")

        # read the device's parameters
        params = {}
        for word in words[6:]:
            if "=" not in word:
                raise PlaceError(f"{where}: unread parameter {word}")
            key, value = word.split("=", 1)
            params[key.lower()] = value
        for key in ("w", "l"):
            if key not in params:
                raise PlaceError(f"{where}: {words[0]} has no {key}")
        if params.get("m", "1") not in ("1", "1.0"):
            raise PlaceError(f"{where}: {words[0]} has m={params['m']}; repeat the instance instead")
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
    for device in devices:
        for net in (device.drain, device.gate, device.source, device.bulk):
            other = spelled.setdefault(net.lower(), net)
            if other != net:
                raise PlaceError(f"{path}:{device.line}: {name}: nets {other} and {net} differ only in case")

    # every port other than the rails must reach a device
    touched = {net for device in devices for net in (device.drain, device.gate, device.source, device.bulk)}
    for port in ports:
        if devices and port not in touched:
            number = next(number for number, text in lines if text.split()[:1] and text.split()[0].lower() == ".subckt")
            raise PlaceError(f"{path}:{number}: {name}: port {port} reaches no device")
    for device in devices:
        rail = RAILS[device.row]
        if device.bulk != rail:
            raise PlaceError(f"{path}:{device.line}: {name}: {device.name} has its bulk on {device.bulk}, not {rail}")
    return Schematic(name, ports, tuple(devices), str(path))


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
    """How far a row's actives may reach towards their rail: Act.b to the mirrored row, and for
    NMOS gates pSD.j to the substrate tie's pSD across the rail."""
    half = rules.rule("Act.b") / 2
    if row == "n":
        return snap_up(max(half, rules.rule("pSD.j")))
    return snap(TEMPLATE.height - half)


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


def contacted_gap(left_l, right_l):
    return left_l / 2 + 2 * rules.rule("Cnt.f") + rules.rule("Cnt.a") + right_l / 2


def end_reach():
    """Gate edge to active end across an end strip."""
    return rules.rule("Cnt.f") + rules.rule("Cnt.a") + rules.rule("Cnt.c")


def break_gap(left_l, right_l):
    return left_l / 2 + 2 * end_reach() + rules.rule("Act.b") + right_l / 2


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


def order(fingers, limit=SEARCH_LIMIT):
    """Order both rows so that neighbours share strips and paired gates share a column.

    A move takes one finger of a device in one orientation. The search visits moves in the
    schematic's order and keeps the first ordering with the fewest breaks and band reopenings.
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

    best = {"cost": None, "moves": None}
    visited = [0]
    total = len(fingers)

    def step(moves, placed, ends, band_net, closed, cost):
        visited[0] += 1
        if visited[0] > limit:
            return
        if best["cost"] is not None and cost >= best["cost"]:
            return
        if placed == total:
            best["cost"], best["moves"] = cost, list(moves)
            return
        for gate in gates:
            n_left, p_left = left_count(gate, "n"), left_count(gate, "p")
            options = []
            if n_left and p_left:
                options += [(n, p) for n in choices(gate, "n") for p in choices(gate, "p")]
            if n_left > p_left:
                options += [(n, None) for n in choices(gate, "n")]
            if p_left > n_left:
                options += [(None, p) for p in choices(gate, "p")]
            for n, p in options:
                added = 0
                new_ends = dict(ends)
                new_band, new_closed = band_net, closed
                for row, pick in (("n", n), ("p", p)):
                    if pick is None:
                        continue
                    name, left, right = pick
                    if new_ends[row] is not None and new_ends[row] != left:
                        added += 1
                    new_ends[row] = right
                    if band[name] and gate != new_band:
                        if gate in new_closed:
                            added += 2
                        new_closed = new_closed | ({new_band} if new_band else set())
                        new_band = gate
                for pick in (n, p):
                    if pick:
                        remaining[pick[0]] -= 1
                moves.append(Move(n, p))
                step(moves, placed + (n is not None) + (p is not None), new_ends, new_band, new_closed, cost + added)
                moves.pop()
                for pick in (n, p):
                    if pick:
                        remaining[pick[0]] += 1

    step([], 0, {"n": None, "p": None}, None, frozenset(), 0)
    if best["moves"] is None:
        raise PlaceError(f"no row order found in {limit} steps")
    return best["moves"], best["cost"], visited[0]


# columns

class Sweep:
    """Place gate columns left to right under the row, pairing and band rules.

    The band holds one run of poly per gate net. A finger contacted at its outer end still
    reaches the band with its end cap, so it stands in the band as an obstacle of no net.
    """

    def __init__(self, spread=0.0):
        self.spread = spread
        self.last = {"n": None, "p": None}
        self.band = None
        self.band_right = None
        self.pad_half = pad_half()
        self.poly_space = rules.rule("Gat.b")

    def least(self, finger, shared, contacted):
        row = finger.row
        previous = self.last[row]
        if previous is None:
            x = side_margin(row) + end_reach() + finger.l / 2
        elif shared and contacted:
            x = previous.x + max(contacted_gap(previous.l, finger.l), self.step_gap(previous, finger))
        elif shared:
            x = previous.x + previous.l / 2 + self.poly_space + finger.l / 2
        else:
            x = previous.x + break_gap(previous.l, finger.l)
        net = finger.gate if finger.contact == "band" else None
        if self.band_right is not None and (net is None or self.band != net):
            x = max(x, self.band_right + self.poly_space + self.spread + (self.pad_half if net else finger.l / 2))
        return x

    def step_gap(self, left, right):
        """Gate to gate across a shared strip where the widths differ: room for the Gat.d cut."""
        if abs(left.w - right.w) < 1e-9:
            return 0.0
        narrow, wide = (left, right) if left.w < right.w else (right, left)
        reach = poly_reach(narrow)
        return reach + rules.rule("Gat.d") + rules.rule("Act.a") + wide.l / 2

    def place(self, fingers, shared, contacted):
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
        width = device.w / count
        if abs(snap(width) - width) > 1e-6:
            raise PlaceError(f"{schematic.path}:{device.line}: {schematic.name}: {device.name} folds into {count} "
                             f"fingers of {width:.4f} um, off the {grid()} um grid")
        contact = "outer" if outer_contacted(device, width) else "band"
        fingers += [Finger(device, index, snap(width), contact=contact) for index in range(count)]
    return fingers


@functools.lru_cache(maxsize=64)
def row_order(schematic, limit):
    """The rows' order of a schematic, searched once however many widths and sides are tried."""
    check_pass_gates(schematic)
    return order(fingers_of(schematic), limit)


def place(schematic, sites=None, limit=SEARCH_LIMIT, align=0.5, spread=0.0):
    """Order, fold and column-place every device of a schematic, with its gate pads.

    `align` puts the content at the left (0), middle (0.5) or right (1) of the spare width, and
    `spread` adds room between the band runs of different nets for pads and wires.
    """
    moves, breaks, visited = row_order(schematic, limit)
    fingers = fingers_of(schematic)

    # take the fingers in the searched order
    pool = {}
    for finger in fingers:
        pool.setdefault(finger.device.name, []).append(finger)
    taken = {name: 0 for name in pool}
    sequence = []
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
        sequence.append(chosen)

    # place columns
    inner = internal_nets(schematic)
    sweep = Sweep(spread)
    rows = {"n": [], "p": []}
    for chosen in sequence:
        shared, contacted = [], []
        for finger in chosen:
            previous = sweep.last[finger.row]
            same = previous is not None and previous.right == finger.left
            shared.append(same)
            contacted.append(not (same and finger.left in inner and abs(previous.w - finger.w) < 1e-9))
        sweep.place(chosen, shared, contacted)
        for finger in chosen:
            rows[finger.row].append(finger)

    # align every active of a row to its band-side edge
    for row, members in rows.items():
        edge = row_edge(row, [finger.w for finger in members])
        for finger in members:
            if row == "n":
                finger.y0, finger.y1 = round(edge - finger.w, 4), edge
            else:
                finger.y0, finger.y1 = edge, round(edge + finger.w, 4)

    strips = row_strips(rows, inner)
    pads = band_pads(rows) + outer_pads(rows)

    # size the cell and put the content at the asked side
    extent = content_extent(rows, pads)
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
    return Placement(schematic, rows, strips, pads, width, sites, breaks, visited)


def row_strips(rows, inner):
    strips = []
    for row, fingers in rows.items():
        previous = None
        for finger in fingers:
            if previous is None or previous.right != finger.left:
                if previous is not None:
                    strips.append(Strip(row, previous.right, snap(previous.x + previous.l / 2 + rules.rule("Cnt.f")
                                                                  + rules.rule("Cnt.a") / 2), previous, None))
                strips.append(Strip(row, finger.left, snap(finger.x - finger.l / 2 - rules.rule("Cnt.f")
                                                           - rules.rule("Cnt.a") / 2), None, finger))
            else:
                contacted = not (finger.left in inner and abs(previous.w - finger.w) < 1e-9)
                reach = rules.rule("Cnt.f") + rules.rule("Cnt.a") / 2
                low = previous.x + previous.l / 2 + reach
                high = finger.x - finger.l / 2 - reach
                strips.append(Strip(row, finger.left, snap((low + high) / 2), previous, finger, contacted))
            previous = finger
        if previous is not None:
            strips.append(Strip(row, previous.right, snap(previous.x + previous.l / 2 + rules.rule("Cnt.f")
                                                          + rules.rule("Cnt.a") / 2), previous, None))
    return strips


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


def content_extent(rows, pads):
    """Width from the cell's left side to the right end of the rightmost active or pad, with its margin."""
    right = 0.0
    for row, fingers in rows.items():
        if fingers:
            last = fingers[-1]
            right = max(right, last.x + last.l / 2 + end_reach() + side_margin(row))
    for pad in pads:
        right = max(right, pad.x + pad_half() + rules.rule("Gat.b") / 2)
    return round(right, 4)
