import math
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

from sporlsim import measure, ngspice  # noqa: E402


def sine(frequency, phase=0.0, stop=20e-9, points=20001):
    time = numpy.linspace(0.0, stop, points)
    return time, numpy.sin(2 * math.pi * frequency * time + phase)


# CROSSINGS
def test_rising_crossings_of_a_sine_fall_on_whole_periods():
    time, value = sine(1e9, phase=-math.pi / 2)
    edges = measure.crossings(time, value, 0.0, "rise")
    assert edges[:3] == pytest.approx([0.25e-9, 1.25e-9, 2.25e-9], abs=1e-13)


def test_falling_crossings_are_half_a_period_later():
    time, value = sine(1e9, phase=-math.pi / 2)
    rise = measure.crossings(time, value, 0.0, "rise")
    fall = measure.crossings(time, value, 0.0, "fall")
    assert fall[0] == pytest.approx(0.75e-9, abs=1e-13)
    assert fall[0] - rise[0] == pytest.approx(0.5e-9, abs=1e-13)


def test_level_moves_the_crossing_the_right_way():
    time = numpy.array([0.0, 1.0])
    value = numpy.array([0.0, 1.0])
    assert measure.crossings(time, value, 0.25, "rise")[0] == pytest.approx(0.25)
    assert measure.crossings(time, -value, -0.25, "fall")[0] == pytest.approx(0.25)


def test_unknown_edge_fails():
    time, value = sine(1e9)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, value, 0.0, "up")


# FREQUENCY
def test_frequency_of_a_known_sine():
    time, value = sine(3.2e9, stop=10e-9, points=100001)
    assert measure.frequency(time, value, 0.0) == pytest.approx(3.2e9, rel=1e-5)


def test_frequency_catches_a_factor_of_two():
    time, value = sine(1.6e9, stop=10e-9, points=100001)
    assert measure.frequency(time, value, 0.0) == pytest.approx(1.6e9, rel=1e-5)


def test_differential_frequency_uses_plus_minus_minus():
    time, plus = sine(2e9, stop=10e-9, points=100001)
    assert measure.differential(time, plus, -plus) == pytest.approx(2e9, rel=1e-5)


def test_frequency_needs_two_periods_after_start():
    time, value = sine(1e9, stop=3e-9)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, value, 0.0, start=2.5e-9)


def test_a_flat_signal_has_no_frequency():
    time = numpy.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, numpy.ones(100), 0.0)


def test_garbled_waveforms_fail():
    time, value = sine(1e9)
    value[10] = numpy.nan
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, value, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time[::-1], value, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time[:5], value, 0.0)


# EDGE OFFSETS
def test_a_lagging_feedback_gives_a_positive_offset():
    reference = numpy.array([10e-9, 20e-9, 30e-9])
    assert measure.edge_offsets(reference, reference + 1e-9) == pytest.approx([1e-9] * 3)


def test_a_leading_feedback_gives_a_negative_offset():
    reference = numpy.array([10e-9, 20e-9, 30e-9])
    assert measure.edge_offsets(reference, reference - 2e-9) == pytest.approx([-2e-9] * 3)


def test_offsets_pair_each_reference_with_the_nearest_feedback_edge():
    reference = numpy.array([10e-9, 20e-9])
    feedback = numpy.array([5e-9, 10.3e-9, 19.6e-9, 26e-9])
    assert measure.edge_offsets(reference, feedback) == pytest.approx([0.3e-9, -0.4e-9])


def test_no_edges_fail():
    with pytest.raises(measure.MeasureError):
        measure.edge_offsets([], [1.0])


# SETTLING AND WORST
def test_settled_holds_only_inside_the_band():
    still = numpy.full(40, 3e-12)
    assert measure.settled(still, 32, 50e-12)
    for index, expected in ((-1, False), (-32, False), (-33, True)):
        moving = still.copy()
        moving[index] = 80e-12
        assert measure.settled(moving, 32, 50e-12) is expected


def test_settled_needs_enough_cycles():
    with pytest.raises(measure.MeasureError):
        measure.settled(numpy.zeros(10), 32, 50e-12)


def test_worst_picks_the_largest_magnitude_in_both_orders():
    assert measure.worst([1.0, -3.0, 2.0]) == -3.0
    assert measure.worst([2.0, -3.0, 1.0][::-1]) == -3.0
    assert measure.worst([4.0, 3.0]) == 4.0
    assert measure.worst([3.0, 4.0]) == 4.0


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst([])


# POWER
def test_mean_power_of_a_known_current():
    time = numpy.linspace(0.0, 100e-9, 1001)
    current = numpy.where(time < 50e-9, 1e-3, 3e-3)
    assert measure.mean_power(time, current, 2.5, 50e-9, 100e-9) == pytest.approx(7.5e-3, rel=1e-3)
    assert measure.mean_power(time, current, 2.5, 0.0, 40e-9) == pytest.approx(2.5e-3, rel=1e-3)


def test_power_window_outside_the_run_fails():
    time = numpy.linspace(0.0, 100e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, numpy.ones(11), 1.2, 50e-9, 150e-9)


# NGSPICE OUTPUT
def test_figures_are_read_and_reports_are_not():
    text = "Stack = 0 bytes.\nfosc = 3.2e9\ntper = 1e-9 targ= 2e-9 trig= 1e-9\nx = 2 volts\n"
    assert ngspice.parse_figures(text) == {"fosc": 3.2e9, "tper": 1e-9}


@pytest.mark.parametrize("line", ["bad = failed", "lkd_lead = ", "gain_db = nan", "skew = -inf"])
def test_a_figure_line_without_a_number_fails(line):
    with pytest.raises(ngspice.SimulationError):
        ngspice.parse_figures(f"fosc = 3.2e9\n{line}\n")


FAILED_LOG = ("good                =   1.50000e-09\n"
              "Error: measure  up_on_lag  when(WHEN) : out of interval\n"
              " meas tran up_on_lag when v(up)=0.6 rise=6 failed!\n"
              " meas tran dn_on_lag when v(dn)=0.6 rise=6 failed!\n")


def test_failed_measures_are_named_once_each():
    assert ngspice.failed_measures(FAILED_LOG) == ["up_on_lag", "dn_on_lag"]
    assert ngspice.failed_measures("good = 1.5e-09\n") == []


def test_a_failed_measure_fails_the_figures_and_the_log():
    with pytest.raises(ngspice.SimulationError, match="up_on_lag"):
        ngspice.parse_figures(FAILED_LOG)
    with pytest.raises(ngspice.SimulationError, match="dn_on_lag"):
        ngspice.check_log(FAILED_LOG, "deck.log")


def test_an_ngspice_error_fails_the_run():
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_log("Circuit: x\nError: unknown subckt: xring\n", "deck.log")
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", "deck.log")
    ngspice.check_log("Warning: redefinition of .subckt sg13g2_inv_1, ignored\n", "deck.log")


def test_wrdata_missing_or_garbled_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_wrdata(tmp_path / "none.txt", 1)
    path = tmp_path / "three.txt"
    path.write_text("0 1 0\n1 2 1\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_wrdata(path, 1)
    path.write_text("0 1 0 3\n1 2 1 4\n")
    time, (first, second) = ngspice.read_wrdata(path, 2)
    assert list(time) == [0, 1] and list(first) == [1, 2] and list(second) == [3, 4]


# MODEL AGAINST THE LOOP
def test_trajectory_error_of_a_known_difference():
    modelled = numpy.array([-1000.0, -600.0, -300.0, -100.0, 0.0])
    measured = modelled + numpy.array([0.0, 50.0, -120.0, 20.0, 0.0])
    assert measure.trajectory_error(measured, modelled) == pytest.approx(0.12)


def test_trajectory_error_catches_a_factor_of_two_and_a_sign():
    modelled = numpy.array([1.0, 0.5, 0.25, 0.125])
    assert measure.trajectory_error(2 * modelled, modelled) == pytest.approx(1.0)
    assert measure.trajectory_error(-modelled, modelled) == pytest.approx(2.0)


def test_trajectory_error_takes_the_worst_cycle_in_either_order():
    modelled = numpy.array([1.0, 0.6, 0.3, 0.1])
    early = modelled + numpy.array([0.0, 0.3, 0.0, 0.05])
    late = modelled + numpy.array([0.0, 0.05, 0.0, -0.3])
    assert measure.trajectory_error(early, modelled) == pytest.approx(0.3)
    assert measure.trajectory_error(late, modelled) == pytest.approx(0.3)


@pytest.mark.parametrize("measured, modelled", [
    ([1.0, 0.5], [1.0, 0.5, 0.2]),
    ([1.0], [1.0]),
    ([1.0, float("nan")], [1.0, 0.5]),
    ([1.0, 0.5], [0.0, 0.5]),
    ([[1.0, 0.5]], [[1.0, 0.5]]),
])
def test_garbled_trajectories_fail(measured, modelled):
    with pytest.raises(measure.MeasureError):
        measure.trajectory_error(measured, modelled)
