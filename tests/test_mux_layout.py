"""bs_mcml_mux2 placement and routing."""

import pytest

from blocksynth import layout, place, route
from blocksynth.cells.mcml import BS_MCML_MUX2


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


# listed in signoff/pending as project:cell:bs_mcml_mux2
@pytest.mark.xfail(strict=True, reason="the mux does not route yet: its nets outrun Metal1 and Metal2 over stage 2")
def test_mux_routes():
    result = placement()
    terminals, _ = layout.terminals_of(result, BS_MCML_MUX2)
    route.route_cell(result.width, terminals, tries=2, obstacles=layout.obstacles_of(result),
                     tracks=layout.bias_tracks(result, result.width))
