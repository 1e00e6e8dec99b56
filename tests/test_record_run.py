import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import record_run  # noqa: E402


def test_figures_keeps_the_name_number_lines_in_order(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("fit: ring bands 12.0 s of CPU\nband = 5\nkvco_mhz_v = 812.4\n# a note = 3\n"
                   "locked = 1\nstep_error_pct = nan\n")
    assert record_run.figures(log) == ["band = 5", "kvco_mhz_v = 812.4", "locked = 1",
                                       "step_error_pct = nan"]


def test_a_missing_or_empty_log_is_an_error(tmp_path):
    with pytest.raises(SystemExit, match="no log"):
        record_run.figures(tmp_path / "command.log")
    (tmp_path / "command.log").write_text("loop: the model's fit failed\n")
    with pytest.raises(SystemExit, match="holds no figure"):
        record_run.figures(tmp_path / "command.log")
