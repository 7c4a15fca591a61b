"""Lumped neighbours against instances."""

import argparse
import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from blocksynth import characterise, figures  # noqa: E402
from blocksynth.rules import kit_root  # noqa: E402

SPEC = importlib.util.spec_from_file_location("decks", ROOT / "benches" / "decks.py")
decks = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(decks)

# ss, where the awake mux's largest swing is highest of the three corners
CORNER = "ss"

# largest difference of a swing figure between the two runs, in V
TOLERANCE_V = 0.002

# the deck with instances takes 15 to 20 minutes on one core
HANG_GUARD_S = 3600

RUNS = {"lumped": True, "instances": False}
CELLS = ("bs_mcml_bias", "bs_mcml_mux2")
LOG = figures.LOG
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"(?i:timestep too small)|interrupted due to error|no such vector")


class LumpError(RuntimeError):
    pass


# run decks as signoff writes them

def corner_of(name=CORNER):
    for corner in characterise.read_corners(ROOT / characterise.LIMITS):
        if corner.name == name:
            return corner
    raise LumpError(f"{characterise.LIMITS} has no corner {name}")


def corner_title(corner):
    others = [f"{part} {getattr(corner, part)}" for part in ("res", "cap") if getattr(corner, part) != "typ"]
    return ", ".join([corner.process, f"{corner.vdd:g} V", f"{corner.temp:g} C", *others])


def header(corner):
    """The kit's models, seed, temperature and vdd, in signoff's order."""
    models = kit_root() / characterise.MODELS
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    return [
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerMOShv.lib mos_{corner.process}",
        f".lib {models}/cornerRES.lib res_{corner.res}",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib dio_{diode}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1 ",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]


def body(deck):
    """The deck less its title, comments, includes and .end, continuation lines joined."""
    lines = [line.strip() for line in deck.splitlines()[1:]]
    text = "\n".join(line for line in lines if line and not line.startswith("*"))
    return [line for line in text.replace("\n+", " ").split("\n")
            if line.lower() != ".end" and not re.match(r"(?i)\.inc", line)]


def wrapped(deck, corner):
    """run.sp as `signoff sim ... --schematic` writes it, with the cells in cells.spice beside it."""
    lines = [f"* run at {corner_title(corner)}", *header(corner), ".include cells.spice", *body(deck)]
    lines.append(f".param vdd={corner.vdd:g}")
    lines.append(".param " + " ".join(f"signoff_spare{n}=0" for n in range(100)))
    return "\n".join(lines) + "\n.end\n"


def cells():
    """The schematics without their comments, as signoff writes them into cells.spice."""
    parts = ["* The cells of bench neighbour"]
    for cell in CELLS:
        lines = (ROOT / "cells" / f"{cell}.spice").read_text(encoding="utf-8").splitlines()
        parts.append("\n".join([f"* {cell}", *(line for line in lines if line.strip() and not line.startswith("*"))]) + "\n")
    return "\n".join(parts)


def launch(folder, deck, text):
    """Write a run folder with `deck` as run.sp and `text` as cells.spice, and start ngspice in it on one thread."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # copy the kit's start-up file
    init = kit_root() / characterise.SPICEINIT
    if not init.is_file():
        raise LumpError(f"no {init}")
    (folder / ".spiceinit").write_text(init.read_text(encoding="utf-8") + "\nset num_threads=1\n")
    (folder / "cells.spice").write_text(text)
    (folder / "run.sp").write_text(deck)

    # start ngspice; stdbuf keeps a message on stderr out of a printed number
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit_root().parent), OMP_NUM_THREADS="1")
    environment.pop("SPICE_USERINIT_DIR", None)
    with open(folder / LOG, "wb") as log:
        return subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)


def start(name, lumped, corner, build):
    """Write one run's folder and start ngspice in it on one thread."""
    folder = Path(build) / name
    process = launch(folder, wrapped(decks.neighbour_deck(lumped=lumped), corner), cells())
    print(f"{name}: started ngspice in {folder}", flush=True)
    return process


def wait_all(processes, build, began, guard):
    """Wait for every run, each given what is left of `guard` seconds; a time-out or an exit code but 0 fails."""
    for name, process in processes.items():
        try:
            code = process.wait(max(1, guard - (time.monotonic() - began)))
        except subprocess.TimeoutExpired:
            raise LumpError(f"{name}: ngspice still running after {guard} s") from None
        print(f"{name}: ngspice ended with {code} after {(time.monotonic() - began) / 60:.1f} minutes", flush=True)
        if code != 0:
            raise LumpError(f"{name}: ngspice exited with {code}, see {Path(build) / name / LOG}")


# read and compare

def checked(log):
    """The log, unless a line of it is an ngspice error."""
    for line in log.splitlines():
        if ERROR.search(line):
            raise LumpError(f"ngspice says {line.strip()[:200]!r}")
    return log


def read_log(folder):
    """The checked log of a run folder; an unreadable log or an ngspice error fails, naming the log."""
    path = Path(folder) / LOG
    try:
        return checked(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError) as error:
        raise LumpError(f"cannot read {path}: {error}") from None
    except LumpError as error:
        raise LumpError(f"{path}: {error}") from None


def neighbour_figures(log):
    try:
        return dict(figures.neighbour(log))
    except figures.FigureError as error:
        raise LumpError(str(error)) from None


def figures_of(log):
    """Figures of a neighbour log; an ngspice error, a failed measure or a missing sample fails."""
    return neighbour_figures(checked(log))


def read(folder):
    """Figures of a neighbour run folder."""
    log = read_log(folder)
    try:
        return neighbour_figures(log)
    except LumpError as error:
        raise LumpError(f"{Path(folder) / LOG}: {error}") from None


def compare_with(lumped, instances, allowed_of):
    """Rows of (figure, lumped, instances, difference) and the faults, each figure allowed `allowed_of(name)`."""
    rows, faults = [], []
    for name in sorted(set(lumped) | set(instances)):
        if name not in lumped or name not in instances:
            faults.append(f"{name} is missing from the {'lumped' if name not in lumped else 'instances'} run")
            continue
        difference = lumped[name] - instances[name]
        rows.append((name, lumped[name], instances[name], difference))
        allowed = allowed_of(name)
        if not math.isfinite(difference) or abs(difference) > allowed:
            faults.append(f"{name} differs by {difference:+.6g}, more than {allowed:g}")
    return rows, faults


def compare(lumped, instances, tolerance=TOLERANCE_V):
    """Rows and faults of the neighbour figures. Swings may differ by `tolerance`, counts not at all."""
    return compare_with(lumped, instances, lambda name: tolerance if name.endswith("_v") else 0)


def table(rows):
    lines = [f"{'figure':<22} {'lumped':>10} {'instances':>10} {'difference':>12}"]
    for name, lumped, instances, difference in rows:
        if name.endswith("_v"):
            lines.append(f"{name:<22} {lumped:>10.6f} {instances:>10.6f} {1000 * difference:>+9.3f} mV")
        else:
            lines.append(f"{name:<22} {lumped:>10g} {instances:>10g} {difference:>+12g}")
    return lines


def main(argv=None):
    def prepare():
        corner = corner_of()
        title = f"neighbour decks at {corner.name} ({corner_title(corner)}), lumped and with {decks.NEIGHBOURS} instances"
        return title, lambda name, lumped, build: start(name, lumped, corner, build)

    found = run_study(argv, __doc__, ROOT / "build" / "studies" / "neighbour_lumped", prepare, read, compare, HANG_GUARD_S)
    if found is None:
        return 1
    rows, faults = found
    return report(table(rows), faults, f"{1000 * TOLERANCE_V:g} mV")


def run_study(argv, description, build, prepare, read_folder, compare_figures, guard):
    """Run both decks of RUNS unless --compare, read and compare their figures; (rows, faults), or None on a failure.

    `prepare()` gives the title and a `start(name, lumped, build)` that returns the run's process."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--build", default=str(build), help="run folders")
    parser.add_argument("--compare", action="store_true", help="compare the runs of an earlier call, running nothing")
    args = parser.parse_args(argv)
    build = Path(args.build)

    processes = {}
    try:
        # run both decks side by side
        if not args.compare:
            title, starter = prepare()
            print(title, flush=True)
            began = time.monotonic()
            for name, lumped in RUNS.items():
                processes[name] = starter(name, lumped, build)
            wait_all(processes, build, began, guard)

        # compare every figure
        found = {name: read_folder(build / name) for name in RUNS}
        return compare_figures(found["lumped"], found["instances"])
    except (LumpError, characterise.CharacteriseError) as error:
        print(f"FAIL: {error}", flush=True)
        return None
    finally:
        for process in processes.values():
            if process.poll() is None:
                process.kill()


def report(lines, faults, limits):
    """Print the table and each fault; 0 when there is none."""
    print("\n".join(lines))
    for fault in faults:
        print(f"FAIL: {fault}")
    if faults:
        return 1
    print(f"PASS: every figure of the lumped run lies within {limits} of the run with instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
