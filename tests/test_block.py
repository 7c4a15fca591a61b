"""Routed test block."""

import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from blocksynth import block
from blocksynth.block import BlockError
from blocksynth.build import RECIPES

ROOT = Path(__file__).resolve().parent.parent
SYNTH_ODB = block.RESULTS / "1_synth.odb"
FINAL_ODB = block.BLOCK / "6_final.odb"
FINAL_DEF = block.RESULTS / "6_final.def"
PLATFORM_LEF = block.BLOCK / "platform" / "lef" / "blocksynth.lef"

LEF = """MACRO small
  SIZE 0.480 BY 2.940 ;
END small
MACRO wide
  SIZE 1.440 BY 2.940 ;
END wide
"""
DEF = """UNITS DISTANCE MICRONS 1000 ;
ROW ROW_0 bs_site 0 0 N DO 10 BY 1 STEP 480 0 ;
COMPONENTS 3 ;
- a small + PLACED ( 0 0 ) N ;
- b wide + PLACED ( 480 0 ) N ;
- c bs_fill_1 + PLACED ( 1920 0 ) N ;
END COMPONENTS
"""
FILL_LEF = LEF + "MACRO bs_fill_1\n  SIZE 0.480 BY 2.940 ;\nEND bs_fill_1\n"


def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make block first")
    return path


# block figures

def test_figures_of_a_small_row():
    print("area and utilisation of one row of ten sites")
    data = block.figures(DEF, FILL_LEF)
    assert data["counts"] == {"bs_fill_1": 1, "small": 1, "wide": 1}
    assert data["core_um2"] == pytest.approx(4.8 * 2.94)
    assert data["cell_area_um2"] == pytest.approx(1.92 * 2.94)
    assert data["utilisation"] == pytest.approx(0.4)


def test_core_of_a_row_cut_around_a_block():
    # the cut row's two pieces and the block in the cut make up the core, and the row counts once
    print("a row of ten sites cut around a block of six sites, over a whole row")
    text = ("UNITS DISTANCE MICRONS 1000 ;\n"
            "ROW ROW_0 bs_site 0 0 N DO 10 BY 1 STEP 480 0 ;\n"
            "ROW ROW_1_1 bs_site 0 2940 FS DO 2 BY 1 STEP 480 0 ;\n"
            "ROW ROW_1_2 bs_site 3840 2940 FS DO 2 BY 1 STEP 480 0 ;\n"
            "COMPONENTS 2 ;\n- block big + FIXED ( 960 2940 ) FS ;\n- c bs_fill_1 + PLACED ( 0 0 ) N ;\n"
            "END COMPONENTS\n")
    data = block.figures(text, FILL_LEF + "MACRO big\n  SIZE 2.880 BY 2.940 ;\nEND big\n")
    assert data["rows"] == 2
    assert data["core_um2"] == pytest.approx(4.8 * 2.94 * 2)
    assert data["cell_area_um2"] == pytest.approx(2.88 * 2.94)


def test_component_count_mismatch_fails():
    with pytest.raises(BlockError, match="declares 4 components and lists 3"):
        block.figures(DEF.replace("COMPONENTS 3", "COMPONENTS 4"), FILL_LEF)


def test_unknown_master_fails():
    with pytest.raises(BlockError, match="no size for bs_fill_1"):
        block.figures(DEF, LEF)


def test_missing_rows_and_garbled_size_fail():
    print("a DEF with no row, a LEF with a garbled size")
    with pytest.raises(BlockError, match="no ROW"):
        block.figures(DEF.replace("ROW ROW_0", "# ROW"), FILL_LEF)
    with pytest.raises(BlockError, match="not a number"):
        block.figures(DEF, FILL_LEF.replace("SIZE 1.440", "SIZE 1.4x0"))
    with pytest.raises(BlockError, match="no UNITS"):
        block.figures(DEF.replace("UNITS", "UNIT"), FILL_LEF)


def test_utilisation_check_limits():
    print("utilisation against the flow's figure, just inside and just past the tolerance, both ways")
    assert block.check_utilisation(0.400, {block.UTILISATION_KEY: 0.4019}) == pytest.approx(0.4019)
    with pytest.raises(BlockError):
        block.check_utilisation(0.400, {block.UTILISATION_KEY: 0.4021})
    with pytest.raises(BlockError):
        block.check_utilisation(0.4021, {block.UTILISATION_KEY: 0.400})
    with pytest.raises(BlockError, match="no finish__design"):
        block.check_utilisation(0.4, {})
    with pytest.raises(BlockError, match="not a number"):
        block.check_utilisation(0.4, {block.UTILISATION_KEY: "n/a"})


def test_net_dump_reader():
    print("reading the net dump, and its faults")
    text = "net spread dont_touch 1 pins fan/X load/A\nend of nets\n"
    assert block.read_nets(text, ["spread"]) == {"spread": (True, ("fan/X", "load/A"))}
    with pytest.raises(BlockError, match="not in the block"):
        block.read_nets("net nonet missing\nend of nets\n", ["nonet"])
    with pytest.raises(BlockError, match="did not finish"):
        block.read_nets("net spread dont_touch 1 pins fan/X\n", ["spread"])
    with pytest.raises(BlockError, match="unread line"):
        block.read_nets("net spread dont_touch yes pins fan/X\nend of nets\n", ["spread"])
    with pytest.raises(BlockError, match="no line for net other"):
        block.read_nets(text, ["spread", "other"])


def test_dont_touch_names():
    assert block.dont_touch_names("export DONT_TOUCH_NETS = spread vrfn\n") == ["spread", "vrfn"]
    with pytest.raises(BlockError):
        block.dont_touch_names("export DONT_TOUCH_NETS =\n")
    with pytest.raises(BlockError):
        block.dont_touch_names("# none\n")


# free runs between taps

TAP_LEF = FILL_LEF + "MACRO bs_tap\n  SIZE 0.960 BY 2.940 ;\nEND bs_tap\n"


def tapped(first, second, sites=20, orient="N"):
    """A row of `sites` sites with a tap at each end and two more at the given sites."""
    taps = [0, first, second, sites - 2]
    lines = [f"- tap{index} bs_tap + FIXED ( {site * 480} 2940 ) {orient} ;" for index, site in enumerate(taps)]
    return ("UNITS DISTANCE MICRONS 1000 ;\n"
            "ROW ROW_0 bs_site 0 0 N DO 20 BY 1 STEP 480 0 ;\n"
            f"ROW ROW_1 bs_site 0 2940 FS DO {sites} BY 1 STEP 480 0 ;\n"
            f"COMPONENTS {len(taps) + 1} ;\n"
            "- other bs_fill_1 + PLACED ( 480 2940 ) FS ;\n" + "\n".join(lines) + "\nEND COMPONENTS\n")


def test_free_runs_between_taps():
    print("runs of a row with taps at 0, 5, 12 and 18 of 20 sites, and of a row with no tap")
    runs = block.free_runs(tapped(5, 12), TAP_LEF)
    print(runs)
    assert runs == {"ROW_0": [20], "ROW_1": [3, 5, 4]}


def test_rows_holding_a_run_just_past_and_short_of_the_need():
    print("rows that hold 5 sites: a run of 5 does, a run of 4 does not, in either order of the rows")
    assert block.longest_runs({"ROW_0": [4], "ROW_1": [2, 5]}, 5) == ["ROW_1"]
    assert block.longest_runs({"ROW_0": [5, 2], "ROW_1": [4]}, 5) == ["ROW_0"]
    assert block.longest_runs({"ROW_0": [4], "ROW_1": []}, 5) == []


def test_free_runs_of_a_garbled_or_tapless_lef_fail():
    print("no tap in the LEF, no COMPONENTS section, no UNITS")
    with pytest.raises(BlockError, match="no size for bs_tap"):
        block.free_runs(tapped(5, 12), FILL_LEF)
    with pytest.raises(BlockError, match="no COMPONENTS"):
        block.free_runs(tapped(5, 12).replace("END COMPONENTS", "END"), TAP_LEF)
    with pytest.raises(BlockError, match="no UNITS"):
        block.free_runs(tapped(5, 12).replace("UNITS", "UNIT"), TAP_LEF)
    with pytest.raises(BlockError, match="unread placement of component tap1"):
        block.free_runs(tapped(5, 12).replace("FIXED ( 2400 2940 )", "FIXED ( 24x0 2940 )"), TAP_LEF)


# the routed block of make block

def test_block_uses_every_cell_and_fills_the_core():
    print(f"reading {FINAL_DEF}")
    data = block.figures(built(FINAL_DEF).read_text(), built(PLATFORM_LEF).read_text())
    print(f"instances: {data['counts']}")
    assert set(data["counts"]) == set(RECIPES)
    assert data["cell_area_um2"] + data["fill_area_um2"] == pytest.approx(data["core_um2"], rel=1e-6)
    metrics = json.loads(built(block.METRICS).read_text())
    block.check_utilisation(data["utilisation"], metrics)


def test_block_has_an_inner_row_for_the_mux():
    runs = block.free_runs(built(FINAL_DEF).read_text(), built(PLATFORM_LEF).read_text())
    roomy = block.longest_runs(runs, block.TEMPLATE.free_run_sites)
    for name, found in runs.items():
        print(f"{name}: free runs {found}")
    print(f"rows holding {block.TEMPLATE.free_run_sites} sites: {roomy}")
    first, last = min(runs, key=lambda name: int(name.split("_")[1])), max(runs, key=lambda name: int(name.split("_")[1]))
    assert roomy and first not in roomy and last not in roomy


def test_dont_touch_net_is_left_as_synthesised():
    names = block.dont_touch_names(block.CONFIG.read_text())
    print(f"nets {names} in {SYNTH_ODB} and {FINAL_ODB}")
    before = block.nets(built(SYNTH_ODB), names)
    after = block.nets(built(FINAL_ODB), names)
    for name in names:
        assert before[name][0] and after[name][0], f"{name} is not marked dont_touch"
        assert after[name][1] == before[name][1], f"the flow changed the pins on {name}"


def test_flow_edits_unmarked_nets():
    # the flow buffers the ports, so an output net without the mark ends on a different driver
    print("pins of y[0] before and after the flow")
    before = block.nets(built(SYNTH_ODB), ["y[0]"])["y[0]"]
    after = block.nets(built(FINAL_ODB), ["y[0]"])["y[0]"]
    print(f"before {before[1]}, after {after[1]}")
    assert not before[0] and not after[0]
    assert before[1] != after[1]


def test_dont_touch_hook_stops_on_a_missing_net(tmp_path):
    script = tmp_path / "hook.tcl"
    script.write_text(
        f"read_liberty {block.BLOCK / 'platform' / 'lib' / 'blocksynth_typ_1p20V_25C.lib'}\n"
        f"read_db {built(SYNTH_ODB)}\n"
        f"source {ROOT / 'block' / 'dont_touch.tcl'}\n"
    )
    print("the dont_touch hook with a net that the block lacks")
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(script)], capture_output=True, text=True,
                            env=dict(os.environ, DONT_TOUCH_NETS="nonet"), timeout=300, stdin=subprocess.DEVNULL)
    assert result.returncode != 0
    assert "dont_touch net nonet is not in the block" in result.stdout + result.stderr


# the bias cell's place in the last row

PLACE_BIAS = ROOT / "block" / "place_bias.tcl"
PLACE_DEF = """VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN place_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 300000 10000 ) ;
{rows}
COMPONENTS {count} ;
{components}
END COMPONENTS
END DESIGN
"""


def place_bias(tmp_path, sites, rows_upper_first=True, biases=1):
    """Run place_bias.tcl on rows of `sites` sites; (return code, output)."""
    platform_lef = built(PLATFORM_LEF)
    rows = [f"ROW ROW_1 bs_site 0 2940 FS DO {sites} BY 1 STEP 480 0 ;",
            f"ROW ROW_0 bs_site 0 0 N DO {sites} BY 1 STEP 480 0 ;"]
    if not rows_upper_first:
        rows.reverse()
    components = [f"- bias{index} bs_mcml_bias ;" for index in range(biases)] + ["- other bs_inv_1 ;"]
    (tmp_path / "case.def").write_text(PLACE_DEF.format(rows="\n".join(rows), count=len(components),
                                                        components="\n".join(components)))
    script = tmp_path / "case.tcl"
    script.write_text(f"read_lef {platform_lef.parent / 'sg13g2_tech.lef'}\n"
                      f"read_lef {platform_lef}\n"
                      f"read_def {tmp_path / 'case.def'}\n"
                      f"source {PLACE_BIAS}\n")
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(script)], capture_output=True,
                            text=True, cwd=tmp_path, timeout=300, stdin=subprocess.DEVNULL)
    return result.returncode, result.stdout + result.stderr


@pytest.mark.parametrize("upper_first", [True, False])
def test_bias_cell_goes_to_the_middle_of_the_last_row(tmp_path, upper_first):
    print(f"rows of 416 sites, the upper row {'first' if upper_first else 'second'} in the DEF")
    code, output = place_bias(tmp_path, 416, upper_first)
    print(output)
    assert code == 0
    assert "placed bias0 in ROW_1 at 7200 2940, 386 of its 416 sites" in output


def test_bias_cell_in_a_row_just_wide_enough_and_one_site_short(tmp_path):
    print("rows of 386 sites take the bias cell at their start; rows of 385 sites must fail")
    code, output = place_bias(tmp_path, 386)
    assert code == 0 and "placed bias0 in ROW_1 at 0 2940, 386 of its 386 sites" in output
    code, output = place_bias(tmp_path, 385)
    print(output)
    assert code != 0 and "bs_mcml_bias takes 386 sites and ROW_1 holds 385" in output


@pytest.mark.parametrize("biases, message", [(0, "the block holds no bs_mcml_bias"),
                                             (2, "the block holds more than one bs_mcml_bias")])
def test_bias_placement_without_one_bias_cell_fails(tmp_path, biases, message):
    print(f"{biases} bias cells must fail")
    code, output = place_bias(tmp_path, 416, biases=biases)
    print(output)
    assert code != 0 and message in output


def test_routed_block_holds_the_bias_cell_fixed_in_the_last_row():
    text = built(FINAL_DEF).read_text()
    segments = block.row_segments(text)
    top = max(y for _, _, y, _, _ in segments)
    left = min(x for _, x, _, _, _ in segments)
    sites = max(sites for _, _, _, sites, _ in segments)
    line = re.search(r"^\s*-\s+bias\s+bs_mcml_bias\s+\+\s+FIXED\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)\s*;",
                     text, re.M)
    print(f"bias: {line.group(0).strip() if line else 'not found'}; last row at y {top}, rows of {sites} sites")
    assert line, "the routed block has no fixed bias cell"
    assert (int(line.group(1)), int(line.group(2))) == (left + (sites - 386) // 2 * 480, top)
    orients = set(re.findall(rf"^ROW\s+\S+\s+\S+\s+-?\d+\s+{top}\s+(\S+)", text, re.M))
    assert orients == {line.group(3)}, f"the bias cell stands {line.group(3)} in rows of {orients}"
