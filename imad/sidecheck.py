"""The fresh side-state check: direct runs of every legal side state of an arc without a condition against the
fresh tables.

OpenSTA applies the table of an arc with no `when` in every legal state of its side pins (sg13g2_mux2_1 A0->X with
A1 low or high), so at each point the table has to hold the larger delay and the larger slew over those states.
This check runs every legal state at the four corners of the arc's grid, at points drawn between grid values and
at fixed rows (tests/cases/side_points.csv), and holds the larger delay and the larger slew to 5 % or 2 ps
against bilinear interpolation in the written fresh table, as OpenSTA reads it."""
import csv
import math
from dataclasses import dataclass
from pathlib import Path

from imad import jobs, logic
from imad.characterise import CharacteriseError, edge_decks, write_netlist
from imad.paths import BUILD, ROOT
from imad.table import bilinear
from imad.validate import error_pct, error_ratio, largest

POINTS = ROOT / "tests" / "cases" / "side_points.csv"
COLUMNS = ("corner", "cell", "arc", "input_edge", "slew_ns", "load_pF", "source")
SOURCES = ("drawn", "fixed")  # the grid's corners are taken from the written table, not from the file
EDGES = ("rise", "fall")
MARGIN = 1e-6  # a drawn value within this share of a grid value lies on it


@dataclass(frozen=True)
class SidePoint:
    corner: str
    cell: str
    arc: str
    input_edge: str
    slew: float  # ns
    load: float  # pF
    source: str  # corner, drawn or fixed


def unconditional(function):
    """The arcs with no `when` that have more than one legal side state."""
    return [arc for arc in logic.arcs(function) if not arc.when and len(arc.states) > 1]


def _number(text, name, where):
    try:
        value = float(text)
    except ValueError:
        raise CharacteriseError(f"{where}: {name} is {text!r}, not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise CharacteriseError(f"{where}: {name} is {text!r}, not a positive finite number")
    return value


def read_points(path=POINTS):
    """Rows of the side-state points file; lines starting with # are comments."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CharacteriseError(f"cannot read {path}: {error}") from None
    numbered = [(number, line) for number, line in enumerate(lines, 1)
                if line.strip() and not line.lstrip().startswith("#")]
    if not numbered:
        raise CharacteriseError(f"{path} is empty")
    number, line = numbered[0]
    header = [name.strip() for name in next(csv.reader([line]))]
    if header != list(COLUMNS):
        raise CharacteriseError(f"{path} line {number}: the header is {header}, not {list(COLUMNS)}")
    points = []
    for number, line in numbered[1:]:
        where = f"{path} line {number}"
        values = [value.strip() for value in next(csv.reader([line]))]
        if len(values) != len(COLUMNS):
            raise CharacteriseError(f"{where}: {len(values)} fields where the header has {len(COLUMNS)}")
        fields = dict(zip(COLUMNS, values))
        if not all(fields[name] for name in ("corner", "cell", "arc")):
            raise CharacteriseError(f"{where}: corner, cell and arc must not be empty")
        if fields["input_edge"] not in EDGES:
            raise CharacteriseError(f"{where}: input_edge is {fields['input_edge']!r}, not rise or fall")
        if fields["source"] not in SOURCES:
            raise CharacteriseError(f"{where}: source is {fields['source']!r}, not one of {', '.join(SOURCES)}")
        points.append(SidePoint(fields["corner"], fields["cell"], fields["arc"], fields["input_edge"],
                                _number(fields["slew_ns"], "slew_ns", where),
                                _number(fields["load_pF"], "load_pF", where), fields["source"]))
    if not points:
        raise CharacteriseError(f"{path} has a header but no points")
    return points


def place(point, index_1, index_2):
    """Fail unless a drawn point lies strictly between grid values on both axes, and a fixed row inside the
    table; a fixed row may sit on a grid value."""
    label = f"{point.corner} {point.cell} {point.arc} {point.input_edge} at {point.slew:g} ns and {point.load:g} pF"
    for value, index, name in ((point.slew, index_1, "slew"), (point.load, index_2, "load")):
        if not index[0] <= value <= index[-1]:
            raise CharacteriseError(f"{label}: the {name} lies outside the table {index[0]:g} to {index[-1]:g}")
        if point.source == "drawn" and any(abs(value - grid) <= MARGIN * grid for grid in index):
            raise CharacteriseError(f"{label}: a drawn {name} lies on a grid value")


def grid_corners(corner, cell, arc, edge, index_1, index_2):
    return [SidePoint(corner, cell, arc, edge, x, y, "corner") for x in (index_1[0], index_1[-1])
            for y in (index_2[0], index_2[-1])]


def judge(point, tables, runs, conditions):
    """Rows of one point: the larger delay and the larger slew over the runs of its side states, each against
    the written table. `tables` maps delay and slew to Liberty tables; `runs` holds (state, record) pairs."""
    scale_ps = conditions.time_unit / 1e-12
    rows = []
    for kind in ("delay", "slew"):
        state, value = largest(runs, kind)
        direct = value / conditions.time_unit if kind == "delay" else conditions.slew_value(value)
        table = tables[kind]
        written = bilinear(table["index_1"], table["index_2"], table["values"], point.slew, point.load)
        rows.append({"corner": point.corner, "cell": point.cell, "arc": point.arc, "input_edge": point.input_edge,
                     "kind": kind, "source": point.source, "slew": point.slew, "load": point.load,
                     "side_state": logic.condition(state), "states_run": len(runs),
                     "table": written, "direct": direct, "error_pct": error_pct(written, direct),
                     "error_ps": (written - direct) * scale_ps,
                     "ratio": error_ratio(written, direct, scale_ps)})
    return rows


def points_of(corner, function, entry, listed):
    """Every point that the check runs for one cell: the grid's corners and the listed rows of each arc edge."""
    stored = {arc["name"]: arc for arc in entry["arcs"]}
    result = []
    for arc in unconditional(function):
        table = stored[arc.name]["tables"][f"cell_{arc.output_edge('rise')}"]
        index_1, index_2 = table["index_1"], table["index_2"]
        for edge in EDGES:
            own = [point for point in listed if (point.cell, point.arc, point.input_edge)
                   == (entry["cell"], arc.name, edge)]
            if not any(point.source == "drawn" for point in own):
                raise CharacteriseError(f"{corner}: no drawn side-state point for {entry['cell']} {arc.name} {edge} "
                                        f"in {POINTS.name}")
            for point in own:
                place(point, index_1, index_2)
            result += [(arc, point) for point in grid_corners(corner, entry["cell"], arc.name, edge, index_1,
                                                             index_2) + own]
    return result


def check(run, conditions, entries, functions, points_path=POINTS):
    """Run and judge every arc without a condition of the characterised cells; write the rows to
    build/reports/side_check_CORNER.csv and raise past the bound."""
    corner = conditions.corner
    listed = [point for point in read_points(points_path) if point.corner == corner]
    decks, chosen = [], {}
    for cell, entry in entries.items():
        picked = points_of(corner, functions[cell], entry, listed)
        if not picked:
            continue
        netlist, ports = write_netlist(run.kit, cell)
        # the points of one arc edge share a deck in each side state
        groups = {}
        for number, (arc, point) in enumerate(picked):
            point_id = f"v{cell}_{number}"
            chosen[point_id] = (arc, point)
            groups.setdefault((arc.name, point.input_edge), (arc, []))[1].append((point_id, point.slew, point.load))
        for (_, edge), (arc, grid_points) in groups.items():
            for k, state in enumerate(arc.states):
                tags = {"kind": "side", "cell": cell, "arc": arc.name, "state": state, "label": f"side_s{k}_"}
                decks += edge_decks("delay.sp.j2", conditions, cell, ports, netlist, arc, state, edge, grid_points,
                                    tags)
    if not decks:
        return []
    by_state = {}
    for result in jobs.run_decks(decks, run, f"{corner} side-state check"):
        for point_id, record in result.records.items():
            by_state.setdefault(point_id, []).append((result.tags["state"], record))
    rows = []
    for point_id, (arc, point) in chosen.items():
        runs = by_state.get(point_id, [])
        if len(runs) != len(arc.states):
            raise CharacteriseError(f"{corner} {point.cell} {arc.name}: {len(runs)} side states came back at "
                                    f"{point.slew:g} ns and {point.load:g} pF, where {len(arc.states)} ran")
        stored = next(item for item in entries[point.cell]["arcs"] if item["name"] == arc.name)
        output_edge = arc.output_edge(point.input_edge)
        tables = {"delay": stored["tables"][f"cell_{output_edge}"],
                  "slew": stored["tables"][f"{output_edge}_transition"]}
        rows += judge(point, tables, runs, conditions)
    write_rows(BUILD / "reports" / f"side_check_{corner}.csv", rows)
    return rows


def write_rows(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def summary_lines(rows):
    """The worst row of each arc, input edge and figure, one line each."""
    worst = {}
    for row in rows:
        key = (row["cell"], row["arc"], row["input_edge"], row["kind"])
        if key not in worst or row["ratio"] > worst[key]["ratio"]:
            worst[key] = row
    return [f"{row['corner']} side-state check {row['cell']} {row['arc']} {row['input_edge']} {row['kind']}: worst "
            f"{row['error_pct']:+.2f} % ({row['error_ps']:+.2f} ps, {row['ratio']:.2f} of the bound) at "
            f"{row['slew']:g} ns and {row['load']:g} pF, {row['source']}, slowest with {row['side_state']}"
            + (", MISS" if row["ratio"] > 1 else "") for row in worst.values()]


def misses(rows):
    return [row for row in rows if row["ratio"] > 1]


def gate(run, conditions, entries):
    """The check on freshly characterised cells: prints the worst row of each arc edge and figure and fails past
    the bound."""
    kit = run.kit
    functions = {cell: logic.read_function(kit.require(kit.verilog), kit.require(kit.udp_verilog), cell)
                 for cell in entries}
    rows = check(run, conditions, entries, functions)
    for line in summary_lines(rows):
        print(line, flush=True)
    missed = misses(rows)
    if missed:
        raise CharacteriseError(f"{conditions.corner}: {len(missed)} of {len(rows)} side-state rows miss 5 % or "
                                f"2 ps against the fresh tables (build/reports/side_check_{conditions.corner}.csv)")
    return rows
