import json
import re
from pathlib import Path

from imad import jobs
from imad.characterise import as_table, edge_decks, lattice, merged, side_states
from imad.logic import Arc
from imad.netlist import netlist_text
from imad.paths import BUILD
from imad.table import bilinear

STEP = 0.020  # V, the lone-device step either side of s_max/2
# Uniform levels as shares of s_max. A quadratic through s_max/2 and s_max missed the sg13g2_inv_1 fall delay
# at 2.5074 ns and 1 fF by 0.8 ps of 17.7 ps at the worst10y shift, where the delay falls twelvefold; a cubic
# through thirds of s_max missed it by 0.24 ps.
LEVELS = (1 / 3, 2 / 3, 1.0)
SUB_GRID = (0, 3, 6)  # positions in the kit's 7x7 index
SCREEN = 0.01  # a device under 1 % of the summed absolute derivative at every sub-grid point is dropped
FLAT_RELATIVE = 0.005  # a figure that all of s_max moves by less than 0.5 % ...
FLAT_PS = 0.5  # ... or 0.5 ps has no meaningful shares
ONE_GROUP = 0.10  # up to this opposing share a figure keeps one group with signed shares
# The surface holds three groups at most. In the first build of sg13g2_mux2_1 and sg13g2_xor2_1 (run
# 20261220T131023Z) mux2 S->X[!A0&A1] fall_transition and xor2 A->X[!B] fall_transition each read two devices
# with both signs beside a slowing and a speeding group (M4 of the design review); the smaller of them by summed
# absolute derivative joins the group of its summed sign.
MOST_GROUPS = 3
# A kit interval of the group lattice takes the arc's refined values inside it where a group's movement alone
# changes across it by more than 2 % of the fresh value or 1 ps, the bound of grid insertion (G2 of the design
# review: sg13g2_buf_8's output pMOS moves the slew by -3.1 ps at 1 fF and +144 ps at 187.2 fF).
GROUP_RELATIVE = 0.02
GROUP_PS = 1.0
KINDS = ("delay", "slew")
VERSION = 2


class SensitivityError(Exception):
    pass


# CLASSIFICATION
def uniform_curve(values, shifts, shift):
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


def flat(derivatives, s_max, fresh, time_scale_ps):
    """True where shifting the devices by s_max could move the figure by under 0.5 % or under 0.5 ps at most.

    The sum of absolute derivatives is taken, so two devices that cancel are not a flat figure: each of them
    alone moves it."""
    change = sum(abs(value) for value in derivatives.values()) * s_max
    return change < FLAT_RELATIVE * abs(fresh) or change * time_scale_ps < FLAT_PS


def shares(derivatives, flat_point=False):
    """Each device's share of the summed signed derivative; equal shares where the figure is flat."""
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


def opposing_share(derivatives_by_point, flat_points):
    """Largest sum of absolute derivatives that oppose the signed sum, over its magnitude, at points that are not
    flat. Infinite where opposing devices cancel exactly."""
    largest = 0.0
    for point, flat_point in zip(derivatives_by_point, flat_points):
        if flat_point:
            continue
        total = sum(point.values())
        against = sum(abs(value) for value in point.values() if value * total < 0 or (total == 0 and value))
        if against:
            largest = max(largest, against / abs(total) if total else float("inf"))
    return largest


def classify(derivatives_by_point, flat_points, limit=SCREEN):
    """Groups of one arc, edge and figure from the derivatives at the sub-grid points.

    A device's sign is read only at points that are not flat and where it holds at least the screening limit
    of the summed absolute derivative. Devices of one sign form the slowing group (+1) or the speeding group
    (-1), and a device read with both signs is a group of its own (sign 0). Past MOST_GROUPS groups the device
    of both signs with the least summed absolute derivative joins the group of its summed sign, until the count
    fits; such devices are listed as folded. A figure whose opposing share is at most ONE_GROUP keeps one group
    with signed shares (sign None)."""
    kept, dropped = screen(derivatives_by_point, limit)
    if len(flat_points) != len(derivatives_by_point):
        raise SensitivityError("flatness and derivatives differ in number of points")
    signs = {name: set() for name in kept}
    summed = dict.fromkeys(kept, 0.0)
    magnitude = dict.fromkeys(kept, 0.0)
    for point, flat_point in zip(derivatives_by_point, flat_points):
        if flat_point:
            continue
        total = sum(abs(value) for value in point.values())
        for name in kept:
            summed[name] += point[name]
            magnitude[name] += abs(point[name])
            if abs(point[name]) >= limit * total and point[name] != 0:
                signs[name].add(1 if point[name] > 0 else -1)
    opposing = opposing_share(derivatives_by_point, flat_points)
    if opposing <= ONE_GROUP or all(flat_points):
        return {"groups": [{"devices": kept, "sign": None}], "screened": dropped, "opposing_share": opposing,
                "folded": []}
    for name in kept:
        if not signs[name]:
            # never read above the limit at a point that is not flat: it follows its summed sign
            signs[name] = {-1 if summed[name] < 0 else 1}
    both = [name for name in kept if len(signs[name]) == 2]
    folded = []
    while len([sign for sign in (1, -1) if any(signs[name] == {sign} for name in kept)]) + len(both) > MOST_GROUPS:
        # the device of both signs that moves the figure least joins the group of its summed sign
        least = min(both, key=lambda name: magnitude[name])
        both.remove(least)
        signs[least] = {-1 if summed[least] < 0 else 1}
        folded.append(least)
    groups = [{"devices": [name for name in kept if signs[name] == {sign}], "sign": sign} for sign in (1, -1)]
    groups = [group for group in groups if group["devices"]]
    groups += [{"devices": [name], "sign": 0} for name in both]
    if len(groups) == 1:
        groups[0]["sign"] = None
    return {"groups": groups, "screened": dropped, "opposing_share": opposing, "folded": folded}


def group_shares(group, derivatives_by_point, flat_points):
    """Shares of a group's devices at each point: signed shares of the sum for one group (sign None), else each
    device's derivative along the group's sign over the group's sum, clipped at zero for a device under the
    reading limit. Equal shares where the point is flat or the group has no movement."""
    devices = group["devices"]
    result = {name: [] for name in devices}
    for point, flat_point in zip(derivatives_by_point, flat_points):
        if group["sign"] is None:
            parts = {name: point[name] for name in devices}
        elif group["sign"] == 0:
            parts = {devices[0]: 1.0}
        else:
            parts = {name: max(group["sign"] * point[name], 0.0) for name in devices}
        total = sum(parts.values())
        for name in devices:
            result[name].append(1 / len(devices) if flat_point or total == 0 else parts[name] / total)
    return result


# SURFACE
def level_shifts(s_max):
    return [share * s_max for share in LEVELS]


def group_curve(movements, s_max, shift):
    """F_g(s): the cubic through zero and a group's movements alone at the levels."""
    return uniform_curve([0.0] + list(movements), [0.0] + level_shifts(s_max), shift)


def diagonal_residuals(pair_values, fresh, movements_p, movements_q, s_max):
    """Cross residual of two groups at the diagonal levels: both at m_k against fresh plus each alone."""
    levels = level_shifts(s_max)
    return [value - fresh - group_curve(movements_p, s_max, m) - group_curve(movements_q, s_max, m)
            for value, m in zip(pair_values, levels)]


def diagonal_weight(shifts):
    """n^n times the product over the sum to the n: one where every shift is equal, zero where any is zero."""
    total = sum(shifts)
    if total <= 0:
        return 0.0
    product = 1.0
    for shift in shifts:
        product *= shift
    return len(shifts) ** len(shifts) * product / total ** len(shifts)


def pair_cross(a, b, residuals, offsets, s_max):
    """Cross term of two groups. On the diagonal it is the cubic through zero and the residuals at the levels,
    so fresh plus both groups plus it is the cubic through the levels themselves; it fades to zero towards
    either axis with diagonal_weight. Off the diagonal the residuals P at (s_max, s_max/3) and Q at
    (s_max/3, s_max) fix a term odd and a term even in a - b, which vanishes on the diagonal and the axes."""
    diagonal = diagonal_weight((a, b)) * group_curve(residuals, s_max, (a + b) / 2)
    high, low = s_max, s_max / 3
    off_p, off_q = offsets
    u = (a - b) / (high - low)
    return diagonal + a * b / (high * low) * ((off_p - off_q) / 2 * u + (off_p + off_q) / 2 * u * u)


def off_diagonal(joint, fresh, movements_p, movements_q, residuals, s_max):
    """P and Q: the joint runs (s_max, s_max/3) and (s_max/3, s_max) less what the diagonal already gives."""
    high, low = s_max, s_max / 3
    result = []
    for value, (a, b) in zip(joint, ((high, low), (low, high))):
        base = (fresh + group_curve(movements_p, s_max, a) + group_curve(movements_q, s_max, b)
                + pair_cross(a, b, residuals, (0.0, 0.0), s_max))
        result.append(value - base)
    return tuple(result)


def surface(fresh, movements, pairs, triple, shifts, s_max):
    """A figure at one grid point for group shifts.

    movements[g]: group g alone at the levels, less fresh; pairs[(p, q)]: (diagonal residuals, (P, Q));
    triple: residuals of the uniform levels beyond the pairs for three groups, else None. Where every group
    takes the same shift the surface is the cubic through the uniform levels."""
    value = fresh + sum(group_curve(movement, s_max, shift) for movement, shift in zip(movements, shifts))
    for (p, q), (residuals, offsets) in pairs.items():
        value += pair_cross(shifts[p], shifts[q], residuals, offsets, s_max)
    if triple is not None:
        value += diagonal_weight(shifts) * group_curve(triple, s_max, sum(shifts) / 3)
    return value


class ArcModel:
    """Delay or slew of one arc edge against its pMOS shifts, from a cache entry."""

    def __init__(self, entry, s_max, floor=0.0):
        self.entry = entry
        self.s_max = s_max
        self.floor = floor  # added to a pair's movement before it divides a residual, so zero movement is legal
        self.index_1, self.index_2 = entry["index_1"], entry["index_2"]
        self.sub_1, self.sub_2 = entry["sub_1"], entry["sub_2"]
        self._prepared = {}

    def groups(self, kind):
        return self.entry[kind]["groups"]

    def weights(self, kind, x, y, group=0):
        """Shares of one group's devices at (x, y), interpolated over the sub-grid and summing to one."""
        shares_ = self.entry[kind]["groups"][group]["shares"]
        weights = {name: bilinear(self.sub_1, self.sub_2, table, x, y) for name, table in shares_.items()}
        total = sum(weights.values())
        if total == 0:
            raise SensitivityError(f"{kind} shares of {sorted(weights)} sum to zero at {x:g} ns and {y:g} pF")
        return {name: value / total for name, value in weights.items()}

    def _prepare(self, kind):
        """Movements of each group alone on its lattice, and the pair residuals over the movement at the
        sub-grid points, where the joint runs lie."""
        if kind in self._prepared:
            return self._prepared[kind]
        model = self.entry[kind]
        fresh = model["levels"][0]
        lattice_1, lattice_2 = self.entry["lattice_1"], self.entry["lattice_2"]
        rows = [_position(self.index_1, x) for x in lattice_1]
        columns = [_position(self.index_2, y) for y in lattice_2]
        movements = [[[[level[a][b] - fresh[i][j] for b, j in enumerate(columns)] for a, i in enumerate(rows)]
                      for level in alone] for alone in model["alone"]]
        count = len(model["groups"])
        pairs = [(p, q) for p in range(count) for q in range(p + 1, count)]
        sub_rows = [_position(self.index_1, x) for x in self.sub_1]
        sub_columns = [_position(self.index_2, y) for y in self.sub_2]
        normalised = {}
        for number, (p, q) in enumerate(pairs):
            tables = {"residuals": [[[0.0] * 3 for _ in range(3)] for _ in LEVELS], "offsets": [
                [[0.0] * 3 for _ in range(3)] for _ in range(2)]}
            for a, i in enumerate(sub_rows):
                for b, j in enumerate(sub_columns):
                    x, y = self.index_1[i], self.index_2[j]
                    move_p = [bilinear(lattice_1, lattice_2, table, x, y) for table in movements[p]]
                    move_q = [bilinear(lattice_1, lattice_2, table, x, y) for table in movements[q]]
                    if count == 2:
                        diagonal = [level[i][j] for level in model["levels"][1:]]
                    else:
                        diagonal = [level[a][b] for level in model["pair_levels"][number]]
                    residuals = diagonal_residuals(diagonal, fresh[i][j], move_p, move_q, self.s_max)
                    joint = [table[a][b] for table in model["joint"][number]]
                    offsets = off_diagonal(joint, fresh[i][j], move_p, move_q, residuals, self.s_max)
                    scale = abs(move_p[-1]) + abs(move_q[-1]) + self.floor
                    if scale == 0:
                        raise SensitivityError(f"{kind}: groups {p} and {q} do not move at {x:g} ns and {y:g} pF")
                    for k, value in enumerate(residuals):
                        tables["residuals"][k][a][b] = value / scale
                    for k, value in enumerate(offsets):
                        tables["offsets"][k][a][b] = value / scale
            normalised[(p, q)] = tables
        self._prepared[kind] = (movements, pairs, normalised)
        return self._prepared[kind]

    def group_shifts(self, kind, shifts, x, y):
        result = []
        for number in range(len(self.groups(kind))):
            weights = self.weights(kind, x, y, number)
            effective = sum(weight * shifts[name] for name, weight in weights.items())
            # signed shares of one group can carry the effective shift past the levels, where the cubic would
            # be extrapolated
            if not -1e-12 <= effective <= self.s_max + 1e-12:
                raise SensitivityError(f"{kind} at {x:g} ns and {y:g} pF: effective shift {effective * 1e3:.1f} mV "
                                       f"of {', '.join(weights)} lies outside 0 to {self.s_max * 1e3:.0f} mV, which "
                                       "the levels cover")
            result.append(effective)
        return result

    def table(self, kind, shifts):
        """Predicted table of `kind` on the arc's grid for a shift vector."""
        model = self.entry[kind]
        devices = [name for group in model["groups"] for name in group["devices"]] + model["screened"]
        check_shifts(shifts, self.s_max, devices)
        levels = model["levels"]
        count = len(model["groups"])
        if count > 3:
            raise SensitivityError(f"{kind}: {count} groups; the model holds three at most")
        shifts_all = [0.0] + level_shifts(self.s_max)
        if count > 1:
            movements, pairs, normalised = self._prepare(kind)
            lattice_1, lattice_2 = self.entry["lattice_1"], self.entry["lattice_2"]
        values = []
        for i, x in enumerate(self.index_1):
            row = []
            for j, y in enumerate(self.index_2):
                effective = self.group_shifts(kind, shifts, x, y)
                if count == 1:
                    row.append(uniform_curve([level[i][j] for level in levels], shifts_all, effective[0]))
                    continue
                fresh = levels[0][i][j]
                moves = [[bilinear(lattice_1, lattice_2, table, x, y) for table in group] for group in movements]
                uniform = [level[i][j] for level in levels[1:]]
                cross, summed = {}, [0.0] * len(LEVELS)
                for p, q in pairs:
                    tables = normalised[(p, q)]
                    scale = abs(moves[p][-1]) + abs(moves[q][-1]) + self.floor
                    offsets = tuple(bilinear(self.sub_1, self.sub_2, table, x, y) * scale
                                    for table in tables["offsets"])
                    if count == 2:
                        residuals = diagonal_residuals(uniform, fresh, moves[p], moves[q], self.s_max)
                    else:
                        residuals = [bilinear(self.sub_1, self.sub_2, table, x, y) * scale
                                     for table in tables["residuals"]]
                    cross[(p, q)] = (residuals, offsets)
                    summed = [total + value for total, value in zip(summed, residuals)]
                triple = None
                if count == 3:
                    triple = [value - fresh - sum(group_curve(move, self.s_max, m) for move in moves) - pair
                              for value, m, pair in zip(uniform, level_shifts(self.s_max), summed)]
                row.append(surface(fresh, moves, cross, triple, effective, self.s_max))
            values.append(row)
        return values

    def derate(self, kind, shifts):
        fresh = self.entry[kind]["levels"][0]
        predicted = self.table(kind, shifts)
        return [[aged / base for aged, base in zip(aged_row, fresh_row)]
                for aged_row, fresh_row in zip(predicted, fresh)]


def check_shifts(shifts, s_max, devices):
    missing = sorted(set(devices) - set(shifts))
    if missing:
        raise SensitivityError(f"no shift for {', '.join(missing)}")
    for name, shift in shifts.items():
        if not 0 <= shift <= s_max + 1e-12:
            raise SensitivityError(f"shift {shift * 1e3:.2f} mV of {name} lies outside 0 to "
                                   f"{s_max * 1e3:.0f} mV, where the model is fitted")


def largest_share(model):
    """Largest share of any device inside its group, over the sub-grid points."""
    return max(abs(value) for group in model["groups"] for table in group["shares"].values()
               for row in table for value in row)


def describe_groups(model):
    """Groups as text: slowing (+), speeding (-), both signs (+-) or one signed group (s)."""
    marks = {1: "+", -1: "-", 0: "+-", None: "s"}
    text = " ".join(f"({', '.join(group['devices'])}){marks[group['sign']]}" for group in model["groups"])
    if model.get("folded"):
        text += f", {', '.join(model['folded'])} of both signs folded"
    return text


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
        floor = float(cache["floor"])
        if [float(value) for value in cache["levels"]] != list(LEVELS):
            raise SensitivityError(f"{path}: levels {cache['levels']} differ from {list(LEVELS)}; rebuild it")
        models = {}
        for arc in cache["arcs"]:
            for edge, entry in arc["edges"].items():
                for kind in KINDS:
                    model = entry[kind]
                    if len(model["levels"]) != len(LEVELS) + 1:
                        raise SensitivityError(f"{path}: {arc['name']} {edge} {kind} has the wrong number of levels")
                    count = len(model["groups"])
                    if count > 1 and (len(model["alone"]) != count or len(model["joint"]) != count * (count - 1) // 2):
                        raise SensitivityError(f"{path}: {arc['name']} {edge} {kind} lacks group levels")
                    model["screened"]
                models[(arc["name"], edge)] = ArcModel(entry, s_max, floor)
    except (ValueError, KeyError, TypeError) as error:
        raise SensitivityError(f"{path}: garbled sensitivity file ({error!r})") from None
    return cache, models


# RUNS
def _name(text):
    return re.sub(r"[^\w]", "_", text)


def _arc(stored):
    return Arc(stored["pin"], stored["output"], stored["sense"], stored["when"], ())


def _position(index, value):
    for position, item in enumerate(index):
        if abs(item - value) <= 1e-9 * max(1.0, abs(value)):
            return position
    raise SensitivityError(f"{value:g} is not on the arc's index {index}")


def _points(index_1, index_2, values_1, values_2):
    """Grid points named by their positions in the arc's own index."""
    return [(f"p{_position(index_1, x)}_{_position(index_2, y)}", x, y) for x in values_1 for y in values_2]


def _run(run, conditions, entries, requests, label):
    """Run every request (cell, stored arc, input edge, tag, shifts, points); records by (cell, arc, edge, tag)."""
    kit = run.kit
    folder = BUILD / conditions.corner / "sensitivity" / "netlists"
    folder.mkdir(parents=True, exist_ok=True)
    netlists, sides, decks = {}, {}, []
    for cell, stored, edge, tag, shifts, points in requests:
        if (cell, tag) not in netlists:
            text, ports = netlist_text(kit, cell, shifts)
            path = folder / f"{cell}_{_name(tag)}.sp"
            path.write_text(text)
            netlists[(cell, tag)] = path, ports
        if cell not in sides:
            sides[cell] = side_states(entries[cell])
        path, ports = netlists[(cell, tag)]
        tags = {"cell": cell, "arc": stored["name"], "tag": tag, "label": f"{_name(tag)}_"}
        decks += edge_decks("delay.sp.j2", conditions, cell, ports, path, _arc(stored),
                            sides[cell][(cell, stored["name"], edge)], edge, points, tags)
    grouped = {}
    for result in jobs.run_decks(decks, run, label):
        key = (result.tags["cell"], result.tags["arc"], result.tags["input_edge"], result.tags["tag"])
        grouped.setdefault(key, []).append(result)
    return {key: merged(results) for key, results in grouped.items()}


def _add(records, more):
    for key, values in more.items():
        records[key] = {**records.get(key, {}), **values}


def _value(records, point_id, kind, scale):
    if point_id not in records:
        raise SensitivityError(f"point {point_id} has no result")
    return records[point_id][kind] * scale


def _sub_table(records, ids, kind, scale):
    return [[_value(records, ids[a][b], kind, scale) for b in range(3)] for a in range(3)]


def _set_tag(devices):
    return "+".join(sorted(devices))


def added_values(index, kit, movements, fresh, axis, scale_ps):
    """Refined values of the arc's index that the group lattice takes on one axis (G2).

    movements and fresh hold tables on the kit lattice (rows along index_1); a kit interval takes every refined
    value inside it when some group movement changes across it by more than GROUP_RELATIVE of the smaller fresh
    value at its ends, or GROUP_PS."""
    added = []
    for k, (low, high) in enumerate(zip(kit, kit[1:])):
        inside = [value for value in index if low < value < high]
        if not inside:
            continue
        for table in movements:
            lines = range(len(table[0]) if axis == 1 else len(table))
            for line in lines:
                if axis == 1:
                    change = abs(table[k + 1][line] - table[k][line])
                    base = min(abs(fresh[k][line]), abs(fresh[k + 1][line]))
                else:
                    change = abs(table[line][k + 1] - table[line][k])
                    base = min(abs(fresh[line][k]), abs(fresh[line][k + 1]))
                if change > max(GROUP_RELATIVE * base, GROUP_PS / scale_ps):
                    added += inside
                    break
            else:
                continue
            break
    return added


def _kit_corners(kit, value):
    """The kit values that bound a value: itself when it is one, else the two either side."""
    if value in kit:
        return [value]
    position = next(k for k, item in enumerate(kit) if item > value)
    return [kit[position - 1], kit[position]]


def _ratios(kit_1, kit_2, lattice_1, lattice_2, fresh, top, level, floor):
    """Movement of a lower level over the movement at s_max at each kit point; None where s_max moves under
    floor, so the ratio means nothing."""
    ratios = {}
    for a, x in enumerate(kit_1):
        for b, y in enumerate(kit_2):
            i, j = lattice_1.index(x), lattice_2.index(y)
            movement = top[i][j] - fresh[i][j]
            ratios[(x, y)] = (level[a][b] - fresh[i][j]) / movement if abs(movement) >= floor else None
    return ratios


def unsure_points(lattice_1, lattice_2, kit_1, kit_2, fresh, top, kit_levels, floor, scale_ps):
    """Refined lattice points where the lower levels cannot follow s_max by a ratio, so they must be run.

    A point is unsure when s_max moves under floor at a kit point around it, or when the spread of a level's
    ratio over the kit points around it, times the movement at s_max there, passes GROUP_RELATIVE of the fresh
    value or GROUP_PS. A group whose movement changes sign inside a kit interval has ratios far apart there."""
    tables = [_ratios(kit_1, kit_2, lattice_1, lattice_2, fresh, top, level, floor) for level in kit_levels]
    unsure = []
    for i, x in enumerate(lattice_1):
        for j, y in enumerate(lattice_2):
            if x in kit_1 and y in kit_2:
                continue
            corners = [(u, v) for u in _kit_corners(kit_1, x) for v in _kit_corners(kit_2, y)]
            bound = max(GROUP_RELATIVE * abs(fresh[i][j]), GROUP_PS / scale_ps)
            for ratios in tables:
                values = [ratios[corner] for corner in corners]
                if None in values or (max(values) - min(values)) * abs(top[i][j] - fresh[i][j]) > bound:
                    unsure.append((i, j))
                    break
    return unsure


def lower_levels(lattice_1, lattice_2, kit_1, kit_2, fresh, top, kit_levels, floor, measured=None):
    """Levels s_max/3 and 2 s_max/3 of one group alone on its lattice.

    At kit points they are the measured kit_levels, and at points in measured (lattice position: the two
    levels) the values run there. At the other refined points, where only s_max is run, each is the movement
    measured at s_max times the ratio of the level's movement to the movement at s_max, interpolated over the
    kit lattice. Where the movement at s_max is under floor at a kit point, that ratio is taken as the level's
    share of s_max. fresh and top are tables on the lattice, kit_levels tables on the kit lattice."""
    measured = measured or {}
    rows = [lattice_1.index(x) for x in kit_1]
    columns = [lattice_2.index(y) for y in kit_2]
    result = []
    for number, (share, level) in enumerate(zip(LEVELS, kit_levels)):
        ratios = _ratios(kit_1, kit_2, lattice_1, lattice_2, fresh, top, level, floor)
        grid = [[share if ratios[(x, y)] is None else ratios[(x, y)] for y in kit_2] for x in kit_1]
        table = []
        for i, x in enumerate(lattice_1):
            row = []
            for j, y in enumerate(lattice_2):
                if i in rows and j in columns:
                    row.append(level[rows.index(i)][columns.index(j)])
                elif (i, j) in measured:
                    row.append(measured[(i, j)][number])
                else:
                    row.append(fresh[i][j] + (top[i][j] - fresh[i][j]) * bilinear(kit_1, kit_2, grid, x, y))
            table.append(row)
        result.append(table)
    return result


def _alone_tables(records, key, tag, kind, scale, model, item):
    """Fresh and s_max tables of one group alone on its lattice, and its lower levels on the kit lattice."""
    index_1, index_2 = item["index_1"], item["index_2"]
    lattice_ids = [[f"p{_position(index_1, x)}_{_position(index_2, y)}" for y in item["lattice_2"]]
                   for x in item["lattice_1"]]
    fresh = [[model["levels"][0][_position(index_1, x)][_position(index_2, y)] for y in item["lattice_2"]]
             for x in item["lattice_1"]]
    top = [[_value(records[key + (f"alone_{tag}_L{len(LEVELS)}",)], point_id, kind, scale) for point_id in row]
           for row in lattice_ids]
    kit_levels = [[[_value(records[key + (f"alone_{tag}_L{number}",)],
                           f"p{_position(index_1, x)}_{_position(index_2, y)}", kind, scale)
                    for y in item["kit_2"]] for x in item["kit_1"]] for number in range(1, len(LEVELS))]
    return fresh, top, kit_levels


def build(run, conditions, entries, s_max, pmos):
    """Uniform levels and lone-device steps of every cell, then the group levels and joint points of every
    figure whose pMOS move it in opposite directions; writes each cell's sensitivity file."""
    half = s_max / 2
    levels = level_shifts(s_max)
    scale_ps = conditions.time_unit / 1e-12
    scales = {"delay": 1 / conditions.time_unit, "slew": conditions.slew_value(1.0)}
    floor = FLAT_PS / scale_ps

    # every arc edge of every cell, with its index and sub-grid
    edges = []
    for cell, entry in entries.items():
        kit_1, kit_2 = (list(values) for values in conditions.cell_index(cell))
        for stored in entry["arcs"]:
            table = stored["tables"][f"cell_{_arc(stored).output_edge('rise')}"]
            index_1, index_2 = table["index_1"], table["index_2"]
            sub_1, sub_2 = [kit_1[k] for k in SUB_GRID], [kit_2[k] for k in SUB_GRID]
            sub_ids = [[f"p{_position(index_1, x)}_{_position(index_2, y)}" for y in sub_2] for x in sub_1]
            for edge in ("rise", "fall"):
                edges.append({"cell": cell, "stored": stored, "edge": edge, "index_1": index_1, "index_2": index_2,
                              "kit_1": kit_1, "kit_2": kit_2, "sub_1": sub_1, "sub_2": sub_2, "sub_ids": sub_ids})

    # uniform levels on the arc's grid and lone-device steps on the sub-grid
    requests = []
    for item in edges:
        cell, stored, edge = item["cell"], item["stored"], item["edge"]
        grid = lattice(item["index_1"], item["index_2"])
        sub = _points(item["index_1"], item["index_2"], item["sub_1"], item["sub_2"])
        for number, m in enumerate(levels, 1):
            requests.append((cell, stored, edge, f"level{number}", dict.fromkeys(pmos[cell], m), grid))
        for name in pmos[cell]:
            for sign, label in ((1, "up"), (-1, "down")):
                shifts = dict.fromkeys(pmos[cell], half)
                shifts[name] = half + sign * STEP
                requests.append((cell, stored, edge, f"{name}_{label}", shifts, sub))
    records = _run(run, conditions, entries, requests, f"{conditions.corner} sensitivities")

    for item in edges:
        cell, stored, edge = item["cell"], item["stored"], item["edge"]
        output_edge = _arc(stored).output_edge(edge)
        index_1, index_2 = item["index_1"], item["index_2"]
        key = (cell, stored["name"], edge)
        item["models"] = {}
        for kind, table_name in (("delay", f"cell_{output_edge}"), ("slew", f"{output_edge}_transition")):
            fresh = stored["tables"][table_name]["values"]
            model = {"levels": [fresh] + [as_table(records[key + (f"level{number}",)], index_1, index_2, kind,
                                                   scales[kind])["values"] for number in range(1, len(LEVELS) + 1)]}
            derivatives = {name: [[(_value(records[key + (f"{name}_up",)], point_id, kind, scales[kind])
                                    - _value(records[key + (f"{name}_down",)], point_id, kind, scales[kind]))
                                   / (2 * STEP) for point_id in row] for row in item["sub_ids"]]
                           for name in pmos[cell]}
            by_point = [{name: derivatives[name][a][b] for name in pmos[cell]} for a in range(3) for b in range(3)]
            fresh_values = [fresh[_position(index_1, x)][_position(index_2, y)]
                            for x in item["sub_1"] for y in item["sub_2"]]
            flat_points = [flat(point, s_max, value, scale_ps) for point, value in zip(by_point, fresh_values)]
            classes = classify(by_point, flat_points)
            for group in classes["groups"]:
                flat_shares = group_shares(group, by_point, flat_points)
                group["shares"] = {name: [values[3 * a:3 * a + 3] for a in range(3)]
                                   for name, values in flat_shares.items()}
            model.update(derivatives=derivatives, flat=[flat_points[3 * a:3 * a + 3] for a in range(3)], **classes)
            item["models"][kind] = model

    # group levels on the kit lattice, joint points and pair diagonals on the sub-grid
    requests = []
    for item in edges:
        cell, stored, edge = item["cell"], item["stored"], item["edge"]
        sets, joints = {}, {}
        for model in item["models"].values():
            groups = model["groups"]
            if len(groups) < 2:
                continue
            for group in groups:
                sets[_set_tag(group["devices"])] = group["devices"]
            for p in range(len(groups)):
                for q in range(p + 1, len(groups)):
                    first, second = groups[p]["devices"], groups[q]["devices"]
                    a, b = _set_tag(first), _set_tag(second)
                    joints[f"joint_{a}_high_{b}_low"] = {**{n: s_max for n in first}, **{n: s_max / 3 for n in second}}
                    joints[f"joint_{a}_low_{b}_high"] = {**{n: s_max / 3 for n in first}, **{n: s_max for n in second}}
                    if len(groups) == 3:
                        for number, m in enumerate(levels, 1):
                            joints[f"pair_{a}_{b}_L{number}"] = {n: m for n in first + second}
        item["sets"] = sets
        item["lattice_1"], item["lattice_2"] = list(item["kit_1"]), list(item["kit_2"])
        kit_points = _points(item["index_1"], item["index_2"], item["kit_1"], item["kit_2"])
        sub = _points(item["index_1"], item["index_2"], item["sub_1"], item["sub_2"])
        for tag, devices in sets.items():
            for number, m in enumerate(levels, 1):
                shifts = {name: (m if name in devices else 0.0) for name in pmos[cell]}
                requests.append((cell, stored, edge, f"alone_{tag}_L{number}", shifts, kit_points))
        for tag, shifts in joints.items():
            shifts = {name: shifts.get(name, 0.0) for name in pmos[cell]}
            requests.append((cell, stored, edge, tag, shifts, sub))
    if requests:
        records.update(_run(run, conditions, entries, requests, f"{conditions.corner} group levels"))

    # refined values where a group's movement changes too fast across a kit interval
    requests = []
    for item in edges:
        if not item["sets"]:
            continue
        cell, stored, edge = item["cell"], item["stored"], item["edge"]
        key = (cell, stored["name"], edge)
        index_1, index_2 = item["index_1"], item["index_2"]
        added_1, added_2 = [], []
        for kind, model in item["models"].items():
            if len(model["groups"]) < 2:
                continue
            movements = []
            for group in model["groups"]:
                # the lattice is still the kit index here
                fresh, top, kit_levels = _alone_tables(records, key, _set_tag(group["devices"]), kind, scales[kind],
                                                       model, item)
                movements += [[[value - base for value, base in zip(row, fresh_row)] for row, fresh_row in
                               zip(table, fresh)] for table in kit_levels + [top]]
            added_1 += added_values(index_1, item["kit_1"], movements, fresh, 1, scale_ps)
            added_2 += added_values(index_2, item["kit_2"], movements, fresh, 2, scale_ps)
        item["lattice_1"] = sorted(set(item["kit_1"]) | set(added_1))
        item["lattice_2"] = sorted(set(item["kit_2"]) | set(added_2))
        new = [point for point in _points(index_1, index_2, item["lattice_1"], item["lattice_2"])
               if point[1] not in item["kit_1"] or point[2] not in item["kit_2"]]
        if not new:
            continue
        # s_max at every refined point; the lower levels only where a ratio cannot stand for them (below)
        for tag, devices in item["sets"].items():
            shifts = {name: (s_max if name in devices else 0.0) for name in pmos[cell]}
            requests.append((cell, stored, edge, f"alone_{tag}_L{len(LEVELS)}", shifts, new))
    if requests:
        _add(records, _run(run, conditions, entries, requests, f"{conditions.corner} refined group levels"))

    # lower levels at refined points where they cannot follow s_max by a ratio
    requests = []
    for item in edges:
        if not item["sets"]:
            continue
        cell, stored, edge = item["cell"], item["stored"], item["edge"]
        key = (cell, stored["name"], edge)
        index_1, index_2 = item["index_1"], item["index_2"]
        item["unsure"] = {}
        for tag, devices in item["sets"].items():
            points = set()
            for kind, model in item["models"].items():
                if len(model["groups"]) < 2 or tag not in [_set_tag(group["devices"]) for group in model["groups"]]:
                    continue
                fresh, top, kit_levels = _alone_tables(records, key, tag, kind, scales[kind], model, item)
                points |= set(unsure_points(item["lattice_1"], item["lattice_2"], item["kit_1"], item["kit_2"],
                                            fresh, top, kit_levels, floor, scale_ps))
            item["unsure"][tag] = sorted(points)
            chosen = [(f"p{_position(index_1, item['lattice_1'][i])}_{_position(index_2, item['lattice_2'][j])}",
                       item["lattice_1"][i], item["lattice_2"][j]) for i, j in sorted(points)]
            for number, m in list(enumerate(levels, 1))[:-1]:
                if chosen:
                    shifts = {name: (m if name in devices else 0.0) for name in pmos[cell]}
                    requests.append((cell, stored, edge, f"alone_{tag}_L{number}", shifts, chosen))
    if requests:
        _add(records, _run(run, conditions, entries, requests, f"{conditions.corner} unsure group levels"))

    # the cache of each cell
    caches = {cell: {"cell": cell, "corner": conditions.corner, "version": VERSION, "s_max": s_max, "step": STEP,
                     "floor": floor, "levels": list(LEVELS), "run": run.id, "arcs": []} for cell in entries}
    arcs = {}
    for item in edges:
        cell, stored, edge = item["cell"], item["stored"], item["edge"]
        key = (cell, stored["name"], edge)
        if (cell, stored["name"]) not in arcs:
            arcs[(cell, stored["name"])] = {"name": stored["name"], "pin": stored["pin"], "output": stored["output"],
                                            "edges": {}}
            caches[cell]["arcs"].append(arcs[(cell, stored["name"])])
        index_1, index_2 = item["index_1"], item["index_2"]
        lattice_ids = [[f"p{_position(index_1, x)}_{_position(index_2, y)}" for y in item["lattice_2"]]
                       for x in item["lattice_1"]]
        cached = {"output_edge": _arc(stored).output_edge(edge), "index_1": index_1, "index_2": index_2,
                  "sub_1": item["sub_1"], "sub_2": item["sub_2"], "lattice_1": item["lattice_1"],
                  "lattice_2": item["lattice_2"]}
        for kind, model in item["models"].items():
            groups = model["groups"]
            model["alone"], model["joint"] = [], []
            if len(groups) > 1:
                for group in groups:
                    tag = _set_tag(group["devices"])
                    fresh, top, kit_levels = _alone_tables(records, key, tag, kind, scales[kind], model, item)
                    measured = {(i, j): [_value(records[key + (f"alone_{tag}_L{number}",)], lattice_ids[i][j], kind,
                                                scales[kind]) for number in range(1, len(LEVELS))]
                                for i, j in item["unsure"].get(tag, [])}
                    model["alone"].append(lower_levels(item["lattice_1"], item["lattice_2"], item["kit_1"],
                                                       item["kit_2"], fresh, top, kit_levels, floor, measured) + [top])
                    group["lower_levels_run"] = len(measured)
                pairs = [(p, q) for p in range(len(groups)) for q in range(p + 1, len(groups))]
                for p, q in pairs:
                    a, b = _set_tag(groups[p]["devices"]), _set_tag(groups[q]["devices"])
                    model["joint"].append([_sub_table(records[key + (f"joint_{a}_{first}_{b}_{second}",)],
                                                      item["sub_ids"], kind, scales[kind])
                                           for first, second in (("high", "low"), ("low", "high"))])
                    if len(groups) == 3:
                        model.setdefault("pair_levels", []).append(
                            [_sub_table(records[key + (f"pair_{a}_{b}_L{number}",)], item["sub_ids"], kind,
                                        scales[kind]) for number in range(1, len(LEVELS) + 1)])
            cached[kind] = model
        arcs[(cell, stored["name"])]["edges"][edge] = cached
    for cell, cache in caches.items():
        cache_path(conditions.corner, cell).write_text(json.dumps(cache, indent=1) + "\n")
    return {cell: load(conditions.corner, cell) for cell in entries}
