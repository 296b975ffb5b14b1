#!/usr/bin/env python3
"""Datasheet curves"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from doubler import raw  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}


def wave(folder, bench, run, name):
    """Time in microseconds and one vector of a sign-off run."""
    path = Path(folder, bench, run, f"{bench}.raw")
    vectors = raw.read(path)
    if name not in vectors:
        raise SystemExit(f"plot: {path} has no vector {name}")
    return vectors["time"] * 1e6, vectors[name]


def limits(axes):
    """Band of the output limit, 1.8 V within 54 mV."""
    axes.axhspan(1.746, 1.854, color="0.9", zorder=0)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VOUT (V)")
    axes.grid(True, linewidth=0.3)


def start_and_wake(folder, picture):
    figure, (ramp, wake) = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for corner in CORNERS:
        t, vout = wave(folder, "startup", f"{corner}_iload_200u", "v(vout)")
        ramp.plot(t, vout, color=COLOURS[corner], label=corner)
        t, vout = wave(folder, "wake", f"{corner}_iload_200u", "v(vout)")
        wake.plot(t, vout, color=COLOURS[corner], label=corner)
    ramp.set_title("Supply ramp, 200 uA", fontsize=10)
    wake.set_title("Wake from power-down, 200 uA", fontsize=10)
    for axes in (ramp, wake):
        limits(axes)
    wake.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(picture, dpi=100)
    print(f"plot: wrote {picture}")


def regulation(folder, picture):
    figure, axes = plt.subplots(figsize=(8, 3.2))
    for load, label in (("0", "no load"), ("100u", "100 uA"), ("200u", "200 uA")):
        t, vout = wave(folder, "regulation", f"tt_iload_{load}", "v(vout)")
        keep = t >= t[-1] - 1.0
        axes.plot(t[keep] - t[-1] + 1.0, vout[keep], label=label)
    axes.set_title("Regulated output at tt, last microsecond of each run", fontsize=10)
    limits(axes)
    axes.set_ylim(1.74, 1.86)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(picture, dpi=100)
    print(f"plot: wrote {picture}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="spec folder of a sign-off run, for example build/signoff/doubler/spec")
    parser.add_argument("output", help="folder for the pictures")
    args = parser.parse_args()

    # draw the start-up and wake curves, then the regulated output
    start_and_wake(args.folder, Path(args.output, "startup_wake.png"))
    regulation(args.folder, Path(args.output, "regulation.png"))


if __name__ == "__main__":
    main()
