"""bs_mcml_mux2 placement and routing."""

import pytest

from blocksynth import layout, place, route
from blocksynth.cells.mcml import BS_MCML_MUX2

# negotiation rounds for the listed miss: enough to show the nets that keep crossing, within CI's time
ROUNDS = 8


def placement():
    result = place.place(BS_MCML_MUX2.schematic(), groups=BS_MCML_MUX2.groups)
    layout.slide_pads(result, result.width)
    return result


def test_mux_places_every_device():
    result = placement()
    schematic = result.schematic
    fingers = [finger for row in result.rows.values() for finger in row]
    print(f"{len(fingers)} fingers and {len(result.resistors)} resistors in {result.sites} sites")
    assert {finger.device.name for finger in fingers} == {device.name for device in schematic.devices}
    assert sorted(item.resistor.name for item in result.resistors) == sorted(r.name for r in schematic.resistors)

    # resistors side by side in the lane, clear of every NMOS
    spans = sorted(place.resistor_span(item) for item in result.resistors)
    assert all(left[1] <= right[0] + 1e-9 for left, right in zip(spans, spans[1:]))
    clear = place.lane_clearance()
    for finger in result.rows["n"]:
        reach = max(finger.l / 2, place.pad_half()) + place.end_reach()
        assert all(finger.x + reach + clear <= low + 1e-9 or high + clear <= finger.x - reach + 1e-9
                   for low, high in spans)


def test_mux_is_an_srmcml_cell():
    assert BS_MCML_MUX2.metal3
    assert not layout.Recipe("bs_inv_1").metal3


# listed in signoff/pending as project:cell:bs_mcml_mux2
@pytest.mark.xfail(strict=True, raises=layout.LayoutError,
                   reason="the mux does not route yet: after negotiation some nets still cross "
                          "(design review M1)")
def test_mux_routes(monkeypatch):
    monkeypatch.setattr(route, "ROUNDS", ROUNDS)
    layout.PLANS.clear()
    result = layout.plan(BS_MCML_MUX2)
    print(f"routed in {result.sites} sites, access points {result.points}")
