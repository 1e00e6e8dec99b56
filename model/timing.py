#!/usr/bin/env python3
import argparse
import json
import os
import pathlib
import resource
import sys
import time

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
for folder in (HERE, ROOT / "tests" / "logic"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import events  # noqa: E402
import icarus  # noqa: E402
import run as logic_run  # noqa: E402

RATIOS = (6, 7, 8)
# relock is the wake to the phase within 50 ps, coldstart the reset release to lock, the later
# of that and the logic's lock flag; each has its flag's time and coldstart its phase's beside it
KINDS = ("coldstart", "coldstart_flag", "coldstart_phase", "relock", "relock_flag")


class TimingError(RuntimeError):
    pass


def lock_times(errors, flag_ps, since_ps, band=50e-12, cycles=32):
    """Times in ps from since_ps to the start of the last run of cycles phase errors within band,
    and to the lock flag, from (ref time in s, error in s) pairs in time order."""
    run_start, length = None, 0
    for when, error in errors:
        if abs(error) < band:
            if length == 0:
                run_start = when
            length += 1
        else:
            length = 0
    if run_start is None or length < cycles:
        raise TimingError(f"the phase error never stayed within {band * 1e12:.0f} ps for {cycles} cycles")
    phase_ps = round(run_start * 1e12) - since_ps
    if phase_ps < 0 or flag_ps < since_ps:
        raise TimingError(f"the phase settled {phase_ps} ps and the flag rose {flag_ps - since_ps} ps "
                          "after the start, before it")
    return phase_ps, flag_ps - since_ps


def timing(params_path, build=None):
    """Cold start and relock from standby of the RTL against the event model, each the worst of
    the three ratios, in us, with the lock flag's time beside each."""
    params_path = pathlib.Path(params_path).resolve()
    events.load(params_path)
    if build:
        logic_run.BUILD = pathlib.Path(build).resolve()
    out = logic_run.BUILD / f"timing_{params_path.stem}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    results = logic_run.run("timing_cases", params_path, tag=f"timing_{params_path.stem}",
                            extra_env={"SPORL_TIMING": str(out)})
    failed = [name for name, passed in results if not passed]
    if failed:
        raise TimingError(f"failed: {', '.join(failed)}")
    if not out.is_file():
        raise TimingError(f"no timing results in {out}")
    found = json.loads(out.read_text())
    figures = {}
    for kind in KINDS:
        values = [found.get(f"{kind}_m{ratio}_us") for ratio in RATIOS]
        if any(value is None for value in values):
            raise TimingError(f"{kind} is missing for a ratio in {out}")
        figures.update({f"{kind}_m{ratio}_us": value for ratio, value in zip(RATIOS, values)})
        figures[f"{kind}_us"] = max(values)
    return figures


def main():
    parser = argparse.ArgumentParser(description="Cold start and relock of the RTL with the model")
    parser.add_argument("--params", required=True, type=pathlib.Path)
    parser.add_argument("--build", type=pathlib.Path,
                        help="folder for the simulator build and results (default build/logic/cocotb)")
    args = parser.parse_args()
    started = time.time()
    figures = timing(args.params, args.build)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# wall {time.time() - started:.1f} s, simulator CPU {used.ru_utime + used.ru_stime:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (TimingError, logic_run.RunError, events.ParameterError, icarus.IcarusError) as error:
        print(f"timing: {error}", file=sys.stderr)
        sys.exit(1)
