"""Cell datasheets."""

import argparse
import datetime
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from blocksynth import bias, breakdown, place, sizes
from blocksynth.cells.mcml import BS_MCML_BIAS
from blocksynth.cells.static import RECIPES
from blocksynth.liberty import LibertyError, read
from blocksynth.rules import kit_root

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "python3 -m blocksynth.datasheet"
LAYER_PROPERTIES = Path("libs.tech", "klayout", "tech", "sg13g2.lyp")
PIXELS_PER_UM = 200

# the typical corner comes first and gets the full tables
CORNERS = (
    ("Typical", "blocksynth_typ_1p20V_25C"),
    ("Slow", "blocksynth_slow_1p08V_125C"),
    ("Fast", "blocksynth_fast_1p32V_m40C"),
)
DELAYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGIES = ("rise_power", "fall_power")
SUPPLIES = {"primary_power": "power supply", "primary_ground": "ground supply"}


class DatasheetError(RuntimeError):
    pass


@dataclass
class Arc:
    pin: str
    output: str
    transitions: list
    loads: list
    tables: dict = field(default_factory=dict)


@dataclass
class Figures:
    """What one corner library says about one cell."""

    path: Path
    date: str
    comment: str
    voltage: float
    temperature: float
    area: float
    directions: dict
    capacitances: dict
    marks: set
    leakage: list
    cell_leakage: float
    arcs: list


def shown(path):
    """Path as the documents and messages give it, relative to the project where it can be."""
    try:
        return Path(path).resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return str(path)


def figure(value):
    """Three significant digits, without an exponent."""
    if value == 0:
        return "0"
    digits = max(0, 2 - math.floor(math.log10(abs(value))))
    return f"{value:.{digits}f}"


def axis(value):
    return f"{round(value, 6):g}"


def number(group, key):
    try:
        value = float(group.attributes[key])
    except KeyError:
        raise DatasheetError(f"{group.kind} {group.name} has no {key}") from None
    except ValueError:
        raise DatasheetError(f"{group.kind} {group.name} has a {key} of {group.attributes[key]!r}") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{group.kind} {group.name} has a {key} of {value}")
    return value


def vector(table, key):
    rows = table.floats(key)
    if len(rows) != 1 or not rows[0]:
        raise DatasheetError(f"{table.kind} has {len(rows)} rows in {key}, expected one")
    return rows[0]


def lookup(group, kind, arc):
    """Values of one table, after checking its shape against its indices and the arc's."""
    table = group.one(kind)
    transitions, loads = vector(table, "index_1"), vector(table, "index_2")
    values = table.floats("values")
    if len(values) != len(transitions):
        raise DatasheetError(f"{kind} from {arc.pin} has {len(values)} rows of values for {len(transitions)} input transitions")
    for row in values:
        if len(row) != len(loads):
            raise DatasheetError(f"{kind} from {arc.pin} has a row of {len(row)} values for {len(loads)} loads")
        if not all(math.isfinite(value) for value in row):
            raise DatasheetError(f"{kind} from {arc.pin} holds a value that is not a number")
    if transitions != arc.transitions or loads != arc.loads:
        raise DatasheetError(f"{kind} from {arc.pin} has other indices than the arc's other tables")
    return values


def library_run(library):
    """Date and comment of the run that wrote the library."""
    date = library.attributes.get("date", "")
    if not re.fullmatch(r"\d{4}-\d{2}-\d{2}", date):
        raise DatasheetError(f"library {library.name} has no date of the form YYYY-MM-DD")
    try:
        datetime.date.fromisoformat(date)
    except ValueError:
        raise DatasheetError(f"library {library.name} has a date of {date}") from None
    comment = library.attributes.get("comment", "")
    if not comment:
        raise DatasheetError(f"library {library.name} has no comment")
    return date, comment


def arcs_of(cell, recipe):
    arcs = []
    for output, function in recipe.logic.items():
        pin = cell.one("pin", output)
        if pin.attributes.get("function") != function:
            raise DatasheetError(f"output {output} has the function {pin.attributes.get('function')!r}, the recipe {function!r}")
        timings = pin.find("timing")
        if not timings:
            raise DatasheetError(f"output {output} has no timing")
        for timing in timings:
            related = timing.attributes.get("related_pin", "")
            if not related:
                raise DatasheetError(f"output {output} has a timing group without a related pin")
            first = timing.one("cell_rise")
            arc = Arc(related, output, vector(first, "index_1"), vector(first, "index_2"))
            for kind in DELAYS:
                arc.tables[kind] = lookup(timing, kind, arc)

            # match the energy tables by their related pin
            powers = [group for group in pin.find("internal_power") if group.attributes.get("related_pin") == related]
            if len(powers) != 1:
                raise DatasheetError(f"output {output} has {len(powers)} internal_power groups from {related}")
            for kind in ENERGIES:
                arc.tables[kind] = lookup(powers[0], kind, arc)
            arcs.append(arc)
    return arcs


def corner_figures(path, name, recipe):
    """Figures of one cell from one corner library; any fault names the file and the cell."""
    try:
        library = read(path)
        if library.kind != "library" or library.name != Path(path).stem:
            raise DatasheetError(f"the top group is {library.kind} {library.name}, not library {Path(path).stem}")
        date, comment = library_run(library)
        cells = library.find("cell", name)
        if len(cells) != 1:
            raise DatasheetError(f"the library has {len(cells)} cells of that name")
        cell = cells[0]

        # ports against the recipe
        directions = {group.name: SUPPLIES.get(group.attributes.get("pg_type")) for group in cell.find("pg_pin")}
        directions |= {group.name: group.attributes.get("direction") for group in cell.find("pin")}
        if sorted(directions) != sorted(recipe.ports):
            raise DatasheetError(f"ports {sorted(directions)} differ from the recipe's {sorted(recipe.ports)}")
        for port, direction in directions.items():
            allowed = {"output"} if port in recipe.logic else {"input", "power supply", "ground supply"}
            if direction not in allowed:
                raise DatasheetError(f"port {port} has the direction {direction}, the recipe wants {' or '.join(sorted(allowed))}")
        inputs = [port for port in recipe.ports if directions[port] == "input"]
        capacitances = {port: number(cell.one("pin", port), "capacitance") for port in inputs}

        # leakage of every input state
        leakage = [(group.attributes.get("when", ""), number(group, "value")) for group in cell.find("leakage_power")]
        if len(leakage) != (2 ** len(inputs) if inputs else 0) or any(not state for state, _ in leakage):
            raise DatasheetError(f"{len(leakage)} leakage states for {len(inputs)} inputs")
        figures = Figures(
            path=Path(path),
            date=date,
            comment=comment,
            voltage=number(library, "nom_voltage"),
            temperature=number(library, "nom_temperature"),
            area=number(cell, "area"),
            directions=directions,
            capacitances=capacitances,
            marks={mark for mark in ("dont_touch", "dont_use") if cell.attributes.get(mark) == "true"},
            leakage=leakage,
            cell_leakage=number(cell, "cell_leakage_power"),
            arcs=arcs_of(cell, recipe),
        )
    except (DatasheetError, LibertyError, ValueError) as error:
        raise DatasheetError(f"{shown(path)}, cell {name}: {error}") from error
    return figures


def full_table(arc, kinds, scale):
    """Rows of the whole table, each entry the rise figure and then the fall figure."""
    rise, fall = (arc.tables[kind] for kind in kinds)
    lines = [
        f"| {arc.pin} transition (ps) | " + " | ".join(f"{axis(load * 1000)} fF" for load in arc.loads) + " |",
        "|---|" + "---|" * len(arc.loads),
    ]
    for i, transition in enumerate(arc.transitions):
        entries = [f"{figure(rise[i][j] * scale)} / {figure(fall[i][j] * scale)}" for j in range(len(arc.loads))]
        lines.append(f"| {axis(transition * 1000)} | " + " | ".join(entries) + " |")
    return lines


def diagonal_table(arc, kinds, titles):
    """Rows of the table's diagonal, the i-th input transition with the i-th load."""
    if len(arc.transitions) != len(arc.loads):
        raise DatasheetError(f"the tables from {arc.pin} to {arc.output} are not square, so they have no diagonal")
    lines = [
        f"| {arc.pin} transition (ps) | {arc.output} load (fF) | " + " | ".join(titles) + " |",
        "|---|---|" + "---|" * len(kinds),
    ]
    for i, (transition, load) in enumerate(zip(arc.transitions, arc.loads)):
        entries = [figure(arc.tables[kind][i][i] * 1000) for kind in kinds]
        lines.append(f"| {axis(transition * 1000)} | {axis(load * 1000)} | " + " | ".join(entries) + " |")
    return lines


def corner_section(title, figures, full, first_title):
    lines = [
        f"## {title} corner, {figures.voltage:g} V and {figures.temperature:g} C",
        "",
        f"Figures from {shown(figures.path)}, characterised on {figures.date} by make "
        "(blocksynth.characterise, ngspice on the netlist that signoff extract writes). "
        f'The library\'s comment reads "{figures.comment}".',
        "",
    ]

    # timing and energy of each arc
    for arc in figures.arcs:
        pin, output = arc.pin, arc.output
        if full:
            lines += [
                f"### Delay from {pin} to {output}",
                "",
                f"Rows give the transition of {pin} in ps and columns the load on {output}. "
                f"Each entry gives the delay in ps for {output} rising, then for {output} falling.",
                "",
                *full_table(arc, ("cell_rise", "cell_fall"), 1000),
                "",
                f"### Transition of {output} from {pin}",
                "",
                f"Each entry gives the transition time of {output} in ps, rising and then falling.",
                "",
                *full_table(arc, ("rise_transition", "fall_transition"), 1000),
                "",
                f"### Internal energy from {pin} to {output}",
                "",
                f"Each entry gives the internal energy in fJ per transition of {output}, rising and then falling.",
                "",
                *full_table(arc, ENERGIES, 1000),
                "",
            ]
        else:
            delays = ("rise delay (ps)", "fall delay (ps)", "rise transition (ps)", "fall transition (ps)")
            lines += [
                f"### Delay and transition from {pin} to {output}",
                "",
                f"These rows are the diagonal of the library's {len(arc.transitions)} x {len(arc.loads)} tables, "
                f"each transition of {pin} with the load in the same place. "
                f"The {first_title.lower()} corner above has the full tables.",
                "",
                *diagonal_table(arc, DELAYS, delays),
                "",
                f"### Internal energy from {pin} to {output}",
                "",
                *diagonal_table(arc, ENERGIES, ("rise energy (fJ)", "fall energy (fJ)")),
                "",
            ]

    # leakage
    lines += ["### Leakage", ""]
    if figures.leakage:
        lines += ["| input state | leakage (pW) |", "|---|---|"]
        lines += [f"| `{state}` | {figure(value)} |" for state, value in figures.leakage]
        lines.append("")
    lines += [f"The library gives a cell leakage of {figure(figures.cell_leakage)} pW.", ""]
    return lines


def size_section(name, recipe, lef_folder):
    try:
        width, height = sizes.cell_size(name, lef_folder)
        rows = [f"| `{name}` | {width:g} x {height:g} | {width * height:.2f} |"]
        if recipe.counterpart:
            kit_width, kit_height = sizes.kit_size(recipe.counterpart)
            rows.append(f"| `{recipe.counterpart}` (kit) | {kit_width:g} x {kit_height:g} | {kit_width * kit_height:.2f} |")
    except sizes.SizeError as error:
        raise DatasheetError(f"cell {name}: {error}") from error
    lines = ["## Size", "", "| cell | size (um) | area (um2) |", "|---|---|---|", *rows, ""]
    if recipe.counterpart:
        ratio = width * height / (kit_width * kit_height)
        lines.append(f"`{name}` takes {ratio * 100:.0f} % of the area of the kit's `{recipe.counterpart}`.")
        if not math.isclose(height, kit_height):
            lines[-1] += f" The kit's cell is {kit_height:g} um tall and this one {height:g} um, so compare areas rather than widths."
    else:
        lines.append(f"No kit cell is named as the counterpart of `{name}`.")
    return lines + [""], width * height


def picture(name, pictures, out):
    """The layout section, linking the picture that make views draws."""
    link = Path(os.path.relpath(Path(pictures) / f"{name}.png", out)).as_posix()
    return [
        "## Layout",
        "",
        f"![{name} layout]({link})",
        "",
        "`make views` draws this picture into build/datasheets/, which git does not track. "
        "Run it before you follow the link.",
        "",
    ]


def text(name, lib_folder=ROOT / "lib", lef_folder=ROOT / "lef", out=ROOT / "doc" / "datasheets",
         pictures=ROOT / "build" / "datasheets"):
    """Markdown of one cell's datasheet."""
    recipe = RECIPES[name]
    corners = [(title, corner_figures(Path(lib_folder) / f"{library}.lib", name, recipe)) for title, library in CORNERS]
    typical = corners[0][1]
    size, area = size_section(name, recipe, lef_folder)

    # the libraries must describe the committed abstract
    for _, figures in corners:
        if not math.isclose(figures.area, area, rel_tol=1e-4):
            raise DatasheetError(f"{shown(figures.path)}, cell {name}: area {figures.area:g} um2, the LEF gives {area:g} um2")

    lines = [
        f"# {name}",
        "",
        f"Generated by `{GENERATOR}` (make views) from lib/, lef/ and the kit's LEF. Do not edit this file.",
        "",
        "## Function",
        "",
        f"The function of `{name}` is {recipe.function}.",
    ]
    if recipe.logic:
        for output, function in recipe.logic.items():
            lines[-1] += f" The libraries give output {output} the Liberty function `{function}`."
    else:
        lines[-1] += " It has no logic, so the libraries give it no timing or energy tables."
    marks = set.intersection(*(figures.marks for _, figures in corners))
    if marks:
        lines[-1] += f" They mark it {' and '.join(sorted(marks))}."
    if not recipe.devices:
        lines += [
            "",
            "Its extracted netlist holds no device, only wiring capacitance, so its leakage figures "
            "leave out the well and substrate junctions.",
        ]

    # ports
    lines += ["", "## Ports", ""]
    if typical.capacitances:
        lines += ["| port | direction | capacitance at the typical corner (fF) |", "|---|---|---|"]
        for port in recipe.ports:
            capacitance = typical.capacitances.get(port)
            lines.append(f"| {port} | {typical.directions[port]} | {figure(capacitance * 1000) if capacitance is not None else 'n/a'} |")
    else:
        lines += ["| port | direction |", "|---|---|"]
        lines += [f"| {port} | {typical.directions[port]} |" for port in recipe.ports]
    lines += ["", *size]

    # picture
    lines += picture(name, pictures, out)

    # corners
    first_title = CORNERS[0][0]
    for index, (title, figures) in enumerate(corners):
        lines += corner_section(title, figures, index == 0, first_title)
    return "\n".join(lines).rstrip("\n") + "\n"


# the architecture's estimate of the bias cell's width, in um
BIAS_ESTIMATE_UM = 130


def bias_library(path):
    """Figures of the bias cell from one of its corner libraries; any fault names the file and the cell."""
    try:
        library = read(path)
        if library.kind != "library" or library.name != Path(path).stem:
            raise DatasheetError(f"the top group is {library.kind} {library.name}, not library {Path(path).stem}")
        date, comment = library_run(library)
        cells = library.find("cell", bias.CELL)
        if len(cells) != 1:
            raise DatasheetError(f"the library has {len(cells)} cells of that name")
        cell = cells[0]
        directions = {group.name: group.attributes.get("direction") for group in cell.find("pin")}
        wanted = {"IREF": "input", **{net: "output" for net in bias.BIAS_NETS}}
        if directions != wanted:
            raise DatasheetError(f"pins {directions}, not {wanted}")
        figures = {
            "path": Path(path), "date": date, "comment": comment,
            "voltage": number(library, "nom_voltage"), "temperature": number(library, "nom_temperature"),
            "area": number(cell, "area"), "power": number(cell, "cell_leakage_power"),
            "supply": number(cell, "supply_current"), "iref": number(cell, "iref_current"),
            "iref_voltage": number(cell, "iref_voltage"), "wire": number(cell, "load_wire_capacitance"),
            "iref_capacitance": number(cell.one("pin", "IREF"), "capacitance"),
            "muxes": number(cell, "load_muxes"),
        }
        for net in bias.BIAS_NETS:
            pin = cell.one("pin", net)
            figures[net] = {key: number(pin, key) for key in ("bias_voltage", "max_capacitance", "load_pin_capacitance")}
    except (DatasheetError, LibertyError, ValueError) as error:
        raise DatasheetError(f"{shown(path)}, cell {bias.CELL}: {error}") from error
    return figures


def bias_text(lib_folder=ROOT / "lib", lef_folder=ROOT / "lef", out=ROOT / "doc" / "datasheets",
              pictures=ROOT / "build" / "datasheets"):
    """Markdown of the bias cell's datasheet, with its width placed again and broken down."""
    name = bias.CELL
    corners = []
    for title, library in CORNERS:
        path = Path(lib_folder) / f"{library.replace('blocksynth_', f'{name}_', 1)}.lib"
        corners.append((title, bias_library(path)))
    typical = corners[0][1]
    try:
        width, height = sizes.macro_size(Path(lef_folder) / f"{name}.lef", name)
    except sizes.SizeError as error:
        raise DatasheetError(f"cell {name}: {error}") from error
    for _, figures in corners:
        if not math.isclose(figures["area"], width * height, rel_tol=1e-4):
            raise DatasheetError(f"{shown(figures['path'])}, cell {name}: area {figures['area']:g} um2, "
                                 f"the LEF gives {width * height:g} um2")

    # place the cell again for the breakdown of its width
    try:
        placement = place.place(BS_MCML_BIAS.schematic(), BS_MCML_BIAS.sites, groups=BS_MCML_BIAS.groups,
                                ties=BS_MCML_BIAS.own_ties)
        halves = breakdown.breakdown(placement)
    except (place.PlaceError, ValueError) as error:
        raise DatasheetError(f"cell {name}: cannot place it for the breakdown: {error}") from error
    if not math.isclose(placement.width, width, abs_tol=1e-3):
        raise DatasheetError(f"cell {name}: placed {placement.width:g} um wide, the LEF gives {width:g} um")
    muxes = round(typical["muxes"])
    lines = [
        f"# {name}",
        "",
        f"Generated by `{GENERATOR}` (make views) from lib/, lef/ and a placement of `cells/{name}.spice`. "
        "Do not edit this file.",
        "",
        "## Function",
        "",
        f"`{name}` holds VRFN, the tail bias, and VRFP, the load bias, of up to {muxes} SRMCML muxes "
        f"({2 * muxes} tails) from a reference current of {figure(typical['iref'])} uA into IREF. "
        "An amplifier sets VRFP so that a replica of a mux's stage 2 drops across its load what the reference "
        "current drops across R_ref, which sets the SRMCML swing. It has no logic: its libraries give it no timing, "
        "and they mark it dont_touch and dont_use. You place it as a block with its wells tied inside; "
        "it needs no tap beside it.",
        "",
        "## Ports",
        "",
        "| port | direction | at the typical corner |",
        "|---|---|---|",
        f"| IREF | input | {figure(typical['iref'])} uA in, at {typical['iref_voltage']:.3f} V, "
        f"{typical['iref_capacitance']:.3f} pF |",
    ]
    for net in bias.BIAS_NETS:
        lines.append(f"| {net} | output | {typical[net]['bias_voltage']:.3f} V, at most "
                     f"{typical[net]['max_capacitance']:.3f} pF |")
    lines += ["| VDD | power supply | |", "| VSS | ground supply | |", ""]

    # load
    lines += [
        "## Load",
        "",
        f"Each output's `max_capacitance` is the full load that the cell was characterised with: "
        f"{figure(typical['wire'])} pF of wire and {muxes} muxes, each counted with the larger of its bias pin's "
        "capacitance awake and asleep. The pin capacitance is that of the mux schematic "
        f"(`cells/{bias.LOAD_CELL}.spice`) at {bias.FREQUENCY_HZ / 1e6:g} MHz, because the mux has no extracted "
        "netlist yet. The reference current's own power, drawn from the source that feeds IREF, is not in "
        "the cell's figures. IREF's capacitance is that of its node at the same frequency, where XRN joins it to VRFN "
        "and so to VRFN's whole load.",
        "",
        "## Size",
        "",
        "| cell | size (um) | area (um2) | area per mux (um2) |",
        "|---|---|---|---|",
        f"| `{name}` | {width:g} x {height:g} | {width * height:.2f} | {width * height / muxes:.2f} |",
        "",
        f"The architecture estimated about {BIAS_ESTIMATE_UM} um of width; the placement takes {placement.sites} "
        f"sites ({width:g} um). The breakdown of the placed width, by half (each finger's active and gate with "
        f"{breakdown.GATE_MARGIN:g} um either side, resistor bodies without heads, tie columns), is:",
        "",
        "| half | MOS | resistors | ties | empty |",
        "|---|---|---|---|---|",
    ]
    rows = {"lower": "lower (NMOS row and lower lane)", "upper": "upper (PMOS row and upper lane)"}
    for half, figures in halves.items():
        lines.append(f"| {rows[half]} | {figures['mos']:.1f} sites | {figures['resistors']:.1f} sites "
                     f"({figures['resistor_count']}) | {figures['ties']:.1f} sites ({figures['tie_count']}) "
                     f"| {figures['empty']:.1f} sites |")

    # picture
    lines += ["", *picture(name, pictures, out)]
    lines += [
        "## Corners",
        "",
        "| corner | VRFN (V) | VRFP (V) | IREF (V) | VDD current (uA) | power from VDD (uW) "
        "| VRFN max load (pF) | VRFP max load (pF) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for title, figures in corners:
        lines.append(
            f"| {title}, {figures['voltage']:g} V, {figures['temperature']:g} C "
            f"| {figures['VRFN']['bias_voltage']:.4f} | {figures['VRFP']['bias_voltage']:.4f} "
            f"| {figures['iref_voltage']:.4f} | {figures['supply']:.2f} | {figures['power'] / 1e6:.2f} "
            f"| {figures['VRFN']['max_capacitance']:.3f} | {figures['VRFP']['max_capacitance']:.3f} |"
        )
    lines += ["", "These figures come from make (blocksynth.bias, ngspice on the netlist that signoff extract "
              "writes, at the full load), through these libraries:", ""]
    for title, figures in corners:
        lines.append(f"- {title}: {shown(figures['path'])}, characterised on {figures['date']}")
    return "\n".join(lines).rstrip("\n") + "\n"


def draw(name, gds, png):
    """Picture of the cell's layout, in the kit's colours where it has them."""
    if not Path(gds).is_file():
        raise DatasheetError(f"cannot draw {name}: {shown(gds)} is missing (make cells writes it)")
    try:
        import klayout.lay as lay
    except ImportError as error:
        raise DatasheetError(f"cannot draw {name}: {error}") from error

    # load the layout and its layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(gds), True)
    cell = view.cellview(index).layout().cell(name)
    if cell is None:
        raise DatasheetError(f"cannot draw {name}: {shown(gds)} has no cell {name}")
    view.select_cell(cell.cell_index(), index)
    properties = kit_root() / LAYER_PROPERTIES
    if properties.is_file():
        view.load_layer_props(str(properties))
    else:
        print(f"no layer properties at {properties}, drawing {name} in default colours", flush=True)
    view.max_hier()

    # frame the cell with a margin
    box = cell.dbbox()
    margin = 0.1 * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    width, height = round(box.width() * PIXELS_PER_UM), round(box.height() * PIXELS_PER_UM)
    view.save_image_with_options(str(png), width, height, 0, 2, 0, box, False)
    if not Path(png).is_file():
        raise DatasheetError(f"cannot draw {name}: KLayout wrote no {shown(png)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write each cell's datasheet and draw its layout.")
    parser.add_argument("--lib", type=Path, default=ROOT / "lib", help="folder of the corner libraries")
    parser.add_argument("--lef", type=Path, default=ROOT / "lef", help="folder of the cells' LEF")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds", help="folder of the cells' GDS")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheets", help="folder of the datasheets")
    parser.add_argument("--pictures", type=Path, default=ROOT / "build" / "datasheets", help="folder of the pictures")
    parser.add_argument("--no-pictures", action="store_true", help="write the datasheets only")
    args = parser.parse_args(argv)
    names = sorted(RECIPES) + [bias.CELL]

    # read everything before writing anything
    try:
        texts = {name: text(name, args.lib, args.lef, args.out, args.pictures) for name in sorted(RECIPES)}
        texts[bias.CELL] = bias_text(args.lib, args.lef, args.out, args.pictures)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # write the datasheets
    args.out.mkdir(parents=True, exist_ok=True)
    for name in names:
        path = args.out / f"{name}.md"
        path.write_text(texts[name], encoding="utf-8")
        print(f"wrote {shown(path)}", flush=True)

    # draw the pictures
    if args.no_pictures:
        print("skipped the pictures (--no-pictures)", flush=True)
        return 0
    try:
        for name in names:
            png = args.pictures / f"{name}.png"
            draw(name, args.gds / f"{name}.gds", png)
            print(f"wrote {shown(png)}", flush=True)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
