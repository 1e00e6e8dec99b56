import copy
import math
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import events  # noqa: E402
import preset_count  # noqa: E402

DESIGN = ROOT / "tests" / "cases" / "params_design.json"
WINDOW = preset_count.KVCO_WINDOW * preset_count.PERIOD


def linear_set(step_tau, settle_s=1e-9):
    """A ring linear in vd at 1 GHz/V, and a step to +-dV with time constant step_tau."""
    params = copy.deepcopy(events.load(DESIGN))
    params["ring"]["f_hz"] = [[3.2e9 + 1e9 * vd for vd in params["ring"]["vd_v"]] for _ in range(8)]
    params["ring_vcm_hz_v"] = 0.0
    delta = params["preset"]["delta_v"]
    params["preset"].update(settle_s=settle_s, step_s=step_tau * math.log(delta / 1e-3))
    return params


def expected(step_tau, wait):
    start = (wait + 1) * preset_count.PERIOD
    return step_tau / WINDOW * math.exp(-start / step_tau) * (1 - math.exp(-WINDOW / step_tau))


# EVENT MODEL
@pytest.mark.parametrize("wait", [20, 50])
def test_shortfall_of_an_exponential_step(wait):
    found = preset_count.shortfall(linear_set(100e-9), 4, wait)
    assert found == pytest.approx(expected(100e-9, wait), rel=2e-3)


def test_a_slower_step_reads_lower_and_a_longer_wait_recovers():
    slow = preset_count.shortfall(linear_set(120e-9), 4, 50)
    fast = preset_count.shortfall(linear_set(60e-9), 4, 50)
    assert slow > 10 * fast > 0
    assert preset_count.shortfall(linear_set(120e-9), 4, 70) < slow / 4


def test_settled_counts_are_the_window_at_each_level():
    params = linear_set(100e-9)
    plus, minus = preset_count.settled_counts(params, 2)
    delta = params["preset"]["delta_v"]
    assert plus == pytest.approx((3.2e9 + 1e9 * delta) * WINDOW / 4)
    assert minus == pytest.approx((3.2e9 - 1e9 * delta) * WINDOW / 4)


def test_a_wait_below_one_cycle_is_refused():
    with pytest.raises(preset_count.PresetCountError):
        preset_count.sequence(0)


# PRESET DECK WAVEFORM
def step_wave(tau, stop, target=0.3, step_at=500e-9):
    time = numpy.linspace(0.0, stop, 200001)
    vd = numpy.where(time < step_at, 0.0, target * (1 - numpy.exp(-(time - step_at) / tau)))
    return time, vd


def test_waveform_shortfall_of_an_exponential_step():
    time, vd = step_wave(100e-9, 3e-6)
    found = preset_count.waveform_shortfall(time, vd, 0.3, 500e-9, 50)
    assert found == pytest.approx(expected(100e-9, 50), rel=1e-3)


def test_waveform_cut_before_the_window_ends_takes_its_tail():
    time, vd = step_wave(100e-9, 1.5e-6)
    found = preset_count.waveform_shortfall(time, vd, 0.3, 500e-9, 50)
    assert found == pytest.approx(expected(100e-9, 50), rel=1e-2)


def test_bad_waveforms_fail(tmp_path):
    time, vd = step_wave(100e-9, 1.5e-6)
    with pytest.raises(preset_count.PresetCountError):
        preset_count.waveform_shortfall(time[::-1], vd, 0.3, 500e-9, 50)
    with pytest.raises(preset_count.PresetCountError):
        preset_count.waveform_shortfall(time[:100], vd[:100], 0.3, 500e-9, 50)
    with pytest.raises(preset_count.PresetCountError):
        preset_count.read_preset_wave(tmp_path / "none.txt")
    garbled = tmp_path / "preset.txt"
    garbled.write_text("0 0.1 0\n1e-9 0.2 1e-9\n")
    with pytest.raises(preset_count.PresetCountError):
        preset_count.read_preset_wave(garbled)
    garbled.write_text("0 0.1 0 2.0 0 0.3\n1e-9 x 1e-9 2.0 1e-9 0.3\n")
    with pytest.raises(preset_count.PresetCountError):
        preset_count.read_preset_wave(garbled)
