import json
import math
from dataclasses import MISSING, asdict, dataclass, fields
from pathlib import Path

import numpy as np

from simtrode import measure

# 251 of 250 units at the reset code with the half step on
RESET_RATIO = 251 / 250
CODES = 32
UNITS = CODES - 1
TRIM_BITS = 5
TRIM_CODES = 2 ** TRIM_BITS
TRIM_RESET = 16
LSB_UA = 10.0
WORKING_CODES = (10, 5, 2, 1)

# the code-31 search integrates T for 2 clocks, and a search at a lower code for about 50/code
SHORTEST_INTEGRATION = 2
INTEGRATION_CODE_CLOCKS = 50


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    """Block figures of the channel, each from its own block measurement, currents in uA."""

    vmid_v: float
    unit_ua: tuple
    keepalive_ua: float
    sink_input_ua: tuple
    sink_ratio: tuple
    sink_rout_mohm: float
    feed_input_ua: tuple
    feed_ratio: tuple
    source_input_ua: tuple
    source_ratio: tuple
    trim_input_ua: tuple
    trim_ratio: tuple
    trim_ratio_half_off: tuple
    source_rout_mohm: float
    unit_gm_id: float
    keepalive_gm_id: float
    sink_gm_id: tuple
    source_gm_id: tuple
    comparator_offset_ua: float = 0.0

    def __post_init__(self):
        lengths = {"unit_ua": UNITS}
        tables = ("trim_ratio", "trim_ratio_half_off")
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, (list, tuple, np.ndarray)):
                try:
                    array = np.asarray(value, dtype=float)
                except (TypeError, ValueError):
                    raise ModelError(f"{item.name}: not a list of numbers") from None
                if item.name in tables:
                    if array.ndim != 2 or array.shape[1] != TRIM_CODES:
                        raise ModelError(f"{item.name}: expected a row of {TRIM_CODES} ratios at each input current")
                elif array.ndim != 1:
                    raise ModelError(f"{item.name}: not a flat list")
                if item.name in lengths and array.size != lengths[item.name]:
                    raise ModelError(f"{item.name}: {array.size} values, expected {lengths[item.name]}")
                if not np.all(np.isfinite(array)):
                    raise ModelError(f"{item.name}: holds a value that is not a finite number")
                if array.ndim == 2:
                    object.__setattr__(self, item.name, tuple(tuple(float(x) for x in row) for row in array))
                else:
                    object.__setattr__(self, item.name, tuple(float(x) for x in array))
            else:
                if isinstance(value, bool) or not isinstance(value, (int, float)):
                    raise ModelError(f"{item.name}: {value!r} is not a number")
                if not math.isfinite(value):
                    raise ModelError(f"{item.name}: {value!r} is not a finite number")
                object.__setattr__(self, item.name, float(value))
        for inputs, values in (("sink_input_ua", "sink_ratio"), ("feed_input_ua", "feed_ratio"),
                               ("source_input_ua", "source_ratio")):
            grid, curve = getattr(self, inputs), getattr(self, values)
            if len(grid) < 2 or len(grid) != len(curve):
                raise ModelError(f"{inputs} and {values}: need two or more points of equal count")
            if np.any(np.diff(grid) <= 0):
                raise ModelError(f"{inputs}: input currents must rise")
        if not isinstance(self.trim_input_ua, tuple) or not self.trim_input_ua:
            raise ModelError("trim_input_ua: expected the input current of each trim table row")
        for name in ("trim_ratio", "trim_ratio_half_off"):
            if len(getattr(self, name)) != len(self.trim_input_ua):
                raise ModelError(f"{name}: {len(getattr(self, name))} rows, expected one for each of "
                                 f"{len(self.trim_input_ua)} trim_input_ua")
        if np.any(np.diff(self.trim_input_ua) <= 0):
            raise ModelError("trim_input_ua: input currents must rise")
        for name in ("sink_rout_mohm", "source_rout_mohm"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{name}: must be positive")
        if min(self.trim_input_ua) <= 0:
            raise ModelError("trim_input_ua: must be positive")
        for name, size in (("sink_gm_id", len(self.sink_input_ua)), ("source_gm_id", len(self.source_input_ua))):
            if len(getattr(self, name)) != size:
                raise ModelError(f"{name}: {len(getattr(self, name))} values, expected {size}")

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"{path}: no such file")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: not JSON ({error})") from None
        return cls.from_dict(data, str(path))

    @classmethod
    def from_dict(cls, data, where="parameters"):
        if not isinstance(data, dict):
            raise ModelError(f"{where}: not a table of figures")
        known = {item.name: item for item in fields(cls)}
        unknown = sorted(set(data) - set(known))
        if unknown:
            raise ModelError(f"{where}: unknown figure {unknown[0]}")
        missing = [name for name, item in known.items() if name not in data and item.default is MISSING]
        if missing:
            raise ModelError(f"{where}: missing figure {missing[0]}")
        try:
            return cls(**data)
        except ModelError as error:
            raise ModelError(f"{where}: {error}") from None


def interpolate(x, grid, values):
    """Linear interpolation, extended by the end segments outside the grid."""
    grid, values = np.asarray(grid), np.asarray(values)
    x = np.asarray(x, dtype=float)
    inside = np.interp(x, grid, values)
    low = values[0] + (x - grid[0]) * (values[1] - values[0]) / (grid[1] - grid[0])
    high = values[-1] + (x - grid[-1]) * (values[-1] - values[-2]) / (grid[-1] - grid[-2])
    return np.where(x < grid[0], low, np.where(x > grid[-1], high, inside))


def check_trim(trim):
    if not 0 <= int(trim) < TRIM_CODES or int(trim) != trim:
        raise ModelError(f"trim code {trim} is not one of 0 to {TRIM_CODES - 1}")
    return int(trim)


def input_current(params, code):
    """DAC units 0 to code - 1 plus the keep-alive, the current into N1."""
    if not 0 <= int(code) < CODES or int(code) != code:
        raise ModelError(f"code {code} is not one of 0 to {UNITS}")
    return float(np.sum(params.unit_ua[:int(code)])) + params.keepalive_ua


def sink_at_mid(params, code):
    current = input_current(params, code)
    return current * float(interpolate(current, params.sink_input_ua, params.sink_ratio))


def feed(params, code):
    current = input_current(params, code)
    return current * float(interpolate(current, params.feed_input_ua, params.feed_ratio))


def array_ratio(params, trim, half, current):
    """Source array's ratio at a trim code and half step, at its own input current.

    Each row of the trim table is divided by the reset code's ratio at its input current; that
    quotient is interpolated between the rows and held beyond the end rows, and the reset code's
    ratio at the given current is multiplied back in."""
    trim = check_trim(trim)
    table = np.asarray(params.trim_ratio if half else params.trim_ratio_half_off)
    rows = np.asarray(params.trim_input_ua)
    levels = interpolate(rows, params.source_input_ua, params.source_ratio)
    relative = np.interp(current, rows, table[:, trim] / levels)
    return float(relative * interpolate(current, params.source_input_ua, params.source_ratio))


def source_at_mid(params, code, trim=TRIM_RESET, half=True):
    current = feed(params, code)
    return current * array_ratio(params, trim, half, current)


def output_conductance(rout_mohm, current, full_scale):
    """Conductance in uA/V, scaled with the output current from its code-31 figure."""
    return current / full_scale / rout_mohm


def sink(params, code, electrode_v=None):
    current = sink_at_mid(params, code)
    if electrode_v is None:
        return current
    conductance = output_conductance(params.sink_rout_mohm, current, sink_at_mid(params, UNITS))
    return current + (electrode_v - params.vmid_v) * conductance


def source(params, code, trim=TRIM_RESET, half=True, electrode_v=None):
    current = source_at_mid(params, code, trim, half)
    if electrode_v is None:
        return current
    conductance = output_conductance(params.source_rout_mohm, current, source_at_mid(params, UNITS, trim, half))
    return current - (electrode_v - params.vmid_v) * conductance


def staircases(params, trim=TRIM_RESET, half=True, sink_v=None, source_v=None):
    """Sink and source current at every code, at mid-rail or at the given electrode voltages."""
    sink_v = [None] * CODES if sink_v is None else sink_v
    source_v = [None] * CODES if source_v is None else source_v
    if len(sink_v) != CODES or len(source_v) != CODES:
        raise ModelError(f"electrode voltages must be given for all {CODES} codes")
    sinks = np.array([sink(params, code, sink_v[code]) for code in range(CODES)])
    sources = np.array([source(params, code, trim, half, source_v[code]) for code in range(CODES)])
    return sinks, sources


def linearity(params, trim=TRIM_RESET, half=True):
    """Worst INL and DNL of each side, sign kept, endpoint fit."""
    figures = {}
    for side, currents in zip(("sink", "source"), staircases(params, trim, half)):
        inl, dnl = measure.linearity(currents)
        figures[side] = (measure.worst(inl), measure.worst(dnl))
    return figures


def integration_clocks(code):
    return max(SHORTEST_INTEGRATION, math.ceil(INTEGRATION_CODE_CLOCKS / code))


def source_stronger(params, trim, code=UNITS):
    """The comparator's decision during a search: T rises when the source beats the sink.

    The offset is given as a current at the 2-clock integration of the code-31 search, and a longer
    integration divides it down."""
    difference = source_at_mid(params, code, trim, half=False) - sink_at_mid(params, code)
    offset = params.comparator_offset_ua * SHORTEST_INTEGRATION / integration_clocks(code)
    return difference > offset


def search(params, code=UNITS):
    """The SAR of the logic at the code on the code pins, half step off: each bit from the MSB is
    set, and cleared again when the source was stronger."""
    if not 1 <= int(code) <= UNITS or int(code) != code:
        raise ModelError(f"a search at code {code} is refused, it runs at codes 1 to {UNITS}")
    trim = 0
    for bit in reversed(range(TRIM_BITS)):
        trim |= 1 << bit
        if source_stronger(params, trim, code):
            trim &= ~(1 << bit)
    return trim


def balance_pct(params, code, trim, half=True):
    return measure.mismatch_pct(source_at_mid(params, code, trim, half), sink_at_mid(params, code))


def untrimmed_pct(params, code):
    """Balance at the reset code with its nominal ratio divided out, as the trim bench reports it."""
    ratio = source_at_mid(params, code, TRIM_RESET, True) / sink_at_mid(params, code)
    return (ratio / RESET_RATIO - 1) * 100


def searched_balance_pct(params, code):
    """Balance at a code after a search at that same code."""
    return balance_pct(params, code, search(params, code))


def summary(params):
    trim = search(params)
    linear = linearity(params)
    figures = {
        "trim_code": trim,
        "inl_lsb": max(abs(linear["sink"][0]), abs(linear["source"][0])),
        "dnl_lsb": max(abs(linear["sink"][1]), abs(linear["source"][1])),
        "sink_inl_lsb": linear["sink"][0], "sink_dnl_lsb": linear["sink"][1],
        "source_inl_lsb": linear["source"][0], "source_dnl_lsb": linear["source"][1],
        "balance_pct": balance_pct(params, UNITS, trim),
        "untrimmed_pct": untrimmed_pct(params, UNITS),
        "balance_low_pct": measure.worst([balance_pct(params, code, trim) for code in WORKING_CODES]),
        "balance_working_pct": measure.worst([searched_balance_pct(params, code) for code in WORKING_CODES]),
    }
    for code in WORKING_CODES:
        figures[f"trim_code_{code}"] = search(params, code)
    return figures
