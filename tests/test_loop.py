import math
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402
from sporlsim import bench, cells, fitted, measure, seed  # noqa: E402


# CALIBRATION
def test_band_nearest_the_target_wins_in_either_order():
    found = {3: 2.9e9, 4: 3.25e9, 5: 3.6e9}
    assert loop.pick_band(found, 3.2e9) == 4
    assert loop.pick_band(dict(reversed(list(found.items()))), 3.2e9) == 4
    assert loop.pick_band({1: 3.0e9, 2: 3.4e9}, 3.2e9) == 1
    assert loop.pick_band({2: 3.4e9, 1: 3.0e9}, 3.2e9) == 1


def test_lock_vd_of_a_straight_line():
    # 3.0, 3.2 and 3.4 GHz at -0.3, 0 and +0.3 V: 3.3 GHz lies at +0.15 V
    assert loop.lock_vd(3.0e9, 3.2e9, 3.4e9, 3.3e9) == pytest.approx(0.15)
    assert loop.lock_vd(3.0e9, 3.2e9, 3.4e9, 3.1e9) == pytest.approx(-0.15)


def test_lock_vd_of_a_bent_curve_picks_the_near_root():
    low, mid, high = 3.0e9, 3.25e9, 3.4e9
    vd = loop.lock_vd(low, mid, high, 3.3e9)
    a = (high + low - 2 * mid) / (2 * 0.3 ** 2)
    b = (high - low) / 0.6
    assert a * vd * vd + b * vd + mid == pytest.approx(3.3e9)
    assert abs(vd) < 0.3


def test_lock_vd_out_of_reach_is_none():
    assert loop.lock_vd(3.0e9, 3.2e9, 3.0e9, 3.5e9) is None


def test_trim_law_has_its_measured_ends_and_middle():
    assert loop.trim_current(16) == pytest.approx(46.98e-6)
    assert loop.trim_current(0) == pytest.approx(23.5e-6, rel=0.02)
    assert loop.trim_current(31) == pytest.approx(88.0e-6, rel=0.02)
    currents = [loop.trim_current(code) for code in range(32)]
    assert all(low < high for low, high in zip(currents, currents[1:]))


def test_trim_code_picks_the_nearest_current_and_clips():
    assert loop.trim_code(47e-6) == 16
    assert loop.trim_code(loop.trim_current(10) * 1.01) == 10
    assert loop.trim_code(loop.trim_current(23) * 0.99) == 23
    assert loop.trim_code(1e-3) == 31
    assert loop.trim_code(1e-9) == 0
    with pytest.raises(ValueError):
        loop.trim_code(-1e-6)
    with pytest.raises(ValueError):
        loop.trim_current(32)


# LOGIC IN THE LOOP
CHOICE = {"band": 5, "trim": 10, "preset": -loop.DELTA_V}


def test_writes_load_the_codes_in_standby_and_wake_with_both_overrides():
    writes = loop.register_writes(CHOICE)
    assert writes[0] == (loop.CTRL, loop.MSEL | 0x04 | 0x30)
    assert writes[1] == (loop.BAND, 5 | 3 << 4)
    assert writes[2] == (loop.TRIM, 10)
    assert writes[-1] == (loop.CTRL, loop.MSEL | 0x30)


def test_the_logic_releases_the_written_codes_after_its_wake(tmp_path):
    loop.cosim.library()
    context = type("Context", (), {"folder": tmp_path})()
    cycle, replay = loop.logic_release(context, loop.register_writes(CHOICE), CHOICE)
    # the wake is taken two edges after its write, then 45 cycles of preset
    assert cycle == loop.FIRST_WRITE + 4 + 1 + 45
    assert replay.is_file()


@pytest.mark.parametrize("index, write", [(3, (loop.CTRL, loop.MSEL)), (1, (loop.BAND, 4 | 3 << 4)),
                                          (1, (loop.BAND, 5 | 1 << 4)), (2, (loop.TRIM, 11)),
                                          (3, (loop.CTRL, loop.MSEL | 0x34))])
def test_a_wrong_register_write_fails_with_a_message(tmp_path, index, write):
    loop.cosim.library()
    context = type("Context", (), {"folder": tmp_path})()
    writes = loop.register_writes(CHOICE)
    writes[index] = write
    with pytest.raises(loop.LoopError, match="register writes"):
        loop.logic_release(context, writes, CHOICE)


# FITTED OSCILLATOR
def test_fit_returns_the_quadratic_through_three_points():
    coefficients = fitted.fit([(-0.3, 2.9e9), (0.0, 3.2e9), (0.3, 3.45e9)])
    c0, c1, c2 = coefficients
    for vd, frequency in [(-0.3, 2.9e9), (0.0, 3.2e9), (0.3, 3.45e9)]:
        assert c0 + c1 * vd + c2 * vd * vd == pytest.approx(frequency)


def test_fit_needs_three_distinct_points():
    with pytest.raises(ValueError):
        fitted.fit([(0.0, 3.2e9), (0.0, 3.2e9), (0.3, 3.4e9)])


def test_initial_phase_puts_the_first_rising_crossing_at_the_edge():
    frequency = 100e6
    x0, y0 = fitted.initial_phase(26e-9, frequency)
    time = numpy.linspace(0, 40e-9, 40001)
    theta = math.atan2(y0, x0) + 2 * math.pi * frequency * (time - fitted.HOLD)
    rising = time[1:][(numpy.sin(theta[1:]) > 0) & (numpy.sin(theta[:-1]) <= 0)]
    assert rising[rising > 20e-9][0] == pytest.approx(26e-9, abs=2e-12)


# SETTLING AND CHECK FIGURES
def waves_for(offsets, vdd=1.2, step=1e-12):
    """ref and fb square waves whose rising edges lie offsets apart, cycle by cycle."""
    count = len(offsets)
    time = numpy.arange(0, (count + 3) * loop.PERIOD, step)
    ref_edges = loop.RELEASE + 2e-9 + loop.PERIOD * numpy.arange(count)
    fb_edges = ref_edges + numpy.asarray(offsets)

    def square(edges):
        wave = numpy.zeros_like(time)
        for edge in edges:
            wave[(time >= edge) & (time < edge + loop.PERIOD / 2)] = vdd
        return wave

    flat = numpy.zeros_like(time)
    return time, {"ref": square(ref_edges), "fb": square(fb_edges), "vcp": flat + 1.25,
                  "vcn": flat + 1.15, "c1p": flat, "c1n": flat, "i25": flat, "i12": flat}


def test_settling_reads_a_lagging_offset_as_positive_and_locked():
    offsets = list(numpy.linspace(1e-9, 10e-12, 20)) + [10e-12] * 40
    time, waves = waves_for(offsets)
    figures = loop.settling_figures(time, waves, 1.2)
    assert figures["locked"]
    assert figures["settled"] == pytest.approx(10e-12, abs=2e-12)
    assert figures["first"] == pytest.approx(1e-9, abs=2e-12)
    assert figures["vd"] == pytest.approx(0.1)


def test_settling_with_a_late_excursion_is_not_locked():
    offsets = [5e-12] * 60
    offsets[-10] = 120e-12
    time, waves = waves_for(offsets)
    assert not loop.settling_figures(time, waves, 1.2)["locked"]


def test_too_few_cycles_fail():
    time, waves = waves_for([0.0] * 10)
    with pytest.raises(loop.LoopError):
        loop.settling_figures(time, waves, 1.2)




def test_a_steady_drift_inside_the_band_is_not_settled():
    offsets = [0.0] * 40 + list(numpy.linspace(0.0, 10e-12, 20))
    time, waves = waves_for(offsets)
    figures = loop.settling_figures(time, waves, 1.2)
    assert figures["drift"] == pytest.approx(10e-12, abs=1e-12)
    assert not figures["locked"]


def test_a_drift_under_the_limit_is_settled():
    offsets = [0.0] * 40 + list(numpy.linspace(0.0, 3e-12, 20))
    time, waves = waves_for(offsets)
    figures = loop.settling_figures(time, waves, 1.2)
    assert figures["drift"] == pytest.approx(3e-12, abs=1e-12)
    assert figures["locked"]


# PUMP CURRENT
def pump_waves(offsets, icp, step=1e-12):
    """Pump currents of a PFD with a 230 ps reset, up sourcing into vcp and sinking from vcn."""
    ref_edges = loop.RELEASE + 2e-9 + loop.PERIOD * numpy.arange(len(offsets))
    time = numpy.arange(loop.RELEASE, ref_edges[-1] + loop.PERIOD, step)
    up = numpy.zeros_like(time)
    dn = numpy.zeros_like(time)
    reset = 230e-12
    for edge, offset in zip(ref_edges, offsets):
        fb = edge + offset
        up[(time >= edge) & (time < max(edge, fb) + reset)] = icp
        dn[(time >= fb) & (time < max(edge, fb) + reset)] = icp
    return time, {"pump_p": up - dn, "pump_n": dn - up}, ref_edges


def test_pump_current_is_the_charge_per_second_of_offset():
    icp = 36e-6
    offsets = numpy.array([1e-9, 600e-12, 300e-12, 100e-12, -50e-12, -120e-12, 10e-12, 0.0])
    time, waves, ref_edges = pump_waves(offsets, icp)
    assert loop.pump_current(time, waves, ref_edges, offsets) == pytest.approx(icp, rel=0.01)


def test_pump_current_needs_a_spread_of_offsets():
    offsets = numpy.full(6, 5e-12)
    time, waves, ref_edges = pump_waves(offsets, 36e-6, step=1e-11)
    with pytest.raises(measure.MeasureError):
        loop.pump_current(time, waves, ref_edges, offsets)


# CHECK RUN
def test_predicted_step_of_one_shared_cycle():
    # a 200 ps lag long before the end: 2 Icp e / (C1 + C2) on the plates
    icp = 36e-6
    predicted = loop.predicted_c1_step(numpy.array([0.0]), numpy.array([200e-12]), 0.0, icp, 1e-6)
    assert predicted == pytest.approx(2 * icp * 200e-12 / (loop.C1_HALF + loop.C2_LINE), rel=1e-6)
    assert predicted * 1e3 == pytest.approx(0.221, abs=0.002)


def test_predicted_step_counts_from_the_settled_offset_and_shares_over_tau():
    icp = 36e-6
    tau = loop.R_ZERO * loop.C1_HALF * loop.C2_LINE / (loop.C1_HALF + loop.C2_LINE)
    whole = loop.predicted_c1_step(numpy.array([0.0]), numpy.array([210e-12]), 10e-12, icp, 1e-6)
    assert whole == pytest.approx(2 * icp * 200e-12 / (loop.C1_HALF + loop.C2_LINE), rel=1e-6)
    half = loop.predicted_c1_step(numpy.array([0.0]), numpy.array([210e-12]), 10e-12, icp,
                                  210e-12 + tau * math.log(2))
    assert half == pytest.approx(whole / 2, rel=1e-6)
    late = loop.predicted_c1_step(numpy.array([0.0]), numpy.array([210e-12]), 10e-12, icp, 100e-12)
    assert late == 0.0


def test_predicted_step_follows_the_passive_corner():
    typical = loop.predicted_c1_step(numpy.array([0.0]), numpy.array([200e-12]), 0.0, 36e-6, 1e-6)
    slow = loop.predicted_c1_step(numpy.array([0.0]), numpy.array([200e-12]), 0.0, 36e-6, 1e-6,
                                  {"res": "wcs", "cap": "wcs"})
    assert slow == pytest.approx(typical * 47.01 / 51.70, rel=1e-3)


def check_waves(offsets, ck_per_period=8, period=loop.PERIOD, c1_step=0.0, step=1e-12, vdd=1.2):
    """Check-run waves: fb every period from 20 ns, ref offset before it, ck4 edges spread evenly
    over each fb period and the plates ramping by c1_step from the first to the last fb edge."""
    start = loop.CHECK_RELEASE + 14e-9
    fb_edges = start + period * numpy.arange(len(offsets) + 1)
    ref_edges = fb_edges[:-1] - numpy.asarray(offsets)
    time = numpy.arange(0.0, fb_edges[-1] + 0.6 * loop.PERIOD, step)
    ck_edges = [low + (high - low) * (index + 0.5) / ck_per_period
                for low, high in zip(fb_edges[:-1], fb_edges[1:]) for index in range(ck_per_period)]

    def square(edges, width):
        wave = numpy.zeros_like(time)
        for edge in edges:
            wave[(time >= edge) & (time < edge + width)] = vdd
        return wave

    ramp = numpy.clip((time - fb_edges[0]) / (fb_edges[-1] - fb_edges[0]), 0, 1) * c1_step
    flat = numpy.zeros_like(time)
    return time, {"ref": square(ref_edges, loop.PERIOD / 2), "fb": square(fb_edges, loop.PERIOD / 2),
                  "ck4": square(ck_edges, loop.PERIOD / 32), "vcp": flat + 1.55, "vcn": flat + 1.45,
                  "c1p": flat + 1.5 + ramp / 2, "c1n": flat + 1.5 - ramp / 2, "i25": flat, "i12": flat}


LEAD = [-220e-12, -200e-12, -180e-12, -160e-12, -140e-12, -120e-12, -100e-12, -90e-12, -80e-12,
        -70e-12]
ICP = 36e-6


def expected_step(offsets, settled=0.0):
    time, waves = check_waves(offsets)
    return loop.check_figures(time, waves, 1.2, loop.CHECK_RELEASE, settled, ICP)["c1_predicted"]


def test_check_with_fb_leading_and_the_predicted_step_passes():
    predicted = expected_step(LEAD)
    assert predicted < 0
    time, waves = check_waves(LEAD, c1_step=predicted)
    figures = loop.check_figures(time, waves, 1.2, loop.CHECK_RELEASE, 0.0, ICP)
    assert figures["count_ok"] and figures["period_ok"] and figures["correction_ok"]
    assert figures["offsets"][0] == pytest.approx(-220e-12, abs=2e-12)
    assert figures["c1_ratio"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("share", [0.4, 1.6, -1.0, 1e-5 / 1.3e-3])
def test_a_wrong_sign_or_size_of_the_c1_step_fails(share):
    predicted = expected_step(LEAD)
    time, waves = check_waves(LEAD, c1_step=predicted * share)
    assert not loop.check_figures(time, waves, 1.2, loop.CHECK_RELEASE, 0.0, ICP)["correction_ok"]


def test_fb_lagging_predicts_a_rise_and_a_fall_fails():
    lag = [-offset for offset in LEAD]
    predicted = expected_step(lag)
    assert predicted > 0
    time, waves = check_waves(lag, c1_step=predicted)
    assert loop.check_figures(time, waves, 1.2, loop.CHECK_RELEASE, 0.0, ICP)["correction_ok"]
    time, waves = check_waves(lag, c1_step=-predicted)
    assert not loop.check_figures(time, waves, 1.2, loop.CHECK_RELEASE, 0.0, ICP)["correction_ok"]


def test_a_check_at_the_settled_offset_cannot_be_judged():
    time, waves = check_waves([5e-12] * 10, c1_step=1e-3)
    figures = loop.check_figures(time, waves, 1.2, loop.CHECK_RELEASE, 5e-12, ICP)
    assert not figures["correction_ok"]


@pytest.mark.parametrize("count", [7, 9])
def test_a_wrong_count_of_divided_clocks_fails(count):
    time, waves = check_waves(LEAD, ck_per_period=count, c1_step=expected_step(LEAD))
    figures = loop.check_figures(time, waves, 1.2, loop.CHECK_RELEASE, 0.0, ICP)
    assert not figures["count_ok"]
    assert figures["counts"] == [count] * 10


@pytest.mark.parametrize("error, passes", [(0.01, False), (-0.01, False), (0.001, True), (-0.0015, True),
                                           (0.0025, False)])
def test_the_mean_fb_period_must_lie_within_a_fifth_of_a_percent(error, passes):
    time, waves = check_waves(LEAD, period=loop.PERIOD * (1 + error))
    figures = loop.check_figures(time, waves, 1.2, loop.CHECK_RELEASE, 0.0, ICP)
    assert figures["period"] == pytest.approx(loop.PERIOD * (1 + error), rel=1e-5)
    assert figures["period_ok"] is passes


def test_a_check_with_too_few_fb_edges_fails():
    time, waves = check_waves(LEAD[:5])
    with pytest.raises(loop.LoopError):
        loop.check_figures(time, waves, 1.2, loop.CHECK_RELEASE, 0.0, ICP)


# CHECK DECK
def test_the_check_deck_starts_the_reference_after_the_first_fb_edge():
    lines = loop.finish_on_fb(1.2e-7, 1e-11, "check.txt", ["v(fb)"], "", 1.26, 200e-12)
    text = "\n".join(lines)
    assert "stop when v(fb) > 0.6300" in text
    assert "let ref_start = fb_stop + 2.0000e-10" in text
    assert "alter @vref[pulse] = [ 0 1.2600 $&ref_start" in text
    assert loop.TRANSISTOR_OPTIONS in lines and "xmu=0.49" in loop.TRANSISTOR_OPTIONS
    assert text.index("delete all") < text.index("resume") < text.index("wrdata")


def test_the_check_deck_starts_its_hbts_off_before_the_run():
    first = ["alter @q.xdut.xq1.qnpn13g2[off]=1", "alter @q.xq2.qnpn13g2[off]=1"]
    lines = loop.finish_on_fb(1.2e-7, 1e-11, "check.txt", ["v(fb)"], "", 1.2, 200e-12, first=first)
    text = "\n".join(lines)
    assert text.index(".control") < text.index(first[0]) < text.index(first[1]) < text.index("tran 1p")


def whole_loop_deck(folder, temperature):
    netlist = cells.netlist(folder)
    ctx = bench.Context("slow", folder, folder / "header.spice", netlist, False,
                        {"vdd": 1.14, "temp": temperature, "vdd25": 2.375})
    choice = {"band": 7, "trim": 17, "preset": 0.0,
              "held": {node: 1.0 for node in seed.NODES + seed.LEVELS}}
    deck = loop.full_deck(ctx, choice, 1.2e-7, "check.txt", loop.CHECK_RELEASE, loop.CHECK_LEAD,
                          preset_on=False, lines_at={"vcp": 1.48, "vcn": 1.52})
    return deck, netlist


def test_the_whole_loop_deck_starts_every_hbt_off_at_125_c(tmp_path):
    deck, netlist = whole_loop_deck(tmp_path, 125.0)
    control = deck[deck.index("\n.control"):]
    altered = [line.split("@")[1].split("[")[0] for line in control.splitlines() if "[off]=1" in line]
    for device in ("q.xdut.xdiv2a.xref.qnpn13g2", "q.xdut.xdiv2b.xref.qnpn13g2",
                   "q.xdut.xbgr.xq1.qnpn13g2", "q.xdut.xring.xqref.qnpn13g2", "q.xload.xqref.qnpn13g2"):
        assert device in altered
    assert len(altered) == len(set(altered))
    assert control.index("[off]=1") < control.index("tran 1p")
    cool = seed.cool_deck(deck, str(netlist), str(tmp_path / "cool.spice"))
    assert "[off]" not in cool


def test_the_whole_loop_deck_starts_its_hbts_as_ngspice_does_at_27_c_and_below(tmp_path):
    for temperature in (27.0, -40.0):
        deck, _ = whole_loop_deck(tmp_path, temperature)
        assert "[off]" not in deck


def test_the_seed_deck_keeps_nothing_of_the_control_block():
    lines = loop.finish_on_fb(1.2e-7, 1e-11, "check.txt", ["v(fb)"], "", 1.2, 200e-12,
                              first=["alter @q.xq1.qnpn13g2[off]=1"])
    deck = "* loop\n.include cells.spice\n" + "\n".join(lines) + "\n"
    cool = seed.cool_deck(deck, "cells.spice", "cool.spice")
    assert ".include cool.spice" in cool
    control = cool[cool.index(".control"):cool.index(".endc")]
    assert control.split()[1:] == ["tran", "1p", "2p"]


def test_ring_error_of_a_run_on_the_fit():
    choice = {"curve": [(-0.3, 2.9e9), (0.0, 3.2e9), (0.3, 3.45e9)]}
    check = {"vd": 0.0, "period": loop.RATIO / 3.2e9}
    assert loop.ring_error(choice, check) == pytest.approx(0.0, abs=1e-12)
    check = {"vd": 0.0, "period": loop.RATIO / 3.2e9 / 1.0025}
    assert loop.ring_error(choice, check) == pytest.approx(0.0025, rel=1e-6)


# LOGIC FIGURES OF THE SETTLING RUN
def logic_waves(release=522e-9, band=5, trim=10, level=1, locked_at=1.3e-6, stop=2e-6, falls=1):
    time = numpy.linspace(0.0, stop, 20001)
    waves = {}
    for name, value, width in (("msel", loop.MSEL, 2), ("band", band, 3), ("trim", trim, 5)):
        for bit in range(width):
            waves[f"{name}{bit}"] = numpy.full(time.size, 1.2 * (value >> bit & 1))
    for bit in range(2):
        waves[f"sel{bit}"] = numpy.where(time < release, 1.2 * (level >> bit & 1), 0.0)
    div_rst = numpy.where(time < release, 1.2, 0.0)
    if falls == 2:
        div_rst = numpy.where((time > release + 0.5e-6) & (time < release + 0.6e-6), 1.2, div_rst)
    waves["div_rst"] = div_rst
    waves["logic_locked"] = numpy.where(time > locked_at, 1.0, 0.0)
    for name in ("lol", "cal_err", "busy"):
        waves[f"logic_{name}"] = numpy.zeros(time.size)
    waves["logic_valid"] = numpy.where(time > release, 1.0, 0.0)
    return time, waves


CODES = {"band": 5, "trim": 10, "preset": 0.0}


def test_logic_figures_read_the_release_the_lock_and_the_status():
    time, waves = logic_waves()
    found = loop.logic_figures(time, waves, 1.2, CODES)
    assert found["release"] == pytest.approx(522e-9, abs=0.2e-9)
    assert found["lock_time"] == pytest.approx(1.3e-6 - 522e-9, abs=0.2e-9)
    assert (found["locked"], found["valid"], found["cal_err"], found["lol"]) == (1, 1, 0, 0)


@pytest.mark.parametrize("damage", [dict(band=4), dict(trim=11), dict(level=2)])
def test_logic_figures_refuse_codes_that_were_not_chosen(damage):
    time, waves = logic_waves(**damage)
    with pytest.raises(loop.LoopError, match="control lines"):
        loop.logic_figures(time, waves, 1.2, CODES)


def test_logic_figures_refuse_a_second_release():
    time, waves = logic_waves(falls=2)
    with pytest.raises(loop.LoopError, match="div_rst fell 2 times"):
        loop.logic_figures(time, waves, 1.2, CODES)


def test_a_lock_that_never_comes_reads_as_unlocked():
    time, waves = logic_waves(locked_at=3e-6)
    found = loop.logic_figures(time, waves, 1.2, CODES)
    assert found["locked"] == 0 and math.isnan(found["lock_time"])


# MODEL AGAINST THE SETTLING RUN
def model_set():
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
    from model import ctrl_math, linear, params
    loaded = params.load(pathlib.Path(__file__).resolve().parent / "cases" / "params_tt.json")

    def trim_code(plus, minus, msel):
        return ctrl_math.trim_code(int(plus) - int(minus), msel)
    return loaded, trim_code, linear


def model_trajectory(fitted_model, choice, step, cycles, gain=1.0):
    parameters, _, linear = fitted_model
    model = linear.loop_at(parameters, loop.MSEL, lambda plus, minus, msel: choice["trim"], gain=gain)
    level = {0.0: 0.0, -loop.DELTA_V: -parameters["preset"]["delta_v"]}[choice["preset"]]
    return linear.trajectory(model, step, cycles, level - model["vd_v"])


def test_model_comparison_of_its_own_trajectory_is_zero_and_sees_a_factor_of_two():
    fitted_model = model_set()
    choice = {"band": 5, "trim": 10, "preset": 0.0}
    expected = model_trajectory(fitted_model, choice, 1.1e-9, 120)
    settled = 3e-12
    found = loop.model_comparison(choice, fitted_model, expected + settled, settled)
    assert found["step_error"] == pytest.approx(0.0, abs=1e-9)
    tail = numpy.max(numpy.abs(expected[1:])) / expected[0]
    doubled = numpy.concatenate([expected[:1], 2 * expected[1:]])
    flipped = numpy.concatenate([expected[:1], -expected[1:]])
    assert loop.model_comparison(choice, fitted_model, doubled + settled, settled)["step_error"] \
        == pytest.approx(tail)
    assert loop.model_comparison(choice, fitted_model, flipped + settled, settled)["step_error"] \
        == pytest.approx(2 * tail)


def test_model_comparison_runs_at_the_bench_code_with_the_model_current():
    fitted_model = model_set()
    parameters, _, linear = fitted_model
    found = loop.model_comparison({"band": 5, "trim": 20, "preset": 0.0}, fitted_model,
                                  numpy.linspace(1e-9, 0.0, 50), 0.0)
    assert found["model_icp"] == pytest.approx(parameters["icp_a"][20])
    assert found["model_trim"] != 20


@pytest.mark.parametrize("gain, name", [(0.5, "step_error_half"), (2.0, "step_error_double")])
def test_model_comparison_with_the_gain_halved_and_doubled(gain, name):
    fitted_model = model_set()
    choice = {"band": 5, "trim": 10, "preset": -loop.DELTA_V}
    right = model_trajectory(fitted_model, choice, 1.1e-9, 150)
    wrong = model_trajectory(fitted_model, choice, 1.1e-9, 150, gain)
    # a run that follows the model's own gain: the other gains read their distance from it
    found = loop.model_comparison(choice, fitted_model, right, 0.0)
    assert found[name] == pytest.approx(numpy.max(numpy.abs(wrong - right)) / 1.1e-9)
    assert found[name] > 0.2
    # a run at the wrong gain reads zero there and the distance on the main figure
    found = loop.model_comparison(choice, fitted_model, wrong, 0.0)
    assert found[name] == pytest.approx(0.0, abs=1e-9)
    assert found["step_error"] == pytest.approx(numpy.max(numpy.abs(wrong - right)) / 1.1e-9)


def test_model_comparison_starts_from_the_preset_level_less_the_lock_point():
    fitted_model = model_set()
    parameters = fitted_model[0]
    offsets = numpy.linspace(1e-9, 0.0, 50)
    low = loop.model_comparison({"band": 5, "trim": 10, "preset": -loop.DELTA_V}, fitted_model,
                                offsets, 0.0)
    zero = loop.model_comparison({"band": 5, "trim": 10, "preset": 0.0}, fitted_model, offsets, 0.0)
    assert low["model_start_vd"] - zero["model_start_vd"] == pytest.approx(-parameters["preset"]["delta_v"])


# RING GAIN IN THE CHECK RUN
def kvco_waves(vd_levels, kvco, f0=3.2e9, vdd=1.2, step=1e-12, drift=0.0):
    """fb edges of a ring at f0 + kvco vd, vd held at each level for one fb period, moving by drift
    in Hz/s from one period to the next."""
    periods = loop.RATIO / (f0 + kvco * numpy.asarray(vd_levels)
                            + drift * loop.PERIOD * numpy.arange(len(vd_levels)))
    fb_edges = loop.CHECK_RELEASE + 4e-9 + numpy.concatenate(([0.0], numpy.cumsum(periods)))
    time = numpy.arange(0.0, fb_edges[-1] + 0.6 * loop.PERIOD, step)
    # straight 40 ps edges, whose crossings read exactly between samples
    corners = [(edge + shift, level) for edge in fb_edges
               for shift, level in ((-20e-12, 0.0), (20e-12, vdd), (4.98e-9, vdd), (5.02e-9, 0.0))]
    fb = numpy.interp(time, *zip(*corners), left=0.0, right=0.0)
    index = numpy.clip(numpy.searchsorted(fb_edges, time, side="right") - 1, 0, len(vd_levels) - 1)
    vd = numpy.asarray(vd_levels)[index]
    return time, {"fb": fb, "vcp": 1.5 + vd / 2, "vcn": 1.5 - vd / 2}


LEVELS = [0.046, 0.044, 0.043, 0.0415, 0.0408, 0.0405, 0.0403, 0.0402, 0.0401, 0.040]


def test_check_kvco_reads_the_slope_and_the_mean_vd():
    time, waves = kvco_waves(LEVELS, 760e6)
    kvco, vd, drift = loop.check_kvco(time, waves, 1.2, loop.CHECK_RELEASE)
    assert kvco == pytest.approx(760e6, rel=0.01)
    assert vd == pytest.approx(numpy.mean(LEVELS), abs=2e-5)
    assert abs(drift) < 0.05e12
    time, waves = kvco_waves(LEVELS, 1520e6)
    assert loop.check_kvco(time, waves, 1.2, loop.CHECK_RELEASE)[0] == pytest.approx(1520e6, rel=0.01)


@pytest.mark.parametrize("drift", [14e12, -14e12])
def test_check_kvco_keeps_a_drift_of_the_ring_out_of_the_gain(drift):
    # 14 MHz/us moves the ring 0.14 MHz a cycle, as much as 0.2 mV of vd at 760 MHz/V
    time, waves = kvco_waves(LEVELS, 760e6, drift=drift)
    kvco, _, found = loop.check_kvco(time, waves, 1.2, loop.CHECK_RELEASE)
    assert kvco == pytest.approx(760e6, rel=0.02)
    assert found == pytest.approx(drift, rel=0.05)


def test_check_kvco_refuses_a_falling_ring_a_flat_vd_and_too_few_edges():
    time, waves = kvco_waves(LEVELS, -760e6)
    with pytest.raises(loop.LoopError, match="not positive"):
        loop.check_kvco(time, waves, 1.2, loop.CHECK_RELEASE)
    time, waves = kvco_waves([0.04] * 10, 760e6)
    with pytest.raises(loop.LoopError, match="spreads"):
        loop.check_kvco(time, waves, 1.2, loop.CHECK_RELEASE)
    time, waves = kvco_waves(LEVELS[:2], 760e6)
    with pytest.raises(loop.LoopError, match="fb edges"):
        loop.check_kvco(time, waves, 1.2, loop.CHECK_RELEASE)


def test_model_kvco_is_the_slope_of_the_band_at_the_vd():
    parameters, trim_code, linear = model_set()
    parameters["ring"] = {"vd_v": [-0.3, 0.0, 0.3], "f_hz": [None] * 5 + [[2.9e9, 3.2e9, 3.44e9]] + [None] * 2}
    # f = 3.2e9 + 0.9e9 vd - 0.333e9 vd^2: the slope is 900 MHz/V at 0 and 880 MHz/V at 0.03 V
    assert loop.model_kvco((parameters, trim_code, linear), 5, 0.0) == pytest.approx(900e6)
    assert loop.model_kvco((parameters, trim_code, linear), 5, 0.03) == pytest.approx(880e6)
    with pytest.raises(loop.LoopError, match="band 4"):
        loop.model_kvco((parameters, trim_code, linear), 4, 0.0)


# SETTLING RUN ALONE
def test_settling_run_alone_writes_each_cycles_offset_and_its_figures(monkeypatch, tmp_path):
    class Context:
        folder = tmp_path

    edges = loop.reference_edge(numpy.arange(60, 100))
    offsets = 1e-9 * numpy.exp(-numpy.arange(40) / 8.0) - 4e-12
    monkeypatch.setattr(loop, "logic_release", lambda ctx, writes, choice: (52, tmp_path / "stimulus.txt"))
    monkeypatch.setattr(loop, "register_writes", lambda choice: [])
    monkeypatch.setattr(loop, "settle_job", lambda ctx, choice, args, release, stimulus: (None, None, {}, 123.4))
    monkeypatch.setattr(loop, "logic_figures", lambda time, waves, vdd, choice: {"release": 522e-9, "locked": 1})
    monkeypatch.setattr(loop, "settling_figures", lambda time, waves, vdd, release: {
        "locked": True, "settled": -4e-12, "drift": 1e-13, "first": offsets[0], "lock_time": 0.5e-6,
        "vd": 0.041, "ref_edges": edges, "offsets": offsets})
    args = type("Args", (), {"stop_us": 1.8})()
    lines = loop.settle_alone(Context(), {}, {"vdd": 1.2}, args)
    written = numpy.loadtxt(tmp_path / "settle_offsets.txt")
    assert written.shape == (40, 2)
    assert written[:, 0] == pytest.approx(edges) and written[:, 1] == pytest.approx(offsets)
    assert "settled_offset_ps = -4.000" in lines and "settle_cpu_s = 123.4" in lines


# CHECK RUN'S SOLVER RETRY
class FakeContext:
    def __init__(self, folder):
        self.folder = folder


def failing_first(tmp_path, log_text, calls):
    def fake_run(ctx, deck, name, names):
        calls.append((deck, name))
        if len(calls) == 1:
            (tmp_path / f"{name}.log").write_text(log_text)
            error = loop.ngspice.SimulationError(f"{name} aborted")
            error.cpu = 5.0
            raise error
        return numpy.array([0.0, 1.0]), {"fb": numpy.zeros(2)}, {}, 7.0
    return fake_run


def test_a_collapsed_time_step_runs_the_check_again_without_klu(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(loop, "run", failing_first(tmp_path, "doAnalyses: TRAN:  Timestep too small; time = 9e-11", calls))
    deck = f"* deck\n{loop.TRANSISTOR_OPTIONS}\n.control\nwrdata check.txt v(fb)\n.endc\n"
    _, _, cpu, retried = loop.run_with_solver_retry(FakeContext(tmp_path), deck, "check", ["fb"])
    assert retried and cpu == pytest.approx(12.0)
    assert [name for _, name in calls] == ["check", "check_sparse"]
    assert " klu" in calls[0][0] and " klu" not in calls[1][0] and "method=trap xmu=0.49" in calls[1][0]
    # the retry writes the file that its own name reads
    assert "wrdata check_sparse.txt" in calls[1][0] and "wrdata check.txt" not in calls[1][0]


def test_other_failures_of_the_check_are_not_retried(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(loop, "run", failing_first(tmp_path, "Error: unknown subckt: ring", calls))
    deck = f"* deck\n{loop.TRANSISTOR_OPTIONS}\n.control\n.endc\n"
    with pytest.raises(loop.ngspice.SimulationError):
        loop.run_with_solver_retry(FakeContext(tmp_path), deck, "check", ["fb"])
    assert len(calls) == 1


def test_a_check_that_runs_is_not_retried(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(loop, "run", lambda ctx, deck, name, names: (calls.append(name) or
                                                                       (numpy.zeros(2), {}, {}, 3.0)))
    _, _, cpu, retried = loop.run_with_solver_retry(FakeContext(tmp_path), loop.TRANSISTOR_OPTIONS, "check", [])
    assert not retried and cpu == 3.0 and calls == ["check"]
