import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import osc  # noqa: E402
from sporlsim import measure  # noqa: E402

VDS = [round(0.1 * step, 1) for step in range(-4, 5)]


def line(centre, gain, curve=0.0, vds=VDS):
    return [centre + gain * vd + curve * vd * vd for vd in vds]


def runs_for(centre, gain, vdd25=0.0, vdd12=0.0, vcm=0.0, power=8e-3):
    """Runs of one band as the bench reads them, with known sensitivities."""
    found = {"vd": {vd: (freq, power) for vd, freq in zip(osc.VD_LEVELS, line(centre, gain, vds=osc.VD_LEVELS))}}
    step = osc.STEP
    for name, slope in (("vdd25", vdd25 * centre), ("vdd12", vdd12 * centre), ("vcm", vcm)):
        found[f"{name}_plus"] = centre + slope * step
        found[f"{name}_minus"] = centre - slope * step
    return found


# SECANT
def test_secant_of_a_straight_line_is_its_slope_with_no_deviation():
    slope, deviation = osc.secant(VDS, line(3e9, 1e9))
    assert slope == pytest.approx(1e9)
    assert deviation == pytest.approx(0.0, abs=1e-9)


def test_secant_of_a_parabola_deviates_by_half():
    # slopes of the end segments are 0.5 and 1.5 GHz/V against a 1 GHz/V secant
    slope, deviation = osc.secant(VDS, line(3e9, 1e9, curve=1e9))
    assert slope == pytest.approx(1e9)
    assert deviation == pytest.approx(50.0)


def test_secant_ignores_points_outside_the_span():
    freqs = line(3e9, 1e9)
    freqs[0] -= 0.5e9
    freqs[-1] += 0.5e9
    slope, deviation = osc.secant(VDS, freqs)
    assert slope == pytest.approx(1e9)
    assert deviation == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("freqs", [line(3e9, -1e9), line(3e9, 1e9)[:-1] + [float("nan")]])
def test_secant_fails_on_a_falling_or_broken_sweep(freqs):
    with pytest.raises(measure.MeasureError):
        osc.secant(VDS, freqs)


def test_secant_fails_when_the_sweep_stops_short():
    with pytest.raises(measure.MeasureError):
        osc.secant(VDS[2:-2], line(3e9, 1e9)[2:-2])


# OVERLAP
def test_overlap_is_shared_range_over_the_larger_span():
    bands = {0: ([-0.4, 0.4], [1.0e9, 2.0e9]), 1: ([-0.4, 0.4], [1.6e9, 2.8e9])}
    assert osc.overlap(bands) == pytest.approx(100 * 0.4 / 1.2)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_overlap_picks_the_least_pair_in_either_order(order):
    table = {0: [1.0e9, 2.0e9], 1: [1.5e9, 2.5e9], 2: [2.3e9, 3.3e9]}
    bands = {band: ([-0.4, 0.4], table[band]) for band in order}
    assert osc.overlap(bands) == pytest.approx(20.0)


def test_overlap_is_negative_for_a_gap():
    bands = {0: ([-0.4, 0.4], [1.0e9, 2.0e9]), 1: ([-0.4, 0.4], [2.2e9, 3.2e9])}
    assert osc.overlap(bands) == pytest.approx(-20.0)


def test_overlap_fails_on_bands_that_are_not_neighbours():
    bands = {0: ([-0.4, 0.4], [1.0e9, 2.0e9]), 2: ([-0.4, 0.4], [1.6e9, 2.8e9])}
    with pytest.raises(measure.MeasureError):
        osc.overlap(bands)


# LOCK POINT
@pytest.mark.parametrize("target, expected", [(3.2e9, 0.2), (2.8e9, -0.2), (3.05e9, 0.05)])
def test_lock_point_finds_vd_with_its_sign(target, expected):
    vd, slope = osc.lock_point(VDS, line(3e9, 1e9), target)
    assert vd == pytest.approx(expected)
    assert slope == pytest.approx(1e9)


def test_lock_point_reports_the_local_slope():
    vd, slope = osc.lock_point(VDS, line(3e9, 1e9, curve=1e9), 3e9 + 1e9 * 0.35 + 1e9 * 0.35 ** 2)
    assert vd == pytest.approx(0.35, abs=2e-3)
    assert slope == pytest.approx(1.7e9)


def test_lock_point_outside_the_band_is_none():
    assert osc.lock_point(VDS, line(3e9, 1e9), 3.5e9) is None
    assert osc.lock_point(VDS, line(3e9, 1e9), 2.5e9) is None


def test_lock_point_fails_on_a_falling_sweep():
    with pytest.raises(measure.MeasureError):
        osc.lock_point(VDS, line(3e9, -1e9), 3e9)


# NEAREST BAND
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_nearest_band_takes_the_closer_centre_in_either_order(order):
    table = {0: line(2.30e9, 1e9), 1: line(2.45e9, 1e9)}
    bands = {band: (VDS, table[band]) for band in order}
    assert osc.nearest_band(bands, 2.4e9) == 1
    assert osc.nearest_band(bands, 2.35e9) == 0


def test_nearest_band_takes_the_lower_band_on_a_tie():
    bands = {1: (VDS, line(2.5e9, 1e9)), 0: (VDS, line(2.3e9, 1e9))}
    assert osc.nearest_band(bands, 2.4e9) == 0


def test_nearest_band_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        osc.nearest_band({}, 2.4e9)


# SENSITIVITY
def test_sensitivity_is_a_fraction_per_volt_with_its_sign():
    assert osc.sensitivity(1.001e9, 0.999e9, 0.05, 1e9) == pytest.approx(0.02)
    assert osc.sensitivity(0.999e9, 1.001e9, 0.05, 1e9) == pytest.approx(-0.02)


def test_sensitivity_fails_without_a_step():
    with pytest.raises(measure.MeasureError):
        osc.sensitivity(1.001e9, 0.999e9, 0.0, 1e9)


# FIGURES
def whole_set(**worst):
    results = {}
    for band in osc.BANDS:
        centre = 2e9 * 1.1 ** band
        results[band] = runs_for(centre, 0.3 * centre, vdd25=1e-3, vdd12=1e-5, vcm=5e6)
    for band, values in worst.items():
        results[int(band[1:])] = runs_for(2e9 * 1.1 ** int(band[1:]), 0.6e9, **values)
    return results


def test_figures_of_a_known_set():
    out = osc.figures(whole_set(), sensitivities=True)
    assert out["f_min_ghz"] == pytest.approx(2.0 * (1 - 0.3 * 0.4))
    assert out["f_max_ghz"] == pytest.approx(2.0 * 1.1 ** 7 * (1 + 0.3 * 0.4))
    assert out["kvco_b0_mhz_v"] == pytest.approx(600.0)
    assert out["kvco_lin_b3_pct"] == pytest.approx(0.0, abs=1e-6)
    assert out["ring_vdd25_ppm_v_max"] == pytest.approx(1000.0)
    assert out["ring_vcm_mhz_v_max"] == pytest.approx(5.0)
    assert out["power_mw"] == pytest.approx(8.0)
    # 2.8 GHz is farthest from its band's centre: band 4, 2.928 GHz at vd = 0 and 878 MHz/V
    assert out["vd_lock_max"] == pytest.approx(abs(2.8e9 - 2e9 * 1.1 ** 4) / (0.3 * 2e9 * 1.1 ** 4))
    assert out["kvco_at_lock_min_mhz_v"] == pytest.approx(0.3 * 2e3 * 1.1 ** 2)


@pytest.mark.parametrize("sign", [1, -1])
def test_figures_keep_the_worst_sensitivity_as_a_magnitude(sign):
    out = osc.figures(whole_set(b5={"vdd25": sign * 4e-3, "vdd12": -sign * 3e-4, "vcm": 2e7}),
                      sensitivities=True)
    assert out["ring_vdd25_ppm_v_max"] == pytest.approx(4000.0)
    assert out["ring_vdd12_ppm_v_max"] == pytest.approx(300.0)
    assert out["ring_vdd25_b5_ppm_v"] == pytest.approx(sign * 4000.0)
    assert out["ring_vdd12_b5_ppm_v"] == pytest.approx(-sign * 300.0)
    assert out["ring_vcm_mhz_v_max"] == pytest.approx(20.0)


@pytest.mark.parametrize("worst", ["b2", "b6"])
def test_figures_pick_the_worst_band_wherever_it_lies(worst):
    out = osc.figures(whole_set(**{worst: {"vdd25": -3e-3, "vdd12": 1e-4}}), sensitivities=True)
    assert out["ring_vdd25_ppm_v_max"] == pytest.approx(3000.0)
    assert out["ring_vdd12_ppm_v_max"] == pytest.approx(100.0)


def test_figures_mark_a_target_outside_its_band():
    results = whole_set()
    results[5] = runs_for(2e9 * 1.1 ** 5, 1e7)
    assert osc.figures(results)["vd_lock_max"] == osc.OUT_OF_RANGE


def test_figures_fail_when_no_target_is_in_its_band():
    results = {band: runs_for(1e9 * (band + 1), 1e8) for band in osc.BANDS}
    with pytest.raises(measure.MeasureError):
        osc.figures(results)


def test_figures_fail_on_a_missing_run():
    results = whole_set()
    del results[4]["vdd25_minus"]
    with pytest.raises(measure.MeasureError):
        osc.figures(results)


def test_sensitivities_fail_on_a_missing_vdd12_run():
    results = whole_set()
    del results[4]["vdd12_plus"]
    with pytest.raises(measure.MeasureError):
        osc.figures(results, sensitivities=True)


def test_plain_run_needs_and_prints_no_sensitivity_beyond_vdd25():
    results = whole_set()
    for runs in results.values():
        for name in ("vdd12_plus", "vdd12_minus", "vcm_plus", "vcm_minus"):
            del runs[name]
    out = osc.figures(results)
    assert out["ring_vdd25_ppm_v_max"] == pytest.approx(1000.0)
    assert out["vd_lock_max"] == osc.figures(whole_set(), sensitivities=True)["vd_lock_max"]
    assert not [name for name in out if "vdd12" in name or "vcm" in name]


def test_common_mode_windows_only_with_sensitivities():
    assert [offset for _, _, offset in osc.main_plan(3)] == [0.0] * len(osc.VD_LEVELS)
    assert [vd for _, vd, _ in osc.main_plan(3)] == list(osc.VD_LEVELS)
    assert [offset for _, _, offset in osc.main_plan(3, sensitivities=True)][-2:] == [osc.STEP, -osc.STEP]


def test_figures_fail_on_a_missing_vd_level():
    results = whole_set()
    del results[3]["vd"][0.3]
    with pytest.raises(measure.MeasureError):
        osc.figures(results)


def test_figures_fail_on_a_missing_band():
    results = whole_set()
    del results[6]
    with pytest.raises(measure.MeasureError):
        osc.figures(results)


def test_quick_look_gives_per_band_figures_only():
    results = {7: runs_for(4e9, 1e9)}
    out = osc.figures(results, whole=False)
    assert "f_max_ghz" not in out
    assert out["kvco_b7_mhz_v"] == pytest.approx(1000.0)


def test_garbled_sweep_fails():
    results = whole_set()
    results[2]["vd"][0.3] = (numpy.nan, 8e-3)
    with pytest.raises(measure.MeasureError):
        osc.figures(results)


# DECK
class DeckContext:
    header, netlist = "header.spice", "cells.spice"

    def params(self):
        return {"vdd": 1.2, "vdd25": 2.5}


@pytest.mark.parametrize("each_band", [False, True])
def test_every_band_input_of_the_ring_is_driven(each_band):
    text = osc.deck(DeckContext(), [(5, 0.0, 0.0)], None, ideal_bias=True, vdd25=2.55, each_band=each_band)
    ring = next(line for line in text.splitlines() if line.startswith("Xring "))
    for pin in ("band0", "band1", "band2"):
        assert pin in ring.split()
        driven = [line for line in text.splitlines()
                  if not line.startswith(("Xring", "*")) and pin in line.split()[1:3]]
        assert driven, f"{pin} is left floating"
    if each_band:
        assert "alter vband0 = 1.2" in text and "alter vband1 = 0.0" in text and "alter vband2 = 1.2" in text
