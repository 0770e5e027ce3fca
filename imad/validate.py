import csv
import json
import statistics

from imad import jobs, nbti, sensitivity, unseen
from imad.age import read_entries
from imad.characterise import corner_conditions, edge_decks, merged, side_states, write_netlist
from imad.corners import corner as find_corner
from imad.logic import Arc
from imad.netlist import netlist_text
from imad.paths import BUILD, ROOT
from imad.table import bilinear

BOUND_PCT = 5.0
BOUND_PS = 2.0
DERATE_PCT = 2.0
POINTS = ROOT / "tests" / "cases" / "unseen_points.csv"


class ValidationError(Exception):
    pass


def error_ratio(predicted, direct, scale_ps):
    """Error over the bound of 5 % or 2 ps, whichever is larger; values in library time units."""
    bound = max(BOUND_PCT / 100 * abs(direct), BOUND_PS / scale_ps)
    return abs(predicted - direct) / bound


def worst(rows):
    """The row of largest error ratio; the first listed wins a tie."""
    if not rows:
        raise ValidationError("no unseen point to judge")
    best = rows[0]
    for row in rows[1:]:
        if row["ratio"] > best["ratio"]:
            best = row
    return best


def point_shifts(parameters, oxide, point, devices):
    if set(point.duties) != set(devices):
        raise ValidationError(f"{point.cell}: unseen point names {sorted(point.duties)}, the cell has {devices}")
    return {name: nbti.threshold_shift(parameters, nbti.Stress(point.voltage, point.temperature_C, point.years,
                                                               duty), oxide)
            for name, duty in point.duties.items()}


def validate(run, corner, cells, points_path=POINTS):
    """Direct aged runs at the unseen points against the prediction a user gets; misses and derate check."""
    kit = run.kit
    fresh = find_corner(corner.fresh)
    conditions = corner_conditions(kit, corner)
    entries = read_entries(fresh.name, cells)
    aged = read_entries(corner.name, cells)
    models = {cell: sensitivity.load(fresh.name, cell)[1] for cell in cells}
    parameters = nbti.Parameters()
    oxide = kit.pmos_oxide(fresh.process)
    scale_ps = conditions.time_unit / 1e-12
    points = [point for point in unseen.read_points(points_path) if point.cell in cells]
    covered = {(point.cell, point.arc, point.input_edge) for point in points}
    for cell, entry in entries.items():
        for arc in entry["arcs"]:
            for edge in ("rise", "fall"):
                if (cell, arc["name"], edge) not in covered:
                    raise ValidationError(f"no unseen point for {cell} {arc['name']} {edge}")

    folder = BUILD / corner.name / "validate"
    folder.mkdir(parents=True, exist_ok=True)
    decks, predictions = [], {}
    for number, point in enumerate(points):
        devices = nbti.pmos_instances(kit, point.cell)
        shifts = point_shifts(parameters, oxide, point, devices)
        text, ports = netlist_text(kit, point.cell, shifts)
        netlist = folder / f"point{number}_{point.cell}.sp"
        netlist.write_text(text)
        stored = next(arc for arc in entries[point.cell]["arcs"] if arc["name"] == point.arc)
        arc = Arc(stored["pin"], stored["output"], stored["sense"], stored["when"], ())
        output_edge = arc.output_edge(point.input_edge)
        model = models[point.cell][(point.arc, point.input_edge)]
        values = {}
        for kind, table_name in (("delay", f"cell_{output_edge}"), ("slew", f"{output_edge}_transition")):
            base = stored["tables"][table_name]
            unseen.check_between(point, base["index_1"], base["index_2"])
            derate = model.derate(kind, shifts)
            values[kind] = (bilinear(base["index_1"], base["index_2"], base["values"], point.slew, point.load)
                            * bilinear(base["index_1"], base["index_2"], derate, point.slew, point.load))
        predictions[f"u{number}"] = (point, output_edge, values, shifts)
        side = side_states(entries[point.cell])[(point.cell, point.arc, point.input_edge)]
        decks += edge_decks("delay.sp.j2", conditions, point.cell, ports, netlist, arc, side, point.input_edge,
                            [(f"u{number}", point.slew, point.load)], {"kind": "unseen", "label": f"u{number}_"})
    decks += derate_decks(kit, conditions, corner, cells, entries, aged)
    results = jobs.run_decks(decks, run, f"{corner.name} validation")

    unseen_records = merged([result for result in results if result.tags["kind"] == "unseen"])
    rows = []
    for point_id, (point, output_edge, values, shifts) in predictions.items():
        record = unseen_records[point_id]
        direct = {"delay": record["delay"] / conditions.time_unit, "slew": conditions.slew_value(record["slew"])}
        for kind in ("delay", "slew"):
            rows.append({
                "corner": corner.name, "cell": point.cell, "arc": point.arc, "edge": output_edge, "kind": kind,
                "point": point_id, "slew": point.slew, "load": point.load,
                "shifts_mV": ";".join(f"{name}={value * 1e3:.1f}" for name, value in sorted(shifts.items())),
                "predicted": values[kind], "direct": direct[kind],
                "error_pct": 100 * (values[kind] - direct[kind]) / direct[kind],
                "error_ps": (values[kind] - direct[kind]) * scale_ps,
                "ratio": error_ratio(values[kind], direct[kind], scale_ps),
            })
    summary = summarise(rows)
    derates = derate_check(results, conditions, aged)
    write_outputs(corner, rows, summary, derates, run.id)
    write_report(corner, run.id, summary, derates, cells)
    return rows, summary, derates


def summarise(rows):
    groups = {}
    for row in rows:
        groups.setdefault((row["cell"], row["arc"], row["edge"], row["kind"]), []).append(row)
    summary = []
    for (cell, arc, edge, kind), members in groups.items():
        picked = worst(members)
        summary.append({"cell": cell, "arc": arc, "edge": edge, "kind": kind, "points": len(members),
                        "worst_pct": picked["error_pct"], "worst_ps": picked["error_ps"],
                        "worst_ratio": picked["ratio"],
                        "median_pct": statistics.median(abs(row["error_pct"]) for row in members),
                        "miss": picked["ratio"] > 1})
    return summary


# DERATE CHECK
def derate_point(arc):
    """Grid point where the written rise and fall delay derates differ most."""
    rise, fall = arc["derates"]["cell_rise"], arc["derates"]["cell_fall"]
    best = None
    for i, (rise_row, fall_row) in enumerate(zip(rise, fall)):
        for j, (up, down) in enumerate(zip(rise_row, fall_row)):
            if best is None or abs(up - down) > best[0]:
                best = (abs(up - down), i, j)
    return best[1], best[2]


def derate_decks(kit, conditions, corner, cells, entries, aged):
    decks = []
    for cell in cells:
        fresh_netlist, ports = write_netlist(kit, cell)
        aged_netlist = BUILD / corner.name / "netlists" / f"{cell}.sp"
        side = side_states(entries[cell])
        for stored in aged[cell]["arcs"]:
            i, j = derate_point(stored)
            table = stored["tables"]["cell_rise"]
            point = [(f"d{i}_{j}", table["index_1"][i], table["index_2"][j])]
            arc = Arc(stored["pin"], stored["output"], stored["sense"], stored["when"], ())
            for label, netlist in (("fresh", fresh_netlist), ("aged", aged_netlist)):
                for edge in ("rise", "fall"):
                    tags = {"kind": "derate", "cell": cell, "arc": stored["name"], "netlist": label,
                            "label": f"derate_{label}_"}
                    decks += edge_decks("delay.sp.j2", conditions, cell, ports, netlist, arc,
                                        side[(cell, stored["name"], edge)], edge, point, tags)
    return decks


def derate_check(results, conditions, aged):
    measured = {}
    for result in results:
        if result.tags["kind"] != "derate":
            continue
        [(point_id, record)] = result.records.items()
        key = (result.tags["cell"], result.tags["arc"], result.tags["output_edge"], point_id)
        measured.setdefault(key, {})[result.tags["netlist"]] = record
    rows = []
    for (cell, arc_name, output_edge, point_id), pair in sorted(measured.items()):
        stored = next(arc for arc in aged[cell]["arcs"] if arc["name"] == arc_name)
        i, j = (int(value) for value in point_id[1:].split("_"))
        for kind, table_name in (("delay", f"cell_{output_edge}"), ("slew", f"{output_edge}_transition")):
            written = stored["derates"][table_name][i][j]
            direct = pair["aged"][kind] / pair["fresh"][kind]
            rows.append({"cell": cell, "arc": arc_name, "table": table_name, "point": point_id,
                         "written": written, "direct": direct,
                         "error_pct": 100 * (written - direct) / direct,
                         "pass": abs(written - direct) <= DERATE_PCT / 100 * direct})
    return rows


# OUTPUTS
def write_outputs(corner, rows, summary, derates, run_id):
    reports = BUILD / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    with open(reports / f"unseen_{corner.name}.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    misses = [row for row in summary if row["miss"]]
    with open(reports / "misses.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "cell", "arc", "edge", "kind", "worst_pct", "worst_ps"])
        for row in misses:
            writer.writerow([corner.name, row["cell"], row["arc"], row["edge"], row["kind"],
                             f"{row['worst_pct']:.2f}", f"{row['worst_ps']:.2f}"])
        # a derate past 2 % of the direct runs leaves its arc out as well; its error is in % of the derate
        for row in derates:
            if not row["pass"]:
                edge = row["table"].replace("cell_", "").replace("_transition", "")
                kind = "derate_delay" if row["table"].startswith("cell_") else "derate_slew"
                writer.writerow([corner.name, row["cell"], row["arc"], edge, kind, f"{row['error_pct']:.2f}", ""])
    (reports / f"validate_{corner.name}.json").write_text(json.dumps(
        {"run": run_id, "corner": corner.name, "summary": summary, "derates": derates}, indent=1) + "\n")


def read_misses(path=None):
    path = path or BUILD / "reports" / "misses.csv"
    if not path.is_file():
        raise ValidationError(f"no misses file {path}; run `imad validate` first")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    for row in rows:
        if set(row) != {"corner", "cell", "arc", "edge", "kind", "worst_pct", "worst_ps"}:
            raise ValidationError(f"{path}: unreadable row {row}")
    return rows


def miss_key(row):
    return f"imad:miss:{row['corner']}/{row['cell']}/{row['arc']}/{row['edge']}/{row['kind']}"


# REPORT
def write_report(corner, run_id, summary, derates, cells, path=None):
    fresh = find_corner(corner.fresh)
    aged = read_entries(corner.name, cells)
    lines = [
        "# Aged delay at " + corner.name,
        "",
        f"Generated by `imad validate` (imad/validate.py) from run {run_id}.",
        "",
        "The aged delay and slew of every arc are the fresh tables times derate tables. The sensitivity model "
        "gives each derate from the fresh table, three uniform shifts of every pMOS (s_max/3, 2 s_max/3 and "
        "s_max, a cubic in the shift) and each pMOS's share of the summed derivative, taken from "
        "+-20 mV steps around s_max/2 on a 3x3 sub-grid. The prediction is checked against direct aged ngspice "
        "runs at the unseen points of tests/cases/unseen_points.csv, whose slews, loads and shift vectors the "
        "model never saw. The bound is the larger of 5 % and 2 ps, on the worst point of each arc and edge.",
        "",
        "The stress time of each pMOS is its duty times the lifetime. This is our assumption, because the NBTI "
        "reference paper covers DC stress only.",
        "",
        "| cell | arc | output edge | figure | points | worst error | worst (ps) | median error | result |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in summary:
        lines.append(f"| {row['cell']} | {row['arc']} | {row['edge']} | {row['kind']} | {row['points']} | "
                     f"{row['worst_pct']:+.2f} % | {row['worst_ps']:+.2f} | {row['median_pct']:.2f} % | "
                     f"{'miss' if row['miss'] else 'pass'} |")
    lines += ["", "Derates of the written library and the devices the model screened out:", "",
              "| cell | arc | table | derate range | screened pMOS | largest opposing share |", "|---|---|---|---|---|---|"]
    for cell in cells:
        cache, _ = sensitivity.load(fresh.name, cell)
        for arc in aged[cell]["arcs"]:
            cached = next(item for item in cache["arcs"] if item["name"] == arc["name"])
            for table_name, derate in arc["derates"].items():
                values = [value for row in derate for value in row]
                kind = "delay" if table_name.startswith("cell_") else "slew"
                edge = next(edge for edge, item in cached["edges"].items()
                            if item["output_edge"] == table_name.replace("cell_", "").replace("_transition", ""))
                screened = ", ".join(cached["edges"][edge][kind]["screened"]) or "none"
                lines.append(f"| {cell} | {arc['name']} | {table_name} | {min(values):.3f} to {max(values):.3f} | "
                             f"{screened} | {100 * arc['opposing_share'][table_name]:.1f} % |")
    lines += ["", "Shift vector of the corner:", "", "| cell | pMOS shifts (mV) |", "|---|---|"]
    for cell in cells:
        shifts = ", ".join(f"{name} {value * 1e3:.1f}" for name, value in sorted(aged[cell]["shifts"].items()))
        lines.append(f"| {cell} | {shifts} |")
    lines += ["", "Derate check: direct fresh and aged runs at the grid point where the written rise and fall "
              "delay derates differ most, within 2 % of the written derate.", "",
              "| cell | arc | table | point | written | direct | error | result |", "|---|---|---|---|---|---|---|---|"]
    for row in derates:
        lines.append(f"| {row['cell']} | {row['arc']} | {row['table']} | {row['point']} | {row['written']:.4f} | "
                     f"{row['direct']:.4f} | {row['error_pct']:+.2f} % | {'pass' if row['pass'] else 'fail'} |")
    path = path or BUILD / "reports" / "aged_delay.md"
    path.write_text("\n".join(lines) + "\n")
    return path
