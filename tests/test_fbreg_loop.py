import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import fbreg_loop  # noqa: E402

CELL = """* a cell before
.subckt fbreg vbg vq12 vdd25 vss
XMst ns vss vdd25 vdd25 sg13_hv_pmos w=0.3u l=5u
XMsh ns vq12 vss vss sg13_hv_nmos w=1u l=1u
XRb vq12 nb vss rppd w=0.5u l=125u  ; 65 k
XMy dy vq12 cs vss sg13_hv_nmos w=10u l=0.5u
XMpass vq12 a vdd25 vdd25 sg13_hv_pmos w=90u l=0.45u
Cwire_vq12 vq12 vss 50f
.ends fbreg
* a cell after
.subckt other a b
.ends other
"""


def two_pole(frequency, dc, first, second):
    s = 1j * numpy.asarray(frequency) / first
    return dc / ((1 + s) * (1 + 1j * numpy.asarray(frequency) / second))


# OPENING THE LOOP
def test_every_sense_pin_moves_to_fbk_and_the_output_stays():
    text = fbreg_loop.opened(CELL)
    lines = text.splitlines()
    assert lines[0] == ".subckt fbreg_open vbg vq12 vdd25 vss"
    assert "XMsh ns fbk vss vss sg13_hv_nmos w=1u l=1u" in lines
    assert "XRb fbk nb vss rppd w=0.5u l=125u" in lines
    assert "XMy dy fbk cs vss sg13_hv_nmos w=10u l=0.5u" in lines
    assert "XMpass vq12 a vdd25 vdd25 sg13_hv_pmos w=90u l=0.45u" in lines
    assert "Cwire_vq12 vq12 vss 50f" in lines
    assert lines[-4:] == ["Lbrk vq12 fbk 1k", "Cbrk fbk inj 1", "Vinj inj 0 dc 0 ac 1",
                          ".ends fbreg_open"]
    assert "other" not in text


def test_a_missing_sense_device_fails():
    with pytest.raises(fbreg_loop.LoopError):
        fbreg_loop.opened(CELL.replace("XMsh ns vq12", "XMsx ns vq12"))


def test_a_sense_device_off_vq12_fails():
    with pytest.raises(fbreg_loop.LoopError):
        fbreg_loop.opened(CELL.replace("XMy dy vq12 cs", "XMy dy ref cs"))


def test_a_cell_without_fbreg_fails():
    with pytest.raises(fbreg_loop.LoopError):
        fbreg_loop.opened(CELL.replace(".subckt fbreg ", ".subckt fbregs "))


# MARGINS
def test_a_two_pole_loop_has_its_known_margin():
    frequency = numpy.logspace(3, 9, 601)
    unity, margin, gain_margin = fbreg_loop.margins(frequency, two_pole(frequency, 1000, 1e4, 1e7))
    # 1000 over poles at 10 kHz and 10 MHz: |T| = 1 at 7.86 MHz with 51.9 deg left
    assert unity == pytest.approx(7.86e6, rel=0.01)
    assert margin == pytest.approx(51.9, abs=0.3)
    assert gain_margin is None


def test_a_third_pole_gives_a_gain_margin_and_less_phase():
    frequency = numpy.logspace(3, 10, 701)
    gain = two_pole(frequency, 1000, 1e4, 1e7) / (1 + 1j * frequency / 2e7)
    # a third pole at 20 MHz: 7.49 MHz and 32.7 deg, phase at -180 deg at 14.2 MHz, 9.56 dB below 1
    unity, margin, gain_margin = fbreg_loop.margins(frequency, gain)
    assert unity == pytest.approx(7.49e6, rel=0.01)
    assert margin == pytest.approx(32.7, abs=0.3)
    assert gain_margin == pytest.approx(9.56, abs=0.1)


def test_an_inverted_loop_fails():
    frequency = numpy.logspace(3, 9, 601)
    with pytest.raises(fbreg_loop.LoopError):
        fbreg_loop.margins(frequency, -two_pole(frequency, 1000, 1e4, 1e7))


def test_garbled_loop_gain_fails():
    frequency = numpy.logspace(3, 9, 601)
    gain = two_pole(frequency, 1000, 1e4, 1e7)
    broken = gain.copy()
    broken[100] = numpy.nan
    with pytest.raises(fbreg_loop.LoopError):
        fbreg_loop.margins(frequency, broken)
    with pytest.raises(fbreg_loop.LoopError):
        fbreg_loop.margins(frequency[::-1], gain)
    with pytest.raises(fbreg_loop.LoopError):
        fbreg_loop.margins(frequency, gain[:-1])
    with pytest.raises(fbreg_loop.LoopError):
        fbreg_loop.margins(frequency, gain * 1e-4)


def test_worst_takes_the_least_margin_in_either_order():
    low = (5e6, 60.0, 30.0)
    high = (6e6, 80.0, None)
    assert fbreg_loop.worst({"a": low, "b": high})[0] == "a"
    assert fbreg_loop.worst({"b": high, "a": low})[0] == "a"
    with pytest.raises(fbreg_loop.LoopError):
        fbreg_loop.worst({})
