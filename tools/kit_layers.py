"""Layers of the IHP SG13G2 kit and layout reading for the own rule scripts"""

import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db


class RuleInputError(Exception):
    """An input that a rule script can't read."""


def layer_properties():
    """The kit's KLayout layer properties file."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def layer_map(path=None):
    """Layer and datatype of every 'Name.purpose' in the kit's layer properties."""
    path = Path(path or layer_properties())
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleInputError(f"can't read the kit's layer map {path}: {error}") from error

    layers = {}
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            layers[name.strip()] = (int(layer), int(datatype))
    return layers


def drawing(layers, name):
    """The drawing layer of a named kit layer."""
    key = f"{name}.drawing"
    if key not in layers:
        raise RuleInputError(f"the kit's layer map has no {key}")
    return layers[key]


def read_layout(path):
    """The layout and its single top cell."""
    path = Path(path)
    if not path.is_file():
        raise RuleInputError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleInputError(f"can't read {path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleInputError(f"{path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    """Merged shapes of one layer, flattened."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def run(check, argv):
    """Run a rule on the layout named on the command line; exit 2 on a bad input, 1 on violations."""
    if len(argv) != 2:
        print(f"usage: {Path(argv[0]).name} LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        violations = check(argv[1])
    except RuleInputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 1 if violations else 0
