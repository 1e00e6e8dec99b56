import os

import cocotb

import closed_loop
import ctrl_math
import events
from closed_loop import (ADDR_BAND, ADDR_CTRL, ADDR_STATUS, ADDR_TRIM, PERIOD_PS, ST_ERROR,
                         ST_KVCO_DN, ST_KVCO_UP, ST_STANDBY, ST_TRIAL, BenchError, ClosedLoop,
                         variant)

PARAMS = events.load(os.environ["SPORL_PARAMS"])

COLD_START_PS = 10_000_000
RELOCK_PS = 2_000_000
RELOCK_TIMEOUT_PS = 4_000_000
US = 1_000_000

LOCKED, LOL, CAL_ERR, BUSY, VALID, MSEL_ERR = 1, 2, 4, 8, 16, 32
CALIBRATION_STATES = (ST_TRIAL, ST_KVCO_UP, ST_KVCO_DN)
LONGEST_COUNT_CYCLES = 140


def ctrl(msel=2, standby=0, restart=0, band_ovr=0, trim_ovr=0):
    return msel | standby << 2 | restart << 3 | band_ovr << 4 | trim_ovr << 5


def calibration_counts(bench, since_ps):
    return [when for when, state in bench.count_starts
            if state in CALIBRATION_STATES and when >= since_ps]


def expect(condition, message):
    if not condition:
        raise BenchError(message)


async def cold_lock(dut, params=PARAMS, msel=2, **options):
    bench = ClosedLoop(dut, params, **options)
    await bench.start()
    if msel != 2:
        await bench.write(ADDR_CTRL, ctrl(msel))
    took = await bench.lock_time(bench.release_ps, COLD_START_PS)
    dut._log.info("msel %d: locked %.3f us after reset, band %d, trim %d, vd %.3f V", msel,
                  took / US, bench.now.band, bench.now.trim, bench.loop.vd())
    return bench, took


async def check_calibration(bench, msel, **overrides):
    """The RTL's codes equal the mirror's for the counts made, and the loop settled in reach."""
    picked = bench.mirror(msel, **overrides)
    band_register = await bench.read(ADDR_BAND)
    now = bench.now
    expect(not picked.cal_err, "the mirror flags cal_err where the RTL locked")
    expect(now.band == picked.band and band_register & 7 == picked.band,
           f"band {now.band} against the mirror's {picked.band}")
    expect(now.trim == picked.trim, f"trim {now.trim} against the mirror's {picked.trim}")
    expect(band_register >> 4 & 3 == picked.level,
           f"release level {band_register >> 4 & 3} against the mirror's {picked.level}")
    expect(abs(bench.loop.vd()) <= 0.3, f"settled at vd = {bench.loop.vd():.3f} V")
    status = await bench.read(ADDR_STATUS)
    expect(status & (LOCKED | VALID) == LOCKED | VALID and not status & (CAL_ERR | LOL | BUSY),
           f"status {status:#04x} after lock")


# FROM RESET TO LOCK
@cocotb.test()
@cocotb.parametrize(msel=[0, 1, 2])
async def cold_start(dut, msel):
    bench, took = await cold_lock(dut, msel=msel)
    expect(took <= COLD_START_PS, f"cold start took {took / US:.2f} us")
    await check_calibration(bench, msel)
    error = bench.loop_gain_error()
    dut._log.info("loop gain %+.1f %% after trim", 100 * error)
    expect(abs(error) <= closed_loop.GAIN_WINDOW, f"loop gain {100 * error:+.1f} % after trim")


# CALIBRATION THAT CANNOT SUCCEED
def ring_at(band, vd, params=PARAMS):
    return events.Ring(params).frequency(band, vd)


@cocotb.test()
@cocotb.parametrize(case=[("slow", 2, 7, 0), ("fast", 0, 0, 1)])
async def no_band_reaches(dut, case):
    # the ring is scaled so that the end band misses the target by 10 % at the preset's reach
    side, msel, kept, reachable = case
    target = 4 * (6 + msel) * PARAMS["fref_hz"]
    if side == "slow":
        scale = 0.9 * target / ring_at(7, 0.3)
    else:
        scale = 1.1 * target / ring_at(0, -0.3)
    params = variant(PARAMS, scale=scale)
    bench = ClosedLoop(dut, params)
    await bench.start()
    if msel != 2:
        await bench.write(ADDR_CTRL, ctrl(msel))
    done = await bench.run_until(lambda now: not now.busy, COLD_START_PS // PERIOD_PS)
    expect(done is not None, "still busy 10 us after reset")
    now = bench.now
    expect(now.cal_err and not now.valid and not now.locked, f"cal_err {now.cal_err}, valid "
           f"{now.valid}, locked {now.locked}")
    expect(now.state == ST_ERROR and now.band == kept, f"band {now.band}, kept should be {kept}")
    picked = bench.mirror(msel)
    expect(picked.cal_err and picked.band == kept, "the mirror does not agree")
    expect(now.div_rst and now.sel == picked.level, f"parked at sel {now.sel}")
    await bench.run(100)
    expect(bench.now.state == ST_ERROR and bench.now.band == kept, "left the parked state alone")

    # a reachable ratio afterwards shows the sequencer is still alive
    await bench.write(ADDR_CTRL, ctrl(reachable))
    written = bench.time_ps
    took = await bench.lock_time(written, COLD_START_PS)
    expect(not bench.now.cal_err, "cal_err stayed set through a good calibration")
    dut._log.info("after cal_err, msel %d locked %.3f us after the write", reachable, took / US)


# RATIO CHANGES
@cocotb.test()
async def msel_change_in_standby(dut):
    bench, _ = await cold_lock(dut)
    old_band = bench.now.band
    await bench.write(ADDR_CTRL, ctrl(2, standby=1))
    await bench.run(100)
    expect(bench.now.pd and bench.now.valid, "standby did not keep the codes valid")
    await bench.write(ADDR_CTRL, ctrl(0, standby=1))
    await bench.run(2)
    expect(not bench.now.valid, "the msel write left valid set")
    expect(bench.now.pd and bench.now.msel == 0, "standby or msel not taken")
    await bench.write(ADDR_CTRL, ctrl(0))
    took = await bench.lock_time(bench.time_ps, COLD_START_PS)
    expect(bench.now.band != old_band, "the wake kept the band of the old ratio")
    await check_calibration(bench, 0)
    dut._log.info("new ratio locked %.3f us after the wake", took / US)


@cocotb.test()
async def msel_change_while_locked(dut):
    bench, _ = await cold_lock(dut)
    await bench.write(ADDR_CTRL, ctrl(1))
    await bench.run(1)
    expect(not bench.now.valid and not bench.now.locked, "the msel write left valid or locked")
    took = await bench.lock_time(bench.time_ps, COLD_START_PS)
    await check_calibration(bench, 1)
    dut._log.info("new ratio locked %.3f us after the write", took / US)


@cocotb.test()
async def msel_3_refused(dut):
    bench, _ = await cold_lock(dut)
    await bench.write(ADDR_CTRL, ctrl(3))
    await bench.run(100)
    now = bench.now
    expect(now.msel == 2 and now.locked and now.valid, "msel = 3 was not refused")
    status = await bench.read(ADDR_STATUS)
    expect(status & MSEL_ERR, "msel = 3 was not flagged")
    await bench.write(ADDR_STATUS, MSEL_ERR)
    status = await bench.read(ADDR_STATUS)
    expect(not status & MSEL_ERR, "the flag did not clear on a write of 1")


# STANDBY
@cocotb.test()
@cocotb.parametrize(count=[0, 1, 2, 3])
async def standby_during_search(dut, count):
    # the search makes three or four trials, so a fourth count can be the first Kvco count
    bench = ClosedLoop(dut, PARAMS)
    await bench.start()
    started = await bench.run_until(lambda now: len(calibration_counts(bench, 0)) > count,
                                    COLD_START_PS // PERIOD_PS)
    expect(started is not None, f"calibration count {count} never started")
    level = bench.now.sel
    await bench.run(5)
    await bench.write(ADDR_CTRL, ctrl(2, standby=1))
    expect(not bench.now.pd, "standby cut the count short")
    counts = len(bench.count_starts)
    ended = await bench.run_until(lambda now: now.pd, LONGEST_COUNT_CYCLES)
    expect(ended is not None, "standby was not taken after the count")
    expect(len(bench.count_starts) == counts, "a new count started after standby was written")
    expect(bench.windows and bench.windows[-1][0] == level, "the count was not finished")
    expect(not bench.now.valid and bench.now.state == ST_STANDBY, "valid set after a cut search")
    await bench.run(100)
    await bench.write(ADDR_CTRL, ctrl(2))
    took = await bench.lock_time(bench.time_ps, COLD_START_PS)
    await check_calibration(bench, 2)
    dut._log.info("standby at count %d: locked %.3f us after the wake", count, took / US)


@cocotb.test()
async def relock_from_standby(dut):
    bench, _ = await cold_lock(dut)
    await bench.write(ADDR_CTRL, ctrl(2, standby=1))
    await bench.run(200)

    # the ring comes back 1.5 % fast, so fb leads at the release
    bench.loop.ring = events.Ring(variant(PARAMS, scale=1.015))
    await bench.write(ADDR_CTRL, ctrl(2))
    woke = bench.time_ps
    took = await bench.lock_time(woke, RELOCK_PS)
    expect(not calibration_counts(bench, woke), "the wake made a calibration count")
    expect(took <= RELOCK_PS, f"relock took {took / US:.2f} us")
    dut._log.info("relocked %.3f us after the wake", took / US)


@cocotb.test()
async def wake_band_lost(dut):
    bench, _ = await cold_lock(dut, msel=1)
    old_band = bench.now.band
    await bench.write(ADDR_CTRL, ctrl(1, standby=1))
    await bench.run(200)

    # The ring drifts while asleep until the old band misses 2.8 GHz by 3 % at its outer point.
    # It slows, so that the band above must be found, unless the old band is 7, where it speeds
    # up and the band below must be found.
    faster = old_band == 7
    if faster:
        scale = 1.03 * 2.8e9 / ring_at(old_band, PARAMS["ring"]["vd_v"][0])
    else:
        scale = 0.97 * 2.8e9 / ring_at(old_band, PARAMS["ring"]["vd_v"][-1])
    drifted = variant(PARAMS, scale=scale, saturate=True)
    bench.loop.ring = events.Ring(drifted)
    bench.params = drifted
    await bench.write(ADDR_CTRL, ctrl(1))
    woke = bench.time_ps
    took = await bench.lock_time(woke, RELOCK_TIMEOUT_PS + COLD_START_PS)
    expect(bench.now.band < old_band if faster else bench.now.band > old_band,
           f"band {bench.now.band} after the wake, {old_band} before")
    expect(not bench.now.lol and not bench.now.cal_err, "lol or cal_err set by a failed wake")
    searched = calibration_counts(bench, woke)
    expect(searched and searched[0] >= woke + RELOCK_TIMEOUT_PS,
           "the search began before the relock timed out")
    await check_calibration(bench, 1)
    dut._log.info("old band %d lost; band %d locked %.3f us after the wake", old_band,
                  bench.now.band, took / US)


# LOSS OF LOCK
@cocotb.test()
@cocotb.parametrize(jump_ps=[3000, -3000])
async def ref_phase_jump(dut, jump_ps):
    bench, _ = await cold_lock(dut)
    await bench.run(200)
    expect(not bench.now.lol, "lol set in lock")
    bench.jump(jump_ps)
    jumped = bench.time_ps
    raised = await bench.run_until(lambda now: now.lol, 20)
    expect(raised is not None, f"a {jump_ps} ps reference jump did not raise lol")
    expect(not bench.now.locked, "locked stayed set with lol")
    took = await bench.lock_time(jumped, COLD_START_PS)
    expect(bench.now.lol, "lol is not sticky")
    await bench.write(ADDR_STATUS, LOL)
    await bench.run(1)
    expect(not bench.now.lol, "lol did not clear on a write of 1")
    dut._log.info("lol %d cycles after the jump, locked again after %.3f us", raised, took / US)


# OVERRIDES
@cocotb.test()
async def trim_override(dut):
    bench = ClosedLoop(dut, PARAMS)
    await bench.start()
    await bench.write(ADDR_TRIM, 20)
    await bench.write(ADDR_CTRL, ctrl(2, trim_ovr=1))
    took = await bench.lock_time(bench.release_ps, COLD_START_PS)
    expect(bench.now.trim == 20, f"trim {bench.now.trim} with the override at 20")
    await check_calibration(bench, 2, trim_override=20)
    dut._log.info("trim override locked %.3f us after reset", took / US)


@cocotb.test()
async def both_overrides_from_standby(dut):
    bench, _ = await cold_lock(dut)
    band, trim = bench.now.band, bench.now.trim
    await bench.write(ADDR_CTRL, ctrl(2, standby=1))
    await bench.write(ADDR_BAND, band | ctrl_math.SEL_ZERO << 4)
    await bench.write(ADDR_TRIM, trim)
    await bench.write(ADDR_CTRL, ctrl(2, standby=1, band_ovr=1, trim_ovr=1))
    await bench.run(2)
    expect(not bench.now.valid, "a change of override left valid set")
    await bench.write(ADDR_CTRL, ctrl(2, band_ovr=1, trim_ovr=1))
    woke = bench.time_ps
    took = await bench.lock_time(woke, RELOCK_PS)
    expect(not calibration_counts(bench, woke), "the override path made a calibration count")
    expect((bench.now.band, bench.now.trim) == (band, trim), "codes differ from the override")
    expect(bench.now.valid, "valid not set after the override path")
    dut._log.info("override path locked %.3f us after the wake", took / US)


@cocotb.test()
async def restart_during_search(dut):
    bench = ClosedLoop(dut, PARAMS)
    await bench.start()
    await bench.run_until(lambda now: now.state == ST_TRIAL and now.cnt_en, COLD_START_PS // PERIOD_PS)
    await bench.run(10)
    await bench.write(ADDR_CTRL, ctrl(2, restart=1))
    expect(not bench.now.cnt_en and bench.now.div_rst, "restart did not stop the count")
    took = await bench.lock_time(bench.time_ps, COLD_START_PS)
    await check_calibration(bench, 2)
    dut._log.info("locked %.3f us after the restart", took / US)


# TRIM WITH THE COUNT ERRORS AT THEIR WORST
@cocotb.test()
@cocotb.parametrize(sign=["low", "high"])
async def count_error_lowest_kvco(dut, sign):
    # the band nearest 2.4 GHz is brought to 600 MHz/V over +-0.3 V, and every band with it
    nearest = min(range(8), key=lambda band: abs(ring_at(band, 0.0) - 2.4e9))
    secant = (ring_at(nearest, 0.3) - ring_at(nearest, -0.3)) / 0.6
    params = variant(PARAMS, kvco_scale=600e6 / secant)
    bench, took = await cold_lock(dut, params, msel=0, count_error=sign)
    band = bench.now.band
    ring = bench.loop.ring
    exact = (ring.frequency(band, 0.3) - ring.frequency(band, -0.3)) * 320e-9
    picked = bench.mirror(0)
    read = picked.count_plus - picked.count_minus
    kvco = ring.slope(band, 0.0)
    error = bench.loop_gain_error()
    dut._log.info("Kvco %.0f MHz/V, difference %d counted against %.2f (%s): trim %d, "
                  "loop gain %+.1f %%", kvco / 1e6, read, exact, sign, bench.now.trim, 100 * error)
    expect(abs(kvco - 600e6) < 20e6, f"Kvco {kvco / 1e6:.0f} MHz/V is not the lowest")
    expect(1.0 <= (exact - read if sign == "low" else read - exact) <= 3.0,
           f"count difference {read} against {exact:.2f} is not off at the worst sign")
    expect(abs(error) <= closed_loop.GAIN_WINDOW, f"loop gain {100 * error:+.1f} % after trim")
    expect(took <= COLD_START_PS, f"cold start took {took / US:.2f} us")
    await check_calibration(bench, 0)
