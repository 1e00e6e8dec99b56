import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[2]
RTL = [ROOT / "rtl" / name for name in ("sporl_pkg.sv", "sporl_trim.sv", "sporl_ctrl.sv")]
BUILD = ROOT / "build" / "logic"


class IcarusError(RuntimeError):
    pass


def compile_bench(name, sources):
    """Compiles the RTL with a testbench into build/logic/NAME.vvp."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise IcarusError(f"{tool} is not on PATH")
    BUILD.mkdir(parents=True, exist_ok=True)
    output = BUILD / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(output), *map(str, RTL), *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise IcarusError(f"iverilog failed for {name}:\n{done.stderr}")
    return output


def run_bench(compiled, *plusargs, timeout=600):
    done = subprocess.run(["vvp", "-n", str(compiled), *plusargs], capture_output=True, text=True,
                          timeout=timeout)
    if done.returncode != 0:
        raise IcarusError(f"vvp {compiled.name} exited with {done.returncode}:\n{done.stdout[-2000:]}"
                          f"{done.stderr[-2000:]}")
    return done.stdout


def lines_of(text, tag):
    """The fields after TAG on every line that starts with it, as integers."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            try:
                found.append([int(field) for field in fields[1:]])
            except ValueError as error:
                raise IcarusError(f"garbled line: {line}") from error
    return found
