"""Hand checks of the typical library."""

import argparse
import re
import sys
from dataclasses import dataclass
from types import SimpleNamespace
from pathlib import Path

from blocksynth import bias, characterise, liberty, place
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


# the bias cell's figures: its supply current by hand, its voltages and its load's pin charge in second decks
BIAS_SCHEMATIC = Path("cells", f"{bias.CELL}.spice")
SUPPLY_BAND = (0.67, 1.5)
BIAS_VOLTAGE_TOLERANCE = 0.02
PIN_TOLERANCE = 0.10
STEP_V = 0.01
STEP_AT_NS = 10.0
SETTLE_NS = 300.0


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


def mirror_branches(schematic, iref):
    """VDD current of each branch of the bias cell by hand, as copies of IREF by W/L with every mirror saturated, in A."""
    devices = {device.name: device for device in schematic.devices}

    def ratio(copy, reference):
        for name in (copy, reference):
            if name not in devices:
                raise HandCheckError(f"{schematic.name}: no device {name} for the hand sum")
        return (devices[copy].w / devices[copy].l) / (devices[reference].w / devices[reference].l)

    # the replica, reference and tail-bias branches copy the diode XMD
    replica = iref * ratio("XMTR", "XMD")
    reference = iref * ratio("XMTF", "XMD")
    tail_bias = iref * ratio("XMB1", "XMD")

    # XMB2 carries XMB1's current and feeds the amplifier's tail and the cascode's shift
    amplifier_bias = tail_bias * ratio("XMB3", "XMB2")
    tail = amplifier_bias * ratio("XMTA", "XMB4")
    shift = tail_bias * ratio("XMB5", "XMB2")

    # each side of the pair carries half the tail; XMA7 copies XMA3, the PMOS output copies copy XMA4
    output_copies = [device for device in schematic.devices if device.name.startswith("XMO") and device.gate == "pr"]
    if not output_copies:
        raise HandCheckError(f"{schematic.name}: no PMOS output copy on pr for the hand sum")
    output = sum(tail / 2 * ratio(device.name, "XMA4") for device in output_copies)
    return [
        ("replica XMTR", replica), ("reference XMTF", reference), ("tail bias XMB1", tail_bias),
        ("amplifier bias XMB3", amplifier_bias), ("amplifier tail XMTA", tail), ("cascode shift XMB5", shift),
        ("mirror XMA7", tail / 2 * ratio("XMA7", "XMA3")), (f"{len(output_copies)} output copies", output),
    ]


def bias_voltage_deck(corner, netlist, ports):
    """Operating point of the extracted bias cell alone with IREF; the load's gates draw no current."""
    lines = [
        f"* {bias.CELL} voltages without a load, second simulation at {corner.name}",
        *corner.model_lines(),
        f".temp {corner.temp:g}",
        f'.include "{Path(netlist).resolve()}"',
        f"x1 {' '.join(ports)} {bias.CELL}",
        f"vsupply VDD 0 {corner.vdd:g}",
        "vground VSS 0 0",
        f"vref REF 0 {corner.vdd:g}",
        f"iref REF IREF {bias.IREF_A:g}",
        ".control",
        "set numdgt=10",
        "op",
        "let vrfn = v(VRFN)",
        "let vrfp = v(VRFP)",
        'echo "VRFN $&vrfn"',
        'echo "VRFP $&vrfp"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pin_charge_deck(corner, schematic, net, state, voltages):
    """Charge into one bias pin of a mux schematic over a small step, the other pin held at its bias voltage."""
    vdd = corner.vdd
    start, end = STEP_AT_NS * 1e-9, (STEP_AT_NS + 1) * 1e-9
    active = "VDD" if state == "awake" else "0"
    held = {name: f"v{name.lower()} {name} 0 {voltages[name]:g}" for name in bias.BIAS_NETS}
    held[net] = (f"vstep {net} 0 pwl(0 {voltages[net]:g} {start:g} {voltages[net]:g} "
                 f"{end:g} {voltages[net] + STEP_V:g})")
    lines = [
        f"* {bias.LOAD_CELL} {net} charge over a {STEP_V * 1e3:g} mV step, {state}, second simulation at {corner.name}",
        *corner.model_lines(),
        f".temp {corner.temp:g}",
        f'.include "{Path(schematic).resolve()}"',
        f"vsupply VDD 0 {vdd:g}",
        "vground VSS 0 0",
        f"vhigh hi 0 {vdd - bias.HIGH_BELOW_VDD:g}",
        f"vlow lo 0 {vdd - bias.LOW_BELOW_VDD:g}",
        *held.values(),
        f"x1 lo hi hi {active} Z ZN VRFN VRFP VDD VSS {bias.LOAD_CELL}",
        ".control",
        "set numdgt=10",
        f"tran 0.02n {SETTLE_NS:g}n",
        f"meas tran idle avg i(vstep) from=1n to={STEP_AT_NS - 1:g}n",
        f"meas tran moved integ i(vstep) from={STEP_AT_NS - 5:g}n to={SETTLE_NS:g}n",
        f"let charge = -(moved - idle * {(SETTLE_NS - STEP_AT_NS + 5) * 1e-9:g})",
        'echo "CHARGE $&charge"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bias_checks(lib_folder, build, netlist, schematic=bias.SCHEMATIC, bias_schematic=BIAS_SCHEMATIC, kit_model=None):
    """The typical bias library's supply current by hand, and its voltages and load pin capacitance by second decks."""
    corner = next(entry for entry in characterise.read_corners() if entry.process == "tt")
    name = f"{bias.library_name(corner)}.lib"
    cell = liberty.read(Path(lib_folder) / name).one("cell", bias.CELL)
    folder = Path(build) / "handcheck"
    results = []

    # supply current from the library's power against the mirror copies of IREF
    try:
        drawn = place.read_schematic(bias_schematic)
    except place.PlaceError as error:
        raise HandCheckError(str(error)) from error
    branches = mirror_branches(drawn, bias.IREF_A)
    supply = float(cell.attributes["cell_leakage_power"]) / corner.vdd * 1e-6
    results.append(Check(
        "bias cell VDD current", supply, sum(amps for _, amps in branches) * 1e6, "uA",
        "copies of IREF by W/L with every mirror saturated: "
        + ", ".join(f"{label} {amps * 1e6:.3g}" for label, amps in branches), *SUPPLY_BAND,
    ))

    # IREF's capacitance against the wire, the muxes and the cell's own gates on VRFN, which XRN joins to IREF
    gates = SimpleNamespace(name=bias.CELL, devices=[device for device in drawn.devices if device.gate == "VRFN"])
    own = gate_capacitance(gates, oxide_thickness(kit_model))
    wire = float(cell.attributes["load_wire_capacitance"])
    muxes = float(cell.attributes["load_muxes"]) * float(cell.one("pin", "VRFN").attributes["load_pin_capacitance"])
    results.append(Check(
        "IREF capacitance", float(cell.one("pin", "IREF").attributes["capacitance"]), wire + muxes + own, "pF",
        f"the load on VRFN through XRN: {wire:g} pF of wire, {muxes:.3g} pF of muxes and {own:.3g} pF of the gate "
        f"area of {', '.join(device.name for device in gates.devices)} times the oxide capacitance", *SUPPLY_BAND,
    ))

    # voltages against the cell alone
    ports = characterise.subckt_ports(netlist, bias.CELL)
    where = f"{bias.CELL} voltages second simulation"
    log = characterise.run_deck(bias_voltage_deck(corner, netlist, ports), folder / "bias_voltages", where)
    voltages = {}
    for net in bias.BIAS_NETS:
        voltages[net] = float(cell.one("pin", net).attributes["bias_voltage"])
        results.append(Check(
            f"{net} bias voltage", voltages[net], printed(log, net, where), "V",
            "operating point of the extracted cell with IREF and no load",
            1 - BIAS_VOLTAGE_TOLERANCE, 1 + BIAS_VOLTAGE_TOLERANCE,
        ))

    # load pin capacitance against the charge of a step, the greater of the two states as the library takes it
    for net in bias.BIAS_NETS:
        charges = {}
        for state in bias.STATES:
            where = f"{bias.LOAD_CELL} {net} {state} charge second simulation"
            deck = pin_charge_deck(corner, schematic, net, state, voltages)
            log = characterise.run_deck(deck, folder / f"charge_{net.lower()}_{state}", where)
            charges[state] = printed(log, "CHARGE", where)
        results.append(Check(
            f"{net} load pin capacitance", float(cell.one("pin", net).attributes["load_pin_capacitance"]) * 1e3,
            charges[bias.worst_state(charges)] / STEP_V * 1e15, "fF",
            f"charge over a {STEP_V * 1e3:g} mV step into a mux schematic, the greater of awake and asleep",
            1 - PIN_TOLERANCE, 1 + PIN_TOLERANCE,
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
    parser.add_argument("--bias-netlist", default=f"build/extracted/{bias.CELL}.spice", help="the bias cell's")
    args = parser.parse_args(argv)
    try:
        results = checks(args.lib, args.build, args.netlist)
        results += bias_checks(args.lib, args.build, args.bias_netlist)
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
