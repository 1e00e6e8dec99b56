import json
import os

import cocotb

import events
import timing
from closed_loop import ADDR_CTRL, ClosedLoop

PARAMS = events.load(os.environ["SPORL_PARAMS"])
RESULTS = os.environ["SPORL_TIMING"]
COLD_LIMIT_PS = 20_000_000
RELOCK_LIMIT_PS = 6_000_000
STANDBY_CYCLES = 100


def record(key, value):
    found = json.loads(open(RESULTS).read()) if os.path.exists(RESULTS) else {}
    found[key] = value
    with open(RESULTS, "w") as handle:
        json.dump(found, handle)


@cocotb.test()
@cocotb.parametrize(msel=[0, 1, 2])
async def cold_start_and_relock(dut, msel):
    bench = ClosedLoop(dut, PARAMS)
    await bench.start()
    if msel != 2:
        await bench.write(ADDR_CTRL, msel)
    cold = await bench.lock_time(bench.release_ps, COLD_LIMIT_PS)
    phase, flag = timing.lock_times(bench.loop.errors, bench.lock_edges[-1], bench.release_ps)
    if abs(max(phase, flag) - cold) > 1:
        raise AssertionError(f"cold start of {cold} ps is not the later of {phase} and {flag} ps")
    record(f"coldstart_m{6 + msel}_us", cold / 1e6)
    record(f"coldstart_phase_m{6 + msel}_us", phase / 1e6)
    record(f"coldstart_flag_m{6 + msel}_us", flag / 1e6)

    await bench.write(ADDR_CTRL, msel | 4)
    await bench.run(STANDBY_CYCLES)
    await bench.write(ADDR_CTRL, msel)
    wake = bench.time_ps
    await bench.lock_time(wake, RELOCK_LIMIT_PS)
    phase, flag = timing.lock_times(bench.loop.errors, bench.lock_edges[-1], wake)
    record(f"relock_m{6 + msel}_us", phase / 1e6)
    record(f"relock_flag_m{6 + msel}_us", flag / 1e6)
