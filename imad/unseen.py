import csv
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from imad.paths import DATA

COLUMNS = ("cell", "arc", "input_edge", "slew_ns", "load_pF", "voltage", "temperature_C", "years", "duties",
           "shifts_mV")
STRESS_COLUMNS = ("voltage", "temperature_C", "years", "duties")
EDGES = ("rise", "fall")
BOX_KEYS = ("duty", "voltage", "temperature_C", "years")


class UnseenError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    """An unseen point given as a stress (voltage, temperature, years and duties) or as a shift vector."""
    cell: str
    arc: str  # as Arc.name, e.g. A->Y
    input_edge: str
    slew: float  # ns
    load: float  # pF
    voltage: float = None
    temperature_C: float = None
    years: float = None
    duties: dict = None  # instance: duty
    shifts: dict = None  # instance: shift in V

    @property
    def instances(self):
        return list(self.duties if self.shifts is None else self.shifts)


def read_box(path=None):
    """Lower and upper limit of every stress figure in data/validation.toml."""
    path = Path(path) if path else DATA / "validation.toml"
    try:
        table = tomllib.loads(path.read_text())
        box = {}
        for key in BOX_KEYS:
            low, high = (float(value) for value in table["box"][key])
            if not low < high:
                raise ValueError(f"{key} limits {low} and {high} are not increasing")
            box[key] = (low, high)
        return box
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise UnseenError(f"cannot read {path}: {error}") from None
    except (KeyError, TypeError, ValueError) as error:
        raise UnseenError(f"{path}: missing or unreadable box limit {error}") from None


def _number(text, name, where):
    try:
        value = float(text)
    except ValueError:
        raise UnseenError(f"{where}: {name} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise UnseenError(f"{where}: {name} is {text!r}, not a finite number")
    return value


def _inside(value, name, limits, where):
    low, high = limits
    if not low <= value <= high:
        raise UnseenError(f"{where}: {name} {value:g} lies outside {low:g} to {high:g}")
    return value


def _per_instance(text, what, plural, unit, where):
    """INSTANCE=VALUE entries separated by semicolons, each value a finite number."""
    values = {}
    for entry in text.split(";"):
        instance, sign, value = entry.strip().partition("=")
        instance = instance.strip()
        if not sign or not instance:
            raise UnseenError(f"{where}: {what} entry {entry!r} is not INSTANCE={unit}")
        if instance in values:
            raise UnseenError(f"{where}: instance {instance} has two {plural}")
        values[instance] = _number(value.strip(), f"{what} of {instance}", where)
    return values


def _duties(text, limits, where):
    return {instance: _inside(duty, f"duty of {instance}", limits, where)
            for instance, duty in _per_instance(text, "duty", "duties", "DUTY", where).items()}


def _shifts(text, where):
    shifts = {}
    for instance, shift in _per_instance(text, "shift", "shifts", "MV", where).items():
        if shift < 0:
            raise UnseenError(f"{where}: shift of {instance} {shift:g} mV is negative")
        shifts[instance] = shift / 1e3
    return shifts


def _point(fields, where, box):
    cell, arc, edge = (fields[name].strip() for name in COLUMNS[:3])
    if not cell or not arc:
        raise UnseenError(f"{where}: cell and arc must not be empty")
    if edge not in EDGES:
        raise UnseenError(f"{where}: input_edge is {edge!r}, not rise or fall")
    slew = _number(fields["slew_ns"], "slew_ns", where)
    load = _number(fields["load_pF"], "load_pF", where)
    if slew <= 0 or load <= 0:
        raise UnseenError(f"{where}: slew and load must be positive")

    # a shift vector or a stress, never both
    given = [name for name in STRESS_COLUMNS if fields[name].strip()]
    if fields["shifts_mV"].strip():
        if given:
            raise UnseenError(f"{where}: a point with shifts_mV leaves {', '.join(given)} empty")
        return Point(cell, arc, edge, slew, load, shifts=_shifts(fields["shifts_mV"], where))
    voltage = _inside(_number(fields["voltage"], "voltage", where), "voltage", box["voltage"], where)
    temperature = _inside(_number(fields["temperature_C"], "temperature_C", where), "temperature_C",
                          box["temperature_C"], where)
    years = _inside(_number(fields["years"], "years", where), "years", box["years"], where)
    return Point(cell, arc, edge, slew, load, voltage, temperature, years,
                 duties=_duties(fields["duties"], box["duty"], where))


def read_points(path, box=None):
    """Points of an unseen-point CSV; lines starting with # are comments."""
    path = Path(path)
    box = box or read_box()
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise UnseenError(f"cannot read {path}: {error}") from None

    # HEADER
    numbered = [(number, line) for number, line in enumerate(lines, 1)
                if line.strip() and not line.lstrip().startswith("#")]
    if not numbered:
        raise UnseenError(f"{path} is empty")
    number, line = numbered[0]
    header = [name.strip() for name in next(csv.reader([line]))]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise UnseenError(f"{path} line {number}: the header lacks the columns {', '.join(missing)}")

    # ROWS
    points = []
    for number, line in numbered[1:]:
        where = f"{path} line {number}"
        values = next(csv.reader([line]))
        if len(values) != len(header):
            raise UnseenError(f"{where}: {len(values)} fields where the header has {len(header)}")
        points.append(_point(dict(zip(header, values)), where, box))
    if not points:
        raise UnseenError(f"{path} has a header but no points")
    return points


def _in_table(value, index, name, closed=False):
    if len(index) < 2 or any(upper <= lower for lower, upper in zip(index, index[1:])):
        raise UnseenError(f"the {name} index {index} is not an increasing list of two or more values")
    inside = index[0] <= value <= index[-1] if closed else index[0] < value < index[-1]
    if not inside:
        raise UnseenError(f"{name} {value:g} lies outside the table {index[0]:g} to {index[-1]:g}")


def _between(value, index, name, margin):
    _in_table(value, index, name)
    for grid in index:
        if abs(value - grid) <= margin * abs(grid):
            raise UnseenError(f"{name} {value:g} lies on the grid value {grid:g}")


def check_between(point, index_1, index_2, margin=0.0):
    """Fail unless slew and load lie strictly between neighbouring index values, margin relative to each."""
    label = f"{point.cell} {point.arc} {point.input_edge}"
    try:
        _between(point.slew, [float(value) for value in index_1], "slew", margin)
        _between(point.load, [float(value) for value in index_2], "load", margin)
    except UnseenError as error:
        raise UnseenError(f"{label}: {error}") from None


def check_inside(point, index_1, index_2):
    """Fail unless slew and load lie inside the table; a fixed case may sit on a grid value that was inserted
    after it was found."""
    label = f"{point.cell} {point.arc} {point.input_edge}"
    try:
        _in_table(point.slew, [float(value) for value in index_1], "slew", closed=True)
        _in_table(point.load, [float(value) for value in index_2], "load", closed=True)
    except UnseenError as error:
        raise UnseenError(f"{label}: {error}") from None
