"""Lumped bias loop load against instances."""

import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from blocksynth import figures  # noqa: E402

SPEC = importlib.util.spec_from_file_location("neighbour_lumped", ROOT / "studies" / "neighbour_lumped.py")
runs = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(runs)
decks = runs.decks

# ss, where the phase margin and the settling time miss their rows
CORNER = "ss"

# largest difference of each kind of figure between the two runs
TOLERANCE = {"_ns": 0.5, "_deg": 0.2, "_pct": 0.2}

# the deck with instances takes about 10 minutes on one core
HANG_GUARD_S = 3600

EXTRACTED = ROOT / "build" / "extracted" / "bs_mcml_bias.spice"
LOG = figures.LOG
LumpError = runs.LumpError


# write and start the runs

def cells(extracted=EXTRACTED):
    """The extracted bias cell and the mux schematic, as signoff writes them into cells.spice."""
    try:
        bias = Path(extracted).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise LumpError(f"cannot read {extracted}: {error}; run make extract") from None
    if ".subckt bs_mcml_bias " not in bias:
        raise LumpError(f"{extracted} holds no subcircuit bs_mcml_bias")
    lines = (ROOT / "cells" / "bs_mcml_mux2.spice").read_text(encoding="utf-8").splitlines()
    mux = "\n".join(["* bs_mcml_mux2", *(line for line in lines if line.strip() and not line.startswith("*"))])
    return "\n".join(["* The cells of bench bias_loop", bias, mux]) + "\n"


def start(name, lumped, corner, build, text):
    """Write one run's folder and start ngspice in it on one thread."""
    folder = Path(build) / name
    deck = runs.wrapped(decks.bias_loop_deck(lumped=lumped), corner)
    process = runs.launch(folder, deck, text)
    print(f"{name}: started ngspice in {folder}", flush=True)
    return process


# read and compare

def figures_of(folder):
    """Figures of a bias_loop run folder; an ngspice error or a missing or garbled waveform fails."""
    runs.read_log(folder)
    try:
        return dict(figures.compute("bias_loop", folder))
    except figures.FigureError as error:
        raise LumpError(f"{folder}: {error}") from None


def tolerance_of(name):
    for ending, allowed in TOLERANCE.items():
        if name.endswith(ending):
            return allowed
    raise LumpError(f"figure {name} has no tolerance")


def compare(lumped, instances):
    """Rows of (figure, lumped, instances, difference) and the faults."""
    return runs.compare_with(lumped, instances, tolerance_of)


def table(rows):
    lines = [f"{'figure':<28} {'lumped':>10} {'instances':>10} {'difference':>11}"]
    lines += [f"{name:<28} {lumped:>10.4f} {instances:>10.4f} {difference:>+11.4f}"
              for name, lumped, instances, difference in rows]
    return lines


def main(argv=None):
    def prepare():
        corner = runs.corner_of(CORNER)
        text = cells()
        title = (f"bias_loop decks at {corner.name} ({runs.corner_title(corner)}), lumped and with "
                 f"{decks.LOAD_MUXES} instances a load")
        return title, lambda name, lumped, build: start(name, lumped, corner, build, text)

    found = runs.run_study(argv, __doc__, ROOT / "build" / "studies" / "bias_loop_lumped", prepare, figures_of,
                           compare, HANG_GUARD_S)
    if found is None:
        return 1
    rows, faults = found
    limits = ", ".join(f"{allowed:g} ({ending.strip('_')})" for ending, allowed in TOLERANCE.items())
    return runs.report(table(rows), faults, limits)


if __name__ == "__main__":
    sys.exit(main())
