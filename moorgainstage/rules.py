# ---------------------------------------------------------------------------
# rules.py  latch-up and wide-metal spacing margins of a layout
# ---------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

# GDS layers of the kit
ACTIV     = (1, 0)
PSD       = (14, 0)
NSD_BLOCK = (7, 21)
NWELL     = (31, 0)
METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

LATCHUP_UM = 20.0


@dataclass
class WideRule:
    name: str
    layer: str
    wider_than: float
    run_above: float
    space: float


WIDE_RULES = [
    WideRule("Metal1 wide", "Metal1", 0.3, 1.0, 0.22),
    *[WideRule(f"{m} wide", m, 0.39, 1.0, 0.24) for m in ("Metal2", "Metal3", "Metal4", "Metal5")],
    *[WideRule(f"{m} 10 um", m, 10.0, 10.0, 0.6)
      for m in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")],
    WideRule("TopMetal2 wide", "TopMetal2", 5.0, 50.0, 5.0),
]

# neighbours farther than this from a wide line are not looked for
SEARCH_UM = 20.0


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no layout at {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"unreadable layout {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


def latchup_distance_um(layout, top):
    """Largest distance from any part of N+ active outside a well to a substrate tie.

    None where the layout has no such N+ area. The distance is found by growing
    the ties until they cover all of it, to 10 nm."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = activ - psd - region(layout, top, NSD_BLOCK) - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return float("inf")
    dbu = layout.dbu
    step = int(round(0.01 / dbu))

    def covered(grow):
        return (nplus - ties.sized(grow, grow, 2)).is_empty()

    low, high = 0, step
    while not covered(high):
        low, high = high, 2 * high
        if high * dbu > 1e4:
            return float("inf")
    while high - low > step:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high * dbu


def wide_spacing_um(layout, top, rule):
    """Smallest space beside a line wider than the rule's width over a run above its length.

    None where no such pair lies within SEARCH_UM."""
    dbu = layout.dbu
    metal = region(layout, top, METALS[rule.layer])
    if metal.is_empty():
        return None
    half = int(round(rule.wider_than / 2 / dbu)) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None
    pairs = metal.space_check(int(round(SEARCH_UM / dbu)), False, kdb.Metrics.Projection,
                              None, int(round(rule.run_above / dbu)) + 1, None)
    wide_edges = wide.edges() & metal.edges()
    best = None
    for pair in pairs.each():
        if all((kdb.Edges([edge]) & wide_edges).is_empty() for edge in (pair.first, pair.second)):
            continue
        distance = pair.distance() * dbu
        best = distance if best is None else min(best, distance)
    return best


def margins(path):
    layout, top = load(path)
    rows = []
    distance = latchup_distance_um(layout, top)
    rows.append(("LU.b", distance, LATCHUP_UM,
                 None if distance is None else LATCHUP_UM - distance))
    for rule in WIDE_RULES:
        space = wide_spacing_um(layout, top, rule)
        rows.append((rule.name, space, rule.space, None if space is None else space - rule.space))
    return top.name, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="latch-up and wide-metal margins")
    parser.add_argument("layouts", nargs="+", type=Path)
    args = parser.parse_args(argv)
    status = 0
    for path in args.layouts:
        try:
            cell, rows = margins(path)
        except ValueError as error:
            print(f"rules: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{cell}:")
        for name, figure, limit, margin in rows:
            if figure is None:
                print(f"  {name:16s} not present")
            elif name == "LU.b":
                print(f"  {name:16s} farthest N+ {figure:8.2f} um from a tie, "
                      f"limit {limit:g} um, margin {margin:8.2f} um")
            else:
                print(f"  {name:16s} nearest {figure:8.3f} um beside a wide line, "
                      f"limit {limit:g} um, margin {margin:8.3f} um")
    return status


if __name__ == "__main__":
    sys.exit(main())
