import copy
import dataclasses
import itertools
import os

from cocotb.triggers import Timer

import ctrl_math
import events

PERIOD_PS = 10000
HALF_PS = PERIOD_PS // 2
PS = 1e-12
PHASE_BAND = 50e-12
SETTLED_CYCLES = 32

ADDR_CTRL, ADDR_BAND, ADDR_TRIM, ADDR_STATUS, ADDR_STATE = 0, 1, 2, 3, 4
ST_TRIAL, ST_KVCO_UP, ST_KVCO_DN, ST_ACQUIRE, ST_LOCKED, ST_STANDBY, ST_ERROR = 2, 3, 5, 9, 10, 12, 14

# Loop gain after trim is Icp R Kvco / N against the design point (47 uA, 6.5 kOhm, 800 MHz/V,
# N = 32). R must be in it because Icp follows 1/R of the rppd across corners.
DESIGN_GAIN = 47e-6 * 6.5e3 * 800e6 / 32
GAIN_WINDOW = 0.17

TRACE_HEADER = "time_us,state,msel,band,trim,sel,pd,div_rst,cnt_en,q,vd_v,f_ghz,error_ps,locked,lol"
_trace_runs = itertools.count()


class BenchError(AssertionError):
    pass


def settled_at(errors, band=PHASE_BAND, cycles=SETTLED_CYCLES):
    """Start of the last run of at least cycles PFD cycles within band, or None, from
    (ref time, error) pairs in time order."""
    run_start, length = None, 0
    for when, error in errors:
        if abs(error) < band:
            if length == 0:
                run_start = when
            length += 1
        else:
            length = 0
    return run_start if length >= cycles else None


# PARAMETER VARIANTS
def variant(params, scale=1.0, kvco_scale=1.0, saturate=False):
    """A copy with the ring scaled in frequency, its slope scaled around vd = 0, and with
    saturate, flat beyond the outer points as the steering runs out."""
    changed = copy.deepcopy(params)
    ring = changed["ring"]
    zero = ring["vd_v"].index(min(ring["vd_v"], key=abs))
    rows = []
    for row in ring["f_hz"]:
        middle = row[zero]
        rows.append([scale * (middle + kvco_scale * (value - middle)) for value in row])
    if saturate:
        vd = ring["vd_v"]
        ring["vd_v"] = [vd[0] - 2.0, vd[0] - 0.2] + vd + [vd[-1] + 0.2, vd[-1] + 2.0]
        rows = [[row[0], row[0]] + row + [row[-1], row[-1]] for row in rows]
    ring["f_hz"] = rows
    changed["source"] = params["source"] + ", varied by the testbench"
    return events.check(changed)


@dataclasses.dataclass
class Observed:
    locked: int
    lol: int
    cal_err: int
    busy: int
    valid: int
    msel: int
    band: int
    trim: int
    pd: int
    sel: int
    div_rst: int
    cnt_en: int
    cnt_clr: int
    rdata: int
    state: int


class ClosedLoop:
    """The RTL on ref, closed through the event model one reference period at a time."""

    def __init__(self, dut, params, volts=0.0, count_error=None):
        self.dut = dut
        self.params = params
        self.loop = events.Loop(params, volts=volts, count_error=count_error)
        self.time_ps = 0      # last rising ref edge, from the start of this bench
        self.cycle = 0
        self.jump_ps = 0
        self.now = None
        self.windows = []     # (sel, band, count) of every finished count
        self.lock_edges = []  # times at which locked rose
        self.count_starts = []
        self._window_sel = None
        self.trace = None
        if os.environ.get("SPORL_TRACE"):
            self.trace = open(os.environ["SPORL_TRACE"], "a", buffering=1)
            self.trace.write(f"# run {next(_trace_runs)} on {params['corner']}, {params['source']}\n"
                             f"{TRACE_HEADER}\n")
            dut._log.info("trace appended to %s", os.environ["SPORL_TRACE"])

    # CLOCK
    async def start(self):
        dut = self.dut
        dut.ref_clk.value = 0
        dut.rst_n.value = 0
        dut.lkd.value = 0
        dut.q.value = 0
        dut.we.value = 0
        dut.addr.value = ADDR_STATUS
        dut.wdata.value = 0
        await Timer(HALF_PS, unit="ps")
        await self.tick()
        await self.tick()
        dut.rst_n.value = 1
        self.release_ps = self.time_ps + PERIOD_PS

    async def tick(self):
        """One reference period: rising edge, then the model up to the next one."""
        dut = self.dut
        dut.ref_clk.value = 1
        await Timer(HALF_PS, unit="ps")
        previous = self.now
        self.now = self.observe()
        now = self.now
        if previous is not None and now.locked and not previous.locked:
            self.lock_edges.append(self.time_ps)
        if now.cnt_en and (previous is None or not previous.cnt_en):
            self.count_starts.append((self.time_ps, now.state))
            self._window_sel = (now.sel, now.band)

        period = PERIOD_PS + self.jump_ps
        self.jump_ps = 0
        controls = events.Controls(msel=now.msel, band=now.band, trim=now.trim, pd=now.pd,
                                   sel=now.sel, div_rst=now.div_rst, cnt_en=now.cnt_en,
                                   cnt_clr=now.cnt_clr)
        lkd, count = self.loop.step(self.time_ps * PS, (self.time_ps + period) * PS, controls)
        if previous is not None and previous.cnt_en and not now.cnt_en:
            self.windows.append((*self._window_sel, self.loop.count))
        dut.lkd.value = lkd
        dut.q.value = count
        if self.trace:
            self._trace_line(now, count)
        dut.we.value = 0
        dut.ref_clk.value = 0
        await Timer(HALF_PS + (period - PERIOD_PS), unit="ps")
        self.time_ps += period
        self.cycle += 1

    def _trace_line(self, now, count):
        error = self.loop.errors[-1][1] / PS if self.loop.errors else 0.0
        self.trace.write(f"{self.time_ps / 1e6:.3f},{now.state},{now.msel},{now.band},{now.trim},"
                         f"{now.sel},{now.pd},{now.div_rst},{now.cnt_en},{count},"
                         f"{self.loop.vd():.5f},{self.loop.frequency() / 1e9:.5f},{error:.1f},"
                         f"{now.locked},{now.lol}\n")

    def observe(self):
        dut = self.dut
        names = [field.name for field in dataclasses.fields(Observed) if field.name != "state"]
        values = {}
        for name in names:
            value = getattr(dut, name).value
            if not value.is_resolvable:
                raise BenchError(f"{name} is unknown at {self.time_ps / 1e6:.3f} us")
            values[name] = int(value)
        values["state"] = int(dut.state.value)
        return Observed(**values)

    async def run(self, cycles):
        for _ in range(cycles):
            await self.tick()

    async def run_until(self, condition, limit):
        """Runs until condition(self.now) holds; the cycles taken, or None at the limit."""
        for taken in range(limit):
            await self.tick()
            if condition(self.now):
                return taken + 1
        return None

    def jump(self, picoseconds):
        """Moves every later reference edge by picoseconds."""
        self.jump_ps = picoseconds

    # REGISTERS
    async def write(self, addr, value):
        self.dut.addr.value = addr
        self.dut.wdata.value = value
        self.dut.we.value = 1
        await self.tick()
        self.dut.addr.value = ADDR_STATUS

    async def read(self, addr):
        self.dut.addr.value = addr
        await self.tick()
        self.dut.addr.value = ADDR_STATUS
        return self.now.rdata

    # PHASE
    def phase_errors_since(self, time_ps):
        return [error for when, error in self.loop.errors if when >= time_ps * PS]

    def settled_at(self):
        found = settled_at(self.loop.errors)
        return None if found is None else found / PS

    async def lock_time(self, since_ps, limit_ps):
        """Time from since_ps to the later of the lock flag and the phase settling within 50 ps,
        which must both come within limit_ps; also checks that the flag does not rise on a
        phase error the detector should see."""
        locked = await self.run_until(lambda now: now.locked,
                                      (limit_ps - (self.time_ps - since_ps)) // PERIOD_PS)
        if locked is None:
            raise BenchError(f"no lock within {limit_ps / 1e6:.2f} us")
        flag_ps = self.lock_edges[-1]
        last = self.loop.errors[-1][1] if self.loop.errors else None
        if last is None or abs(last) > self.params["pfd"]["lkd_window_s"]:
            raise BenchError(f"locked rose with the phase error at {last}")
        for _ in range(400):
            settled = self.settled_at()
            if settled is not None and settled >= since_ps:
                break
            await self.tick()
            if not self.now.locked:
                raise BenchError("locked fell while the phase settled")
        else:
            raise BenchError("the phase did not settle within 50 ps after the lock flag")
        return max(flag_ps, settled) - since_ps

    # CALIBRATION AGAINST THE MIRROR
    def mirror(self, msel, band_override=None, trim_override=None):
        """The mirror's pick from the counts this run made, to compare with the RTL."""
        zero, minus, plus = {}, {}, {}
        for sel, band, count in self.windows:
            {1: zero, 2: plus, 3: minus}.get(sel, {})[band] = count
        return ctrl_math.calibrate(lambda band: zero[band], lambda band: (minus[band], plus[band]),
                                   msel, band_override, trim_override)

    def loop_gain_error(self):
        """Icp R Kvco / N at the settled vd against the design point, as a fraction."""
        now = self.now
        icp = self.params["icp_a"][now.trim]
        resistance = self.params["filter"]["r_ohm"]
        slope = self.loop.ring.slope(now.band, self.loop.vd())
        ratio = 4 * (6 + now.msel)
        return icp * resistance * slope / ratio / DESIGN_GAIN - 1
