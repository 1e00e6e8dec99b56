import math
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402
from sporlsim import fitted  # noqa: E402


# CALIBRATION
def test_band_nearest_the_target_wins_in_either_order():
    found = {3: 2.9e9, 4: 3.25e9, 5: 3.6e9}
    assert loop.pick_band(found, 3.2e9) == 4
    assert loop.pick_band(dict(reversed(list(found.items()))), 3.2e9) == 4
    assert loop.pick_band({1: 3.0e9, 2: 3.4e9}, 3.2e9) == 1
    assert loop.pick_band({2: 3.4e9, 1: 3.0e9}, 3.2e9) == 1


def test_lock_vd_of_a_straight_line():
    # 3.0, 3.2 and 3.4 GHz at -0.3, 0 and +0.3 V: 3.3 GHz lies at +0.15 V
    assert loop.lock_vd(3.0e9, 3.2e9, 3.4e9, 3.3e9) == pytest.approx(0.15)
    assert loop.lock_vd(3.0e9, 3.2e9, 3.4e9, 3.1e9) == pytest.approx(-0.15)


def test_lock_vd_of_a_bent_curve_picks_the_near_root():
    low, mid, high = 3.0e9, 3.25e9, 3.4e9
    vd = loop.lock_vd(low, mid, high, 3.3e9)
    a = (high + low - 2 * mid) / (2 * 0.3 ** 2)
    b = (high - low) / 0.6
    assert a * vd * vd + b * vd + mid == pytest.approx(3.3e9)
    assert abs(vd) < 0.3


def test_lock_vd_out_of_reach_is_none():
    assert loop.lock_vd(3.0e9, 3.2e9, 3.0e9, 3.5e9) is None


def test_trim_law_has_its_measured_ends_and_middle():
    assert loop.trim_current(16) == pytest.approx(46.98e-6)
    assert loop.trim_current(0) == pytest.approx(23.5e-6, rel=0.02)
    assert loop.trim_current(31) == pytest.approx(88.0e-6, rel=0.02)
    currents = [loop.trim_current(code) for code in range(32)]
    assert all(low < high for low, high in zip(currents, currents[1:]))


def test_trim_code_picks_the_nearest_current_and_clips():
    assert loop.trim_code(47e-6) == 16
    assert loop.trim_code(loop.trim_current(10) * 1.01) == 10
    assert loop.trim_code(loop.trim_current(23) * 0.99) == 23
    assert loop.trim_code(1e-3) == 31
    assert loop.trim_code(1e-9) == 0
    with pytest.raises(ValueError):
        loop.trim_code(-1e-6)
    with pytest.raises(ValueError):
        loop.trim_current(32)


# TIMING OF THE RUNS
def test_reference_starts_one_step_before_the_first_fb_edge():
    first_fb = loop.RELEASE + 10.3e-9
    assert loop.reference_delay(first_fb, 1e-9) == pytest.approx(first_fb - 1e-9)
    assert loop.reference_delay(first_fb, -0.2e-9) == pytest.approx(first_fb + 0.2e-9)


def test_reference_must_start_after_the_release():
    with pytest.raises(loop.LoopError):
        loop.reference_delay(loop.RELEASE + 0.5e-9, 1e-9)


# FITTED OSCILLATOR
def test_fit_returns_the_quadratic_through_three_points():
    coefficients = fitted.fit([(-0.3, 2.9e9), (0.0, 3.2e9), (0.3, 3.45e9)])
    c0, c1, c2 = coefficients
    for vd, frequency in [(-0.3, 2.9e9), (0.0, 3.2e9), (0.3, 3.45e9)]:
        assert c0 + c1 * vd + c2 * vd * vd == pytest.approx(frequency)


def test_fit_needs_three_distinct_points():
    with pytest.raises(ValueError):
        fitted.fit([(0.0, 3.2e9), (0.0, 3.2e9), (0.3, 3.4e9)])


def test_initial_phase_puts_the_first_rising_crossing_at_the_edge():
    frequency = 100e6
    x0, y0 = fitted.initial_phase(26e-9, frequency)
    time = numpy.linspace(0, 40e-9, 40001)
    theta = math.atan2(y0, x0) + 2 * math.pi * frequency * (time - fitted.HOLD)
    rising = time[1:][(numpy.sin(theta[1:]) > 0) & (numpy.sin(theta[:-1]) <= 0)]
    assert rising[rising > 20e-9][0] == pytest.approx(26e-9, abs=2e-12)


# SETTLING AND CHECK FIGURES
def waves_for(offsets, vdd=1.2, step=1e-12):
    """ref and fb square waves whose rising edges lie offsets apart, cycle by cycle."""
    count = len(offsets)
    time = numpy.arange(0, (count + 3) * loop.PERIOD, step)
    ref_edges = loop.RELEASE + 2e-9 + loop.PERIOD * numpy.arange(count)
    fb_edges = ref_edges + numpy.asarray(offsets)

    def square(edges):
        wave = numpy.zeros_like(time)
        for edge in edges:
            wave[(time >= edge) & (time < edge + loop.PERIOD / 2)] = vdd
        return wave

    flat = numpy.zeros_like(time)
    return time, {"ref": square(ref_edges), "fb": square(fb_edges), "vcp": flat + 1.25,
                  "vcn": flat + 1.15, "c1p": flat, "c1n": flat, "i25": flat, "i12": flat}


def test_settling_reads_a_lagging_offset_as_positive_and_locked():
    offsets = list(numpy.linspace(1e-9, 10e-12, 20)) + [10e-12] * 40
    time, waves = waves_for(offsets)
    figures = loop.settling_figures(time, waves, 1.2)
    assert figures["locked"]
    assert figures["settled"] == pytest.approx(10e-12, abs=2e-12)
    assert figures["first"] == pytest.approx(1e-9, abs=2e-12)
    assert figures["vd"] == pytest.approx(0.1)


def test_settling_with_a_late_excursion_is_not_locked():
    offsets = [5e-12] * 60
    offsets[-10] = 120e-12
    time, waves = waves_for(offsets)
    assert not loop.settling_figures(time, waves, 1.2)["locked"]


def test_too_few_cycles_fail():
    time, waves = waves_for([0.0] * 10)
    with pytest.raises(loop.LoopError):
        loop.settling_figures(time, waves, 1.2)


# INTEGRATION FALLBACK
def test_gear_deck_changes_method_and_step_only():
    deck = "* loop\n" + loop.OPTIONS + "\n.control\ntran 1p 2.600000e-08 0 1.000e-11\n.endc\n"
    gear = loop.as_gear(deck)
    assert loop.GEAR_OPTIONS in gear and loop.OPTIONS not in gear
    assert "tran 1p 2.600000e-08 0 5.000e-12" in gear
    assert gear.replace(loop.GEAR_OPTIONS, loop.OPTIONS).replace("5.000e-12", "1.000e-11") == deck


def test_gear_deck_without_options_fails():
    with pytest.raises(loop.LoopError):
        loop.as_gear("* loop\n.control\ntran 1p 1e-8 0 1e-11\n.endc\n")
    with pytest.raises(loop.LoopError):
        loop.as_gear("* loop\n" + loop.OPTIONS + "\n.control\nop\n.endc\n")
