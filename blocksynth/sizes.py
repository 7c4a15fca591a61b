"""Cell sizes from LEF."""

import argparse
import re
import sys
from pathlib import Path

from blocksynth.cells.static import RECIPES
from blocksynth.rules import KIT, kit_root

KIT_LEF = Path("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")
PROJECT_LEF = Path(__file__).resolve().parents[1] / "lef"
BEGIN = "<!-- size table: written by python3 -m blocksynth.sizes (make views) from lef/ and the kit's LEF; do not edit -->"
END = "<!-- end of size table -->"

MACRO = re.compile(r"^\s*MACRO\s+(\S+)\s*$")
SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$")


class SizeError(RuntimeError):
    pass


def macro_size(path, name):
    """Width and height in um that the LEF at `path` gives the macro `name`."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise SizeError(f"cannot read {path}: {error}") from error

    # collect every SIZE statement inside the macro
    found = False
    inside = None
    sizes = []
    for number, line in enumerate(text.splitlines(), 1):
        match = MACRO.match(line)
        if match:
            inside = match.group(1)
            found = found or inside == name
            continue
        words = line.split()
        if inside is None:
            continue
        if words == ["END", inside]:
            inside = None
            continue
        if inside != name or words[:1] != ["SIZE"]:
            continue
        match = SIZE.match(line)
        try:
            width, height = float(match.group(1)), float(match.group(2))
        except (AttributeError, ValueError):
            raise SizeError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        if width <= 0 or height <= 0:
            raise SizeError(f"{path}:{number}: {name} has a size of {width} by {height}")
        sizes.append((width, height))

    # expect exactly one
    if not found:
        raise SizeError(f"{path} has no macro {name}")
    if len(sizes) != 1:
        raise SizeError(f"{path} gives {name} {len(sizes)} SIZE statements")
    return sizes[0]


def kit_size(cell, kit=KIT):
    """Size of one of the kit's standard cells, from the kit's own LEF."""
    root = kit_root(kit)
    if not root.is_dir():
        raise SizeError(f"no kit {kit} under {root.parent}")
    return macro_size(root / KIT_LEF, cell)


def cell_size(cell, folder=PROJECT_LEF):
    """Size of one of the library's cells, from its committed LEF."""
    return macro_size(Path(folder) / f"{cell}.lef", cell)


def table(recipes=RECIPES, folder=PROJECT_LEF, kit=KIT):
    """Markdown rows of each cell's size beside its kit counterpart's."""
    rows = [
        "| cell | function | size (um) | area (um2) | kit cell | kit size (um) | kit area (um2) | area against the kit cell |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for name in sorted(recipes):
        recipe = recipes[name]
        width, height = cell_size(name, folder)
        row = [f"`{name}`", recipe.function, f"{width:g} x {height:g}", f"{width * height:.2f}"]
        if recipe.counterpart:
            kit_width, kit_height = kit_size(recipe.counterpart, kit)
            ratio = width * height / (kit_width * kit_height)
            row += [f"`{recipe.counterpart}`", f"{kit_width:g} x {kit_height:g}",
                    f"{kit_width * kit_height:.2f}", f"{ratio * 100:.0f} %"]
        else:
            row += ["none", "", "", ""]
        rows.append("| " + " | ".join(row) + " |")
    return "\n".join(rows) + "\n"


def replace_table(text, rows):
    """Text with the rows between the size table's markers replaced."""
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise SizeError("expected one size table between its two markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return f"{head}{BEGIN}\n{rows}{END}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the cell size table into a Markdown file.")
    parser.add_argument("document", type=Path, help="file holding the table's markers, such as README.md")
    args = parser.parse_args(argv)

    # rewrite the table
    text = args.document.read_text(encoding="utf-8")
    args.document.write_text(replace_table(text, table()), encoding="utf-8")
    print(f"wrote the size table of {len(RECIPES)} cells into {args.document}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
