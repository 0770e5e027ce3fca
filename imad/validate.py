import csv
import json
import statistics
from pathlib import Path

from imad import flipflop, jobs, logic, nbti, sensitivity, unseen
from imad.age import aged_table, read_entries
from imad.characterise import corner_conditions, edge_decks, merged, write_netlist
from imad.corners import corner as find_corner
from imad.logic import Arc
from imad.netlist import SOURCE_PREFIX, netlist_text
from imad.paths import BUILD, ROOT
from imad.spice import number as number_text
from imad.table import bilinear

BOUND_PCT = 5.0
BOUND_PS = 2.0
DERATE_PCT = 2.0
POINTS = ROOT / "tests" / "cases" / "unseen_points.csv"
FIXED = ROOT / "tests" / "cases" / "unseen_fixed.csv"  # cases found by review, kept beside the drawn points


class ValidationError(Exception):
    pass


def error_pct(predicted, direct):
    """Signed error over the magnitude of the direct value, so a negative delay keeps the sign of the miss."""
    return 100 * (predicted - direct) / abs(direct)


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


def largest(records, kind):
    """The state and value of the largest `kind` among the runs of one point in each legal side state; the first
    listed wins a tie."""
    if not records:
        raise ValidationError("no side state was run")
    state, record = max(records, key=lambda pair: pair[1][kind])
    return state, record[kind]


def point_shifts(parameters, oxide, point, devices):
    """A point's shift vector, given or computed from its stress."""
    if set(point.instances) != set(devices):
        raise ValidationError(f"{point.cell}: unseen point names {sorted(point.instances)}, the cell has {devices}")
    if point.shifts is not None:
        return dict(point.shifts)
    return {name: nbti.threshold_shift(parameters, nbti.Stress(point.voltage, point.temperature_C, point.years,
                                                               duty), oxide)
            for name, duty in point.duties.items()}


def predicted(base, derate, slew, load):
    """What OpenSTA reads at an unseen point: bilinear interpolation in the aged table itself."""
    table = aged_table(base, derate)
    return bilinear(table["index_1"], table["index_2"], table["values"], slew, load)


def validate(run, corner, cells, points_path=POINTS, fixed_path=FIXED):
    """Direct aged runs at the unseen points against the prediction a user gets; misses and derate check.

    A points file other than the committed one is a score: its reports go to a folder of its own and the
    misses list of the run is left alone."""
    kit = run.kit
    fresh = find_corner(corner.fresh)
    conditions = corner_conditions(kit, corner)
    entries = read_entries(fresh.name, cells)
    aged = read_entries(corner.name, cells)
    models = {cell: sensitivity.load(fresh.name, cell)[1] for cell in cells}
    parameters = nbti.Parameters()
    oxide = kit.pmos_oxide(fresh.process)
    scale_ps = conditions.time_unit / 1e-12
    drawn = [point for point in unseen.read_points(points_path) if point.cell in cells]
    fixed = [point for point in unseen.read_points(fixed_path) if point.cell in cells]
    points = drawn + fixed
    covered = {(point.cell, point.arc, point.input_edge) for point in points}
    for cell, entry in entries.items():
        for arc in entry["arcs"]:
            for edge in edge_keys(cell, arc):
                if (cell, arc["name"], edge) not in covered:
                    raise ValidationError(f"no unseen point for {cell} {arc['name']} {edge}")

    # OpenSTA applies the table of an arc without `when` in each of its legal side states, so every legal state
    # of such an arc runs and the largest delay and slew are the direct values; a reset arc of the flip-flop
    # runs in the side states that its table takes the larger of
    states = side_states_of(kit, entries)

    # the points of one arc edge and side state share a deck on a netlist of the cell; each point sets its
    # shifts by altering the NBTI gate sources before its transient
    folder = BUILD / corner.name / "validate"
    folder.mkdir(parents=True, exist_ok=True)
    netlists = {}
    for cell in cells:
        text, ports = netlist_text(kit, cell, dict.fromkeys(nbti.pmos_instances(kit, cell), 0.0))
        netlists[cell] = (folder / f"{cell}.sp", ports)
        netlists[cell][0].write_text(text)
    groups, predictions, off_diagonal, judged = {}, {}, [], set()
    for number, point in enumerate(points):
        devices = nbti.pmos_instances(kit, point.cell)
        shifts = point_shifts(parameters, oxide, point, devices)
        model = models[point.cell][(point.arc, point.input_edge)]
        if model.diagonal and not sensitivity.one_shift(shifts):
            # a diagonal model (the flip-flop's in the CI set) answers no other point; the release run judges it
            off_diagonal.append(point)
            continue
        netlist, ports = netlists[point.cell]
        stored = next(arc for arc in entries[point.cell]["arcs"] if arc["name"] == point.arc)
        arc = Arc(stored["pin"], stored["output"], stored["sense"], stored["when"], ())
        output_edge = point.input_edge if point.cell == flipflop.CELL else arc.output_edge(point.input_edge)
        values = {}
        for kind, table_name in (("delay", f"cell_{output_edge}"), ("slew", f"{output_edge}_transition")):
            base = stored["tables"][table_name]
            if number < len(drawn):
                unseen.check_between(point, base["index_1"], base["index_2"])
            else:
                unseen.check_inside(point, base["index_1"], base["index_2"])
            values[kind] = predicted(base, model.derate(kind, shifts), point.slew, point.load)
        point_states = states[(point.cell, point.arc, point.input_edge)]
        judged.add((point.cell, point.arc, point.input_edge))
        predictions[f"u{number}"] = (point, output_edge, values, shifts, point_states)
        alters = [(f"v.xdut.{SOURCE_PREFIX}{name}".lower(), number_text(shift)) for name, shift in shifts.items()]
        for k, state in enumerate(point_states):
            group = groups.setdefault((point.cell, point.arc, point.input_edge, k),
                                      {"arc": arc, "state": state, "points": [], "alters": {}})
            group["points"].append((f"u{number}s{k}", point.slew, point.load))
            group["alters"][f"u{number}s{k}"] = alters
    unjudged = sorted(covered - judged)
    if unjudged:
        raise ValidationError("no unseen point that the model answers for " + ", ".join(
            " ".join(key) for key in unjudged))
    decks = []
    for (cell, arc_name, edge, k), group in groups.items():
        netlist, ports = netlists[cell]
        decks += point_decks(conditions, cell, ports, netlist, group["arc"], group["state"], edge, group["points"],
                             {"kind": "unseen", "cell": cell, "label": f"u_s{k}_"}, group["alters"])
    decks += derate_decks(kit, conditions, corner, cells, entries, aged, states)
    results = jobs.run_decks(decks, run, f"{corner.name} validation")
    check_starts(results, conditions)

    unseen_records = merged([result for result in results if result.tags["kind"] == "unseen"])
    rows = []
    for point_id, (point, output_edge, values, shifts, point_states) in predictions.items():
        runs = [(state, unseen_records[f"{point_id}s{k}"]) for k, state in enumerate(point_states)]
        worst_states = {kind: largest(runs, kind) for kind in ("delay", "slew")}
        direct = {"delay": worst_states["delay"][1] / conditions.time_unit,
                  "slew": conditions.slew_value(worst_states["slew"][1])}
        for kind in ("delay", "slew"):
            state = worst_states[kind][0]
            rows.append({
                "corner": corner.name, "cell": point.cell, "arc": point.arc, "edge": output_edge, "kind": kind,
                "point": point_id, "source": "drawn" if int(point_id[1:]) < len(drawn) else "fixed",
                "given": "stress" if point.shifts is None else "shifts",
                "side_state": logic.condition(state), "states_run": len(point_states),
                "slew": point.slew, "load": point.load,
                "shifts_mV": ";".join(f"{name}={value * 1e3:.1f}" for name, value in sorted(shifts.items())),
                "predicted": values[kind], "direct": direct[kind],
                "error_pct": error_pct(values[kind], direct[kind]),
                "error_ps": (values[kind] - direct[kind]) * scale_ps,
                "ratio": error_ratio(values[kind], direct[kind], scale_ps),
            })
    summary = summarise(rows)
    derates = derate_check(results, aged, conditions)
    folder = score_folder(points_path)
    release_only = {cell: sum(point.cell == cell for point in off_diagonal)
                    for cell in sorted({point.cell for point in off_diagonal})}
    if folder is None:
        write_outputs(corner, rows, summary, derates, run.id)
        write_report(corner, run.id, summary, derates, cells, release_only=release_only)
    else:
        write_outputs(corner, rows, summary, derates, run.id, folder)
        write_report(corner, run.id, summary, derates, cells, folder / "aged_delay.md", points_path, release_only)
    return rows, summary, derates, release_only


def edge_keys(cell, arc):
    """The edges by which an arc's models are keyed: input edges, or the flip-flop's output edges."""
    if cell == flipflop.CELL:
        return list(arc["side_state"])
    return ["rise", "fall"]


def side_states_of(kit, entries):
    """Side states of every arc edge of the cells, by (cell, arc, edge key)."""
    combinational = {cell: entry for cell, entry in entries.items() if cell != flipflop.CELL}
    states = sensitivity.legal_states(kit, combinational) if combinational else {}
    if flipflop.CELL in entries:
        for (arc, edge), sides in flipflop.sides_of(entries[flipflop.CELL]).items():
            states[(flipflop.CELL, arc, edge)] = list(sides)
    return states


def point_decks(conditions, cell, ports, netlist, arc, state, edge, points, tags, alters=None):
    """Delay decks of one arc edge in one side state; the flip-flop's start from its latch levels."""
    if cell != flipflop.CELL:
        return edge_decks("delay.sp.j2", conditions, cell, ports, netlist, arc, state, edge, points, tags,
                          alters=alters)
    return flipflop.edge_decks_of(conditions, netlist, ports, flipflop.flop_edge(arc.name, edge), state, points,
                                  dict(tags, flop_edge=edge), alters=alters)


def check_starts(results, conditions):
    """Every flip-flop run started with its output at the rail that its edge needs."""
    for result in results:
        if "flop_edge" in result.tags:
            edge = flipflop.flop_edge(result.tags["arc"], result.tags["flop_edge"])
            for point_id, record in result.records.items():
                flipflop.check_start(edge, record, conditions.vdd, point_id)


def score_folder(points_path):
    """None for the committed points, whose reports and misses gate the library; a folder of its own for any
    other draw, so that scoring it never touches build/reports/misses.csv."""
    if Path(points_path).resolve() == POINTS.resolve():
        return None
    return BUILD / "reports" / f"score_{Path(points_path).stem}"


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
def derate_pass(written, direct):
    """Within 2 % of the magnitude of the direct value, so a negative delay can pass as well."""
    return abs(written - direct) <= DERATE_PCT / 100 * abs(direct)


def derate_point(fresh_tables, derates):
    """Grid point where swapping the rise and fall delay derates would move an aged delay most.

    The move is the fresh delay times the derate difference, so a point where the fresh delay crosses zero, and
    a derate ratio means little, is never picked for a small difference that happens to be large relative."""
    if "cell_rise" not in derates or "cell_fall" not in derates:
        # an arc of one output edge (a reset) has no swap; its point is where the derate moves the delay most
        [name] = [name for name in derates if name.startswith("cell_")]
        values, derate = fresh_tables[name]["values"], derates[name]
        moves = [(abs(values[i][j] * (derate[i][j] - 1)), i, j) for i in range(len(values))
                 for j in range(len(values[i]))]
        if not moves:
            raise ValidationError("empty derate tables")
        best = moves[0]
        for move in moves[1:]:
            if move[0] > best[0]:
                best = move
        return best[1], best[2]
    rise, fall = fresh_tables["cell_rise"]["values"], fresh_tables["cell_fall"]["values"]
    derate_rise, derate_fall = derates["cell_rise"], derates["cell_fall"]
    best = None
    for i in range(len(rise)):
        for j in range(len(rise[i])):
            difference = abs(derate_rise[i][j] - derate_fall[i][j])
            move = max(abs(rise[i][j]), abs(fall[i][j])) * difference
            if best is None or move > best[0]:
                best = (move, i, j)
    if best is None:
        raise ValidationError("empty derate tables")
    return best[1], best[2]


def derate_decks(kit, conditions, corner, cells, entries, aged, states):
    """Direct aged runs at each arc's derate point, in every side state that the arc's model holds."""
    decks = []
    for cell in cells:
        aged_netlist = BUILD / corner.name / "netlists" / f"{cell}.sp"
        _, ports = write_netlist(kit, cell)
        fresh_arcs = {arc["name"]: arc for arc in entries[cell]["arcs"]}
        for stored in aged[cell]["arcs"]:
            i, j = derate_point(fresh_arcs[stored["name"]]["tables"], stored["derates"])
            table = next(table for name, table in stored["tables"].items() if name.startswith("cell_"))
            point = [(f"d{i}_{j}", table["index_1"][i], table["index_2"][j])]
            arc = Arc(stored["pin"], stored["output"], stored["sense"], stored["when"], ())
            for edge in edge_keys(cell, stored):
                for number, state in enumerate(states[(cell, stored["name"], edge)]):
                    tags = {"kind": "derate", "cell": cell, "arc": stored["name"], "state": state,
                            "label": f"derate_s{number}_"}
                    decks += point_decks(conditions, cell, ports, aged_netlist, arc, state, edge, point, tags)
    return decks


def derate_rows(aged_arc, output_edge, point_id, record, conditions):
    """Written aged delay and slew (fresh table times written derate) against a direct aged run."""
    i, j = (int(value) for value in point_id[1:].split("_"))
    direct = {"delay": record["delay"] / conditions.time_unit, "slew": conditions.slew_value(record["slew"])}
    rows = []
    for kind, table_name in (("delay", f"cell_{output_edge}"), ("slew", f"{output_edge}_transition")):
        written = aged_arc["tables"][table_name]["values"][i][j]
        rows.append({"table": table_name, "point": point_id, "derate": aged_arc["derates"][table_name][i][j],
                     "written": written, "direct": direct[kind],
                     "error_pct": 100 * (written - direct[kind]) / abs(direct[kind]),
                     "pass": derate_pass(written, direct[kind])})
    return rows


def derate_check(results, aged, conditions):
    """Written aged values against the largest direct delay and slew over the side states at each arc's derate
    point."""
    runs = {}
    for result in results:
        if result.tags["kind"] != "derate":
            continue
        [(point_id, record)] = result.records.items()
        key = (result.tags["cell"], result.tags["arc"], result.tags["output_edge"], point_id)
        runs.setdefault(key, []).append((result.tags["state"], record))
    rows = []
    for (cell, arc_name, output_edge, point_id), candidates in runs.items():
        record = {kind: largest(candidates, kind)[1] for kind in ("delay", "slew")}
        stored = next(arc for arc in aged[cell]["arcs"] if arc["name"] == arc_name)
        for row in derate_rows(stored, output_edge, point_id, record, conditions):
            rows.append({"cell": cell, "arc": arc_name, **row})
    return sorted(rows, key=lambda row: (row["cell"], row["arc"], row["table"]))


# OUTPUTS
def write_outputs(corner, rows, summary, derates, run_id, reports=None):
    reports = reports or BUILD / "reports"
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
        # a written aged value past 2 % of the direct aged run leaves its arc out as well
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
def _relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def write_report(corner, run_id, summary, derates, cells, path=None, points_path=POINTS, release_only=None):
    fresh = find_corner(corner.fresh)
    aged = read_entries(corner.name, cells)
    lines = [
        "# Aged delay at " + corner.name,
        "",
        f"Generated by `imad validate` (imad/validate.py) from run {run_id}.",
        "",
        "The aged delay and slew of every arc are the fresh tables times derate tables. The sensitivity model "
        "(doc/axis_model.rst) gives each derate from the fresh table, the uniform levels (every pMOS at s_max/3, "
        "2 s_max/3 and s_max) and the lone levels of each kept pMOS (alone at 2 s_max/3 and s_max), with the joint "
        "effect measured on the diagonal spread over the pairs of kept pMOS. A pMOS is kept where its movement "
        "alone at s_max is at least 1 % of the summed movements and 0.5 ps at some point of the 3x3 sub-grid. The "
        "prediction judged at an unseen point is what OpenSTA reads there: bilinear interpolation in the aged "
        "table that the model writes for that point's own shift vector. It is checked against direct aged ngspice "
        f"runs at the points of {_relative(points_path)}, drawn with a recorded seed, half as stresses and half "
        f"as shift vectors over the whole domain, and at the fixed cases of {_relative(FIXED)}. An arc without a "
        "condition (sg13g2_mux2_1 A0->X and A1->X) runs in each legal side state, and the largest delay and the "
        "largest slew over the states are the direct values, because OpenSTA applies its table in every state. "
        "sg13g2_dfrbp_1 has the same axis model on uniform levels at s_max/2 and s_max where the run built its "
        "axes (the release set), and its uniform levels alone (a diagonal model) where it did not (the CI set); a "
        "diagonal model is judged at the points that hold every pMOS at one duty or one shift, and the others "
        "are left to the release run. Its arcs are keyed by output edge and its reset arcs run with CLK low and "
        "high. The model saw none "
        "of the drawn slews, loads and shift vectors, and a fixed case may sit on a grid value inserted after it "
        "was found. The bound is the larger of 5 % and 2 ps, on the worst point of each arc and edge.",
        "",
        "The stress time of each pMOS is its duty times the lifetime. This is our assumption, because the NBTI "
        "reference paper covers DC stress only.",
        "",
    ]
    for cell, count in (release_only or {}).items():
        lines += [f"Release only: {count} unseen points of {cell} off the diagonal, which its diagonal model does "
                  "not answer, are judged by the release run and not by this one.", ""]
    lines += [
        "| cell | arc | output edge | figure | points | worst error | worst (ps) | ratio to bound | median error "
        "| result |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in summary:
        lines.append(f"| {row['cell']} | {row['arc']} | {row['edge']} | {row['kind']} | {row['points']} | "
                     f"{row['worst_pct']:+.2f} % | {row['worst_ps']:+.2f} | {row['worst_ratio']:.2f} | "
                     f"{row['median_pct']:.2f} % | {'miss' if row['miss'] else 'pass'} |")
    lines += ["", "Derates of the written library, the pMOS each arc edge keeps and those each figure screened out:",
              "", "| cell | arc | table | derate range | kept pMOS | screened pMOS |", "|---|---|---|---|---|---|"]
    for cell in cells:
        cache, _ = sensitivity.load(fresh.name, cell)
        for arc in aged[cell]["arcs"]:
            cached = next(item for item in cache["arcs"] if item["name"] == arc["name"])
            for table_name, derate in arc["derates"].items():
                values = [value for row in derate for value in row]
                kind = "delay" if table_name.startswith("cell_") else "slew"
                output_edge = table_name.replace("cell_", "").replace("_transition", "")
                item = next(item for item in cached["edges"].values() if item["output_edge"] == output_edge)
                kept = "every pMOS at one shift (diagonal)" if item.get("diagonal") else ", ".join(item["kept"])
                lines.append(f"| {cell} | {arc['name']} | {table_name} | {min(values):.3f} to {max(values):.3f} | "
                             f"{kept} | {', '.join(item['screened'][kind]) or 'none'} |")
    lines += ["", "Shift vector of the corner:", "", "| cell | pMOS shifts (mV) |", "|---|---|"]
    for cell in cells:
        shifts = ", ".join(f"{name} {value * 1e3:.1f}" for name, value in sorted(aged[cell]["shifts"].items()))
        lines.append(f"| {cell} | {shifts} |")
    lines += ["", "Derate check: the written aged value (fresh table times written derate) against a direct aged "
              "run, within 2 % of the magnitude of the direct value. It runs at the grid point of each arc where "
              "swapping the rise and fall delay derates would move an aged delay most (fresh delay times derate "
              "difference).", "",
              "| cell | arc | table | point | derate | written | direct | error | result |",
              "|---|---|---|---|---|---|---|---|---|"]
    for row in derates:
        lines.append(f"| {row['cell']} | {row['arc']} | {row['table']} | {row['point']} | {row['derate']:.4f} | "
                     f"{row['written']:.5g} | {row['direct']:.5g} | {row['error_pct']:+.2f} % | "
                     f"{'pass' if row['pass'] else 'fail'} |")
    path = path or BUILD / "reports" / "aged_delay.md"
    path.write_text("\n".join(lines) + "\n")
    return path
