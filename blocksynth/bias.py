"""Bias cell characteriser."""

import argparse
import hashlib
import json
import os
import re
import sys
import time
from dataclasses import asdict
from pathlib import Path

from blocksynth import characterise
from blocksynth.characterise import CharacteriseError, Job

CELL = "bs_mcml_bias"
LOAD_CELL = "bs_mcml_mux2"
SCHEMATIC = Path("cells", f"{LOAD_CELL}.spice")
BIAS_NETS = ("VRFN", "VRFP")
STATES = ("awake", "asleep")

# the full load of design review R3: 0.5 pF of wire and 32 tails, two to a mux
IREF_A = 20e-6
WIRE_PF = 0.5
LOAD_MUXES = 16

# weakest SRMCML input levels below VDD
HIGH_BELOW_VDD = 0.03
LOW_BELOW_VDD = 0.35

# pin capacitance is read at the bias loop's own frequency range, below its crossover
FREQUENCY_HZ = 1e6

OPERATING = re.compile(r"^OPERATING\s+(.*)$", re.M)
PINS = re.compile(r"^PINS\s+(.*)$", re.M)
IREF_PIN = re.compile(r"^IREFPIN\s+(.*)$", re.M)


def probe_name(net, state):
    return f"{net.lower()}_{state}"


def load_lines():
    """Sixteen awake muxes and the wire, on a supply of their own so that VDD's current is the cell's."""
    lines = [
        "vload LVDD 0 {vdd}",
        f"vhigh hi 0 {{vdd-{HIGH_BELOW_VDD:g}}}",
        f"vlow lo 0 {{vdd-{LOW_BELOW_VDD:g}}}",
        f"cwirevrfn VRFN 0 {WIRE_PF:g}p",
        f"cwirevrfp VRFP 0 {WIRE_PF:g}p",
    ]
    for index in range(LOAD_MUXES):
        data = "lo hi" if index % 2 == 0 else "hi lo"
        lines.append(f"xload{index} {data} hi LVDD lz{index} lzn{index} VRFN VRFP LVDD VSS {LOAD_CELL}")
    return lines


def probe_lines():
    """One mux a bias pin and state, its pins copying the bias nets through sources that carry the stimulus."""
    lines = []
    for net in BIAS_NETS:
        for state in STATES:
            name = probe_name(net, state)
            active = "LVDD" if state == "awake" else "0"
            pins = []
            for other in BIAS_NETS:
                node = f"{other.lower()}_{name}"
                lines.append(f"ep{node} c{node} 0 {other} 0 1")
                lines.append(f"vp{node} {node} c{node} dc 0 ac {1 if other == net else 0}")
                pins.append(node)
            lines.append(f"xp{name} lo hi hi {active} pz{name} pzn{name} {' '.join(pins)} LVDD VSS {LOAD_CELL}")
    return lines


def head(corner, netlist, schematic, title):
    """Models, the cell on VDD with IREF from a supply of its own, and its full load."""
    return [
        f"* {CELL} at {corner.name}: {title}",
        *corner.model_lines(),
        f".option seed={characterise.SEED}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        f'.include "{Path(netlist).resolve()}"',
        f'.include "{Path(schematic).resolve()}"',
        "vvdd VDD 0 {vdd}",
        "vvss VSS 0 0",
        "vref REF 0 {vdd}",
        f"iref REF IREF {IREF_A:g}",
        f"xdut IREF VRFN VRFP VDD VSS {CELL}",
        *load_lines(),
    ]


def deck(corner, netlist, schematic):
    """Operating point of the loaded bias cell, then the bias pin capacitance of one mux at that point."""
    lines = [
        *head(corner, netlist, schematic, "operating point at the full load and the load's pin capacitance"),
        *probe_lines(),
        ".control",
        "set numdgt=10",
        "op",
        "let vrfn = v(VRFN)",
        "let vrfp = v(VRFP)",
        "let viref = v(IREF)",
        "let idd = -i(vvdd)",
        'echo "OPERATING $&vrfn $&vrfp $&viref $&idd"',
    ]
    lines.append(f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}")
    names = []
    for net in BIAS_NETS:
        for state in STATES:
            name = probe_name(net, state)
            lines.append(f"let c{name} = -imag(i(vp{net.lower()}_{name})) / (2 * pi * {FREQUENCY_HZ:g})")
            names.append(f"$&c{name}")
    lines += [f'echo "PINS {" ".join(names)}"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def iref_deck(corner, netlist, schematic):
    """Capacitance of IREF at the full load: the imaginary part of its admittance over the angular frequency."""
    lines = [
        *head(corner, netlist, schematic, "capacitance of IREF at the full load"),
        "iac 0 IREF dc 0 ac 1",
        ".control",
        "set numdgt=10",
        f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
        "let yiref = 1 / v(IREF)",
        f"let ciref = imag(yiref) / (2 * pi * {FREQUENCY_HZ:g})",
        'echo "IREFPIN $&ciref"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_iref(log, where):
    """Capacitance of IREF in pF from one corner's run."""
    characterise.check_log(log, where)
    lines = IREF_PIN.findall(log)
    if len(lines) != 1:
        raise CharacteriseError(f"{where}: expected one IREFPIN line, read {len(lines)}")
    value = characterise.numbers(lines[0], 1, f"{where}, IREFPIN")[0]
    if value <= 0:
        raise CharacteriseError(f"{where}: IREF reads {value:g} F, not a capacitance")
    return value * 1e12


def parse(log, where):
    """Voltages, supply current and pin capacitances of one corner's run."""
    characterise.check_log(log, where)
    found = {}
    for key, pattern, count in (("operating", OPERATING, 4), ("pins", PINS, 2 * len(BIAS_NETS))):
        lines = pattern.findall(log)
        if len(lines) != 1:
            raise CharacteriseError(f"{where}: expected one {key.upper()} line, read {len(lines)}")
        found[key] = characterise.numbers(lines[0], count, f"{where}, {key}")
    vrfn, vrfp, iref, supply = found["operating"]
    if supply <= 0:
        raise CharacteriseError(f"{where}: the cell draws {supply:g} A from VDD")
    capacitance = {}
    values = iter(found["pins"])
    for net in BIAS_NETS:
        for state in STATES:
            value = next(values)
            if value <= 0:
                raise CharacteriseError(f"{where}: {net} of a mux {state} reads {value:g} F, not a capacitance")
            capacitance.setdefault(net, {})[state] = value * 1e12
    return {"vrfn_v": vrfn, "vrfp_v": vrfp, "iref_v": iref, "idd_a": supply, "pin_pf": capacitance}


def worst_state(states):
    """State whose pin capacitance is the largest, first in order on a tie."""
    return max(states, key=lambda state: states[state])


def summary(values, corner):
    """Figures of one corner as the views use them."""
    load = {}
    for net in BIAS_NETS:
        states = values["pin_pf"][net]
        state = worst_state(states)
        load[net] = {"state": state, "max_capacitance_pf": WIRE_PF + LOAD_MUXES * states[state]}
    return {
        **values,
        "vdd": corner.vdd,
        "power_pw": corner.vdd * values["idd_a"] * 1e12,
        "load": load,
    }


def library_name(corner):
    return f"{CELL}_{corner.label}"


def inputs_digest(netlist, schematic, limits):
    """Digest of the netlists, the corners, this module and the kit's models."""
    digest = hashlib.sha256()
    paths = [Path(netlist), Path(schematic), Path(limits), Path(__file__), Path(characterise.__file__)]
    root = characterise.kit_root()
    paths += sorted((root / characterise.MODELS).glob("*.lib")) + sorted((root / characterise.OSDI).glob("*.osdi"))
    for path in paths:
        try:
            digest.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
        except OSError as error:
            raise CharacteriseError(f"cannot read {path}: {error}") from error
    return digest.hexdigest()


def characterise_bias(corners, netlist, schematic, build, workers):
    """Summary of every corner, {corner: {...}}."""
    if not Path(netlist).is_file():
        raise CharacteriseError(f"no extracted netlist {netlist}; run signoff extract first")
    if not Path(schematic).is_file():
        raise CharacteriseError(f"no schematic {schematic}")
    results = {}
    iref = {}
    jobs = []
    for corner in corners:
        where = f"{CELL} at {corner.name}"
        folder = Path(build) / "char" / corner.name
        jobs.append(Job(
            where, folder / CELL, deck(corner, netlist, schematic),
            lambda log, where=where: parse(log, where),
            lambda value, corner=corner: results.__setitem__(corner.name, summary(value, corner)),
        ))
        where = f"{CELL} IREF at {corner.name}"
        jobs.append(Job(
            where, folder / f"{CELL}_iref", iref_deck(corner, netlist, schematic),
            lambda log, where=where: parse_iref(log, where),
            lambda value, corner=corner: iref.__setitem__(corner.name, value),
        ))
    characterise.run_jobs(jobs, workers)
    for corner in corners:
        results[corner.name]["iref_pf"] = iref[corner.name]
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the bias cell at its full load with ngspice.")
    parser.add_argument("--build", default="build", help="build folder")
    parser.add_argument("--netlist", default=f"build/extracted/{CELL}.spice", help="signoff extract's netlist")
    parser.add_argument("--schematic", default=str(SCHEMATIC), help="netlist of the load mux")
    parser.add_argument("--limits", default=str(characterise.LIMITS), help="locked limits with the corners")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once")
    parser.add_argument("--force", action="store_true", help="run even where the inputs are unchanged")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    # skip the runs when the last record came from the same inputs
    out = Path(args.build) / "char" / "bias.json"
    start = time.monotonic()
    try:
        digest = inputs_digest(args.netlist, args.schematic, args.limits)
        try:
            last = json.loads(out.read_text(encoding="utf-8"))
        except (OSError, json.JSONDecodeError):
            last = {}
        if not args.force and last.get("inputs") == digest:
            print(f"bias cell characterisation is up to date: {out}", flush=True)
            return 0
        corners = characterise.read_corners(args.limits)
        results = characterise_bias(corners, args.netlist, args.schematic, args.build, args.jobs)
    except CharacteriseError as error:
        print(f"bias cell characterisation failed: {error}", file=sys.stderr)
        return 1

    # keep the record for the views
    record = {
        "inputs": digest,
        "cell": CELL,
        "iref_a": IREF_A,
        "wire_pf": WIRE_PF,
        "load_muxes": LOAD_MUXES,
        "load_netlist": Path(args.schematic).as_posix(),
        "frequency_hz": FREQUENCY_HZ,
        "corners": [asdict(corner) for corner in corners],
        "seconds": round(time.monotonic() - start, 1),
        "jobs": args.jobs,
        "results": results,
    }
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record, indent=1))
    for corner in corners:
        figures = results[corner.name]
        print(f"{CELL} at {corner.name}: VRFN {figures['vrfn_v']:.4f} V, VRFP {figures['vrfp_v']:.4f} V, "
              f"IREF at {figures['iref_v']:.4f} V, VDD current {figures['idd_a'] * 1e6:.2f} uA, "
              f"IREF capacitance {figures['iref_pf'] * 1e3:.1f} fF", flush=True)
    print(f"characterised {CELL} at {len(corners)} corners in {record['seconds']} s: {out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
