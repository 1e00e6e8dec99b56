import math
import pathlib
import random
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import ctrl_math  # noqa: E402
import icarus  # noqa: E402


def icp_ratio(code):
    return ctrl_math.trim_units(code) / ctrl_math.trim_width(code)


# TRIM ARITHMETIC
def test_design_point_gives_code_16():
    # 1050 MHz/V at N = 32 is a count difference of 201.6, so 201 and 202 sit either side
    assert ctrl_math.kvco_hz_per_v(201.6) == pytest.approx(1050e6)
    assert ctrl_math.trim_code(201, 2) == 16
    assert ctrl_math.trim_code(202, 2) == 16


def test_trim_lands_on_exact_ratios():
    # 36 M / delta equal to a code's (20 + m) / width, at either end and at M = 6
    assert ctrl_math.trim_code(288, 2) == 8    # 1.0 is 20/20
    assert ctrl_math.trim_code(144, 2) == 24   # 2.0 is 20/10
    assert ctrl_math.trim_code(403, 2) == 0    # 0.715 is nearest 20/28
    assert ctrl_math.trim_code(151, 0) == 16   # 216/151 is nearest 20/14


def test_trim_holds_icp_kvco_over_n_within_quantisation():
    for msel in (0, 1, 2):
        n = 4 * ctrl_math.ratio(msel)
        for delta in range(60, 320):
            wanted = (20 / 14) * (201.6 / delta) * (n / 32)
            if not icp_ratio(0) <= wanted <= icp_ratio(31):
                continue
            error = icp_ratio(ctrl_math.trim_code(delta, msel)) / wanted - 1
            assert abs(error) < 0.03, (msel, delta, error)


def test_trim_rises_with_ratio_and_falls_with_kvco():
    assert ctrl_math.trim_code(150, 0) < ctrl_math.trim_code(150, 2)
    assert ctrl_math.trim_code(120, 2) > ctrl_math.trim_code(240, 2)


def test_trim_picks_the_log_nearest_in_either_order_of_the_neighbours():
    # code 10 is 22/20, code 11 is 23/20; their geometric mean is 1.12472
    for delta in range(60, 320):
        wanted = 36 * 8 / delta
        code = ctrl_math.trim_code(delta, 2)
        if 0 < code < 31:
            here = abs(math.log(icp_ratio(code) / wanted))
            assert here <= abs(math.log(icp_ratio(code - 1) / wanted)) + 1e-12
            assert here <= abs(math.log(icp_ratio(code + 1) / wanted)) + 1e-12


def test_trim_clips_at_both_ends():
    assert ctrl_math.trim_code(4095, 0) == 0
    assert ctrl_math.trim_code(1, 2) == 31


def test_trim_refuses_bad_input():
    for delta in (0, -5, 4096, 12.5):
        with pytest.raises(ctrl_math.CalibrationInputError):
            ctrl_math.trim_code(delta, 2)
    with pytest.raises(ctrl_math.CalibrationInputError):
        ctrl_math.trim_code(150, 3)


# RELEASE LEVEL AND SEARCH
def test_release_level_on_each_side():
    # target 1024 at M = 8; vd = 0 reads 1000 over 128 cycles, +dV 1080, -dV 920
    assert ctrl_math.release_level(920, 250, 1080, 2) == ctrl_math.SEL_ZERO
    assert ctrl_math.release_level(920, 240, 1080, 2) == ctrl_math.SEL_PLUS
    assert ctrl_math.release_level(1000, 280, 1200, 2) == ctrl_math.SEL_MINUS
    # exactly half way stays at vd = 0
    assert ctrl_math.release_level(900, 244, 1072, 2) == ctrl_math.SEL_ZERO


def test_kvco_short_on_either_side():
    assert ctrl_math.kvco_short(900, 1000, 2)
    assert ctrl_math.kvco_short(1100, 1200, 2)
    assert ctrl_math.kvco_short(1100, 1000, 2)
    assert not ctrl_math.kvco_short(1000, 1100, 2)


def test_search_keeps_the_nearer_of_the_last_trial_and_its_neighbour():
    counts = [150, 170, 190, 210, 232, 258, 286, 318]
    band, zero, trials = ctrl_math.search(lambda band: counts[band], 2)
    assert (band, zero) == (5, 258)
    assert [trial for trial, _ in trials] == [4, 6, 5, 4]
    reverse = [170, 190, 210, 232, 254, 280, 300, 320]
    assert ctrl_math.search(lambda band: reverse[band], 2)[0] == 4


def test_search_stops_at_the_top_band():
    counts = [100, 110, 120, 130, 140, 150, 160, 170]
    band, zero, trials = ctrl_math.search(lambda band: counts[band], 2)
    assert band == 7 and len(trials) == 3


def test_search_refuses_a_garbled_count():
    with pytest.raises(ctrl_math.CalibrationInputError):
        ctrl_math.search(lambda band: -1, 2)
    with pytest.raises(ctrl_math.CalibrationInputError):
        ctrl_math.search(lambda band: 5000, 2)


# RTL AGAINST THE MIRROR
def test_rtl_trim_equals_the_mirror_for_every_difference_and_ratio():
    compiled = icarus.compile_bench("trim_tb", [ROOT / "tests" / "logic" / "trim_tb.sv"])
    rows = icarus.lines_of(icarus.run_bench(compiled), "trim")
    assert len(rows) == 3 * 4095
    wrong = [(msel, delta, code) for msel, delta, code in rows
             if code != ctrl_math.trim_code(delta, msel)]
    assert not wrong, wrong[:10]


def random_case(generator, msel):
    """Counts of a ring whose bands rise by 7 to 13 %, at a random scale."""
    scale = generator.uniform(0.7, 1.45)
    frequency = 1.95e9 * scale
    zero, minus, plus = [], [], []
    for _ in range(8):
        kvco = frequency * generator.uniform(0.24, 0.36)
        zero.append(int(frequency * 80e-9 + generator.random()))
        minus.append(int((frequency - 0.3 * kvco) * 320e-9 + generator.random()))
        plus.append(int((frequency + 0.3 * kvco) * 320e-9 + generator.random()))
        frequency *= generator.uniform(1.07, 1.13)
    return msel, zero, minus, plus


def test_rtl_calibration_equals_the_mirror(tmp_path):
    generator = random.Random(7)
    cases = [random_case(generator, msel) for msel in (0, 1, 2) for _ in range(40)]
    path = tmp_path / "cases.txt"
    path.write_text("".join(f"{msel} {' '.join(map(str, zero + minus + plus))}\n"
                            for msel, zero, minus, plus in cases))
    compiled = icarus.compile_bench("calibrate_tb", [ROOT / "tests" / "logic" / "calibrate_tb.sv"])
    rows = icarus.lines_of(icarus.run_bench(compiled, f"+cases={path}"), "calibration")
    assert len(rows) == len(cases)
    errors = 0
    for (msel, zero, minus, plus), (ratio, band, trim, level, cal_err, last) in zip(cases, rows):
        expected = ctrl_math.calibrate(lambda code: zero[code],
                                       lambda code: (minus[code], plus[code]), msel)
        errors += expected.cal_err
        assert ratio == msel
        assert (band, bool(cal_err), level) == (expected.band, expected.cal_err, expected.level)
        if not expected.cal_err:
            assert trim == expected.trim
            # the last count lies on the lock point's side, so the release never crosses vd = 0
            above = ctrl_math.kvco_target(msel) >= 4 * expected.count_zero
            assert last == (ctrl_math.SEL_PLUS if above else ctrl_math.SEL_MINUS)
            assert level in (ctrl_math.SEL_ZERO, last)
    # the scale reaches past both ends of the range in some cases, so cal_err is exercised
    assert 0 < errors < len(cases)
