#!/usr/bin/env python3
import argparse
import json
import pathlib
import sys
import xml.etree.ElementTree

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
for folder in (HERE, ROOT / "model"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import events  # noqa: E402
import icarus  # noqa: E402
import params as parameter_file  # noqa: E402

CASES = ROOT / "tests" / "cases"
CORNERS = ("tt", "slow", "fast")
BUILD = ROOT / "build" / "logic" / "cocotb"


class RunError(RuntimeError):
    pass


def parameter_sets(cases=None, root=ROOT):
    """The design-point set and each corner's. The bench stops on a set that is missing, and on a
    corner's set that was fitted on other cells or with another fit than the tree's."""
    cases = pathlib.Path(cases or CASES)
    found = [cases / "params_design.json"] + [cases / f"params_{corner}.json" for corner in CORNERS]
    missing = [path.name for path in found if not path.is_file()]
    if missing:
        raise RunError(f"no {', '.join(missing)} in {cases}; the design set is typed by hand, and "
                       f"make params CORNER=CORNER writes a corner's")
    digest = parameter_file.sources_digest(root)
    for corner, path in zip(CORNERS, found[1:]):
        try:
            made = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise RunError(f"{path}: {error}") from error
        made = made.get("sources_sha256") if isinstance(made, dict) else None
        if made != digest:
            raise RunError(f"{path.name} was fitted on other cells or with another fit than these "
                           f"(sources_sha256 {made or 'missing'}); run make params CORNER={corner}")
    return found


def build():
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    BUILD.mkdir(parents=True, exist_ok=True)
    try:
        runner.build(sources=icarus.RTL, hdl_toplevel="sporl_ctrl", build_dir=BUILD,
                     build_args=["-g2012"], timescale=("1ps", "1ps"), always=True,
                     log_file=BUILD / "build.log")
    except (SystemExit, Exception) as error:
        raise RunError(f"the cocotb build failed ({error}); see {BUILD / 'build.log'}") from error
    return runner


def read_results(path):
    """(name, passed) for every case in a cocotb results file."""
    if not path.is_file():
        raise RunError(f"no results file {path}")
    try:
        tree = xml.etree.ElementTree.parse(path)
    except xml.etree.ElementTree.ParseError as error:
        raise RunError(f"{path}: {error}") from error
    found = []
    for case in tree.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        found.append((case.get("name"), not failed))
    if not found:
        raise RunError(f"{path} lists no case")
    return found


def run(module, params_path, runner=None, testcase=None, tag=None, extra_env=None):
    """Runs one cocotb module on the RTL against the event model for one parameter set."""
    events.load(params_path)
    runner = runner or build()
    tag = tag or f"{module}_{pathlib.Path(params_path).stem}"
    results = BUILD / f"{tag}.xml"
    environment = {"SPORL_PARAMS": str(pathlib.Path(params_path).resolve())}
    environment.update(extra_env or {})
    try:
        runner.test(test_module=module, hdl_toplevel="sporl_ctrl", build_dir=BUILD,
                    test_dir=BUILD, results_xml=str(results), test_filter=testcase, seed=1,
                    extra_env=environment, log_file=BUILD / f"{tag}.log")
    except SystemExit as error:
        raise RunError(f"the simulation of {tag} stopped with {error.code}; "
                       f"see {BUILD / (tag + '.log')}") from error
    return read_results(results)


def main():
    parser = argparse.ArgumentParser(description="The logic's cocotb testbench around the model")
    parser.add_argument("--params", nargs="*", type=pathlib.Path,
                        help="parameter sets (default: the design point and every corner set)")
    parser.add_argument("--case", help="a regular expression on the case names")
    parser.add_argument("--trace", type=pathlib.Path,
                        help="write every reference cycle of the chosen cases to this CSV file")
    args = parser.parse_args()

    extra = {}
    if args.trace:
        if not args.case:
            raise RunError("--trace needs --case")
        args.trace.unlink(missing_ok=True)
        extra["SPORL_TRACE"] = str(args.trace.resolve())
    runner = build()
    missed = []
    for path in args.params or parameter_sets():
        for name, passed in run("cases", path, runner, args.case, extra_env=extra):
            print(f"{path.stem} {name}: {'pass' if passed else 'MISS'}")
            if not passed:
                missed.append(f"{path.stem} {name}")
    for name in missed:
        print(f"missed: {name}")
    print(f"failures = {len(missed)}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, events.ParameterError, icarus.IcarusError, parameter_file.ParamsError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
