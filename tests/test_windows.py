import math
import pathlib
import re
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

from sporlsim import measure, windows  # noqa: E402


def evaluate(expression, time):
    """Value of a B-source expression of time, as ngspice reads it."""
    text = expression.removeprefix("V = ")
    text = re.sub(r"(\d)p\b", r"\1e-12", text)
    return eval(text, {"tanh": math.tanh, "time": time})


def test_level_holds_each_value_through_its_window():
    values = [-0.4, 0.0, 0.3]
    expression = windows.level(values)
    for index, value in enumerate(values):
        start, stop = windows.span(index)
        assert evaluate(expression, 0.5 * (start + stop)) == pytest.approx(value, abs=1e-9)


def test_level_scales_and_skips_unchanged_windows():
    expression = windows.level([1, 1, 0], 1.2)
    assert expression.count("tanh") == 1
    assert evaluate(expression, windows.span(0)[1] - 1e-12) == pytest.approx(1.2)
    assert evaluate(expression, windows.span(2)[1]) == pytest.approx(0.0, abs=1e-9)


def test_level_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        windows.level([])


def test_offset_is_on_only_after_its_delay_in_a_set_window():
    delay = windows.SETTLE / 3
    expression = windows.offset([0, 1, 0], 0.05, delay)
    start = windows.START + windows.WINDOW
    assert evaluate(expression, start + 0.1 * delay) == pytest.approx(0.0, abs=1e-6)
    assert evaluate(expression, 0.5 * sum(windows.span(1))) == pytest.approx(0.05, abs=1e-9)
    assert evaluate(expression, 0.5 * sum(windows.span(2))) == pytest.approx(0.0, abs=1e-9)
    assert evaluate(expression, 0.5 * sum(windows.span(0))) == pytest.approx(0.0, abs=1e-9)


def test_span_skips_the_settling_time_after_the_first_window():
    assert windows.span(0) == (windows.START, windows.START + windows.WINDOW)
    start, stop = windows.span(2)
    assert start == pytest.approx(windows.START + 2 * windows.WINDOW + windows.SETTLE)
    assert stop == pytest.approx(windows.START + 3 * windows.WINDOW)


def test_frequencies_read_each_window_of_a_known_signal():
    time = numpy.arange(0.0, windows.stop_time(3), 2e-12)
    rates = [2.0e9, 3.0e9, 2.5e9]
    phase = numpy.zeros_like(time)
    for index, rate in enumerate(rates):
        start = windows.START + index * windows.WINDOW if index else 0.0
        phase += numpy.where(time >= start, rate - (rates[index - 1] if index else 0.0), 0.0) * (time - start).clip(0)
    plus = numpy.sin(2 * numpy.pi * phase)
    found = windows.frequencies(time, plus, -plus, 3)
    assert found == pytest.approx(rates, rel=1e-4)


def test_frequencies_fail_when_the_run_stops_short():
    time = numpy.arange(0.0, windows.START + windows.WINDOW, 2e-12)
    plus = numpy.sin(2 * numpy.pi * 2e9 * time)
    with pytest.raises(measure.MeasureError):
        windows.frequencies(time, plus, -plus, 2)


def test_frequencies_fail_on_a_window_with_no_edges():
    time = numpy.arange(0.0, windows.stop_time(2), 2e-12)
    plus = numpy.where(time < windows.START + windows.WINDOW, numpy.sin(2 * numpy.pi * 2e9 * time), 0.3)
    with pytest.raises(measure.MeasureError):
        windows.frequencies(time, plus, -plus, 2)
