import copy
import json
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import events  # noqa: E402

DESIGN = ROOT / "tests" / "cases" / "params_design.json"
PERIOD = 10e-9


@pytest.fixture
def params():
    return events.load(DESIGN)


def flat_ring(params, frequency=3.2e9, kvco=1e9):
    changed = copy.deepcopy(params)
    changed["ring"]["f_hz"] = [[frequency + kvco * vd for vd in changed["ring"]["vd_v"]]
                               for _ in range(8)]
    changed["ring_vcm_hz_v"] = 0.0
    return changed


def run(loop, controls, cycles, start=0.0):
    for cycle in range(cycles):
        t = start + cycle * PERIOD
        loop.step(t, t + PERIOD, controls)
    return start + cycles * PERIOD


# PARAMETER SET
def test_missing_key_is_an_error(params, tmp_path):
    del params["filter"]["c2_f"]
    with pytest.raises(events.ParameterError, match="filter.c2_f"):
        events.check(params)
    path = tmp_path / "broken.json"
    path.write_text("{\"corner\": ")
    with pytest.raises(events.ParameterError):
        events.load(path)
    with pytest.raises(events.ParameterError):
        events.load(tmp_path / "none.json")


def test_ring_points_must_rise_and_hold_the_three_levels(params):
    bad = copy.deepcopy(params)
    bad["ring"]["vd_v"] = [-0.4, -0.3, 0.3, 0.0, 0.4]
    with pytest.raises(events.ParameterError):
        events.check(bad)
    bad = copy.deepcopy(params)
    bad["ring"]["vd_v"] = [-0.4, -0.2, 0.0, 0.3, 0.4]
    with pytest.raises(events.ParameterError):
        events.check(bad)


def test_extra_keys_are_ignored(params):
    params["note"] = "anything"
    assert events.check(params) is params


# RING
def test_ring_interpolates_and_extends_the_end_slopes(params):
    ring = events.Ring(params)
    row = params["ring"]["f_hz"][5]
    assert ring.frequency(5, 0.15) == pytest.approx((row[2] + row[3]) / 2)
    slope = (row[4] - row[3]) / 0.1
    assert ring.frequency(5, 0.6) == pytest.approx(row[4] + 0.2 * slope)
    assert ring.slope(5, -0.15) == pytest.approx((row[2] - row[1]) / 0.3)


# FILTER
def test_line_keeps_the_pump_charge_and_settles_across_r(params):
    filt = params["filter"]
    line = events.Line(filt["r_ohm"], filt["c1_f"], filt["c2_f"], 1.5)
    volts, plate = line.driven(1e-6, 47e-6)
    charge = filt["c2_f"] * (volts - 1.5) + filt["c1_f"] * (plate - 1.5)
    assert charge == pytest.approx(47e-6 * 1e-6)
    across = 47e-6 * filt["r_ohm"] * filt["c1_f"] / (filt["c1_f"] + filt["c2_f"])
    assert volts - plate == pytest.approx(across, rel=1e-6)


def test_short_pulse_lands_on_c2(params):
    filt = params["filter"]
    line = events.Line(filt["r_ohm"], filt["c1_f"], filt["c2_f"], 1.5)
    volts, _ = line.driven(10e-12, 47e-6)
    assert volts - 1.5 == pytest.approx(47e-6 * 10e-12 / filt["c2_f"], rel=0.01)


def test_preset_settles_2_v_to_1_mv_in_settle_s(params):
    filt = params["filter"]
    line = events.Line(filt["r_ohm"], filt["c1_f"], filt["c2_f"], 3.5)
    tau = params["preset"]["settle_s"] / events.PRESET_SPAN
    volts, plate = line.preset(params["preset"]["settle_s"], 1.5, tau)
    assert volts - 1.5 == pytest.approx(1e-3)
    assert plate - 1.5 == pytest.approx(1e-3)


def preset_vd(params, settle, step, sel, start_vd, after):
    """vd after the preset at sel has pulled for after, from start_vd, with both lines loaded."""
    changed = copy.deepcopy(params)
    changed["preset"].update(settle_s=settle, step_s=step)
    loop = events.Loop(changed, volts=1.4975)
    vcm = changed["preset"]["vcm_v"]
    for line, sign in zip(loop.lines, (1, -1)):
        line.volts = line.plate = vcm + sign * start_vd / 2
    loop.controls = events.Controls(sel=sel, pd=1)
    loop.live_from = math.inf
    loop.run_until(after)
    return loop.vd()


def test_preset_takes_settle_s_into_vd_0_and_step_s_to_plus_and_minus_dv(params):
    delta = params["preset"]["delta_v"]
    # 100 ns from 2 V and 350 ns for the step, so that swapping the two shows at once
    assert preset_vd(params, 100e-9, 350e-9, 1, 2.0, 100e-9) == pytest.approx(1e-3, rel=1e-3)
    assert preset_vd(params, 100e-9, 350e-9, 2, 0.0, 350e-9) == pytest.approx(delta - 1e-3, rel=1e-5)
    assert preset_vd(params, 100e-9, 350e-9, 3, 0.0, 350e-9) == pytest.approx(1e-3 - delta, rel=1e-5)
    assert delta - preset_vd(params, 100e-9, 350e-9, 2, 0.0, 175e-9) > 10e-3


def test_preset_step_needs_a_positive_time(params):
    params["preset"]["step_s"] = 0.0
    with pytest.raises(events.ParameterError, match="step_s"):
        events.check(params)
    del params["preset"]["step_s"]
    with pytest.raises(events.ParameterError, match="preset.step_s"):
        events.check(params)


# COUNTS
def test_count_of_the_quarter_rate_clock_over_32_periods(params):
    loop = events.Loop(flat_ring(params, 3.2e9, 0.0), volts=1.4975)
    idle = events.Controls(cnt_clr=0)
    counting = events.Controls(cnt_clr=0, cnt_en=1)
    t = run(loop, idle, 3)
    t = run(loop, counting, 32, t)
    run(loop, idle, 2, t)
    assert loop.q() == 256


def test_count_errors_take_the_side_asked(params):
    for error, sel, expected in (("low", 2, 255), ("high", 2, 257), ("low", 3, 257),
                                 ("high", 3, 255), ("low", 1, 256)):
        loop = events.Loop(flat_ring(params, 3.2e9, 0.0), volts=1.4975, count_error=error)
        t = run(loop, events.Controls(cnt_clr=0, sel=sel), 3)
        t = run(loop, events.Controls(cnt_clr=0, cnt_en=1, sel=sel), 32, t)
        run(loop, events.Controls(cnt_clr=0, sel=sel), 2, t)
        assert loop.q() == expected, (error, sel)


def test_clear_empties_the_count(params):
    loop = events.Loop(flat_ring(params), volts=1.4975)
    t = run(loop, events.Controls(cnt_clr=0, cnt_en=1), 5)
    assert loop.q() > 0
    run(loop, events.Controls(cnt_clr=1), 1, t)
    assert loop.q() == 0


# PFD AND PUMP
def released(params, frequency, cycles=3):
    loop = events.Loop(flat_ring(params, frequency), volts=1.4975)
    t = run(loop, events.Controls(trim=16), 30)
    t = run(loop, events.Controls(trim=16, sel=0, div_rst=0), cycles, t)
    return loop, t


def test_slow_ring_pumps_up_and_fast_ring_pumps_down(params):
    # after the first few cycles, where the fb path delay reads as a lag
    slow, _ = released(params, 3.1e9, cycles=40)
    fast, _ = released(params, 3.3e9, cycles=40)
    assert slow.vd() > 1e-3
    assert fast.vd() < -1e-3


def test_first_fb_edge_lands_one_period_and_the_path_delay_after_release(params):
    loop, _ = released(params, 3.2e9, cycles=2)
    when, error = loop.errors[0]
    assert when == pytest.approx(30 * PERIOD + PERIOD)
    # M - 0.5 to M + 0.5 /4 cycles after the release, plus the path delay
    quarter = 4 / 3.2e9
    lag = error - params["fb_path_delay_s"]
    assert -0.5 * quarter - events.OUTPUT_DELAY <= lag <= 0.5 * quarter + quarter


def test_lkd_reads_the_window_on_both_sides(params):
    for frequency in (3.1e9, 3.3e9):
        loop, _ = released(params, frequency, cycles=6)
        assert abs(loop.errors[-1][1]) > params["pfd"]["lkd_window_s"]
        assert loop.lkd == 1
    loop = events.Loop(flat_ring(params, 3.2e9), volts=1.4975)
    t = run(loop, events.Controls(trim=16), 30)
    run(loop, events.Controls(trim=16, sel=0, div_rst=0), 400, t)
    assert abs(loop.errors[-1][1]) < 1e-12
    assert loop.lkd == 0


def test_loop_settles_where_the_ring_meets_the_target(params):
    loop = events.Loop(params, volts=1.4975, controls=events.Controls(band=5, trim=10))
    t = run(loop, events.Controls(band=5, trim=10), 30)
    run(loop, events.Controls(band=5, trim=10, sel=0, div_rst=0), 300, t)
    target = 3.2e9
    assert loop.frequency() == pytest.approx(target, rel=1e-6)
    row = params["ring"]["f_hz"][5]
    assert loop.vd() == pytest.approx(0.3 * (target - row[2]) / (row[3] - row[2]), rel=1e-3)


def test_pd_stops_the_ring_until_the_wake_time(params):
    loop = events.Loop(flat_ring(params), volts=1.4975, controls=events.Controls(pd=1))
    t = run(loop, events.Controls(pd=1), 3)
    assert loop.phase == 0.0
    run(loop, events.Controls(pd=0), 1, t)
    awake = PERIOD - events.OUTPUT_DELAY - params["wake_s"]
    expected = max(awake, 0.0) * 3.2e9
    assert loop.phase == pytest.approx(expected, rel=1e-6, abs=1e-6)


def test_reference_edges_must_move_forward(params):
    loop = events.Loop(params)
    loop.step(0.0, PERIOD, events.Controls())
    with pytest.raises(ValueError):
        loop.step(0.0, PERIOD, events.Controls())


def test_design_set_is_valid_json_with_every_key():
    data = json.loads(DESIGN.read_text())
    assert events.check(data)["corner"] == "tt"
    assert math.isclose(data["icp_a"][16], 46.98e-6, rel_tol=1e-3)


# PUMP CHARGE
def pulse_charge(params, offset, trim=16):
    """Charge onto vcp from one ref edge at 1 ns and an fb edge offset after it."""
    loop = events.Loop(params, volts=1.2, controls=events.Controls(trim=trim, sel=0, div_rst=0))
    line = loop.lines[0]
    before = line.c2 * line.volts + line.c1 * line.plate
    loop.schedule(1e-9, "ref")
    loop.schedule(1e-9 + offset, "fb")
    loop.run_until(4e-9)
    return line.c2 * line.volts + line.c1 * line.plate - before


MEASURED = {"code": 16, "icp_a": 47e-6, "zero_s": -2e-12,
            "slopes": [[-300e-12, 1.01], [-5e-12, 1.08], [5e-12, 1.06], [300e-12, 0.99]]}


def test_the_charge_is_icp_times_the_offset_at_every_offset_and_code(params):
    measured = dict(params, pump_charge=MEASURED)
    for code, offset in ((16, 10e-12), (16, -10e-12), (16, 300e-12), (4, -100e-12), (27, 20e-12)):
        expected = params["icp_a"][code] * offset
        assert pulse_charge(measured, offset, trim=code) == pytest.approx(expected, rel=1e-6)
    assert pulse_charge(params, 300e-12) == pytest.approx(2 * pulse_charge(params, 150e-12), rel=1e-6)


def test_a_measured_charge_curve_is_read(params):
    assert events.check(dict(params, pump_charge=MEASURED))["pump_charge"]["code"] == 16


def test_a_set_with_the_two_figure_charge_is_an_error_that_names_its_remedy(params):
    old = {"gain_by_code": {"16": 2.0}, "excess_s": 30e-12}
    with pytest.raises(events.ParameterError, match="make params"):
        events.check(dict(params, pump_charge=old))
    with pytest.raises(events.ParameterError, match="curve_s"):
        events.check(dict(params, pump_charge=dict(MEASURED, curve_s=[[0.0, 0.0]] * 3)))


@pytest.mark.parametrize("damage", [
    {"code": 32}, {"code": True}, {"code": "16"}, {"icp_a": 0.0}, {"icp_a": float("nan")},
    {"zero_s": 2e-9}, {"slopes": []}, {"slopes": [[0.0, 1.0]]}, {"slopes": [[5e-12, -1.0]]},
    {"slopes": [[5e-12]]}, {"slopes": [[5e-12, True]]},
])
def test_a_garbled_charge_curve_is_an_error(params, damage):
    with pytest.raises(events.ParameterError):
        events.check(dict(params, pump_charge=dict(MEASURED, **damage)))


def test_a_charge_curve_without_a_key_or_of_another_type_is_an_error(params):
    for key in events.CHARGE_KEYS:
        partial = {name: value for name, value in MEASURED.items() if name != key}
        with pytest.raises(events.ParameterError, match=key):
            events.check(dict(params, pump_charge=partial))
    with pytest.raises(events.ParameterError):
        events.check(dict(params, pump_charge=[]))
