"""Cell characteriser."""

import argparse
import hashlib
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import asdict, dataclass
from pathlib import Path

from blocksynth.cells.static import RECIPES, chosen
from blocksynth.rules import KIT, kit_root

LIMITS = Path("signoff", "blocksynth.limits.toml")
SPICEINIT = Path("libs.tech", "ngspice", ".spiceinit")
MODELS = Path("libs.tech", "ngspice", "models")
OSDI = Path("libs.tech", "ngspice", "osdi")
SUPPLIES = ("VDD", "VSS")

# delay and slew thresholds, shares of VDD; the driver is a straight ramp
INPUT_THRESHOLD = 0.5
OUTPUT_THRESHOLD = 0.5
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8

# index points: input transition in ns, output load in pF
SLEWS = (0.01, 0.04, 0.15, 0.5, 1.5)
LOADS = (0.001, 0.005, 0.02, 0.06, 0.15)

# an edge must end within this share of VDD of its rail
SETTLE_SHARE = 0.02

# start of every edge, after the operating point
EDGE_START_NS = 0.2

# guard against a hung ngspice; a run past it fails the build
HANG_GUARD_S = 900

SEED = 1
PROCESS_NAMES = {"tt": "typ", "ss": "slow", "ff": "fast"}
TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!&|^()01])")


class CharacteriseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    @property
    def label(self):
        """Corner part of a Liberty name, as the kit writes it (typ_1p20V_25C)."""
        volts = f"{self.vdd:.2f}".replace(".", "p")
        degrees = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{PROCESS_NAMES[self.process]}_{volts}V_{degrees}C"

    @property
    def library(self):
        return f"blocksynth_{self.label}"

    def model_lines(self, kit=KIT):
        models = kit_root(kit) / MODELS
        return [
            f".lib {models / 'cornerMOSlv.lib'} mos_{self.process}",
            f".lib {models / 'cornerMOShv.lib'} mos_{self.process}",
            f".lib {models / 'cornerRES.lib'} res_{self.res}",
            f".lib {models / 'cornerCAP.lib'} cap_{self.cap}",
            f".lib {models / 'cornerDIO.lib'} dio_{self.process}",
        ]


def read_corners(path=LIMITS):
    """Corners of the locked limits, in their order."""
    try:
        data = tomllib.loads(Path(path).read_text(encoding="utf-8"))
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"cannot read corners from {path}: {error}") from error
    corners = []
    for entry in data.get("corner", []):
        try:
            corner = Corner(
                entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                entry.get("res", "typ"), entry.get("cap", "typ"),
            )
        except (KeyError, TypeError, ValueError) as error:
            raise CharacteriseError(f"{path}: corner {entry!r} is incomplete: {error}") from error
        if corner.process not in PROCESS_NAMES:
            raise CharacteriseError(f"{path}: corner {corner.name} has unknown process {corner.process}")
        corners.append(corner)
    if not corners:
        raise CharacteriseError(f"{path} has no corner")
    return corners


def evaluate(expression, levels):
    """Value (0 or 1) of a Liberty function such as '!(A&B)|C' at the given pin levels.

    Binding from loose to tight: |, ^, &, !. Operands must be joined by an operator.
    """
    tokens = []
    position = 0
    text = expression.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise CharacteriseError(f"cannot read function {expression!r} at {text[position:]!r}")
        tokens.append(match.group(1))
        position = match.end()
    cursor = [0]

    def peek():
        return tokens[cursor[0]] if cursor[0] < len(tokens) else None

    def take():
        token = peek()
        if token is None:
            raise CharacteriseError(f"cannot read function {expression!r}: it ends early")
        cursor[0] += 1
        return token

    def binary(operator, operand, combine):
        value = operand()
        while peek() == operator:
            take()
            value = combine(value, operand())
        return value

    def primary():
        token = take()
        if token == "!":
            return 1 - primary()
        if token == "(":
            value = either()
            if take() != ")":
                raise CharacteriseError(f"cannot read function {expression!r}: a bracket is not closed")
            return value
        if token in ("0", "1"):
            return int(token)
        if token in levels:
            return int(bool(levels[token]))
        raise CharacteriseError(f"function {expression!r} names {token}, which is no input")

    def both():
        return binary("&", primary, lambda x, y: x & y)

    def exclusive():
        return binary("^", both, lambda x, y: x ^ y)

    def either():
        return binary("|", exclusive, lambda x, y: x | y)

    value = either()
    if peek() is not None:
        raise CharacteriseError(f"cannot read function {expression!r} at {peek()!r}")
    return value


@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    output: str
    input_edge: str
    output_edge: str
    side: tuple = ()

    @property
    def name(self):
        side = "".join(f"_{pin}{level}" for pin, level in self.side)
        return f"{self.pin}{self.input_edge[0]}_{self.output}{self.output_edge[0]}{side}"

    @property
    def sense(self):
        return "positive_unate" if self.input_edge == self.output_edge else "negative_unate"


def inputs_of(recipe):
    return [port for port in recipe.ports if port not in recipe.logic and port not in SUPPLIES]


def candidate_arcs(recipe):
    """Every input edge that moves an output, grouped by (pin, output, input edge) over the side states."""
    inputs = inputs_of(recipe)
    groups = {}
    for output, function in recipe.logic.items():
        for pin in inputs:
            others = [name for name in inputs if name != pin]
            for values in itertools.product((0, 1), repeat=len(others)):
                side = tuple(zip(others, values))
                levels = dict(side)
                low = evaluate(function, {**levels, pin: 0})
                high = evaluate(function, {**levels, pin: 1})
                if low == high:
                    continue
                for input_edge in ("rise", "fall"):
                    after = high if input_edge == "rise" else low
                    output_edge = "rise" if after else "fall"
                    arc = Arc(recipe.name, pin, output, input_edge, output_edge, side)
                    groups.setdefault((pin, output, input_edge), []).append(arc)
    return groups


def slowest(delays):
    """The arc of greatest delay from a list of (arc, delay) pairs."""
    if not delays:
        raise CharacteriseError("no side state to pick from")
    for arc, delay in delays:
        if not math.isfinite(delay):
            raise CharacteriseError(f"{arc.cell} {arc.name}: delay {delay} is not a number")
    return max(delays, key=lambda pair: pair[1])[0]


def ramp_ns(slew_ns):
    """Full 0 to 100 % time of a straight ramp whose lower-to-upper threshold time is `slew_ns`."""
    return slew_ns / (SLEW_UPPER - SLEW_LOWER)


def window_ns(slew_ns, load_pf):
    """Transient stop time that lets the slowest corner settle."""
    return EDGE_START_NS + 2 * ramp_ns(slew_ns) + 0.5 + 40 * load_pf


def subckt_ports(netlist, cell):
    for line in Path(netlist).read_text(encoding="utf-8").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CharacteriseError(f"{netlist} has no subcircuit {cell}")


def deck_head(title, corner, netlist, cell, ports):
    return [
        f"* {title}",
        *corner.model_lines(),
        f".option seed={SEED}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        f'.include "{Path(netlist).resolve()}"',
        f"xdut {' '.join(ports)} {cell}",
        "vvdd VDD 0 {vdd}",
        "vvss VSS 0 0",
    ]


def arc_deck(arc, corner, netlist, ports, points):
    """Deck of one arc over the given (slew, load) points, one line 'POINT i j ...' per point."""
    vdd = corner.vdd
    start = EDGE_START_NS * 1e-9
    lines = deck_head(f"{arc.cell} {arc.name} at {corner.name}", corner, netlist, arc.cell, ports)
    v0, v1 = (0, vdd) if arc.input_edge == "rise" else (vdd, 0)
    lines.append(f".param ramp=1e-11 load=1e-15 vfrom={v0:g} vto={v1:g}")
    lines.append(f"vin {arc.pin} 0 pwl(0 {{vfrom}} {start:g} {{vfrom}} {{{start:g}+ramp}} {{vto}})")
    for pin, level in arc.side:
        lines.append(f"v{pin.lower()} {pin} 0 {vdd * level:g}")
    lines.append(f"cload {arc.output} 0 {{load}}")

    # one transient per grid point
    lower, upper = SLEW_LOWER * vdd, SLEW_UPPER * vdd
    first, second = (lower, upper) if arc.output_edge == "rise" else (upper, lower)
    final = vdd if arc.output_edge == "rise" else 0.0
    lines += [".control", "set numdgt=10"]

    # take the VDD leakage of the states before and after the edge from two operating points
    for name, level in (("before", v0), ("after", v1)):
        lines += [
            f"alterparam vfrom={level:g}",
            f"alterparam vto={level:g}",
            "reset",
            "op",
            f"let leak_{name} = i(vvdd)",
            f"set {name} = $&leak_{name}",
        ]
    lines += [f"alterparam vfrom={v0:g}", f"alterparam vto={v1:g}"]

    for (i, slew), (j, load) in points:
        ramp = ramp_ns(slew) * 1e-9
        stop = window_ns(slew, load) * 1e-9
        step = min(max(min(ramp, 4e3 * load * 1e-12 + 5e-12) / 40, 2e-13), 2e-11)
        crossing = start + INPUT_THRESHOLD * ramp
        lines += [
            f"alterparam ramp={ramp:.6g}",
            f"alterparam load={load * 1e-12:.6g}",
            "reset",
            f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
            f"meas tran tout when v({arc.output})={OUTPUT_THRESHOLD * vdd:g} {arc.output_edge}=1",
            f"meas tran tfirst when v({arc.output})={first:g} {arc.output_edge}=1",
            f"meas tran tsecond when v({arc.output})={second:g} {arc.output_edge}=1",
            f"meas tran charge integ i(vvdd) from={start:g} to={stop:.6g}",
            f"meas tran vend find v({arc.output}) at={0.999 * stop:.6g}",
            f"let delay = tout - {crossing:.9g}",
            "let slew = tsecond - tfirst",
            f"let energy = -{vdd:g} * (charge - $before * {crossing - start:.9g} - $after * {stop - crossing:.9g})",
            f"let settle = abs(vend - {final:g}) / {vdd:g}",
            f'echo "POINT {i} {j} $&delay $&slew $&energy $&settle"',
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitance_deck(pin, side, corner, netlist, ports, cell, outputs):
    """Deck that ramps one input up and then down and prints the charge that each edge takes."""
    vdd = corner.vdd
    start = EDGE_START_NS * 1e-9
    ramp = ramp_ns(SLEWS[0]) * 1e-9
    settle = 2e-9
    fall_start = start + ramp + settle
    stop = fall_start + ramp + settle
    lines = deck_head(f"{cell} {pin} capacitance at {corner.name}", corner, netlist, cell, ports)
    lines.append(
        f"vin {pin} 0 pwl(0 0 {start:g} 0 {start + ramp:g} {vdd:g} {fall_start:g} {vdd:g} {fall_start + ramp:g} 0)"
    )
    for other, level in side:
        lines.append(f"v{other.lower()} {other} 0 {vdd * level:g}")
    for output in outputs:
        lines.append(f"c{output.lower()} {output} 0 {LOADS[0] * 1e-12:g}")
    lines += [
        ".control",
        "set numdgt=10",
        f"tran {ramp / 40:.4g} {stop:.6g} 0 {ramp / 40:.4g}",
        f"meas tran qrise integ i(vin) from={start:g} to={fall_start:g}",
        f"meas tran qfall integ i(vin) from={fall_start:g} to={stop:g}",
        f"let crise = -qrise / {vdd:g}",
        f"let cfall = qfall / {vdd:g}",
        f'echo "CAPACITANCE $&crise $&cfall"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def leakage_deck(recipe, corner, netlist, ports):
    """Deck that prints the VDD power at the operating point of every input state."""
    vdd = corner.vdd
    inputs = inputs_of(recipe)
    lines = deck_head(f"{recipe.name} leakage at {corner.name}", corner, netlist, recipe.name, ports)
    for pin in inputs:
        lines.append(f"v{pin.lower()} {pin} 0 0")
    lines += [".control", "set numdgt=10"]
    for index, state in enumerate(leakage_states(recipe)):
        for pin, level in state.items():
            lines.append(f"alter v{pin.lower()} {vdd * level:g}")
        # count the inputs' gate leakage as well as the supply's
        drawn = " ".join(f"- {vdd * level:g} * i(v{pin.lower()})" for pin, level in state.items())
        lines += [
            "op",
            f"let power = -{vdd:g} * i(vvdd) {drawn}",
            f'echo "STATE {index} $&power"',
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_states(recipe):
    inputs = inputs_of(recipe)
    return [dict(zip(inputs, values)) for values in itertools.product((0, 1), repeat=len(inputs))]


def when(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())
POINT = re.compile(r"^POINT\s+(\d+)\s+(\d+)\s+(.*)$")
CAPACITANCE = re.compile(r"^CAPACITANCE\s+(.*)$")
STATE = re.compile(r"^STATE\s+(\d+)\s+(.*)$")
ERROR = re.compile(r"^\s*(Error|ERROR)\b|\bfailed\b|no such vector|simulation\(s\) aborted")


def numbers(text, count, where):
    words = text.split()
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise CharacteriseError(f"{where}: cannot read {text!r}") from None
    if len(values) != count or not all(math.isfinite(value) for value in values):
        raise CharacteriseError(f"{where}: expected {count} numbers, read {text!r}")
    return values


def check_log(log, where):
    """Fail on any error line that ngspice printed."""
    for line in log.splitlines():
        if ERROR.search(line):
            raise CharacteriseError(f"{where}: ngspice says {line.strip()!r}")


def parse_arc(log, points, where):
    """Delay and slew in ns and energy in pJ at each point; every point once, every edge settled."""
    check_log(log, where)
    found = {}
    for line in log.splitlines():
        match = POINT.match(line.strip())
        if not match:
            continue
        key = (int(match.group(1)), int(match.group(2)))
        if key in found:
            raise CharacteriseError(f"{where}: point {key} printed twice")
        delay, slew, energy, settle = numbers(match.group(3), 4, f"{where} point {key}")
        if settle > SETTLE_SHARE:
            raise CharacteriseError(
                f"{where} point {key}: output ends {settle:.1%} of VDD from its rail, over {SETTLE_SHARE:.0%}"
            )
        if slew <= 0:
            raise CharacteriseError(f"{where} point {key}: slew {slew} is not positive")
        found[key] = (delay * 1e9, slew * 1e9, energy * 1e12)
    expected = {(i, j) for (i, _), (j, _) in points}
    missing = expected - set(found)
    if missing:
        raise CharacteriseError(f"{where}: no result for points {sorted(missing)}")
    extra = set(found) - expected
    if extra:
        raise CharacteriseError(f"{where}: result for unknown points {sorted(extra)}")
    return found


def parse_capacitance(log, where):
    """Rise and fall capacitance in pF."""
    check_log(log, where)
    values = [CAPACITANCE.match(line.strip()) for line in log.splitlines()]
    values = [match for match in values if match]
    if len(values) != 1:
        raise CharacteriseError(f"{where}: expected one capacitance line, read {len(values)}")
    rise, fall = numbers(values[0].group(1), 2, where)
    if rise <= 0 or fall <= 0:
        raise CharacteriseError(f"{where}: capacitance {rise}, {fall} is not positive")
    return rise * 1e12, fall * 1e12


def parse_leakage(log, count, where):
    """VDD power in pW of each input state."""
    check_log(log, where)
    found = {}
    for line in log.splitlines():
        match = STATE.match(line.strip())
        if match:
            index = int(match.group(1))
            if index in found:
                raise CharacteriseError(f"{where}: state {index} printed twice")
            (power,) = numbers(match.group(2), 1, f"{where} state {index}")
            found[index] = power * 1e12
    if sorted(found) != list(range(count)):
        raise CharacteriseError(f"{where}: expected {count} states, read {sorted(found)}")
    return [found[index] for index in range(count)]


def run_deck(deck, folder, where):
    """Run one ngspice process on one thread in its own folder and return its output."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    init = kit_root() / SPICEINIT
    if not init.is_file():
        raise CharacteriseError(f"{where}: no {init}")
    (folder / ".spiceinit").write_text(init.read_text(encoding="utf-8") + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit_root().parent), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(
            ["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
            text=True, timeout=HANG_GUARD_S,
        )
    except FileNotFoundError:
        raise CharacteriseError(f"{where}: ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"{where}: ngspice still running after {HANG_GUARD_S} s") from None
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    if done.returncode != 0:
        raise CharacteriseError(f"{where}: ngspice exited with {done.returncode}, see {folder / 'ngspice.log'}")
    return log


@dataclass
class Job:
    where: str
    folder: Path
    deck: str
    parse: object
    store: object


def grid(slews=SLEWS, loads=LOADS):
    return [((i, slew), (j, load)) for i, slew in enumerate(slews) for j, load in enumerate(loads)]


def cell_jobs(recipe, corner, netlist, build, results, arcs):
    """Every ngspice run of one cell at one corner."""
    ports = subckt_ports(netlist, recipe.name)
    if sorted(ports) != sorted(recipe.ports):
        raise CharacteriseError(f"{netlist}: ports {ports} differ from the recipe's {list(recipe.ports)}")
    folder = Path(build) / "char" / corner.name / recipe.name
    cell = results.setdefault(recipe.name, {"arcs": {}, "capacitance": {}, "leakage": []})
    jobs = []

    # leakage of every input state
    states = leakage_states(recipe)
    where = f"{recipe.name} at {corner.name}, leakage"
    jobs.append(Job(
        where, folder / "leakage", leakage_deck(recipe, corner, netlist, ports),
        lambda log, where=where, count=len(states): parse_leakage(log, count, where),
        lambda value: cell.__setitem__("leakage", [
            {"when": when(state), "power_pw": power} for state, power in zip(states, value)
        ]),
    ))

    # capacitance of each input, with the others at the state of its first arc
    outputs = list(recipe.logic)
    for pin in inputs_of(recipe):
        side = next((arc.side for arc in arcs if arc.pin == pin), ())
        where = f"{recipe.name} at {corner.name}, capacitance of {pin}"
        jobs.append(Job(
            where, folder / f"cap_{pin}", capacitance_deck(pin, side, corner, netlist, ports, recipe.name, outputs),
            lambda log, where=where: parse_capacitance(log, where),
            lambda value, pin=pin: cell["capacitance"].__setitem__(pin, {"rise_pf": value[0], "fall_pf": value[1]}),
        ))

    # delay, slew and energy of each arc over the grid
    points = grid()
    for arc in arcs:
        where = f"{recipe.name} at {corner.name}, arc {arc.name}"
        jobs.append(Job(
            where, folder / arc.name, arc_deck(arc, corner, netlist, ports, points),
            lambda log, where=where: parse_arc(log, points, where),
            lambda value, arc=arc: cell["arcs"].__setitem__(arc.name, {**asdict(arc), "points": {
                f"{i},{j}": {"delay_ns": d, "slew_ns": s, "energy_pj": e} for (i, j), (d, s, e) in value.items()
            }}),
        ))
    return jobs


def run_jobs(jobs, workers):
    """Run jobs on a pool of `workers`, stopping at the first failure."""
    total = len(jobs)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_deck, job.deck, job.folder, job.where): job for job in jobs}
        for count, future in enumerate(as_completed(futures), 1):
            job = futures[future]
            try:
                value = job.parse(future.result())
            except CharacteriseError:
                for other in futures:
                    other.cancel()
                raise
            job.store(value)
            print(f"[{count}/{total}] {job.where}", flush=True)


def pick_arcs(recipe, corner, netlist, build, workers):
    """One arc per (pin, output, edge): the slowest side state at one typical grid point."""
    chosen = []
    trials = []
    point = [((2, SLEWS[2]), (2, LOADS[2]))]
    ports = subckt_ports(netlist, recipe.name)
    for key, arcs in sorted(candidate_arcs(recipe).items()):
        if len(arcs) == 1:
            chosen.append(arcs[0])
            continue
        for arc in arcs:
            trials.append((key, arc))
    measured = {}
    jobs = []
    for key, arc in trials:
        where = f"{recipe.name} at {corner.name}, side state pick for {arc.name}"
        jobs.append(Job(
            where, Path(build) / "char" / "pick" / recipe.name / arc.name, arc_deck(arc, corner, netlist, ports, point),
            lambda log, where=where: parse_arc(log, point, where),
            lambda value, key=key, arc=arc: measured.setdefault(key, []).append((arc, value[(2, 2)][0])),
        ))
    run_jobs(jobs, workers)
    for key in sorted(measured):
        chosen.append(slowest(sorted(measured[key], key=lambda pair: pair[0].name)))
    return sorted(chosen, key=lambda arc: arc.name)


def characterise(cells, corners, build, workers, extracted):
    """Results of every cell at every corner, {corner: {cell: ...}}."""
    typical = next((corner for corner in corners if corner.process == "tt"), corners[0])
    netlists = {}
    for name in cells:
        netlist = Path(extracted) / f"{name}.spice"
        if not netlist.is_file():
            raise CharacteriseError(f"{name}: no extracted netlist {netlist}; run signoff extract first")
        netlists[name] = netlist

    # pick side states once, at the typical corner
    arcs = {name: pick_arcs(RECIPES[name], typical, netlists[name], build, workers) for name in cells}

    # run every corner of every cell in one pool
    results = {corner.name: {} for corner in corners}
    jobs = []
    for corner in corners:
        for name in cells:
            jobs += cell_jobs(RECIPES[name], corner, netlists[name], build, results[corner.name], arcs[name])
    run_jobs(jobs, workers)
    return results


def inputs_digest(names, extracted, limits):
    """Digest of everything the results depend on: netlists, corners, this module and the kit's models."""
    digest = hashlib.sha256()
    paths = [Path(extracted) / f"{name}.spice" for name in names] + [Path(limits), Path(__file__)]
    paths += sorted((kit_root() / MODELS).glob("*.lib")) + sorted((kit_root() / OSDI).glob("*.osdi"))
    paths.append(kit_root() / SPICEINIT)
    for path in paths:
        try:
            digest.update(str(path.name).encode() + b"\0" + path.read_bytes() + b"\0")
        except OSError as error:
            raise CharacteriseError(f"cannot read {path}: {error}") from error
    digest.update(" ".join(names).encode())
    return digest.hexdigest()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the library's cells with ngspice.")
    parser.add_argument("cells", nargs="*", help="cells (default: all)")
    parser.add_argument("--build", default="build", help="build folder")
    parser.add_argument("--extracted", default="build/extracted", help="folder of signoff extract's netlists")
    parser.add_argument("--limits", default=str(LIMITS), help="locked limits with the corners")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once")
    parser.add_argument("--force", action="store_true", help="run even where the inputs are unchanged")
    args = parser.parse_args(argv)
    names = chosen(parser, args.cells)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    # skip the runs when the last results came from the same inputs
    out = Path(args.build) / "char"
    start = time.monotonic()
    try:
        digest = inputs_digest(names, args.extracted, args.limits)
        try:
            last = json.loads((out / "results.json").read_text(encoding="utf-8"))
        except (OSError, json.JSONDecodeError):
            last = {}
        if not args.force and last.get("inputs") == digest:
            print(f"characterisation is up to date: {out / 'results.json'} ({last['seconds']} s with "
                  f"{last['jobs']} workers when it ran)", flush=True)
            return 0
        corners = read_corners(args.limits)
        results = characterise(names, corners, args.build, args.jobs, args.extracted)
    except CharacteriseError as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        return 1

    # keep the results for the views
    out.mkdir(parents=True, exist_ok=True)
    record = {
        "inputs": digest,
        "corners": [asdict(corner) for corner in corners],
        "slews_ns": SLEWS,
        "loads_pf": LOADS,
        "jobs": args.jobs,
        "seconds": round(time.monotonic() - start, 1),
        "results": results,
    }
    (out / "results.json").write_text(json.dumps(record, indent=1))
    print(f"characterised {len(names)} cells at {len(corners)} corners in {record['seconds']} s "
          f"with {args.jobs} workers: {out / 'results.json'}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
