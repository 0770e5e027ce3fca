import json
import tomllib

from imad import jobs, logic, nbti
from imad.characterise import Grid, edge_decks, write_netlist
from imad.netlist import netlist_text
from imad.paths import BUILD, DATA
from imad.table import bilinear

RELATIVE = 0.02  # a midpoint may miss by 2 %
ABSOLUTE_PS = 1.0  # or by 1 ps, whichever is larger
MOST_INSERTED = 3  # extra index values an axis, for the fresh and again for the aged table
LIMIT_RELATIVE = 0.05  # a midpoint miss past 5 % ...
LIMIT_PS = 2.0  # ... and past 2 ps is beyond the limit
# Further values an axis while a midpoint still misses the limit after the insertions above. The aged
# sg13g2_inv_1 fall delay at s_max and 2.5074 ns rises from 1.6 ps at 1 fF to 95.7 ps at 2.4 fF, and its first
# load interval needs two more midpoints than the three the aged table is given.
MOST_BEYOND = 3
NETLISTS = ("fresh", "aged")


class GridError(Exception):
    pass


class KitGrid:
    """Every arc on its cell's own kit index, where the refinement starts."""

    def __init__(self, conditions):
        self.conditions = conditions

    def index(self, cell, arc):
        index_1, index_2 = self.conditions.cell_index(cell)
        return list(index_1), list(index_2)


def midpoints(index):
    fine = []
    for low, high in zip(index, index[1:]):
        fine += [low, (low + high) / 2]
    return fine + [index[-1]]


def misses(fine_table, absolute, relative=RELATIVE):
    """Ratio of the bilinear miss to its bound at every point of a midpoint lattice.

    fine_table holds values on the lattice of midpoints(index_1) x midpoints(index_2); the even rows and
    columns are the coarse grid. Returns {(i, j): ratio} for every point off the coarse grid.
    """
    index_1, index_2, values = fine_table["index_1"], fine_table["index_2"], fine_table["values"]
    coarse_1, coarse_2 = index_1[::2], index_2[::2]
    coarse = [row[::2] for row in values[::2]]
    ratios = {}
    for i, x in enumerate(index_1):
        for j, y in enumerate(index_2):
            if i % 2 == 0 and j % 2 == 0:
                continue
            simulated = values[i][j]
            bound = max(relative * abs(simulated), absolute)
            ratios[(i, j)] = abs(bilinear(coarse_1, coarse_2, coarse, x, y) - simulated) / bound
    return ratios


def worst_intervals(ratios, intervals_1, intervals_2, centres=False):
    """Worst ratio of every interval of each axis, over its midpoints on the other axis's grid values.

    Cell centres are left out unless asked for: bilinear interpolation is exact for the cross term, so a centre's
    miss is the sum of the two axes' own misses and would otherwise split both. Past the limit a centre counts,
    because two edge misses can each pass while their sum at the centre does not. It counts for the axis whose
    neighbouring edge midpoints miss more.
    """
    worst_1 = [max(ratio for (i, j), ratio in ratios.items() if i == 2 * k + 1 and j % 2 == 0)
               for k in range(intervals_1)]
    worst_2 = [max(ratio for (i, j), ratio in ratios.items() if j == 2 * k + 1 and i % 2 == 0)
               for k in range(intervals_2)]
    if centres:
        for (i, j), ratio in ratios.items():
            if i % 2 and j % 2:
                edge_1 = max(ratios[(i, j - 1)], ratios[(i, j + 1)])
                edge_2 = max(ratios[(i - 1, j)], ratios[(i + 1, j)])
                if edge_1 >= edge_2:
                    worst_1[i // 2] = max(worst_1[i // 2], ratio)
                else:
                    worst_2[j // 2] = max(worst_2[j // 2], ratio)
    return worst_1, worst_2


def next_split(worst, inserted):
    """The interval to split next on one axis: the worst one past its bound, while insertions are left."""
    if inserted >= MOST_INSERTED:
        return None
    k = max(range(len(worst)), key=lambda k: (worst[k], -k))
    return k if worst[k] > 1 else None


def choose_split(worst_by_netlist, inserted_by_netlist):
    """(netlist, interval) of the next insertion on one axis: the worse of the fresh and aged tables decides,
    and each is charged to its own count; the fresh table wins a tie."""
    best = None
    for netlist in NETLISTS:
        worst = worst_by_netlist[netlist]
        k = next_split(worst, inserted_by_netlist[netlist])
        if k is not None and (best is None or worst[k] > best[2]):
            best = (netlist, k, worst[k])
    return None if best is None else best[:2]


def beyond_split(worst_by_netlist, inserted):
    """(netlist, interval) of an insertion past the counts above: the worst interval that misses the limit."""
    if inserted >= MOST_BEYOND:
        return None
    best = None
    for netlist in NETLISTS:
        worst = worst_by_netlist[netlist]
        k = max(range(len(worst)), key=lambda k: (worst[k], -k))
        if worst[k] > 1 and (best is None or worst[k] > best[2]):
            best = (netlist, k, worst[k])
    return None if best is None else best[:2]


def _format(values):
    return "[" + ", ".join(f"{value:.6g}" for value in values) + "]"


class ArcGrid:
    def __init__(self, cell, arc, states, index):
        self.cell, self.arc, self.states = cell, arc, states  # the side states that each midpoint runs in
        self.index_1, self.index_2 = list(index[0]), list(index[1])
        self.inserted = {netlist: [0, 0] for netlist in NETLISTS}
        self.beyond = [0, 0]  # insertions past the counts, while the limit is missed
        self.cache = {netlist: {"rise": {}, "fall": {}} for netlist in NETLISTS}
        self.done = False
        self.figures = {}

    def lattice(self):
        return [(x, y) for x in midpoints(self.index_1) for y in midpoints(self.index_2)]

    def tables(self, netlist, time_scale, slew_scale):
        """Midpoint lattices of the four tables of one netlist, by Liberty table name."""
        fine_1, fine_2 = midpoints(self.index_1), midpoints(self.index_2)
        tables = {}
        for edge, cache in self.cache[netlist].items():
            output_edge = self.arc.output_edge(edge)
            for key, name, scale in (("delay", f"cell_{output_edge}", time_scale),
                                     ("slew", f"{output_edge}_transition", slew_scale)):
                missing = [(x, y) for x in fine_1 for y in fine_2 if (x, y) not in cache]
                if missing:
                    raise GridError(f"{self.cell} {self.arc.name} {netlist} {edge}: no result at {missing[0]}")
                values = [[cache[(x, y)][key] * scale for y in fine_2] for x in fine_1]
                tables[name] = {"index_1": fine_1, "index_2": fine_2, "values": values}
        return tables

    def step(self, time_scale, slew_scale, absolute, limit_absolute):
        first = not self.figures
        intervals = len(self.index_1) - 1, len(self.index_2) - 1
        worst, worst_limit = {}, {}
        for netlist in NETLISTS:
            ratios, limits = {}, {}
            for name, table in self.tables(netlist, time_scale, slew_scale).items():
                table_ratios = misses(table, absolute)
                limit_ratios = misses(table, limit_absolute, LIMIT_RELATIVE)
                self.figures[(netlist, name)] = (round(max(table_ratios.values()), 3),
                                                 round(max(limit_ratios.values()), 3))
                for key in table_ratios:
                    ratios[key] = max(table_ratios[key], ratios.get(key, 0.0))
                    limits[key] = max(limit_ratios[key], limits.get(key, 0.0))
            if first:
                self.figures[f"kit_index_{netlist}"] = round(max(ratios.values()), 3)
            worst[netlist] = worst_intervals(ratios, *intervals)
            worst_limit[netlist] = worst_intervals(limits, *intervals, centres=True)

        done = True
        for axis, index in enumerate((self.index_1, self.index_2)):
            split = choose_split({netlist: worst[netlist][axis] for netlist in NETLISTS},
                                 {netlist: self.inserted[netlist][axis] for netlist in NETLISTS})
            if split is not None:
                self.inserted[split[0]][axis] += 1
            else:
                split = beyond_split({netlist: worst_limit[netlist][axis] for netlist in NETLISTS},
                                     self.beyond[axis])
                if split is not None:
                    self.beyond[axis] += 1
            if split is not None:
                k = split[1]
                index.insert(k + 1, (index[k] + index[k + 1]) / 2)
                done = False
        self.done = done

    def final(self):
        """Worst ratio to the 2 %/1 ps insertion bound and to the 5 %/2 ps limit, by netlist and table."""
        return {key: value for key, value in self.figures.items() if isinstance(key, tuple)}

    def beyond_limit(self):
        return [f"{netlist} {name} {limit:.2f}" for (netlist, name), (_, limit) in sorted(self.final().items())
                if limit > 1]


def aged_netlists(run, corner_name, cells):
    """Each cell with every pMOS shifted by s_max, the corner's largest modelled shift."""
    kit = run.kit
    s_max = nbti.s_max(corner_name, kit)
    folder = BUILD / corner_name / "grid"
    folder.mkdir(parents=True, exist_ok=True)
    netlists = {}
    for cell in cells:
        shifts = {name: s_max for name in nbti.pmos_instances(kit, cell)}
        text, ports = netlist_text(kit, cell, shifts)
        path = folder / f"{cell}_s_max.sp"
        path.write_text(text)
        netlists[cell] = (path, ports)
    return s_max, netlists


def report_lines(arcs):
    lines = ["| cell | arc | netlist | table | inserted (slew, load) | worst ratio to 2 %/1 ps | worst ratio to 5 %/2 ps |",
             "|---|---|---|---|---|---|---|"]
    for arc_grid in arcs:
        for (netlist, name), (ratio, limit) in sorted(arc_grid.final().items()):
            inserted = arc_grid.inserted[netlist]
            lines.append(f"| {arc_grid.cell} | {arc_grid.arc.name} | {netlist} | {name} | {inserted[0]}, {inserted[1]} "
                         f"| {ratio:.3f} | {limit:.3f} |")
        lines.append(f"| {arc_grid.cell} | {arc_grid.arc.name} | beyond the limit | | "
                     f"{arc_grid.beyond[0]}, {arc_grid.beyond[1]} | | |")
    return lines


def build_grid(run, conditions, cell_names):
    kit = run.kit
    cells = {}
    for cell in cell_names:
        function = logic.read_function(kit.require(kit.verilog), kit.require(kit.udp_verilog), cell)
        netlist, ports = write_netlist(kit, cell)
        cells[cell] = (function, ports, netlist)
    s_max, aged = aged_netlists(run, conditions.corner, cell_names)
    arcs = []
    for cell, (function, ports, netlist) in cells.items():
        for arc in logic.arcs(function):
            arcs.append(ArcGrid(cell, arc, arc.states, conditions.cell_index(cell)))

    # every legal side state of an arc edge runs, and a midpoint takes the larger delay and the larger slew over
    # them, as the fresh tables do
    def point_decks(arc_grid, netlist, path, edge, points, label):
        ports = cells[arc_grid.cell][1]
        decks = []
        for number_, state in enumerate(arc_grid.states):
            tags = {"cell": arc_grid.cell, "arc": arc_grid.arc.name, "label": f"{label}s{number_}_"}
            decks += edge_decks("delay.sp.j2", conditions, arc_grid.cell, ports, path, arc_grid.arc, state, edge,
                                points, tags)
        return decks

    netlists = {cell: {"fresh": cells[cell][2], "aged": aged[cell][0]} for cell in cells}
    refine(run, conditions, arcs, netlists, point_decks, larger)
    print("\n".join(report_lines(arcs)), flush=True)
    dump_lattices(BUILD / conditions.corner / "grid" / "lattices.json", arcs)
    check_final(conditions.corner, arcs)
    return write_grid(DATA / "grids" / f"{conditions.corner}.toml", conditions.corner, run.id, s_max, arcs)


def larger(point_id, edge, records):
    """One midpoint's record from the runs of its side states: the larger delay and the larger slew."""
    if not records:
        raise GridError(f"midpoint {point_id} ({edge}) has no result")
    return {"delay": max(record["delay"] for record in records), "slew": max(record["slew"] for record in records)}


def refine(run, conditions, arcs, netlists, point_decks, combine, label=""):
    """Insertion rounds until every arc is done. point_decks(arc grid, netlist name, path, cache key, points,
    label) gives the decks of the missing lattice points of one table, and combine(point id, cache key, records)
    makes one record of the records that those decks return for a point."""
    time_scale, slew_scale = 1 / conditions.time_unit, conditions.slew_value(1.0)
    absolute = ABSOLUTE_PS * 1e-12 / conditions.time_unit
    limit_absolute = LIMIT_PS * 1e-12 / conditions.time_unit
    for round_ in range(2 * MOST_INSERTED + MOST_BEYOND + 2):
        decks, wanted = [], {}
        for number_, arc_grid in enumerate(arcs):
            if arc_grid.done:
                continue
            for netlist in NETLISTS:
                for key, cache in arc_grid.cache[netlist].items():
                    points = []
                    for x, y in arc_grid.lattice():
                        if (x, y) in cache:
                            continue
                        point_id = f"q{len(wanted)}"
                        wanted[point_id] = (number_, netlist, key, (x, y))
                        points.append((point_id, x, y))
                    if points:
                        decks += point_decks(arc_grid, netlist, netlists[arc_grid.cell][netlist], key, points,
                                             f"{label}r{round_}_{netlist}_")
        if not decks:
            return
        by_point = {}
        for result in jobs.run_decks(decks, run, f"{conditions.corner} {label}grid round {round_}"):
            for point_id, record in result.records.items():
                by_point.setdefault(point_id, []).append(record)
        for point_id, records in by_point.items():
            number_, netlist, key, point = wanted[point_id]
            arcs[number_].cache[netlist][key][point] = combine(point_id, key, records)
        for arc_grid in arcs:
            if not arc_grid.done:
                arc_grid.step(time_scale, slew_scale, absolute, limit_absolute)


def dump_lattices(path, arcs):
    """Every simulated midpoint lattice, to look into a grid that ends past its limit."""
    records = [{"cell": arc_grid.cell, "arc": arc_grid.arc.name, "index_1": arc_grid.index_1,
                "index_2": arc_grid.index_2, "netlist": netlist, "input_edge": edge,
                "points": [[x, y, record["delay"], record["slew"]] for (x, y), record in sorted(cache.items())]}
               for arc_grid in arcs for netlist, edges in arc_grid.cache.items() for edge, cache in edges.items()]
    path.write_text(json.dumps(records) + "\n")


def check_final(corner_name, arcs):
    """Raise unless every arc finished with each final midpoint inside the 5 %/2 ps limit."""
    unfinished = [f"{arc_grid.cell} {arc_grid.arc.name}" for arc_grid in arcs if not arc_grid.done]
    if unfinished:
        raise GridError(f"{corner_name}: refinement did not finish for {', '.join(unfinished)}")
    failed = [f"{arc_grid.cell} {arc_grid.arc.name} ({'; '.join(arc_grid.beyond_limit())})"
              for arc_grid in arcs if arc_grid.beyond_limit()]
    if failed:
        raise GridError(f"{corner_name}: a final midpoint misses by more than {LIMIT_RELATIVE:.0%} and "
                        f"{LIMIT_PS:g} ps, so no grid is written: {', '.join(failed)}")


def _value(value):
    if isinstance(value, list):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    if isinstance(value, str):
        return f'"{value}"'
    return f"{value:.6g}" if isinstance(value, float) else str(value)


def write_grid(path, corner_name, run_id, s_max, arcs):
    """Write the arcs of this run and keep the other cells' arcs of an earlier run of the same file."""
    entries = {}
    if path.is_file():
        fresh_cells = {arc_grid.cell for arc_grid in arcs}
        entries = {cell: arcs_of for cell, arcs_of in tomllib.loads(path.read_text()).items()
                   if cell not in fresh_cells}
    for arc_grid in arcs:
        entries.setdefault(arc_grid.cell, {})[arc_grid.arc.name] = {
            "run": run_id,
            "s_max_mV": round(s_max * 1e3, 3),
            "index_1": arc_grid.index_1,
            "index_2": arc_grid.index_2,
            "inserted_fresh": arc_grid.inserted["fresh"],
            "inserted_aged": arc_grid.inserted["aged"],
            "inserted_beyond_limit": arc_grid.beyond,
            "kit_index_fresh": arc_grid.figures["kit_index_fresh"],
            "kit_index_aged": arc_grid.figures["kit_index_aged"],
            "worst": {f"{netlist}_{name}": list(pair) for (netlist, name), pair in sorted(arc_grid.final().items())},
        }
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render_grid(corner_name, entries))
    Grid(corner_name, path)  # read back
    return path


def render_grid(corner_name, entries):
    lines = [
        f"# Generated by `imad grid --corner {corner_name}` (imad/grid.py); run names the run that refined each arc. "
        "Do not edit.",
        "# Index of every arc: its cell's 7x7 kit index plus midpoints, inserted one at a time where bilinear",
        f"# interpolation missed a simulated midpoint by more than {RELATIVE:.0%} or {ABSOLUTE_PS:g} ps, on the fresh "
        "netlist or with every pMOS at s_max,",
        f"# whichever missed more, at most {MOST_INSERTED} an axis for each of the two, and then up to {MOST_BEYOND} "
        f"more an axis where a midpoint still missed {LIMIT_RELATIVE:.0%} and {LIMIT_PS:g} ps.",
        "# [worst] holds, by netlist and table, the worst midpoint miss on the final index over the 2 %/1 ps bound",
        f"# and over the {LIMIT_RELATIVE:.0%}/{LIMIT_PS:g} ps limit; kit_index_* is the first over the kit's index.",
        "",
    ]
    for cell, arcs_of in entries.items():
        for name, entry in arcs_of.items():
            key = f'{cell}."{name}"'
            lines.append(f"[{key}]")
            lines += [f"{field} = {_value(value)}" for field, value in entry.items() if field != "worst"]
            lines += ["", f"[{key}.worst]"]
            lines += [f"{field} = {_value(value)}" for field, value in entry["worst"].items()]
            lines.append("")
    return "\n".join(lines)
