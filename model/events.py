import bisect
import dataclasses
import heapq
import json
import math
import numbers
import pathlib

# PARAMETER SET
KEYS = {
    "corner": str, "temp_c": numbers.Real, "vdd": numbers.Real, "vdd25": numbers.Real,
    "fref_hz": numbers.Real, "ring": dict, "ring_vcm_hz_v": numbers.Real, "icp_a": list,
    "filter": dict, "pfd": dict, "preset": dict, "wake_s": numbers.Real,
    "band_settle_s": numbers.Real, "fb_path_delay_s": numbers.Real, "source": str, "run": str,
}
NESTED = {
    "ring": ("vd_v", "f_hz"),
    "filter": ("r_ohm", "c1_f", "c2_f"),
    "pfd": ("reset_s", "dead_zone_s", "ref_delay_s", "fb_delay_s", "lkd_window_s"),
    "preset": ("vcm_v", "delta_v", "settle_s", "step_s"),
}
BANDS = 8
TRIM_CODES = 32

OUTPUT_DELAY = 0.2e-9  # the logic's clock to output and wire, on every control
COUNT_MODULO = 4096
PRESET_BAND = 1e-3
PRESET_SPAN = math.log(2.0 / PRESET_BAND)  # settle_s is the time from 2 V off to 1 mV
FREQUENCY_FLOOR = 1e6


class ParameterError(ValueError):
    pass


def check(params, where="parameter set"):
    """The parameter set, or a ParameterError that names the first missing or bad key."""
    if not isinstance(params, dict):
        raise ParameterError(f"{where}: not a JSON object")
    for key, kind in KEYS.items():
        if key not in params:
            raise ParameterError(f"{where}: missing key '{key}'")
        if not isinstance(params[key], kind) or isinstance(params[key], bool):
            raise ParameterError(f"{where}: '{key}' has the wrong type")
    for key, inner in NESTED.items():
        for name in inner:
            if name not in params[key]:
                raise ParameterError(f"{where}: missing key '{key}.{name}'")
    vd = params["ring"]["vd_v"]
    table = params["ring"]["f_hz"]
    if len(vd) < 2 or any(b <= a for a, b in zip(vd, vd[1:])):
        raise ParameterError(f"{where}: ring.vd_v must rise")
    for needed in (-0.3, 0.0, 0.3):
        if not any(abs(value - needed) < 1e-9 for value in vd):
            raise ParameterError(f"{where}: ring.vd_v lacks {needed} V")
    if len(table) != BANDS or any(len(row) != len(vd) for row in table):
        raise ParameterError(f"{where}: ring.f_hz needs 8 bands of {len(vd)} values")
    if any(not value > 0 for row in table for value in row):
        raise ParameterError(f"{where}: ring.f_hz holds a value that is not positive")
    if len(params["icp_a"]) != TRIM_CODES or any(not value > 0 for value in params["icp_a"]):
        raise ParameterError(f"{where}: icp_a needs 32 positive currents")
    for key in ("r_ohm", "c1_f", "c2_f"):
        if not params["filter"][key] > 0:
            raise ParameterError(f"{where}: filter.{key} is not positive")
    preset = params["preset"]
    if not params["fref_hz"] > 0 or not preset["settle_s"] > 0 or not preset["step_s"] > 0:
        raise ParameterError(f"{where}: fref_hz, preset.settle_s and preset.step_s must be positive")
    if not preset["delta_v"] > PRESET_BAND:
        raise ParameterError(f"{where}: preset.delta_v must exceed 1 mV")
    check_charge(params.get("pump_charge"), where)
    return params


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ParameterError(f"no parameter set {path}")
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: {error}") from error
    return check(params, str(path))


# PUMP CHARGE
# The charge per cycle over Icp against the fb offset, measured at one code by the pump's charge
# deck (benches/sporlsim/charge.py). The model is linear in the charge and takes Icp alone, so
# the curve is evidence, carried in the set beside the current that it checks.
CHARGE_KEYS = ("code", "icp_a", "zero_s", "slopes")
# a set made before the model became linear carries these, and reads wrongly in it
OLD_CHARGE_KEYS = ("gain_by_code", "excess_s", "curve_s", "curve_code")


def check_charge(charge, where="parameter set"):
    """The measured charge curve of a set, or None; a curve of the old two-figure form is an error
    that names its remedy."""
    if charge is None:
        return None
    if not isinstance(charge, dict):
        raise ParameterError(f"{where}: 'pump_charge' has the wrong type")
    old = [key for key in OLD_CHARGE_KEYS if key in charge]
    if old:
        raise ParameterError(f"{where}: pump_charge holds {', '.join(old)}, the two-figure charge of a set "
                             f"made before the model took the pump as linear; regenerate it with make params")
    missing = [key for key in CHARGE_KEYS if key not in charge]
    if missing:
        raise ParameterError(f"{where}: pump_charge lacks {', '.join(missing)}")
    code, icp, zero, slopes = (charge[key] for key in CHARGE_KEYS)
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code < TRIM_CODES:
        raise ParameterError(f"{where}: pump_charge.code must be a code from 0 to 31")
    if not _real(icp) or not icp > 0 or not _real(zero) or not abs(zero) < 1e-9:
        raise ParameterError(f"{where}: pump_charge needs a positive icp_a and a zero_s within 1 ns")
    if (not isinstance(slopes, list) or not slopes
            or any(not isinstance(pair, list) or len(pair) != 2 or not all(_real(value) for value in pair)
                   or pair[0] == 0 or not pair[1] > 0 for pair in slopes)):
        raise ParameterError(f"{where}: pump_charge.slopes needs [offset_s, slope] pairs, each offset off "
                             f"zero and each slope positive")
    return charge


def _real(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


# RING
class Ring:
    """f(band, vd) through the measured points, extended by the end slopes."""

    def __init__(self, params):
        self.vd = list(params["ring"]["vd_v"])
        self.table = [list(row) for row in params["ring"]["f_hz"]]
        self.vcm_gain = params["ring_vcm_hz_v"]

    def frequency(self, band, vd, cm=0.0):
        points, values = self.vd, self.table[band]
        index = min(max(bisect.bisect_right(points, vd) - 1, 0), len(points) - 2)
        low, high = points[index], points[index + 1]
        f = values[index] + (values[index + 1] - values[index]) * (vd - low) / (high - low)
        return max(f + self.vcm_gain * cm, FREQUENCY_FLOOR)

    def slope(self, band, vd, step=1e-3):
        return (self.frequency(band, vd + step) - self.frequency(band, vd - step)) / (2 * step)


# FILTER HALF CIRCUIT
class Line:
    """One control line: the pump's current into C2, and R on to the C1 plate."""

    def __init__(self, r, c1, c2, volts):
        self.r, self.c1, self.c2 = r, c1, c2
        self.tau = r * c1 * c2 / (c1 + c2)
        self.volts = volts
        self.plate = volts

    def driven(self, dt, current):
        """(line, plate) after dt of a constant current into the line.

        The charge C2 v + C1 v1 grows by I dt, and v - v1 relaxes with tau = R C1 C2 / (C1 + C2)
        towards I R C1 / (C1 + C2).
        """
        across_end = current * self.r * self.c1 / (self.c1 + self.c2)
        across = across_end + (self.volts - self.plate - across_end) * math.exp(-dt / self.tau)
        charge = self.c2 * self.volts + self.c1 * self.plate + current * dt
        line = (charge + self.c1 * across) / (self.c1 + self.c2)
        return line, line - across

    def preset(self, dt, level, tau):
        """(line, plate) after dt with the preset pulling both towards level."""
        decay = math.exp(-dt / tau)
        return level + (self.volts - level) * decay, level + (self.plate - level) * decay


@dataclasses.dataclass
class Controls:
    msel: int = 2
    band: int = 4
    trim: int = 16
    pd: int = 0
    sel: int = 1
    div_rst: int = 1
    cnt_en: int = 0
    cnt_clr: int = 1


# GAUSS-LEGENDRE, THREE POINTS
_GAUSS = ((0.5 - math.sqrt(0.15), 5 / 18), (0.5, 8 / 18), (0.5 + math.sqrt(0.15), 5 / 18))


class Loop:
    """PFD, pump, filter, ring, dividers and fcount between the logic's reference edges."""

    def __init__(self, params, volts=0.0, controls=None, count_error=None):
        self.params = check(params)
        self.ring = Ring(params)
        filt = params["filter"]
        self.lines = [Line(filt["r_ohm"], filt["c1_f"], filt["c2_f"], volts) for _ in range(2)]
        self.rail = params["vdd25"]
        pfd = params["pfd"]
        self.reset_s = pfd["reset_s"]
        self.dead_zone = pfd["dead_zone_s"]
        self.ref_delay = pfd["ref_delay_s"]
        self.fb_delay = pfd["fb_delay_s"] + params["fb_path_delay_s"]
        self.window = pfd["lkd_window_s"]
        self.vcm = params["preset"]["vcm_v"]
        self.delta_v = params["preset"]["delta_v"]
        # vd = 0 is set by the preset's own shorts and ties to vcm, while +-dV comes through bgr's
        # level buffers, so the two are fitted apart: settle_s from 2 V off, step_s from vd = 0
        self.zero_tau = params["preset"]["settle_s"] / PRESET_SPAN
        self.step_tau = params["preset"]["step_s"] / math.log(self.delta_v / PRESET_BAND)
        if count_error not in (None, "low", "high"):
            raise ValueError(f"count_error {count_error!r} is not low or high")
        self.count_error = count_error

        self.t = 0.0
        self.phase = 0.0  # ring cycles
        self.controls = controls or Controls()
        self.band = self.controls.band
        self.live_from = 0.0 if not self.controls.pd else math.inf
        self.queue = []
        self.sequence = 0

        self.up = self.dn = False
        self.up_at = self.dn_at = 0.0
        self.clearing = False
        self.ref_sample = self.fb_sample = False
        self.next_fb = None  # ring phase of the next divider edge
        self.count = 0
        self.window_start = None  # (ring phase, sel) when en rose
        self.errors = []  # (ref edge time, t(fb) - t(ref)) of every completed PFD cycle

    # QUEUE
    def schedule(self, when, kind, payload=None):
        heapq.heappush(self.queue, (when, self.sequence, kind, payload))
        self.sequence += 1

    # OBSERVED
    @property
    def lkd(self):
        return int(self.ref_sample or self.fb_sample)

    def q(self):
        count = self.count
        if self.window_start is not None:
            count += math.floor(self.phase / 4) - math.floor(self.window_start[0] / 4)
        return count % COUNT_MODULO

    def vd(self):
        return self.lines[0].volts - self.lines[1].volts

    def frequency(self):
        return self.ring.frequency(self.band, self.vd(), self._common_mode(*self._volts()))

    # ONE REFERENCE PERIOD
    def step(self, t_ref, t_next, controls):
        """The ref edge at t_ref, the logic's outputs from t_ref + OUTPUT_DELAY, on to t_next."""
        if t_ref < self.t - 1e-18 or t_next <= t_ref:
            raise ValueError("reference edges must move forward")
        self.schedule(t_ref + self.ref_delay, "ref")
        self.schedule(t_ref + OUTPUT_DELAY, "controls", dataclasses.replace(controls))
        self.run_until(t_next)
        return self.lkd, self.q()

    def run_until(self, t_stop):
        while True:
            t_event = self.queue[0][0] if self.queue else math.inf
            t_next = min(t_event, t_stop)
            if t_next > self.t:
                crossing = self._segment(t_next)
                if crossing:
                    self.schedule(self.t + self.fb_delay, "fb")
                    self.next_fb += 4 * (6 + self.controls.msel)
                continue
            if t_event >= t_stop:
                return
            _, _, kind, payload = heapq.heappop(self.queue)
            getattr(self, "_on_" + kind)(payload)

    # SEGMENT BETWEEN EVENTS
    def _pump_current(self):
        """Net current into vcp; vcn takes the same out of it."""
        if self.controls.div_rst or self.t < self.live_from:
            return 0.0
        icp = self.params["icp_a"][self.controls.trim]
        up = self.up and self.t >= self.up_at + self.dead_zone
        dn = self.dn and self.t >= self.dn_at + self.dead_zone
        return icp * (up - dn)

    def _preset_levels(self):
        if self.controls.sel == 0:
            return None
        vd = {1: 0.0, 2: self.delta_v, 3: -self.delta_v}[self.controls.sel]
        return self.vcm + vd / 2, self.vcm - vd / 2

    def _state_after(self, dt, current, levels):
        tau = self.zero_tau if self.controls.sel == 1 else self.step_tau
        found = []
        for index, line in enumerate(self.lines):
            if levels is None:
                volts, plate = line.driven(dt, current if index == 0 else -current)
            else:
                volts, plate = line.preset(dt, levels[index], tau)
            found.append((min(max(volts, 0.0), self.rail), min(max(plate, 0.0), self.rail)))
        return found

    def _volts(self):
        return self.lines[0].volts, self.lines[1].volts

    def _common_mode(self, positive, negative):
        return (positive + negative) / 2 - self.vcm

    def _ring_at(self, dt, current, levels):
        (positive, _), (negative, _) = self._state_after(dt, current, levels)
        return self.ring.frequency(self.band, positive - negative,
                                   self._common_mode(positive, negative))

    def _phase_gain(self, dt, current, levels):
        return dt * sum(weight * self._ring_at(node * dt, current, levels)
                        for node, weight in _GAUSS)

    def _segment(self, t_next):
        """Moves the state to t_next, or to an earlier divider edge, which returns True."""
        duration = t_next - self.t
        current = self._pump_current()
        levels = self._preset_levels()
        live = self.t >= self.live_from
        gain = self._phase_gain(duration, current, levels) if live else 0.0
        crossed = (self.next_fb is not None and live and not self.controls.div_rst
                   and self.phase + gain >= self.next_fb)
        if crossed:
            wanted = self.next_fb - self.phase
            dt = duration * wanted / gain
            for _ in range(8):
                miss = self._phase_gain(dt, current, levels) - wanted
                dt = min(max(dt - miss / self._ring_at(dt, current, levels), 0.0), duration)
                if abs(miss) < 1e-9:
                    break
            duration, gain = dt, wanted
        for line, (volts, plate) in zip(self.lines, self._state_after(duration, current, levels)):
            line.volts, line.plate = volts, plate
        self.phase += gain
        self.t += duration
        return crossed

    # EVENTS
    def _on_controls(self, new):
        old = self.controls
        self.controls = new
        if new.band != old.band:
            self.schedule(self.t + self.params["band_settle_s"], "band", new.band)
        if new.pd and not old.pd:
            self.live_from = math.inf
        elif old.pd and not new.pd:
            self.live_from = self.t + self.params["wake_s"]
            self.schedule(self.live_from, "awake")
        if new.div_rst and not old.div_rst:
            self.next_fb = None
            self._clear_pfd()
        elif old.div_rst and not new.div_rst:
            # the divider restarts at the first /4 rise after rst falls, and its first fb edge
            # follows the /4 fall M - 0.5 cycles later
            first = 4 * (math.floor(self.phase / 4) + 1)
            self.next_fb = first + 4 * (6 + new.msel) - 2
        if new.cnt_clr:
            self.count = 0
            self.window_start = None
        elif new.cnt_en and not old.cnt_en:
            self.window_start = (self.phase, new.sel)
        elif old.cnt_en and not new.cnt_en and self.window_start is not None:
            self.count += self._counted(*self.window_start)
            self.window_start = None

    def _counted(self, start, sel):
        rises = math.floor(self.phase / 4) - math.floor(start / 4)
        if self.count_error is None or sel not in (2, 3):
            return rises
        # a Kvco count taken one count off its nearest integer, on the side that hurts
        exact = (self.phase - start) / 4
        reads_low = (self.count_error == "low") == (sel == 2)
        return round(exact) - 1 if reads_low else round(exact) + 1

    def _on_band(self, band):
        self.band = band

    def _on_awake(self, _):
        pass

    def _on_switch(self, _):
        pass

    def _clear_pfd(self):
        self.up = self.dn = False
        self.clearing = False
        self.ref_sample = self.fb_sample = False

    def _on_ref(self, _):
        if self.controls.div_rst or self.clearing or self.up:
            return
        self.up, self.up_at = True, self.t
        self.schedule(self.t + self.window, "sample", "ref")
        if self.dead_zone > 0:
            self.schedule(self.t + self.dead_zone, "switch")
        if self.dn:
            self.errors.append((self.t, self.dn_at - self.t))
            self._begin_clear()

    def _on_fb(self, _):
        if self.controls.div_rst or self.clearing or self.dn:
            return
        self.dn, self.dn_at = True, self.t
        self.schedule(self.t + self.window, "sample", "fb")
        if self.dead_zone > 0:
            self.schedule(self.t + self.dead_zone, "switch")
        if self.up:
            self.errors.append((self.up_at, self.t - self.up_at))
            self._begin_clear()

    def _begin_clear(self):
        self.clearing = True
        self.schedule(self.t + self.reset_s, "clear")

    def _on_clear(self, _):
        if self.clearing:
            self.up = self.dn = False
            self.clearing = False

    def _on_sample(self, side):
        if self.controls.div_rst:
            return
        # each sampler reads its own pulse, which is still on when the other edge is missing
        if side == "ref":
            self.ref_sample = self.up and not self.dn
        else:
            self.fb_sample = self.dn and not self.up
