"""Mux routing by group order."""

import argparse
import sys
import time
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from blocksynth import layout, place, route  # noqa: E402
from blocksynth.cells.mcml import BS_MCML_MUX2  # noqa: E402


def crossing_sites(router):
    """Each place where two nets' wires still break spacing, by layer, x (um, rounded) and the pair."""
    sites = Counter()
    for net, steps in router.paths.items():
        for node, other in steps:
            for layer, box, *_ in router.step_shapes(node, other):
                for item in router.shapes[layer].near(box, router.space[layer]):
                    if item[0] in (net, route.access_name(net)) or not router.shapes[layer].is_wire(item):
                        continue
                    if route.separation(box, item[1]) < router.space[layer] - route.EPSILON:
                        pair = tuple(sorted((net, route.net_of(item[0]))))
                        sites[(layer, round(box[0]), pair)] += 1
    return sites


def main(argv=None):
    parser = argparse.ArgumentParser(description="Place the mux with its groups in another order and negotiate.")
    parser.add_argument("order", help="the recipe's group indices in the order to place them, such as 01234")
    parser.add_argument("--no-slide", action="store_true", help="leave the band pads at their fingers")
    parser.add_argument("--rounds", type=int, default=route.ROUNDS, help="negotiation rounds")
    args = parser.parse_args(argv)
    recipe = BS_MCML_MUX2
    groups = tuple(recipe.groups[int(index)] for index in args.order)

    # place as plan_metal3 does, with the chosen order
    start = time.monotonic()
    schematic = recipe.schematic()
    placement = place.place(schematic, recipe.sites, groups=groups, ties=recipe.own_ties)
    if not args.no_slide:
        layout.slide_pads(placement, placement.width)
    terminals, _ = layout.terminals_of(placement, recipe)
    print(f"order {args.order}, pads {'at their fingers' if args.no_slide else 'slid'}: "
          f"{placement.sites} sites, {placement.width:.2f} um", flush=True)

    # negotiate, and on failure list where the nets still cross
    access = [port for port in schematic.ports if port not in layout.RAILS]
    router = route.Router(placement.width, terminals, obstacles=layout.obstacles_of(placement, pin_keepouts=False),
                          tracks=layout.bias_tracks(placement, placement.width), metal3=True, access=access)
    try:
        router.negotiate(route.net_order(terminals), rounds=args.rounds)
    except route.RouteError as error:
        print(f"not routed in {time.monotonic() - start:.0f} s: {error}", flush=True)
        for (layer, x, pair), count in sorted(crossing_sites(router).items(), key=lambda item: item[0][1]):
            print(f"  {layer} at x = {x} um: {pair[0]} and {pair[1]}, {count} steps")
        return 1
    print(f"routed in {time.monotonic() - start:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
