import json
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
for folder in ("model", "tests/logic", "benches"):
    sys.path.insert(0, str(ROOT / folder))

import closed_loop  # noqa: E402
import icarus  # noqa: E402
import logic  # noqa: E402
import run as logic_run  # noqa: E402


# RESET TEST
def test_reset_test_counts_an_output_left_out_of_reset(tmp_path, monkeypatch):
    source = (ROOT / "rtl" / "sporl_ctrl.sv").read_text()
    line = "      trim          <= 5'd16;\n"
    assert source.count(line) == 1
    copy = tmp_path / "sporl_ctrl.sv"
    copy.write_text(source.replace(line, ""))
    monkeypatch.setattr(icarus, "RTL", [*icarus.RTL[:2], copy])
    monkeypatch.setattr(icarus, "BUILD", tmp_path)
    assert logic.reset_unknown() == 5


def test_reset_test_of_the_product_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(icarus, "BUILD", tmp_path)
    assert logic.reset_unknown() >= 0


# PARAMETER SETS
def set_tree(tmp_path):
    """A tree with one cell and one fit file, and the four sets, the corners' fitted on it."""
    (tmp_path / "analog").mkdir()
    (tmp_path / "analog" / "ring.spice").write_text(".subckt ring a b\n.ends\n")
    (tmp_path / "model").mkdir()
    (tmp_path / "model" / "fit.py").write_text("FIT = 1\n")
    cases = tmp_path / "tests" / "cases"
    cases.mkdir(parents=True)
    shutil.copy(ROOT / "tests" / "cases" / "params_design.json", cases)
    digest = logic_run.parameter_file.sources_digest(tmp_path)
    for corner in logic_run.CORNERS:
        made = json.loads((ROOT / "tests" / "cases" / f"params_{corner}.json").read_text())
        made["sources_sha256"] = digest
        (cases / f"params_{corner}.json").write_text(json.dumps(made))
    return cases


def test_the_four_sets_are_taken_in_order(tmp_path):
    cases = set_tree(tmp_path)
    found = logic_run.parameter_sets(cases, tmp_path)
    assert [path.name for path in found] == ["params_design.json", "params_tt.json", "params_slow.json",
                                             "params_fast.json"]


@pytest.mark.parametrize("name", ["params_design.json", "params_tt.json", "params_slow.json",
                                  "params_fast.json"])
def test_a_missing_set_stops_the_bench(tmp_path, name):
    cases = set_tree(tmp_path)
    (cases / name).unlink()
    with pytest.raises(logic_run.RunError, match=f"no {name}"):
        logic_run.parameter_sets(cases, tmp_path)


def test_a_set_fitted_on_other_cells_stops_the_bench(tmp_path):
    cases = set_tree(tmp_path)
    (tmp_path / "analog" / "ring.spice").write_text(".subckt ring a b c\n.ends\n")
    with pytest.raises(logic_run.RunError, match="make params CORNER=tt"):
        logic_run.parameter_sets(cases, tmp_path)


@pytest.mark.parametrize("corner", logic_run.CORNERS)
def test_one_stale_or_unsigned_set_stops_the_bench(tmp_path, corner):
    cases = set_tree(tmp_path)
    path = cases / f"params_{corner}.json"
    made = json.loads(path.read_text())
    made["sources_sha256"] = "0" * 64
    path.write_text(json.dumps(made))
    with pytest.raises(logic_run.RunError, match=f"make params CORNER={corner}"):
        logic_run.parameter_sets(cases, tmp_path)
    del made["sources_sha256"]
    path.write_text(json.dumps(made))
    with pytest.raises(logic_run.RunError, match="missing"):
        logic_run.parameter_sets(cases, tmp_path)


def test_a_garbled_set_stops_the_bench(tmp_path):
    cases = set_tree(tmp_path)
    (cases / "params_slow.json").write_text('{"corner": "slow", ')
    with pytest.raises(logic_run.RunError, match="params_slow.json"):
        logic_run.parameter_sets(cases, tmp_path)


# RESULTS OF THE COCOTB CASES
def test_results_list_each_case_with_its_outcome(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testsuite>"
                    "<testcase name=\"cold_start/msel=0\"/>"
                    "<testcase name=\"wake_band_lost\"><failure message=\"no lock\"/></testcase>"
                    "<testcase name=\"ref_phase_jump\"><error message=\"crash\"/></testcase>"
                    "</testsuite></testsuites>")
    assert logic_run.read_results(path) == [("cold_start/msel=0", True), ("wake_band_lost", False),
                                            ("ref_phase_jump", False)]


def test_missing_empty_or_garbled_results_fail(tmp_path):
    with pytest.raises(logic_run.RunError):
        logic_run.read_results(tmp_path / "none.xml")
    empty = tmp_path / "empty.xml"
    empty.write_text("<testsuites><testsuite/></testsuites>")
    with pytest.raises(logic_run.RunError):
        logic_run.read_results(empty)
    garbled = tmp_path / "garbled.xml"
    garbled.write_text("<testsuites><testcase name=")
    with pytest.raises(logic_run.RunError):
        logic_run.read_results(garbled)


# PHASE SETTLING
def test_settled_at_finds_the_last_run_in_the_band():
    errors = [(k * 10e-9, 1e-9 / (k + 1)) for k in range(40)]
    errors += [(400e-9 + k * 10e-9, 20e-12) for k in range(40)]
    # 1 ns / (k + 1) first drops under 50 ps at k = 20
    assert closed_loop.settled_at(errors) == pytest.approx(errors[20][0])
    kicked = errors + [(800e-9, -60e-12)] + [(810e-9 + k * 10e-9, 1e-12) for k in range(31)]
    assert closed_loop.settled_at(kicked) is None
    kicked.append((1200e-9, 0.0))
    assert closed_loop.settled_at(kicked) == pytest.approx(810e-9)


def test_settled_at_needs_both_signs_inside():
    leading = [(k * 10e-9, -40e-12) for k in range(32)]
    assert closed_loop.settled_at(leading) == 0.0
    lagging = [(k * 10e-9, 60e-12) for k in range(32)]
    assert closed_loop.settled_at(lagging) is None


# FCOUNT RUN
def test_expected_count_takes_the_rises_inside_the_window_only():
    # 6 of the first burst's 20 rises come before en rises, 8 of the second's after en falls
    assert logic.fcount_expected() == 26


def test_expected_count_follows_the_bursts(monkeypatch):
    monkeypatch.setattr(logic, "CK_BURSTS", ((1541.8, 5), (1600.0, 3)))
    assert logic.fcount_expected() == 8
    monkeypatch.setattr(logic, "CK_BURSTS", ((1850.13, 10),))
    assert logic.fcount_expected() == 7


def test_a_rise_near_either_window_edge_is_refused(monkeypatch):
    for start in (1540.7, 1860.9):
        monkeypatch.setattr(logic, "CK_BURSTS", ((start, 3),))
        with pytest.raises(logic.LogicBenchError, match="too near"):
            logic.fcount_expected()


def test_enable_edges_must_be_measured_and_on_time():
    good = {"en_rise": 1541.07e-9, "en_fall": 1861.08e-9}
    logic.check_enable(good)
    for key in good:
        with pytest.raises(logic.LogicBenchError, match=key):
            logic.check_enable({name: value for name, value in good.items() if name != key})
    for late in ({"en_rise": 1542.1e-9}, {"en_fall": 1860.9e-9}, {"en_rise": 1861.07e-9}):
        with pytest.raises(logic.LogicBenchError):
            logic.check_enable({**good, **late})
