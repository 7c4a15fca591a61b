"""SRMCML cell width breakdown."""

from blocksynth import route
from blocksynth.template import TEMPLATE

# each half: its MOS row and its resistor lane
HALVES = (("lower", "n", "lower"), ("upper", "p", "upper"))

# margin beyond a finger's gate and beyond a strip's centre, in um
GATE_MARGIN = 0.1
STRIP_HALF = 0.155


def length(intervals):
    """Length on x that intervals cover, each counted once, by the router's union of boxes."""
    for low, high in intervals:
        if high < low:
            raise ValueError(f"interval ({low}, {high}) ends before it starts")
    return route.union_area([(low, 0.0, high, 1.0) for low, high in intervals])


def breakdown(placement):
    """Sites that MOS fingers, resistor bodies and ties take in each half, and the sites left empty."""
    site = TEMPLATE.site_width
    lanes = {lane for _, _, lane in HALVES}
    for laid in placement.resistors:
        if laid.lane not in lanes:
            raise ValueError(f"resistor {laid.resistor.name} lies in no known lane ({laid.lane})")
    result = {}
    for half, row, lane in HALVES:
        # take each strip and each finger's gate with its margin
        mos = [(strip.x - STRIP_HALF, strip.x + STRIP_HALF) for strip in placement.strips if strip.row == row]
        mos += [(finger.x - finger.device.l / 2 - GATE_MARGIN, finger.x + finger.device.l / 2 + GATE_MARGIN)
                for finger in placement.rows[row]]
        resistors = [(laid.x0, laid.x1) for laid in placement.resistors if laid.lane == lane]
        ties = [(tie.x0, tie.x1) for tie in placement.ties if tie.row == row]
        used = length(mos + resistors + ties)
        result[half] = {"mos": length(mos) / site, "resistors": length(resistors) / site,
                        "resistor_count": len(resistors), "ties": length(ties) / site, "tie_count": len(ties),
                        "empty": (placement.width - used) / site}
    return result
