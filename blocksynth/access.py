"""Pin access from the block."""

import argparse
import functools
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from blocksynth import rules
from blocksynth.template import TEMPLATE

NUMBER = r"(-?\d+(?:\.\d+)?)"
MACRO = re.compile(r"^MACRO\s+(\S+)$")
SIZE = re.compile(rf"^SIZE\s+{NUMBER}\s+BY\s+{NUMBER}\s*;$")
ORIGIN = re.compile(rf"^ORIGIN\s+{NUMBER}\s+{NUMBER}\s*;$")
LAYER = re.compile(r"^LAYER\s+(\S+)\s*;$")
RECT = re.compile(rf"^RECT\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s*;$")
PIN_STATEMENTS = ("DIRECTION", "USE", "SHAPE")
BIAS = {"VRFN": TEMPLATE.vrfn_y, "VRFP": TEMPLATE.vrfp_y}
STACK_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4")


class AccessError(RuntimeError):
    pass


@dataclass
class Pin:
    name: str
    use: str = "SIGNAL"
    shapes: dict = field(default_factory=dict)


@dataclass
class Macro:
    name: str
    width: int = 0
    height: int = 0
    pins: dict = field(default_factory=dict)
    obstructions: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Stack:
    """Half widths and half heights in nm of the shapes that a block router stacks on a pin."""

    via: int
    metal1: tuple
    metal2: tuple
    via2_landings: tuple
    metal3: tuple
    metal4: tuple


def nm(value):
    return int(round(value * 1000))


def grid():
    return nm(rules.grid())


def snap_up(value):
    step = grid()
    return math.ceil(value / step - 1e-6) * step


@functools.cache
def stack():
    via = rules.rule("V1.a") / 2
    upper_via = rules.rule("Vn.a") / 2
    least_length = rules.rule("Mn.d") / rules.rule("Mn.a")
    half_wire = rules.rule("Mn.a") / 2

    # Via2 may take its wide enclosure along either axis of the pin's Metal2
    along = nm(upper_via + rules.rule("Vn.c1"))
    across = nm(upper_via + rules.rule("Vn.c"))
    return Stack(
        via=nm(via),
        metal1=(nm(via + rules.rule("V1.c1")), nm(via + rules.rule("V1.c"))),
        metal2=(nm(via + rules.rule("V1.c1")), nm(via + rules.rule("Mn.c"))),
        via2_landings=((along, across), (across, along)),
        metal3=(snap_up(nm(least_length / 2)), max(nm(half_wire), nm(upper_via + rules.rule("Mn.c")))),
        metal4=(max(nm(half_wire), nm(upper_via + rules.rule("Vn.c"))), snap_up(nm(least_length / 2))),
    )


@functools.cache
def signal_tracks():
    """Metal1 tracks in nm where a Via1's Metal2 landing keeps Mn.b from both bias tracks."""
    half_track = nm(TEMPLATE.bias_width / 2)
    space = nm(rules.rule("Mn.b"))
    half = stack().metal2[1]
    return tuple(nm(track) for track in TEMPLATE.tracks
                 if all(abs(nm(track) - nm(bias)) - half_track - half >= space for bias in BIAS.values()))


# reading the abstract

def macro_names(text):
    return [match.group(1) for match in (MACRO.match(line.strip()) for line in text.splitlines()) if match]


def read_rect(line, number):
    match = RECT.match(line)
    if not match:
        raise AccessError(f"line {number}: cannot read {line!r}")
    x0, y0, x1, y1 = (nm(float(value)) for value in match.groups())
    if x1 <= x0 or y1 <= y0:
        raise AccessError(f"line {number}: empty rectangle {line!r}")
    return x0, y0, x1, y1


def read_macro(text, name):
    """The named macro's size, pins and obstructions, in nm."""
    macro = None
    current = None
    context = None
    pin = None
    layer = None
    size_seen = False
    closed = False

    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()

        # skip other macros
        if context is None:
            match = MACRO.match(line)
            if match:
                current = match.group(1)
                if current == name:
                    if macro is not None:
                        raise AccessError(f"line {number}: macro {name} appears twice")
                    macro = Macro(name)
                    context = "macro"
            elif current is not None and words == ["END", current]:
                current = None
            continue

        # macro statements
        if context == "macro":
            if words == ["END", name]:
                context = None
                current = None
                closed = True
            elif words[0] == "SIZE":
                match = SIZE.match(line)
                if not match or size_seen:
                    raise AccessError(f"line {number}: cannot read {line!r}" if not match
                                      else f"line {number}: a second SIZE for {name}")
                macro.width, macro.height = nm(float(match.group(1))), nm(float(match.group(2)))
                size_seen = True
            elif words[0] == "ORIGIN":
                match = ORIGIN.match(line)
                if not match or float(match.group(1)) != 0 or float(match.group(2)) != 0:
                    raise AccessError(f"line {number}: only ORIGIN 0 0 is read, not {line!r}")
            elif words[0] == "PIN":
                if len(words) != 2 or words[1] in macro.pins:
                    raise AccessError(f"line {number}: cannot read {line!r}")
                pin = Pin(words[1])
                macro.pins[pin.name] = pin
                context = "pin"
            elif words == ["OBS"]:
                context = "obs"
                layer = None
            continue

        # pin statements
        if context == "pin":
            if words == ["END", pin.name]:
                context = "macro"
            elif words == ["PORT"]:
                context = "port"
                layer = None
            elif words[0] in PIN_STATEMENTS and line.endswith(";"):
                if words[0] == "USE":
                    pin.use = words[1].rstrip(";")
            else:
                raise AccessError(f"line {number}: unknown statement in PIN {pin.name}: {line!r}")
            continue

        # geometry of a port or of the obstructions
        owner = pin.name if context == "port" else "OBS"
        if words == ["END"]:
            context = "pin" if context == "port" else "macro"
        elif words[0] == "LAYER":
            match = LAYER.match(line)
            if not match:
                raise AccessError(f"line {number}: cannot read {line!r}")
            layer = match.group(1)
        elif words[0] == "RECT":
            if layer is None:
                raise AccessError(f"line {number}: RECT before any LAYER in {owner}")
            shapes = pin.shapes if context == "port" else macro.obstructions
            shapes.setdefault(layer, []).append(read_rect(line, number))
        else:
            raise AccessError(f"line {number}: unknown statement in {owner}: {line!r}")

    # check what was read
    if macro is None:
        raise AccessError(f"no macro {name}")
    if not closed:
        raise AccessError(f"macro {name} has no END {name}")
    if not size_seen:
        raise AccessError(f"macro {name} has no SIZE")
    for item in macro.pins.values():
        if not any(item.shapes.values()):
            raise AccessError(f"{name}: pin {item.name} has no shape")
    return macro


# geometry

def around(x, y, half):
    return x - half[0], y - half[1], x + half[0], y + half[1]


def clear(box, others, space):
    """True where box keeps a Euclidean space of at least `space` from every other box."""
    for other in others:
        dx = max(other[0] - box[2], box[0] - other[2])
        dy = max(other[1] - box[3], box[1] - other[3])
        if dx >= space or dy >= space:
            continue
        if dx <= 0 or dy <= 0 or dx * dx + dy * dy < space * space:
            return False
    return True


def touching(box, other):
    return max(other[0] - box[2], box[0] - other[2]) <= 0 and max(other[1] - box[3], box[1] - other[3]) <= 0


def near(boxes, y, reach):
    return [box for box in boxes if box[1] - reach < y < box[3] + reach]


def inside_cell(macro, boxes):
    return all(box[0] >= 0 and box[1] >= 0 and box[2] <= macro.width and box[3] <= macro.height for box in boxes)


def spans(boxes, y):
    return [(box[0], box[2]) for box in boxes if box[1] <= y <= box[3]]


def grid_points(ranges):
    step = grid()
    points = set()
    for low, high in ranges:
        points.update(range(math.ceil(low / step) * step, high + 1, step))
    return sorted(points)


def pin_access(macro, pin):
    """Access points in nm of one pin: Via1 onto its Metal1 or Via2 onto its Metal2, then Via2 and Via3.

    The stack's Metal2 landing keeps Mn.b from every Metal2 shape of the cell that it does not touch,
    the pin's own included, and its Metal3 from every Metal3 shape.
    """
    shape = stack()
    metal1_space = nm(rules.rule("M1.b"))
    metal_space = nm(rules.rule("Mn.b"))
    tracks = (nm(BIAS[pin.name]),) if pin.name in BIAS else signal_tracks()

    # sort the cell's metal into other nets and the pin's own
    others = {layer: list(macro.obstructions.get(layer, [])) for layer in STACK_LAYERS}
    for item in macro.pins.values():
        if item.name != pin.name:
            for layer in STACK_LAYERS:
                others[layer] += item.shapes.get(layer, [])
    own_metal1 = pin.shapes.get("Metal1", [])
    own_metal2 = pin.shapes.get("Metal2", [])
    own_region = db.Region([db.Box(*box) for box in own_metal2]).merged()

    # every Metal3 and Metal4 shape is a blockage, the pin's own too
    metal3 = others["Metal3"] + pin.shapes.get("Metal3", [])
    metal4 = others["Metal4"] + pin.shapes.get("Metal4", [])

    points = []
    for y in tracks:
        landing1 = near(others["Metal1"], y, shape.metal1[1] + metal1_space)
        landing2 = near(others["Metal2"], y, shape.metal2[1] + metal_space)
        own_landing2 = near(own_metal2, y, shape.metal2[1] + metal_space)
        wires3 = near(metal3, y, shape.metal3[1] + metal_space)
        wires4 = near(metal4, y, shape.metal4[1] + metal_space)
        via1_spans = [] if pin.name in BIAS else spans(own_metal1, y)
        for x in grid_points(via1_spans + spans(own_metal2, y)):
            upper = [around(x, y, shape.metal3), around(x, y, shape.metal4)]
            if not (inside_cell(macro, upper) and clear(upper[0], wires3, metal_space)
                    and clear(upper[1], wires4, metal_space)):
                continue

            # a Via2 straight onto the pin's own Metal2
            direct = any(
                inside_cell(macro, [around(x, y, half)])
                and (db.Region(db.Box(*around(x, y, half))) - own_region).is_empty()
                for half in shape.via2_landings
            )

            # a Via1 onto its Metal1, with landings clear of other nets
            stacked = False
            if not direct and any(low <= x <= high for low, high in via1_spans):
                first, second = around(x, y, shape.metal1), around(x, y, shape.metal2)
                apart = [box for box in own_landing2 if not touching(second, box)]
                stacked = (inside_cell(macro, [first, second]) and clear(first, landing1, metal1_space)
                           and clear(second, landing2 + apart, metal_space))
            if direct or stacked:
                points.append((x, y))
    return points


def access_points(text, macro):
    """Access points in um of each signal pin of a macro, by pin name."""
    cell = read_macro(text, macro)
    found = {}
    for pin in cell.pins.values():
        if pin.use == "SIGNAL" or pin.name in BIAS:
            found[pin.name] = [(round(x / 1000, 3), round(y / 1000, 3)) for x, y in pin_access(cell, pin)]
    return found


def check(text, macro):
    """Access points of every signal pin; AccessError names each pin that has none."""
    found = access_points(text, macro)
    missing = [pin for pin, points in found.items() if not points]
    if missing:
        raise AccessError(f"{macro}: no access point for {', '.join(missing)}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m blocksynth.access",
                                     description="Find where a block router can reach each signal pin of a cell.")
    parser.add_argument("lef", help="LEF file")
    parser.add_argument("macro", nargs="?", help="macro (default: every macro in the file)")
    args = parser.parse_args(argv)

    # read the file
    try:
        text = Path(args.lef).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        print(f"error: cannot read {args.lef}: {error}", file=sys.stderr)
        return 1
    names = [args.macro] if args.macro else macro_names(text)
    if not names:
        print(f"error: {args.lef} holds no macro", file=sys.stderr)
        return 1

    # report each pin's first access point
    failed = False
    for name in names:
        try:
            found = access_points(text, name)
        except AccessError as error:
            print(f"{name}: error: {error}")
            failed = True
            continue
        for pin, points in found.items():
            if points:
                print(f"{name} {pin}: {len(points)} access points, first at x = {points[0][0]:.3f}, y = {points[0][1]:.3f}")
            else:
                print(f"{name} {pin}: no access point")
                failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
