"""Loop parameter file"""

import copy
import json
import math
from pathlib import Path

CODES = 16
TEMPS_C = (-40.0, 25.0, 125.0)


class ParameterError(ValueError):
    pass


def _reject_constant(name):
    raise ParameterError(f"non-finite value {name} in the parameter file")


def _at(where, key):
    return f"{where}.{key}" if where else key


def _section(data, key, where=""):
    value = data.get(key) if isinstance(data, dict) else None
    if not isinstance(value, dict):
        raise ParameterError(f"{_at(where, key)} is missing or not an object")
    return value


def _number(data, key, where="", least=None, positive=False):
    if not isinstance(data, dict) or key not in data:
        raise ParameterError(f"{_at(where, key)} is missing")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{_at(where, key)} is not a finite number: {value!r}")
    if positive and value <= 0:
        raise ParameterError(f"{_at(where, key)} must be positive, is {value!r}")
    if least is not None and value < least:
        raise ParameterError(f"{_at(where, key)} must be at least {least}, is {value!r}")
    return float(value)


def _text(data, key, where=""):
    value = data.get(key) if isinstance(data, dict) else None
    if not isinstance(value, str) or not value.strip():
        raise ParameterError(f"{_at(where, key)} is missing or not a text")
    return value


def _numbers(value, name, length=None, positive=False, least=None, nullable=False):
    if value is None and nullable:
        return None
    if not isinstance(value, list) or (length is not None and len(value) != length):
        want = f"a list of {length}" if length is not None else "a list"
        raise ParameterError(f"{name} must be {want} numbers")
    for k, x in enumerate(value):
        if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
            raise ParameterError(f"{name}[{k}] is not a finite number: {x!r}")
        if positive and x <= 0:
            raise ParameterError(f"{name}[{k}] must be positive, is {x!r}")
        if least is not None and x < least:
            raise ParameterError(f"{name}[{k}] must be at least {least}, is {x!r}")
    return [float(x) for x in value]


def _increasing(values, name):
    if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])):
        raise ParameterError(f"{name} must hold at least two strictly increasing values")


# Sections of the file

def _check_pfd(params):
    pfd = _section(params, "pfd")
    for key in ("on_up_s", "on_dn_s"):
        _number(pfd, key, "pfd", least=0.0)
    _number(pfd, "lock_offset_s", "pfd")


def _check_pump(params):
    pump = _section(params, "pump")
    for key in ("i_up_a", "i_dn_a"):
        _numbers(pump.get(key), f"pump.{key}", CODES, positive=True)
    codes = pump.get("measured_codes")
    if not isinstance(codes, list) or any(
            isinstance(c, bool) or not isinstance(c, int) or not 0 <= c < CODES for c in codes):
        raise ParameterError("pump.measured_codes must be a list of codes 0..15")
    mismatch = _number(pump, "mismatch_ab", "pump")
    if abs(mismatch) >= 1:
        raise ParameterError(f"pump.mismatch_ab must lie within -1..1, is {mismatch!r}")


def _check_filter(params):
    loop_filter = _section(params, "filter")
    for key in ("r1_ohm", "c1_f", "r_tie_ohm"):
        _number(loop_filter, key, "filter", positive=True)
    _number(loop_filter, "c2_f", "filter", least=0.0)


def _check_window(params):
    window = _section(params, "window")
    low = _number(window, "vlo_v", "window")
    high = _number(window, "vhi_v", "window")
    preset = _number(window, "preset_v", "window")
    mid = _number(window, "vmid_v", "window")
    _number(window, "preset_ohm", "window", positive=True)
    _number(window, "comparator_offset_v", "window", least=0.0)
    if not low < preset < high:
        raise ParameterError(f"window levels must order vlo_v < preset_v < vhi_v, are {low}, {preset}, {high}")
    if not low < mid < high:
        raise ParameterError(f"the mid comparator's level vmid_v must lie inside the window, is {mid}")


def _check_osc(params):
    osc = _section(params, "osc")
    temps = _numbers(osc.get("temps_c"), "osc.temps_c")
    _increasing(temps, "osc.temps_c")
    grid = _numbers(osc.get("v_grid"), "osc.v_grid")
    _increasing(grid, "osc.v_grid")
    preset = params["window"]["preset_v"]
    if not grid[0] <= preset <= grid[-1]:
        raise ParameterError(f"osc.v_grid {grid[0]}..{grid[-1]} V does not hold preset_v {preset} V")

    table = osc.get("f_hz")
    if not isinstance(table, list) or len(table) != len(temps):
        raise ParameterError("osc.f_hz must hold one list of codes per temperature")
    for t, rows in enumerate(table):
        if not isinstance(rows, list) or len(rows) != CODES:
            raise ParameterError(f"osc.f_hz[{t}] must hold 16 codes")
        for code, row in enumerate(rows):
            _numbers(row, f"osc.f_hz[{t}][{code}]", len(grid), positive=True, nullable=True)
        if all(row is None for row in rows):
            raise ParameterError(f"osc.f_hz[{t}] has no measured code")

    split = osc.get("f_split_hz")
    if not isinstance(split, dict):
        raise ParameterError("osc.f_split_hz is missing or not an object")
    for key, rows in split.items():
        if not key.isdigit() or not 0 <= int(key) < CODES - 1:
            raise ParameterError(f"osc.f_split_hz key {key!r} is not a code 0..14")
        if not isinstance(rows, list) or len(rows) != len(temps):
            raise ParameterError(f"osc.f_split_hz[{key}] must hold one row per temperature")
        for t, row in enumerate(rows):
            _numbers(row, f"osc.f_split_hz[{key}][{t}]", len(grid), positive=True)

    share = _number(osc, "share_a", "osc")
    if not 0 < share < 1:
        raise ParameterError(f"osc.share_a must lie between 0 and 1, is {share!r}")
    mid = osc.get("f_mid_hz")
    if not isinstance(mid, list) or len(mid) != len(temps):
        raise ParameterError("osc.f_mid_hz must hold one list per temperature")
    for t, row in enumerate(mid):
        _numbers(row, f"osc.f_mid_hz[{t}]", CODES, positive=True)
    _number(osc, "c_ctrl_f", "osc", least=0.0)


def _check_spectrum(section, name, key, where):
    part = _section(section, name, where)
    offsets = _numbers(part.get("offset_hz"), f"{where}.{name}.offset_hz", positive=True)
    _increasing(offsets, f"{where}.{name}.offset_hz")
    _numbers(part.get(key), f"{where}.{name}.{key}", len(offsets),
             least=None if key == "l_dbc_hz" else 0.0)
    return part


def _check_noise(params):
    if "noise" not in params:
        return
    noise = _section(params, "noise")
    vco = _check_spectrum(noise, "vco", "l_dbc_hz", "noise")
    _number(vco, "f_carrier_hz", "noise.vco", positive=True)
    _check_spectrum(noise, "pump", "i_a2_per_hz", "noise")
    _check_spectrum(noise, "r1", "v2_per_hz", "noise")
    _check_spectrum(noise, "pfd_div", "s_rad2_per_hz", "noise")
    _number(noise, "ref_floor_dbc_hz", "noise")
    _text(noise, "note", "noise")


def check(params):
    """The parameters unchanged, or ParameterError naming the first bad value."""
    if not isinstance(params, dict):
        raise ParameterError("the parameter file does not hold an object")
    for key in ("generator", "corner", "process"):
        _text(params, key)
    _number(params, "vdd", positive=True)
    _number(params, "temp_c")
    for key in ("rspread", "cspread", "f_ref_hz"):
        _number(params, key, positive=True)
    _check_pfd(params)
    _check_pump(params)
    _check_filter(params)
    _check_window(params)
    _check_osc(params)
    _check_noise(params)
    return params


def load(path):
    """Read and check one corner's parameter file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from error
    try:
        params = json.loads(text, parse_constant=_reject_constant)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not valid JSON: {error}") from error
    try:
        return check(params)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


def dump(params, path):
    """Check the parameters and write them as JSON."""
    check(params)
    Path(path).write_text(json.dumps(params, indent=1, allow_nan=False) + "\n")


def with_scaled_osc(params, factor):
    """A copy whose oscillator runs factor times as fast at every point."""
    if isinstance(factor, bool) or not isinstance(factor, (int, float)) or not factor > 0 \
            or not math.isfinite(factor):
        raise ParameterError(f"the oscillator scale must be finite and positive, is {factor!r}")
    scaled = copy.deepcopy(params)
    osc = scaled["osc"]
    osc["f_hz"] = [[None if row is None else [f * factor for f in row] for row in rows]
                   for rows in osc["f_hz"]]
    osc["f_split_hz"] = {key: [[f * factor for f in row] for row in rows]
                         for key, rows in osc["f_split_hz"].items()}
    osc["f_mid_hz"] = [[f * factor for f in row] for row in osc["f_mid_hz"]]
    return check(scaled)
