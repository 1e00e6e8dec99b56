import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import events  # noqa: E402
import timing  # noqa: E402

DESIGN = ROOT / "tests" / "cases" / "params_design.json"

# release after 1 us of bias, four 37-cycle trials, 417 cycles of Kvco counts, the trim scan and
# 15 cycles of preset, then at least 32 cycles to the lock flag
RELEASE_US = (100 + 4 * 37 + 417 + 1 + 15) * 0.01
WAKE_US = 0.45


def test_design_point_timing_has_its_fixed_parts(tmp_path, monkeypatch):
    monkeypatch.setattr(timing.logic_run, "BUILD", timing.logic_run.BUILD)
    figures = timing.timing(DESIGN, tmp_path / "timing")
    assert (tmp_path / "timing" / "timing_params_design.json").is_file()
    for ratio in timing.RATIOS:
        assert RELEASE_US + 0.32 < figures[f"coldstart_m{ratio}_us"] < 10
        assert WAKE_US + 0.32 < figures[f"relock_m{ratio}_us"] < 2
    for kind in timing.KINDS:
        assert figures[f"{kind}_us"] == max(figures[f"{kind}_m{ratio}_us"] for ratio in timing.RATIOS)
    for ratio in timing.RATIOS:
        later = max(figures[f"coldstart_phase_m{ratio}_us"], figures[f"coldstart_flag_m{ratio}_us"])
        assert figures[f"coldstart_m{ratio}_us"] == pytest.approx(later, abs=2e-6)
        assert WAKE_US < figures[f"relock_flag_m{ratio}_us"] < 2


def test_missing_or_broken_parameter_set_fails(tmp_path):
    with pytest.raises(events.ParameterError):
        timing.timing(tmp_path / "none.json")
    broken = json.loads(DESIGN.read_text())
    del broken["wake_s"]
    path = tmp_path / "broken.json"
    path.write_text(json.dumps(broken))
    with pytest.raises(events.ParameterError, match="wake_s"):
        timing.timing(path)


# TIME TO PHASE AND TO THE FLAG
def errors_from(values, start=0.0):
    return [(start + index * 10e-9, value) for index, value in enumerate(values)]


def test_relock_reads_the_phase_when_the_flag_comes_later():
    # 20 cycles outside 50 ps, then 40 inside: the phase is in at the 21st edge, 200 ns in
    errors = errors_from([1e-9] * 20 + [10e-12] * 40, start=1e-6)
    phase, flag = timing.lock_times(errors, 1_500_000, 1_000_000)
    assert (phase, flag) == (200_000, 500_000)


def test_relock_reads_the_phase_when_the_flag_comes_first():
    errors = errors_from([-1e-9] * 30 + [-49e-12] * 40, start=1e-6)
    phase, flag = timing.lock_times(errors, 1_100_000, 1_000_000)
    assert (phase, flag) == (300_000, 100_000)


def test_the_last_run_inside_the_band_counts():
    errors = errors_from([0.0] * 40 + [60e-12] + [0.0] * 32)
    assert timing.lock_times(errors, 0, 0)[0] == 410_000


@pytest.mark.parametrize("values", [[0.0] * 31, [0.0] * 40 + [-51e-12], []])
def test_a_phase_that_never_stays_within_50_ps_fails(values):
    with pytest.raises(timing.TimingError):
        timing.lock_times(errors_from(values), 0, 0)


def test_a_phase_or_flag_before_the_start_fails():
    errors = errors_from([0.0] * 40)
    with pytest.raises(timing.TimingError):
        timing.lock_times(errors, 500_000, 100_000)
    with pytest.raises(timing.TimingError):
        timing.lock_times(errors_from([0.0] * 40, start=1e-6), 500_000, 1_000_000)
