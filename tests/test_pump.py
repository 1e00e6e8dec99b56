import math
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import pump  # noqa: E402
from sporlsim import charge, measure  # noqa: E402


def curve(code=4, settling=0.0, centre=0.2e-15):
    return {"trim": code, "icp_a": 47e-6, "zero_s": -2.5e-12, "charge_centre_c": centre,
            "settling_c": centre + settling, "slopes": {5e-12: 1.04, -5e-12: 0.97, -300e-12: 1.01}}


def test_curve_lines_name_each_slope_by_code_and_signed_offset():
    lines = dict(line.split(" = ") for line in pump.curve_lines(curve(27)))
    assert lines["charge_slope_code27_p5"] == "1.0400"
    assert lines["charge_slope_code27_m5"] == "0.9700"
    assert lines["charge_slope_code27_m300"] == "1.0100"
    assert lines["charge_icp_code27_ua"] == "47.0000" and lines["charge_zero_code27_ps"] == "-2.500"


def test_settling_is_the_change_at_the_centre_over_the_charge_of_the_nearest_point():
    # 0.01 fC against 47 uA for 5 ps
    assert pump.settling_pct(curve(settling=0.01e-15)) == pytest.approx(100 * 0.01e-15 / (47e-6 * 5e-12))
    assert pump.settling_pct(curve(settling=-0.01e-15)) == pytest.approx(pump.settling_pct(curve(settling=0.01e-15)))
    assert pump.settling_pct(curve()) == 0.0


def lock_run(amplitude, offset_p, offset_n):
    stop = charge.cycle_start(charge.SETTLE_CYCLES + 3)
    time = numpy.linspace(0.0, stop, 200001)
    vd = 0.031 + amplitude * numpy.sin(2 * math.pi * time / charge.PERIOD)
    vcp, vcn = 1.5 + vd / 2, 1.5 - vd / 2
    return {"time": time, "waves": {"vcp": vcp, "vcn": vcn, "dmp": vcp + offset_p, "dmn": vcn + offset_n}}


def test_lock_figures_read_the_ripple_and_each_buffer_on_its_own_line():
    found = pump.lock_figures(lock_run(20e-6, -0.2e-3, 0.1e-3), 1.05e9)
    assert found["ripple"] == pytest.approx(20e-6, rel=1e-3)
    assert found["spur"] == pytest.approx(20 * math.log10(1.05e9 * 20e-6 / 100e6 / 2), abs=0.01)
    assert found["dmp"] == pytest.approx(-0.2e-3) and found["dmn"] == pytest.approx(0.1e-3)


def test_lock_figures_need_a_settled_cycle_before_the_centre(monkeypatch):
    monkeypatch.setattr(charge, "SETTLE_CYCLES", 0)
    with pytest.raises(pump.PumpError):
        pump.lock_figures(lock_run(20e-6, 0.0, 0.0), 1.05e9)


def test_lock_figures_refuse_a_ripple_that_is_not_there():
    with pytest.raises(measure.MeasureError):
        pump.lock_figures(lock_run(0.0, 0.0, 0.0), 1.05e9)


class Context:
    def __init__(self, folder):
        self.folder = folder
        self.header = folder / "header.spice"
        self.netlist = folder / "cells.spice"
        self.header.write_text("* tt\n")
        self.netlist.write_text(".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n")

    def params(self):
        return {"vdd": 1.2, "vdd25": 2.5, "temp": 27.0}


def test_icp_deck_steps_every_code_with_the_measured_reference(tmp_path):
    standing = {"icp_ref": 19.99e-6, "ib_ugbp": 25e-6, "ib_ugbn": 25e-6, "ib_cmfb": 25e-6, "vcm": 1.4975,
                "vcmp": 1.65, "vcmn": 1.35}
    text = pump.icp_deck(Context(tmp_path), standing, 1.4975)
    assert "Iicp_ref vdd25 icp_ref 1.999000e-05" in text
    assert text.count("\nop\n") == 32
    assert 'echo "icp_code31_ua = $&icp"' in text
    # code 22 is 10110 from trim4 to trim0
    block = text[text.index('echo "icp_code21_ua'):text.index('echo "icp_code22_ua')]
    assert [f"alter vtrim{bit} = {level}" in block for bit, level in
            enumerate((0.0, 1.2, 1.2, 0.0, 1.2))] == [True] * 5


def test_icp_table_needs_every_code(tmp_path, monkeypatch):
    printed = {f"icp_code{code}_ua": 20.0 + code for code in range(32)}
    monkeypatch.setattr(pump.ngspice, "run", lambda deck, folder, name: (dict(printed), ""))
    standing = {"icp_ref": 20e-6, "ib_ugbp": 25e-6, "ib_ugbn": 25e-6, "ib_cmfb": 25e-6, "vcm": 1.5,
                "vcmp": 1.65, "vcmn": 1.35}
    assert pump.icp_table(Context(tmp_path), standing)["icp_code16_ua"] == 36.0
    del printed["icp_code7_ua"]
    with pytest.raises(pump.PumpError, match="icp_code7_ua"):
        pump.icp_table(Context(tmp_path), standing)
