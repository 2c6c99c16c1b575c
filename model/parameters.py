# =============================================================================
# parameters.py - block-bench parameters of the error model
# =============================================================================
import json
import math
import pathlib
from dataclasses import dataclass

RANGES      = ("slow", "fast")
BITS        = 9
CODES       = (0,) + tuple(2 ** bit for bit in range(BITS)) + (2 ** BITS - 1,)
MIN_SAMPLES = 5
REL_LIMIT   = 0.5                           # largest relative error in a sample
FEMTO       = 1e-15
MICRO       = 1e-6
NANO        = 1e-9


class ParameterError(Exception):
    pass


@dataclass(frozen=True)
class RangeParameters:
    name: str
    target_hz: float
    period_s: dict                          # code -> period at that code
    null_error: float                       # fraction, DEC flip point of 2T/T_int minus 1
    v0_mv: float
    current_rel: tuple
    period0_rel: tuple
    jitter_s: float = 0.0                   # cycle jitter of the range


@dataclass(frozen=True)
class Parameters:
    path: str
    corner: str
    vdd: float
    temp: float
    c_base: float
    c_par: float
    c_unit: float
    ranges: dict                            # range name -> RangeParameters
    host_tick_s: float
    skew_s: float
    unit_capacitance_rel: tuple
    comparator_offset_mv: tuple
    source: dict


# -----------------------------------------------------------------------------
# Field readers
# -----------------------------------------------------------------------------
def _section(data, key, where):
    name = f"{where}.{key}" if where else key
    if key not in data:
        raise ParameterError(f"missing key {name}")
    value = data[key]
    if not isinstance(value, dict):
        raise ParameterError(f"{name} is not an object")
    return value, name


def _check_number(value, name, low=None, high=None, low_open=False):
    # JSON true and false arrive as int, so they are refused by name
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name} is not a number ({value!r})")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{name} is not finite ({value})")
    if low is not None and (value <= low if low_open else value < low):
        bound = "above" if low_open else "at least"
        raise ParameterError(f"{name} = {value:g} must be {bound} {low:g}")
    if high is not None and value > high:
        raise ParameterError(f"{name} = {value:g} must be at most {high:g}")
    return value


def _number(data, key, where, low=None, high=None, low_open=False, default=None):
    name = f"{where}.{key}" if where else key
    if key not in data:
        if default is not None:
            return default
        raise ParameterError(f"missing key {name}")
    return _check_number(data[key], name, low, high, low_open)


def _samples(data, key, where, low=None, high=None):
    name = f"{where}.{key}"
    if key not in data:
        raise ParameterError(f"missing key {name}")
    values = data[key]
    if not isinstance(values, list):
        raise ParameterError(f"{name} is not a list of samples")
    if len(values) < MIN_SAMPLES:
        raise ParameterError(f"{name} holds {len(values)} samples, at least {MIN_SAMPLES} are needed")
    return tuple(_check_number(value, f"{name}[{index}]", low, high)
                 for index, value in enumerate(values))


def _periods(data, where):
    table, name = _section(data, "period_us", where)
    expected = [str(code) for code in CODES]
    missing = [key for key in expected if key not in table]
    if missing:
        raise ParameterError(f"missing key {name}.{missing[0]} (codes {', '.join(expected)} are needed)")
    extra = sorted(set(table) - set(expected))
    if extra:
        raise ParameterError(f"{name} has codes {', '.join(extra)} besides {', '.join(expected)}")

    periods = {code: _check_number(table[str(code)], f"{name}.{code}", 0, low_open=True) * MICRO
               for code in CODES}
    for lower, upper in zip(CODES, CODES[1:]):
        if not periods[upper] > periods[lower]:
            raise ParameterError(
                f"{name} is not monotone: code {upper} ({periods[upper] / MICRO:g} us) is not longer "
                f"than code {lower} ({periods[lower] / MICRO:g} us)")
    return periods


# -----------------------------------------------------------------------------
# Loader
# -----------------------------------------------------------------------------
def load_parameters(path):
    """Read and check one corner's parameter file.

    The file is a JSON object with the keys below. Periods are in us at the
    codes 0, 1, 2, 4, ..., 256 and 511 and must rise in that order. Every
    mismatch list holds at least five samples, whose mean and standard
    deviation (ddof = 1) set the Gaussian that the model draws from.

    ========================================  ====================================
    Key                                       Meaning
    ========================================  ====================================
    corner                                    corner name (text)
    vdd, temp                                 supply (V) and temperature (C)
    capacitance_ff.base                       C_base (fF)
    capacitance_ff.parasitic                  wiring on TNODE at TRIM = 0 (fF)
    capacitance_ff.unit                       one array unit (fF), bit b has 2^b
    ranges.{slow,fast}.target_hz              calibration target
    ranges.{slow,fast}.period_us.{code}       oscillator period at that code
    ranges.{slow,fast}.null_error_pct         TDC null error of the range
    ranges.{slow,fast}.v0_mv                  plate swing V0 of the range
    ranges.{slow,fast}.jitter_ns              cycle jitter, optional, 0 if absent
    window.host_tick_ns                       host clock period that sets T_int
    window.skew_ns                            bound of the window-edge skew
    mismatch.current_rel.{slow,fast}          relative error of I_r
    mismatch.period0_rel.{slow,fast}          relative error of T at TRIM = 0
    mismatch.unit_capacitance_rel             relative error of one unit
    mismatch.comparator_offset_mv             residual offset after auto-zero
    source                                    runs that made the figures, optional
    ========================================  ====================================

    Every failure raises ParameterError with the file name and the key.
    """
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ParameterError(f"{path}: no such parameter file") from None
    except OSError as error:
        raise ParameterError(f"{path}: cannot be read ({error.strerror})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: garbled JSON ({error.msg} at line {error.lineno}, "
                             f"column {error.colno})") from None
    if not isinstance(data, dict):
        raise ParameterError(f"{path}: the file does not hold a JSON object")

    try:
        return _parse(path, data)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


def _parse(path, data):
    if "corner" not in data:
        raise ParameterError("missing key corner")
    if not isinstance(data["corner"], str) or not data["corner"]:
        raise ParameterError(f"corner is not a name ({data['corner']!r})")

    # A file of the older layout would otherwise lose its jitter without a word.
    if "jitter_ns" in data:
        raise ParameterError("jitter_ns belongs to each range (ranges.slow.jitter_ns, ranges.fast.jitter_ns)")

    # capacitances
    capacitance, where = _section(data, "capacitance_ff", "")
    c_base = _number(capacitance, "base", where, 0, low_open=True) * FEMTO
    c_par = _number(capacitance, "parasitic", where, 0) * FEMTO
    c_unit = _number(capacitance, "unit", where, 0, low_open=True) * FEMTO

    # window and mismatch sections
    window, window_name = _section(data, "window", "")
    mismatch, mismatch_name = _section(data, "mismatch", "")
    current, current_name = _section(mismatch, "current_rel", mismatch_name)
    period0, period0_name = _section(mismatch, "period0_rel", mismatch_name)

    # ranges
    table, ranges_name = _section(data, "ranges", "")
    ranges = {}
    for name in RANGES:
        entry, where = _section(table, name, ranges_name)
        ranges[name] = RangeParameters(
            name=name,
            target_hz=_number(entry, "target_hz", where, 0, low_open=True),
            period_s=_periods(entry, where),
            null_error=_number(entry, "null_error_pct", where, -10, 10) / 100,
            v0_mv=_number(entry, "v0_mv", where, 0, low_open=True),
            current_rel=_samples(current, name, current_name, -REL_LIMIT, REL_LIMIT),
            period0_rel=_samples(period0, name, period0_name, -REL_LIMIT, REL_LIMIT),
            jitter_s=_number(entry, "jitter_ns", where, 0, default=0.0) * NANO,
        )

    source = data.get("source", {})
    if not isinstance(source, dict):
        raise ParameterError("source is not an object")

    return Parameters(
        path=str(path),
        corner=data["corner"],
        vdd=_number(data, "vdd", "", 0, low_open=True),
        temp=_number(data, "temp", "", -273.15, low_open=True),
        c_base=c_base,
        c_par=c_par,
        c_unit=c_unit,
        ranges=ranges,
        host_tick_s=_number(window, "host_tick_ns", window_name, 0, low_open=True) * NANO,
        skew_s=_number(window, "skew_ns", window_name, 0) * NANO,
        unit_capacitance_rel=_samples(mismatch, "unit_capacitance_rel", mismatch_name,
                                      -REL_LIMIT, REL_LIMIT),
        comparator_offset_mv=_samples(mismatch, "comparator_offset_mv", mismatch_name),
        source=source,
    )
