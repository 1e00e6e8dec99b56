import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from sporlsim import ngspice  # noqa: E402

DECK = ROOT / "benches" / "cp_charge.sp"
CELLS = ROOT / "tests" / "behavioural" / "cells.spice"
HEADER = "* tt\n.temp 27\n.param vdd=1.2\n.param vdd25=2.5\n"
ICP = "Bicp icp vss V = 47u*exp(0.0414*(V(code) - 16))"
STEP = "set tmax = 1p"
SPREADS = ("p5", "m5", "p20", "m20", "p100", "m100", "p300", "m300")


def run_deck(folder, cells):
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text(HEADER)
    netlist.write_text(cells)
    # The stand-in switches its whole current within about 2 ps and has no capacitance to hold
    # the step down, so it runs at a finer step than the transistor bench needs.
    text = DECK.read_text()
    assert "\nset tmax = " in text
    lines = [STEP if line.startswith("set tmax = ") else line for line in text.splitlines()]
    deck = ngspice.compose(lines[0], "\n".join(lines[1:]), header.name, netlist.name)
    figures, _ = ngspice.run(deck, folder, name="cp_charge")
    return figures


def gains(figures, code):
    return [figures[f"gain_c{code}_{name}"] for name in SPREADS]


def test_an_ideal_pump_reads_a_gain_of_one(tmp_path):
    figures = run_deck(tmp_path, CELLS.read_text())
    assert figures["icp_c4_ua"] == pytest.approx(47 * 2.718281828 ** (-0.0414 * 12), rel=1e-3)
    assert figures["icp_c27_ua"] == pytest.approx(47 * 2.718281828 ** (0.0414 * 11), rel=1e-3)
    for code in (4, 27):
        assert figures[f"x0_c{code}_ps"] == pytest.approx(0, abs=0.05)
        assert gains(figures, code) == pytest.approx([1.0] * 8, abs=0.01)
    assert 0.99 < figures["gain_min"] <= figures["gain_max"] < 1.01


def test_twice_the_charge_of_the_dc_current_reads_two(tmp_path):
    cells = CELLS.read_text()
    assert ICP in cells
    figures = run_deck(tmp_path, cells.replace(ICP, ICP + "*(1 + (time > 0))"))
    for code in (4, 27):
        assert gains(figures, code) == pytest.approx([2.0] * 8, abs=0.02)


def test_up_and_dn_swapped_after_the_operating_point_read_a_negative_gain(tmp_path):
    cells = CELLS.read_text()
    up, dn = "(0.5 + 0.5*tanh(4*(V(up) - V(upb))))", "(0.5 + 0.5*tanh(4*(V(dn) - V(dnb))))"
    assert cells.count(up) == 2 and cells.count(dn) == 2
    late = "(time > 0)"
    swapped = cells.replace(up, "UP").replace(dn, "DN")
    swapped = swapped.replace("UP", f"({late}*{dn} + (1 - {late})*{up})")
    swapped = swapped.replace("DN", f"({late}*{up} + (1 - {late})*{dn})")
    figures = run_deck(tmp_path, swapped)
    assert figures["icp_c4_ua"] > 0
    assert gains(figures, 4) == pytest.approx([-1.0] * 8, abs=0.01)
    assert figures["gain_max"] < 0


def test_an_unequal_gain_is_the_worst_in_either_order(tmp_path):
    cells = CELLS.read_text()
    assert "V(code) - 16" in cells
    # a pump whose transient current grows with the code gives code 27 the larger gain
    figures = run_deck(tmp_path, cells.replace(ICP, ICP + "*(1 + (time > 0)*V(code)/27)"))
    assert figures["gain_max"] == pytest.approx(figures["gain_c27_max"])
    assert figures["gain_min"] == pytest.approx(figures["gain_c4_min"])
    assert figures["gain_c4_min"] < figures["gain_c27_max"]
    # and one whose current shrinks with the code gives code 4 the larger gain
    figures = run_deck(tmp_path / "down", cells.replace(ICP, ICP + "*(1 + (time > 0)*(27 - V(code))/27)"))
    assert figures["gain_max"] == pytest.approx(figures["gain_c4_max"])
    assert figures["gain_min"] == pytest.approx(figures["gain_c27_min"])


def test_a_missing_pump_fails(tmp_path):
    cells = CELLS.read_text()
    start = cells.index(".subckt cp ")
    end = cells.index(".ends cp") + len(".ends cp")
    with pytest.raises(ngspice.SimulationError):
        run_deck(tmp_path, cells[:start] + cells[end:])
