import json
import math
import pathlib

# imported as model.params, and as params by the logic's testbench, which puts model/ on the path
try:
    from .events import ParameterError, check_charge
except ImportError:
    from events import ParameterError, check_charge

BANDS = 8
TRIM_CODES = 32
REQUIRED_VD = (-0.3, 0.0, 0.3)

# KEYS SHARED WITH THE EVENT MODEL AND THE LOGIC'S TESTBENCH
TOP = ("corner", "temp_c", "vdd", "vdd25", "fref_hz", "ring", "ring_vcm_hz_v", "icp_a", "filter", "pfd",
       "preset", "wake_s", "band_settle_s", "fb_path_delay_s", "source", "run")
FILTER = ("r_ohm", "c1_f", "c2_f")
PFD = ("reset_s", "dead_zone_s", "ref_delay_s", "fb_delay_s", "lkd_window_s")
PRESET = ("vcm_v", "delta_v", "settle_s", "step_s")  # settle_s from 2 V off, step_s from 0 to +dV
POSITIVE = ("fref_hz", "vdd", "vdd25", "wake_s", "band_settle_s", "fb_path_delay_s")


class ParamsError(ValueError):
    pass


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamsError(f"{where} is not a finite number: {value!r}")
    return float(value)


def _table(params, key, fields):
    table = params.get(key)
    if not isinstance(table, dict):
        raise ParamsError(f"'{key}' is missing or not a table")
    for field in fields:
        if field not in table:
            raise ParamsError(f"'{key}.{field}' is missing")
        _number(table[field], f"{key}.{field}")
    return table


def validate(params):
    """Raises ParamsError unless params is a complete parameter set; returns it."""
    if not isinstance(params, dict):
        raise ParamsError("a parameter set is a JSON object")
    for key in TOP:
        if key not in params:
            raise ParamsError(f"'{key}' is missing")
    for key in ("corner", "source", "run"):
        if not isinstance(params[key], str) or not params[key]:
            raise ParamsError(f"'{key}' must be a non-empty string")
    for key in ("temp_c", "ring_vcm_hz_v") + POSITIVE:
        value = _number(params[key], key)
        if key in POSITIVE and value <= 0:
            raise ParamsError(f"'{key}' must be positive")

    ring = params["ring"]
    if not isinstance(ring, dict) or "vd_v" not in ring or "f_hz" not in ring:
        raise ParamsError("'ring' needs vd_v and f_hz")
    vd = [_number(value, "ring.vd_v") for value in ring["vd_v"]]
    if any(b <= a for a, b in zip(vd, vd[1:])):
        raise ParamsError("ring.vd_v must rise")
    if not all(any(abs(v - point) < 1e-9 for v in vd) for point in REQUIRED_VD):
        raise ParamsError("ring.vd_v must include -0.3, 0 and +0.3 V")
    if not isinstance(ring["f_hz"], list) or len(ring["f_hz"]) != BANDS:
        raise ParamsError(f"ring.f_hz must hold {BANDS} bands")
    for band, row in enumerate(ring["f_hz"]):
        if not isinstance(row, list) or len(row) != len(vd):
            raise ParamsError(f"ring.f_hz band {band} needs one value per vd point")
        values = [_number(value, f"ring.f_hz[{band}]") for value in row]
        if any(value <= 0 for value in values) or any(b <= a for a, b in zip(values, values[1:])):
            raise ParamsError(f"ring.f_hz band {band} must be positive and rise with vd")

    icp = params["icp_a"]
    if not isinstance(icp, list) or len(icp) != TRIM_CODES:
        raise ParamsError(f"icp_a must hold {TRIM_CODES} values")
    if any(_number(value, "icp_a") <= 0 for value in icp):
        raise ParamsError("every icp_a value must be positive")

    for key, fields in (("filter", FILTER), ("pfd", PFD), ("preset", PRESET)):
        _table(params, key, fields)
    if any(params["filter"][field] <= 0 for field in FILTER):
        raise ParamsError("the filter's R, C1 and C2 must be positive")
    if params["preset"]["settle_s"] <= 0 or params["preset"]["step_s"] <= 0:
        raise ParamsError("the preset's settle_s and step_s must be positive")
    try:
        check_charge(params.get("pump_charge"), "the set")
    except ParameterError as error:
        raise ParamsError(str(error)) from error
    return params


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ParamsError(f"no parameter file {path}")
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParamsError(f"{path}: {error}") from error
    return validate(params)


def write(params, path, generator):
    """Writes a validated set; generator is the command that made it, kept in the file."""
    validate(params)
    text = {"generated": f"written by {generator}; do not edit", **params}
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(text, indent=1) + "\n")
    return path


# SOURCES OF A FIT
# A committed set is used in place of a fresh fit only where it was fitted on the same cells, with
# the same fit and under the same models and conditions.
FIT_SOURCES = ("analog/*.spice", "model/fit.py", "model/decks.py", "model/instances.py",
               "benches/model.py", "benches/sporlsim/*.py")


def sources_digest(root):
    """sha256 over the cells and the fitting code, file by file in name order."""
    import hashlib

    root = pathlib.Path(root)
    digest = hashlib.sha256()
    files = sorted({path for pattern in FIT_SOURCES for path in root.glob(pattern) if path.is_file()})
    if not files:
        raise ParamsError(f"no fit source under {root}")
    for path in files:
        digest.update(str(path.relative_to(root)).encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def model_libraries(header_text):
    """The .lib lines of a simulation header: the kit's models and their corners."""
    return sorted(" ".join(line.split()) for line in header_text.splitlines()
                  if line.strip().lower().startswith(".lib"))
