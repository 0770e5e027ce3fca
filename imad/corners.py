import tomllib
from dataclasses import dataclass

from imad.paths import DATA


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    sets: tuple
    fresh: str = ""
    profile: str = ""

    @property
    def aged(self):
        return bool(self.profile)


def _table():
    return tomllib.loads((DATA / "corners.toml").read_text())


def read():
    """data/corners.toml as read, for a caller that asks several of the questions below at once."""
    return _table()


def _set_corners(table, name):
    entry = table["set"][name]
    return list(entry["corners"]) if name == "release" else list(entry)


def corners(whole=None):
    whole = _table() if whole is None else whole
    table = whole["corner"]
    named = {name: _set_corners(whole, name) for name in whole["set"]}
    result = {}
    for name, entry in table.items():
        base = table[entry["fresh"]] if "fresh" in entry else entry
        sets = tuple(set_name for set_name, members in named.items() if name in members)
        result[name] = Corner(name, base["process"], float(base["vdd"]), float(base["temp"]),
                              sets, entry.get("fresh", ""), entry.get("profile", ""))
    for set_name, members in named.items():
        unknown = [name for name in members if name not in table]
        if unknown:
            raise CornerError(f"set {set_name!r} names unknown corners: {', '.join(unknown)}")
    return result


def corner(name, known=None):
    known = corners() if known is None else known
    if name not in known:
        raise CornerError(f"unknown corner {name!r}; known: {', '.join(known)}")
    return known[name]


def corner_set(name):
    chosen = [corner for corner in corners().values() if name in corner.sets]
    if not chosen:
        raise CornerError(f"no corner belongs to the set {name!r}")
    return chosen


def cells(which="built", whole=None):
    return list((_table() if whole is None else whole)["cells"][which])


def set_cells(set_name, corner_name, cells):
    """The cells of `cells` that a set holds at a corner, in their order: the release set holds every built
    cell, the CI set the cells that its sample names there."""
    whole = _table()
    if set_name not in whole["set"]:
        raise CornerError(f"no set {set_name!r}; known: {', '.join(whole['set'])}")
    if corner_name not in _set_corners(whole, set_name):
        raise CornerError(f"the {set_name} set holds no corner {corner_name}")
    if set_name == "release":
        return list(cells)
    named = whole["set"][set_name][corner_name]
    unknown = [cell for cell in named if cell not in whole["cells"]["built"]]
    if unknown:
        raise CornerError(f"the {set_name} set names cells that are not built at {corner_name}: "
                          f"{', '.join(unknown)}")
    return [cell for cell in cells if cell in named]


def flop_axes(set_name, whole=None):
    """Whether the set builds the flip-flop's per-pMOS axes; a set that does not builds its diagonal model."""
    whole = _table() if whole is None else whole
    if set_name not in whole["set"]:
        raise CornerError(f"no set {set_name!r}; known: {', '.join(whole['set'])}")
    value = whole["set"][set_name].get("flop_axes", False) if set_name == "release" else False
    if not isinstance(value, bool):
        raise CornerError(f"set {set_name}: flop_axes is {value!r}, not true or false")
    return value


def release_only():
    """The cells of each release corner that the CI sample leaves out, by corner."""
    whole = _table()
    built = whole["cells"]["built"]
    result = {}
    for corner_name in _set_corners(whole, "release"):
        held = whole["set"]["ci"].get(corner_name, [])
        left = [cell for cell in built if cell not in held]
        if left:
            result[corner_name] = left
    return result


def sample_lines():
    """What the CI set holds at each corner and what only the release set covers, a line each."""
    whole = _table()
    left = release_only()
    lines = []
    for corner_name in _set_corners(whole, "release"):
        held = whole["set"]["ci"].get(corner_name, [])
        lines.append(f"{corner_name}: CI sample {', '.join(held) or 'none'}"
                     + (f"; release only {', '.join(left[corner_name])}" if corner_name in left else ""))
    if flop_axes("release", whole) and not flop_axes("ci", whole):
        lines.append("sg13g2_dfrbp_1 per-pMOS axes: release only; the CI set builds its diagonal model, judged at the "
                     "unseen points that hold every pMOS at one shift")
    return lines
