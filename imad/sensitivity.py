import json
import re
from pathlib import Path

from imad import jobs, logic
from imad.characterise import as_table, edge_decks, lattice, merged, side_states
from imad.netlist import netlist_text
from imad.paths import BUILD
from imad.table import bilinear

STEP = 0.020  # V, the lone-device step either side of s_max/2
# Uniform levels as shares of s_max. A quadratic through s_max/2 and s_max missed the sg13g2_inv_1 fall delay
# at 2.5074 ns and 1 fF by 0.8 ps of 17.7 ps at the worst10y shift, where the delay falls twelvefold; a cubic
# through thirds of s_max missed it by 0.24 ps.
LEVELS = (1 / 3, 2 / 3, 1.0)
SUB_GRID = (0, 3, 6)  # positions in the kit's 7x7 index
SCREEN = 0.01  # a device whose share stays under 1 % everywhere is dropped
FLAT_RELATIVE = 0.005  # an edge that all of s_max moves by less than 0.5 % ...
FLAT_PS = 0.5  # ... or 0.5 ps has no meaningful shares
KINDS = ("delay", "slew")


class SensitivityError(Exception):
    pass


# MODEL
def uniform_curve(values, shifts, shift):
    """D_u(s): the polynomial through the fresh value and the uniform levels (Lagrange form)."""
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


def flat(derivatives, s_max, fresh, time_scale_ps):
    """True where shifting every device by s_max moves the edge by under 0.5 % or by under 0.5 ps."""
    change = abs(sum(derivatives.values())) * s_max
    return change < FLAT_RELATIVE * abs(fresh) or change * time_scale_ps < FLAT_PS


def shares(derivatives, flat_point=False):
    """Each device's share of the summed derivative; equal shares where the edge is flat.

    Where the summed derivative is that small the shares are ratios of simulation noise, and any effective
    shift between 0 and s_max gives the same edge within the flatness bound, so the mean shift is taken.
    """
    if flat_point:
        return {name: 1 / len(derivatives) for name in derivatives}
    total = sum(derivatives.values())
    if total == 0:
        raise SensitivityError(f"summed derivative is zero for {sorted(derivatives)}")
    return {name: value / total for name, value in derivatives.items()}


def screen(derivatives_by_point, limit=SCREEN):
    """(kept, dropped): a device is dropped when its absolute derivative is under the limit of the sum of all
    absolute derivatives at every point. The sum is taken before any split by sign, because inside a group a
    device alone would always hold the whole group."""
    if not derivatives_by_point:
        raise SensitivityError("no sub-grid point to screen on")
    names = list(derivatives_by_point[0])

    def small(point, name):
        total = sum(abs(value) for value in point.values())
        return total == 0 or abs(point[name]) < limit * total

    dropped = [name for name in names if all(small(point, name) for point in derivatives_by_point)]
    kept = [name for name in names if name not in dropped]
    if not kept:
        raise SensitivityError("every device falls under the screening limit")
    return kept, dropped


def opposing_share(shares_by_point, flat_points):
    """Largest summed share of devices that move the edge against the rest, over points that are not flat."""
    largest = 0.0
    for point, flat_point in zip(shares_by_point, flat_points):
        if not flat_point:
            largest = max(largest, sum(-value for value in point.values() if value < 0))
    return largest


def check_shifts(shifts, s_max, devices):
    missing = sorted(set(devices) - set(shifts))
    if missing:
        raise SensitivityError(f"no shift for {', '.join(missing)}")
    for name, shift in shifts.items():
        if not 0 <= shift <= s_max + 1e-12:
            raise SensitivityError(f"shift {shift * 1e3:.2f} mV of {name} lies outside 0 to "
                                   f"{s_max * 1e3:.0f} mV, where the model is fitted")


class ArcModel:
    """Delay or slew of one arc edge against its pMOS shifts, from a cache entry."""

    def __init__(self, entry, s_max):
        self.entry = entry
        self.s_max = s_max
        self.index_1, self.index_2 = entry["index_1"], entry["index_2"]
        self.sub_1, self.sub_2 = entry["sub_1"], entry["sub_2"]

    def weights(self, kind, x, y):
        model = self.entry[kind]
        weights = {name: bilinear(self.sub_1, self.sub_2, table, x, y) for name, table in model["shares"].items()
                   if name not in model["screened"]}
        total = sum(weights.values())
        return {name: value / total for name, value in weights.items()}

    def table(self, kind, shifts):
        """Predicted table of `kind` on the arc's grid for a shift vector."""
        check_shifts(shifts, self.s_max, self.entry[kind]["shares"])
        levels = self.entry[kind]["levels"]
        level_shifts = [0.0] + [share * self.s_max for share in LEVELS]
        values = []
        for i, x in enumerate(self.index_1):
            row = []
            for j, y in enumerate(self.index_2):
                weights = self.weights(kind, x, y)
                effective = sum(weight * shifts[name] for name, weight in weights.items())
                # opposing shares can carry the effective shift past the levels, where the cubic would be
                # extrapolated
                if not -1e-12 <= effective <= self.s_max + 1e-12:
                    raise SensitivityError(f"{kind} at {x:g} ns and {y:g} pF: effective shift "
                                           f"{effective * 1e3:.1f} mV lies outside 0 to {self.s_max * 1e3:.0f} mV, "
                                           "which the levels cover")
                row.append(uniform_curve([level[i][j] for level in levels], level_shifts, effective))
            values.append(row)
        return values

    def derate(self, kind, shifts):
        fresh = self.entry[kind]["levels"][0]
        predicted = self.table(kind, shifts)
        return [[aged / base for aged, base in zip(aged_row, fresh_row)]
                for aged_row, fresh_row in zip(predicted, fresh)]


# CACHE
def cache_path(fresh_corner, cell):
    return BUILD / fresh_corner / "sensitivity" / f"{cell}.json"


def load(fresh_corner, cell, path=None):
    path = Path(path) if path else cache_path(fresh_corner, cell)
    if not path.is_file():
        raise SensitivityError(f"no sensitivity file {path}; run `imad age` first")
    try:
        cache = json.loads(path.read_text())
        s_max = float(cache["s_max"])
        if [float(value) for value in cache["levels"]] != list(LEVELS):
            raise SensitivityError(f"{path}: levels {cache['levels']} differ from {list(LEVELS)}; rebuild it")
        models = {}
        for arc in cache["arcs"]:
            for edge, entry in arc["edges"].items():
                for kind in KINDS:
                    if len(entry[kind]["levels"]) != len(LEVELS) + 1:
                        raise SensitivityError(f"{path}: {arc['name']} {edge} {kind} has the wrong number of levels")
                    entry[kind]["shares"], entry[kind]["screened"]
                models[(arc["name"], edge)] = ArcModel(entry, s_max)
    except (ValueError, KeyError, TypeError) as error:
        raise SensitivityError(f"{path}: garbled sensitivity file ({error!r})") from None
    return cache, models


# RUNS
def _name(text):
    return re.sub(r"[^\w]", "_", text)


def _write(kit, folder, cell, tag, shifts):
    text, ports = netlist_text(kit, cell, shifts)
    path = folder / f"{cell}_{_name(tag)}.sp"
    path.write_text(text)
    return path, ports


def build(run, conditions, entries, s_max, pmos):
    """Run the uniform levels and lone-device steps of every cell and write its sensitivity file."""
    kit = run.kit
    folder = BUILD / conditions.corner / "sensitivity"
    (folder / "netlists").mkdir(parents=True, exist_ok=True)
    half = s_max / 2
    sub_grids = {}
    for cell in entries:
        kit_1, kit_2 = conditions.cell_index(cell)
        sub_grids[cell] = [kit_1[k] for k in SUB_GRID], [kit_2[k] for k in SUB_GRID]

    decks = []
    for cell, entry in entries.items():
        devices = pmos[cell]
        sub_1, sub_2 = sub_grids[cell]
        sub_points = [(f"p{i}_{j}", x, y) for i, x in enumerate(sub_1) for j, y in enumerate(sub_2)]
        function = logic.read_function(kit.require(kit.verilog), kit.require(kit.udp_verilog), cell)
        side = side_states(entry)
        configurations = [(f"level{number}", {name: share * s_max for name in devices}, "grid")
                          for number, share in enumerate(LEVELS, 1)]
        for name in devices:
            for sign, label in ((1, "up"), (-1, "down")):
                shifts = {other: half for other in devices}
                shifts[name] = half + sign * STEP
                configurations.append((f"{name}_{label}", shifts, "sub"))
        for tag, shifts, where in configurations:
            netlist, ports = _write(kit, folder / "netlists", cell, tag, shifts)
            for arc in logic.arcs(function):
                stored = next(item for item in entry["arcs"] if item["name"] == arc.name)
                index_1 = stored["tables"][f"cell_{arc.output_edge('rise')}"]["index_1"]
                index_2 = stored["tables"][f"cell_{arc.output_edge('rise')}"]["index_2"]
                points = lattice(index_1, index_2) if where == "grid" else sub_points
                for edge in ("rise", "fall"):
                    tags = {"cell": cell, "arc": arc.name, "tag": tag, "label": f"{_name(tag)}_"}
                    decks += edge_decks("delay.sp.j2", conditions, cell, ports, netlist, arc,
                                        side[(cell, arc.name, edge)], edge, points, tags)
    results = jobs.run_decks(decks, run, f"{conditions.corner} sensitivities")

    grouped = {}
    for result in results:
        key = (result.tags["cell"], result.tags["arc"], result.tags["input_edge"], result.tags["tag"])
        grouped.setdefault(key, []).append(result)

    scales = {"delay": 1 / conditions.time_unit, "slew": conditions.slew_value(1.0)}
    for cell, entry in entries.items():
        devices = pmos[cell]
        sub_1, sub_2 = sub_grids[cell]
        cache = {"cell": cell, "corner": conditions.corner, "s_max": s_max, "step": STEP, "levels": list(LEVELS),
                 "run": run.id,
                 "arcs": []}
        for stored in entry["arcs"]:
            arc_cache = {"name": stored["name"], "pin": stored["pin"], "output": stored["output"], "edges": {}}
            arc = logic.Arc(stored["pin"], stored["output"], stored["sense"], stored["when"], ())
            for edge in ("rise", "fall"):
                sense_edge = arc.output_edge(edge)
                fresh_delay = stored["tables"][f"cell_{sense_edge}"]
                fresh_slew = stored["tables"][f"{sense_edge}_transition"]
                index_1, index_2 = fresh_delay["index_1"], fresh_delay["index_2"]
                item = {"output_edge": sense_edge, "index_1": index_1, "index_2": index_2,
                        "sub_1": sub_1, "sub_2": sub_2}
                for kind, fresh in (("delay", fresh_delay), ("slew", fresh_slew)):
                    levels = [fresh["values"]]
                    for tag in [f"level{number}" for number in range(1, len(LEVELS) + 1)]:
                        records = merged(grouped[(cell, stored["name"], edge, tag)])
                        levels.append(as_table(records, index_1, index_2, kind, scales[kind])["values"])
                    derivatives = {}
                    for name in devices:
                        up = merged(grouped[(cell, stored["name"], edge, f"{name}_up")])
                        down = merged(grouped[(cell, stored["name"], edge, f"{name}_down")])
                        derivatives[name] = [[(up[f"p{i}_{j}"][kind] - down[f"p{i}_{j}"][kind]) * scales[kind]
                                              / (2 * STEP) for j in range(3)] for i in range(3)]
                    by_point = [{name: derivatives[name][i][j] for name in devices}
                                for i in range(3) for j in range(3)]
                    fresh_values = [fresh["values"][index_1.index(x)][index_2.index(y)] for x in sub_1 for y in sub_2]
                    ps = conditions.time_unit / 1e-12
                    flat_points = [flat(point, s_max, value, ps) for point, value in zip(by_point, fresh_values)]
                    point_shares = [shares(point, flat_point) for point, flat_point in zip(by_point, flat_points)]
                    kept, dropped = screen(by_point)
                    item[kind] = {
                        "levels": levels,
                        "derivatives": derivatives,
                        "shares": {name: [[point_shares[3 * i + j][name] for j in range(3)] for i in range(3)]
                                   for name in devices},
                        "screened": dropped,
                        "flat": [[flat_points[3 * i + j] for j in range(3)] for i in range(3)],
                        "opposing_share": opposing_share(point_shares, flat_points),
                    }
                arc_cache["edges"][edge] = item
            cache["arcs"].append(arc_cache)
        path = cache_path(conditions.corner, cell)
        path.write_text(json.dumps(cache, indent=1) + "\n")
    return {cell: load(conditions.corner, cell) for cell in entries}
