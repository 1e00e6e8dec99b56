#!/usr/bin/env python3
import argparse
import pathlib
import sys

import numpy

HERE = pathlib.Path(__file__).resolve().parent
if str(HERE) not in sys.path:
    sys.path.insert(0, str(HERE))

import events  # noqa: E402

PERIOD = 10e-9
KVCO_WINDOW = 128
MID_CYCLES = 15
READ_CYCLES = 2
LEAD_CYCLES = 5  # at vd = 0 before the step to +dV
SEL_ZERO, SEL_PLUS, SEL_MINUS = 1, 2, 3


class PresetCountError(ValueError):
    pass


def sequence(wait):
    """(sel, cnt_en) of every reference cycle of the two Kvco counts, as the logic drives them."""
    if wait < 1:
        raise PresetCountError(f"a wait of {wait} cycles is too short")
    steps = [(SEL_ZERO, 0)] * LEAD_CYCLES
    for sel in (SEL_PLUS, SEL_MINUS):
        steps += [(sel, 0)] * (wait + 1) + [(sel, 1)] * KVCO_WINDOW + [(sel, 0)] * READ_CYCLES
        if sel == SEL_PLUS:
            steps += [(SEL_ZERO, 0)] * MID_CYCLES
    return steps


def counts(params, band, wait):
    """Exact ÷4 counts at +dV and -dV in band after a wait of wait cycles, starting settled at vd = 0."""
    loop = events.Loop(params, volts=params["preset"]["vcm_v"],
                       controls=events.Controls(band=band, sel=SEL_ZERO, cnt_clr=0))
    found, start, enabled, t = [], None, 0, 0.0
    for sel, en in sequence(wait):
        loop.run_until(t + events.OUTPUT_DELAY)
        if en and not enabled:
            start = loop.phase
        elif enabled and not en:
            found.append((loop.phase - start) / 4)
        loop.controls = events.Controls(band=band, sel=sel, cnt_en=en, cnt_clr=0)
        enabled = en
        t += PERIOD
        loop.run_until(t)
    return found


def settled_counts(params, band):
    ring = events.Ring(params)
    delta = params["preset"]["delta_v"]
    return [ring.frequency(band, vd) * KVCO_WINDOW * PERIOD / 4 for vd in (delta, -delta)]


def shortfall(params, band, wait):
    """How far c+ - c- falls short of its settled value, as a fraction (positive reads low)."""
    plus, minus = counts(params, band, wait)
    settled_plus, settled_minus = settled_counts(params, band)
    return 1 - (plus - minus) / (settled_plus - settled_minus)


def waveform_shortfall(time, vd, target, step_at, wait):
    """The same fraction for one window from a measured vd step to target at step_at: the area
    between target and vd over the window, taken alike on both sides. Past the end of the
    waveform the last error decays with the time constant of its last 200 ns."""
    time, vd = numpy.asarray(time, dtype=float), numpy.asarray(vd, dtype=float)
    if time.size < 2 or time.size != vd.size or numpy.any(numpy.diff(time) <= 0):
        raise PresetCountError("the waveform needs rising times and one vd value for each")
    if not target > 0:
        raise PresetCountError("the step's target must be positive")
    begin = step_at + (wait + 1) * PERIOD
    end = begin + KVCO_WINDOW * PERIOD
    if not time[0] <= step_at < begin < time[-1]:
        raise PresetCountError("the waveform does not reach the start of the window")
    error = target - vd
    inside = (time >= begin) & (time <= end)
    grid = numpy.concatenate(([begin], time[inside]))
    values = numpy.concatenate(([numpy.interp(begin, time, error)], error[inside]))
    area = float(numpy.sum((values[1:] + values[:-1]) / 2 * numpy.diff(grid)))
    if time[-1] < end:
        tail = time > time[-1] - 200e-9
        size = numpy.abs(error[tail])
        if numpy.all(size > 0) and size[-1] < size[0]:
            tau = -1 / numpy.polyfit(time[tail], numpy.log(size), 1)[0]
            area += error[-1] * tau * (1 - numpy.exp(-(end - time[-1]) / tau))
        else:
            area += error[-1] * (end - time[-1])
    return area / (target * KVCO_WINDOW * PERIOD)


def read_preset_wave(path):
    """time, vd and the +dV target from the model bench's preset.txt (wrdata of vd, C1, vcmp - vcmn)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PresetCountError(f"no waveform {path}")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PresetCountError(f"{path}: {error}") from error
    if data.shape[1] != 6 or data.shape[0] < 2:
        raise PresetCountError(f"{path} is not a three-vector wrdata file")
    return data[:, 0], data[:, 1], float(data[-1, 5])


def main():
    parser = argparse.ArgumentParser(description="Kvco count shortfall left by the preset's step")
    parser.add_argument("--params", required=True, type=pathlib.Path)
    parser.add_argument("--band", type=int, action="append", help="bands to count in (default 0 and 7)")
    parser.add_argument("--wait", type=int, nargs="+", default=[50, 70], help="cycles before each count")
    parser.add_argument("--wave", type=pathlib.Path, help="preset.txt of the model bench at the same corner")
    parser.add_argument("--step-at", type=float, default=500e-9, help="time of the step in the waveform")
    parser.add_argument("--step-s", type=float, help="a step time in place of the set's own, to find the margin")
    args = parser.parse_args()
    params = events.load(args.params)
    if args.step_s is not None:
        params["preset"]["step_s"] = args.step_s
        events.check(params)
    for wait in args.wait:
        for band in args.band or (0, 7):
            print(f"shortfall_b{band}_w{wait}_pct = {100 * shortfall(params, band, wait):.4f}")
        if args.wave:
            time, vd, target = read_preset_wave(args.wave)
            print(f"wave_shortfall_w{wait}_pct = {100 * waveform_shortfall(time, vd, target, args.step_at, wait):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (PresetCountError, events.ParameterError) as error:
        sys.exit(f"preset_count: {error}")
