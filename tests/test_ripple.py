import math
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

from sporlsim import charge, measure, ripple  # noqa: E402

PERIOD = 10e-9


# CHARGE
def test_charge_of_a_square_pulse():
    time = numpy.array([0.0, 1e-9, 1e-9, 1.3e-9, 1.3e-9, 5e-9])
    current = numpy.array([0.0, 0.0, 47e-6, 47e-6, 0.0, 0.0])
    assert ripple.window_charge(time, current, 0.5e-9, 4e-9) == pytest.approx(47e-6 * 0.3e-9, rel=1e-6)


def test_charge_keeps_its_sign():
    time = numpy.linspace(0.0, 10e-9, 1001)
    current = numpy.where((time > 2e-9) & (time < 3e-9), -20e-6, 0.0)
    assert ripple.window_charge(time, current, 0.0, 10e-9) == pytest.approx(-20e-15, rel=0.02)


def test_charge_window_outside_the_run_fails():
    time = numpy.linspace(0.0, 10e-9, 11)
    with pytest.raises(measure.MeasureError):
        ripple.window_charge(time, numpy.zeros(11), 5e-9, 12e-9)


# ZERO-CHARGE OFFSET
def test_zero_offset_of_a_known_line():
    # 47 uA, and 0.2 fC left over at zero offset: zero charge 4.26 ps early
    offsets = [0.0, -25e-12, 25e-12]
    charges = [0.2e-15 + 47e-6 * offset for offset in offsets]
    zero, slope = ripple.zero_offset(offsets, charges)
    assert slope == pytest.approx(47e-6)
    assert zero == pytest.approx(-0.2e-15 / 47e-6)
    assert zero * 1e12 == pytest.approx(-4.255, abs=1e-3)


def test_zero_offset_does_not_depend_on_the_order():
    offsets = [25e-12, 0.0, -25e-12]
    charges = [-0.1e-15 + 40e-6 * offset for offset in offsets]
    forward = ripple.zero_offset(offsets, charges)
    backward = ripple.zero_offset(offsets[::-1], charges[::-1])
    assert forward == pytest.approx(backward)
    assert forward[0] == pytest.approx(2.5e-12)


def test_a_falling_line_is_a_swapped_edge_and_fails():
    with pytest.raises(measure.MeasureError):
        ripple.zero_offset([-25e-12, 25e-12], [1e-15, -1e-15])


def test_one_offset_or_a_nan_fails():
    with pytest.raises(measure.MeasureError):
        ripple.zero_offset([0.0, 0.0], [1e-15, 2e-15])
    with pytest.raises(measure.MeasureError):
        ripple.zero_offset([0.0, 1e-12], [1e-15, float("nan")])
    with pytest.raises(measure.MeasureError):
        ripple.zero_offset([0.0, 1e-12], [1e-15])


# FUNDAMENTAL
def test_fundamental_of_a_sine():
    time = numpy.linspace(0.0, 3 * PERIOD, 30001)
    wave = 2e-3 * numpy.sin(2 * math.pi * time / PERIOD + 0.4) + 1.5
    assert ripple.fundamental(time, wave, PERIOD, PERIOD, 2) == pytest.approx(2e-3, rel=1e-3)


def test_fundamental_ignores_a_steady_drift_and_the_harmonics():
    time = numpy.linspace(0.0, 3 * PERIOD, 30001)
    wave = (1e-3 * numpy.cos(2 * math.pi * time / PERIOD) + 5e-3 * numpy.cos(4 * math.pi * time / PERIOD)
            + 2e4 * time)
    assert ripple.fundamental(time, wave, 0.0, PERIOD, 3) == pytest.approx(1e-3, rel=1e-3)


def test_fundamental_of_a_narrow_pulse_train():
    # 0.3 ns pulses of 1 mV every 10 ns: the first harmonic is 2 * 1 mV * sin(pi d) / pi
    time = numpy.linspace(0.0, 2 * PERIOD, 200001)
    wave = numpy.where(numpy.mod(time, PERIOD) < 0.3e-9, 1e-3, 0.0)
    expected = 2 * 1e-3 * math.sin(math.pi * 0.03) / math.pi
    assert ripple.fundamental(time, wave, 0.0, PERIOD, 2) == pytest.approx(expected, rel=0.01)


def test_fundamental_outside_the_run_fails():
    time = numpy.linspace(0.0, PERIOD, 101)
    with pytest.raises(measure.MeasureError):
        ripple.fundamental(time, numpy.zeros(101), 0.0, PERIOD, 2)
    with pytest.raises(measure.MeasureError):
        ripple.fundamental(time, numpy.full(101, numpy.nan), 0.0, PERIOD, 1)


# SPUR
def test_spur_of_a_known_ripple():
    # 1 GHz/V and 1 mV at 100 MHz: beta = 0.01, so the sideband is 20 log10(0.005) = -46.02 dBc
    assert ripple.spur_dbc(1e9, 1e-3, 100e6) == pytest.approx(-46.02, abs=0.01)
    assert ripple.spur_dbc(1e9, 2e-3, 100e6) - ripple.spur_dbc(1e9, 1e-3, 100e6) == pytest.approx(6.02, abs=0.01)


def test_spur_rejects_a_dead_ripple_or_gain():
    with pytest.raises(measure.MeasureError):
        ripple.spur_dbc(1e9, 0.0, 100e6)
    with pytest.raises(measure.MeasureError):
        ripple.spur_dbc(-1e9, 1e-3, 100e6)
    with pytest.raises(measure.MeasureError):
        ripple.spur_dbc(1e9, float("nan"), 100e6)


# FEEDBACK EDGES
def test_fb_edges_sit_at_their_offsets():
    source = charge.fb_source([0.0, 25e-12, -25e-12], 1.2)
    values = [float(word) for word in source[4:-1].split()]
    times, levels = numpy.array(values[0::2]), numpy.array(values[1::2])
    edges = measure.crossings(times, levels, 0.6, "rise")
    assert edges == pytest.approx([5e-9, 15.025e-9, 24.975e-9], abs=1e-15)
    assert numpy.all(numpy.diff(times) >= 0)
