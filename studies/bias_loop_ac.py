"""Bias loop gain, loop broken, and the loop's DC error."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from blocksynth import characterise, figures  # noqa: E402

BIAS = ROOT / "cells" / "bs_mcml_bias.spice"
MUX = ROOT / "cells" / "bs_mcml_mux2.spice"
OPEN = "bs_mcml_bias_open"
AMPLIFIER = "bs_mcml_bias_amplifier"

# the replica load whose gate closes the loop
LOOP_DEVICE = "XMLR"

# the input device on the replica level
INPUT_DEVICE = "XMA2"

# input difference swept for the offset, in V
OFFSET_SPAN = 0.05
OFFSET_STEP = 5e-5

# full load of one bias cell: 16 muxes (32 tails) and 0.5 pF on each bias net
FULL_MUXES = 16
WIRE_PF = 0.5


class LoopError(RuntimeError):
    pass


def moved_gate(text, device, net, port, name):
    """The bias cell with the gate of `device` moved from `net` to a new port `port`, renamed to `name`."""
    header = re.search(r"(?m)^\.subckt bs_mcml_bias (.*)$", text)
    devices = re.findall(rf"(?m)^{device} \S+ \S+ .*$", text)
    if not header or len(devices) != 1:
        raise LoopError(f"{BIAS.name}: expected one .subckt bs_mcml_bias and one {device}, found {len(devices)}")
    words = devices[0].split()
    if words[2] != net:
        raise LoopError(f"{BIAS.name}: the gate of {device} is {words[2]}, not {net}")
    words[2] = port
    text = text.replace(devices[0], " ".join(words))
    text = text.replace(header.group(0), f".subckt {name} {header.group(1)} {port}")
    return re.sub(r"(?m)^\.ends bs_mcml_bias\b", f".ends {name}", text)


def opened(text):
    """The bias cell with the replica load's gate on its own port `loopgate`, renamed to bs_mcml_bias_open."""
    return moved_gate(text, LOOP_DEVICE, "VRFP", "loopgate", OPEN)


def amplifier(text):
    """The bias cell with the amplifier's replica input on its own port `input`, renamed to bs_mcml_bias_amplifier."""
    return moved_gate(text, INPUT_DEVICE, "rl", "input", AMPLIFIER)


def heading(corner, what, load):
    return [f"* bias loop {what} at {corner.name}, {load} load", *corner.model_lines(), f".temp {corner.temp:g}"]


def supplies(corner):
    return [f"vdd VDD 0 {corner.vdd:g}", "iref VDD IREF 20u"]


def full_load(corner, load):
    """16 muxes (32 tails) and 0.5 pF of wire on each bias net, or nothing for no load."""
    if load != "full":
        return []
    lines = [MUX.read_text(encoding="utf-8")]
    lines += [f"vhi hi 0 {corner.vdd - 0.03:g}", f"vlo lo 0 {corner.vdd - 0.35:g}"]
    lines += [f"xm{index} lo hi hi VDD z{index} zn{index} VRFN VRFP VDD 0 bs_mcml_mux2" for index in range(FULL_MUXES)]
    lines += [f"cwn VRFN 0 {WIRE_PF}p", f"cwp VRFP 0 {WIRE_PF}p"]
    return lines


def deck(corner, load):
    """AC deck of the loop gain: an inductor keeps the DC loop closed, a capacitor injects the test signal."""
    lines = heading(corner, "gain", load)
    lines.append(opened(BIAS.read_text(encoding="utf-8")))
    lines += supplies(corner)
    lines += [
        f"xbias IREF VRFN VRFP VDD 0 loopgate {OPEN}",
        "lbreak VRFP loopgate 1G",
        "cinject loopgate test 1",
        "vtest test 0 dc 0 ac 1",
    ]
    lines += full_load(corner, load)

    # gain and phase where the loop gain crosses 1
    lines += [
        ".control",
        "ac dec 40 1k 10G",
        "let loop = -v(vrfp) / v(loopgate)",
        "let gain_db = db(loop)",
        "let phase_deg = 180 / pi * cph(loop)",
        "meas ac dc_gain_db find gain_db at=1k",
        "meas ac crossover_hz when gain_db=0 fall=1",
        "meas ac crossover_phase find phase_deg when gain_db=0 fall=1",
        "let margin = 180 + crossover_phase",
        'echo "phase_margin_deg = $&margin"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def error_deck(corner, load):
    """Operating point of the closed loop: VRFP and the replica level's error against the reference level."""
    lines = heading(corner, "error", load)
    lines.append(BIAS.read_text(encoding="utf-8"))
    lines += supplies(corner)
    lines.append("xbias IREF VRFN VRFP VDD 0 bs_mcml_bias")
    lines += full_load(corner, load)
    lines += [
        ".control",
        "op",
        "let vrfp_v = v(vrfp)",
        "let loop_error_mv = 1000 * (v(xbias.rl) - v(xbias.ref))",
        'echo "vrfp_v = $&vrfp_v"',
        'echo "loop_error_mv = $&loop_error_mv"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def offset_deck(corner, load, vrfp):
    """DC deck of the amplifier's input offset with VRFP held at `vrfp`.

    The amplifier's replica input is parted from `rl` and driven at the reference level plus a swept
    difference, while a source holds VRFP. The offset is the difference at which that source carries
    no current, so it is the replica level's error that the loop would need to hold VRFP there by
    itself. The replica stays on the held VRFP, and the full load only adds its gates.
    """
    lines = heading(corner, "amplifier offset", load)
    lines.append(amplifier(BIAS.read_text(encoding="utf-8")))
    lines += supplies(corner)
    lines += [
        f"xbias IREF VRFN VRFP VDD 0 input {AMPLIFIER}",
        f"vhold VRFP 0 {vrfp:.6g}",
        "vdiff input xbias.ref 0",
    ]
    lines += full_load(corner, load)
    lines += [
        ".control",
        f"dc vdiff {-OFFSET_SPAN:g} {OFFSET_SPAN:g} {OFFSET_STEP:g}",
        "meas dc offset_v when i(vhold)=0",
        "let offset_mv = 1000 * offset_v",
        'echo "offset_mv = $&offset_mv"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(corner, load, build, what, text, folder, names):
    """Named measures of one deck's log; a missing or unreadable one fails."""
    where = f"bias loop {what} at {corner.name}, {load} load"
    log = characterise.run_deck(text, Path(build) / f"{folder}_{corner.name}_{load}", where)
    try:
        found = figures.measures(log)
    except figures.FigureError as error:
        raise LoopError(f"{where}: {error}") from None
    for name in names:
        if name not in found:
            raise LoopError(f"{where}: ngspice printed no {name}")
    return tuple(found[name] for name in names)


def margin(corner, load, build):
    """Loop gain at 1 kHz in dB, crossover in Hz and phase margin in degrees."""
    names = ("dc_gain_db", "crossover_hz", "phase_margin_deg")
    return run(corner, load, build, "gain", deck(corner, load), "loop", names)


def error(corner, load, build):
    """VRFP in V and V(rl) - V(ref) in mV at the closed loop's operating point."""
    return run(corner, load, build, "error", error_deck(corner, load), "error", ("vrfp_v", "loop_error_mv"))


def offset(corner, load, vrfp, build):
    """Input offset of the amplifier in mV with VRFP held at `vrfp`."""
    (found,) = run(corner, load, build, "amplifier offset", offset_deck(corner, load, vrfp), "offset", ("offset_mv",))

    # an offset at the sweep's end is a clipped sweep, not a crossing
    if abs(found) >= 1000 * OFFSET_SPAN - 1e-9:
        raise LoopError(f"bias loop amplifier offset at {corner.name}, {load} load: {found:g} mV lies at the sweep's end")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build" / "studies"), help="run folders")
    args = parser.parse_args(argv)
    corners = characterise.read_corners(ROOT / characterise.LIMITS)

    # loop gain
    print("| corner | load | loop gain at 1 kHz (dB) | crossover (MHz) | phase margin (deg) |")
    print("|---|---|---|---|---|")
    for corner in corners:
        for load in ("no", "full"):
            gain, crossover, phase = margin(corner, load, args.build)
            print(f"| {corner.name} | {load} | {gain:.1f} | {crossover / 1e6:.2f} | {phase:.1f} |", flush=True)

    # DC error and amplifier offset
    print()
    print("| corner | load | VRFP (V) | V(rl) - V(ref) (mV) | amplifier offset at that VRFP (mV) |")
    print("|---|---|---|---|---|")
    for corner in corners:
        for load in ("no", "full"):
            vrfp, loop_error = error(corner, load, args.build)
            amplifier_offset = offset(corner, load, vrfp, args.build)
            print(f"| {corner.name} | {load} | {vrfp:.3f} | {loop_error:.2f} | {amplifier_offset:.2f} |", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (LoopError, characterise.CharacteriseError) as error:
        sys.exit(f"bias_loop_ac: {error}")
