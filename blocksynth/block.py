"""Routed block report."""

import argparse
import json
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

from blocksynth.build import RECIPES
from blocksynth.template import TEMPLATE

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "build" / "block"
RESULTS = BLOCK / "flow" / "results" / "ihp-sg13g2" / "bs_block" / "base"
METRICS = BLOCK / "flow" / "logs" / "ihp-sg13g2" / "bs_block" / "base" / "6_report.json"
NETS_TCL = ROOT / "block" / "nets.tcl"
CONFIG = ROOT / "block" / "config.mk"
UTILISATION_KEY = "finish__design__instance__utilization"
UTILISATION_TOLERANCE = 0.002
OPENROAD_GUARD_S = 300
BEGIN = "<!-- block figures: written by python3 -m blocksynth.block --doc (make block-report); do not edit -->"
END = "<!-- end of block figures -->"


class BlockError(RuntimeError):
    pass


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise BlockError(f"{where}: {text!r} is not a number") from None


def macro_sizes(lef_text):
    """Macro name -> (width, height) in um."""
    sizes = {}
    for match in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1\s*$", lef_text, re.M | re.S):
        size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", match.group(2), re.M)
        if not size:
            raise BlockError(f"macro {match.group(1)} has no SIZE")
        sizes[match.group(1)] = (number(size.group(1), match.group(1)), number(size.group(2), match.group(1)))
    if not sizes:
        raise BlockError("the LEF has no macro")
    return sizes


def def_units(def_text):
    """DEF units per um."""
    units = re.search(r"^UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", def_text, re.M)
    if not units:
        raise BlockError("the DEF has no UNITS DISTANCE MICRONS")
    return int(units.group(1))


def placed(def_text):
    """DEF units, the rows' sites, and instance -> master."""
    units = def_units(def_text)
    rows = re.findall(r"^ROW\s+\S+\s+(\S+)\s+-?\d+\s+-?\d+\s+\S+\s+DO\s+(\d+)\s+BY\s+(\d+)\s+STEP\s+(\d+)\s+\d+\s*;",
                      def_text, re.M)
    if not rows:
        raise BlockError("the DEF has no ROW")
    section = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", def_text, re.M | re.S)
    if not section:
        raise BlockError("the DEF has no COMPONENTS section")
    instances = dict(re.findall(r"^\s*-\s+(\S+)\s+(\S+)", section.group(2), re.M))
    if len(instances) != int(section.group(1)):
        raise BlockError(f"the DEF declares {section.group(1)} components and lists {len(instances)}")
    return units, rows, instances


def figures(def_text, lef_text):
    """Cell counts, areas and utilisation of a placed block."""
    units, rows, instances = placed(def_text)
    sizes = macro_sizes(lef_text)
    counts = Counter(instances.values())
    unknown = sorted(set(counts) - set(sizes))
    if unknown:
        raise BlockError(f"the LEF has no size for {', '.join(unknown)}")

    # core from the rows' bounding box, which rows cut around a block leave whole
    for site, _, _, _ in rows:
        if site != TEMPLATE.site_name:
            raise BlockError(f"a row of site {site}, not {TEMPLATE.site_name}")
    segments = row_segments(def_text)
    left = min(x for _, x, _, _, _ in segments)
    right = max(x + sites * step for _, x, _, sites, step in segments)
    bottom = min(y for _, _, y, _, _ in segments)
    top = max(y for _, _, y, _, _ in segments) + TEMPLATE.height * units
    core = (right - left) * (top - bottom) / units ** 2

    # cell area from the LEF sizes
    area = {master: count * sizes[master][0] * sizes[master][1] for master, count in counts.items()}
    fill = sum(value for master, value in area.items() if RECIPES.get(master) and RECIPES[master].role == "fill")
    placed_area = sum(area.values()) - fill
    return {
        "counts": dict(sorted(counts.items())),
        "rows": len({y for _, _, y, _, _ in segments}),
        "core_um2": core,
        "cell_area_um2": placed_area,
        "fill_area_um2": fill,
        "utilisation": placed_area / core,
    }


def row_segments(def_text):
    """Each row of a DEF as (name, x, y, sites, step) in DEF units."""
    rows = re.findall(r"^ROW\s+(\S+)\s+\S+\s+(-?\d+)\s+(-?\d+)\s+\S+\s+DO\s+(\d+)\s+BY\s+1\s+STEP\s+(\d+)\s+\d+\s*;",
                      def_text, re.M)
    if not rows:
        raise BlockError("the DEF has no ROW")
    return [(name, int(x), int(y), int(sites), int(step)) for name, x, y, sites, step in rows]


def locations(def_text):
    """Instance -> (master, x, y) of every placed or fixed component."""
    section = re.search(r"^COMPONENTS\s+\d+\s*;(.*?)^END COMPONENTS", def_text, re.M | re.S)
    if not section:
        raise BlockError("the DEF has no COMPONENTS section")
    found = {}
    for name, master, rest in re.findall(r"^\s*-\s+(\S+)\s+(\S+)([^;]*);", section.group(1), re.M):
        if not re.search(r"\+\s+(?:PLACED|FIXED|COVER)\b", rest):
            continue
        where = re.search(r"\+\s+(?:PLACED|FIXED|COVER)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)", rest)
        if not where:
            raise BlockError(f"unread placement of component {name}")
        found[name] = (master, int(where.group(1)), int(where.group(2)))
    return found


def free_runs(def_text, lef_text):
    """Row name -> the runs of sites between the taps of that row, from left to right."""
    units = def_units(def_text)
    sizes = macro_sizes(lef_text)
    taps = [name for name, recipe in RECIPES.items() if recipe.role == "tap"]
    missing = [name for name in taps if name not in sizes]
    if missing:
        raise BlockError(f"the LEF has no size for {', '.join(missing)}")
    placed_taps = [(x, round(sizes[master][0] * units), y)
                   for master, x, y in locations(def_text).values() if master in taps]

    # split each row at its taps
    runs = {}
    for name, left, y, sites, step in row_segments(def_text):
        right = left + sites * step
        edges = sorted((x, x + width) for x, width, tap_y in placed_taps if tap_y == y and left <= x < right)
        start = left
        found = []
        for low, high in edges:
            if low > start:
                found.append((low - start) // step)
            start = max(start, high)
        if right > start:
            found.append((right - start) // step)
        runs[name] = found
    return runs


def longest_runs(runs, needed):
    """Rows whose longest run holds `needed` sites."""
    return sorted(name for name, found in runs.items() if found and max(found) >= needed)


def check_utilisation(own, metrics):
    """Compare the utilisation worked out here with the flow's own figure."""
    if UTILISATION_KEY not in metrics:
        raise BlockError(f"the flow's metrics have no {UTILISATION_KEY}")
    theirs = number(str(metrics[UTILISATION_KEY]), UTILISATION_KEY)
    if abs(own - theirs) > UTILISATION_TOLERANCE:
        raise BlockError(f"utilisation {own:.4f} from the DEF and LEF, {theirs:.4f} from the flow")
    return theirs


def dont_touch_names(config_text):
    """The nets that block/config.mk marks dont_touch."""
    found = re.findall(r"^export\s+DONT_TOUCH_NETS\s*=(.*)$", config_text, re.M)
    if len(found) != 1 or not found[0].split():
        raise BlockError("the block's config.mk must set DONT_TOUCH_NETS once, to at least one net")
    return found[0].split()


def nets(odb, names):
    """Net name -> (dont_touch, instance pins) read from an OpenROAD database."""
    environment = dict(os.environ, BLOCK_ODB=str(odb), BLOCK_NETS=" ".join(names))
    try:
        result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(NETS_TCL)], env=environment,
                                capture_output=True, text=True, timeout=OPENROAD_GUARD_S, stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise BlockError("openroad is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise BlockError(f"openroad did not finish reading {odb}") from error
    if result.returncode != 0:
        raise BlockError(f"openroad failed on {odb}: {result.stderr.strip() or result.stdout.strip()}")
    return read_nets(result.stdout, names)


def read_nets(text, names):
    found = {}
    ended = False
    for line in text.splitlines():
        if not line.startswith("net ") and line != "end of nets":
            continue
        if line == "end of nets":
            ended = True
            continue
        words = line.split()
        if len(words) == 3 and words[2] == "missing":
            raise BlockError(f"net {words[1]} is not in the block")
        if len(words) < 5 or words[2] != "dont_touch" or words[3] not in ("0", "1") or words[4] != "pins":
            raise BlockError(f"unread line: {line}")
        found[words[1]] = (words[3] == "1", tuple(words[5:]))
    if not ended:
        raise BlockError("the net dump did not finish")
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"no line for net {', '.join(missing)}")
    return found


def table(data, utilisation_flow, seconds, cores, roomy):
    lines = [BEGIN, "", "| figure | value |", "|---|---|"]
    for master, count in data["counts"].items():
        lines.append(f"| `{master}` instances | {count} |")
    lines += [
        f"| rows | {data['rows']} |",
        f"| core area (um2) | {data['core_um2']:.1f} |",
        f"| cell area without fill (um2) | {data['cell_area_um2']:.1f} |",
        f"| utilisation, from the DEF and LEF | {data['utilisation'] * 100:.1f} % |",
        f"| utilisation, from the flow's report | {utilisation_flow * 100:.1f} % |",
        f"| rows with a free run of {TEMPLATE.free_run_sites} sites | {', '.join(f'`{name}`' for name in roomy)} |",
        f"| flow time on {cores} cores | {seconds / 60:.1f} minutes |",
        "", END,
    ]
    return "\n".join(lines)


def write_doc(path, text):
    content = path.read_text()
    if content.count(BEGIN) != 1 or content.count(END) != 1:
        raise BlockError(f"{path} must hold the block figures' markers once each")
    head, rest = content.split(BEGIN)
    _, tail = rest.split(END)
    path.write_text(head + text + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Report the routed test block's figures.")
    parser.add_argument("--doc", type=Path, help="rewrite the figures table in this file")
    args = parser.parse_args(argv)
    try:
        # read the flow's results
        def_text = (RESULTS / "6_final.def").read_text()
        lef_text = (BLOCK / "platform" / "lef" / "blocksynth.lef").read_text()
        metrics = json.loads(METRICS.read_text())
        seconds_text, cores_text = (BLOCK / "flow_time.txt").read_text().split()
        seconds, cores = number(seconds_text, "flow time"), int(number(cores_text, "cores"))

        # check the figures and the untouched nets
        data = figures(def_text, lef_text)
        theirs = check_utilisation(data["utilisation"], metrics)
        roomy = longest_runs(free_runs(def_text, lef_text), TEMPLATE.free_run_sites)
        if not roomy:
            raise BlockError(f"no row of the block holds a free run of {TEMPLATE.free_run_sites} sites between taps")
        missing = sorted(set(RECIPES) - set(data["counts"]))
        if missing:
            raise BlockError(f"the block does not use {', '.join(missing)}")
        kept = dont_touch_names(CONFIG.read_text())
        for name, (marked, pins) in nets(BLOCK / "6_final.odb", kept).items():
            if not marked:
                raise BlockError(f"net {name} lost its dont_touch mark")
            print(f"{name}: dont_touch, {len(pins)} pins", flush=True)
    except (OSError, ValueError, BlockError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    text = table(data, theirs, seconds, cores, roomy)
    print(text, flush=True)
    if args.doc:
        write_doc(args.doc, text)
        print(f"wrote the block figures into {args.doc}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
