"""Bench figures."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

LOG = "run.log"

# share of the time span whose mean is the final value
TAIL_SHARE = 0.05

# settle band, share of the final value
SETTLE_BAND = 0.01

# least VRFP change that counts as a step response, in V
LEAST_STEP = 1e-3

# overshoot at or under this is no overshoot
NO_OVERSHOOT = 1e-4

MEASURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
FAILED_MEASURE = re.compile(r"^\s*\.?meas(?:ure)?\s+\S+\s+(\S+).*\bfailed\b", re.IGNORECASE)
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

SWING_SAMPLE = re.compile(r"^(hi|lo)_([A-Za-z0-9]+)_([A-Za-z0-9]+)_(\d+)$")
NEIGHBOUR_SAMPLE = re.compile(r"^(hi|lo)_([A-Za-z]+_\d+)$")
HEADER_LEVEL = re.compile(r"^(vdd|vv)_([A-Za-z0-9]+)$")
LOOP_TIME = re.compile(r"^(t0|tstep)_(\w+)$")


class FigureError(Exception):
    pass


# numbers and measures

def number(text, where):
    """A finite number written as text."""
    try:
        value = float(text)
    except ValueError:
        value = None

    # float() also reads 1_0, which is no number in a log
    if value is None or (math.isfinite(value) and not NUMBER.fullmatch(text)):
        raise FigureError(f"{where}: cannot read {text!r} as a number")
    if not math.isfinite(value):
        raise FigureError(f"{where}: {text!r} is not a finite number")
    return value


def measures(log):
    """Every `name = value` of an ngspice log; a failed measure fails."""
    found = {}
    for line in log.splitlines():
        failed = FAILED_MEASURE.match(line)
        if failed:
            raise FigureError(f"measure {failed.group(1)} failed: {line.strip()!r}")
        match = MEASURE.match(line)
        if not match:
            continue
        name = match.group(1)
        words = match.group(2).split()
        if not words:
            raise FigureError(f"measure {name} has no value")
        if words[0].lower() in ("failed", "failed!"):
            raise FigureError(f"measure {name} failed")
        value = number(words[0], f"measure {name}")

        # ngspice may print a measure twice; only a second value is wrong
        if name in found and found[name] != value:
            raise FigureError(f"measure {name} printed twice, as {found[name]:.6g} and {value:.6g}")
        found[name] = value
    return found


def required(found, name):
    if name not in found:
        raise FigureError(f"no {name} line")
    return found[name]


def grouped(found, prefixes, pattern, form):
    """Matches of `pattern` among the names; a name with one of `prefixes` that does not match fails."""
    matches = []
    for name in sorted(found):
        match = pattern.match(name)
        if match:
            matches.append((match, found[name]))
        elif name.startswith(prefixes):
            raise FigureError(f"measure {name} is not of the form {form}")
    return matches


def paired(matches, sides, what):
    """Both sides' values of each key, from matches of (side, key); a key that lacks a side fails."""
    pairs = {}
    for match, value in matches:
        side, key = match.groups()
        pairs.setdefault(key, {})[side] = value
    for key, found in sorted(pairs.items()):
        for side in sides:
            if side not in found:
                raise FigureError(f"{what} {key} has no {side}_{key}")
    return pairs


# swing

def swing(log):
    """Least and greatest swing over every copy and output, and the swing's sensitivity to the rail offset."""
    found = measures(log)
    matches = grouped(found, ("hi_", "lo_"), SWING_SAMPLE, "hi_<copy>_<output>_<n> or lo_<copy>_<output>_<n>")
    if not matches:
        raise FigureError("no hi_<copy>_<output>_<n> or lo_<copy>_<output>_<n> lines")

    # gather each group's levels
    levels = {}
    for match, value in matches:
        side, copy, output, _ = match.groups()
        levels.setdefault((copy, output), {"hi": [], "lo": []})[side].append(value)

    # compute each group's swings
    swings = {}
    for (copy, output), sides in sorted(levels.items()):
        for side in ("hi", "lo"):
            if not sides[side]:
                raise FigureError(f"copy {copy} output {output} has no {side} sample")
        high, low = sides["hi"], sides["lo"]
        swings[copy, output] = (
            min(high) - max(low),
            max(high) - min(low),
            sum(high) / len(high) - sum(low) / len(low),
        )

    # match the outputs of nom
    outputs = {}
    for copy, output in swings:
        outputs.setdefault(copy, set()).add(output)
    if "nom" not in outputs:
        raise FigureError(f"no copy named nom among {sorted(outputs)}")
    others = sorted(copy for copy in outputs if copy != "nom")
    if not others:
        raise FigureError("no copy beside nom")
    for copy in others:
        if outputs[copy] != outputs["nom"]:
            raise FigureError(
                f"copy {copy} has outputs {sorted(outputs[copy])}, copy nom has {sorted(outputs['nom'])}"
            )

    # read the rail offset
    offset = required(found, "offset_v")
    if offset <= 0:
        raise FigureError(f"offset_v {offset:.6g} is not positive")

    # compare mean swings with nom
    sensitivity = max(
        abs(swings[copy, output][2] - swings["nom", output][2]) / offset
        for copy in others
        for output in outputs["nom"]
    )

    # take the worst of every group
    figures = [
        ("dv_min_v", min(low for low, _, _ in swings.values())),
        ("dv_max_v", max(high for _, high, _ in swings.values())),
        ("sensitivity", sensitivity),
    ]
    for copy in sorted(outputs):
        figures.append((f"dv_min_{copy}_v", min(swings[copy, output][0] for output in outputs[copy])))
        figures.append((f"dv_max_{copy}_v", max(swings[copy, output][1] for output in outputs[copy])))
    return figures


# neighbour

# cases of the neighbour bench, each a fixture of its own
NEIGHBOUR_CASES = ("sleep", "steady", "powerup")


def neighbour(log):
    """Least and greatest swing of the awake mux over its samples, over every case and in each."""
    found = measures(log)
    matches = grouped(found, ("hi_", "lo_"), NEIGHBOUR_SAMPLE, "hi_<case>_<n> or lo_<case>_<n>")
    if not matches:
        raise FigureError("no hi_<case>_<n> or lo_<case>_<n> lines")

    # a negative swing is an output in the wrong state, kept for the limit
    levels = paired(matches, ("hi", "lo"), "sample")
    swings = {}
    for key, sides in levels.items():
        case, sample = key.rsplit("_", 1)
        if int(sample) in swings.get(case, {}):
            raise FigureError(f"case {case} has sample {int(sample)} twice, as {key} and another")
        swings.setdefault(case, {})[int(sample)] = sides["hi"] - sides["lo"]

    # require every case, numbered from 0 without a gap
    for case in sorted(swings):
        if case not in NEIGHBOUR_CASES:
            raise FigureError(f"unknown case {case}; expected {', '.join(NEIGHBOUR_CASES)}")
    for case in NEIGHBOUR_CASES:
        if case not in swings:
            raise FigureError(f"no samples of case {case}")
        missing = sorted(set(range(max(swings[case]) + 1)) - set(swings[case]))
        if missing:
            raise FigureError(f"case {case} lacks sample {missing[0]}")

    # take the worst over every case, then each case's own
    every = [value for case in NEIGHBOUR_CASES for value in swings[case].values()]
    figures = [("dv_min_v", min(every)), ("dv_max_v", max(every)), ("samples", len(every))]
    for case in NEIGHBOUR_CASES:
        values = list(swings[case].values())
        figures += [(f"dv_min_{case}_v", min(values)), (f"dv_max_{case}_v", max(values)),
                    (f"samples_{case}", len(values))]
    return figures


# header

def header(log):
    """Greatest drop from VDD to the virtual rail over the header slices, in mV."""
    found = measures(log)
    matches = grouped(found, ("vdd_", "vv_"), HEADER_LEVEL, "vdd_<slice> or vv_<slice>")
    if not matches:
        raise FigureError("no vdd_<slice> or vv_<slice> lines")

    # compute each slice's drop
    rails = paired(matches, ("vdd", "vv"), "slice")
    drops = [rails[name]["vdd"] - rails[name]["vv"] for name in sorted(rails)]
    return [("drop_mv", 1000 * max(drops))]


# waveforms

def waveform(text, where):
    """Times and values of a two-column wrdata file with a line of names."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise FigureError(f"{where} is empty")
    names = lines[0]
    if len(names) != 2 or names[0] != "time":
        raise FigureError(f"{where}: expected the columns time and one vector, read {' '.join(names)!r}")

    # read the rows
    times, values = [], []
    for row, words in enumerate(lines[1:], start=2):
        if len(words) != 2:
            raise FigureError(f"{where} row {row}: expected 2 numbers, read {len(words)}")
        time, value = (number(word, f"{where} row {row}") for word in words)
        if times and time < times[-1]:
            raise FigureError(f"{where} row {row}: time {time:.6g} goes back from {times[-1]:.6g}")
        times.append(time)
        values.append(value)

    # check the time span
    if len(times) < 2 or times[-1] <= times[0]:
        raise FigureError(f"{where}: fewer than two samples or no time span")
    return times, values


def final_value(times, values):
    """Mean of the samples in the last TAIL_SHARE of the time span."""
    start = times[-1] - TAIL_SHARE * (times[-1] - times[0])
    tail = [value for time, value in zip(times, values) if time >= start]
    return sum(tail) / len(tail), start


def interpolated(times, values, time):
    """Value at `time` on the straight line between the samples around it."""
    for i in range(1, len(times)):
        if times[i] >= time:
            if times[i] == times[i - 1]:
                return values[i]
            share = (time - times[i - 1]) / (times[i] - times[i - 1])
            return values[i - 1] + share * (values[i] - values[i - 1])
    return values[-1]


def settle_time(times, values, start, where):
    """Time from `start` until the waveform last leaves the band around its final value, in s."""
    if not times[0] <= start <= times[-1]:
        raise FigureError(f"{where}: t0 {start:.6g} s lies outside the waveform's {times[0]:.6g} to {times[-1]:.6g} s")
    final, tail_start = final_value(times, values)
    band = SETTLE_BAND * abs(final)

    def outside(value):
        return abs(value - final) > band

    # fail while still moving
    for time, value in zip(times, values):
        if time >= tail_start and outside(value):
            raise FigureError(
                f"{where}: not settled, {value:.6g} at {time:.6g} s is outside {final:.6g} +- {band:.6g}"
            )

    # keep the waveform from start
    points = [(start, interpolated(times, values, start))]
    points += [(time, value) for time, value in zip(times, values) if time > start]

    # find the last exit
    last = None
    for i, (_, value) in enumerate(points):
        if outside(value):
            last = i
    if last is None:
        return 0.0

    # interpolate the band crossing
    (time_out, value_out), (time_in, value_in) = points[last], points[last + 1]
    edge = final + math.copysign(band, value_out - final)
    crossing = time_out + (edge - value_out) / (value_in - value_out) * (time_in - time_out)
    return crossing - start


def overshoot(times, values, step, where):
    """Overshoot of the response to a step at `step`, as a share of the change."""
    before = [value for time, value in zip(times, values) if time < step]
    after = [value for time, value in zip(times, values) if time > step]
    if not before or not after:
        raise FigureError(f"{where}: tstep {step:.6g} s does not lie inside the waveform")

    # measure the settled change
    initial = before[-1]
    final, _ = final_value(times, values)
    change = final - initial
    if abs(change) < LEAST_STEP:
        raise FigureError(
            f"{where}: the step moved VRFP by {1000 * change:.6g} mV, under {1000 * LEAST_STEP:g} mV"
        )

    # find the peak past final
    peak = max(after) if change > 0 else min(after)
    return max(0.0, (peak - final) / change)


def damping(share):
    """Damping factor of a second-order loop with this overshoot."""
    if share <= NO_OVERSHOOT:
        return 1.0
    logarithm = math.log(share)
    return -logarithm / math.sqrt(math.pi ** 2 + logarithm ** 2)


def phase_margin(zeta):
    """Phase margin in degrees of a second-order loop with this damping factor."""
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


# bias loop

def loop_cases(log):
    """Start time and step time (None for a settle case) of each case of the bias loop."""
    found = measures(log)
    times = {}
    for match, value in grouped(found, ("t0_", "tstep_"), LOOP_TIME, "t0_<case> or tstep_<case>"):
        kind, case = match.groups()
        times.setdefault(case, {})[kind] = value

    # require a start everywhere
    for case, kinds in sorted(times.items()):
        if "t0" not in kinds:
            raise FigureError(f"case {case} has tstep_{case} but no t0_{case}")
    cases = {case: (kinds["t0"], kinds.get("tstep")) for case, kinds in sorted(times.items())}

    # require both kinds
    if not any(step is None for _, step in cases.values()):
        raise FigureError("no settle case (t0_<case> without tstep_<case>)")
    if all(step is None for _, step in cases.values()):
        raise FigureError("no step case (tstep_<case>)")
    return cases


def bias_loop(log, waveforms):
    """Settle times and phase margins of the bias loop; `waveforms` maps each case to its file's text."""
    cases = loop_cases(log)
    for case in cases:
        if case not in waveforms:
            raise FigureError(f"no waveform {case}.txt for case {case}")
    settle_cases = [case for case, (_, step) in cases.items() if step is None]
    step_cases = [case for case, (_, step) in cases.items() if step is not None]

    # time the settle cases
    figures = []
    settles = []
    for case in settle_cases:
        where = f"{case}.txt"
        times, values = waveform(waveforms[case], where)
        settle = settle_time(times, values, cases[case][0], where) * 1e9
        settles.append(settle)
        figures.append((f"settle_{case}_ns", settle))
    figures.append(("settle_ns", max(settles)))

    # measure the step cases
    margins = []
    for case in step_cases:
        where = f"{case}.txt"
        times, values = waveform(waveforms[case], where)
        share = overshoot(times, values, cases[case][1], where)
        margin = phase_margin(damping(share))
        margins.append(margin)
        figures.append((f"overshoot_{case}_pct", 100 * share))
        figures.append((f"phase_margin_{case}_deg", margin))
    figures.append(("phase_margin_deg", min(margins)))
    return figures


# run folder

def read_text(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise FigureError(f"cannot read {path}: {error}") from None


def compute(bench, folder):
    """Figures of one bench from the files of its run folder."""
    folder = Path(folder)
    if bench not in ("swing", "neighbour", "header", "bias_loop"):
        raise FigureError("unknown bench; expected swing, neighbour, header or bias_loop")
    log = read_text(folder / LOG)
    if bench == "swing":
        return swing(log)
    if bench == "neighbour":
        return neighbour(log)
    if bench == "header":
        return header(log)
    waveforms = {case: read_text(folder / f"{case}.txt") for case in loop_cases(log)}
    return bias_loop(log, waveforms)


def lines(figures):
    """One `name = number` line per figure; a name twice with two values fails."""
    seen = {}
    for name, value in figures:
        if not math.isfinite(value):
            raise FigureError(f"figure {name} is {value}")
        if name in seen and seen[name] != value:
            raise FigureError(f"figure {name} computed twice, as {seen[name]:.6g} and {value:.6g}")
        seen[name] = value
    return [f"{name} = {value:.6g}" for name, value in seen.items()]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of one signoff bench run.")
    parser.add_argument("bench", help="swing, neighbour, header or bias_loop")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise FigureError("SIGNOFF_DIR is not set and no --dir given")
        text = lines(compute(args.bench, folder))
    except FigureError as error:
        message = " ".join(str(error).split())
        print(f"figures of bench {args.bench}: {message}", file=sys.stderr)
        return 2
    print("\n".join(text), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
