import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

from sporlsim import charge, measure  # noqa: E402

ICP = 47e-6


class Context:
    def __init__(self, folder):
        self.folder = folder
        self.header = folder / "header.spice"
        self.netlist = folder / "cells.spice"
        self.header.write_text("* tt\n")
        self.netlist.write_text(".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n")
        self.corner = "tt"

    def params(self):
        return {"vdd": 1.2, "vdd25": 2.5, "temp": 27.0}


BIAS = {"icp_ref": 20e-6, "ib_ugbp": 25e-6, "ib_ugbn": 25e-6, "ib_cmfb": 25e-6, "vcm": 1.5, "vcmp": 1.65,
        "vcmn": 1.35}


# A PUMP OF KNOWN CHARGE
def knee(offset, zero=-3e-12, gain=2.0, width=20e-12, icp=ICP):
    """gain times Icp within width of the zero and Icp beyond."""
    error = offset - zero
    return icp * (error + (gain - 1) * max(-width, min(error, width)))


def pulse_waves(offsets, charges, step=1e-12):
    """A differential current that carries each cycle's charge in a 300 ps pulse after its ref
    edge, up on iqp and its negative on iqn, over the deck's own cycle windows."""
    stop = charge.cycle_start(len(offsets))
    time = numpy.arange(0.0, stop + step / 2, step)
    current = numpy.zeros_like(time)
    for cycle, value in enumerate(charges):
        edge = charge.FIRST_EDGE + cycle * charge.PERIOD
        current[(time >= edge) & (time < edge + 300e-12)] = value / 300e-12
    return time, {"iqp": current, "iqn": -current}


# READING
def test_cycle_charges_read_each_window_with_its_sign():
    values = [1e-15, -2e-15, 0.5e-15]
    time, waves = pulse_waves([0.0] * 3, values)
    found = charge.cycle_charges(time, charge.differential(waves), range(3))
    assert found == pytest.approx(values, rel=0.01)


def test_zero_between_the_bracketing_pair_in_either_order():
    offsets = [0.0, -20e-12, 20e-12]
    charges = [knee(offset) for offset in offsets]
    assert charge.zero_between(offsets, charges) == pytest.approx(-3e-12, abs=1e-16)
    assert charge.zero_between(offsets[::-1], charges[::-1]) == pytest.approx(-3e-12, abs=1e-16)
    # straight between the pair, which a knee between them bends away from the true zero
    low, high = knee(-40e-12, zero=-30e-12), knee(0.0, zero=-30e-12)
    straight = -40e-12 - low * 40e-12 / (high - low)
    assert charge.zero_between([-40e-12, 0.0, 40e-12], [low, high, knee(40e-12, zero=-30e-12)]) == \
        pytest.approx(straight, rel=1e-9)
    assert abs(straight + 30e-12) > 1e-12


def test_zero_between_is_none_where_nothing_brackets_it():
    offsets = [0.0, -20e-12, 20e-12]
    assert charge.zero_between(offsets, [knee(offset, zero=-50e-12) for offset in offsets]) is None


@pytest.mark.parametrize("offsets, charges", [
    ([-20e-12, 20e-12], [1e-15, -1e-15]),
    ([-20e-12, -20e-12], [-1e-15, 1e-15]),
    ([-20e-12, 0.0, 20e-12], [-1e-15, float("nan"), 1e-15]),
    ([0.0], [0.0]),
])
def test_a_falling_garbled_or_short_charge_fails(offsets, charges):
    with pytest.raises(measure.MeasureError):
        charge.zero_between(offsets, charges)


def test_slopes_read_twice_icp_near_the_zero_and_icp_far_out():
    centre = -3e-12
    offsets = [centre + step for step in charge.plan(charge.POINTS)]
    found = charge.slopes(centre, knee(centre), offsets, [knee(offset) for offset in offsets], ICP)
    assert found[5e-12] == pytest.approx(2.0) and found[-5e-12] == pytest.approx(2.0)
    assert found[20e-12] == pytest.approx(2.0)
    assert found[100e-12] == pytest.approx(1.2) and found[-300e-12] == pytest.approx(1 + 20 / 300)
    assert len(found) == 8
    with pytest.raises(measure.MeasureError):
        charge.slopes(centre, 0.0, offsets, offsets, 0.0)


def test_plan_puts_the_centre_first_then_each_point_late_and_early():
    assert charge.plan((20e-12, 5e-12)) == [0.0, 5e-12, -5e-12, 20e-12, -20e-12]
    with pytest.raises(charge.ChargeError):
        charge.plan((0.0,))


def test_slope_names():
    assert charge.slope_name(5e-12) == "p5"
    assert charge.slope_name(-300e-12) == "m300"
    assert charge.slope_name(-20.0000001e-12) == "m20"


# SEED
LOG = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd25                                      2.5
xcp.pgate                               1.8098
cmc                                   0.682581
vcp                                    1.51301
xbgr.xq1.t                                   0
xlpf.xrp1.dt                                 0
v25#branch                        -1.23456e-03

 Reference value :  0.00000e+00
"""


def test_seed_keeps_the_free_nodes_and_leaves_the_held_ones():
    found = charge.seed_from(LOG)
    assert found.startswith(".nodeset ")
    assert "v(xcp.pgate)=1.8098" in found and "v(cmc)=0.682581" in found
    for left in ("vdd25", "v(vcp)", ".t)", ".dt)", "#branch"):
        assert left not in found


def test_a_log_without_a_solution_fails():
    with pytest.raises(Exception, match="initial transient solution"):
        charge.seed_from("no table here\n")


# DECKS
def test_deck_starts_the_lines_at_the_lock_point_leaves_the_dummies_and_places_each_fb_edge(tmp_path):
    ctx = Context(tmp_path)
    text = charge.deck(ctx, BIAS, 27, 0.1, [0.0, 5e-12, -5e-12], "out.txt", ".nodeset v(cmc)=0.7")
    assert ".ic v(vcp)=1.550000 v(c1p)=1.550000 v(vcn)=1.450000 v(c1n)=1.450000\n" in text
    assert "Vtrim0 trim0 0 1.2" in text and "Vtrim2 trim2 0 0.0" in text and "Vtrim4 trim4 0 1.2" in text
    assert "Iicp_ref vdd25 icp_ref 2.000000e-05" in text and "Vvcm vcm 0 1.500000" in text
    assert f"{charge.MAX_STEP:.3e}" in text and ".nodeset v(cmc)=0.7" in text
    assert f"Cring_p vcp 0 {charge.RING_LINE_LOAD:g}" in text
    source = charge.fb_source([0.0, 5e-12, -5e-12], 1.2)
    values = [float(word) for word in source[4:-1].split()]
    edges = measure.crossings(numpy.array(values[0::2]), numpy.array(values[1::2]), 0.6, "rise")
    assert edges == pytest.approx([5e-9, 15.005e-9, 24.995e-9], abs=1e-16)
    with pytest.raises(charge.ChargeError):
        charge.deck(ctx, BIAS, 32, 0.1, [0.0], "out.txt")


def test_icp_deck_holds_both_lines_and_dummies_and_closes_up(tmp_path):
    text = charge.icp_deck(Context(tmp_path), BIAS, 4, -0.2)
    for line in ("Vhold_vcp vcp 0 1.400000", "Vhold_dmp dmp 0 1.400000", "Vhold_vcn vcn 0 1.600000",
                 "Vup up_h 0 2.5", "Vdn dn_h 0 0", "let icp = (i(vhold_vcp) - i(vhold_vcn)) / 2"):
        assert line in text


def test_bias_needs_every_output_and_positive_currents(tmp_path, monkeypatch):
    ctx = Context(tmp_path)
    held = {node: 1.0 for node in charge.seed.NODES + charge.seed.LEVELS}
    printed = {**BIAS}
    monkeypatch.setattr(charge.ngspice, "run", lambda deck, folder, name: (dict(printed), ""))
    assert charge.bias(ctx, held)["ib_cmfb"] == pytest.approx(25e-6)
    del printed["vcmn"]
    with pytest.raises(charge.ChargeError, match="vcmn"):
        charge.bias(ctx, held)
    printed.update(vcmn=1.35, icp_ref=-20e-6)
    with pytest.raises(charge.ChargeError):
        charge.bias(ctx, held)


# THE MEASUREMENT WITH A PUMP OF KNOWN CHARGE
class FakeRuns:
    """charge.run and charge.pump_current for a pump whose charge is known, with each run's offsets
    kept."""

    def __init__(self, monkeypatch, curve, settle_error=0.0):
        self.offsets, self.seeds, self.curve = [], [], curve
        monkeypatch.setattr(charge, "run", self.run)
        monkeypatch.setattr(charge, "pump_current", lambda *arguments: ICP)
        self.settle_error = settle_error

    def run(self, ctx, bias_values, trim, vd, offsets, name, nodeset="", max_step=charge.MAX_STEP):
        self.offsets.append(list(offsets))
        self.seeds.append(nodeset)
        charges = [self.curve(offset) for offset in offsets]
        return {"charges": charges, "settling_c": charges[0] + self.settle_error, "time": None, "waves": None,
                "seed": f".nodeset v(run{len(self.offsets)})=1"}


def test_measure_finds_the_zero_and_reads_each_slope_about_it(monkeypatch):
    runs = FakeRuns(monkeypatch, knee)
    found = charge.measure_curve(None, BIAS, 16, 0.0)
    assert found["zero_s"] == pytest.approx(-3e-12, abs=1e-16)
    assert runs.offsets[-1][0] == pytest.approx(found["centre_s"])
    assert runs.offsets[-1][1] - runs.offsets[-1][0] == pytest.approx(5e-12)
    assert found["slopes"][5e-12] == pytest.approx(2.0) and found["slopes"][-300e-12] == pytest.approx(1 + 20 / 300)
    # the first deck starts afresh and each later one from the deck before it
    assert runs.seeds == [""] + [f".nodeset v(run{run})=1" for run in range(1, len(runs.offsets))]


def test_measure_moves_its_search_to_a_distant_zero(monkeypatch):
    runs = FakeRuns(monkeypatch, lambda offset: knee(offset, zero=-70e-12, gain=1.0))
    found = charge.measure_curve(None, BIAS, 16, 0.0, points=(5e-12,))
    assert len(runs.offsets) >= 3
    assert found["zero_s"] == pytest.approx(-70e-12, abs=1e-16)
    assert found["slopes"] == pytest.approx({5e-12: 1.0, -5e-12: 1.0})


def test_measure_gives_up_on_a_pump_that_never_crosses_zero(monkeypatch):
    FakeRuns(monkeypatch, lambda offset: 1e-15 + 1e-16 * numpy.tanh(offset / 100e-12))
    with pytest.raises(charge.ChargeError, match="no zero"):
        charge.measure_curve(None, BIAS, 16, 0.0)


def test_measure_refuses_a_swapped_pump(monkeypatch):
    FakeRuns(monkeypatch, lambda offset: -knee(offset))
    with pytest.raises(measure.MeasureError):
        charge.measure_curve(None, BIAS, 16, 0.0)
