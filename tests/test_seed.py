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
