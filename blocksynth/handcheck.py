"""Hand checks of the typical library."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from blocksynth import characterise, liberty
from blocksynth.cells.static import RECIPES
from blocksynth.rules import kit_root

EPSILON_0 = 8.854e-12
EPSILON_OXIDE = 3.9
MODEL_FILE = Path("libs.tech", "ngspice", "models", "sg13g2_moslv_parm.lib")
TOXO = re.compile(r"toxo\s*=\s*'([0-9.eE+-]+)\s*\*\s*(sg13g2_lv_[np]mos)_toxo'")

CELL = "bs_inv_1"
TYPICAL = "blocksynth_typ_1p20V_25C.lib"

# energy and capacitance checks at the middle grid point
ENTRY = (2, 2)

# a factor of 2 either way, or a swapped edge or state, falls outside these bands
CAPACITANCE_BAND = (0.67, 1.5)
ENERGY_TOLERANCE = 0.10
LEAKAGE_TOLERANCE = 0.02


class HandCheckError(RuntimeError):
    pass


@dataclass
class Check:
    name: str
    library: float
    reference: float
    unit: str
    method: str
    low: float
    high: float

    @property
    def ratio(self):
        if self.reference == 0:
            raise HandCheckError(f"{self.name}: the reference is zero")
        return self.library / self.reference

    @property
    def passed(self):
        return self.low <= self.ratio <= self.high


def oxide_thickness(kit_model=None):
    """toxo of the lv NMOS and PMOS in m, each the same in every model section."""
    path = Path(kit_model) if kit_model else kit_root() / MODEL_FILE
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise HandCheckError(f"cannot read {path}: {error}") from error
    found = {}
    for value, device in TOXO.findall(text):
        found.setdefault(device, set()).add(float(value))
    thickness = {}
    for device in ("sg13g2_lv_nmos", "sg13g2_lv_pmos"):
        values = found.get(device, set())
        if len(values) != 1:
            raise HandCheckError(f"{path}: expected one toxo for {device}, read {sorted(values)}")
        thickness[device] = values.pop()
    return thickness


def gate_capacitance(recipe, thickness):
    """Gate area times oxide capacitance, summed over the devices on input nets, in pF."""
    total = 0.0
    for device in recipe.devices:
        model = device.kind.replace("sg13_", "sg13g2_")
        if model not in thickness:
            raise HandCheckError(f"{recipe.name}: no oxide thickness for {device.kind}")
        area = device.w * device.l * 1e-12
        total += area * EPSILON_OXIDE * EPSILON_0 / thickness[model]
    return total * 1e12


def energy_deck(corner, netlist, ports, slew_ns, load_pf):
    """Pulse-driven deck that integrates the VDD charge over a whole output rise."""
    vdd = corner.vdd
    ramp = characterise.ramp_ns(slew_ns) * 1e-9
    lines = [
        f"* {CELL} output-rise energy, second simulation at {corner.name}",
        *corner.model_lines(),
        f".temp {corner.temp:g}",
        f'.include "{Path(netlist).resolve()}"',
        f"x1 {' '.join(ports)} {CELL}",
        f"vsupply VDD 0 {vdd:g}",
        "vground VSS 0 0",
        f"vdrive A 0 pulse({vdd:g} 0 0.5n {ramp:g} {ramp:g} 5n 20n)",
        f"cout Y 0 {load_pf * 1e-12:g}",
        ".control",
        "set numdgt=10",
        f"tran {ramp / 50:.4g} 8n",
        "meas tran supplied integ i(vsupply) from=0.4n to=5n",
        "meas tran idle avg i(vsupply) from=0.1n to=0.4n",
        f"let energy = -{vdd:g} * (supplied - idle * 4.6e-9) - {load_pf * 1e-12:g} * {vdd:g} * {vdd:g}",
        'echo "ENERGY $&energy"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def leakage_deck(corner, netlist, ports, level):
    """Operating point with A held at one level; prints the power of every source."""
    vdd = corner.vdd
    lines = [
        f"* {CELL} leakage at A = {level}, operating point at {corner.name}",
        *corner.model_lines(),
        f".temp {corner.temp:g}",
        f'.include "{Path(netlist).resolve()}"',
        f"x1 {' '.join(ports)} {CELL}",
        f"vsupply VDD 0 {vdd:g}",
        "vground VSS 0 0",
        f"vinput A 0 {vdd * level:g}",
        ".control",
        "set numdgt=10",
        "op",
        f"let power = -{vdd:g} * i(vsupply) - {vdd * level:g} * i(vinput)",
        'echo "LEAKAGE $&power"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def printed(log, key, where):
    """The one number printed after `key`."""
    characterise.check_log(log, where)
    values = re.findall(rf"^{key}\s+(.*?)\s*$", log, flags=re.M)
    if len(values) != 1:
        raise HandCheckError(f"{where}: expected one {key} line, read {len(values)}")
    return characterise.numbers(values[0], 1, f"{where}, {key}")[0]


def checks(lib_folder, build, netlist, kit_model=None):
    """Input capacitance and one internal energy of bs_inv_1 at tt, and both leakage states at every corner."""
    corner = next(entry for entry in characterise.read_corners() if entry.process == "tt")
    library = liberty.read(Path(lib_folder) / TYPICAL)
    cell = library.one("cell", CELL)
    ports = characterise.subckt_ports(netlist, CELL)
    folder = Path(build) / "handcheck"
    results = []

    # input capacitance against gate area times oxide capacitance
    capacitance = float(cell.one("pin", "A").attributes["capacitance"])
    hand = gate_capacitance(RECIPES[CELL], oxide_thickness(kit_model))
    results.append(Check(
        "A capacitance", capacitance * 1e3, hand * 1e3, "fF",
        "sum of W L eps_ox / toxo over both gates", *CAPACITANCE_BAND,
    ))

    # output-rise internal energy against a pulse-driven supply charge
    output = cell.one("pin", "Y")
    power = output.one("internal_power").one("rise_power")
    i, j = ENTRY
    slew, load = power.floats("index_1")[0][i], power.floats("index_2")[0][j]
    rise = power.floats("values")[i][j]
    where = f"{CELL} energy second simulation"
    log = characterise.run_deck(energy_deck(corner, netlist, ports, slew, load), folder / "energy", where)
    second = printed(log, "ENERGY", where) * 1e12
    results.append(Check(
        f"Y rise internal energy at {slew:g} ns, {load:g} pF", rise * 1e3, second * 1e3, "fJ",
        "VDD charge of a pulse edge less C V^2", 1 - ENERGY_TOLERANCE, 1 + ENERGY_TOLERANCE,
    ))

    # leakage of each state against an operating point, at every corner
    for each in characterise.read_corners():
        name = f"{each.library}.lib"
        leaking = liberty.read(Path(lib_folder) / name).one("cell", CELL)
        states = {entry.attributes["when"]: float(entry.attributes["value"]) for entry in leaking.find("leakage_power")}
        for level, state in ((0, "!A"), (1, "A")):
            if state not in states:
                raise HandCheckError(f"{name}: {CELL} has no leakage when {state}")
            where = f"{CELL} leakage operating point at {each.name}, A = {level}"
            deck = leakage_deck(each, netlist, ports, level)
            log = characterise.run_deck(deck, folder / f"leakage_{each.name}_{level}", where)
            reference = printed(log, "LEAKAGE", where) * 1e12
            results.append(Check(
                f"leakage at {each.name} when {state}", states[state], reference, "pW",
                "operating point, power of every source", 1 - LEAKAGE_TOLERANCE, 1 + LEAKAGE_TOLERANCE,
            ))
    return results


def report(results, date):
    lines = [
        "| figure | library | reference | ratio | band | method |",
        "|---|---|---|---|---|---|",
    ]
    for check in results:
        lines.append(
            f"| {check.name} | {check.library:.4g} {check.unit} | {check.reference:.4g} {check.unit} "
            f"| {check.ratio:.3f} | {check.low:g} to {check.high:g} | {check.method} |"
        )
    lines.append("")
    lines.append(f"Run by `python3 -m blocksynth.handcheck` on {date}, against lib/{TYPICAL}.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the typical library against hand figures and second simulations.")
    parser.add_argument("--lib", default="lib", help="folder of the corner libraries")
    parser.add_argument("--build", default="build", help="build folder")
    parser.add_argument("--netlist", default=f"build/extracted/{CELL}.spice", help="signoff extract's netlist")
    args = parser.parse_args(argv)
    try:
        results = checks(args.lib, args.build, args.netlist)
    except (HandCheckError, characterise.CharacteriseError, liberty.LibertyError, KeyError, ValueError) as error:
        print(f"hand checks failed to run: {error}", file=sys.stderr)
        return 1
    failed = 0
    for check in results:
        verdict = "pass" if check.passed else "FAIL"
        failed += not check.passed
        print(f"{verdict} {check.name}: library {check.library:.4g} {check.unit}, "
              f"reference {check.reference:.4g} {check.unit}, ratio {check.ratio:.3f} "
              f"(band {check.low:g} to {check.high:g})", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
