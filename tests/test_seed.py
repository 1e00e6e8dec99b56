import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

from sporlsim import ngspice, seed  # noqa: E402


def test_self_heating_is_turned_off_only_where_unset():
    text = "XQ1 c b e vss npn13G2 Nx=1\nXQ2 c b e vss npn13G2 Nx=8 selft=0\nXM1 d g s b sg13_hv_nmos w=1u\n"
    cool = seed.without_self_heating(text).splitlines()
    assert cool[0] == "XQ1 c b e vss npn13G2 Nx=1 selft=0"
    assert cool[1] == "XQ2 c b e vss npn13G2 Nx=8 selft=0"
    assert cool[2] == "XM1 d g s b sg13_hv_nmos w=1u"


def test_initial_solution_reads_the_table():
    log = ("Initial Transient Solution\n--------------------------\n\nNode   Voltage\n----   -------\n"
           "vdd25  2.5\nxdut.vcp  1.4975\nv25#branch  -0.01\n\nNo. of Data Rows : 3\nfoo 9\n")
    found = seed.initial_solution(log)
    assert found == {"vdd25": 2.5, "xdut.vcp": 1.4975, "v25#branch": -0.01}


def test_missing_initial_solution_fails():
    with pytest.raises(ngspice.SimulationError):
        seed.initial_solution("Error: Transient op failed, timestep too small\n")


def test_seed_values_are_parsed_and_garbage_is_not():
    text = "v(xbgr.vref) = 1.199876e+00\nv(vcm) = 1.497496e+00\nvcm = garbage\nStack = 0 bytes.\n"
    assert seed.parse(text) == {"xbgr.vref": 1.199876, "vcm": 1.497496}


def test_ic_line_names_the_instance_and_the_level_nets():
    values = {node: 1.0 for node in seed.NODES + seed.LEVELS}
    line = seed.ic_line(values, "xdut.xbgr", {"vcm": "xdut.vcm", "vcmp": "xdut.vcmp", "vcmn": "xdut.vcmn"})
    assert line.startswith(".ic v(xdut.xbgr.vref)=1.000000")
    assert "v(xdut.vcmn)=1.000000" in line


def test_guess_puts_the_top_nodes_below_the_supply_given():
    line = seed.guess_line("xbgr", {"vcm": "vcm", "vcmp": "vcmp", "vcmn": "vcmn"}, 2.375)
    assert line.startswith(".nodeset ")
    assert f"v(xbgr.c1)={2.375 - seed.TOP['c1']:.4g}" in line
    assert f"v(xbgr.vref)={seed.GROUNDED['vref']:g}" in line
    assert "v(vcmn)=1.35" in line


# GMIN RETRY
CONVERGENCE_LOG = ("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
                   "Error: Transient op failed, timestep too small\n")
DECK = "* loop\n.include cells.spice\n.option method=trap\n.control\ntran 1p 1n\n.endc\n.end\n"
SOLVED = "Initial Transient Solution\n--------------------------\n\nNode   Voltage\n----   -------\nvcp  1.5\n\n"


def test_convergence_failure_is_told_from_other_errors():
    assert seed.convergence_failure(CONVERGENCE_LOG) == "Warning: Dynamic gmin stepping failed"
    assert seed.convergence_failure("Error: unknown subckt: xring\n") is None
    assert seed.convergence_failure("") is None


class FakeRuns:
    """ngspice.run_timed stand-in: the first run writes first_log and fails, later runs solve."""

    def __init__(self, folder, first_log):
        self.folder, self.first_log, self.decks = folder, first_log, []

    def __call__(self, deck, folder, name="deck", timeout=None):
        self.decks.append((name, deck))
        if len(self.decks) == 1 and self.first_log is not None:
            (self.folder / f"{name}.log").write_text(self.first_log)
            error = ngspice.SimulationError(f"{name}.log: failed")
            error.cpu = 2.0
            raise error
        return {}, SOLVED, 3.0


def deck_and_cells(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("XQ1 c b e vss npn13G2 Nx=1\n")
    return DECK.replace("cells.spice", str(cells)), cells


def context(tmp_path):

    class Context:
        folder = tmp_path
    return Context()


def test_seed_retries_with_gmin_only_on_a_convergence_failure(tmp_path, monkeypatch, capsys):
    runs = FakeRuns(tmp_path, CONVERGENCE_LOG)
    monkeypatch.setattr(ngspice, "run_timed", runs)
    nodeset, retried, cpu = seed.whole(context(tmp_path), *deck_and_cells(tmp_path), "whole_seed")
    assert retried and cpu == pytest.approx(5.0)
    assert nodeset == ".nodeset v(vcp)=1.5"
    assert [name for name, _ in runs.decks] == ["whole_seed", "whole_seed_gmin"]
    assert seed.SEED_RETRY not in runs.decks[0][1] and seed.SEED_RETRY in runs.decks[1][1]
    assert "retrying with .option gmin=1e-10" in capsys.readouterr().err


def test_seed_does_not_retry_other_errors(tmp_path, monkeypatch):
    runs = FakeRuns(tmp_path, "Error: unknown subckt: xring\n")
    monkeypatch.setattr(ngspice, "run_timed", runs)
    with pytest.raises(ngspice.SimulationError):
        seed.whole(context(tmp_path), *deck_and_cells(tmp_path), "whole_seed")
    assert len(runs.decks) == 1


def test_seed_that_converges_is_not_retried(tmp_path, monkeypatch):
    runs = FakeRuns(tmp_path, None)
    monkeypatch.setattr(ngspice, "run_timed", runs)
    _, retried, cpu = seed.whole(context(tmp_path), *deck_and_cells(tmp_path), "whole_seed")
    assert not retried and cpu == 3.0 and len(runs.decks) == 1


# HBTS STARTED OFF
NETLIST = """* two cells
.subckt pair a b e vss
XQ1 a b e vss npn13G2 Nx=1  ; inline comment npn13G2
XQ2 b a e vss
+ NPN13G2 Nx=2
XR1 a vss vss rppd w=1u l=2u
* XQ9 a b e vss npn13G2 Nx=1
.ends pair
.subckt top a b vss
Xleft a b el vss pair
Xright b a er vss pair
XQref a a e0 vss npn13G2 Nx=1
.ends top
.subckt pair a b e vss
XQ3 a b e vss npn13G2 Nx=1
.ends pair
"""
DECK_LINES = """* bench
Xdut n1 n2 0 top
Xspare n3 n4 0 0 npn13G2 Nx=1
.control
xq7 is not an instance here
.endc
"""


def test_every_hbt_is_named_down_the_hierarchy_once():
    devices = seed.hbt_devices([NETLIST, DECK_LINES])
    assert devices == ["q.xdut.xleft.xq1.qnpn13g2", "q.xdut.xleft.xq2.qnpn13g2",
                       "q.xdut.xright.xq1.qnpn13g2", "q.xdut.xright.xq2.qnpn13g2",
                       "q.xdut.xqref.qnpn13g2", "q.xspare.qnpn13g2"]


def test_a_netlist_without_hbts_names_none_and_an_unplaced_cell_counts_nothing():
    assert seed.hbt_devices(["XM1 d g s b sg13_hv_nmos w=1u\n"]) == []
    assert seed.hbt_devices([NETLIST]) == []


def test_a_garbled_or_endless_netlist_fails():
    with pytest.raises(ngspice.SimulationError):
        seed.hbt_devices(["+ NPN13G2 Nx=2\n"])
    with pytest.raises(ngspice.SimulationError):
        seed.hbt_devices([".subckt loop a\nXin a loop\n.ends loop\nXtop n loop\n"])


def test_hbts_start_off_above_tnom_only():
    devices = ["q.xdut.xq1.qnpn13g2", "q.xq2.qnpn13g2"]
    assert seed.off_lines(devices, 125.0) == [
        "alter @q.xdut.xq1.qnpn13g2[off]=1", "alter @q.xq2.qnpn13g2[off]=1"]
    assert seed.off_lines(devices, 27.5) == seed.off_lines(devices, 125.0)
    assert seed.off_lines(devices, 27.0) == []
    assert seed.off_lines(devices, -40.0) == []
