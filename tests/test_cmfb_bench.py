import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from sporlsim import ngspice  # noqa: E402

DECK = ROOT / "benches" / "cmfb.sp"
CELLS = ROOT / "tests" / "behavioural" / "cells.spice"
HEADER = "* tt\n.temp 27\n.param vdd=1.2\n.param vdd25=2.5\n"
# the deck's stand-in for the pump's cmc diode is a kit device
DIODE = ".subckt sg13_hv_nmos d g s b w=1u l=1u ng=1 as=0 ad=0 ps=0 pd=0\nR1 d s 10k\n.ends sg13_hv_nmos\n"
SINK_P = "Bcmp vcp vss I = gcm*V(cmc)"
SINK_N = "Bcmn vcn vss I = gcm*V(cmc)"
AMPLIFIER = "Bcm cmc vss V = (V(vcp) + V(vcn))/2 - V(vcm)"
# the lines' common-mode capacitance in the stand-ins: lpf's C2 and the ring's 385 fF
LINE_C = 2.25e-12 + 385e-15
GCM = 100e-6


def run_deck(folder, cells):
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text(HEADER)
    netlist.write_text(cells + DIODE)
    lines = DECK.read_text().splitlines()
    deck = ngspice.compose(lines[0], "\n".join(lines[1:]), header.name, netlist.name)
    figures, _ = ngspice.run(deck, folder, name="cmfb")
    return figures


def cells_with(*swaps):
    text = CELLS.read_text()
    for old, new in swaps:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text


def sinks(gain):
    """Both sinks with their transconductance scaled by an expression of the code."""
    return [(SINK_P, f"{SINK_P}*({gain})"), (SINK_N, f"{SINK_N}*({gain})")]


def sinks_driven_by(expression):
    """Both sinks with their gate voltage V(cmc) replaced by an expression."""
    return [(SINK_P, SINK_P.replace("V(cmc)", expression)), (SINK_N, SINK_N.replace("V(cmc)", expression))]


def with_pole(hertz):
    """The amplifier's output through 1 kOhm onto a capacitor, a pole at hertz."""
    farad = 1 / (2 * math.pi * 1e3 * hertz)
    return (AMPLIFIER, AMPLIFIER.replace("Bcm cmc", "Bcm cmc_x")
            + f"\nRpole cmc_x cmc 1k\nCpole cmc vss {farad:.6e}")


def integrator_with_pole(gm, hertz):
    """Crossover and margin of gm/(s C) with one pole at hertz."""
    unity = gm / (2 * math.pi * LINE_C)
    low, high = 1.0, unity
    for _ in range(200):
        middle = math.sqrt(low * high)
        if unity / middle / math.sqrt(1 + (middle / hertz) ** 2) > 1:
            low = middle
        else:
            high = middle
    return low, 90 - math.degrees(math.atan(low / hertz))


def test_an_integrator_reads_its_crossover_and_ninety_degrees(tmp_path):
    figures = run_deck(tmp_path, cells_with())
    unity = GCM / (2 * math.pi * LINE_C)
    for code in (4, 27):
        assert figures[f"cm_ugf_code{code}_hz"] == pytest.approx(unity, rel=0.01)
        assert figures[f"cm_pm_code{code}_deg"] == pytest.approx(90, abs=0.5)
        assert figures[f"cm_dc_gain_code{code}_db"] == pytest.approx(20 * math.log10(unity / 1e3), abs=0.1)
    assert figures["cm_margin_min_deg"] == pytest.approx(90, abs=0.5)
    assert figures["cm_error_max_mv"] < 0.01
    assert figures["vcm_v"] == pytest.approx(1.498)


def test_a_pole_at_the_crossover_reads_its_known_margin(tmp_path):
    unity = GCM / (2 * math.pi * LINE_C)
    figures = run_deck(tmp_path, cells_with(with_pole(unity)))
    crossover, margin = integrator_with_pole(GCM, unity)
    assert margin < 60
    assert figures["cm_ugf_code4_hz"] == pytest.approx(crossover, rel=0.01)
    assert figures["cm_margin_min_deg"] == pytest.approx(margin, abs=0.5)


def test_twice_the_gain_reads_twice_the_crossover(tmp_path):
    once = run_deck(tmp_path / "once", cells_with())
    twice = run_deck(tmp_path / "twice", cells_with(*sinks("2")))
    assert twice["cm_ugf_code4_hz"] / once["cm_ugf_code4_hz"] == pytest.approx(2, rel=0.01)


def test_a_loop_of_the_wrong_sign_reads_a_negative_margin(tmp_path):
    figures = run_deck(tmp_path, cells_with((AMPLIFIER, AMPLIFIER.replace("V = ", "V = -(") + ")")))
    assert figures["cm_margin_min_deg"] < 0


def test_the_least_margin_is_taken_at_either_code(tmp_path):
    unity = GCM / (2 * math.pi * LINE_C)
    pole = with_pole(unity)
    # more gain at the higher code puts its crossover nearer the pole
    rising = run_deck(tmp_path / "rising", cells_with(pole, *sinks("1 + V(code)/27")))
    assert rising["cm_pm_code27_deg"] < rising["cm_pm_code4_deg"] - 5
    assert rising["cm_margin_min_deg"] == pytest.approx(rising["cm_pm_code27_deg"], abs=1e-3)
    falling = run_deck(tmp_path / "falling", cells_with(pole, *sinks("2 - V(code)/27")))
    assert falling["cm_pm_code4_deg"] < falling["cm_pm_code27_deg"] - 5
    assert falling["cm_margin_min_deg"] == pytest.approx(falling["cm_pm_code4_deg"], abs=1e-3)


def test_the_largest_static_error_is_taken_at_either_code(tmp_path):
    # a sink that needs cmc at 0.2 mV per code step leaves that CM error at DC
    rising = run_deck(tmp_path / "rising", cells_with(*sinks_driven_by("(V(cmc) - 2e-4*V(code))")))
    assert rising["cm_error_code27_max_mv"] == pytest.approx(5.4, abs=0.01)
    assert rising["cm_error_on_code27_mv"] == pytest.approx(5.4, abs=0.01)
    assert rising["cm_error_max_mv"] == pytest.approx(5.4, abs=0.01)
    falling = run_deck(tmp_path / "falling", cells_with(*sinks_driven_by("(V(cmc) + 2e-4*(V(code) - 31))")))
    assert falling["cm_error_on_code4_mv"] == pytest.approx(5.4, abs=0.01)
    assert falling["cm_error_code27_max_mv"] == pytest.approx(0.8, abs=0.01)
    assert falling["cm_error_max_mv"] == pytest.approx(5.4, abs=0.01)


def test_an_amplifier_that_reaches_no_sink_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        run_deck(tmp_path, cells_with((AMPLIFIER, AMPLIFIER.replace("Bcm cmc", "Bcm open")
                                       + "\nRopen cmc vss 1meg")))


def test_cells_without_the_amplifier_fail(tmp_path):
    text = CELLS.read_text()
    start, end = text.index(".subckt cmfb"), text.index(".ends cmfb") + len(".ends cmfb")
    with pytest.raises(ngspice.SimulationError):
        run_deck(tmp_path, text[:start] + text[end:])
