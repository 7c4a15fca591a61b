"""Inverter versions against the kit's."""

import bisect
import datetime
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from blocksynth import characterise, liberty, place, sizes  # noqa: E402
from blocksynth.rules import kit_root  # noqa: E402

KIT_CELLS = Path("libs.ref", "sg13g2_stdcell")
KIT_LIB = KIT_CELLS / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_LEF = KIT_CELLS / "lef" / "sg13g2_stdcell.lef"
TYPICAL = "blocksynth_typ_1p20V_25C.lib"
STUDY = ROOT / "build" / "inv_1_kit"
SIGNOFF_REPORT = STUDY / "signoff" / "run" / "report.json"
REPORT = ROOT / "studies" / "inv_1_compare.md"
GENERATOR = "python3 studies/inv_1_compare.py"

# the common point is the kit table's index point nearest to these
AIM_SLEW_NS = 0.04
AIM_LOAD_PF = 0.005

# index values this close to a table's end count as inside it
EDGE = 1e-9

# The second simulation must match a table entry this closely. Between index points the bilinear
# value runs up to 3 % low, because the delay bends upwards between the 0.01 and 0.04 ns rows.
AT_INDEX = 0.005
AT_COMMON = 0.04

# At the fastest input and largest load the rise delays go as the PMOS widths this closely.
AT_LARGE_LOAD = 0.03

TRANSITION = "input_net_transition"
LOAD = "total_output_net_capacitance"


class CompareError(RuntimeError):
    pass


@dataclass(frozen=True)
class Table:
    kind: str
    slews: list
    loads: list
    values: list


@dataclass(frozen=True)
class Version:
    label: str
    lib: Path
    cell: str
    lef: Path
    site_lef: Path
    site: str
    netlist: Path | None = None
    schematic: Path | None = None
    folder: str = ""

    @property
    def pmos_um(self):
        return sum(device.w for device in place.read_schematic(self.schematic).devices if device.row == "p")


def versions():
    kit = kit_root()
    return [
        Version("bs_inv_1 as drawn", ROOT / "lib" / TYPICAL, "bs_inv_1", ROOT / "lef" / "bs_inv_1.lef",
                ROOT / "lef" / "bs_site.lef", "bs_site", ROOT / "build" / "extracted" / "bs_inv_1.spice",
                ROOT / "cells" / "bs_inv_1.spice", "drawn"),
        Version("bs_inv_1 with kit widths", STUDY / "lib" / TYPICAL, "bs_inv_1", STUDY / "lef" / "bs_inv_1.lef",
                ROOT / "lef" / "bs_site.lef", "bs_site", STUDY / "extracted" / "bs_inv_1.spice",
                ROOT / "studies" / "inv_1" / "bs_inv_1.spice", "kit_widths"),
        Version("sg13g2_inv_1 (kit)", kit / KIT_LIB, "sg13g2_inv_1", kit / KIT_LEF, kit / KIT_LEF, "CoreSite"),
    ]


def shown(path):
    path = Path(path).resolve()
    if path.is_relative_to(ROOT):
        return path.relative_to(ROOT).as_posix()
    if path.is_relative_to(kit_root().parent):
        return "$PDK_ROOT/" + path.relative_to(kit_root().parent).as_posix()
    return str(path)


def percent(share, digits=0):
    return f"{share * 100:.{digits}f} %"


# tables

def index(table, template, key):
    """An index of a table, or of its template where the table gives none."""
    source = table if key in table.attributes else template
    rows = source.floats(key)
    if len(rows) != 1 or len(rows[0]) < 2:
        raise CompareError(f"{table.kind} has {key} {rows}, expected one row of two values or more")
    values = rows[0]
    if any(not math.isfinite(value) for value in values) or any(b <= a for a, b in zip(values, values[1:])):
        raise CompareError(f"{table.kind} has {key} {values}, which does not rise")
    return values


def read_table(library, timing, kind):
    """One delay table, checked against its template's axes."""
    group = timing.one(kind)
    template = library.one("lu_table_template", group.name)
    axes = (template.attributes.get("variable_1"), template.attributes.get("variable_2"))
    if axes != (TRANSITION, LOAD):
        raise CompareError(f"{kind} uses template {group.name} with axes {axes}, expected {(TRANSITION, LOAD)}")
    slews, loads = index(group, template, "index_1"), index(group, template, "index_2")
    values = group.floats("values")
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise CompareError(f"{kind} is not {len(slews)} by {len(loads)}")
    if any(not math.isfinite(value) or value <= 0 for row in values for value in row):
        raise CompareError(f"{kind} holds a delay that is not a positive number")
    return Table(kind, slews, loads, values)


def arc_tables(path, cell, output="Y", related="A"):
    """cell_rise and cell_fall of one cell's arc from `related` to `output`."""
    library = liberty.read(path)
    cells = library.find("cell", cell)
    if len(cells) != 1:
        raise CompareError(f"{shown(path)} has {len(cells)} cells named {cell}")
    try:
        timings = [group for group in cells[0].one("pin", output).find("timing")
                   if group.attributes.get("related_pin") == related]
        if len(timings) != 1:
            raise CompareError(f"{len(timings)} timing arcs from {related} to {output}")
        return read_table(library, timings[0], "cell_rise"), read_table(library, timings[0], "cell_fall")
    except (CompareError, liberty.LibertyError) as error:
        raise CompareError(f"{shown(path)}: {cell}: {error}") from None


def segment(points, value, name):
    """Index of the lower end of the interval of `points` that holds `value`."""
    if value < points[0] - EDGE or value > points[-1] + EDGE:
        raise CompareError(f"{name} {value:g} lies outside the table's {points[0]:g} to {points[-1]:g}")
    return min(max(bisect.bisect_right(points, value) - 1, 0), len(points) - 2)


def interpolate(table, slew, load):
    """Bilinear value of a table at one input transition and load."""
    i = segment(table.slews, slew, f"{table.kind}: input transition")
    j = segment(table.loads, load, f"{table.kind}: load")
    u = (slew - table.slews[i]) / (table.slews[i + 1] - table.slews[i])
    v = (load - table.loads[j]) / (table.loads[j + 1] - table.loads[j])
    rows = table.values
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def nearest(points, aim):
    return min(points, key=lambda point: abs(point - aim))


def worst(rise, fall):
    """The larger delay and its edge."""
    if not (math.isfinite(rise) and math.isfinite(fall)):
        raise CompareError(f"rise {rise} or fall {fall} is not a number")
    return ("rise", rise) if rise >= fall else ("fall", fall)


# sizes

SITE = re.compile(r"^\s*SITE\s+(\S+)\s*$")


def site_width(path, name):
    """Width in um of the SITE `name` in a LEF."""
    inside = False
    for line in Path(path).read_text(encoding="utf-8").splitlines():
        match = SITE.match(line)
        if match:
            inside = match.group(1) == name
            continue
        words = line.replace(";", " ").split()
        if inside and words[:1] == ["SIZE"] and len(words) == 4 and words[2] == "BY":
            return float(words[1])
        if words[:2] == ["END", name]:
            inside = False
    raise CompareError(f"{shown(path)} gives no SIZE for SITE {name}")


def sites_of(version, width):
    step = site_width(version.site_lef, version.site)
    count = round(width / step)
    if abs(count * step - width) > 1e-6:
        raise CompareError(f"{version.label}: width {width:g} um is no whole number of {step:g} um sites")
    return count


def figures(version, slew, load):
    """Delays at the common point and size of one version."""
    rise_table, fall_table = arc_tables(version.lib, version.cell)
    rise, fall = interpolate(rise_table, slew, load), interpolate(fall_table, slew, load)
    edge, delay = worst(rise, fall)
    width, height = sizes.macro_size(version.lef, version.cell)
    area = width * height

    # check the Liberty's area against the LEF's
    stated = float(liberty.read(version.lib).one("cell", version.cell).attributes["area"])
    if abs(stated - area) > 1e-3 * area:
        raise CompareError(f"{version.label}: Liberty area {stated:g} um2, LEF area {area:g} um2")
    return {"version": version, "sites": sites_of(version, width), "height": height, "area": area,
            "rise": rise, "fall": fall, "edge": edge, "worst": delay, "product": area * delay,
            "tables": {"rise": rise_table, "fall": fall_table}}


# second simulation

def simulated_delay(netlist, cell, edge, slew_ns, load_pf, corner, folder):
    """Delay in ns from A to Y at half VDD, from ngspice's own trig and targ on a 20 to 80 % ramp."""
    vdd = corner.vdd
    ports = characterise.subckt_ports(netlist, cell)
    ramp = slew_ns / 0.6 * 1e-9
    start = 0.2e-9
    low, high = (vdd, 0.0) if edge == "rise" else (0.0, vdd)
    input_edge = "fall" if edge == "rise" else "rise"
    lines = characterise.deck_head(f"second check of {cell} output {edge}", corner, netlist, cell, ports)
    lines += [
        f"vin A 0 pwl(0 {low:g} {start:g} {low:g} {start + ramp:.6g} {high:g})",
        f"cload Y 0 {load_pf * 1e-12:g}",
        ".control",
        "set numdgt=10",
        f"tran 0.05p {start + ramp + 0.5e-9:.6g} 0 0.05p",
        f"meas tran delay trig v(A) val={vdd / 2:g} {input_edge}=1 targ v(Y) val={vdd / 2:g} {edge}=1",
        'echo "DELAY $&delay"',
        ".endc",
        ".end",
    ]
    log = characterise.run_deck("\n".join(lines) + "\n", folder, f"second check of {cell} {edge}")
    found = [line.split(None, 1)[1] for line in log.splitlines() if line.startswith("DELAY ")]
    if len(found) != 1:
        raise CompareError(f"{shown(folder)}: expected one DELAY line, read {len(found)}")
    (delay,) = characterise.numbers(found[0], 1, shown(folder))
    return delay * 1e9


def second_check(row, points, corner):
    """Table against a second simulation at each (name, slew, load, tolerance) point, both edges."""
    version = row["version"]
    results = []
    for edge in ("rise", "fall"):
        for name, slew, load, tolerance in points:
            print(f"simulating {version.label}, output {edge}, at {slew:g} ns and {load:g} pF", flush=True)
            folder = STUDY / "check" / version.folder / f"{edge}_{name}"
            simulated = simulated_delay(version.netlist, version.cell, edge, slew, load, corner, folder)
            table = interpolate(row["tables"][edge], slew, load)
            difference = simulated / table - 1
            if abs(difference) > tolerance:
                raise CompareError(f"{version.label} {edge} at {slew:g} ns and {load:g} pF: the table gives "
                                   f"{table:.5f} ns, the second simulation {simulated:.5f} ns, "
                                   f"{difference:+.1%} apart, over {tolerance:.1%}")
            results.append((version.label, edge, f"{slew:g} ns, {load:g} pF", table, simulated, difference))
    return results


def signoff_verdicts(cell):
    """Status of the cell in the drc and lvs checks of the variant's signoff run."""
    try:
        report = json.loads(SIGNOFF_REPORT.read_text(encoding="utf-8"))
    except (OSError, json.JSONDecodeError) as error:
        raise CompareError(f"cannot read {shown(SIGNOFF_REPORT)}: {error}") from None
    verdicts = {}
    for check in ("drc", "lvs"):
        items = [item for item in report.get("checks", {}).get(check, {}).get("items", []) if item.get("name") == cell]
        if len(items) != 1 or items[0].get("status") != "pass":
            raise CompareError(f"{shown(SIGNOFF_REPORT)}: {cell} has not passed {check}: {items}")
        verdicts[check] = items[0].get("text", "")
    return verdicts


# report

def product_reason(winner, loser):
    """Why the loser's area times worst delay is the larger, in one clause."""
    area = loser["area"] / winner["area"] - 1
    delay = loser["worst"] / winner["worst"] - 1
    if area > 0 > delay:
        return f"its {percent(area)} more area buys only {percent(-delay)} less worst delay"
    if area < 0 < delay:
        return f"its {percent(-area)} less area costs {percent(delay)} more worst delay"
    return f"its area and its worst delay are both the larger, by {percent(area)} and {percent(delay)}"


def document(rows, checks, point, aim_index, large, corner, verdicts, today):
    slew, load = point
    (large_slew, large_load), large_ratio = large
    drawn, variant, kit = rows
    winner, loser = sorted((drawn, variant), key=lambda row: row["product"])
    rise_ratio = variant["rise"] / drawn["rise"]
    width_ratio = drawn["version"].pmos_um / variant["version"].pmos_um
    gap = min(abs(row["rise"] / row["fall"] - 1) for row in (drawn, variant))
    sources = [f"`{shown(row['version'].lib)}`" for row in rows]
    lines = [
        "# Inverter versions against the kit's",
        "",
        f"Generated by `{GENERATOR}` on {today} from {sources[0]}, {sources[1]} and {sources[2]}.",
        "",
        f"All figures are typical ({corner.name}, {corner.vdd:.2f} V, {corner.temp:g} C) and belong to the arc from A "
        f"to Y at an input transition of {slew:g} ns and a load of {load:g} pF. That is the kit table's index point "
        f"nearest to {AIM_SLEW_NS:g} ns and {AIM_LOAD_PF:g} pF, so the kit's figures are its own table entries, and "
        "our tables, which have other index points, are interpolated bilinearly there. Areas come from each cell's "
        f"LEF SIZE. The kit's row is {kit['height']:g} um tall against our {drawn['height']:g} um, so its "
        f"{kit['sites']} sites cover {percent(kit['area'] / drawn['area'] - 1)} more area than the drawn "
        f"inverter's {drawn['sites']}.",
        "",
        "| version | sites | area (um2) | rise (ns) | fall (ns) | worst (ns) | area x worst (um2 ns) | against the kit |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| {row['version'].label} | {row['sites']} | {row['area']:.4f} | {row['rise']:.4f} | "
                     f"{row['fall']:.4f} | {row['worst']:.4f} ({row['edge']}) | {row['product']:.4f} | "
                     f"{row['product'] / kit['product']:.2f} |")
    lines += [
        "",
        f"Of our two versions, {winner['version'].label} has the smaller area times worst delay. The other, "
        f"{loser['version'].label}, loses because {product_reason(winner, loser)}.",
        "",
        "## The kit-width version",
        "",
        "Its schematic is `studies/inv_1/bs_inv_1.spice`, with the PMOS at 1.12 um in two fingers of 0.56 um. "
        f"The placer needs {variant['sites']} sites for it. You can build, check and characterise it again with "
        "these commands, none of which writes into the library's build.",
        "",
        "    build/venv/bin/python studies/inv_1/draw.py",
        "    signoff extract studies/inv_1/extract.toml bs_inv_1 --to build/inv_1_kit/extracted --out build/inv_1_kit/signoff/extract",
        "    signoff run studies/inv_1/extract.toml --only drc,lvs --out build/inv_1_kit/signoff/run",
        "    build/venv/bin/python -m blocksynth.characterise bs_inv_1 --build build/inv_1_kit "
        "--extracted build/inv_1_kit/extracted --limits studies/inv_1/typical_corner.toml --jobs 4",
        "    build/venv/bin/python -m blocksynth.liberty --build build/inv_1_kit",
        "",
        f"In `{shown(SIGNOFF_REPORT)}` it passes drc ({verdicts['drc']}) and lvs ({verdicts['lvs']}).",
        "",
        "## Second check",
        "",
        "A second ngspice run drives each of our extracted netlists with its own straight ramp and measures the delay "
        "from A to Y at half VDD with ngspice's trig and targ, apart from the characteriser's deck. It runs at our "
        f"tables' index point {aim_index[0]:g} ns and {aim_index[1]:g} pF, where the table must agree within "
        f"{percent(AT_INDEX, 1)}, and at the common point, where the bilinear value must agree within "
        f"{percent(AT_COMMON)}. "
        f"Rise and fall differ by {percent(gap)} or more at the common point, so a swapped pair of tables or a "
        "factor of 2 fails the run.",
        "",
        "| version | output edge | point | table (ns) | second simulation (ns) | difference |",
        "|---|---|---|---|---|---|",
    ]
    for label, edge, name, table, simulated, difference in checks:
        lines.append(f"| {label} | {edge} | {name} | {table:.5f} | {simulated:.5f} | {difference * 100:+.2f} % |")
    lines += [
        "",
        "The rise delay also goes as the PMOS width where the load swamps the cell's own capacitance. At our "
        f"tables' fastest input and largest load ({large_slew:g} ns, {large_load:g} pF) the kit-width version's rise "
        f"delay is {large_ratio:.3f} of the drawn inverter's, against a PMOS width ratio of "
        f"{drawn['version'].pmos_um:g}/{variant['version'].pmos_um:g} = {width_ratio:.3f}, and the run fails if "
        f"the two differ by more than {percent(AT_LARGE_LOAD)}. At the common point, with {load * 1000:g} fF of "
        f"load, the ratio is {rise_ratio:.3f}.",
    ]
    return "\n".join(lines) + "\n"


def main():
    today = datetime.date.today().isoformat()
    found = versions()
    kit = found[-1]

    # pick the common point from the kit's table
    print(f"reading {shown(kit.lib)}", flush=True)
    kit_rise, _ = arc_tables(kit.lib, kit.cell)
    slew, load = nearest(kit_rise.slews, AIM_SLEW_NS), nearest(kit_rise.loads, AIM_LOAD_PF)
    print(f"common point: {slew:g} ns input transition, {load:g} pF load", flush=True)

    # read delays and sizes of each version
    rows = []
    for version in found:
        print(f"reading {version.cell} from {shown(version.lib)} and {shown(version.lef)}", flush=True)
        rows.append(figures(version, slew, load))

    # check that the second simulation can tell rise from fall
    gap = min(abs(row["rise"] / row["fall"] - 1) for row in rows[:2])
    if gap <= AT_COMMON:
        raise CompareError(f"rise and fall differ by only {gap:.1%}, within the second check's {AT_COMMON:.0%}")

    # check the variant's drawing and both tables against a second simulation
    verdicts = signoff_verdicts("bs_inv_1")
    print(f"signoff: bs_inv_1 with kit widths passes drc ({verdicts['drc']}) and lvs ({verdicts['lvs']})", flush=True)
    corner = next(corner for corner in characterise.read_corners(ROOT / characterise.LIMITS) if corner.process == "tt")
    own = rows[0]["tables"]["rise"]
    aim_index = (nearest(own.slews, slew), nearest(own.loads, load))
    points = [("index", *aim_index, AT_INDEX), ("common", slew, load, AT_COMMON)]
    checks = second_check(rows[0], points, corner) + second_check(rows[1], points, corner)

    # check that the wider PMOS pulls up faster, by its width where the load swamps the cell
    if rows[1]["rise"] >= rows[0]["rise"]:
        raise CompareError("the kit-width version's rise delay is not shorter than the drawn one's")
    large = (own.slews[0], own.loads[-1])
    large_ratio = interpolate(rows[1]["tables"]["rise"], *large) / interpolate(own, *large)
    width_ratio = rows[0]["version"].pmos_um / rows[1]["version"].pmos_um
    print(f"rise delay ratio {large_ratio:.3f} at {large[0]:g} ns and {large[1]:g} pF, "
          f"PMOS width ratio {width_ratio:.3f}", flush=True)
    if abs(large_ratio / width_ratio - 1) > AT_LARGE_LOAD:
        raise CompareError(f"at {large[0]:g} ns and {large[1]:g} pF the rise delay ratio is {large_ratio:.3f}, "
                           f"more than {percent(AT_LARGE_LOAD)} from the PMOS width ratio {width_ratio:.3f}")

    # write the document
    text = document(rows, checks, (slew, load), aim_index, (large, large_ratio), corner, verdicts, today)
    print(text, flush=True)
    REPORT.write_text(text, encoding="utf-8")
    print(f"wrote {shown(REPORT)}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CompareError, liberty.LibertyError, sizes.SizeError, characterise.CharacteriseError,
            place.PlaceError, OSError) as error:
        print(f"comparison failed: {error}", file=sys.stderr)
        sys.exit(1)
