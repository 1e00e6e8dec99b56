import copy
import importlib.util
import json
import math
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import fit, linear, noise, params as parameters, supply  # noqa: E402


def second_order(zeta, icp=50e-6, kvco=1e9, ratio=32, c1=47e-12):
    """A textbook charge-pump loop: R and C1 alone, no delay, so wn² = K/C1 and zeta = R·C1·wn/2."""
    gain = 2 * icp * kvco / ratio
    wn = math.sqrt(gain / c1)
    loop = {"ratio": ratio, "icp_a": icp, "kvco_hz_v": kvco, "r_ohm": 2 * zeta / (c1 * wn), "c1_f": c1,
            "c2_f": 1e-21, "period_s": 0.0, "pump_delay_s": 0.0, "fb_delay_s": 0.0, "f0_hz": 3.2e9}
    return loop, wn / (2 * math.pi)


# LOOP DYNAMICS
@pytest.mark.parametrize("zeta", [0.5, 0.7071, 1.0])
def test_bandwidth_and_margin_of_a_textbook_loop(zeta):
    loop, fn = second_order(zeta)
    a = 1 + 2 * zeta ** 2
    assert linear.bandwidth(loop) == pytest.approx(fn * math.sqrt(a + math.sqrt(a * a + 1)), rel=1e-4)
    margin, crossing = linear.phase_margin(loop)
    b = math.sqrt(4 * zeta ** 4 + 1)
    assert crossing == pytest.approx(fn * math.sqrt(2 * zeta ** 2 + b), rel=1e-4)
    assert margin == pytest.approx(math.degrees(math.atan(2 * zeta * math.sqrt(2 * zeta ** 2 + b))), abs=0.01)


def test_twice_the_pump_current_moves_the_bandwidth():
    loop, _ = second_order(0.7071)
    doubled = dict(loop, icp_a=2 * loop["icp_a"])
    assert linear.bandwidth(doubled) > 1.3 * linear.bandwidth(loop)


def test_delay_and_pole_take_phase_margin():
    loop, _ = second_order(0.7071)
    margin, crossing = linear.phase_margin(loop)
    late = dict(loop, period_s=10e-9, pump_delay_s=1e-9)
    expected = margin - math.degrees(2 * math.pi * crossing * 5e-9 + math.atan(2 * math.pi * crossing * 1e-9))
    assert linear.phase_margin(late)[0] == pytest.approx(expected, abs=1.0)
    assert linear.phase_margin(late)[0] < margin


def test_lock_point_and_slope_of_a_curved_band():
    vd = numpy.array([-0.3, 0.0, 0.3])
    f_hz = 3.2e9 + 1e9 * vd - 0.5e9 * vd ** 2
    point = linear.lock_vd(vd, f_hz, 3.3e9)
    assert 3.2e9 + 1e9 * point - 0.5e9 * point ** 2 == pytest.approx(3.3e9)
    assert linear.quadratic_at(vd, f_hz, point)[1] == pytest.approx(1e9 - 1e9 * point)
    assert linear.lock_vd(vd, 3.2e9 + 0.1e9 * vd, 4.0e9) is None


def test_search_band_takes_the_nearest_at_zero_and_the_lower_on_a_tie():
    params = {"ring": {"vd_v": [-0.3, 0.0, 0.3], "f_hz": [[2.0e9, 2.2e9, 2.4e9], [2.9e9, 3.1e9, 3.3e9],
                                                         [3.1e9, 3.3e9, 3.5e9]]}}
    assert linear.search_band(params, 3.2e9) == 1
    params["ring"]["f_hz"].reverse()
    assert linear.search_band(params, 3.2e9) == 0
    assert linear.search_band(params, 2.2e9) == 2


def test_counts_read_the_band_at_plus_and_minus_delta():
    params = {"ring": {"vd_v": [-0.3, 0.0, 0.3], "f_hz": [[2.8e9, 3.2e9, 3.6e9]]}, "fref_hz": 100e6,
              "preset": {"delta_v": 0.3}}
    assert linear.counts(params, 0, 2) == (1152, 896)
    assert linear.counts(params, 0, 2, (1, -1)) == (1153, 895)


def test_trajectory_of_the_sampled_loop_decays_the_right_way():
    loop, _ = second_order(0.9)
    loop.update(period_s=10e-9)
    found = linear.trajectory(loop, 1e-9, 400)
    assert found[0] == 1e-9
    assert found[1] < found[0]
    assert abs(found[-1]) < 0.01e-9
    assert numpy.allclose(linear.trajectory(loop, -1e-9, 400), -found)


def test_trajectory_from_a_preset_below_the_lock_point_starts_with_a_slow_ring():
    loop, _ = second_order(0.9)
    loop.update(period_s=10e-9, c2_f=2e-12)
    found = linear.trajectory(loop, 0.0, 400, start_vd=-0.05)
    # no charge yet and both plates alike, so the first period is a plain frequency error
    assert found[1] == pytest.approx(0.05 * 1e9 / 3.2e9 * 10e-9)
    assert abs(found[-1]) < 0.01e-9
    assert numpy.allclose(linear.trajectory(loop, 0.0, 400, start_vd=0.05), -found)
    assert numpy.allclose(linear.trajectory(loop, 0.0, 400, start_vd=-0.1), 2 * found)


def test_trajectory_takes_the_charge_as_icp_times_the_error_at_any_step():
    loop, _ = second_order(0.9)
    loop.update(period_s=10e-9, c2_f=2e-12)
    small = linear.trajectory(loop, 20e-12, 3)
    large = linear.trajectory(loop, 1e-9, 3)
    assert numpy.allclose(large, 50 * small, rtol=1e-9)
    doubled = linear.trajectory(dict(loop, icp_a=2 * loop["icp_a"]), 1e-9, 2)
    assert large[0] - doubled[1] == pytest.approx(2 * (large[0] - large[1]), rel=1e-9)


# NOISE
def test_integrated_flat_density():
    f_hz = numpy.geomspace(1e3, 1e8, 51)
    assert noise.integrate(f_hz, numpy.full(f_hz.size, 4e-30)) == pytest.approx(math.sqrt(4e-30 * (5e7 - 1e4)),
                                                                                  rel=1e-6)


def test_integrated_density_that_falls_as_one_over_f_squared():
    f_hz = numpy.geomspace(1e3, 1e8, 51)
    found = noise.integrate(f_hz, 1e-18 / f_hz ** 2)
    assert found == pytest.approx(math.sqrt(1e-18 * (1 / 1e4 - 1 / 5e7)), rel=1e-3)


def test_a_spectrum_short_of_the_band_or_negative_fails():
    with pytest.raises(noise.NoiseError):
        noise.integrate(numpy.geomspace(1e5, 1e8, 10), numpy.ones(10))
    with pytest.raises(noise.NoiseError):
        noise.integrate(numpy.geomspace(1e3, 1e8, 10), -numpy.ones(10))


def test_reference_phase_noise_as_timing():
    # -150 dBc/Hz at 100 MHz: 2e-15 rad²/Hz over (2π·1e8)²
    assert noise.timing_psd_from_phase(-150, 100e6) == pytest.approx(2e-15 / (2 * math.pi * 1e8) ** 2)


# IMPULSE SENSITIVITY
def oscillator_edges(period, kicks, shifts, stop):
    """Rising and falling edges of an ideal oscillator whose phase jumps by shifts at kicks."""
    rising, falling = [], []
    t = 0.0
    while t < stop:
        jump = sum(shift for kick, shift in zip(kicks, shifts) if kick < t)
        rising.append(t + jump)
        falling.append(t + period * 0.45 + jump)
        t += period
    return numpy.array(rising), numpy.array(falling)


def test_kick_shifts_recover_known_shifts_with_an_unequal_duty():
    period = 300e-12
    kicks, signs = noise.kick_schedule(6 * period, period, 4, 3)
    truth = 1e-12 * numpy.array([1.0, -0.5, 2.0, -1.5, 0.25, 0.75, -2.0, 1.25])
    rising, falling = oscillator_edges(period, kicks, truth, kicks[-1] + 5 * period)
    phases, shifts = noise.kick_shifts(rising, falling, kicks, period, 1.5 * period)
    assert numpy.allclose(shifts, truth, atol=1e-15)
    assert numpy.allclose(phases[::2], [0.0, 0.25, 0.5, 0.75], atol=0.02)


def test_pairs_cancel_a_wrong_period_and_give_the_sensitivity():
    phases = numpy.array([0.1, 0.1, 0.6, 0.6])
    bias = 0.3e-12
    shifts = numpy.array([2e-12, -2e-12, -1e-12, 1e-12]) + bias
    centre, isf, mean = noise.pair_isf(phases, shifts, [1, -1, 1, -1], 5e-15)
    assert numpy.allclose(centre, [0.1, 0.6])
    assert numpy.allclose(isf, [0.4e3, -0.2e3])
    assert numpy.allclose(mean, bias)
    with pytest.raises(noise.NoiseError):
        noise.pair_isf(phases, shifts, [-1, 1, -1, 1], 5e-15)


def test_fourier_series_round_trip_and_delay():
    phases = numpy.linspace(0, 1, 24, endpoint=False)
    values = 0.1 + numpy.sin(2 * math.pi * phases) - 0.4 * numpy.cos(4 * math.pi * phases)
    coefficients = noise.fourier(phases, values, 3)
    assert numpy.allclose(noise.evaluate(coefficients, [0.125, 0.8]),
                          [0.1 + math.sin(math.pi / 4) - 0.4 * math.cos(math.pi / 2),
                           0.1 + math.sin(1.6 * math.pi) - 0.4 * math.cos(3.2 * math.pi)])
    time = numpy.linspace(0, 3e-9, 3001)
    reference = numpy.sin(2 * math.pi * time / 300e-12)
    assert noise.delay(reference, numpy.sin(2 * math.pi * (time - 50e-12) / 300e-12), 300e-12, time) == \
        pytest.approx(50e-12, abs=1e-12)


# PUMP AND FILTER
def test_charge_curve_of_a_linear_pump_with_an_offset():
    charges = {offset: 40e-6 * (offset + 5e-12) for offset in (-100e-12, -10e-12, 0.0, 10e-12, 100e-12)}
    found = fit.charge_curve(charges)
    assert found["offset_s"] == pytest.approx(-5e-12, abs=1e-15)
    assert found["gain_a"] == pytest.approx(40e-6, rel=1e-6)
    assert found["dead_zone_s"] == pytest.approx(0.0, abs=1e-15)


def test_charge_curve_finds_a_dead_zone_and_refuses_a_swapped_sign():
    charges = {-100e-12: -40e-6 * 100e-12, -10e-12: -40e-6 * 2e-12, 0.0: 0.0, 10e-12: 40e-6 * 2e-12,
               100e-12: 40e-6 * 100e-12}
    assert fit.charge_curve(charges)["dead_zone_s"] == pytest.approx(8e-12, rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.charge_curve({offset: -value for offset, value in charges.items()})


def chain_waves(offsets, pfd=1.0, shifter=1.0, switches=1.0, icp=40e-6, step=0.1e-12):
    """ref and fb with the given fb offsets, up and dn from the PFD, up_h and dn_h from the shifters
    and the pump's net current, each stage passing on the width difference by its own factor."""
    period, width, vdd, vdd25 = fit.TIMING_PERIOD, 200e-12, 1.2, 2.5
    time = numpy.arange(0.0, fit.FIRST_EDGE + (len(offsets) + 0.5) * period, step)
    waves = {name: numpy.zeros_like(time) for name in ("ref", "fb", "up", "dn", "up_h", "dn_h", "iq")}

    def pulse(name, start, length, level):
        waves[name][(time >= start) & (time < start + length)] = level

    for k, offset in enumerate(offsets):
        ref = fit.FIRST_EDGE + k * period
        pulse("ref", ref, period / 2, vdd)
        pulse("fb", ref + offset, period / 2, vdd)
        spread = pfd * offset
        pulse("up", ref + 0.5e-9, width + max(spread, 0), vdd)
        pulse("dn", ref + 0.5e-9, width + max(-spread, 0), vdd)
        spread *= shifter
        pulse("up_h", ref + 0.7e-9, width + max(spread, 0), vdd25)
        pulse("dn_h", ref + 0.7e-9, width + max(-spread, 0), vdd25)
        pulse("iq", ref + 0.7e-9, abs(spread) * switches, icp if spread > 0 else -icp)
    return time, waves


def test_stage_gains_of_a_chain_with_known_factors():
    offsets = [0.0, 0.0, 10e-12, -10e-12]
    time, waves = chain_waves(offsets, pfd=1.2, shifter=1.1, switches=1.5)
    ref, _ = fit.reference_edges(time, waves, 1.2, offsets)
    charges, _ = fit.cycle_charges(time, waves["iq"], ref, offsets)
    found = fit.stage_gains(time, waves, ref, offsets, charges, 1.2, 2.5, 40e-6)
    assert found["pfd"] == pytest.approx(1.2, rel=0.01)
    assert found["shifter"] == pytest.approx(1.1, rel=0.01)
    assert found["switches"] == pytest.approx(1.5, rel=0.01)


def test_stage_gains_refuse_a_swapped_stage_and_a_lost_pulse():
    offsets = [0.0, 0.0, 10e-12, -10e-12]
    time, waves = chain_waves(offsets, shifter=-1.0)
    ref, _ = fit.reference_edges(time, waves, 1.2, offsets)
    charges, _ = fit.cycle_charges(time, waves["iq"], ref, offsets)
    with pytest.raises(fit.FitError):
        fit.stage_gains(time, waves, ref, offsets, charges, 1.2, 2.5, 40e-6)
    time, waves = chain_waves(offsets)
    waves["dn_h"][:] = 0.0
    with pytest.raises(fit.FitError):
        fit.stage_gains(time, waves, ref, offsets, charges, 1.2, 2.5, 40e-6)


def test_charge_entry_keeps_the_measured_curve_in_offset_order():
    curve = {"trim": 16, "icp_a": 47e-6, "zero_s": -2e-12,
             "slopes": {5e-12: 1.05, -300e-12: 0.98, -5e-12: 1.07, 300e-12: 1.01}}
    entry = fit.charge_entry(curve)
    assert entry["code"] == 16 and entry["icp_a"] == pytest.approx(47e-6)
    assert [step for step, _ in entry["slopes"]] == [-300e-12, -5e-12, 5e-12, 300e-12]
    assert dict(map(tuple, entry["slopes"]))[-5e-12] == pytest.approx(1.07)
    assert parameters.validate(dict(design_set(), pump_charge=entry))["pump_charge"] is entry


def test_filter_fit_of_a_known_half_circuit():
    f_hz = numpy.geomspace(1e4, 3e8, 56)
    s = 2j * math.pi * f_hz
    admittance = 1 / linear.half_circuit(s, 6.5e3, 47e-12, 2.25e-12)
    found = fit.fit_filter(f_hz, admittance)
    assert found["r_ohm"] == pytest.approx(6.5e3, rel=0.01)
    assert found["c1_f"] == pytest.approx(47e-12, rel=0.01)
    assert found["c2_f"] == pytest.approx(2.25e-12, rel=0.01)
    assert found["error_pct"] < 2


def test_settle_time_of_a_step_and_a_wave_that_never_settles():
    time = numpy.linspace(0, 100e-9, 1001)
    value = numpy.where(time < 10e-9, 0.0, 1 - numpy.exp(-(time - 10e-9) / 5e-9))
    assert fit.settle_time(time, value, 10e-9, 0.01, 1.0) == pytest.approx(5e-9 * math.log(100), abs=0.2e-9)
    with pytest.raises(fit.FitError):
        fit.settle_time(time, numpy.sin(time * 1e9), 0.0, 0.01, 0.0)


# SUPPLY
def flat_supply(f_hz, path_s_v=0.0, ring=0.0):
    entry = {"ring_hz_v": [ring] * f_hz.size, "lines_vd_v_v": [0.0] * f_hz.size,
             "lines_vcm_v_v": [0.0] * f_hz.size, "path_s_v": path_s_v}
    return {"vcm_hz_v": 0.0, "vdd25": dict(entry), "vdd12": dict(entry)}


def test_feedback_path_passes_through_the_closed_loop():
    loop, _ = second_order(0.7071)
    f_hz = numpy.array([1e4, 1e5])
    pp, at, share = supply.peak_to_peak(f_hz, loop, flat_supply(f_hz, path_s_v=100e-12))
    # in band |H| is near 1, so 10 mV and 30 mV on a 100 ps/V path give about 2·4 ps pp
    assert pp == pytest.approx(2 * (0.010 + 0.030) * 100e-12, rel=0.01)
    assert share["feedback path from vdd12"] == pytest.approx(2 * 0.030 * 100e-12, rel=0.01)


def test_ring_deviation_is_frequency_modulation_held_down_in_band():
    loop, fn = second_order(0.7071)
    f_hz = numpy.array([100 * fn])
    found = supply.paths(f_hz, loop, flat_supply(f_hz, ring=1e6))
    expected = 0.010 * 1e6 / (2 * math.pi * f_hz[0] * loop["f0_hz"])
    assert found["ring from vdd25"][0] == pytest.approx(expected, rel=0.01)


# PARAMETER SET
def design_set():
    return {
        "corner": "tt", "temp_c": 27.0, "vdd": 1.2, "vdd25": 2.5, "fref_hz": 1e8,
        "ring": {"vd_v": [-0.3, 0.0, 0.3], "f_hz": [[(2.0 + 0.25 * band + 0.3 * vd) * 1e9 for vd in (-0.3, 0, 0.3)]
                                                   for band in range(8)]},
        "ring_vcm_hz_v": 1.9e7, "icp_a": [24e-6 + 2e-6 * code for code in range(32)],
        "filter": {"r_ohm": 6511.0, "c1_f": 4.712e-11, "c2_f": 2.388e-12},
        "pfd": {"reset_s": 2.35e-10, "dead_zone_s": 0.0, "ref_delay_s": 0.0, "fb_delay_s": 0.0,
                "lkd_window_s": 4.4e-10},
        "preset": {"vcm_v": 1.4975, "delta_v": 0.3, "settle_s": 1.5e-7, "step_s": 3.5e-7},
        "wake_s": 9.3e-8, "band_settle_s": 5e-9, "fb_path_delay_s": 1.2e-9, "source": "schematic",
        "run": "by hand",
    }


def test_a_complete_set_passes_and_extra_keys_are_allowed():
    params = dict(design_set(), extra={"anything": 1})
    assert parameters.validate(params) is params


@pytest.mark.parametrize("damage", [
    lambda p: p.pop("icp_a"),
    lambda p: p["filter"].pop("c2_f"),
    lambda p: p["pfd"].update(reset_s="fast"),
    lambda p: p["ring"]["f_hz"].pop(),
    lambda p: p["ring"]["f_hz"][3].reverse(),
    lambda p: p["ring"].update(vd_v=[-0.2, 0.0, 0.2]),
    lambda p: p["icp_a"].__setitem__(5, float("nan")),
    lambda p: p.update(wake_s=-1.0),
    lambda p: p.update(source=""),
])
def test_a_garbled_set_fails(damage):
    params = copy.deepcopy(design_set())
    damage(params)
    with pytest.raises(parameters.ParamsError):
        parameters.validate(params)


def test_a_set_with_the_two_figure_charge_fails_and_names_its_remedy():
    old = dict(design_set(), pump_charge={"gain_by_code": {"10": 2.02}, "excess_s": 39.5e-12,
                                         "curve_s": [[-1e-11, -2e-11], [0.0, 0.0], [1e-11, 2e-11]],
                                         "curve_code": 10})
    with pytest.raises(parameters.ParamsError, match="make params"):
        parameters.validate(old)
    with pytest.raises(parameters.ParamsError, match="slopes"):
        parameters.validate(dict(design_set(), pump_charge={"code": 10, "icp_a": 47e-6, "zero_s": 0.0,
                                                            "slopes": [[5e-12, -1.0]]}))


def test_the_loop_takes_icp_at_its_code_whatever_the_measured_slope():
    params = dict(design_set(), pump_charge={"code": 10, "icp_a": 44e-6, "zero_s": 0.0,
                                             "slopes": [[-5e-12, 2.0], [5e-12, 2.0]]})
    loop = linear.loop_at(params, 2, lambda plus, minus, msel: 10)
    assert loop["icp_a"] == pytest.approx(params["icp_a"][10])
    assert linear.loop_at(params, 2, lambda plus, minus, msel: 10, gain=0.83)["icp_a"] == \
        pytest.approx(0.83 * params["icp_a"][10])


def test_a_missing_or_unreadable_file_fails(tmp_path):
    with pytest.raises(parameters.ParamsError):
        parameters.load(tmp_path / "params_tt.json")
    (tmp_path / "params_tt.json").write_text('{"corner": "tt",')
    with pytest.raises(parameters.ParamsError):
        parameters.load(tmp_path / "params_tt.json")


def test_written_set_reads_back_and_names_its_generator(tmp_path):
    path = parameters.write(design_set(), tmp_path / "params_tt.json", "benches/model.py --corner tt")
    assert "benches/model.py --corner tt" in json.loads(path.read_text())["generated"]
    assert parameters.load(path)["filter"]["r_ohm"] == 6511.0


# WAKE
def test_wake_is_the_edge_from_which_period_and_swing_hold():
    time = numpy.linspace(0, 20e-9, 40001)
    amplitude = numpy.clip((time - 5e-9) / 3e-9, 0, 1)
    wave = amplitude * numpy.sin(2 * math.pi * 1e9 * time)
    edges, periods, swings = fit.cycles(time, wave, 0.0, 0.0, 20e-9)
    woken = fit.settled_from(edges, periods, swings)
    assert 7.5e-9 < woken < 8.5e-9
    assert numpy.allclose(periods[-5:], 1e-9, rtol=1e-3)


def test_wake_that_never_settles_fails():
    time = numpy.linspace(0, 20e-9, 40001)
    wave = numpy.sin(2 * math.pi * (1e9 + 5e16 * time) * time)
    edges, periods, swings = fit.cycles(time, wave, 0.0, 0.0, 20e-9)
    with pytest.raises(fit.FitError):
        fit.settled_from(edges, periods, swings, tolerance=1e-4)


# THE LOGIC'S ARITHMETIC
def test_trim_function_takes_both_counts_in_order():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    model_bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(model_bench)
    trim_code = model_bench.trim_function()
    # a difference of 201.6 counts is the design point, code 16 at M = 8
    assert trim_code(1100, 898, 2) == 16
    assert trim_code(1100, 900, 2) < trim_code(1100, 960, 2)
    with pytest.raises(ValueError):
        trim_code(900, 1100, 2)


class NoiseContext:
    def __init__(self, folder):
        self.folder = folder


def noise_points():
    nodes = fit.RING_NODES
    return [{node: 2.0 for node in nodes} for _ in range(3)], [{node: 1.0 for node in nodes} for _ in range(3)]


def fake_noise_runs(folder, failing_rounds, error_text):
    """A stand-in for ngspice.run that writes a spectrum for the points its deck holds, except those
    listed for that round, and raises with error_text when any is left out."""
    calls = []

    def run(deck, run_folder, name="deck", timeout=None):
        round_failing = failing_rounds[len(calls)] if len(calls) < len(failing_rounds) else set()
        calls.append((name, deck))
        written = [int(line.split("ring_noise_")[1].split(".")[0]) for line in deck.splitlines()
                   if line.startswith("wrdata ring_noise_")]
        for point in written:
            if point not in round_failing:
                numpy.savetxt(folder / f"ring_noise_{point}.txt", [[1e4, 2e-9], [1e5, 1e-9]])
        if round_failing & set(written):
            (folder / f"{name}.log").write_text(error_text)
            raise fit.ngspice.SimulationError(f"{name} failed")
        (folder / f"{name}.log").write_text("")
        return {}, ""
    return run, calls


def ring_noise_with(monkeypatch, tmp_path, failing_rounds, error_text):
    run, calls = fake_noise_runs(tmp_path, failing_rounds, error_text)
    monkeypatch.setattr(fit.ngspice, "run", run)
    monkeypatch.setattr(fit, "ring_noise_deck", lambda ctx, band, vd, bias, points, weights, only=None,
                        shunt=None: [f".option rshunt={shunt:g}"] + [f"wrdata ring_noise_{point}.txt x"
                                                                    for point in (only or range(len(points)))])
    points, weights = noise_points()
    return fit.ring_noise(NoiseContext(tmp_path), 7, 0.1, {}, points, weights), calls


def test_ring_noise_shares_one_deck_after_the_first_point_with_the_shunt_that_served(monkeypatch, tmp_path):
    # point 0 fails with 1e12 and then converges with 1e8, so points 1 and 2 run together with 1e8
    (hz, spectra), calls = ring_noise_with(monkeypatch, tmp_path, [{0}],
                                           "Error: Transient op failed, timestep too small")
    assert [name for name, _ in calls] == ["ring_noise_0_1e+12", "ring_noise_0_1e+08",
                                           "ring_noise_rest_1e+08"]
    assert [deck.count("wrdata ring_noise_") for _, deck in calls] == [1, 1, 2]
    assert ".option rshunt=1e+08" in calls[-1][1]
    assert spectra.shape == (3, 2)


def test_ring_noise_runs_a_point_left_by_the_shared_deck_alone_with_the_other_shunts(monkeypatch, tmp_path):
    # the shared deck leaves point 2, which then converges alone with 1e8
    (hz, spectra), calls = ring_noise_with(monkeypatch, tmp_path, [set(), {2}],
                                           "Warning: source stepping failed")
    assert [name for name, _ in calls] == ["ring_noise_0_1e+12", "ring_noise_rest_1e+12",
                                           "ring_noise_2_1e+08"]
    assert spectra.shape == (3, 2)


def test_ring_noise_fails_when_every_shunt_leaves_a_point(monkeypatch, tmp_path):
    # point 0 converges at the first try; point 1 fails in the shared deck and alone with the others
    with pytest.raises(fit.FitError, match=r"bias point 1 "):
        ring_noise_with(monkeypatch, tmp_path, [set(), {1}, {1}, {1}], "Warning: source stepping failed")


def test_ring_noise_does_not_retry_other_errors(monkeypatch, tmp_path):
    with pytest.raises(fit.ngspice.SimulationError):
        ring_noise_with(monkeypatch, tmp_path, [set(), {1}], "Error: unknown subckt: ring")


# THE MODEL BENCH'S CHARGE FIGURES
def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def charge_set(slopes, icp=None):
    params = design_set()
    return dict(params, pump_charge={"code": 16, "icp_a": icp or params["icp_a"][16], "zero_s": -1.5e-12,
                                     "slopes": slopes})


def test_loop_current_error_is_the_worst_point_in_either_order():
    bench = model_bench()
    # the model takes the mean slope within 20 ps, 1.025, as its loop current
    slopes = [[-5e-12, 1.25], [5e-12, 0.8], [300e-12, 1.0]]
    found = bench.charge_figures(charge_set(slopes))
    assert found["charge_gain_near_lock"] == pytest.approx(1.025)
    assert found["loop_current_error_pct"] == pytest.approx(28.125)
    assert bench.charge_figures(charge_set(slopes[::-1]))["loop_current_error_pct"] == pytest.approx(28.125)
    assert found["charge_slope_m5"] == pytest.approx(1.25) and found["charge_slope_p300"] == pytest.approx(1.0)
    assert (found["charge_slope_min"], found["charge_slope_max"]) == (0.8, 1.25)
    assert found["charge_code"] == 16


def test_loop_current_error_reads_a_pump_at_twice_its_dc_current():
    bench = model_bench()
    params = design_set()
    halved = bench.charge_figures(charge_set([[5e-12, 1.0]], icp=2 * params["icp_a"][16]))
    assert halved["loop_current_error_pct"] == pytest.approx(50.0)
    # twice Icp near lock and Icp beyond: the model takes the near-lock gain, which is wrong by 2 far out
    near_only = bench.charge_figures(charge_set([[5e-12, 2.0], [300e-12, 1.0]]))
    assert near_only["loop_current_ua"] == pytest.approx(2e6 * params["icp_a"][16])
    assert near_only["loop_current_error_pct"] == pytest.approx(100.0)
    # twice Icp everywhere: the model's loop current follows the measured curve
    doubled = bench.charge_figures(charge_set([[5e-12, 2.0], [300e-12, 2.0]]))
    assert doubled["loop_current_error_pct"] == pytest.approx(0.0)
    assert doubled["loop_current_ua"] == pytest.approx(2e6 * params["icp_a"][16])
    assert bench.charge_figures(charge_set([[5e-12, 1.0]]))["loop_current_error_pct"] == pytest.approx(0.0)


def test_the_loop_gain_takes_the_charge_slope_near_lock():
    params = design_set()
    plain = linear.dynamics(params, lambda plus, minus, msel: 16)
    steep = linear.dynamics(dict(params, pump_charge={"code": 16, "icp_a": params["icp_a"][16], "zero_s": 0.0,
                                                      "slopes": [[-20e-12, 1.5], [20e-12, 1.5], [300e-12, 1.0]]}),
                            lambda plus, minus, msel: 16)
    for before, after in zip(plain["rows"], steep["rows"]):
        assert after["icp_a"] == pytest.approx(1.5 * before["icp_a"])
    assert steep["bw_max_mhz"] > plain["bw_max_mhz"] * 1.2
    with pytest.raises(linear.LinearError):
        linear.charge_gain(dict(params, pump_charge={"code": 16, "icp_a": 47e-6, "zero_s": 0.0,
                                                      "slopes": [[100e-12, 1.0]]}))


def test_a_set_without_its_charge_curve_gives_no_loop_current_error():
    bench = model_bench()
    with pytest.raises(bench.ModelError):
        bench.charge_figures(design_set())


def test_trim_codes_are_read_over_every_ratio_and_count_error():
    bench = model_bench()
    seen = []

    def trim_code(plus, minus, msel):
        seen.append((plus - minus, msel))
        return 8 + 4 * msel + (plus - minus) % 3

    found = bench.loop_figures(design_set(), trim_code)
    assert len(seen) == 9
    codes = [8 + 4 * msel + delta % 3 for delta, msel in seen]
    assert (found["trim_code_min"], found["trim_code_max"]) == (min(codes), max(codes))


# OPERATING-POINT GUESSES
SOLUTION_LOG = """Note: Compatibility modes selected: hs a

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd25                                      2.5
xring.op0                              1.72512
XBGR.vref                              1.19988
v25#branch                         -0.00711565

Reference value :  0.00000e+00
"""


def test_logged_solution_reads_every_node_and_no_branch():
    assert fit.logged_solution(SOLUTION_LOG) == {"vdd25": 2.5, "xring.op0": 1.72512, "xbgr.vref": 1.19988}


@pytest.mark.parametrize("text", ["Note: nothing here\n",
                                  SOLUTION_LOG.replace("1.72512", "nan?"),
                                  "Initial Transient Solution\n----\n\n\n"])
def test_logged_solution_fails_on_a_missing_or_garbled_list(text):
    with pytest.raises(fit.FitError):
        fit.logged_solution(text)


def test_guess_lines_leave_out_held_nets_and_wrap():
    solution = {f"xring.n{index}": 0.5 + index / 100 for index in range(40)}
    solution["xbgr.vref"] = 1.2
    lines = fit.guess_lines(solution, ["XBGR.vref"])
    assert lines[0].startswith(".nodeset ") and all(line.startswith("+ ") for line in lines[1:])
    assert all(len(line) <= 200 for line in lines)
    text = " ".join(lines)
    assert "xbgr.vref" not in text
    assert "v(xring.n7)=0.57" in text and text.count("v(") == 40
    assert fit.guess_lines({}) == []


# BAND SWEEPS
def fake_bands(monkeypatch, centres, gain=1e9):
    """ring_sweep on a table of band centres, recording each call's band, windows and start."""
    calls = []

    def sweep(ctx, held, band, low_hz, high_hz, starts=None, start_from=None):
        calls.append((band, low_hz, high_hz, start_from))
        return {vd: centres[band] + gain * vd for vd in fit.VD_POINTS}
    monkeypatch.setattr(fit, "ring_sweep", sweep)
    return calls


def test_full_sweep_sizes_each_band_from_the_one_below_and_starts_from_it(monkeypatch):
    centres = {band: 2e9 * 1.1 ** band for band in range(8)}
    calls = fake_bands(monkeypatch, centres)
    table = fit.ring_bands(None, None, fit.Starts())
    assert sorted(table) == list(range(8))
    assert calls[0] == (0, fit.FIRST_BAND_LOW_HZ, fit.FIRST_BAND_HIGH_HZ, None)
    band, low, high, start_from = calls[3]
    assert band == 3 and start_from == 2
    assert low == pytest.approx(0.98 * (centres[2] - 0.3e9))
    assert high == pytest.approx(1.15 * (centres[2] + 0.3e9))


@pytest.mark.parametrize("centre_7, measured", [(3.6e9, [7, 6, 5]), (3.1e9, [7, 6])])
def test_top_sweep_stops_below_the_target_after_two_bands_at_least(monkeypatch, centre_7, measured):
    centres = {band: centre_7 / 1.1 ** (7 - band) for band in range(8)}
    calls = fake_bands(monkeypatch, centres)
    table = fit.ring_bands_top(None, None, 3.2e9, fit.Starts())
    assert [call[0] for call in calls] == measured
    assert sorted(table) == sorted(measured)
    assert calls[0][1:] == (fit.FIRST_BAND_LOW_HZ, 2 * fit.FIRST_BAND_HIGH_HZ, None)
    assert calls[1][1] == pytest.approx(0.8 * (centres[7] - 0.3e9)) and calls[1][3] == 7


STEPPED_LOG = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n" + SOLUTION_LOG


def test_starts_hand_on_a_solution_while_newton_converges_from_it():
    starts = fit.Starts()
    assert starts.guess(3) is None
    starts.note(STEPPED_LOG, guessed=False, band=3)
    assert starts.guess(3)["xring.op0"] == pytest.approx(1.72512)
    starts.note(SOLUTION_LOG, guessed=True, band=4)
    assert starts.helps and starts.guess(4) is not None


def test_starts_stop_after_a_started_deck_still_steps():
    starts = fit.Starts()
    starts.note(STEPPED_LOG, guessed=False, band=3)
    starts.note(STEPPED_LOG, guessed=True, band=4)
    assert not starts.helps
    assert starts.guess(3) is None and starts.guess(4) is None
