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
    assert figures["coldstart_us"] == max(figures[f"coldstart_m{ratio}_us"] for ratio in timing.RATIOS)
    assert figures["relock_us"] == max(figures[f"relock_m{ratio}_us"] for ratio in timing.RATIOS)


def test_missing_or_broken_parameter_set_fails(tmp_path):
    with pytest.raises(events.ParameterError):
        timing.timing(tmp_path / "none.json")
    broken = json.loads(DESIGN.read_text())
    del broken["wake_s"]
    path = tmp_path / "broken.json"
    path.write_text(json.dumps(broken))
    with pytest.raises(events.ParameterError, match="wake_s"):
        timing.timing(path)
