"""Kit devices from Magic."""

import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from blocksynth.rules import KIT, kit_root

KINDS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_pmos")
MAGIC_LIMIT_S = 120


class DeviceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    w: float
    l: float
    nf: int = 1

    @property
    def cell_name(self):
        return f"dev_{self.name}"

    def tcl(self):
        # gate contacts, guard ring and Via1 are drawn by the placer, not by the generator
        if self.kind not in KINDS:
            raise DeviceError(f"unknown device kind {self.kind}")
        params = (
            f"w {self.w:g} l {self.l:g} nf {self.nf} m 1 guard 0 "
            "topc 0 botc 0 viasrc 0 viadrn 0 viagate 0"
        )
        return "\n".join([
            f"load {self.cell_name} -silent",
            "box 0 0 0 0",
            f"set params [dict merge [sg13g2::{self.kind}_defaults] {{{params}}}]",
            f"sg13g2::{self.kind}_draw $params",
            f"gds write {self.cell_name}.gds",
        ])


def magicrc(kit=KIT):
    path = kit_root(kit) / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not path.is_file():
        raise DeviceError(f"no Magic set-up for kit {kit} at {path}")
    return path


def generate(devices, run_dir, kit=KIT):
    """Draw every device in one Magic batch run and return {name: GDS path}."""
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    rc = magicrc(kit)

    # write the batch script
    lines = ["drc off", "gds flatglob *", "cif ostyle gds"]
    lines += [device.tcl() for device in devices]
    lines.append("quit -noprompt")
    script = run_dir / "devices.tcl"
    script.write_text("\n".join(lines) + "\n")

    # run Magic with no display
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name]
    try:
        result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True,
                                timeout=MAGIC_LIMIT_S, stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise DeviceError("magic is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise DeviceError(f"Magic did not finish in {MAGIC_LIMIT_S} s in {run_dir}") from error
    (run_dir / "magic.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise DeviceError(f"Magic failed in {run_dir}, see magic.out")

    # check that each device came back
    paths = {}
    for device in devices:
        path = run_dir / f"{device.cell_name}.gds"
        if not path.is_file() or path.stat().st_size < 200:
            raise DeviceError(f"Magic wrote no layout for {device.name} in {run_dir}")
        paths[device.name] = path
    return paths


def read(path, name):
    """Read one device's GDS and return (layout, top cell)."""
    layout = db.Layout()
    layout.read(str(path))
    tops = [cell for cell in layout.top_cells() if cell.name == name]
    if len(tops) != 1:
        raise DeviceError(f"{path} holds no cell {name}")
    tops[0].flatten(True)
    return layout, tops[0]
