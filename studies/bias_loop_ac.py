"""Bias loop gain, loop broken."""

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

# the replica load whose gate closes the loop
LOOP_DEVICE = "XMLR"

# full load of one bias cell: 16 muxes (32 tails) and 0.5 pF on each bias net
FULL_MUXES = 16
WIRE_PF = 0.5


class LoopError(RuntimeError):
    pass


def opened(text):
    """The bias cell with the replica load's gate on its own port `loopgate`, renamed to bs_mcml_bias_open."""
    header = re.search(r"(?m)^\.subckt bs_mcml_bias (.*)$", text)
    devices = re.findall(rf"(?m)^{LOOP_DEVICE} \S+ \S+ .*$", text)
    if not header or len(devices) != 1:
        raise LoopError(f"{BIAS.name}: expected one .subckt bs_mcml_bias and one {LOOP_DEVICE}, found {len(devices)}")
    words = devices[0].split()
    if words[2] != "VRFP":
        raise LoopError(f"{BIAS.name}: the gate of {LOOP_DEVICE} is {words[2]}, not VRFP")
    words[2] = "loopgate"
    text = text.replace(devices[0], " ".join(words))
    text = text.replace(header.group(0), f".subckt {OPEN} {header.group(1)} loopgate")
    return re.sub(r"(?m)^\.ends bs_mcml_bias\b", f".ends {OPEN}", text)


def deck(corner, load):
    """AC deck of the loop gain: an inductor keeps the DC loop closed, a capacitor injects the test signal."""
    lines = [f"* bias loop gain at {corner.name}, {load} load", *corner.model_lines(), f".temp {corner.temp:g}"]
    lines.append(opened(BIAS.read_text(encoding="utf-8")))
    lines += [
        f"vdd VDD 0 {corner.vdd:g}",
        "iref VDD IREF 20u",
        f"xbias IREF VRFN VRFP VDD 0 loopgate {OPEN}",
        "lbreak VRFP loopgate 1G",
        "cinject loopgate test 1",
        "vtest test 0 dc 0 ac 1",
    ]

    # add the full load on both bias nets
    if load == "full":
        lines.append(MUX.read_text(encoding="utf-8"))
        lines += [f"vhi hi 0 {corner.vdd - 0.03:g}", f"vlo lo 0 {corner.vdd - 0.35:g}"]
        lines += [f"xm{index} lo hi hi VDD z{index} zn{index} VRFN VRFP VDD 0 bs_mcml_mux2" for index in range(FULL_MUXES)]
        lines += [f"cwn VRFN 0 {WIRE_PF}p", f"cwp VRFP 0 {WIRE_PF}p"]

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


def margin(corner, load, build):
    """Loop gain at 1 kHz in dB, crossover in Hz and phase margin in degrees."""
    where = f"bias loop gain at {corner.name}, {load} load"
    log = characterise.run_deck(deck(corner, load), Path(build) / f"loop_{corner.name}_{load}", where)
    try:
        found = figures.measures(log)
    except figures.FigureError as error:
        raise LoopError(f"{where}: {error}") from None
    for name in ("dc_gain_db", "crossover_hz", "phase_margin_deg"):
        if name not in found:
            raise LoopError(f"{where}: ngspice printed no {name}")
    return found["dc_gain_db"], found["crossover_hz"], found["phase_margin_deg"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build" / "studies"), help="run folders")
    args = parser.parse_args(argv)
    print("| corner | load | loop gain at 1 kHz (dB) | crossover (MHz) | phase margin (deg) |")
    print("|---|---|---|---|---|")
    for corner in characterise.read_corners(ROOT / characterise.LIMITS):
        for load in ("no", "full"):
            gain, crossover, phase = margin(corner, load, args.build)
            print(f"| {corner.name} | {load} | {gain:.1f} | {crossover / 1e6:.2f} | {phase:.1f} |", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (LoopError, characterise.CharacteriseError) as error:
        sys.exit(f"bias_loop_ac: {error}")
