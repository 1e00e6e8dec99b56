import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[2]
LIBRARY = ROOT / "build" / "cosim" / "sporl_logic.so"
PERIOD_NS = 10

# VECTOR LAYOUT, least significant bit first
INPUTS = ["ref_clk", "rst_n", "lkd"] + [f"q{bit}" for bit in range(12)] + \
         [f"addr{bit}" for bit in range(3)] + [f"wdata{bit}" for bit in range(8)] + ["we"]
OUTPUTS = ["msel0", "msel1", "band0", "band1", "band2"] + [f"trim{bit}" for bit in range(5)] + \
          ["pd", "sel0", "sel1", "div_rst", "cnt_en", "cnt_clr", "locked", "lol", "cal_err",
           "busy", "valid"] + [f"rdata{bit}" for bit in range(8)]

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.M)


class CosimError(RuntimeError):
    pass


def library():
    if not LIBRARY.is_file():
        raise CosimError(f"no d_cosim library {LIBRARY}; build it with make cosim")
    return LIBRARY


def instance(inputs=None, outputs=None, name="alogic", model="sporl_logic"):
    """The d_cosim line, each vector listed most significant bit first."""
    inputs = inputs or INPUTS
    outputs = outputs or OUTPUTS
    return (f"{name} [{' '.join(reversed(inputs))}] [{' '.join(reversed(outputs))}] null {model}\n"
            f".model {model} d_cosim simulation=\"{library()}\"\n")


class Stimulus:
    """Digital inputs by reference cycle; each cycle's rising edge comes first, and inputs move
    7 ns into the cycle, away from both clock edges."""

    def __init__(self, names):
        self.names = list(names)
        self.changes = {}  # cycle -> {name: level}

    def set(self, cycle, **levels):
        for name in levels:
            if name not in self.names:
                raise CosimError(f"{name} is not a stimulus input")
        self.changes.setdefault(cycle, {}).update(levels)

    def bus(self, cycle, name, value, width):
        self.set(cycle, **{f"{name}{bit}": value >> bit & 1 for bit in range(width)})

    def write(self, cycle, addr, value):
        """A register write taken at the rising edge of cycle + 1."""
        self.bus(cycle, "addr", addr, 3)
        self.bus(cycle, "wdata", value, 8)
        self.set(cycle, we=1)
        self.set(cycle + 1, we=0)

    def text(self, cycles):
        level = {name: 0 for name in self.names}
        lines = []
        for cycle in range(cycles):
            for offset, clock in ((0, 1), (5, 0), (7, 0)):
                if offset == 7:
                    level.update(self.changes.get(cycle, {}))
                if "ref_clk" in level:
                    level["ref_clk"] = clock
                states = " ".join(f"{level[name]}s" for name in self.names)
                lines.append(f"{cycle * PERIOD_NS + offset}n {states}")
        return "\n".join(lines) + "\n"


def run_deck(deck, folder, name="cosim", timeout=900):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise CosimError("ngspice is not on PATH") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|Timestep too small",
                                         log, re.M | re.I):
        raise CosimError(f"ngspice failed on {path}; see {folder / (name + '.log')}")
    return {key.lower(): float(value) for key, value in FIGURE.findall(done.stdout)}
