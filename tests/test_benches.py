"""SRMCML bench decks."""

import importlib.util
import re
from pathlib import Path

import pytest

from blocksynth import figures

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
    print("decks: every committed deck equals the generator's output")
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

def case_of(name):
    return name.rsplit("_", 1)[-1]


def pwl_points(line):
    words = re.search(r"pwl\((.*)\)", line).group(1).split()
    return [(float(words[i].rstrip("n")), words[i + 1]) for i in range(0, len(words), 2)]


def test_neighbour_figures_read_every_sample_of_the_deck():
    print("neighbour: the figures read each of the deck's samples, and its cases are those the figures require")
    samples = SAMPLE.findall(decks.neighbour_deck())
    log = "\n".join(f"{side}_{name} = {1.0 if side == 'hi' else 0.6}" for side, name, _, _ in samples)
    found = dict(figures.neighbour(log))
    assert set(decks.NEIGHBOUR_CASES) == set(figures.NEIGHBOUR_CASES)
    assert found["samples"] == len(samples) / 2
    assert found["dv_min_v"] == pytest.approx(0.4) and found["dv_max_v"] == pytest.approx(0.4)


def test_neighbour_samples_follow_the_data():
    print("neighbour: in every case Z is the high side exactly when D1 is high")
    deck = decks.neighbour_deck()
    samples = SAMPLE.findall(deck)
    assert {case_of(name.rsplit("_", 1)[0]) for _, name, _, _ in samples} == set(decks.NEIGHBOUR_CASES)
    for side, name, node, at in samples:
        assert case_of(node) == case_of(name.rsplit("_", 1)[0]), f"{side}_{name} reads {node}"
        d1 = pwl_level(deck, "vtoggle", float(at)) == 1
        assert node.startswith("z_") == ((side == "hi") == d1), f"{side}_{name} at {at} ns"


@pytest.mark.parametrize("case", decks.NEIGHBOUR_CASES)
def test_neighbour_samples_cover_each_event(case):
    print(f"neighbour: case {case} samples from before each sleep or wake to 400 ns after each wake")
    spec = decks.NEIGHBOUR_CASES[case]
    times = [float(at) for _, name, _, at in SAMPLE.findall(decks.neighbour_deck())
             if name.rsplit("_", 1)[0] == case]
    for sleep, wake in spec["events"]:
        before = wake if sleep is None else sleep
        assert any(time < before for time in times)
        assert any(wake < time < wake + 100 for time in times)
        assert any(time > wake + 395 for time in times)


def test_neighbour_powerup_samples_after_the_loop_settles():
    print("neighbour: case powerup samples from 200 ns (the bias loop's settle limit) after the ramp")
    times = [float(at) for _, name, _, at in SAMPLE.findall(decks.neighbour_deck()) if name.startswith("powerup_")]
    assert min(times) >= decks.NEIGHBOUR_RAMP_NS + 200


def copies(deck, case, net):
    """Gains of the F elements that draw from a bias net of the case, each sensing that net's source."""
    return [float(gain) for gain in re.findall(rf"^f\S+ {net}_{case} 0 vsense_{net}_{case} (\S+)$", deck, re.M)]


@pytest.mark.parametrize("case", decks.NEIGHBOUR_CASES)
def test_neighbour_full_load(case):
    print(f"neighbour: case {case} has its own bias cell, 32 tails and 0.5 pF on each bias net")
    deck = decks.neighbour_deck()
    awake = re.findall(rf"^x\S+ .* vrfn_{case} vrfp_{case} vdd_{case} 0 bs_mcml_mux2$", deck, re.M)
    lumped = re.findall(rf"^x\S+ .* vrfn_neighbour_{case} vrfp_neighbour_{case} vdd_{case} 0 bs_mcml_mux2$", deck, re.M)
    assert len(awake) == 1 and len(lumped) == 1
    for net in ("vrfn", "vrfp"):
        assert 2 * (len(awake) + len(lumped) * (1 + sum(copies(deck, case, net)))) == 32
    assert len(re.findall(rf"^x\S+ iref_{case} vrfn_{case} vrfp_{case} vdd_{case} 0 bs_mcml_bias$", deck, re.M)) == 1
    assert f"cwn_{case} vrfn_{case} 0 0.5p" in deck and f"cwp_{case} vrfp_{case} 0 0.5p" in deck


@pytest.mark.parametrize("case", decks.NEIGHBOUR_CASES)
def test_neighbour_lumped_into_one_instance(case):
    print(f"neighbour: case {case} has one neighbour instance, its VRFN and VRFP pins each behind a 0 V sense source")
    deck = decks.neighbour_deck()
    muxes = [line.split() for line in re.findall(rf"^x\S+ .* vdd_{case} 0 bs_mcml_mux2$", deck, re.M)]
    neighbours = [words for words in muxes if words[0] != f"xdut_{case}"]
    assert len(neighbours) == 1
    ports = dict(zip(decks.MUX_PORTS.split(), neighbours[0][1:-1]))
    assert ports["ACTIVE"] == f"active_{case}"
    for net, port in (("vrfn", "VRFN"), ("vrfp", "VRFP")):
        assert re.findall(rf"^vsense_{net}_{case} .*$", deck, re.M) == [f"vsense_{net}_{case} {net}_{case} {ports[port]} 0"]
        assert ports[port] != f"{net}_{case}" and len(re.findall(rf"\b{ports[port]}\b", deck)) == 2


@pytest.mark.parametrize("case", decks.NEIGHBOUR_CASES)
def test_neighbour_copies_draw_from_the_bias_nets(case):
    print(f"neighbour: case {case} has an F element of gain {decks.NEIGHBOURS - 1} from each bias net to ground")
    deck = decks.neighbour_deck()
    assert len(re.findall(rf"^f\S*_{case} ", deck, re.M)) == 2
    for net in ("vrfn", "vrfp"):
        assert copies(deck, case, net) == [decks.NEIGHBOURS - 1]


@pytest.mark.parametrize("case", decks.NEIGHBOUR_CASES)
def test_neighbour_instances_full_load(case):
    print(f"neighbour: the deck with instances has {decks.NEIGHBOURS} neighbours of case {case} on its bias nets")
    deck = decks.neighbour_deck(lumped=False)
    muxes = re.findall(rf"^x\S+ .* vrfn_{case} vrfp_{case} vdd_{case} 0 bs_mcml_mux2$", deck, re.M)
    assert 2 * len(muxes) == 32 and len(muxes) == decks.NEIGHBOURS + 1
    assert not re.search(r"^(vsense_|f)", deck, re.M)


def test_neighbour_decks_differ_only_in_the_neighbours():
    print("neighbour: the lumped deck and the deck with instances differ only in the neighbours and their comments")
    neighbours = re.compile(r"^(\*|xn\d*_|vsense_|fcopies_)")
    lumped, instances = ([line for line in deck.splitlines() if not neighbours.match(line)]
                         for deck in (decks.neighbour_deck(), decks.neighbour_deck(lumped=False)))
    assert lumped == instances


@pytest.mark.parametrize("lumped", (True, False))
def test_neighbour_fixtures_share_no_node(lumped):
    print(f"neighbour: every element and node belongs to one case, beside ground and the data toggle (lumped {lumped})")
    deck = decks.neighbour_deck(lumped=lumped)
    elements = [line.split() for line in deck.splitlines() if re.match(r"^[xvibcf]", line) and line != "vtoggle toggle 0 pwl("]
    assert elements
    for words in elements:
        case = case_of(words[0])
        assert case in decks.NEIGHBOUR_CASES, words[0]
        if words[0].startswith("x"):
            nodes = words[1:-1]
        elif words[0].startswith("b"):
            nodes = words[1:3] + re.findall(r"v\((\w+)\)", " ".join(words[3:]))
        elif words[0].startswith("f"):
            nodes = words[1:3]
            assert case_of(words[3]) == case, f"{words[0]} senses {words[3]}"
        else:
            nodes = words[1:3]
        for node in nodes:
            assert node in ("0", "toggle") or case_of(node) == case, f"{words[0]} reaches {node}"


def test_neighbour_shunts_every_node():
    print("neighbour: the deck shunts every node with 1 TOhm, which gets the power-up fixture past its ramp")
    assert re.search(r"^\.option rshunt=1e12$", decks.neighbour_deck(), re.M)


@pytest.mark.parametrize("case", sorted(decks.NEIGHBOUR_CASES))
def test_neighbour_iref_wire(case):
    print(f"neighbour: case {case} has 0.1 pF on its own IREF node")
    assert re.search(rf"^ciref_{case} iref_{case} 0 0\.1p$", decks.neighbour_deck(), re.M)


def test_neighbour_sleep_starts_awake():
    print("neighbour: case sleep starts awake and sleeps twice")
    points = pwl_points(source(decks.neighbour_deck(), "vactive_sleep"))
    assert points[0] == (0, "{vdd}")
    assert [time for time, level in points if level == "0"][::2] == [150.1, 550.1]


def test_neighbour_steady_starts_asleep():
    print("neighbour: case steady has its neighbours asleep at the operating point and wakes them once")
    points = pwl_points(source(decks.neighbour_deck(), "vactive_steady"))
    assert points[0] == (0, "0")
    assert [level for _, level in points] == ["0", "0", "{vdd}"]


def test_neighbour_powerup_ramps_asleep():
    print("neighbour: case powerup ramps VDD and IREF from 0 in 10 ns with its neighbours asleep until 600 ns")
    deck = decks.neighbour_deck()
    assert pwl_points(source(deck, "vdd_powerup")) == [(0, "0"), (10, "{vdd}")]
    assert pwl_points(source(deck, "iref_powerup")) == [(0, "0"), (10, "20u")]
    for name in ("vhi_powerup", "vlo_powerup"):
        assert pwl_points(source(deck, name))[0] == (0, "0")
    assert pwl_points(source(deck, "vactive_powerup")) == [(0, "0"), (600, "0"), (600.1, "{vdd}")]


# bias loop

LOADS = ("full", "late")


def load_tails(deck, group):
    """Tails on the bias nets of a load group: two a mux, each instance counted with its F copies."""
    tails = 0
    for line in re.findall(rf"^x\S+ .* VDD 0 bs_mcml_mux2$", deck, re.M):
        words = line.split()
        ports = dict(zip(decks.MUX_PORTS.split(), words[1:-1]))
        if ports["VRFN"] == f"vrfn_{group}":
            tails += 2
            continue
        sense = {net: re.findall(rf"^(vsense_\S+) {net}_{group} {ports[net.upper()]} 0$", deck, re.M) for net in ("vrfn", "vrfp")}
        if not all(sense.values()):
            continue
        gains = {net: [float(gain) for gain in re.findall(rf"^f\S+ {net}_{group} 0 {sense[net][0]} (\S+)$", deck, re.M)]
                 for net in sense}
        assert gains["vrfn"] == gains["vrfp"] and len(gains["vrfn"]) == 1
        tails += 2 * (1 + gains["vrfn"][0])
    return tails


@pytest.mark.parametrize("lumped", (True, False))
@pytest.mark.parametrize("group", LOADS)
def test_bias_loop_full_load(group, lumped):
    print(f"bias_loop: group {group} carries 32 tails and 0.5 pF on each bias net, lumped={lumped}")
    deck = decks.bias_loop_deck(lumped=lumped)
    assert load_tails(deck, group) == 32
    assert f"cwn_{group} vrfn_{group} 0 0.5p" in deck and f"cwp_{group} vrfp_{group} 0 0.5p" in deck


@pytest.mark.parametrize("group", LOADS)
def test_bias_loop_lumped_halves_keep_both_data_levels(group):
    print(f"bias_loop: the lumped group {group} has one awake mux with Z high and one with Z low, S high")
    deck = decks.bias_loop_deck()
    muxes = [dict(zip(decks.MUX_PORTS.split(), line.split()[1:-1]))
             for line in re.findall(rf"^x{group[0]}\d+ .* bs_mcml_mux2$", deck, re.M)]
    assert sorted((ports["D0"], ports["D1"]) for ports in muxes) == [("hi", "lo"), ("lo", "hi")]
    assert all(ports["S"] == "hi" and ports["ACTIVE"] == "VDD" for ports in muxes)


def test_bias_loop_lumped_load_misses_a_wrong_gain():
    print("bias_loop: a copy gain of 8 in place of 7 gives 34 tails, which the load count finds")
    deck = decks.bias_loop_deck().replace("vsense_vrfn_full0 7", "vsense_vrfn_full0 8").replace(
        "vsense_vrfp_full0 7", "vsense_vrfp_full0 8")
    assert load_tails(deck, "full") == 34


def test_bias_loop_decks_differ_only_in_the_load():
    print("bias_loop: the lumped deck and the deck with instances differ only in the load muxes and their comments")
    load = re.compile(r"^(\*|x[fl]\d+ |vsense_|fcopies_)")
    lumped, instances = ([line for line in deck.splitlines() if not load.match(line)]
                         for deck in (decks.bias_loop_deck(), decks.bias_loop_deck(lumped=False)))
    assert lumped == instances


def test_bias_loop_deck_names_every_waveform_case():
    print("bias_loop: every waveform the deck writes has its start time echoed for blocksynth.figures")
    deck = decks.bias_loop_deck()
    for case in re.findall(r"^wrdata (\w+)\.txt ", deck, re.M):
        assert f'echo "t0_{case} = ' in deck
