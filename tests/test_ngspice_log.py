import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

from sporlsim import ngspice  # noqa: E402

# The end of the check run's log at slow (2026-12-21): the operating point needed gmin stepping,
# and Newton's report of a failed step comes out at the first stop of the transient.
CHECK_AT_SLOW = """Warning: singular matrix:  check node q.xdut.xdiv2a.xref.qnpn13g2#base

Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
10: condition met: stop  when v(fb) > 0.57
doAnalyses: Too many iterations without convergence

tran simulation interrupted
11: condition met: stop  when time > 1.15615e-07
doAnalyses: pause requested

simulation interrupted
fb_stop_s = 1.4615E-08
"""

CLEAN_STOP = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
10: condition met: stop  when v(fb) > 0.63
doAnalyses: pause requested

tran simulation interrupted
fb_stop_s = 1.4523E-08
"""


def test_a_log_with_newtons_report_of_no_convergence_fails():
    with pytest.raises(ngspice.SimulationError, match="Too many iterations without convergence"):
        ngspice.check_log(CHECK_AT_SLOW, "check.log")
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_log("doAnalyses: too many iterations without convergence\n", "op.log")


def test_stops_and_gmin_stepping_alone_pass():
    ngspice.check_log(CLEAN_STOP, "check.log")


def test_a_run_that_logs_it_fails(tmp_path):
    deck = ("* a run that prints the report\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n"
            "echo \"doAnalyses: Too many iterations without convergence\"\necho \"x = 1\"\n.endc\n.end\n")
    with pytest.raises(ngspice.SimulationError, match="without convergence"):
        ngspice.run(deck, tmp_path, name="report")
    figures = ngspice.run(deck.replace("echo \"doAnalyses: Too many iterations without convergence\"\n", ""),
                          tmp_path, name="clean")[0]
    assert figures == {"x": 1.0}


def test_spiceinit_is_written_whole_and_left_alone_when_current(tmp_path):
    from sporlsim import kit
    path = tmp_path / ".spiceinit"
    ngspice.write_spiceinit(tmp_path)
    assert path.read_text() == kit.spiceinit()
    stamp = path.stat().st_mtime_ns
    ngspice.write_spiceinit(tmp_path)
    assert path.stat().st_mtime_ns == stamp
    path.write_text("stale\n")
    ngspice.write_spiceinit(tmp_path)
    assert path.read_text() == kit.spiceinit()
    assert sorted(item.name for item in tmp_path.iterdir()) == [".spiceinit"]
