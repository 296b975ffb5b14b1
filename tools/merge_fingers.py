#!/usr/bin/env python3
"""Parallel fingers of an extracted netlist merged into one device"""

import argparse
import re
import sys
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

# junction parameters that belong to one terminal, and those that are summed as they are
DRAIN = {"ad": "as", "pd": "ps"}
SOURCE = {"as": "ad", "ps": "pd"}


class MergeError(Exception):
    """A netlist line that can't be read."""


def unit(text):
    """Value of a SPICE number with its suffix."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not found:
        raise MergeError(f"{text!r} is not a number")
    return float(found.group(1)) * scale.get(found.group(2), 1.0)


def joined(lines):
    """Netlist lines with their continuation lines joined."""
    result = []
    for line in lines:
        if line.startswith("+") and result:
            result[-1] += " " + line[1:].strip()
        else:
            result.append(line.rstrip("\n"))
    return result


def device(line):
    """Name, terminals (d, g, s, b), model and parameters of a MOS line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0].lower().startswith("x") or words[5] not in MOS:
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"unread word {word!r} in: {line}")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise MergeError(f"no {key} in: {line}")
    return words[0], words[1:5], words[5], parameters


def merge(lines):
    """Lines of a netlist with every group of parallel MOS fingers written as one device."""
    groups, out = {}, []
    for line in joined(lines):
        found = device(line)
        if found is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = found
        key = (model, gate, bulk, frozenset((drain, source)), parameters["l"])
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
                           "model": model, "fingers": []}
            out.append(key)
        groups[key]["fingers"].append((drain, parameters))

    # write each group where its first finger stood
    return [write(groups[entry]) if isinstance(entry, tuple) else entry for entry in out]


def write(group):
    """One device line for a group of fingers, areas and perimeters kept with their own terminal."""
    total = {"w": 0.0, "ng": 0}
    junctions = {}
    rest = {}
    for finger_drain, parameters in group["fingers"]:
        flipped = finger_drain != group["drain"]
        total["w"] += unit(parameters["w"])
        total["ng"] += int(unit(parameters.get("ng", "1")))
        for key in ("ad", "as", "pd", "ps"):
            if key in parameters:
                target = (DRAIN.get(key) or SOURCE[key]) if flipped else key
                junctions[target] = junctions.get(target, 0.0) + unit(parameters[key])
        for key, value in parameters.items():
            if key not in ("w", "l", "ng", "ad", "as", "pd", "ps") and rest.setdefault(key, value) != value:
                raise MergeError(f"fingers of {group['name']} differ in {key}")
    words = [group["name"], group["drain"], group["gate"], group["source"], group["bulk"], group["model"],
             f"w={total['w']:.6g}", f"l={group['fingers'][0][1]['l']}", f"ng={total['ng']}"]
    words += [f"{key}={junctions[key]:.6g}" for key in ("ad", "as", "pd", "ps") if key in junctions]
    words += [f"{key}={value}" for key, value in rest.items()]
    return " ".join(words)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args()
    try:
        lines = Path(args.netlist).read_text().splitlines()
        merged = merge(lines)
    except (OSError, MergeError) as error:
        sys.exit(f"merge: {error}")
    before = sum(1 for line in joined(lines) if device(line))
    after = sum(1 for line in merged if device(line))
    Path(args.output).write_text("\n".join(merged) + "\n")
    print(f"merge: {before} MOS fingers into {after} devices, written to {args.output}")


if __name__ == "__main__":
    main()
