"""SRMCML bench decks."""

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("decks", ROOT / "benches" / "decks.py")
decks = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(decks)

NANO = 1e-9
SAMPLE = re.compile(r"^meas tran (hi|lo)_(\S+) find v\((\w+)\) at=([\d.]+)n$", re.M)


def pulse_level(line, time):
    """Whether a PULSE source written as pulse(LOW HIGH TD TR TF PW PER) is high at `time` (ns)."""
    words = re.search(r"pulse\((.*)\)", line).group(1).split()
    delay, rise, _, width, period = (float(word.rstrip("n")) for word in words[2:7])
    if time < delay:
        return False
    phase = (time - delay) % period
    return rise <= phase <= rise + width


def pwl_level(deck, name, time):
    """Value of a 0/1 PWL source written over continuation lines at `time` (ns), its steps taken at their midpoints."""
    body = re.search(rf"^{name} \S+ \S+ pwl\(\n((?:\+.*\n)+)", deck, re.M).group(1)
    words = body.replace("+", " ").replace(")", " ").split()
    points = [(float(words[i].rstrip("n")), float(words[i + 1])) for i in range(0, len(words), 2)]
    level = points[0][1]
    for (start, before), (stop, after) in zip(points, points[1:]):
        if time >= (start + stop) / 2 and before != after:
            level = after
    return level


def source(deck, name):
    return re.search(rf"^{name} .*$", deck, re.M).group(0)


# committed decks

def test_committed_decks_are_generated():
    print("decks: committed swing.sp and neighbour.sp equal the generator's output")
    for name, make in decks.DECKS.items():
        assert (ROOT / "benches" / name).read_text() == make(), f"run python3 benches/decks.py: {name} differs"


# swing deck

def test_swing_samples_follow_the_mux_function():
    print("swing: each sample's hi or lo agrees with Z = S ? D : !D at its time")
    deck = decks.swing_deck()
    data, select = source(deck, "vd"), source(deck, "vs")
    samples = SAMPLE.findall(deck)
    assert len(samples) == 2 * len(decks.COPIES) * decks.SWING_STATES
    for side, name, node, at in samples:
        time = float(at) - 0.3  # the drivers' outputs follow their inputs within a fraction of a bit
        d, s = pulse_level(data, time), pulse_level(select, time)
        z = d if s else not d
        high = z if node.startswith("z_") else not z
        assert (side == "hi") == high, f"{side}_{name} at {at} ns: S={s} D={d}"


def test_swing_visits_every_state():
    print("swing: the samples cover all four (S, D) states")
    deck = decks.swing_deck()
    data, select = source(deck, "vd"), source(deck, "vs")
    states = {(pulse_level(select, float(at)), pulse_level(data, float(at)))
              for _, _, _, at in SAMPLE.findall(deck)}
    assert states == {(False, False), (False, True), (True, False), (True, True)}


def test_swing_copies_have_both_sides():
    print("swing: every copy and output has high and low samples")
    seen = {(side, name.rsplit("_", 1)[0]) for side, name, _, _ in SAMPLE.findall(decks.swing_deck())}
    for copy, _, _ in decks.COPIES:
        for output in ("z", "zn"):
            assert ("hi", f"{copy}_{output}") in seen and ("lo", f"{copy}_{output}") in seen


@pytest.mark.parametrize("copy, up, down", decks.COPIES)
def test_swing_offsets(copy, up, down):
    print(f"swing: copy {copy} sits {up * 15:+d} mV on VDD and {down * 15:+d} mV on VSS")
    deck = decks.swing_deck()
    assert f"vdd_{copy} vdd_{copy} 0 {{vdd+{up * decks.OFFSET}}}" in deck
    assert f"vss_{copy} vss_{copy} 0 {down * decks.OFFSET}" in deck


# neighbour deck

def test_neighbour_samples_follow_the_data():
    print("neighbour: Z is the high side exactly when D1 is high")
    deck = decks.neighbour_deck()
    samples = SAMPLE.findall(deck)
    assert samples
    for side, name, node, at in samples:
        time = float(at)
        d1 = pwl_level(deck, "vtoggle", time) == 1
        assert (node == "z") == ((side == "hi") == d1), f"{side}_{name} at {at} ns"


def test_neighbour_samples_cover_each_event():
    print("neighbour: samples run from before each sleep to after each wake")
    times = [float(at) for _, _, _, at in SAMPLE.findall(decks.neighbour_deck())]
    for sleep, wake in decks.NEIGHBOUR_EVENTS_NS:
        assert any(time < sleep for time in times)
        assert any(wake < time < wake + 100 for time in times)
        assert any(time > wake + 300 for time in times)


def test_neighbour_full_load():
    print("neighbour: the awake mux and its neighbours are 32 tails, with 0.5 pF on each bias net")
    deck = decks.neighbour_deck()
    muxes = re.findall(r"^x\S+ .* bs_mcml_mux2$", deck, re.M)
    assert 2 * len(muxes) == 32
    assert "cwn VRFN 0 0.5p" in deck and "cwp VRFP 0 0.5p" in deck
