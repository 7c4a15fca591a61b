"""Placement test cases."""

import argparse
import sys
from pathlib import Path

from blocksynth import build, layout, lef, stack_case

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "place"

# cases drawn shape by shape instead of placed from their schematic
DRAWN = {stack_case.NAME: stack_case.write}


def recipe(path):
    return layout.Recipe(Path(path).stem, schematic_path=str(path))


def build_case(path, build_dir):
    case = recipe(path)
    build.build_cell(case, build_dir)
    plan = layout.plan(case)
    print(f"case {case.name}: {plan.sites} sites, {plan.placement.breaks} breaks", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the placement test cases for signoff/cases.toml.")
    parser.add_argument("cases", nargs="*", help="case names (default: every schematic in tests/cases/place)")
    parser.add_argument("--build", default="build/cases", help="build folder")
    args = parser.parse_args(argv)
    paths = [CASES / f"{name}.spice" for name in args.cases] or sorted(CASES.glob("*.spice"))
    build_dir = Path(args.build)
    failed = []
    for path in paths:
        try:
            if path.stem in DRAWN:
                DRAWN[path.stem](build_dir)
            else:
                build_case(path, build_dir)
        except (layout.LayoutError, lef.AbstractError, OSError) as error:
            print(f"case {path.stem} failed: {error}", flush=True)
            failed.append(path.stem)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
