#!/usr/bin/env python3
"""Latch-up rule LU.b"""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit_layers import drawing, layer_map, read_layout, region, run  # noqa: E402

REACH_UM = 20.0


def check(path):
    layers = layer_map()
    layout, top = read_layout(path)
    print(f"LU.b: reading {path}, top cell {top.name}")
    active, psd, nwell, poly, contact = (
        region(layout, top, drawing(layers, name)) for name in ("Activ", "pSD", "NWell", "GatPoly", "Cont"))

    # N+ diffusion is active area outside pSD
    nplus = (active - psd) - nwell
    ties = ((active & psd) - nwell - poly).interacting(contact)
    print(f"LU.b: {nplus.count()} N+ areas outside an n-well, {ties.count()} substrate ties")

    # whatever lies beyond the reach of every tie is a violation
    reach = ties.sized(int(round(REACH_UM / layout.dbu)))
    far = nplus - reach
    far.merge()
    for polygon in far.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        print(f"LU.b: N+ more than {REACH_UM:g} um from a substrate tie at "
              f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f})")
    print(f"LU.b: {far.count()} violations")
    return far.count()


if __name__ == "__main__":
    sys.exit(run(check, sys.argv))
