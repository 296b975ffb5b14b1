"""Averaged model against the open-loop transistors"""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from doubler import halves, measure, netlist, raw
from doubler.measure import MeasureError, period_means, settled_value
from doubler.netlist import NetlistError

CLOCK = 50e6
OPEN_LOOP = Path("benches/model_open_loop.sp")
MODEL_SOURCES = (Path("model/doubler_model.sv"), Path("model/model_tb.sv"))
TOP_LEVEL = Path("spice/doubler.spice")

# run length, start of the settling fit, and the tail where switch levels and times are read
RUN = 0.7e-6
FIT_START = 0.25e-6
TAIL = 0.2e-6

# The run starts from the architecture's design figures (R_OUT 1 kohm, C_p 1.5% of C1),
# never from the model, so a wrong model can't pull the transistors towards itself.
START_ROUT = 1000.0
START_CP_SHARE = 0.015

# how the open-loop deck places the doubler
DUT = "xdut"
BENCH_NODES = {"vdd": "vdd", "vss": None, "vout": "vout"}

# switch timing grid, least channel drop of the DC bench, AC bench frequency
GRID = 10e-12
LEAST_DROP = 1e-3
AC_FREQUENCY = 1e6
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class BenchError(Exception):
    """A simulation or a model run that failed."""


def spice_number(text):
    """Value of a SPICE number such as 50u or 1.2meg."""
    found = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*\s*", str(text).lower())
    if not found:
        raise MeasureError(f"{text!r} is not a SPICE number")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def report(text):
    """Progress on stderr, so that stdout holds only figures."""
    print(f"model: {text}", file=sys.stderr, flush=True)


# waveform measurements

def uniform(t, v, a, b):
    """Samples of v on a uniform grid over [a, b]."""
    grid = np.arange(a, b, GRID)
    return grid, np.interp(grid, t, v)


def switch_on(gate, polarity):
    """Where a switch is on: its gate beyond the middle of its own swing over the samples."""
    middle = (gate.max() + gate.min()) / 2
    return gate > middle if polarity == "nmos" else gate < middle


def on_times(grid, on):
    """Lengths of the whole intervals where on holds, leaving out those cut by either end."""
    change = np.flatnonzero(on[1:] != on[:-1]) + 1
    starts, ends = change[on[change]], change[~on[change]]
    lengths = []
    for start in starts:
        later = ends[ends > start]
        if len(later):
            lengths.append(grid[later[0]] - grid[start])
    return np.array(lengths)


def conduction_time(grid, on, what, least=2):
    """Mean length of the whole intervals where on holds."""
    lengths = on_times(grid, on)
    if len(lengths) < least:
        raise MeasureError(f"{len(lengths)} whole {what} intervals in the tail, at least {least} needed")
    return float(np.mean(lengths))


def masked_mean(values, on, what):
    """Mean of the samples where on holds."""
    if not np.any(on):
        raise MeasureError(f"no {what} interval in the tail")
    return float(np.mean(values[on]))


def rising_samples(t, v, level, a, b):
    """Times in [a, b] where v rises through level."""
    times = measure.crossings(t, v, level, "rise")
    return times[(times >= a) & (times <= b)]


# the simulations

def spiceinit(folder):
    """Copy the kit's ngspice start file into the run folder, where ngspice looks for it."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise BenchError(f"no kit start file at {kit}")
    shutil.copyfile(kit, Path(folder) / ".spiceinit")


def ngspice(folder, deck):
    """Run one deck in batch mode in folder, failing on any error that ngspice reports."""
    log = Path(folder) / (Path(deck).stem + ".log")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, env=environment).returncode
    text = log.read_text(errors="replace")
    trouble = re.search(r"^.*(\berror\b|interrupted|aborted|too small).*$", text, re.I | re.M)
    if status != 0 or trouble:
        line = trouble.group(0).strip() if trouble else f"exit status {status}"
        raise BenchError(f"ngspice failed on {Path(deck).name}: {line} (see {log})")
    return text


def bench_vector(net):
    """Name of the raw-file vector of a doubler net in the open-loop deck, or None for ground."""
    if net in BENCH_NODES:
        node = BENCH_NODES[net]
        return None if node is None else f"v({node})"
    return f"v({DUT}.{net})"


def pump_nets(found):
    """Every net that the measurements read, for every half."""
    nets = set()
    for half in found:
        nets.update([half.top, half.bottom])
        for role in (half.charge, half.output, half.pull_down, half.pull_up):
            nets.update(role.nets)
        for device in half.parasitic:
            nets.update(device.nodes)
    return sorted(nets)


def open_loop_deck(root, header, cells, nets, iload, vdd, run):
    """The open-loop deck, with the kit, the cells, the run's own parameters and the pump nets to save."""
    try:
        body = (root / OPEN_LOOP).read_text().replace("$ROOT", str(root)).splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {OPEN_LOOP}: {error.strerror}") from None
    start = vdd * (1 + 1 / (1 + START_CP_SHARE)) - iload * START_ROUT
    saved = [name for name in (bench_vector(net) for net in nets) if name]
    lines = [body[0], f'.include "{header}"', f'.include "{cells}"', f".param tstop={run:g} vstart={start:.4f}"]
    lines += [f".save {name}" for name in saved]
    return "\n".join(lines + body[1:]) + "\n"


def read_run(path, run):
    """Vectors of the open-loop run, failing if it stopped short."""
    vectors = raw.read(path)
    t = vectors.get("time")
    if t is None or len(t) < 2:
        raise MeasureError(f"{path} holds no time vector")
    if t[-1] < run * (1 - 1e-6):
        raise MeasureError(f"the run stopped at {1e6 * t[-1]:.4g} us of {1e6 * run:.4g} us")
    return vectors


def wave(vectors, net):
    """Waveform of a doubler net in the open-loop run."""
    name = bench_vector(net)
    if name is None:
        return np.zeros_like(vectors["time"])
    if name not in vectors:
        raise MeasureError(f"missing vector {name}")
    values = vectors[name]
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds a NaN or infinity")
    return values


def transistor_output(vectors, vdd):
    """Settled open-loop output of the transistors, its time constant and what was left to settle."""
    t = vectors["time"]
    vout, clock = wave(vectors, "vout"), vectors.get("v(clk)")
    if clock is None:
        raise MeasureError("missing vector v(clk)")
    edges = measure.crossings(t, clock, vdd / 2, "rise")
    centres, means = period_means(t, vout, edges[edges >= FIT_START])
    return settled_value(centres, means)


def half_levels(vectors, half, a, b):
    """Conduction times of both phases and each switch's mean terminal voltages while its phase conducts."""
    t = vectors["time"]
    grid = np.arange(a, b, GRID)

    def on(role, polarity):
        return switch_on(uniform(t, wave(vectors, role.gate), a, b)[1], polarity)

    charging = on(half.charge, "nmos") & on(half.pull_down, "nmos")
    transferring = on(half.output, "pmos") & on(half.pull_up, "pmos")
    levels = {"t_c": conduction_time(grid, charging, f"charge of {half.top}"),
              "t_t": conduction_time(grid, transferring, f"transfer of {half.top}")}
    for name, role, phase in (("charge", half.charge, charging), ("output", half.output, transferring),
                              ("pull_down", half.pull_down, charging), ("pull_up", half.pull_up, transferring)):
        levels[name] = {net: masked_mean(uniform(t, wave(vectors, net), a, b)[1], phase, f"{name} of {half.top}")
                        for net in role.nets}

    # bias the top plate's load as it is while the bottom plate rises with both switches off
    bottom = wave(vectors, half.bottom)
    span = measure.span(t, bottom, a, b)[1]
    rises = rising_samples(t, bottom, (span.max() + span.min()) / 2, a, b)
    if len(rises) < 2:
        raise MeasureError(f"{len(rises)} rises of {half.bottom} in the tail, at least 2 needed")
    nets = sorted({net for device in half.charge.devices + half.output.devices + half.parasitic
                   for net in device.nodes})
    levels["plate"] = {net: float(np.mean(np.interp(rises, t, wave(vectors, net)))) for net in nets}
    return levels


def switches_deck(header, found, levels):
    """DC bench of every switch at its measured terminal voltages, and AC bench of C1 and C_p."""
    lines = ["* Pump switches and plates at their measured levels", f'.include "{header}"']
    prints = []

    def place(prefix, devices, voltages, ac_net=None):
        """Devices on nets of their own, each net held by a source at its voltage."""
        nodes = {net: f"{prefix}n{index}" for index, net in enumerate(sorted(voltages))}
        for index, device in enumerate(devices):
            lines.append(device.line(f"x{prefix}d{index}" if device.value == "" else f"{device.model}{prefix}d{index}",
                                     [nodes[net] for net in device.nodes]))
        for net, node in nodes.items():
            ac = " ac 1" if net == ac_net else ""
            lines.append(f"v{node} {node} 0 dc {voltages[net]:.6g}{ac}")
        return nodes

    # place the switches for the operating point
    for number, (half, level) in enumerate(zip(found, levels)):
        for role in ("charge", "output", "pull_down", "pull_up"):
            switch = getattr(half, role)
            voltages = dict(level[role])
            high, low = switch.channel
            if voltages[high] - voltages[low] < LEAST_DROP:
                voltages[high] = voltages[low] + LEAST_DROP
            nodes = place(f"{role}{number}", switch.devices, voltages)
            prints.append(("op", f"{role}{number}_drop", f"v({nodes[high]})-v({nodes[low]})"))
            prints.append(("op", f"{role}{number}_current", f"-i(v{nodes[high]})"))

    # place the flying units with VDD across them, and the top plate's own load as the bottom plate rises
    for number, (half, level) in enumerate(zip(found, levels)):
        supply = level["charge"][half.charge.channel[0]]
        nodes = place(f"flying{number}", half.flying, {half.top: supply, half.bottom: 0.0}, half.top)
        prints.append(("ac", f"c1_{number}", f"-imag(i(v{nodes[half.top]}))/(2*pi*{AC_FREQUENCY:g})"))
        plate = half.charge.devices + half.output.devices + half.parasitic
        nodes = place(f"plate{number}", plate, level["plate"], half.top)
        prints.append(("ac", f"cp_{number}", f"-imag(i(v{nodes[half.top]}))/(2*pi*{AC_FREQUENCY:g})"))

    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let {name} = {expression}" for kind, name, expression in prints if kind == "op"]
    lines += [f"print {name}" for kind, name, _ in prints if kind == "op"]
    lines += [f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}"]
    lines += [f"let {name} = {expression}" for kind, name, expression in prints if kind == "ac"]
    lines += [f"print {name}" for kind, name, _ in prints if kind == "ac"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", [name for _, name, _ in prints]


def printed(text, names):
    """Values that ngspice printed as 'name = number', failing on any that is missing."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"ngspice printed no value for {', '.join(missing)}")
    return found


def resistance(values, role, number):
    """On-resistance of one switch from its drop and current."""
    drop, current = values[f"{role}{number}_drop"], values[f"{role}{number}_current"]
    if not (drop > 0 and current > 0 and math.isfinite(drop / current)):
        raise MeasureError(f"the {role} switch of half {number} conducts {current:.4g} A at {drop:.4g} V")
    return drop / current


def phase_resistances(values, count):
    """Series switch resistance of each half while charging (R_c) and while transferring (R_t)."""
    r_c = [resistance(values, "charge", number) + resistance(values, "pull_down", number) for number in range(count)]
    r_t = [resistance(values, "output", number) + resistance(values, "pull_up", number) for number in range(count)]
    return r_c, r_t


def run_model(folder, root, parameters):
    """Output of the SystemVerilog model in Icarus for the given parameters."""
    compiled = Path(folder) / "doubler_model.vvp"
    sources = [str(root / source) for source in MODEL_SOURCES]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), *sources], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed: {build.stderr.strip() or build.stdout.strip()}")
    arguments = [f"+{name}={value:.9g}" for name, value in parameters.items()]
    result = subprocess.run(["vvp", "-n", str(compiled), *arguments], capture_output=True, text=True)
    (Path(folder) / "doubler_model.log").write_text(" ".join(arguments) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"the model failed: {(result.stdout + result.stderr).strip()}")
    return printed(result.stdout, ["vout_v", "rout_ohm", "vout_sum_v", "rout_sum_ohm"])


def environment(name):
    """A variable that signoff sets, failing when it is missing."""
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def bench(run):
    """Every figure of one corner and load, as (name, value) pairs."""
    root = Path.cwd()
    folder = Path(environment("SIGNOFF_DIR"))
    header, cells = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    vdd, iload = spice_number(environment("SIGNOFF_VDD")), spice_number(environment("SIGNOFF_ILOAD"))
    if not iload > 0:
        raise MeasureError(f"iload {iload:g} A leaves nothing to compare")

    # find the pump halves in the netlists that the run simulates
    text = "\n".join([netlist.read_text(cells), netlist.read_text(header), (root / TOP_LEVEL).read_text()])
    found = halves.find_halves(netlist.flatten(netlist.subcircuits(text), "doubler"), "vdd", "vss", "vout")
    report(f"{len(found)} pump halves, top plates {', '.join(half.top for half in found)}")

    # run the transistors open loop
    spiceinit(folder)
    deck = folder / "model_open_loop.sp"
    deck.write_text(open_loop_deck(root, header, cells, pump_nets(found), iload, vdd, run))
    report(f"open-loop run of {1e6 * run:.3g} us at {1e6 * iload:g} uA")
    ngspice(folder, deck)
    vectors = read_run(folder / "model_open_loop.raw", run)
    vout, tau, left = transistor_output(vectors, vdd)
    report(f"transistors settle at {vout:.5f} V, time constant {1e9 * tau:.4g} ns, {1e3 * left:.3g} mV left")

    # take levels and times from the tail, then run the DC and AC benches
    end = float(vectors["time"][-1])
    levels = [half_levels(vectors, half, end - TAIL, end) for half in found]
    text, names = switches_deck(header, found, levels)
    (folder / "model_switches.sp").write_text(text)
    values = printed(ngspice(folder, folder / "model_switches.sp"), names)
    r_c, r_t = phase_resistances(values, len(found))
    c1 = [values[f"c1_{n}"] for n in range(len(found))]
    c_p = [values[f"cp_{n}"] for n in range(len(found))]
    if not all(value > 0 for value in c1 + c_p):
        raise MeasureError(f"a capacitance is not positive: C1 {c1}, C_p {c_p}")
    report(f"R_c {', '.join(f'{r:.4g}' for r in r_c)} ohm, R_t {', '.join(f'{r:.4g}' for r in r_t)} ohm")

    # run the model on the mean of the halves
    parameters = {"VDD": vdd, "F": CLOCK, "C1": np.mean(c1), "C_P": np.mean(c_p), "R_C": np.mean(r_c),
                  "R_T": np.mean(r_t), "T_C": np.mean([level["t_c"] for level in levels]),
                  "T_T": np.mean([level["t_t"] for level in levels]), "I_OUT": iload}
    model = run_model(folder, root, parameters)

    yield "vout_v", vout
    yield "vout_model_v", model["vout_v"]
    yield "error_pct", 100 * abs(model["vout_v"] - vout) / vout
    yield "vout_sum_v", model["vout_sum_v"]
    yield "sum_error_pct", 100 * abs(model["vout_sum_v"] - vout) / vout
    yield "rout_model_ohm", model["rout_ohm"]
    yield "rout_sum_ohm", model["rout_sum_ohm"]
    yield "rc_ohm", max(r_c)
    yield "rt_ohm", max(r_t)
    yield "c1_pf", 1e12 * parameters["C1"]
    yield "cp_ff", 1e15 * parameters["C_P"]
    yield "tc_ns", 1e9 * parameters["T_C"]
    yield "tt_ns", 1e9 * parameters["T_T"]
    yield "settle_tau_ns", 1e9 * tau
    yield "settle_left_mv", 1e3 * left


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m doubler.model_bench",
                                     description="Compare the averaged model with the open-loop transistors.")
    parser.add_argument("--run", type=float, default=RUN, help="open-loop run length in seconds (default 0.7e-6)")
    args = parser.parse_args(argv)
    try:
        for name, value in bench(args.run):
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not a number")
            print(f"{name} = {value:.6g}", flush=True)
    except (BenchError, MeasureError, NetlistError, raw.RawError, OSError) as error:
        report(f"failed, {error}")
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    report(f"done, {cpu.ru_utime + cpu.ru_stime:.1f} s of CPU in the simulations")
    return 0


if __name__ == "__main__":
    sys.exit(main())
