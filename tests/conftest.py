"""Synthetic waveforms and raw files for the tests"""

import numpy as np


def write_raw(path, vectors, binary=True, flags="real", types=None):
    """Write vectors to an ngspice-style raw file and return its path."""
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    types = types or {}

    # write the header as ngspice does
    lines = ["Title: * synthetic bench", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    for index, name in enumerate(names):
        kind = types.get(name, "time" if index == 0 else "current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    header = "\n".join(lines) + "\n"

    if binary:
        data = (header + "Binary:\n").encode() + table.astype("<f8").tobytes()
    else:
        rows = [f" {point}\t{row[0]:.15e}\n" + "".join(f"\t{x:.15e}\n" for x in row[1:]) + "\n"
                for point, row in enumerate(table)]
        data = (header + "Values:\n" + "".join(rows)).encode()
    path.write_bytes(data)
    return path


def toggles(t, edges, high, rise=100e-12, start_high=False):
    """Logic wave between 0 and high whose 50% crossings fall exactly on edges."""
    corners, levels = [t[0]], [high if start_high else 0.0]
    level = levels[0]
    for edge in edges:
        corners += [edge - rise / 2, edge + rise / 2]
        levels += [level, high - level]
        level = high - level
    corners.append(t[-1])
    levels.append(level)
    return np.interp(t, corners, levels)


def pulses(t, centres, width, peak):
    """Triangular pulses of the given base width and peak."""
    wave = np.zeros_like(t)
    for centre in centres:
        wave += np.interp(t, [centre - width / 2, centre, centre + width / 2], [0.0, peak, 0.0])
    return wave


def figures(text):
    """Figures printed as 'name = number' lines."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found
