import pathlib
import sys
import tomllib

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import crossings  # noqa: E402

LOCKED = {
    "tt": {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27, "params": {"vdd25": 2.5}},
    "slow": {"name": "slow", "process": "ss", "vdd": 1.14, "temp": 125, "res": "wcs", "cap": "wcs",
             "hbt": "wcs", "params": {"vdd25": 2.375}},
    "fast": {"name": "fast", "process": "ff", "vdd": 1.26, "temp": -40, "res": "bcs", "cap": "bcs",
             "hbt": "bcs", "params": {"vdd25": 2.625}},
}


def by_name(corners):
    return {corner["name"]: corner for corner in corners}


def test_crossings_swap_temperature_rails_and_passives():
    found = by_name(crossings.crossings(LOCKED))
    assert found["slow_cold"] | {"name": "slow"} == LOCKED["slow"] | {"temp": -40}
    hot = found["fast_hot_low"]
    assert (hot["process"], hot["hbt"], hot["temp"], hot["vdd"], hot["params"]) == ("ff", "bcs", 125, 1.14,
                                                                                   {"vdd25": 2.375})
    passives = found["fast_slow_passives"]
    assert (passives["process"], passives["hbt"], passives["res"], passives["cap"]) == ("ff", "bcs", "wcs", "wcs")
    passives = found["slow_fast_passives"]
    assert (passives["process"], passives["hbt"], passives["res"], passives["cap"]) == ("ss", "wcs", "bcs", "bcs")


def test_crossings_leave_the_locked_corners_alone():
    crossings.crossings(LOCKED)
    assert LOCKED["slow"]["temp"] == 125 and LOCKED["fast"]["vdd"] == 1.26


def test_crossings_need_both_extremes():
    with pytest.raises(crossings.CrossingError):
        crossings.crossings({"tt": LOCKED["tt"], "slow": LOCKED["slow"]})


def test_configuration_reads_back_with_the_project_rows_of_its_benches():
    limits = {"kind": "models", "kit": "ihp-sg13g2", "models": {"no_liberty": "a \"quoted\" reason"}}
    project = {"library": {"cells": ["pfd", "ring"], "schematic": "analog/{cell}.spice"},
               "spice": {"init": ["set num_threads=1"]},
               "bench": [{"name": "ring_band", "deck": "benches/ring_band.sp"},
                         {"name": "osc", "command": "python3 benches/osc.py"}],
               "spec": [{"name": "pfd_lkd_lag", "figure": "pfd.lkd_lag_window", "min": 1},
                        {"name": "vd_lock", "figure": "osc.vd_lock_max", "max": 0.3}]}
    text, benches = crossings.configuration(limits, project, crossings.crossings(LOCKED))
    table = tomllib.loads(text)
    assert table["models"]["no_liberty"] == "a \"quoted\" reason"
    assert [corner["name"] for corner in table["corner"]] == ["slow_cold", "fast_hot_low",
                                                              "fast_slow_passives", "slow_fast_passives"]
    assert benches["ring_band"] == "ring" and benches["pfd"] == "pfd" and len(benches) == len(crossings.DECKS)
    assert [row["name"] for row in table["spec"]] == ["pfd_lkd_lag"]
    assert {bench["deck"] for bench in table["bench"]} == {f"benches/{deck}" for deck in crossings.DECKS.values()}


def test_verdicts_and_failure_come_from_signoff_output():
    output = ("pfd slow_cold: reset_pulse_ps=329.2, lkd_lag_window=1\n"
              "row pfd_lkd_lag, met on the schematic: 1 (at least 1) at slow_cold\n"
              "Not a sign-off.\n")
    assert crossings.verdicts(output) == ["pfd_lkd_lag, met on the schematic: 1 (at least 1) at slow_cold"]
    broken = {"code": 1, "output": "cp slow_cold: the measure i16 found nothing | see run.log\nNot a sign-off.\n"}
    assert crossings.failure(broken) == "the measure i16 found nothing / see run.log"
    assert crossings.failure({"code": 127, "output": ""}) == "exit 127"


def test_log_figures_keep_the_last_value_and_skip_other_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 27\nfosc = 1e9\ntper = 2e-9 targ= 3e-9 trig= 1e-9\nfosc = 2e9\n")
    assert crossings.log_figures(log) == {"fosc": 2e9, "tper": 2e-9}
    assert crossings.log_figures(tmp_path / "none.log") == {}
