"""Cheaper layouts of the flip-flop's lone levels, judged against the full layout that the release builds
(doc/flipflop.rst, Layout of the lone levels). Each layout rebuilds every lone table from fewer runs of the full
one, which is compared with its own measured table at every grid point and level, and predicts the unseen points
of a validation run again against the same direct values. No ngspice run is made.

    python -m imad.layoutstudy [--cache FILE] [--unseen FILE] [--cells FILE]

writes build/reports/layouts.md."""
import argparse
import copy
import csv
import json
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from imad import sensitivity
from imad.age import aged_table
from imad.paths import BUILD
from imad.table import bilinear
from imad.validate import BOUND_PCT, BOUND_PS

CELL = "sg13g2_dfrbp_1"
CORNER = "slow_1p08V_125C"
AGED = "slow_1p08V_125C_worst10y"
OUTPUT_PMOS = ("XP14", "XP16")  # drains on Q_N and Q


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Layout:
    name: str
    columns: tuple = ()  # "first", "middle", "last": the loads a lone level runs at; () for every load
    output_whole: bool = False  # the output pMOS keep every load
    linear: bool = False  # no run at 2 s_max/3: the axis is the line through zero and s_max

    def loads(self, count):
        positions = {"first": 0, "middle": count // 2, "last": count - 1}
        return sorted({positions[name] for name in self.columns})


LAYOUTS = (
    Layout("every kept pMOS on the whole grid (built)"),
    Layout("each lone level at the first, middle and last load", ("first", "middle", "last")),
    Layout("the output pMOS on the whole grid, the others at the first and last load", ("first", "last"), True),
    Layout("linear axes, no run at 2 s_max/3", linear=True),
)


def bound(value, scale_ps):
    """The unseen bound of a value in library time units, scale_ps of them to a picosecond: the larger of 5 % and
    2 ps."""
    return max(BOUND_PCT / 100 * abs(value), BOUND_PS / scale_ps)


def in_load(row, loads, measured):
    """A table row rebuilt from its values at the `measured` columns, linear in load between them."""
    if len(measured) < 2 or measured[0] != 0 or measured[-1] != len(loads) - 1:
        raise StudyError(f"columns {measured} do not span the {len(loads)} loads")
    result = []
    for j, load in enumerate(loads):
        k = max(number for number in range(len(measured) - 1) if loads[measured[number]] <= load)
        low, high = measured[k], measured[k + 1]
        share = (load - loads[low]) / (loads[high] - loads[low])
        result.append(row[low] * (1 - share) + row[high] * share)
    return result


def rebuilt(fresh, tables, loads, layout, name):
    """The lone tables (at 2 s_max/3 and s_max) of one pMOS as the layout would have them."""
    movements = [[[value - base for value, base in zip(row, fresh_row)] for row, fresh_row in zip(table, fresh)]
                 for table in tables]
    if layout.columns and not (layout.output_whole and name in OUTPUT_PMOS):
        measured = layout.loads(len(loads))
        movements = [[in_load(row, loads, measured) for row in table] for table in movements]
    if layout.linear:
        movements[0] = [[value * sensitivity.AXIS_LEVELS[0] for value in row] for row in movements[-1]]
    return [[[value + base for value, base in zip(row, fresh_row)] for row, fresh_row in zip(table, fresh)]
            for table in movements]


def states(cache):
    """(arc, output edge, side state, state entry, first state entry) of every arc edge and side state; the first
    state holds the index and the sub-grid of all."""
    for arc in cache["arcs"]:
        for edge, top in arc["edges"].items():
            for entry in [top] + top.get("others", []):
                yield arc["name"], edge, entry["side_state"], entry, top


def lone_errors(cache, layout, scale_ps):
    """The worst rebuilt lone value against its measured one, as a share of the bound of the measured value, and
    where it lies; the first of equal shares wins."""
    worst = None
    for arc, edge, side, entry, top in states(cache):
        loads = top["index_2"]
        for kind in sensitivity.KINDS:
            fresh = entry[kind]["levels"][0]
            for name, tables in entry[kind]["axes"].items():
                for table, measured in zip(rebuilt(fresh, tables, loads, layout, name), tables):
                    for row, measured_row in zip(table, measured):
                        for value, truth in zip(row, measured_row):
                            ratio = abs(value - truth) / bound(truth, scale_ps)
                            if worst is None or ratio > worst["ratio"]:
                                worst = {"ratio": ratio, "arc": arc, "edge": edge, "side": side, "kind": kind,
                                         "pmos": name}
    if worst is None:
        raise StudyError("the sensitivity file holds no lone level")
    return worst


def with_layout(cache, layout):
    result = copy.deepcopy(cache)
    for _, _, _, entry, top in states(result):
        for kind in sensitivity.KINDS:
            fresh = entry[kind]["levels"][0]
            entry[kind]["axes"] = {name: rebuilt(fresh, tables, top["index_2"], layout, name)
                                   for name, tables in entry[kind]["axes"].items()}
    return result


def models_of(cache):
    """The models of a rebuilt cache, read back through the loader's checks from a scratch file."""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "layout.json"
        path.write_text(json.dumps(cache))
        return sensitivity.load(CORNER, CELL, path)[1]


def read_rows(path):
    if not Path(path).is_file():
        raise StudyError(f"no unseen points file {path}; run `imad validate` first")
    with open(path, newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row.get("cell") == CELL]
    if not rows:
        raise StudyError(f"{path} holds no point of {CELL}")
    return rows


def shifts_of(text, where):
    shifts = {}
    for item in text.split(";"):
        name, _, value = item.partition("=")
        try:
            shifts[name] = float(value) / 1e3
        except ValueError:
            raise StudyError(f"{where}: shift {item!r} is not NAME=mV") from None
    return shifts


def unseen_worst(models, s_max, fresh_arcs, rows, scale_ps):
    """The worst unseen point predicted again by `models`, against the direct values of the rows, and where; the
    first of equal shares wins.

    The rows give each shift to 0.1 mV, rounded, so a shift within that of s_max is taken at s_max."""
    worst = None
    for number, row in enumerate(rows):
        where = f"row {number + 1} ({row.get('arc')} {row.get('edge')} {row.get('kind')})"
        try:
            edge, kind, direct = row["edge"], row["kind"], float(row["direct"])
            slew, load = float(row["slew"]), float(row["load"])
            model = models[(row["arc"], edge)]
        except (KeyError, ValueError):
            raise StudyError(f"{where}: garbled unseen row") from None
        shifts = {name: min(value, s_max) for name, value in shifts_of(row["shifts_mV"], where).items()}
        name = f"cell_{edge}" if kind == "delay" else f"{edge}_transition"
        table = aged_table(fresh_arcs[row["arc"]]["tables"][name], model.derate(kind, shifts))
        value = bilinear(table["index_1"], table["index_2"], table["values"], slew, load)
        ratio = abs(value - direct) / bound(direct, scale_ps)
        if worst is None or ratio > worst["ratio"]:
            worst = {"ratio": ratio, "arc": row["arc"], "edge": edge, "kind": kind, "slew": slew, "load": load,
                     "error_pct": 100 * (value - direct) / abs(direct), "source": row.get("source", "")}
    return worst


def lone_runs(cache, layout):
    """Lone transients of a layout, counted as the build makes them: the s_max level leaves out the sub-grid points
    that screening ran."""
    count = 0
    for _, _, _, entry, top in states(cache):
        loads = top["index_2"]
        sub_columns = {sensitivity.position(loads, value) for value in top["sub_2"]}
        for name in entry["delay"]["axes"]:
            columns = set(range(len(loads)))
            if layout.columns and not (layout.output_whole and name in OUTPUT_PMOS):
                columns = set(layout.loads(len(loads)))
            at_s_max = len(top["index_1"]) * len(columns) - len(top["sub_1"]) * len(columns & sub_columns)
            count += at_s_max + (0 if layout.linear else len(top["index_1"]) * len(columns))
    return count


def study(cache_path, unseen_path, cells_path, scale_ps):
    for path in (cache_path, cells_path):
        if not Path(path).is_file():
            raise StudyError(f"no file {path}")
    try:
        cache = json.loads(Path(cache_path).read_text())
        fresh_arcs = {arc["name"]: arc for arc in json.loads(Path(cells_path).read_text())["arcs"]}
    except (ValueError, KeyError, TypeError) as error:
        raise StudyError(f"garbled input ({error!r})") from None
    if cache.get("diagonal"):
        raise StudyError(f"{cache_path} is a diagonal model; the study needs the release set's axes")
    rows = read_rows(unseen_path)
    results = []
    for layout in LAYOUTS:
        changed = with_layout(cache, layout)
        results.append((layout, lone_errors(cache, layout, scale_ps),
                        unseen_worst(models_of(changed), cache["s_max"], fresh_arcs, rows, scale_ps)))
    return cache, rows, results


def shown(path):
    """A path from its build folder on, so that the report names no folder of the machine it ran on."""
    parts = Path(path).parts
    return "/".join(parts[parts.index("build"):]) if "build" in parts else Path(path).name


def report(cache, cache_path, unseen_path, rows, results):
    lines = ["# Layouts of the flip-flop's lone levels", "",
             f"Generated by `python -m imad.layoutstudy` (imad/layoutstudy.py) from the sensitivity file of run "
             f"{cache['run']} ({shown(cache_path)}) and the {len(rows) // 2} unseen points of {CELL} in "
             f"{shown(unseen_path)}. "
             "Each layout rebuilds every lone table from the runs it would make; the lone error is the rebuilt "
             "value against the measured one at every grid point and lone level, and the unseen error is each "
             "point predicted again against the same direct run, both as a share of the bound of 5 % or 2 ps.", "",
             "| layout | lone transients | worst lone value | worst unseen point |", "|---|---|---|---|"]
    for layout, lone, unseen in results:
        lone_text = ("0" if lone["ratio"] == 0 else
                     f"{lone['ratio']:.2f} ({lone['pmos']}, {lone['arc']} {lone['edge']} {lone['kind']}, side state "
                     f"{' '.join(f'{pin}={level}' for pin, level in lone['side'])})")
        lines.append(f"| {layout.name} | {lone_runs(cache, layout):,} | {lone_text} | {unseen['ratio']:.2f} "
                     f"({unseen['arc']} {unseen['edge']} {unseen['kind']}, {unseen['error_pct']:+.2f} % at "
                     f"{unseen['slew']:g} ns and {unseen['load'] * 1e3:g} fF) |")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m imad.layoutstudy")
    parser.add_argument("--cache", type=Path, default=sensitivity.cache_path(CORNER, CELL))
    parser.add_argument("--unseen", type=Path, default=BUILD / "reports" / f"unseen_{AGED}.csv")
    parser.add_argument("--cells", type=Path, default=BUILD / CORNER / "cells" / f"{CELL}.json")
    options = parser.parse_args(arguments)
    folder = BUILD / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    from imad.characterise import corner_conditions
    from imad.corners import corner
    from imad.kit import open_kit

    try:
        scale_ps = corner_conditions(open_kit(), corner(CORNER)).time_unit / 1e-12
        cache, rows, results = study(options.cache, options.unseen, options.cells, scale_ps)
    except (StudyError, sensitivity.SensitivityError) as error:
        print(f"layoutstudy: {error}", file=sys.stderr)
        return 1
    path = folder / "layouts.md"
    path.write_text("\n".join(report(cache, options.cache, options.unseen, rows, results)) + "\n")
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
