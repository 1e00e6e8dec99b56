import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

from sporlsim import bench, kit  # noqa: E402

SCRATCH = {"SIGNOFF_VDD": "1.14", "SIGNOFF_TEMP": "-40", "SIGNOFF_VDD25": "2.375",
           "SIGNOFF_PROCESS": "ss", "SIGNOFF_CORNER": "slow_cold"}


def test_conditions_come_from_signoff_whatever_the_corner_is_called():
    assert bench.environment_conditions(SCRATCH) == {"vdd": 1.14, "temp": -40.0, "vdd25": 2.375}


@pytest.mark.parametrize("missing", ["SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VDD25"])
def test_a_missing_condition_fails(missing):
    environ = {key: value for key, value in SCRATCH.items() if key != missing}
    with pytest.raises(kit.KitError, match=missing):
        bench.environment_conditions(environ)


def test_a_garbled_condition_fails():
    with pytest.raises(kit.KitError):
        bench.environment_conditions(SCRATCH | {"SIGNOFF_VDD25": "2.5V"})


def test_signoff_context_runs_at_a_corner_the_limits_do_not_name(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".temp -40\n")
    netlist.write_text(".subckt ring a b\n.ends ring\n")
    for key, value in SCRATCH.items():
        monkeypatch.setenv(key, value)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ctx = bench.context("osc", "tt")
    assert ctx.corner == "slow_cold" and ctx.signoff
    assert ctx.params() == {"vdd": 1.14, "temp": -40.0, "vdd25": 2.375}


def test_a_local_run_takes_the_locked_corner_by_name():
    assert bench.table_conditions("slow") == {"vdd": 1.14, "temp": 125.0, "vdd25": 2.375}
    with pytest.raises(kit.KitError):
        bench.table_conditions("nokit")


def test_passive_corners_come_from_the_header():
    header = (".lib /kit/models/cornerMOSlv.lib mos_ff\n.lib /kit/models/cornerRES.lib res_wcs\n"
              ".lib /kit/models/cornerCAP.lib cap_bcs\n.lib /kit/models/cornerHBT.lib hbt_wcs\n")
    assert kit.passive_corners(header) == {"res": "wcs", "cap": "bcs"}
    assert kit.passive_corners(".temp 27\n") == {"res": "typ", "cap": "typ"}
