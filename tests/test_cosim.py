import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import cosim  # noqa: E402

CTRL, BAND, TRIM, STATUS, COUNT_LO, COUNT_HI = 0, 1, 2, 3, 6, 7
CYCLES = 620

# cycle sampled: fields expected 4 ns after its rising edge
EXPECTED = {
    3: dict(msel=2, band=4, trim=16, pd=0, sel=1, div_rst=1, cnt_en=0, cnt_clr=1, locked=0,
            busy=1, valid=0),
    20: dict(msel=1, band=4, trim=16, pd=1, sel=1, div_rst=1, cnt_en=0, cnt_clr=1, locked=0,
             lol=0, cal_err=0, busy=0, valid=0, rdata=0x35),
    40: dict(msel=1, band=3, trim=11, pd=0, sel=2, div_rst=1, busy=1, valid=0, rdata=0x31),
    90: dict(sel=0, div_rst=0, valid=1, busy=1, locked=0, rdata=0x23),
    110: dict(locked=1, busy=0, valid=1, cnt_en=1, cnt_clr=0),
    200: dict(lol=1, locked=0, valid=1, busy=1, sel=0, div_rst=0, rdata=0x5C),
    210: dict(rdata=0x0A),
    600: dict(cal_err=1, busy=0, valid=0, sel=2, div_rst=1, locked=0, lol=1, band=3, trim=11,
              msel=1, rdata=0x06),
}
FIELDS = {"msel": 2, "band": 3, "trim": 5, "sel": 2, "rdata": 8}


def stimulus():
    stim = cosim.Stimulus([name for name in cosim.INPUTS if name != "lkd"] + ["lkd"])
    stim.set(0, rst_n=0)
    stim.set(1, rst_n=1)
    stim.write(4, CTRL, 0x05)   # msel 1 and standby
    stim.write(8, BAND, 0x23)   # band 3, release at +dV
    stim.write(10, TRIM, 0x0B)
    stim.write(12, CTRL, 0x35)  # both overrides, still in standby
    stim.write(24, CTRL, 0x31)  # wake
    stim.bus(50, "q", 0xA5C, 12)
    stim.bus(80, "addr", BAND, 3)
    stim.set(150, lkd=1)
    stim.bus(195, "addr", COUNT_LO, 3)
    stim.bus(205, "addr", COUNT_HI, 3)
    stim.bus(590, "addr", STATUS, 3)
    return stim


def deck(stimulus_file):
    lines = ["sporl_logic through d_cosim, register writes and outputs",
             f"astim [{' '.join(stimulus().names)}] stim",
             f".model stim d_source input_file=\"{stimulus_file}\"",
             cosim.instance(outputs=[f"d_{name}" for name in cosim.OUTPUTS]),
             f"aout [{' '.join('d_' + name for name in cosim.OUTPUTS)}] "
             f"[{' '.join('v_' + name for name in cosim.OUTPUTS)}] out",
             ".model out dac_bridge out_low=0 out_high=1.2 t_rise=50p t_fall=50p",
             "rload v_msel0 0 1meg",
             ".control", f"tran 1n {CYCLES * cosim.PERIOD_NS}n"]
    for cycle in EXPECTED:
        for name in cosim.OUTPUTS:
            lines.append(f"meas tran {name}_{cycle} find v(v_{name}) at={cycle * 10 + 4}n")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def decode(figures, cycle):
    bits = {}
    for name in cosim.OUTPUTS:
        key = f"{name}_{cycle}"
        if key not in figures:
            raise AssertionError(f"{key} was not measured")
        bits[name] = int(figures[key] > 0.6)
    fields = {name: bits[name] for name in bits}
    for field, width in FIELDS.items():
        fields[field] = sum(bits[f"{field}{bit}"] << bit for bit in range(width))
    return fields


def test_register_writes_and_outputs_through_d_cosim(tmp_path):
    cosim.library()
    stimulus_file = tmp_path / "stimulus.txt"
    stimulus_file.write_text(stimulus().text(CYCLES))
    figures = cosim.run_deck(deck(stimulus_file), tmp_path)
    for cycle, expected in EXPECTED.items():
        found = decode(figures, cycle)
        for field, value in expected.items():
            assert found[field] == value, f"cycle {cycle}: {field} = {found[field]}, not {value}"


def test_missing_library_is_an_error(monkeypatch, tmp_path):
    monkeypatch.setattr(cosim, "LIBRARY", tmp_path / "none.so")
    with pytest.raises(cosim.CosimError):
        cosim.instance()


def test_stimulus_refuses_an_unknown_input():
    with pytest.raises(cosim.CosimError):
        cosim.Stimulus(["rst_n"]).set(0, nothing=1)
