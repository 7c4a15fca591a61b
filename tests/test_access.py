"""Pin access from the block."""

from pathlib import Path

import pytest

from blocksynth import access, rules
from blocksynth.access import AccessError

CASES = Path(__file__).parent / "cases" / "access"


def text(name):
    return (CASES / f"{name}.lef").read_text()


def test_stack_from_rule_table():
    shape = access.stack()
    print(f"stack half sizes in nm: {shape}")
    assert 2 * shape.metal3[0] / 1000 == pytest.approx(rules.rule("Mn.d") / rules.rule("Mn.a"))
    window = 2 * shape.metal3[0] + 2 * round(rules.rule("Mn.b") * 1000)
    print(f"Metal3 window {window / 1000} um, tracks {access.signal_tracks()}")
    assert window == 1140
    assert access.signal_tracks() == (1260, 1680)


def test_exact_window_passes():
    found = access.check(text("window"), "window_exact")
    print(f"window_exact: {found}")
    assert found == {"A": [(1.92, 1.26)]}


def test_window_one_step_short_fails():
    print("window_short: 1.135 um of free Metal3")
    with pytest.raises(AccessError, match="no access point for A"):
        access.check(text("window"), "window_short")


def test_window_with_other_metal3_fails():
    print("window_covered: another net's Metal3 inside the window")
    assert access.access_points(text("window"), "window_covered") == {"A": []}


def test_metal2_at_space_passes():
    found = access.access_points(text("metal2"), "metal2_at_space")
    print(f"metal2_at_space: {found}")
    assert found == {"A": [(1.92, 1.26)]}


def test_metal2_inside_space_fails():
    print("metal2_inside_space: another net's Metal2 one grid step inside Mn.b")
    with pytest.raises(AccessError, match="A"):
        access.check(text("metal2"), "metal2_inside_space")


def test_bias_pins_with_free_metal3_pass():
    found = access.check(text("bias"), "bias_free")
    print(f"bias_free: VRFN from x = {found['VRFN'][0][0]}, VRFP from x = {found['VRFP'][0][0]}")
    assert found["VRFN"][0] == (2.57, 0.44)
    assert found["VRFP"][0] == (0.36, 2.5)


@pytest.mark.parametrize("name", ["bias_covered", "bias_beside_wire"])
def test_bias_pin_under_metal3_fails(name):
    print(f"{name}: VRFN's Metal3 track is blocked")
    with pytest.raises(AccessError) as failure:
        access.check(text("bias"), name)
    assert str(failure.value).endswith("no access point for VRFN")


@pytest.mark.parametrize("name, message", [
    ("no_shape", "pin A has no shape"),
    ("garbled", "cannot read"),
    ("polygon", "unknown statement"),
    ("no_size", "no SIZE"),
])
def test_unreadable_abstract_fails(name, message):
    print(f"{name}: expecting '{message}'")
    with pytest.raises(AccessError, match=message):
        access.check(text("broken"), name)


def test_missing_macro_fails():
    with pytest.raises(AccessError, match="no macro missing_cell"):
        access.check(text("window"), "missing_cell")


def test_command_line(capsys):
    print("command line on window.lef")
    assert access.main([str(CASES / "window.lef"), "window_exact"]) == 0
    assert access.main([str(CASES / "window.lef")]) == 1
    output = capsys.readouterr().out
    assert "window_exact A: 1 access points, first at x = 1.920, y = 1.260" in output
    assert "window_short A: no access point" in output


def test_metal2_on_the_next_track_at_space_passes():
    found = access.check(text("next_track"), "next_track_at_space")
    print(f"next_track_at_space: {found}")
    assert found == {"A": [(1.92, 1.68)]}


@pytest.mark.parametrize("name", ["next_track_inside", "own_next_track_inside"])
def test_metal2_on_the_next_track_inside_space_fails(name):
    print(f"{name}: a Metal2 wire on the next track one grid step inside Mn.b of the landing")
    with pytest.raises(AccessError, match="no access point for A"):
        access.check(text("next_track"), name)
