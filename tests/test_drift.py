import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import ring_drift  # noqa: E402


def straight(centre, kvco):
    return [centre - 0.3 * kvco, centre, centre + 0.3 * kvco]


def bands_at(scale):
    # bands 12 % apart, 1 GHz/V, all moved by scale
    return {band: straight(2.0e9 * 1.12 ** band * scale, 1.0e9) for band in range(8)}


def centres_of(curves):
    return {band: curve[1] for band, curve in curves.items()}


def figures_of(cold, hot):
    return ring_drift.figures({-40.0: centres_of(cold), 125.0: centres_of(hot)}, {-40.0: cold, 125.0: hot})


def figure(lines, name):
    for line in lines:
        key, _, value = line.partition(" = ")
        if key == name:
            return float(value)
    raise KeyError(name)


def test_drift_of_a_known_shift():
    # hot runs 3.3 % slower than cold over 165 K: -200 ppm/K
    cold, hot = bands_at(1.0), bands_at(1 / 1.033)
    lines = figures_of(cold, hot)
    expected = (1 / 1.033 - 1) / ((1 + 1 / 1.033) / 2) / 165 * 1e6
    assert figure(lines, "band3_drift_ppm_k") == pytest.approx(expected, abs=0.1)
    assert figure(lines, "drift_ppm_k_max") == pytest.approx(abs(expected), abs=0.1)


def test_band_picked_cold_is_read_hot_with_the_right_sign():
    cold, hot = bands_at(1.0), bands_at(1 / 1.033)
    found = ring_drift.crossing(centres_of(cold), cold, hot, 3.2e9)
    band = found["band"]
    centre_cold, centre_hot = cold[band][1], hot[band][1]
    assert found["vd_start"] == pytest.approx((3.2e9 - centre_cold) / 1e9)
    assert found["vd_other"] == pytest.approx((3.2e9 - centre_hot) / 1e9)
    assert found["vd_other"] > found["vd_start"]
    assert found["kvco_other"] == pytest.approx(1e9)


def test_target_out_of_reach_at_the_other_extreme():
    cold = bands_at(1.0)
    hot = {band: straight(curve[1] * 0.7, 1.0e8) for band, curve in cold.items()}
    lines = figures_of(cold, hot)
    assert figure(lines, "all_reached") == 0
    assert figure(lines, "vd_other_max") > ring_drift.SPAN_V


def test_header_without_one_temperature_line_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.2\n")
    ctx = type("Ctx", (), {})()
    ctx.folder, ctx.header = tmp_path, header
    with pytest.raises(ring_drift.DriftError):
        ring_drift.at_temperature(ctx, -40.0)


def test_least_kvco_at_the_other_extreme_is_the_smallest_crossing():
    # hot Kvco falls to 0.7 GHz/V in every band, cold stays at 1 GHz/V
    cold = bands_at(1.0)
    hot = {band: straight(curve[1] / 1.02, 0.7e9) for band, curve in cold.items()}
    lines = figures_of(cold, hot)
    assert figure(lines, "kvco_other_min_mhz_v") == pytest.approx(700.0)
    assert figure(lines, "vd_other_max") > 0


def test_out_of_reach_gives_no_kvco():
    cold = bands_at(1.0)
    hot = {band: straight(curve[1] * 0.7, 1.0e8) for band, curve in cold.items()}
    lines = figures_of(cold, hot)
    assert figure(lines, "kvco_other_min_mhz_v") == 0.0


def test_bands_picked_at_either_end_are_measured():
    # hot runs 6 % slow, so 2.8 GHz falls nearer the next band up when hot
    cold = centres_of(bands_at(1.0))
    hot = centres_of(bands_at(1 / 1.06))
    picked_cold = {min(cold, key=lambda band: abs(cold[band] - target)) for target in ring_drift.TARGETS}
    picked_hot = {min(hot, key=lambda band: abs(hot[band] - target)) for target in ring_drift.TARGETS}
    assert picked_cold != picked_hot
    assert ring_drift.picked_bands({-40.0: cold, 125.0: hot}) == sorted(picked_cold | picked_hot)
    assert ring_drift.picked_bands({-40.0: hot, 125.0: cold}) == sorted(picked_cold | picked_hot)


def test_figures_need_only_the_picked_bands_curves():
    cold, hot = bands_at(1.0), bands_at(1 / 1.033)
    picked = ring_drift.picked_bands({-40.0: centres_of(cold), 125.0: centres_of(hot)})
    assert len(picked) < 8
    whole = figures_of(cold, hot)
    part = ring_drift.figures({-40.0: centres_of(cold), 125.0: centres_of(hot)},
                              {-40.0: {band: cold[band] for band in picked},
                               125.0: {band: hot[band] for band in picked}})
    assert part == whole


def test_a_picked_band_without_its_curve_fails():
    cold, hot = bands_at(1.0), bands_at(1 / 1.033)
    picked = ring_drift.picked_bands({-40.0: centres_of(cold), 125.0: centres_of(hot)})
    with pytest.raises(ring_drift.DriftError):
        ring_drift.figures({-40.0: centres_of(cold), 125.0: centres_of(hot)},
                           {-40.0: {band: cold[band] for band in picked[1:]},
                            125.0: {band: hot[band] for band in picked}})


def test_a_band_without_its_centre_fails():
    cold, hot = bands_at(1.0), bands_at(1 / 1.033)
    centres = centres_of(hot)
    del centres[6]
    with pytest.raises(ring_drift.DriftError):
        ring_drift.figures({-40.0: centres_of(cold), 125.0: centres}, {-40.0: cold, 125.0: hot})
