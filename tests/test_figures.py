"""Bench figures."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from blocksynth import figures
from blocksynth.figures import FigureError

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9


def log(values, extra=""):
    """ngspice log with one measure line per name, padded as ngspice pads them."""
    lines = ["", "Circuit: * bench", "", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", ""]
    for name, value in values.items():
        text = f"{value:.10e}" if isinstance(value, float) else str(value)
        lines.append(f"{name:<20}=  {text}")
    return "\n".join(lines) + "\n" + extra


# swing

def swing_levels(groups, offset=0.015):
    """Measures of the swing bench; `groups` maps (copy, output) to its high and low levels."""
    values = {}
    for (copy, output), (highs, lows) in groups.items():
        for n, level in enumerate(highs):
            values[f"hi_{copy}_{output}_{n}"] = level
        for n, level in enumerate(lows):
            values[f"lo_{copy}_{output}_{n}"] = level
    if offset is not None:
        values["offset_v"] = offset
    return values


GROUPS = {
    ("nom", "z"): ([1.20, 1.18], [0.80, 0.82]),
    ("nom", "zn"): ([1.19], [0.81]),
    ("pp", "z"): ([1.20], [0.80]),
    ("pp", "zn"): ([1.20], [0.83]),
}


def swing(groups=GROUPS, offset=0.015, extra=""):
    return dict(figures.swing(log(swing_levels(groups, offset), extra)))


def test_swing_normal():
    print("swing: figures of two copies and two outputs")
    found = swing()

    # nom z 0.36 to 0.40, mean 0.38; nom zn 0.38; pp z 0.40; pp zn 0.37
    assert found["dv_min_v"] == pytest.approx(0.36)
    assert found["dv_max_v"] == pytest.approx(0.40)
    assert found["sensitivity"] == pytest.approx(0.02 / 0.015)
    assert found["dv_min_nom_v"] == pytest.approx(0.36)
    assert found["dv_max_nom_v"] == pytest.approx(0.40)
    assert found["dv_min_pp_v"] == pytest.approx(0.37)
    assert found["dv_max_pp_v"] == pytest.approx(0.40)
    assert list(found) == ["dv_min_v", "dv_max_v", "sensitivity", "dv_min_nom_v", "dv_max_nom_v",
                           "dv_min_pp_v", "dv_max_pp_v"]


def test_swing_reads_trailing_text():
    print("swing: a measure line with trailing text reads its first number")
    values = swing_levels(GROUPS) | {"hi_nom_zn_0": "1.19e+00 at=  2.1e-08"}
    assert dict(figures.swing(log(values)))["dv_min_nom_v"] == pytest.approx(0.36)


def flat(groups):
    """Groups of one high and one low level each, from their swings about 0.8 V."""
    return {key: ([0.8 + dv], [0.8]) for key, dv in groups.items()}


@pytest.mark.parametrize("dv, inside", [(0.3199, False), (0.3201, True)])
def test_swing_min_limit(dv, inside):
    print(f"swing: dv_min_v of {dv} lands on the {'inside' if inside else 'outside'} of 0.32")
    found = swing(flat({("nom", "z"): dv, ("nom", "zn"): 0.40, ("pp", "z"): 0.40, ("pp", "zn"): 0.40}))
    assert found["dv_min_v"] == pytest.approx(dv)
    assert (found["dv_min_v"] >= 0.32) is inside


@pytest.mark.parametrize("dv, inside", [(0.4801, False), (0.4799, True)])
def test_swing_max_limit(dv, inside):
    print(f"swing: dv_max_v of {dv} lands on the {'inside' if inside else 'outside'} of 0.48")
    found = swing(flat({("nom", "z"): 0.40, ("nom", "zn"): 0.40, ("pp", "z"): 0.40, ("pp", "zn"): dv}))
    assert found["dv_max_v"] == pytest.approx(dv)
    assert (found["dv_max_v"] <= 0.48) is inside


@pytest.mark.parametrize("sensitivity, inside", [(1.5001, False), (1.4999, True)])
def test_swing_sensitivity_limit(sensitivity, inside):
    print(f"swing: sensitivity of {sensitivity} lands on the {'inside' if inside else 'outside'} of 1.5")
    moved = 0.40 + sensitivity * 0.015
    found = swing(flat({("nom", "z"): 0.40, ("nom", "zn"): 0.40, ("pp", "z"): moved, ("pp", "zn"): 0.40}))
    assert found["sensitivity"] == pytest.approx(sensitivity)
    assert (found["sensitivity"] <= 1.5) is inside


KEYS = [("nom", "z"), ("nom", "zn"), ("mm", "z"), ("mm", "zn")]


@pytest.mark.parametrize("worst", KEYS)
def test_swing_least_and_greatest_anywhere(worst):
    print(f"swing: the least and the greatest swing are found in copy {worst[0]} output {worst[1]}")
    groups = {key: ([1.20], [0.82]) for key in KEYS}
    groups[worst] = ([1.25, 1.14], [0.79, 0.81])
    found = swing(groups)
    assert found["dv_min_v"] == pytest.approx(1.14 - 0.81)
    assert found["dv_max_v"] == pytest.approx(1.25 - 0.79)
    assert found[f"dv_min_{worst[0]}_v"] == pytest.approx(1.14 - 0.81)


@pytest.mark.parametrize("highs, lows", [([1.18, 1.20], [0.80, 0.82]), ([1.20, 1.18], [0.82, 0.80])])
def test_swing_sample_order(highs, lows):
    print(f"swing: levels hi {highs} lo {lows} give the same figures")
    found = swing({("nom", "z"): (highs, lows), ("pp", "z"): ([1.2], [0.8])})
    assert found["dv_min_nom_v"] == pytest.approx(0.36)
    assert found["dv_max_nom_v"] == pytest.approx(0.40)


@pytest.mark.parametrize("moved", [("pp", "z"), ("pp", "zn"), ("mm", "z"), ("mm", "zn")])
def test_swing_sensitivity_anywhere(moved):
    print(f"swing: the greatest sensitivity is found in copy {moved[0]} output {moved[1]}")
    groups = {(copy, output): 0.40 for copy in ("nom", "pp", "mm") for output in ("z", "zn")}
    groups |= {key: 0.405 for key in groups if key[0] != "nom" and key != moved}
    groups[moved] = 0.37
    assert swing(flat(groups))["sensitivity"] == pytest.approx(0.03 / 0.015)


@pytest.mark.parametrize("groups, offset, message", [
    ({}, 0.015, "no hi_<copy>_<output>_<n>"),
    ({("nom", "z"): ([], [0.8]), ("pp", "z"): ([1.2], [0.8])}, 0.015, "copy nom output z has no hi sample"),
    ({("nom", "z"): ([1.2], [0.8]), ("pp", "z"): ([1.2], [])}, 0.015, "copy pp output z has no lo sample"),
    ({("pp", "z"): ([1.2], [0.8]), ("mm", "z"): ([1.2], [0.8])}, 0.015, "no copy named nom"),
    ({("nom", "z"): ([1.2], [0.8]), ("nom", "zn"): ([1.2], [0.8])}, 0.015, "no copy beside nom"),
    ({("nom", "z"): ([1.2], [0.8]), ("nom", "zn"): ([1.2], [0.8]), ("pp", "z"): ([1.2], [0.8])}, 0.015,
     "copy pp has outputs"),
    (GROUPS, None, "no offset_v line"),
    (GROUPS, 0.0, "offset_v 0 is not positive"),
    (GROUPS, -0.015, "is not positive"),
])
def test_swing_missing_input_fails(groups, offset, message):
    print(f"swing: fails with {message!r}")
    with pytest.raises(FigureError, match=message):
        swing(groups, offset)


@pytest.mark.parametrize("extra, message", [
    ("hi_nom_z_5 = 1.1x\n", "cannot read '1.1x'"),
    ("hi_nom_z_5 = 1_1\n", "cannot read '1_1'"),
    ("hi_nom_z_5 =\n", "measure hi_nom_z_5 has no value"),
    ("hi_nom_z_5 = nan\n", "not a finite number"),
    ("lo_pp_zn_5 = -inf\n", "not a finite number"),
    ("hi_nom_z_5 = failed\n", "measure hi_nom_z_5 failed"),
    ("meas tran hi_nom_z_5 find v(z) at=2.1e-08 failed!\n", "measure hi_nom_z_5 failed"),
    ("hi_nom_z_0 = 1.3\n", "hi_nom_z_0 printed twice"),
    ("hi_nom_z = 1.2\n", "hi_nom_z is not of the form"),
])
def test_swing_bad_line_fails(extra, message):
    print(f"swing: the line {extra.strip()!r} fails")
    with pytest.raises(FigureError, match=message):
        swing(extra=extra)


def test_measure_printed_twice_alike_passes():
    print("measures: a measure printed twice with one value reads once")
    assert swing(extra="hi_nom_z_0 = 1.2\n")["dv_max_nom_v"] == pytest.approx(0.40)


# neighbour

CASES = figures.NEIGHBOUR_CASES
CALM = [(1.20, 0.80), (1.20, 0.81)]


def neighbour_values(cases):
    """Measures of the neighbour bench; `cases` maps a case to its (high, low) pairs, the rest calm."""
    values = {}
    for case in CASES:
        for n, (high, low) in enumerate(cases.get(case, CALM)):
            values[f"hi_{case}_{n}"] = high
            values[f"lo_{case}_{n}"] = low
    return values


def neighbour(cases, extra=""):
    return dict(figures.neighbour(log(neighbour_values(cases), extra)))


def test_neighbour_normal():
    print("neighbour: figures over every case and of each")
    found = neighbour({"sleep": [(1.20, 0.82), (1.19, 0.80), (1.21, 0.85)],
                       "steady": [(1.20, 0.79)], "powerup": [(1.20, 0.80), (1.22, 0.80)]})
    assert found == pytest.approx({
        "dv_min_v": 0.36, "dv_max_v": 0.42, "samples": 6,
        "dv_min_sleep_v": 0.36, "dv_max_sleep_v": 0.39, "samples_sleep": 3,
        "dv_min_steady_v": 0.41, "dv_max_steady_v": 0.41, "samples_steady": 1,
        "dv_min_powerup_v": 0.40, "dv_max_powerup_v": 0.42, "samples_powerup": 2,
    })


def test_neighbour_keeps_wrong_state():
    print("neighbour: an output in the wrong state gives a negative swing")
    assert neighbour({"powerup": [(1.20, 0.80), (0.80, 1.20)]})["dv_min_v"] == pytest.approx(-0.40)


@pytest.mark.parametrize("case", CASES)
@pytest.mark.parametrize("dv, inside", [(0.3199, False), (0.3201, True)])
def test_neighbour_min_limit(case, dv, inside):
    print(f"neighbour: dv_min_v of {dv} in case {case} lands on the {'inside' if inside else 'outside'} of 0.32")
    found = neighbour({case: [(1.2, 0.8), (0.8 + dv, 0.8)]})
    assert found["dv_min_v"] == pytest.approx(dv)
    assert found[f"dv_min_{case}_v"] == pytest.approx(dv)
    assert (found["dv_min_v"] >= 0.32) is inside


@pytest.mark.parametrize("case", CASES)
@pytest.mark.parametrize("dv, inside", [(0.4801, False), (0.4799, True)])
def test_neighbour_max_limit(case, dv, inside):
    print(f"neighbour: dv_max_v of {dv} in case {case} lands on the {'inside' if inside else 'outside'} of 0.48")
    found = neighbour({case: [(1.2, 0.8), (0.8 + dv, 0.8)]})
    assert found["dv_max_v"] == pytest.approx(dv)
    assert found[f"dv_max_{case}_v"] == pytest.approx(dv)
    assert (found["dv_max_v"] <= 0.48) is inside


@pytest.mark.parametrize("pairs", [[(1.14, 0.80), (1.20, 0.82), (1.27, 0.80)],
                                   [(1.27, 0.80), (1.20, 0.82), (1.14, 0.80)]])
def test_neighbour_order(pairs):
    print(f"neighbour: samples {pairs} give the least 0.34 and the greatest 0.47")
    found = neighbour({"steady": pairs})
    assert found["dv_min_v"] == pytest.approx(0.34)
    assert found["dv_max_v"] == pytest.approx(0.47)


@pytest.mark.parametrize("first, second", [("sleep", "powerup"), ("powerup", "sleep")])
def test_neighbour_worst_over_cases(first, second):
    print(f"neighbour: the least swing in case {first} and the greatest in case {second} are the bench's")
    found = neighbour({first: [(1.14, 0.80), (1.20, 0.80)], second: [(1.27, 0.80), (1.20, 0.80)]})
    assert found["dv_min_v"] == pytest.approx(0.34) == found[f"dv_min_{first}_v"]
    assert found["dv_max_v"] == pytest.approx(0.47) == found[f"dv_max_{second}_v"]
    assert found[f"dv_max_{first}_v"] == pytest.approx(0.40)
    assert found[f"dv_min_{second}_v"] == pytest.approx(0.40)


@pytest.mark.parametrize("text", ["", log({})])
def test_neighbour_empty_log_fails(text):
    print("neighbour: a log without samples fails")
    with pytest.raises(FigureError, match="no hi_<case>_<n> or lo_<case>_<n> lines"):
        figures.neighbour(text)


def test_neighbour_missing_case_fails():
    print("neighbour: a log without the power-up case fails")
    values = {name: value for name, value in neighbour_values({}).items() if "_powerup_" not in name}
    with pytest.raises(FigureError, match="no samples of case powerup"):
        figures.neighbour(log(values))


def test_neighbour_gap_fails():
    print("neighbour: a case whose samples skip a number fails")
    values = neighbour_values({"steady": [(1.2, 0.8)] * 3})
    del values["hi_steady_1"], values["lo_steady_1"]
    with pytest.raises(FigureError, match="case steady lacks sample 1"):
        figures.neighbour(log(values))


@pytest.mark.parametrize("text, message", [
    ("hi_sleep_9 = 1.2\n", "sample sleep_9 has no lo_sleep_9"),
    ("lo_steady_9 = 0.8\n", "sample steady_9 has no hi_steady_9"),
    ("lo_sleep_0 = 0.8b\n", "cannot read"),
    ("lo_sleep_0 = NaN\n", "not a finite number"),
    ("hi_sleep_0 = 1.3\n", "hi_sleep_0 printed twice"),
    ("lo_powerup_1 = failed\n", "measure lo_powerup_1 failed"),
    ("meas tran lo_powerup_1 find v(z_powerup) at=5n failed!\n", "measure lo_powerup_1 failed"),
    ("hi_0 = 1.2\nlo_0 = 0.8\n", "hi_0 is not of the form"),
    ("hi_sleep_z_0 = 1.2\n", "hi_sleep_z_0 is not of the form"),
    ("hi_wake_0 = 1.2\nlo_wake_0 = 0.8\n", "unknown case wake"),
    ("hi_sleep_00 = 1.2\nlo_sleep_00 = 0.8\n", "case sleep has sample 0 twice"),
])
def test_neighbour_bad_log_fails(text, message):
    print(f"neighbour: fails with {message!r}")
    with pytest.raises(FigureError, match=message):
        figures.neighbour(log(neighbour_values({}), text))


# header

def header(drops_mv):
    values = {}
    for n, drop in enumerate(drops_mv, start=1):
        values[f"vdd_s{n}"] = 1.2
        values[f"vv_s{n}"] = 1.2 - drop / 1000
    return dict(figures.header(log(values)))


def test_header_normal():
    print("header: the greatest drop of two slices")
    assert header([15, 22])["drop_mv"] == pytest.approx(22)


@pytest.mark.parametrize("drop, inside", [(30.001, False), (29.999, True)])
def test_header_limit(drop, inside):
    print(f"header: drop_mv of {drop} lands on the {'inside' if inside else 'outside'} of 30")
    found = header([10, drop])
    assert found["drop_mv"] == pytest.approx(drop)
    assert (found["drop_mv"] <= 30) is inside


@pytest.mark.parametrize("drops", [[12, 25, 18], [25, 12, 18], [18, 12, 25]])
def test_header_order(drops):
    print(f"header: drops {drops} give 25 mV")
    assert header(drops)["drop_mv"] == pytest.approx(25)


@pytest.mark.parametrize("text, message", [
    ("", "no vdd_<slice> or vv_<slice> lines"),
    ("vdd_s1 = 1.2\nvv_s1 = 1.19\nvdd_s2 = 1.2\n", "slice s2 has no vv_s2"),
    ("vdd_s1 = 1.2\nvv_s1 = 1.19\nvv_s2 = 1.19\n", "slice s2 has no vdd_s2"),
    ("vdd_s1 = 1.2\nvv_s1 = 1,19\n", "cannot read"),
    ("vdd_s1 = 1.2\nvv_s1 = nan\n", "not a finite number"),
    ("vdd_s1 = 1.2\nvv_s1 = 1.19\nvv_s1 = 1.18\n", "vv_s1 printed twice"),
    ("vdd_s1 = 1.2\n meas tran vv_s1 find v(vv) at=1e-6 failed!\n", "measure vv_s1 failed"),
])
def test_header_bad_log_fails(text, message):
    print(f"header: fails with {message!r}")
    with pytest.raises(FigureError, match=message):
        figures.header(text)


# bias loop

def wrdata(points, names=("time", "v(vrfp)")):
    """wrdata text of (time in ns, volts) points."""
    lines = [" ".join(f"{name:<16}" for name in names)]
    lines += [f" {time * NS:.12e}  {value:.12e}" for time, value in points]
    return "\n".join(lines) + "\n"


def settling(start_ns, settle_ns, end_ns=1000):
    """VRFP from 0 at start to 1 V, crossing 0.99 V settle_ns after start."""
    return [(0, 0.0), (start_ns, 0.0), (start_ns + settle_ns - 1, 0.98), (start_ns + settle_ns + 1, 1.0),
            (end_ns, 1.0)]


def stepping(step_ns, share, initial=0.5, change=0.1, end_ns=1000):
    """VRFP stepping from `initial` by `change` at step_ns with an overshoot `share`."""
    final = initial + change
    return [(0, initial), (step_ns, initial), (step_ns + 20, final + share * change),
            (step_ns + 60, final - 0.1 * share * change), (step_ns + 100, final), (end_ns, final)]


def bias_loop(cases, files):
    """Figures of the bias loop; `cases` maps each case to (t0 in ns, tstep in ns or None)."""
    values = {}
    for case, (start, step) in cases.items():
        values[f"t0_{case}"] = start * NS
        if step is not None:
            values[f"tstep_{case}"] = step * NS
    return dict(figures.bias_loop(log(values), files))


def loop(settle_ns=(99, 60), overshoots=(0.2, 0.05)):
    cases = {"powerup": (10, None), "late_iref": (300, None), "step_a": (0, 500), "step_b": (0, 500)}
    files = {
        "powerup": wrdata(settling(10, settle_ns[0])),
        "late_iref": wrdata(settling(300, settle_ns[1])),
        "step_a": wrdata(stepping(500, overshoots[0])),
        "step_b": wrdata(stepping(500, overshoots[1])),
    }
    return bias_loop(cases, files)


def test_phase_margin_of_damping():
    print("bias loop: zeta 0.5 gives 51.8 degrees, zeta 1 gives 76.3 degrees")
    assert figures.phase_margin(0.5) == pytest.approx(51.8, abs=0.05)
    assert figures.phase_margin(1.0) == pytest.approx(76.35, abs=0.05)
    assert figures.damping(0.0) == 1.0
    assert figures.damping(1e-4) == 1.0


def test_phase_margin_of_overshoot():
    print("bias loop: 45 degrees is an overshoot of about 23.3 %")
    assert figures.phase_margin(figures.damping(0.233)) == pytest.approx(45, abs=0.05)
    assert figures.damping(0.163) == pytest.approx(0.5, abs=0.002)


def test_bias_loop_normal():
    print("bias loop: figures of two settle cases and two step cases")
    found = loop()
    assert found["settle_powerup_ns"] == pytest.approx(99)
    assert found["settle_late_iref_ns"] == pytest.approx(60)
    assert found["settle_ns"] == pytest.approx(99)
    assert found["overshoot_step_a_pct"] == pytest.approx(20)
    assert found["overshoot_step_b_pct"] == pytest.approx(5)

    # 20 % is zeta 0.456, 48.1 degrees; 5 % is zeta 0.690, 64.6 degrees
    assert found["phase_margin_step_a_deg"] == pytest.approx(48.15, abs=0.01)
    assert found["phase_margin_step_b_deg"] == pytest.approx(64.6, abs=0.05)
    assert found["phase_margin_deg"] == found["phase_margin_step_a_deg"]


def test_settle_takes_last_exit():
    print("bias loop: a ringing waveform settles at its last exit from the band")
    points = [(0, 0.0), (10, 0.0), (60, 1.2), (100, 0.9), (140, 1.0), (1000, 1.0)]
    times, values = figures.waveform(wrdata(points), "ring.txt")

    # the last exit is 0.99 V between 0.9 V at 100 ns and 1.0 V at 140 ns
    assert figures.settle_time(times, values, 10 * NS, "ring.txt") == pytest.approx(126 * NS)


def test_settle_from_start_between_samples():
    print("bias loop: a start between two samples is interpolated")
    times, values = figures.waveform(wrdata([(0, 0.0), (20, 1.0), (1000, 1.0)]), "start.txt")
    assert figures.settle_time(times, values, 10 * NS, "start.txt") == pytest.approx(9.8 * NS)


def test_settle_inside_from_start_is_zero():
    print("bias loop: a waveform inside the band from t0 on settles in 0 ns")
    times, values = figures.waveform(wrdata([(0, 0.0), (5, 1.0), (1000, 1.0)]), "flat.txt")
    assert figures.settle_time(times, values, 10 * NS, "flat.txt") == 0


def test_settle_of_falling_waveform():
    print("bias loop: a falling waveform settles where it enters the band from above")
    times, values = figures.waveform(wrdata([(0, 1.2), (10, 1.2), (210, 1.0), (1000, 1.0)]), "fall.txt")

    # 1.01 V is 0.19 of 0.2 V down the ramp
    assert figures.settle_time(times, values, 10 * NS, "fall.txt") == pytest.approx(190 * NS)


@pytest.mark.parametrize("settle, inside", [(200.001, False), (199.999, True)])
def test_settle_limit(settle, inside):
    print(f"bias loop: settle_ns of {settle} lands on the {'inside' if inside else 'outside'} of 200")
    found = loop(settle_ns=(50, settle))
    assert found["settle_ns"] == pytest.approx(settle)
    assert (found["settle_ns"] <= 200) is inside


@pytest.mark.parametrize("share, inside", [(0.2333, False), (0.2331, True)])
def test_phase_margin_limit(share, inside):
    print(f"bias loop: an overshoot of {share:.2%} lands on the {'inside' if inside else 'outside'} of 45 degrees")
    found = loop(overshoots=(0.05, share))
    assert found["phase_margin_deg"] == pytest.approx(45, abs=0.02)
    assert (found["phase_margin_deg"] >= 45) is inside


@pytest.mark.parametrize("settle_ns", [(150, 80), (80, 150)])
def test_settle_order(settle_ns):
    print(f"bias loop: settle times {settle_ns} give 150 ns")
    assert loop(settle_ns=settle_ns)["settle_ns"] == pytest.approx(150)


@pytest.mark.parametrize("overshoots", [(0.3, 0.1), (0.1, 0.3)])
def test_phase_margin_order(overshoots):
    print(f"bias loop: overshoots {overshoots} give the margin of 30 %")
    expected = figures.phase_margin(figures.damping(0.3))
    assert loop(overshoots=overshoots)["phase_margin_deg"] == pytest.approx(expected)


@pytest.mark.parametrize("change", [0.1, -0.1])
def test_step_either_way(change):
    print(f"bias loop: a step of {change} V with a 20 % overshoot")
    times, values = figures.waveform(wrdata(stepping(500, 0.2, change=change)), "step.txt")
    assert figures.overshoot(times, values, 500 * NS, "step.txt") == pytest.approx(0.2)


def test_step_without_overshoot():
    print("bias loop: a step with no overshoot gives 76.3 degrees")
    points = [(0, 0.5), (500, 0.5), (600, 0.59), (700, 0.6), (1000, 0.6)]
    times, values = figures.waveform(wrdata(points), "step.txt")
    share = figures.overshoot(times, values, 500 * NS, "step.txt")
    assert share == 0
    assert figures.phase_margin(figures.damping(share)) == pytest.approx(76.3, abs=0.1)


def test_step_too_small_fails():
    print("bias loop: a step of 0.5 mV fails")
    times, values = figures.waveform(wrdata(stepping(500, 0.0, change=0.0005)), "step.txt")
    with pytest.raises(FigureError, match="under 1 mV"):
        figures.overshoot(times, values, 500 * NS, "step.txt")


def test_unsettled_waveform_fails():
    print("bias loop: a waveform still leaving the band at its end fails")
    points = [(0, 0.0), (10, 1.0), (960, 0.9), (980, 1.1), (1000, 0.9)]
    times, values = figures.waveform(wrdata(points), "ring.txt")
    with pytest.raises(FigureError, match="ring.txt: not settled"):
        figures.settle_time(times, values, 10 * NS, "ring.txt")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (wrdata([(0, 1.0), (1, 1.0)], names=("time", "v(vrfp)", "v(vrfn)")), "expected the columns time and one"),
    (wrdata([(0, 1.0), (1, 1.0)], names=("v(vrfp)", "time")), "expected the columns time and one"),
    (wrdata([(0, 1.0), (1, 1.0)]) + "2e-9 1.0 0.5\n", "row 4: expected 2 numbers, read 3"),
    (wrdata([(0, 1.0), (1, 1.0)]) + "2e-9 1.O\n", "row 4: cannot read '1.O'"),
    (wrdata([(0, 1.0), (1, 1.0)]) + "2e-9 nan\n", "row 4: 'nan' is not a finite number"),
    (wrdata([(0, 1.0), (2, 1.0)]) + "1e-9 1.0\n", "row 4: time 1e-09 goes back"),
    (wrdata([(0, 1.0)]), "fewer than two samples"),
])
def test_bad_waveform_fails(text, message):
    print(f"bias loop: a waveform fails with {message!r}")
    with pytest.raises(FigureError, match=message):
        figures.waveform(text, "case.txt")


def test_any_vector_name_reads():
    print("bias loop: the second column reads whatever its name")
    times, values = figures.waveform(wrdata([(0, 0.7), (1, 0.8)], names=("time", "vrfp")), "case.txt")
    assert times == pytest.approx([0, NS])
    assert values == pytest.approx([0.7, 0.8])


@pytest.mark.parametrize("cases, message", [
    ({"powerup": (10, None)}, "no step case"),
    ({"step_a": (0, 500)}, "no settle case"),
    ({"powerup": (2000, None), "step_a": (0, 500)}, "powerup.txt: t0 2e-06 s lies outside"),
    ({"powerup": (10, None), "step_a": (0, 2000)}, "step_a.txt: tstep 2e-06 s does not lie inside"),
])
def test_bad_cases_fail(cases, message):
    print(f"bias loop: fails with {message!r}")
    files = {"powerup": wrdata(settling(10, 50)), "step_a": wrdata(stepping(500, 0.1))}
    with pytest.raises(FigureError, match=message):
        bias_loop(cases, files)


@pytest.mark.parametrize("text, message", [
    ("", "no settle case"),
    ("t0_powerup = 1e-8\ntstep_step_a = 5e-7\n", "case step_a has tstep_step_a but no t0_step_a"),
    ("t0_powerup = 1e-8\nt0_step_a = 0\ntstep_step_a = 5e-7s\n", "cannot read '5e-7s'"),
    ("t0_powerup = failed\nt0_step_a = 0\ntstep_step_a = 5e-7\n", "measure t0_powerup failed"),
    ("t0_powerup = 1e-8\nt0_powerup = 2e-8\n", "t0_powerup printed twice"),
])
def test_bad_loop_log_fails(text, message):
    print(f"bias loop: a log fails with {message!r}")
    with pytest.raises(FigureError, match=message):
        figures.loop_cases(text)


def test_missing_waveform_fails():
    print("bias loop: a case without its waveform fails")
    with pytest.raises(FigureError, match="no waveform step_a.txt"):
        bias_loop({"powerup": (10, None), "step_a": (0, 500)}, {"powerup": wrdata(settling(10, 50))})


# command line

def loop_folder(folder, files):
    (folder / "run.log").write_text(log({"t0_powerup": 10 * NS, "t0_step_a": 0.0, "tstep_step_a": 500 * NS}))
    for case, points in files.items():
        (folder / f"{case}.txt").write_text(wrdata(points))


def test_main_prints_figures(tmp_path, capsys):
    title = "main: the bias loop's figures from a run folder"
    print(title)
    loop_folder(tmp_path, {"powerup": settling(10, 99), "step_a": stepping(500, 0.2)})
    assert figures.main(["bias_loop", "--dir", str(tmp_path)]) == 0
    margin = figures.phase_margin(figures.damping(0.2))
    assert capsys.readouterr().out.splitlines() == [
        title,
        "settle_powerup_ns = 99",
        "settle_ns = 99",
        "overshoot_step_a_pct = 20",
        f"phase_margin_step_a_deg = {margin:.6g}",
        f"phase_margin_deg = {margin:.6g}",
    ]


def test_main_reads_signoff_dir(tmp_path, capsys, monkeypatch):
    title = "main: the run folder comes from SIGNOFF_DIR"
    print(title)
    (tmp_path / "run.log").write_text(log({"vdd_s1": 1.2, "vv_s1": 1.18}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["header"]) == 0
    assert capsys.readouterr().out == f"{title}\ndrop_mv = 20\n"


@pytest.mark.parametrize("bench, files, message", [
    ("header", {}, "figures of bench header: cannot read .*run.log"),
    ("swing", {"run.log": "hi_nom_z_0 = 1.2\n"}, "figures of bench swing: copy nom output z has no lo sample"),
    ("neighbour", {"run.log": "hi_sleep_0 = 1.2\nlo_sleep_0 = failed\n"},
     "figures of bench neighbour: measure lo_sleep_0 failed"),
    ("bias_loop", {"run.log": "t0_powerup = 1e-8\nt0_step_a = 0\ntstep_step_a = 5e-7\n"},
     "figures of bench bias_loop: cannot read .*powerup.txt"),
    ("eye", {"run.log": ""}, "figures of bench eye: unknown bench"),
])
def test_main_fails_with_message(tmp_path, capsys, bench, files, message):
    title = f"main: {bench} exits 2 with {message!r}"
    print(title)
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    assert figures.main([bench, "--dir", str(tmp_path)]) == 2
    captured = capsys.readouterr()
    assert captured.out == f"{title}\n"
    assert captured.err.count("\n") == 1
    assert re.match(message, captured.err)


def test_main_without_folder_fails(capsys, monkeypatch):
    print("main: no SIGNOFF_DIR and no --dir exits 2")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert figures.main(["header"]) == 2
    assert capsys.readouterr().err == "figures of bench header: SIGNOFF_DIR is not set and no --dir given\n"


def test_module_runs(tmp_path):
    print("main: python3 -m blocksynth.figures runs in the sign-off tool's way")
    values = neighbour_values({"sleep": [(1.2, 0.82), (1.19, 0.8)], "steady": [(1.2, 0.8)],
                               "powerup": [(1.2, 0.79)]})
    (tmp_path / "run.log").write_text(log(values))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m", "blocksynth.figures", "neighbour"]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout == (
        "dv_min_v = 0.38\ndv_max_v = 0.41\nsamples = 4\n"
        "dv_min_sleep_v = 0.38\ndv_max_sleep_v = 0.39\nsamples_sleep = 2\n"
        "dv_min_steady_v = 0.4\ndv_max_steady_v = 0.4\nsamples_steady = 1\n"
        "dv_min_powerup_v = 0.41\ndv_max_powerup_v = 0.41\nsamples_powerup = 1\n"
    )

    # garble one level
    (tmp_path / "run.log").write_text(log(values | {"lo_sleep_1": "0.8.1"}))
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr == "figures of bench neighbour: measure lo_sleep_1: cannot read '0.8.1' as a number\n"
