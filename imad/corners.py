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
    ci_cells: tuple = ()  # the cells of the CI set at this corner, where it holds fewer than all built

    @property
    def aged(self):
        return bool(self.profile)


def _table():
    return tomllib.loads((DATA / "corners.toml").read_text())


def corners():
    table = _table()["corner"]
    result = {}
    for name, entry in table.items():
        base = table[entry["fresh"]] if "fresh" in entry else entry
        result[name] = Corner(name, base["process"], float(base["vdd"]), float(base["temp"]),
                              tuple(entry["sets"]), entry.get("fresh", ""), entry.get("profile", ""),
                              tuple(entry.get("ci_cells", ())))
    return result


def corner(name):
    known = corners()
    if name not in known:
        raise CornerError(f"unknown corner {name!r}; known: {', '.join(known)}")
    return known[name]


def corner_set(name):
    chosen = [corner for corner in corners().values() if name in corner.sets]
    if not chosen:
        raise CornerError(f"no corner belongs to the set {name!r}")
    return chosen


def cells(which="built"):
    return list(_table()["cells"][which])
