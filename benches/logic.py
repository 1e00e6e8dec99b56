#!/usr/bin/env python3
import argparse
import pathlib
import re
import resource
import subprocess
import sys
import time

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
for folder in (HERE, ROOT / "tests" / "logic", ROOT / "model"):
    sys.path.insert(0, str(folder))

from sporlsim import bench, kit, ngspice  # noqa: E402

import cosim  # noqa: E402
import events  # noqa: E402
import icarus  # noqa: E402
import run as logic_run  # noqa: E402

# FCOUNT RUN
# The first search trial holds cnt_en from the ref edge at 1540 ns to the one at 1860 ns, and en
# follows 1.07 ns later (d_cosim's 1 ns output delay, then the bridge and buffer). The /4 clock of
# a 2.4 GHz ring runs in two bursts, one across each edge of that window, so the gate opens and
# closes on a running clock while the idle middle costs little. Every ck rise is kept 0.7 ns or
# more from the edges of the window, so the count is exact.
CK_PERIOD_NS = 5 / 3
CK_HIGH_NS = 0.79
CK_BURSTS = ((1531.8, 20), (1841.8, 20))  # start (ns) and pulses of each burst
WINDOW_NS = (1541.0, 1861.0)
EN_SLACK_NS = 0.3  # how far a measured en edge may lie after its nominal time
COUNT_LO, COUNT_HI = 6, 7
READ_LO_CYCLE, READ_HI_CYCLE = 191, 195
FCOUNT_CYCLES = 200
FCOUNT_INPUTS = ["ref_clk", "rst_n", "lkd"] + [f"addr{bit}" for bit in range(3)] + \
                [f"wdata{bit}" for bit in range(8)] + ["we"]


class LogicBenchError(RuntimeError):
    pass


# RESET TEST
def reset_unknown():
    compiled = icarus.compile_bench("reset_tb", [ROOT / "tests" / "logic" / "reset_tb.sv"])
    text = icarus.run_bench(compiled)
    found = re.findall(r"^reset_unknown = (\d+)$", text, re.M)
    if len(found) != 1:
        raise LogicBenchError("the reset test printed no reset_unknown")
    return int(found[0])


# COCOTB CASES AROUND THE EVENT MODEL
def testbench():
    runner = logic_run.build()
    missed = []
    for path in logic_run.parameter_sets():
        for name, passed in logic_run.run("cases", path, runner):
            if not passed:
                missed.append(f"{path.stem} {name}")
    return missed


# THE LOGIC COUNTING ON THE TRANSISTOR FCOUNT
def fcount_deck(ctx, stimulus_file):
    defined = kit.defined_subckts(ctx.netlist.read_text())
    needed = [name for name in ("sg13g2_buf_1", "sg13g2_buf_4") if name not in defined]
    q_bits = [f"q{bit}" for bit in range(12)]
    inputs = ["ref_clk", "rst_n", "lkd"] + [f"d_{name}" for name in q_bits] + \
             [f"addr{bit}" for bit in range(3)] + [f"wdata{bit}" for bit in range(8)] + ["we"]
    used = {"cnt_en", "cnt_clr"} | {f"rdata{bit}" for bit in range(8)}
    outputs = [f"d_{name}" if name in used else f"d_unused{index}"
               for index, name in enumerate(cosim.OUTPUTS)]
    rdata = [f"rdata{bit}" for bit in range(8)]
    half = ctx.params()["vdd"] / 2
    lines = [
        "sporl_ctrl through d_cosim counting on the transistor fcount",
        f".include {ctx.header}",
        f".include {ctx.netlist}",
        kit.stdcells(needed) if needed else "",
        ".option method=trap",
        "",
        "* SUPPLIES",
        "Vdd vdd12 0 {vdd}",
        "Vdrv vdrv 0 {vdd}",
        "",
        "* /4 CLOCK",
        "* two bursts in series, never high together, through a kit buffer standing in for cml2cmos",
        *[f"Vck{index} {top} {bottom} pulse(0 {{vdd}} {start}n 40p 40p {CK_HIGH_NS}n "
          f"{CK_PERIOD_NS:.5f}n {pulses})"
          for index, ((start, pulses), top, bottom) in enumerate(zip(CK_BURSTS, ("ckin", "ckmid"),
                                                                     ("ckmid", "0")))],
        "Xckbuf ck ckin vdrv 0 sg13g2_buf_4",
        "",
        "* LOGIC",
        f"astim [{' '.join(FCOUNT_INPUTS)}] stim",
        f".model stim d_source input_file=\"{stimulus_file}\"",
        cosim.instance(inputs=inputs, outputs=outputs),
        "adrive [d_cnt_en d_cnt_clr] [en_l clr_l] drive",
        ".model drive dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p",
        "Xenbuf en en_l vdrv 0 sg13g2_buf_1",
        "Xclrbuf clr clr_l vdrv 0 sg13g2_buf_1",
        "",
        f"Xdut ck en clr {' '.join(reversed(q_bits))} vdd12 0 fcount",
        *[f"C{name} {name} 0 5f" for name in q_bits],
        f"asense [{' '.join(q_bits)}] [{' '.join('d_' + name for name in q_bits)}] sense",
        ".model sense adc_bridge in_low={vdd/2} in_high={vdd/2}",
        f"aread [{' '.join('d_' + name for name in rdata)}] [{' '.join(rdata)}] read",
        ".model read dac_bridge out_low=0 out_high=1 t_rise=50p t_fall=50p",
        "",
        ".control",
        f"tran 1n {FCOUNT_CYCLES * cosim.PERIOD_NS}n",
        f"meas tran en_rise when v(en)={half:.4f} rise=1",
        f"meas tran en_fall when v(en)={half:.4f} fall=1",
    ]
    for cycle, part in ((READ_LO_CYCLE + 2, "lo"), (READ_HI_CYCLE + 2, "hi")):
        for bit in range(8):
            lines.append(f"meas tran count_{part}{bit} find v(rdata{bit}) at={cycle * 10 + 4}n")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def fcount_stimulus():
    stim = cosim.Stimulus(FCOUNT_INPUTS)
    stim.set(0, rst_n=0)
    stim.set(1, rst_n=1)
    stim.bus(READ_LO_CYCLE - 1, "addr", COUNT_LO, 3)
    stim.bus(READ_HI_CYCLE - 1, "addr", COUNT_HI, 3)
    return stim


def ck_rises():
    """Times in ns of the ck source's rises, at the middle of each 40 ps edge."""
    return [start + 0.02 + pulse * CK_PERIOD_NS for start, pulses in CK_BURSTS
            for pulse in range(pulses)]


def fcount_expected():
    """ck rises inside the window, after checking that none lies within 0.7 ns of its edges."""
    rises = ck_rises()
    for edge in WINDOW_NS:
        nearest = min(rises, key=lambda rise: abs(rise - edge))
        if abs(nearest - edge) < 0.7:
            raise LogicBenchError(f"a ck rise at {nearest:.2f} ns is too near the window edge at "
                                  f"{edge:.0f} ns")
    return sum(WINDOW_NS[0] < rise < WINDOW_NS[1] for rise in rises)


def check_enable(figures):
    """Stops the bench unless en rose and fell where fcount_expected assumes."""
    for key, edge in zip(("en_rise", "en_fall"), WINDOW_NS):
        if key not in figures:
            raise LogicBenchError(f"the fcount run did not measure {key}")
        if not 0 <= figures[key] * 1e9 - edge <= EN_SLACK_NS:
            raise LogicBenchError(f"{key} at {figures[key] * 1e9:.3f} ns, not within "
                                  f"{EN_SLACK_NS} ns after {edge:.0f} ns")


def fcount_count(ctx):
    """The count that the logic reads back from fcount after its first search trial."""
    folder = ctx.folder / "fcount"
    folder.mkdir(parents=True, exist_ok=True)
    stimulus_file = folder / "stimulus.txt"
    stimulus_file.write_text(fcount_stimulus().text(FCOUNT_CYCLES))
    ngspice.write_spiceinit(folder)
    figures = cosim.run_deck(fcount_deck(ctx, stimulus_file), folder, name="fcount")
    check_enable(figures)
    count = 0
    for part, shift in (("lo", 0), ("hi", 8)):
        for bit in range(8):
            key = f"count_{part}{bit}"
            if key not in figures:
                raise LogicBenchError(f"the fcount run did not measure {key}")
            count |= int(figures[key] > 0.5) << (bit + shift)
    return count


def main():
    parser = argparse.ArgumentParser(description="The logic's testbench, reset test and fcount run")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    started = time.time()

    ctx = bench.context("logic", args.corner)
    if ctx.signoff:
        # build inside the run's own folder, so that a copy of the project builds its own
        icarus.BUILD = ctx.folder / "icarus"
        logic_run.BUILD = ctx.folder / "cocotb"
    unknown = reset_unknown()
    missed = testbench()
    expected = fcount_expected()
    count = fcount_count(ctx)
    if count != expected:
        missed.append(f"fcount_count: the logic read {count} from the transistor fcount, "
                      f"not {expected}")

    for name in missed:
        print(f"# missed: {name}")
    print(f"fcount_count = {count}")
    print(f"failures = {len(missed)}")
    # the design-point set alone, where no corner's analog figures enter
    print(f"failures_design = {sum(name.startswith('params_design ') for name in missed)}")
    print(f"reset_unknown = {unknown}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# wall {time.time() - started:.0f} s, child CPU {used.ru_utime + used.ru_stime:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (LogicBenchError, logic_run.RunError, logic_run.parameter_file.ParamsError,
            icarus.IcarusError, cosim.CosimError, events.ParameterError, kit.KitError,
            ngspice.SimulationError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
