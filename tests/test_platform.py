"""Block flow platform."""

import os
import re
import shutil
from pathlib import Path

import pytest

from blocksynth import platform
from blocksynth.build import RECIPES
from blocksynth.platform import PlatformError
from blocksynth.rules import kit_root
from blocksynth.template import TEMPLATE

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "block" / "platform"
LEF = ROOT / "lef"
LIB = ROOT / "lib"
GDS = ROOT / "build" / "gds"
KIT = kit_root()
FLOW = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
TECH_LEF = KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
KLAYOUT_TECH = KIT / "libs.tech" / "klayout" / "tech"
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
TRACKS = "make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42\n"


def routing_layers(text):
    """Layer -> (direction, pitch) of every LAYER block that has both."""
    layers = {}
    for match in re.finditer(r"^LAYER\s+(\S+)\s*$(.*?)^END\s+\1\s*$", text, re.M | re.S):
        direction = re.search(r"^\s*DIRECTION\s+(\w+)\s*;", match.group(2), re.M)
        pitch = re.search(r"^\s*PITCH\s+([\d.]+)\s*;", match.group(2), re.M)
        if direction and pitch:
            layers[match.group(1)] = (direction.group(1), float(pitch.group(1)))
    return layers


# committed flow scripts

def test_tracks_follow_template_and_kit():
    print("make_tracks.tcl: pitches against the template and the kit's technology LEF")
    found = platform.tracks((SOURCE / "make_tracks.tcl").read_text())
    kit = routing_layers(TECH_LEF.read_text())
    assert set(METALS) <= set(found)
    for layer, (_, x_pitch, _, y_pitch) in sorted(found.items()):
        assert layer in kit, f"{layer} has no routing LAYER block in {TECH_LEF}"
        direction, pitch = kit[layer]
        print(f"  {layer}: {direction}, x {x_pitch}, y {y_pitch}, kit {pitch}")
        if direction == "HORIZONTAL":
            assert y_pitch == pytest.approx(TEMPLATE.track_pitch)
            assert y_pitch == pytest.approx(pitch)
        else:
            assert direction == "VERTICAL"
            assert x_pitch == pytest.approx(TEMPLATE.site_width)
            assert x_pitch == pytest.approx(pitch)


def test_tapcell_spacing_and_master():
    print("tapcell.tcl: the template's tap distance, bs_tap is both masters")
    text = (SOURCE / "tapcell.tcl").read_text()
    distance = re.search(r"-distance\s+([\d.]+)", text)
    assert distance, "tapcell.tcl gives no -distance"
    assert float(distance.group(1)) == pytest.approx(TEMPLATE.tap_distance)
    assert re.search(r"-tapcell_master\s+bs_tap\b", text)
    assert re.search(r"-endcap_master\s+bs_tap\b", text)


# tracks

@pytest.mark.parametrize("text", [
    "make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_pitch 0.42\n",
    "make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch $pitch\n",
    TRACKS + TRACKS,
    "",
    "# no tracks here\n\n",
], ids=["garbled", "word", "twice", "empty", "comments"])
def test_bad_tracks_fail(text):
    print(f"tracks: {text!r} must fail")
    with pytest.raises(PlatformError):
        platform.tracks(text)


# merged_lef

def test_merged_lef_order():
    print("merged_lef: site first, each recipe once, END LIBRARY last")
    text = platform.merged_lef(LEF, sorted(RECIPES))
    site = text.index(f"SITE {TEMPLATE.site_name}\n")
    assert site < text.index("\nMACRO ")
    for name in RECIPES:
        assert len(re.findall(rf"^MACRO {name}\s*$", text, re.M)) == 1, name
    assert text.count("END LIBRARY") == 1
    assert text.rstrip().endswith("END LIBRARY")


def test_merged_lef_missing_cell_fails(tmp_path):
    print("merged_lef: a folder without bs_buf_1.lef must fail")
    for path in LEF.glob("*.lef"):
        shutil.copyfile(path, tmp_path / path.name)
    (tmp_path / "bs_buf_1.lef").unlink()
    with pytest.raises(PlatformError, match="bs_buf_1.lef"):
        platform.merged_lef(tmp_path, sorted(RECIPES))


def test_merged_lef_without_end_library_fails(tmp_path):
    print("merged_lef: a cell LEF without END LIBRARY must fail")
    for path in LEF.glob("*.lef"):
        shutil.copyfile(path, tmp_path / path.name)
    cut = tmp_path / "bs_inv_1.lef"
    cut.write_text(cut.read_text().replace("END LIBRARY", ""))
    with pytest.raises(PlatformError, match="END LIBRARY"):
        platform.merged_lef(tmp_path, sorted(RECIPES))


# assemble

def test_assemble_without_tech_lef_fails(tmp_path):
    print("assemble: a kit without its technology LEF must fail")
    kit = tmp_path / "kit"
    tech = kit / "libs.tech" / "klayout" / "tech"
    tech.mkdir(parents=True)
    for name in ("sg13g2.lyt", "sg13g2.lyp", "sg13g2.map"):
        shutil.copyfile(KLAYOUT_TECH / name, tech / name)
    with pytest.raises(PlatformError, match="sg13g2_tech.lef"):
        platform.assemble(tmp_path / "platform", LEF, LIB, GDS, kit=kit, flow_home=FLOW)


def test_assemble_with_two_corners_fails(tmp_path):
    print("assemble: two corner libraries must fail")
    libs = tmp_path / "lib"
    libs.mkdir()
    for path in sorted(LIB.glob("blocksynth_*.lib"))[:2]:
        shutil.copyfile(path, libs / path.name)
    with pytest.raises(PlatformError, match="three"):
        platform.assemble(tmp_path / "platform", LEF, libs, GDS, kit=KIT, flow_home=FLOW)


def test_assemble_without_a_block_cells_own_library_fails(tmp_path):
    print("assemble: a folder without bs_mcml_bias's slow library must fail")
    libs = tmp_path / "lib"
    libs.mkdir()
    for path in sorted(LIB.glob("*.lib")):
        if path.name != "bs_mcml_bias_slow_1p08V_125C.lib":
            shutil.copyfile(path, libs / path.name)
    with pytest.raises(PlatformError, match="bs_mcml_bias_slow_1p08V_125C.lib"):
        platform.assemble(tmp_path / "platform", LEF, libs, GDS, kit=KIT, flow_home=FLOW)


def test_assemble_writes_platform(tmp_path):
    print(f"assemble: the real kit and flow, GDS from {GDS}")
    out = tmp_path / "platform"
    platform.assemble(out, LEF, LIB, GDS, kit=KIT, flow_home=FLOW)
    expected = ["lef/blocksynth.lef", "lef/sg13g2_tech.lef", "sg13g2.lyt", "setRC.tcl", "config.mk"]
    expected += [f"gds/{name}.gds" for name in sorted(RECIPES)]
    expected += [f"lib/{name}_{corner}.lib" for name in ("blocksynth", "bs_mcml_bias")
                 for corner in ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")]
    for name in expected:
        print(f"  {name}")
        assert (out / name).is_file(), name
    assert (out / "lef" / "blocksynth.lef").read_text() == platform.merged_lef(LEF, sorted(RECIPES))
