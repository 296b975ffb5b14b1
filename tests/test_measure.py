"""Measurement tests"""

import numpy as np
import pytest

from conftest import pulses, toggles
from doubler import measure
from doubler.measure import MeasureError


def triangle():
    """0 to 1 V and back, rising through 0.25 V at 0.25 us and falling at 1.75 us."""
    t = np.linspace(0, 2e-6, 21)
    return t, np.interp(t, [0, 1e-6, 2e-6], [0, 1, 0])


def test_crossings_by_direction():
    t, v = triangle()
    rises = measure.crossings(t, v, 0.25, "rise")
    falls = measure.crossings(t, v, 0.25, "fall")
    both = measure.crossings(t, v, 0.25)
    print(f"rise {rises}, fall {falls}")
    assert rises == pytest.approx([0.25e-6])
    assert falls == pytest.approx([1.75e-6])
    assert both == pytest.approx([0.25e-6, 1.75e-6])
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.25, "up")


def test_logic_edges_follow_the_supply():
    t = np.linspace(0, 1e-6, 1001)
    supply = np.where(t < 0.5e-6, 1.0, 1.4)
    signal = toggles(t, [0.2e-6, 0.4e-6, 0.6e-6, 0.8e-6], 1.0) * supply
    edges = measure.logic_edges(t, signal, supply, "rise")
    print(f"rising edges {edges}")
    assert edges == pytest.approx([0.2e-6, 0.6e-6], abs=1e-12)


def test_mean_is_time_weighted():
    # 1 V over the dense first microsecond, 3 V over the sparse next two
    t = np.concatenate((np.linspace(0, 1e-6, 1001), [1.001e-6, 3e-6]))
    v = np.where(t <= 1e-6, 1.0, 3.0)
    value = measure.mean(t, v, 0, 3e-6)
    print(f"mean {value:.4f} V")
    assert value == pytest.approx(7 / 3, rel=1e-3)


def test_mean_interpolates_the_ends():
    t = np.array([0, 1e-6, 2.5e-6, 4e-6])
    value = measure.mean(t, 2 * t / 1e-6, 0.3e-6, 3.1e-6)
    print(f"mean of a ramp {value:.4f} V")
    assert value == pytest.approx(3.4)


def test_window_outside_the_run_fails():
    t, v = triangle()
    with pytest.raises(MeasureError, match="not inside the run"):
        measure.mean(t, v, 1e-6, 3e-6)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.value_at(t, v, -1e-9)


def test_peak_to_peak_and_minimum():
    t = np.linspace(0, 4e-6, 4001)
    v = 1.8 + 0.02 * np.sin(2 * np.pi * t / 1e-6) + np.where(t < 1e-6, 0.3, 0)
    print("ripple of a 20 mV sine after a 300 mV offset")
    assert measure.peak_to_peak(t, v, 1e-6, 4e-6) == pytest.approx(0.04, rel=1e-4)
    assert measure.minimum(t, v, 1e-6, 4e-6) == pytest.approx(1.78, rel=1e-6)
    assert measure.peak_to_peak(t, v, 0, 4e-6) > 0.3


def test_charge():
    t = np.linspace(0, 10e-9, 1001)
    current = pulses(t, [5e-9], 2e-9, 1e-3)
    value = measure.charge(t, current, 2e-9, 8e-9)
    print(f"charge {value * 1e12:.4f} pC")
    assert value == pytest.approx(1e-12, rel=1e-6)


@pytest.mark.parametrize("load, first, count", [(0.0, 4.75e-6, 3), (0.5e-6, 4.75e-6, 3),
                                                (1e-6, 0.75e-6, 11), (100e-6, 0.75e-6, 11)])
def test_regulation_window(load, first, count):
    t = np.linspace(0, 6e-6, 61)
    firings = 0.25e-6 + 0.5e-6 * np.arange(12)
    a, b, inside = measure.regulation_window(t, firings, np.full_like(t, load))
    print(f"load {load * 1e6:g} uA: window {a * 1e6:g} to {b * 1e6:g} us, {inside} firings")
    assert (a, b, inside) == (pytest.approx(first), pytest.approx(5.75e-6), count)


def test_regulation_window_without_load_needs_three_firings():
    t = np.linspace(0, 6e-6, 61)
    load = np.zeros_like(t)
    measure.regulation_window(t, np.array([1e-6, 3e-6, 5e-6]), load)
    print("two firings without load fail")
    with pytest.raises(MeasureError, match="2 firings"):
        measure.regulation_window(t, np.array([3e-6, 5e-6]), load)


def test_regulation_window_under_load_with_few_firings():
    t = np.linspace(0, 6e-6, 61)
    load = np.full_like(t, 100e-6)
    a, b, inside = measure.regulation_window(t, np.array([0.2e-6, 0.5e-6, 3e-6, 4e-6]), load)
    print(f"two firings after 0.6 us: window {a * 1e6:g} to {b * 1e6:g} us")
    assert (a, b, inside) == (pytest.approx(0.6e-6), pytest.approx(6e-6), 2)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time(sign):
    # 1.8 V +- 0.9 V decaying with tau = 0.4 us from the event at 1 us
    t = np.linspace(0, 6e-6, 6001)
    v = 1.8 + sign * 0.9 * np.exp(-np.clip(t - 1e-6, 0, None) / 0.4e-6)
    value = measure.settle_time(t, v, 1e-6)
    print(f"settle {value * 1e6:.4f} us from {'above' if sign > 0 else 'below'}")
    assert value == pytest.approx(0.4e-6 * np.log(0.9 / 0.036), abs=2e-9)


def test_settle_time_checks_the_final_value():
    t = np.linspace(0, 6e-6, 6001)
    v = 1.8 * (1 - np.exp(-t / 0.4e-6))
    found = measure.settle_time(t, v, 0.0, expected=(1.8, 0.054))
    print(f"settles in {found * 1e6:.4f} us, and fails against 1.9 +- 0.054")
    assert found == pytest.approx(0.4e-6 * np.log(50), abs=2e-9)
    with pytest.raises(MeasureError, match="final value"):
        measure.settle_time(t, v, 0.0, expected=(1.9, 0.054))


def test_settle_time_already_settled():
    t = np.linspace(0, 2e-6, 201)
    assert measure.settle_time(t, np.full_like(t, 1.8), 0.2e-6) == 0.0


def test_settle_time_fails_late_or_never():
    t = np.linspace(0, 6e-6, 6001)
    print("a late step and a ramp never settle")
    late = np.where(t < 5.52e-6, 1.0, 1.8)
    with pytest.raises(MeasureError, match="still outside"):
        measure.settle_time(t, late, 0.0)
    ramp = t / 1e-6
    with pytest.raises(MeasureError, match="never settles"):
        measure.settle_time(t, ramp, 0.0)


def test_ramp_start():
    t = np.linspace(0, 1e-6, 1001)
    supply = np.interp(t, [0, 0.5e-6, 0.65e-6, 1e-6], [0, 0, 1.2, 1.2])
    print(f"ramp starts at {measure.ramp_start(t, supply) * 1e6:.3f} us")
    assert measure.ramp_start(t, supply) == pytest.approx(0.501e-6)
    with pytest.raises(MeasureError, match="no ramp"):
        measure.ramp_start(t, np.full_like(t, 1.2))


def test_trailing_average():
    t = np.linspace(0, 1e-6, 101)
    values = measure.trailing_average(t, t / 1e-6, np.array([0.5e-6, 1e-6]), 100e-9)
    print(f"trailing averages of a ramp {values}")
    assert values == pytest.approx([0.45, 0.95])
    with pytest.raises(MeasureError):
        measure.trailing_average(t, t, np.array([50e-9]), 100e-9)


def step_run(up, down):
    """0 to 200 uA at 1 us and back at 3 us, each step followed by a rectangular error given as (volts, seconds)."""
    t = np.linspace(0, 5e-6, 5001)
    load = np.interp(t, [0, 0.999e-6, 1.001e-6, 2.999e-6, 3.001e-6, 5e-6], [0, 0, 200e-6, 200e-6, 0, 0])
    vout = np.full_like(t, 1.8)
    for start, (size, length) in ((1.1e-6, up), (3.1e-6, down)):
        vout[(t >= start) & (t < start + length)] += size
    return t, vout, load


@pytest.mark.parametrize("up, down", [((-0.030, 400e-9), (0.040, 50e-9)),
                                      ((0.040, 50e-9), (-0.030, 400e-9))])
def test_step_error_either_order(up, down):
    t, vout, load = step_run(up, down)
    value = measure.step_error(t, vout, load, 1.8)
    print(f"step error {value * 1e3:.2f} mV")
    assert value == pytest.approx(0.030, abs=0.3e-3)


def test_step_error_averages_100ns_within_1us():
    t, vout, load = step_run((0.040, 50e-9), (0.010, 400e-9))
    vout[(t >= 2.3e-6) & (t < 2.6e-6)] += 0.1
    value = measure.step_error(t, vout, load, 1.8)
    print(f"step error {value * 1e3:.2f} mV, the bump 1.3 us after the step ignored")
    assert value == pytest.approx(0.020, abs=0.5e-3)


def test_step_error_needs_both_directions():
    t = np.linspace(0, 5e-6, 5001)
    load = np.where(t < 1e-6, 0, 200e-6)
    with pytest.raises(MeasureError, match="1 up and 0 down"):
        measure.step_error(t, np.full_like(t, 1.8), load, 1.8)


def test_plateau_spans():
    # 50 uA to 3 us, a brief pass through 50 uA on the way down from 200 uA, 200 uA from 5 us
    t = np.linspace(0, 8e-6, 8001)
    load = np.interp(t, [0, 3e-6, 3.01e-6, 4e-6, 4.1e-6, 5e-6, 5.01e-6, 8e-6],
                     [51e-6, 51e-6, 200e-6, 200e-6, 0, 0, 200e-6, 200e-6])
    spans = measure.plateau_spans(t, load, 50e-6)
    print(f"50 uA plateaus {spans}")
    assert spans[0] == (pytest.approx(0), pytest.approx(3e-6))
    assert len(measure.plateau_spans(t, load, 200e-6)) == 2
    assert measure.plateau_spans(t, load, 50e-6, t < 2.8e-6) == [(pytest.approx(0), pytest.approx(2.8e-6, abs=2e-9))]
    assert measure.plateau_spans(t, load, 300e-6) == []


def test_settled_plateau():
    # 20 ns periods; VOUT settles from 2.0 V towards 1.9 V with 300 ns, then steps towards 1.75 V
    t = np.linspace(0, 2e-6, 200001)
    edges = np.arange(5e-9, 2e-6, 20e-9)
    vout = np.where(t < 1e-6, 1.9 + 0.1 * np.exp(-t / 300e-9), 1.75 + 0.15 * np.exp(-(t - 1e-6) / 300e-9))
    first = measure.settled_plateau(t, vout, edges, (0.0, 1e-6), 0.25e-6)
    second = measure.settled_plateau(t, vout, edges, (1e-6, 2e-6), 0.25e-6)
    print(f"settled levels {first:.5f} V and {second:.5f} V")
    assert first == pytest.approx(1.9, abs=0.5e-3)
    assert second == pytest.approx(1.75, abs=0.5e-3)
    with pytest.raises(MeasureError, match="periods to fit"):
        measure.settled_plateau(t, vout, edges, (0.0, 0.3e-6), 0.25e-6)


def test_periodic_mean():
    t = np.linspace(0, 2e-6, 20001)
    rises = 5e-9 + 20e-9 * np.arange(100)
    current = 0.2e-6 + pulses(t, rises + 1.5e-9, 1e-9, 100e-6) + np.where(t < 1e-6, 10e-6, 0)
    value = measure.periodic_mean(t, current, rises, 1e-6)
    print(f"periodic mean {value * 1e6:.4f} uA")
    assert value == pytest.approx(2.7e-6, rel=1e-3)
    with pytest.raises(MeasureError, match="1 clock edges"):
        measure.periodic_mean(t, current, rises, 1.98e-6)


@pytest.mark.parametrize("values", [[3.0, 1.0], [1.0, 3.0]])
def test_worst_either_order(values):
    assert measure.worst(values, "value") == 3.0


def test_worst_and_only_fail():
    with pytest.raises(MeasureError, match="no value"):
        measure.worst([], "value")
    with pytest.raises(MeasureError, match="found 2"):
        measure.only(np.array([1.0, 2.0]), "edge")
    assert measure.only(np.array([1.0]), "edge") == 1.0
