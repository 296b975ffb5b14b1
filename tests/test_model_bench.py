"""Model bench tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from conftest import toggles, write_raw
from doubler import halves, measure, model_bench, netlist
from doubler.measure import MeasureError
from doubler.model_bench import BenchError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
PERIOD = 20e-9
END = 10 * PERIOD - 10e-12


def test_spice_numbers():
    assert model_bench.spice_number("50u") == pytest.approx(50e-6)
    assert model_bench.spice_number("1.2meg") == pytest.approx(1.2e6)
    assert model_bench.spice_number("2e-4") == pytest.approx(2e-4)
    assert model_bench.spice_number("200uA") == pytest.approx(200e-6)
    for garbled in ("", "u50", "fifty", "1.2.3u"):
        with pytest.raises(MeasureError):
            model_bench.spice_number(garbled)


def settling(final, step, tau, start=0.25e-6, end=0.7e-6):
    """Period centres and values of an output settling exponentially towards final."""
    times = np.arange(start + PERIOD / 2, end, PERIOD)
    return times, final + step * np.exp(-times / tau)


@pytest.mark.parametrize("step", [0.02, -0.03])
def test_settled_value_from_either_side(step):
    times, values = settling(2.3, step, 290e-9)
    final, tau, left = measure.settled_value(times, values)
    print(f"final {final:.6f} V, tau {1e9 * tau:.1f} ns, left {1e3 * left:.3f} mV")
    assert final == pytest.approx(2.3, abs=2e-5)
    assert tau == pytest.approx(290e-9, rel=0.01)
    assert left == pytest.approx(step * math.exp(-times[-1] / 290e-9), rel=0.01)


def test_settled_value_of_a_flat_output():
    times, values = settling(1.9, 0.0, 290e-9)
    final, _, left = measure.settled_value(times, values)
    assert final == pytest.approx(1.9, abs=1e-6)
    assert abs(left) < 1e-6


def test_settled_value_refuses_a_drift():
    times = np.arange(0.25e-6, 0.7e-6, PERIOD)
    with pytest.raises(MeasureError, match="drifts"):
        measure.settled_value(times, 2.3 + 0.05 * times / 1e-6)


def test_settled_value_refuses_short_or_broken_input():
    times, values = settling(2.3, 0.02, 290e-9)
    with pytest.raises(MeasureError, match="at least 8"):
        measure.settled_value(times[:5], values[:5])
    values[3] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure.settled_value(times, values)


def gate_wave(on_start, on_length, high, low, count=10, rise=0.2e-9):
    """Gate at high from on_start for on_length in every period, else at low, on a 10 ps grid."""
    t = np.arange(0, count * PERIOD, 10e-12)
    edges = sorted([on_start + k * PERIOD for k in range(count)] + [on_start + on_length + k * PERIOD
                                                                    for k in range(count)])
    return t, low + (high - low) * toggles(t, edges, 1.0, rise)


def test_conduction_time_of_an_nmos_and_a_pmos():
    t, gate = gate_wave(3e-9, 8e-9, 2.6, 1.2)
    on = model_bench.switch_on(gate, "nmos")
    assert model_bench.conduction_time(t, on, "charge") == pytest.approx(8e-9, abs=20e-12)

    # the same wave on a PMOS gate is on for the rest of the period
    on = model_bench.switch_on(gate, "pmos")
    assert model_bench.conduction_time(t, on, "transfer") == pytest.approx(12e-9, abs=20e-12)


def test_conduction_time_leaves_out_cut_intervals():
    t, gate = gate_wave(3e-9, 8e-9, 1.2, 0.0, count=3)
    on = model_bench.switch_on(gate, "nmos")
    lengths = model_bench.on_times(t, on)
    print(f"lengths {lengths}")
    assert len(lengths) == 3
    with pytest.raises(MeasureError, match="3 whole"):
        model_bench.conduction_time(t, on, "charge", least=4)
    with pytest.raises(MeasureError, match="0 whole"):
        model_bench.conduction_time(t, np.ones_like(t, dtype=bool), "charge")


def one_half():
    """Half A of the test netlist."""
    devices = netlist.flatten(netlist.subcircuits((CASES / "pump_halves.spice").read_text()), "doubler")
    return halves.find_halves(devices, "vdd", "vss", "vout")[0]


def half_run():
    """Ten periods of half A: charge from 11 to 19 ns, transfer from 1 to 8 ns of every period."""
    t = np.arange(0, 10 * PERIOD, 10e-12)
    phase = t % PERIOD
    charging = (phase > 11e-9) & (phase < 19e-9)
    transferring = (phase > 1e-9) & (phase < 8e-9)
    bottom_high = (phase > 0.5e-9) & (phase < 10e-9)
    return {
        "time": t,
        "v(vdd)": np.full_like(t, 1.2),
        "v(vout)": np.full_like(t, 2.3),
        "v(xdut.xpump.xhalf_a.gn)": np.where(charging, 2.6, 1.2),
        "v(xdut.xpump.xhalf_a.gp)": np.where(transferring, 0.0, 2.1),
        "v(xdut.xpump.xhalf_a.b2)": np.where(bottom_high, 0.0, 1.2),
        "v(xdut.xpump.top_a)": np.where(charging, 1.15, np.where(transferring, 2.34, 1.8)),
        "v(xdut.xpump.xhalf_a.bot)": np.where(bottom_high, 1.19, 0.02),
        "v(xdut.xpump.vw)": np.where(transferring, 2.5, 2.6),
    }


def test_half_levels_known_answers():
    levels = model_bench.half_levels(half_run(), one_half(), 0.0, END)
    print({key: value for key, value in levels.items() if key.startswith("t_")})
    assert levels["t_c"] == pytest.approx(8e-9, abs=20e-12)
    assert levels["t_t"] == pytest.approx(7e-9, abs=20e-12)
    assert levels["charge"]["xpump.top_a"] == pytest.approx(1.15)
    assert levels["charge"]["xpump.xhalf_a.gn"] == pytest.approx(2.6)
    assert levels["output"]["xpump.top_a"] == pytest.approx(2.34)
    assert levels["output"]["xpump.vw"] == pytest.approx(2.5)
    assert levels["output"]["xpump.xhalf_a.gp"] == pytest.approx(0.0)
    assert levels["pull_down"]["xpump.xhalf_a.bot"] == pytest.approx(0.02)
    assert levels["pull_up"]["xpump.xhalf_a.bot"] == pytest.approx(1.19)
    assert levels["pull_down"]["vss"] == 0


def test_half_levels_missing_vector_fails():
    vectors = half_run()
    del vectors["v(xdut.xpump.xhalf_a.gp)"]
    with pytest.raises(MeasureError, match="missing vector v\\(xdut.xpump.xhalf_a.gp\\)"):
        model_bench.half_levels(vectors, one_half(), 0.0, END)


def test_transistor_output_from_a_settling_run():
    t = np.arange(0, 0.7e-6, 50e-12)
    vdd = np.full_like(t, 1.2)
    edges = np.arange(5e-9, 0.7e-6, PERIOD)
    ripple = 0.01 * np.sin(2 * np.pi * t / (PERIOD / 2))
    vectors = {"time": t, "v(vout)": 2.3 + 0.02 * np.exp(-t / 290e-9) + ripple, "v(vdd)": vdd,
               "v(clk)": toggles(t, np.sort(np.concatenate((edges, edges + PERIOD / 2))), 1.2)}
    final, tau, _ = model_bench.transistor_output(vectors, 1.2)
    print(f"final {final:.6f} V, tau {1e9 * tau:.1f} ns")
    assert final == pytest.approx(2.3, abs=5e-5)
    assert tau == pytest.approx(290e-9, rel=0.02)


def test_read_run_refuses_a_short_run(tmp_path):
    t = np.linspace(0, 0.5e-6, 51)
    write_raw(tmp_path / "short.raw", {"time": t, "v(vout)": np.full_like(t, 2.3)})
    with pytest.raises(MeasureError, match="stopped at 0.5 us"):
        model_bench.read_run(tmp_path / "short.raw", 0.7e-6)
    assert len(model_bench.read_run(tmp_path / "short.raw", 0.5e-6)["time"]) == 51


def test_printed_values():
    text = "Circuit: x\nc1_0 = 1.26e-11\n  r = -3.5e+02\nnote = text\n"
    assert model_bench.printed(text, ["c1_0", "r"]) == {"c1_0": 1.26e-11, "r": -350.0}
    with pytest.raises(MeasureError, match="no value for cp_0"):
        model_bench.printed(text, ["c1_0", "cp_0"])


MODEL = {"VDD": 1.2, "F": 50e6, "C1": 14e-12, "C_P": 0.0, "R_C": 150.0, "R_T": 150.0, "T_C": 9e-9, "T_T": 9e-9,
         "I_OUT": 100e-6}


def test_model_known_answers(tmp_path):
    # settled relation by hand: a = b = exp(-9 ns / 2.1 ns)
    a = math.exp(-9e-9 / (150 * 14e-12))
    rout = 0.5 / (50e6 * 14e-12) * (1 - a * a) / (1 - a) ** 2
    found = model_bench.run_model(tmp_path, ROOT, MODEL)
    print(found)
    assert found["rout_ohm"] == pytest.approx(rout, rel=1e-6)
    assert found["vout_v"] == pytest.approx(2.4 - 100e-6 * rout, rel=1e-6)
    assert found["rout_sum_ohm"] == pytest.approx(0.5 / (50e6 * 14e-12) + 150 / (50e6 * 9e-9), rel=1e-6)

    # C_p of 1.5% lowers the no-load output by its share of VDD
    found = model_bench.run_model(tmp_path, ROOT, dict(MODEL, C_P=0.21e-12, I_OUT=0.0))
    assert found["vout_v"] == pytest.approx(1.2 * (1 + 1 / 1.015), rel=1e-6)


def test_model_limits(tmp_path):
    # switches that settle fast leave 1/(2 f C1); slow ones the plain sum of the switch terms
    fast = model_bench.run_model(tmp_path, ROOT, dict(MODEL, R_C=1.0, R_T=1.0))
    assert fast["rout_ohm"] == pytest.approx(0.5 / (50e6 * 14e-12), rel=1e-6)
    slow = model_bench.run_model(tmp_path, ROOT, dict(MODEL, R_C=1e6, R_T=1e6))
    assert slow["rout_ohm"] == pytest.approx(0.5 * 2e6 / (50e6 * 9e-9), rel=1e-3)


def test_model_refuses_garbled_or_missing_parameters(tmp_path):
    for parameters, message in ((dict(MODEL, R_C=-5.0), "out of range"),
                                ({key: value for key, value in MODEL.items() if key != "C1"}, "C1= is missing"),
                                (dict(MODEL, T_C=15e-9, T_T=15e-9), "longer than the clock period")):
        with pytest.raises(BenchError, match=message):
            model_bench.run_model(tmp_path, ROOT, parameters)


def test_failed_simulation_raises(tmp_path):
    (tmp_path / "broken.sp").write_text("* broken\nR1 a 0 1k\nX1 a 0 no_such_cell\n.op\n.end\n")
    with pytest.raises(BenchError, match="ngspice failed"):
        model_bench.ngspice(tmp_path, tmp_path / "broken.sp")
    (tmp_path / "fine.sp").write_text("* fine\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint i(v1)\n.endc\n.end\n")
    assert "i(v1) = -1" in model_bench.ngspice(tmp_path, tmp_path / "fine.sp")


def test_command_fails_without_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_ILOAD"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_command_fails_on_a_garbled_netlist(tmp_path, monkeypatch, capsys):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n.subckt pump_core a b\n")
    for name, value in (("DIR", tmp_path), ("HEADER", tmp_path / "header.spice"),
                        ("NETLIST", tmp_path / "cells.spice"), ("VDD", "1.2"), ("ILOAD", "100u")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.chdir(ROOT)
    assert model_bench.main([]) == 1
    assert "opens inside .subckt pump_core" in capsys.readouterr().err


def test_switches_deck_places_every_switch():
    half = one_half()
    levels = model_bench.half_levels(half_run(), half, 0.0, END)
    text, names = model_bench.switches_deck("header.spice", [half], [levels])
    print(text)
    assert names == ["charge0_drop", "charge0_current", "output0_drop", "output0_current", "pull_down0_drop",
                     "pull_down0_current", "pull_up0_drop", "pull_up0_current", "c1_0", "cp_0"]
    assert text.count("sg13_hv_pmos") == 2 + 2
    assert text.count("cap_cmim") == 2
    assert "cplate0d3 plate0n3 plate0n2 100f" in text


def switch_values(drops, currents):
    """Printed drops and currents of two halves, in the order charge, output, pull_down, pull_up."""
    values = {}
    for number in range(2):
        for index, role in enumerate(("charge", "output", "pull_down", "pull_up")):
            values[f"{role}{number}_drop"] = drops[number][index]
            values[f"{role}{number}_current"] = currents[number][index]
    return values


def test_phase_resistances_in_both_orders():
    # half 0: 100 + 40 ohm charging, 80 + 30 ohm transferring; half 1 twice as much
    first = ([0.1, 0.08, 0.04, 0.03], [1e-3] * 4)
    second = ([0.1, 0.08, 0.04, 0.03], [0.5e-3] * 4)
    r_c, r_t = model_bench.phase_resistances(switch_values(*zip(first, second)), 2)
    print(f"R_c {r_c}, R_t {r_t}")
    assert r_c == pytest.approx([140, 280]) and r_t == pytest.approx([110, 220])
    r_c, r_t = model_bench.phase_resistances(switch_values(*zip(second, first)), 2)
    assert r_c == pytest.approx([280, 140]) and r_t == pytest.approx([220, 110])
    assert max(r_c) == pytest.approx(280) and max(r_t) == pytest.approx(220)


def test_phase_resistances_refuse_a_reversed_current():
    values = switch_values([[0.1, 0.08, 0.04, 0.03]] * 2, [[0.05, -0.04, 0.02, 0.015]] * 2)
    with pytest.raises(MeasureError, match="output switch of half 0"):
        model_bench.phase_resistances(values, 2)
