from imad import jobs, logic
from imad.characterise import Grid, choose_side_states, edge_decks, write_netlist
from imad.paths import DATA
from imad.table import bilinear

RELATIVE = 0.02  # a midpoint may miss by 2 %
ABSOLUTE_PS = 1.0  # or by 1 ps, whichever is larger
MOST_INSERTED = 3  # extra index values an axis


class KitGrid:
    """Every arc on the kit's own index, for the side-state search before a grid exists."""

    def __init__(self, index):
        self.kit_index = index

    def index(self, cell, arc):
        return list(self.kit_index[0]), list(self.kit_index[1])


def midpoints(index):
    fine = []
    for low, high in zip(index, index[1:]):
        fine += [low, (low + high) / 2]
    return fine + [index[-1]]


def misses(fine_table, absolute):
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
            bound = max(RELATIVE * abs(simulated), absolute)
            ratios[(i, j)] = abs(bilinear(coarse_1, coarse_2, coarse, x, y) - simulated) / bound
    return ratios


def worst_intervals(ratios, intervals_1, intervals_2):
    """Worst ratio of every interval of each axis, over its midpoints on the other axis's grid values.

    Cell centres are left out: bilinear interpolation is exact for the cross term, so a centre's miss comes
    from one of the two axes and would otherwise split both.
    """
    worst_1 = [max(ratio for (i, j), ratio in ratios.items() if i == 2 * k + 1 and j % 2 == 0)
               for k in range(intervals_1)]
    worst_2 = [max(ratio for (i, j), ratio in ratios.items() if j == 2 * k + 1 and i % 2 == 0)
               for k in range(intervals_2)]
    return worst_1, worst_2


def next_split(worst, inserted):
    """The interval to split next on one axis: the worst one past its bound, while insertions are left."""
    if inserted >= MOST_INSERTED:
        return None
    k = max(range(len(worst)), key=lambda k: (worst[k], -k))
    return k if worst[k] > 1 else None


def _format(values):
    return "[" + ", ".join(f"{value:.6g}" for value in values) + "]"


class ArcGrid:
    def __init__(self, cell, arc, state, index):
        self.cell, self.arc, self.state = cell, arc, state
        self.index_1, self.index_2 = list(index[0]), list(index[1])
        self.inserted_1 = self.inserted_2 = 0
        self.cache = {"rise": {}, "fall": {}}
        self.done = False
        self.figures = {}

    def lattice(self):
        return [(x, y) for x in midpoints(self.index_1) for y in midpoints(self.index_2)]

    def tables(self, time_scale, slew_scale):
        fine_1, fine_2 = midpoints(self.index_1), midpoints(self.index_2)
        tables = []
        for cache in self.cache.values():
            for key, scale in (("delay", time_scale), ("slew", slew_scale)):
                values = [[cache[(x, y)][key] * scale for y in fine_2] for x in fine_1]
                tables.append({"index_1": fine_1, "index_2": fine_2, "values": values})
        return tables

    def step(self, time_scale, slew_scale, absolute):
        ratios = {}
        for table in self.tables(time_scale, slew_scale):
            for key, ratio in misses(table, absolute).items():
                ratios[key] = max(ratio, ratios.get(key, 0.0))
        worst_1, worst_2 = worst_intervals(ratios, len(self.index_1) - 1, len(self.index_2) - 1)
        self.figures.setdefault("worst_ratio_kit_index", round(max(ratios.values()), 3))
        self.figures["worst_ratio"] = round(max(ratios.values()), 3)
        split_1, split_2 = next_split(worst_1, self.inserted_1), next_split(worst_2, self.inserted_2)
        if split_1 is None and split_2 is None:
            self.done = True
            return
        if split_1 is not None:
            self.index_1.insert(split_1 + 1, (self.index_1[split_1] + self.index_1[split_1 + 1]) / 2)
            self.inserted_1 += 1
        if split_2 is not None:
            self.index_2.insert(split_2 + 1, (self.index_2[split_2] + self.index_2[split_2 + 1]) / 2)
            self.inserted_2 += 1


def build_grid(run, conditions, cell_names):
    kit = run.kit
    cells = {}
    for cell in cell_names:
        function = logic.read_function(kit.require(kit.verilog), kit.require(kit.udp_verilog), cell)
        netlist, ports = write_netlist(kit, cell)
        cells[cell] = (function, ports, netlist)
    side = choose_side_states(run, conditions, cells, KitGrid(conditions.kit_index))
    arcs = []
    for cell, (function, ports, netlist) in cells.items():
        for arc in logic.arcs(function):
            arcs.append(ArcGrid(cell, arc, {edge: side[(cell, arc.name, edge)] for edge in ("rise", "fall")},
                                conditions.kit_index))

    time_scale, slew_scale = 1 / conditions.time_unit, conditions.slew_value(1.0)
    absolute = ABSOLUTE_PS * 1e-12 / conditions.time_unit
    for round_ in range(2 * MOST_INSERTED + 1):
        decks, wanted = [], {}
        for number_, arc_grid in enumerate(arcs):
            if arc_grid.done:
                continue
            function, ports, netlist = cells[arc_grid.cell]
            for edge in ("rise", "fall"):
                missing = [point for point in arc_grid.lattice() if point not in arc_grid.cache[edge]]
                points = []
                for x, y in missing:
                    point_id = f"q{len(wanted)}"
                    wanted[point_id] = (number_, edge, (x, y))
                    points.append((point_id, x, y))
                tags = {"cell": arc_grid.cell, "arc": arc_grid.arc.name, "label": f"r{round_}_"}
                decks += edge_decks("delay.sp.j2", conditions, arc_grid.cell, ports, netlist, arc_grid.arc,
                                    arc_grid.state[edge], edge, points, tags)
        if not decks:
            break
        for result in jobs.run_decks(decks, run, f"{conditions.corner} grid round {round_}"):
            for point_id, record in result.records.items():
                number_, edge, point = wanted[point_id]
                arcs[number_].cache[edge][point] = record
        for arc_grid in arcs:
            if not arc_grid.done:
                arc_grid.step(time_scale, slew_scale, absolute)

    lines = [
        f"# Generated by `imad grid --corner {conditions.corner}` (imad/grid.py) in run {run.id}; do not edit.",
        "# Index of every arc: the kit's 7x7 delay index plus midpoints, inserted one at a time where bilinear",
        f"# interpolation missed a simulated midpoint by more than {RELATIVE:.0%} or {ABSOLUTE_PS:g} ps, "
        f"at most {MOST_INSERTED} an axis.",
        "# worst_ratio is the worst miss over that bound on the final index, worst_ratio_kit_index on the kit's.",
        "",
    ]
    for arc_grid in arcs:
        lines += [
            f'[{arc_grid.cell}."{arc_grid.arc.name}"]',
            f"index_1 = {_format(arc_grid.index_1)}",
            f"index_2 = {_format(arc_grid.index_2)}",
            f"worst_ratio_kit_index = {arc_grid.figures['worst_ratio_kit_index']}",
            f"worst_ratio = {arc_grid.figures['worst_ratio']}",
            "",
        ]
    path = DATA / "grids" / f"{conditions.corner}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    Grid(conditions.corner)  # read back
    return path
