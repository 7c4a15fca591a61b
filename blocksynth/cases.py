"""Placement test cases."""

import argparse
import sys
import tomllib
from pathlib import Path

from blocksynth import build, lane_case, layout, lef, metal_cases, route, stack_case

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "place"
CONFIG = ROOT / "signoff" / "cases.toml"

# cases drawn shape by shape instead of placed from their schematic
DRAWN = {stack_case.NAME: stack_case.write, lane_case.NAME: lane_case.write,
         metal_cases.VIA2_NAME: metal_cases.write_via2_rows, metal_cases.JOG_NAME: metal_cases.write_jog}

# cases drawn as SRMCML cells, with their own ties and routed on Metal1 to Metal3 by negotiation
FAMILIES = {"tie_inside": "srmcml", "tie_past": "srmcml", "lane_tie": "srmcml", "tie_split": "srmcml"}


def recipe(path):
    name = Path(path).stem
    return layout.Recipe(name, schematic_path=str(path), family=FAMILIES.get(name, "static"))


def build_case(path, build_dir):
    case = recipe(path)
    build.build_cell(case, build_dir)
    plan = layout.plan(case)
    print(f"case {case.name}: {plan.sites} sites, {plan.placement.breaks} breaks", flush=True)


def judged(config=CONFIG):
    """The cases that signoff judges: the cells of the configuration's library."""
    try:
        cells = tomllib.loads(Path(config).read_text())["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise SystemExit(f"cannot read the case list from {config}: {error}") from error
    return list(cells)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the placement test cases for signoff/cases.toml.")
    parser.add_argument("cases", nargs="*", help="case names (default: the cases that signoff/cases.toml lists; "
                                                 "the other schematics in tests/cases/place serve the placer's tests only)")
    parser.add_argument("--build", default="build/cases", help="build folder")
    args = parser.parse_args(argv)
    paths = [CASES / f"{name}.spice" for name in args.cases or judged()]
    build_dir = Path(args.build)
    failed = []
    for path in paths:
        try:
            if path.stem in DRAWN:
                DRAWN[path.stem](build_dir)
            else:
                build_case(path, build_dir)
        except (layout.LayoutError, lef.AbstractError, route.RouteError, OSError) as error:
            print(f"case {path.stem} failed: {error}", flush=True)
            failed.append(path.stem)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
