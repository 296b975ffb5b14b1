#!/usr/bin/env python3
"""Wide-line spacing rule"""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit_layers import drawing, layer_map, read_layout, region, run  # noqa: E402

# layer, then (width above, parallel run above, least space) in um
RULES = [
    ("Metal1", [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]),
    ("Metal2", [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("Metal3", [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("Metal4", [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("Metal5", [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("TopMetal2", [(5.0, 50.0, 5.0)]),
]


def wide_part(shapes, width):
    """The parts of the shapes that are wider than width (database units)."""
    half = width // 2
    opened = shapes.sized(-half).sized(half)
    return opened & shapes


def violations(shapes, width, run, space):
    """Spaces under space, over a run above run, with a wide part on at least one side."""
    wide_edges = wide_part(shapes, width).edges()
    pairs = shapes.space_check(space, False, db.Metrics.Projection, None, run + 1, None)
    found = []
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            beside = db.Edges([edge]) & wide_edges
            if sum(part.length() for part in beside.each()) > run:
                found.append(pair)
                break
    return found


def check(path):
    layers = layer_map()
    layout, top = read_layout(path)
    print(f"wide spacing: reading {path}, top cell {top.name}")
    to_dbu = 1.0 / layout.dbu
    total = 0
    for name, tiers in RULES:
        shapes = region(layout, top, drawing(layers, name))
        for width, run, space in tiers:
            found = violations(shapes, int(round(width * to_dbu)), int(round(run * to_dbu)),
                               int(round(space * to_dbu)))
            for pair in found:
                box = pair.bbox().to_dtype(layout.dbu)
                print(f"wide spacing: {name} under {space:g} um beside a line wider than {width:g} um at "
                      f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f})")
            print(f"wide spacing: {name}, wider than {width:g} um over {run:g} um: "
                  f"{shapes.count()} shapes, {len(found)} violations")
            total += len(found)
    print(f"wide spacing: {total} violations")
    return total


if __name__ == "__main__":
    sys.exit(run(check, sys.argv))
