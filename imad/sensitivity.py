import json
import re
from itertools import combinations
from pathlib import Path

from imad import jobs, logic
from imad.characterise import as_table, edge_decks, lattice, merged, side_states
from imad.logic import Arc
from imad.netlist import netlist_text
from imad.paths import BUILD
from imad.table import bilinear

# Uniform levels as shares of s_max. A quadratic through s_max/2 and s_max missed the sg13g2_inv_1 fall delay
# at 2.5074 ns and 1 fF by 0.8 ps of 17.7 ps at the worst10y shift, where the delay falls twelvefold; a cubic
# through thirds of s_max missed it by 0.24 ps.
LEVELS = (1 / 3, 2 / 3, 1.0)
# Lone levels of a kept pMOS. The diagonal stays the uniform cubic whatever the axes are, and a quadratic axis
# held every lone level at s_max/3 within 0.78 of the unseen bound in probe run 20261220T171604Z.
AXIS_LEVELS = (2 / 3, 1.0)
# Uniform levels of the flip-flop, in its diagonal model and in its axis model. Against the cubic through thirds
# of s_max (run 20261221T033642Z) the quadratic through halves differed by at most 1.5 % over 0 to s_max and
# 0.49 % at the worst10y shift, and it saves a third of the uniform transients.
FLOP_LEVELS = (0.5, 1.0)
SUB_GRID = (0, 3, 6)  # positions in the cell's 7x7 kit index
SCREEN = 0.01  # a pMOS under 1 % of the summed absolute movements ...
SCREEN_PS = 0.5  # ... or under 0.5 ps at every sub-grid point is screened out
KINDS = ("delay", "slew")
VERSION = 4  # 4: an arc edge of several side states derates over its written fresh table


EQUAL_SHIFTS = 1e-9  # V; shifts of a diagonal model's pMOS that differ by more are unequal


class SensitivityError(Exception):
    pass


# CURVES
def curve(values, shifts, shift):
    """The polynomial through (shifts, values), evaluated at shift (Lagrange form)."""
    if len(values) != len(shifts):
        raise SensitivityError("levels and their shifts differ in number")
    total = 0.0
    for k, (value, level) in enumerate(zip(values, shifts)):
        term = value
        for m, other in enumerate(shifts):
            if m != k:
                term *= (shift - other) / (level - other)
        total += term
    return total


def level_shifts(s_max, shares=LEVELS):
    return [share * s_max for share in shares]


def pair_weight(shifts):
    """Mean of s_i*s_j over the pairs, over the squared mean shift: one on the diagonal, zero on every axis."""
    if len(shifts) < 2:
        return 0.0
    mean = sum(shifts) / len(shifts)
    if mean <= 0:
        return 0.0
    products = [a * b for a, b in combinations(shifts, 2)]
    return sum(products) / len(products) / mean ** 2


DIAGONAL = "every pMOS"  # the one axis of a diagonal model


def equal_shift(shifts):
    """The one shift of a vector whose pMOS all have it; unequal shifts are outside a diagonal model."""
    values = list(shifts.values())
    if not one_shift(shifts):
        low, high = min(shifts, key=shifts.get), max(shifts, key=shifts.get)
        raise SensitivityError(f"the model holds every pMOS at one shift, and these differ by "
                               f"{(shifts[high] - shifts[low]) * 1e6:.4g} uV: {low} {shifts[low] * 1e3:.3f} mV, "
                               f"{high} {shifts[high] * 1e3:.3f} mV; a diagonal model answers one duty for every "
                               "pMOS of the cell")
    return sum(values) / len(values)


def one_shift(shifts):
    """Whether every pMOS of a vector has one shift, as a diagonal model needs."""
    values = list(shifts.values())
    return max(values) - min(values) <= EQUAL_SHIFTS


def check_shifts(shifts, s_max, devices):
    missing = sorted(set(devices) - set(shifts))
    if missing:
        raise SensitivityError(f"no shift for {', '.join(missing)}")
    for name, shift in shifts.items():
        if not 0 <= shift <= s_max + 1e-12:
            raise SensitivityError(f"shift {shift * 1e3:.2f} mV of {name} lies outside 0 to "
                                   f"{s_max * 1e3:.0f} mV, where the model is fitted")


# SCREENING
def screen(movements_by_point, scale_ps, limit=SCREEN, least_ps=SCREEN_PS):
    """(kept, screened) of one figure from each pMOS's movement alone at s_max at the sub-grid points.

    A pMOS is kept where at some point its movement is at least `limit` of the summed absolute movements of all
    pMOS and at least least_ps; movements are in library time units, scale_ps of them to a picosecond. Where
    nothing passes, the pMOS of largest summed movement is kept, so that every figure has an axis."""
    if not movements_by_point:
        raise SensitivityError("no sub-grid point to screen on")
    names = list(movements_by_point[0])
    kept = []
    for name in names:
        for point in movements_by_point:
            total = sum(abs(value) for value in point.values())
            if abs(point[name]) >= limit * total and abs(point[name]) * scale_ps >= least_ps and total > 0:
                kept.append(name)
                break
    if not kept:
        # max() keeps the first of equal values
        kept = [max(names, key=lambda name: sum(abs(point[name]) for point in movements_by_point))]
    return kept, [name for name in names if name not in kept]


def screen_item(item, names, movement, scale_ps):
    """(kept, screened by figure) of one arc edge and side state from each pMOS's movement alone at s_max at its
    sub-grid points; movement(name, point_id, kind, i, j) is in library time units. The kept set is the union of
    both figures' and keeps the order of `names`."""
    kept, screened = set(), {}
    for kind in KINDS:
        by_point = []
        for point_id, _, _ in item["sub"]:
            i, j = (int(value) for value in point_id[1:].split("_"))
            by_point.append({name: movement(name, point_id, kind, i, j) for name in names})
        figure_kept, screened[kind] = screen(by_point, scale_ps)
        kept |= set(figure_kept)
    return [name for name in names if name in kept], screened


def lone_runs(items):
    """(item, pMOS, share, grid points) of every lone level: each kept pMOS of an arc edge and side state that
    keeps two or more, at each lone level on the whole grid, where the s_max level leaves out the sub-grid points
    that screening ran."""
    for item in items:
        if len(item["kept"]) < 2:
            continue
        sub_ids = {point_id for point_id, _, _ in item["sub"]}
        for name in item["kept"]:
            for share in AXIS_LEVELS:
                yield item, name, share, [point for point in item["grid"]
                                          if share != AXIS_LEVELS[-1] or point[0] not in sub_ids]


# MODEL
class ArcModel:
    """Delay and slew of one arc edge against the shifts of its cell's pMOS, from a cache entry. An arc without a
    condition that has several legal side states holds a model of each, and at every grid point the aged delay and
    slew are each the largest over the states.

    A diagonal entry (the flip-flop's) holds the uniform levels alone: it answers shift vectors whose pMOS all
    have one shift, as a profile without per-instance duties gives, and refuses any other."""

    def __init__(self, entry, s_max, shares=LEVELS):
        self.entry = entry
        self.s_max = s_max
        self.shares = tuple(shares)
        self.index_1, self.index_2 = entry["index_1"], entry["index_2"]
        self.kept = list(entry["kept"])
        self.devices = list(entry["devices"])
        self.diagonal = bool(entry.get("diagonal", False))
        self.side_state = tuple(tuple(pair) for pair in entry.get("side_state", ()))
        self.others = [ArcModel(dict(other, index_1=self.index_1, index_2=self.index_2, devices=self.devices), s_max,
                                shares) for other in entry.get("others", [])]
        self._axes = {}
        self._residuals = {}
        self._parts = {}

    @property
    def states(self):
        return [self] + self.others

    def window(self, i, j):
        """The model on the grid cell of rows i, i+1 and columns j, j+1 alone. Every figure of a grid point comes
        from that point's own levels, so the cell's values equal those of the whole grid."""
        entry = _cut(self.entry, i, j)
        entry.update(index_1=self.index_1[i:i + 2], index_2=self.index_2[j:j + 2],
                     others=[_cut(other, i, j) for other in self.entry.get("others", [])])
        return ArcModel(entry, self.s_max, self.shares)

    def screened(self):
        return [name for name in self.devices if name not in self.kept]

    def _prepare(self, kind):
        """Fresh table and the movement tables of each kept pMOS at its levels."""
        if kind in self._axes:
            return self._axes[kind]
        model = self.entry[kind]
        fresh, uniform = model["levels"][0], model["levels"][1:]
        rows, columns = range(len(self.index_1)), range(len(self.index_2))

        def less_fresh(table):
            return [[table[i][j] - fresh[i][j] for j in columns] for i in rows]

        if self.diagonal:
            axes = {DIAGONAL: ([0.0] + level_shifts(self.s_max, self.shares),
                               [less_fresh(table) for table in uniform])}
        elif len(self.kept) == 1 and not model["axes"]:
            axes = {self.kept[0]: ([0.0] + level_shifts(self.s_max, self.shares),
                                   [less_fresh(table) for table in uniform])}
        else:
            if sorted(model["axes"]) != sorted(self.kept):
                raise SensitivityError(f"{kind}: lone levels of {sorted(model['axes'])} where {self.kept} are kept")
            axes = {name: ([0.0] + level_shifts(self.s_max, AXIS_LEVELS), [less_fresh(table) for table in tables])
                    for name, tables in model["axes"].items()}
        self._axes[kind] = (fresh, axes)
        return self._axes[kind]

    def residuals(self, kind):
        """Joint residuals at the uniform levels: what the kept pMOS alone leave of each uniform level."""
        if kind in self._residuals:
            return self._residuals[kind]
        fresh, axes = self._prepare(kind)
        rows, columns = range(len(self.index_1)), range(len(self.index_2))
        result = []
        for m, table in zip(level_shifts(self.s_max, self.shares), self.entry[kind]["levels"][1:]):
            result.append([[table[i][j] - fresh[i][j]
                            - sum(curve([0.0] + [level[i][j] for level in levels], shifts, m)
                                  for shifts, levels in axes.values())
                            for j in columns] for i in rows])
        self._residuals[kind] = result
        return result

    def parts(self, kind, shifts):
        """Fresh table, the movement table of each kept pMOS and the joint table for a shift vector."""
        check_shifts(shifts, self.s_max, self.devices)
        # the table, the query's side state and its movements each ask for the same parts
        key = tuple(sorted(shifts.items()))
        if kind not in self._parts or self._parts[kind][0] != key:
            self._parts[kind] = (key, self._new_parts(kind, shifts))
        return self._parts[kind][1]

    def _new_parts(self, kind, shifts):
        fresh, axes = self._prepare(kind)
        rows, columns = range(len(self.index_1)), range(len(self.index_2))
        if self.diagonal:
            levels, tables = axes[DIAGONAL]
            common = equal_shift(shifts)
            movement = [[curve([0.0] + [table[i][j] for table in tables], levels, common) for j in columns]
                        for i in rows]
            return fresh, {DIAGONAL: movement}, [[0.0 for _ in columns] for _ in rows]
        movements = {}
        for name, (levels, tables) in axes.items():
            movements[name] = [[curve([0.0] + [table[i][j] for table in tables], levels, shifts[name])
                                for j in columns] for i in rows]
        kept_shifts = [shifts[name] for name in self.kept]
        weight = pair_weight(kept_shifts)
        if not weight:
            return fresh, movements, [[0.0 for _ in columns] for _ in rows]
        mean = sum(kept_shifts) / len(kept_shifts)
        uniform = [0.0] + level_shifts(self.s_max, self.shares)
        residuals = self.residuals(kind)
        joint = [[weight * curve([0.0] + [table[i][j] for table in residuals], uniform, mean) for j in columns]
                 for i in rows]
        return fresh, movements, joint

    def own_table(self, kind, shifts):
        """Predicted table of `kind` in this model's own side state."""
        fresh, movements, joint = self.parts(kind, shifts)
        return [[fresh[i][j] + sum(table[i][j] for table in movements.values()) + joint[i][j]
                 for j in range(len(self.index_2))] for i in range(len(self.index_1))]

    def table(self, kind, shifts):
        """Predicted table of `kind` on the arc's grid for a shift vector: at each point the largest over the side
        states, delay and slew each on its own. Two states can tie in delay while their slews differ by 13 %
        (sg13g2_mux2_1 A0 falling at 0.31 ns and 16.8 fF), so the slew of the slowest state is ill-defined there."""
        tables = [model.own_table(kind, shifts) for model in self.states]
        return [[max(table[i][j] for table in tables) for j in range(len(self.index_2))]
                for i in range(len(self.index_1))]

    def largest_at(self, kind, shifts, x, y):
        """The side-state model whose aged `kind`, interpolated at (x, y), is largest; the first wins a tie."""
        return max(self.states, key=lambda model: bilinear(self.index_1, self.index_2, model.own_table(kind, shifts),
                                                           x, y))

    def derate(self, kind, shifts):
        """Aged over fresh at every grid point, over the fresh table that the library writes: the side state's
        own where the arc edge has one, and where the entry holds it (sg13g2_mux2_1 A0->X and A1->X, the
        flip-flop's reset arcs) the larger over its states."""
        fresh = self.entry[kind].get("written", self.entry[kind]["levels"][0])
        predicted = self.table(kind, shifts)
        return [[aged / base for aged, base in zip(aged_row, fresh_row)]
                for aged_row, fresh_row in zip(predicted, fresh)]

    def contributions(self, kind, shifts, x, y):
        """Movement of each kept pMOS and the joint term at (x, y) from this model's own fresh value, interpolated
        as the tables are."""
        _, movements, joint = self.parts(kind, shifts)
        result = {name: bilinear(self.index_1, self.index_2, table, x, y) for name, table in movements.items()}
        if not self.diagonal:
            result["joint"] = bilinear(self.index_1, self.index_2, joint, x, y)
        return result


def _cut(entry, i, j):
    """A cache entry with each of its tables cut to rows i, i+1 and columns j, j+1."""
    def cut(table):
        return [row[j:j + 2] for row in table[i:i + 2]]

    result = dict(entry)
    for kind in KINDS:
        model = dict(entry[kind], levels=[cut(table) for table in entry[kind]["levels"]],
                     axes={name: [cut(table) for table in tables] for name, tables in entry[kind]["axes"].items()})
        if "written" in model:
            model["written"] = cut(model["written"])
        result[kind] = model
    return result


# CACHE
def cache_path(fresh_corner, cell):
    return BUILD / fresh_corner / "sensitivity" / f"{cell}.json"


def load(fresh_corner, cell, path=None):
    path = Path(path) if path else cache_path(fresh_corner, cell)
    if not path.is_file():
        raise SensitivityError(f"no sensitivity file {path}; run `imad age` first")
    try:
        cache = json.loads(path.read_text())
        if cache.get("version") != VERSION:
            raise SensitivityError(f"{path}: version {cache.get('version')} of the sensitivity file, this imad "
                                   f"reads {VERSION}; rebuild it with `imad age`")
        s_max = float(cache["s_max"])
        shares = tuple(float(value) for value in cache["levels"])
        if shares not in (LEVELS, FLOP_LEVELS):
            raise SensitivityError(f"{path}: uniform levels {cache['levels']} are neither {list(LEVELS)} nor "
                                   f"{list(FLOP_LEVELS)}; rebuild it")
        if cache.get("diagonal") and shares != FLOP_LEVELS:
            raise SensitivityError(f"{path}: a diagonal file has uniform levels {list(FLOP_LEVELS)}, not "
                                   f"{cache['levels']}; rebuild it")
        if [float(value) for value in cache["axis_levels"]] != list(AXIS_LEVELS):
            raise SensitivityError(f"{path}: lone levels {cache['axis_levels']} are not {list(AXIS_LEVELS)}; "
                                   "rebuild it")
        models = {}
        for arc in cache["arcs"]:
            for edge, top in arc["edges"].items():
                for entry in [top] + top.get("others", []):
                    _check_entry(path, arc["name"], edge, entry, top, shares)
                    if bool(entry.get("diagonal")) != bool(cache.get("diagonal")):
                        raise SensitivityError(f"{path}: {arc['name']} {edge} is diagonal where the file is not, "
                                               "or the other way round")
                models[(arc["name"], edge)] = ArcModel(top, s_max, shares)
    except (ValueError, KeyError, TypeError) as error:
        raise SensitivityError(f"{path}: garbled sensitivity file ({error!r})") from None
    return cache, models


def _check_entry(path, arc_name, edge, entry, top, shares=LEVELS):
    """One side state of a cached arc edge; its index and devices are those of the first state."""
    if not entry["kept"] or set(entry["kept"]) - set(top["devices"]):
        raise SensitivityError(f"{path}: {arc_name} {edge} keeps {entry['kept']} of {top['devices']}")
    for kind in KINDS:
        model = entry[kind]
        shape = (len(top["index_1"]), len(top["index_2"]))
        tables = model["levels"] + [table for tables in model["axes"].values() for table in tables]
        tables += [model["written"]] if "written" in model else []
        if len(model["levels"]) != len(shares) + 1 or any(
                len(table) != shape[0] or any(len(row) != shape[1] for row in table) for table in tables):
            raise SensitivityError(f"{path}: {arc_name} {edge} {kind} has a table of the wrong shape or the wrong "
                                   "number of levels")
        if any(len(tables) != len(AXIS_LEVELS) for tables in model["axes"].values()):
            raise SensitivityError(f"{path}: {arc_name} {edge} {kind} lacks lone levels")
        if entry.get("diagonal", False) != top.get("diagonal", False):
            raise SensitivityError(f"{path}: {arc_name} {edge} mixes diagonal and axis side states")
        if entry.get("diagonal") and (model["axes"] or sorted(entry["kept"]) != sorted(top["devices"])):
            raise SensitivityError(f"{path}: {arc_name} {edge} {kind} is diagonal but has lone levels or screens "
                                   "a pMOS")
        if not entry.get("diagonal") and not model["axes"] and len(entry["kept"]) != 1:
            raise SensitivityError(f"{path}: {arc_name} {edge} {kind} keeps {entry['kept']} but has no lone levels")


# RUNS
def _name(text):
    return re.sub(r"[^\w]", "_", text)


def _arc(stored):
    return Arc(stored["pin"], stored["output"], stored["sense"], stored["when"], ())


def position(index, value):
    for position, item in enumerate(index):
        if abs(item - value) <= 1e-9 * max(1.0, abs(value)):
            return position
    raise SensitivityError(f"{value:g} is not on the arc's index {index}")


def _run(run, conditions, requests, label):
    """Run every request (item, tag, shifts, points) of an arc edge item in its side state; records by
    (cell, arc, edge, state number, tag).

    A tag names one shift vector of its cell, so requests of one tag share a netlist."""
    kit = run.kit
    folder = BUILD / conditions.corner / "sensitivity" / "netlists"
    folder.mkdir(parents=True, exist_ok=True)
    netlists, decks = {}, []
    for item, tag, shifts, points in requests:
        cell = item["cell"]
        if (cell, tag) not in netlists:
            text, ports = netlist_text(kit, cell, shifts)
            path = folder / f"{cell}_{_name(tag)}.sp"
            path.write_text(text)
            netlists[(cell, tag)] = path, ports
        path, ports = netlists[(cell, tag)]
        tags = {"cell": cell, "arc": item["stored"]["name"], "tag": tag, "state": item["number"],
                "label": f"{_name(tag)}_s{item['number']}_{_name(label)}_"}
        decks += edge_decks("delay.sp.j2", conditions, cell, ports, path, _arc(item["stored"]), item["state"],
                            item["edge"], points, tags)
    grouped = {}
    for result in jobs.run_decks(decks, run, label):
        key = (result.tags["cell"], result.tags["arc"], result.tags["input_edge"], result.tags["state"],
               result.tags["tag"])
        grouped.setdefault(key, []).append(result)
    return {key: merged(results) for key, results in grouped.items()}


def legal_states(kit, entries):
    """Side states of every arc edge as the fresh tables hold them: every legal state of an arc without a
    condition, the one of its energy first, because its tables are the larger over them all."""
    result = {}
    for cell, entry in entries.items():
        function = logic.read_function(kit.require(kit.verilog), kit.require(kit.udp_verilog), cell)
        legal = {arc.name: arc.states for arc in logic.arcs(function)}
        for key, states in side_states(entry).items():
            if sorted(map(sorted, states)) != sorted(map(sorted, legal[key[1]])):
                raise SensitivityError(f"{cell} {key[1]} {key[2]}: the fresh tables hold the side states "
                                       f"{[logic.condition(state) for state in states]}, where the arc has "
                                       f"{[logic.condition(state) for state in legal[key[1]]]}; characterise "
                                       "the fresh corner again")
            result[key] = states
    return result


def _value(records, point_id, kind, scale):
    if point_id not in records:
        raise SensitivityError(f"point {point_id} has no result")
    return records[point_id][kind] * scale


def step_labels(fresh_corner):
    """Labels of the two build steps in a run's manifest."""
    return [f"{fresh_corner} uniform levels and screening", f"{fresh_corner} lone levels"]


def alone_tag(name, share):
    return f"alone_{name}_{share:.4f}"


def build(run, conditions, entries, s_max, pmos):
    """Uniform levels and the screening runs of every arc edge in each of its side states, then the lone levels
    of the pMOS that each keeps; writes each cell's sensitivity file."""
    scale_ps = conditions.time_unit / 1e-12
    scales = {"delay": 1 / conditions.time_unit, "slew": conditions.slew_value(1.0)}
    states = legal_states(run.kit, entries)

    # every arc edge and side state, with its grid and sub-grid
    items = []
    for cell, entry in entries.items():
        kit_1, kit_2 = (list(values) for values in conditions.cell_index(cell))
        for stored in entry["arcs"]:
            table = stored["tables"][f"cell_{_arc(stored).output_edge('rise')}"]
            index_1, index_2 = table["index_1"], table["index_2"]
            sub_1, sub_2 = [kit_1[k] for k in SUB_GRID], [kit_2[k] for k in SUB_GRID]
            sub = [(f"p{position(index_1, x)}_{position(index_2, y)}", x, y) for x in sub_1 for y in sub_2]
            for edge in ("rise", "fall"):
                for number, state in enumerate(states[(cell, stored["name"], edge)]):
                    items.append({"cell": cell, "stored": stored, "edge": edge, "number": number, "state": state,
                                  "index_1": index_1, "index_2": index_2, "sub_1": sub_1, "sub_2": sub_2,
                                  "sub": sub, "grid": lattice(index_1, index_2)})

    # uniform levels on the grid, each pMOS alone at s_max on the sub-grid
    requests = []
    for item in items:
        cell = item["cell"]
        for number, m in enumerate(level_shifts(s_max), 1):
            requests.append((item, f"level{number}", dict.fromkeys(pmos[cell], m), item["grid"]))
        if len(pmos[cell]) > 1:
            for name in pmos[cell]:
                shifts = {other: (s_max if other == name else 0.0) for other in pmos[cell]}
                requests.append((item, alone_tag(name, AXIS_LEVELS[-1]), shifts, item["sub"]))
    first, second = step_labels(conditions.corner)
    records = _run(run, conditions, requests, first)

    def key_of(item):
        return item["cell"], item["stored"]["name"], item["edge"], item["number"]

    def table_name(item, kind):
        output_edge = _arc(item["stored"]).output_edge(item["edge"])
        return f"cell_{output_edge}" if kind == "delay" else f"{output_edge}_transition"

    def fresh_table(item, kind):
        """The fresh table of the item's own side state: an arc edge of several states stores each state's own
        beside the written table, which is the larger over them."""
        own = item["stored"].get("state_tables", {}).get(item["edge"])
        if own is None:
            return item["stored"]["tables"][table_name(item, kind)]["values"]
        return own[item["number"]][table_name(item, kind)]["values"]

    # screening of each figure, the kept set of each arc edge and state
    for item in items:
        cell = item["cell"]
        item["screened"] = {kind: [] for kind in KINDS}
        if len(pmos[cell]) == 1:
            item["kept"] = list(pmos[cell])
            continue
        fresh = {kind: fresh_table(item, kind) for kind in KINDS}
        alone = {name: records[key_of(item) + (alone_tag(name, AXIS_LEVELS[-1]),)] for name in pmos[cell]}
        item["kept"], item["screened"] = screen_item(
            item, pmos[cell], lambda name, point_id, kind, i, j: _value(alone[name], point_id, kind, scales[kind])
            - fresh[kind][i][j], scale_ps)

    # lone levels of the kept pMOS where an arc edge keeps two or more
    requests = [(item, alone_tag(name, share), {other: (share * s_max if other == name else 0.0)
                                                 for other in pmos[item["cell"]]}, points)
                for item, name, share, points in lone_runs(items)]
    if requests:
        for key, values in _run(run, conditions, requests, second).items():
            records[key] = {**records.get(key, {}), **values}

    # the cache of each cell; the other side states of an arc edge go under its first
    caches = {cell: {"cell": cell, "corner": conditions.corner, "version": VERSION, "s_max": s_max,
                     "levels": list(LEVELS), "axis_levels": list(AXIS_LEVELS), "run": run.id, "arcs": []}
              for cell in entries}
    arcs = {}
    for item in items:
        cell, stored, edge = item["cell"], item["stored"], item["edge"]
        if (cell, stored["name"]) not in arcs:
            arcs[(cell, stored["name"])] = {"name": stored["name"], "pin": stored["pin"], "output": stored["output"],
                                            "edges": {}}
            caches[cell]["arcs"].append(arcs[(cell, stored["name"])])
        index_1, index_2 = item["index_1"], item["index_2"]
        cached = {"side_state": [list(pair) for pair in item["state"]], "kept": item["kept"],
                  "screened": item["screened"]}
        for kind in KINDS:
            levels = [fresh_table(item, kind)] + [
                as_table(records[key_of(item) + (f"level{number}",)], index_1, index_2, kind, scales[kind])["values"]
                for number in range(1, len(LEVELS) + 1)]
            axes = {}
            if len(item["kept"]) > 1:
                axes = {name: [as_table(records[key_of(item) + (alone_tag(name, share),)], index_1, index_2, kind,
                                        scales[kind])["values"] for share in AXIS_LEVELS] for name in item["kept"]}
            cached[kind] = {"levels": levels, "axes": axes}
            if item["number"] == 0 and "state_tables" in stored:
                # the derate of an arc edge of several side states is over the written fresh table
                cached[kind]["written"] = stored["tables"][table_name(item, kind)]["values"]
        if item["number"] == 0:
            cached.update(output_edge=_arc(stored).output_edge(edge), index_1=index_1, index_2=index_2,
                          sub_1=item["sub_1"], sub_2=item["sub_2"], devices=list(pmos[cell]), others=[])
            arcs[(cell, stored["name"])]["edges"][edge] = cached
        else:
            arcs[(cell, stored["name"])]["edges"][edge]["others"].append(cached)
    for cell, cache in caches.items():
        path = cache_path(conditions.corner, cell)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(cache, indent=1) + "\n")
    return {cell: load(conditions.corner, cell) for cell in entries}
