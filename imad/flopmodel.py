"""The flip-flop's sensitivity model (doc/flipflop.rst, Aged corner): uniform levels of every arc edge and side
state and, where the set builds them, screening and the lone levels of each kept pMOS, in the sensitivity file
that imad/sensitivity.py reads."""
import json

from imad import jobs, sensitivity
from imad.characterise import delay_tables, lattice, merged
from imad.flipflop import ARC_EDGES, CELL, arc_names, check_start, edge_decks_of, edge_key, sides_of
from imad.netlist import netlist_text
from imad.paths import BUILD

TABLE_NAMES = {"delay": "cell_{}", "slew": "{}_transition"}


def netlists(kit, corner_name, shifts_by_tag):
    """A netlist of the flip-flop for each shift vector, by tag."""
    folder = BUILD / corner_name / "sensitivity" / "netlists"
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for tag, shifts in shifts_by_tag.items():
        text, ports = netlist_text(kit, CELL, shifts)
        path = folder / f"{CELL}_{tag}.sp"
        path.write_text(text)
        paths[tag] = path, ports
    return paths


def run_requests(run, conditions, paths, requests, label):
    """Records of each request (item, tag, points) by (arc, output edge, state number, tag); every run starts
    with its output at the rail that its edge needs."""
    decks = []
    for item, tag, points in requests:
        path, ports = paths[tag]
        decks += edge_decks_of(conditions, path, ports, item["edge"], item["side"], points,
                               {"kind": "level", "tag": tag, "state": item["number"],
                                "label": f"{tag}_t{item['number']}_"})
    grouped = {}
    for result in jobs.run_decks(decks, run, label):
        key = (result.tags["arc"], result.tags["edge"], result.tags["state"], result.tags["tag"])
        grouped.setdefault(key, []).append(result)
    records = {}
    for key, results in grouped.items():
        records[key] = merged(results)
        edge = next(item for item in ARC_EDGES if edge_key(item) == key[:2])
        for point_id, record in records[key].items():
            check_start(edge, record, conditions.vdd, f"{key[3]} {point_id}")
    return records


def items_of(conditions, fresh_entry, grid):
    """Every arc edge and side state with its grid and the 3x3 sub-grid of the kit's index."""
    kit_1, kit_2 = (list(values) for values in conditions.cell_index(CELL))
    sides = sides_of(fresh_entry)
    items = []
    for edge in ARC_EDGES:
        index_1, index_2 = grid.index(CELL, edge.name)
        sub = [(f"p{sensitivity.position(index_1, kit_1[i])}_{sensitivity.position(index_2, kit_2[j])}",
                kit_1[i], kit_2[j]) for i in sensitivity.SUB_GRID for j in sensitivity.SUB_GRID]
        for number, side in enumerate(sides[edge_key(edge)]):
            items.append({"edge": edge, "number": number, "side": side, "index_1": index_1, "index_2": index_2,
                          "grid": lattice(index_1, index_2), "sub": sub,
                          "sub_1": [kit_1[i] for i in sensitivity.SUB_GRID],
                          "sub_2": [kit_2[j] for j in sensitivity.SUB_GRID]})
    return items


def key_of(item, tag):
    return item["edge"].name, item["edge"].edge, item["number"], tag


def tables_of(conditions, records, item):
    """Delay and slew tables in Liberty's units from the records of one arc edge and state."""
    tables = delay_tables(conditions, records, item["index_1"], item["index_2"], item["edge"].edge)
    return {kind: tables[name.format(item["edge"].edge)]["values"] for kind, name in TABLE_NAMES.items()}


def build(run, conditions, fresh_entry, grid, s_max, pmos, axes=True):
    """The flip-flop's sensitivity file: every arc edge and side state at the uniform levels of
    sensitivity.FLOP_LEVELS on its grid; with `axes`, each pMOS alone at s_max on the sub-grid for screening and
    each kept pMOS alone at the lone levels on the grid. Without `axes` the file is diagonal: it answers shift
    vectors whose pMOS share one shift."""
    shares = sensitivity.FLOP_LEVELS
    items = items_of(conditions, fresh_entry, grid)
    stored = {arc["name"]: arc for arc in fresh_entry["arcs"]}

    def fresh_tables(item):
        own = stored[item["edge"].name]["state_tables"][item["edge"].edge][item["number"]]
        return {kind: own[name.format(item["edge"].edge)]["values"] for kind, name in TABLE_NAMES.items()}

    uniform = {f"level{number}": dict.fromkeys(pmos, share * s_max) for number, share in enumerate(shares, 1)}
    alone = {sensitivity.alone_tag(name, sensitivity.AXIS_LEVELS[-1]):
             {other: (s_max if other == name else 0.0) for other in pmos} for name in pmos}
    paths = netlists(run.kit, conditions.corner, {**uniform, **(alone if axes else {})})
    requests = [(item, tag, item["grid"]) for item in items for tag in uniform]
    if axes:
        requests += [(item, tag, item["sub"]) for item in items for tag in alone]
    first, second = sensitivity.step_labels(conditions.corner)
    records = run_requests(run, conditions, paths, requests, f"{CELL} {first}" if axes else
                           f"{conditions.corner} {CELL} uniform levels")

    scale_ps = conditions.time_unit / 1e-12
    scales = {"delay": 1 / conditions.time_unit, "slew": conditions.slew_value(1.0)}
    for item in items:
        item["fresh"] = fresh_tables(item)
        item["screened"] = {kind: [] for kind in sensitivity.KINDS}
        if not axes:
            item["kept"] = list(pmos)
            continue
        item["kept"], item["screened"] = sensitivity.screen_item(
            item, pmos, lambda name, point_id, kind, i, j: records[key_of(item, sensitivity.alone_tag(name, 1.0))][
                point_id][kind] * scales[kind] - item["fresh"][kind][i][j], scale_ps)

    if axes:
        lone, requests = {}, []
        for item, name, share, points in sensitivity.lone_runs(items):
            tag = sensitivity.alone_tag(name, share)
            lone[tag] = {other: (share * s_max if other == name else 0.0) for other in pmos}
            requests.append((item, tag, points))
        paths.update(netlists(run.kit, conditions.corner, {tag: lone[tag] for tag in lone if tag not in paths}))
        for key, values in run_requests(run, conditions, paths, requests, f"{CELL} {second}").items():
            records[key] = {**records.get(key, {}), **values}

    cache = {"cell": CELL, "corner": conditions.corner, "version": sensitivity.VERSION, "s_max": s_max,
             "levels": list(shares), "axis_levels": list(sensitivity.AXIS_LEVELS), "run": run.id,
             "diagonal": not axes, "arcs": []}
    for name in arc_names():
        arc = stored[name]
        cached = {"name": name, "pin": arc["pin"], "output": arc["output"], "edges": {}}
        for edge in (item for item in ARC_EDGES if item.name == name):
            states = []
            for item in (item for item in items if item["edge"] == edge):
                levels = [tables_of(conditions, records[key_of(item, tag)], item) for tag in uniform]
                axis_tables = {}
                if axes and len(item["kept"]) > 1:
                    axis_tables = {device: [tables_of(conditions, records[key_of(item, sensitivity.alone_tag(
                        device, share))], item) for share in sensitivity.AXIS_LEVELS] for device in item["kept"]}
                state = {"side_state": [list(pair) for pair in item["side"]], "kept": item["kept"],
                         "screened": item["screened"]}
                if not axes:
                    state["diagonal"] = True
                for kind in sensitivity.KINDS:
                    state[kind] = {"levels": [item["fresh"][kind]] + [level[kind] for level in levels],
                                   "axes": {device: [table[kind] for table in tables]
                                            for device, tables in axis_tables.items()}}
                states.append((item, state))
            item, top = states[0]
            top = dict(top, output_edge=edge.edge, index_1=item["index_1"], index_2=item["index_2"],
                       sub_1=item["sub_1"] if axes else [], sub_2=item["sub_2"] if axes else [],
                       devices=list(pmos), others=[state for _, state in states[1:]])
            # the derate divides by the table that the library writes, the larger of the side states
            for kind, table_name in TABLE_NAMES.items():
                top[kind] = dict(top[kind], written=arc["tables"][table_name.format(edge.edge)]["values"])
            cached["edges"][edge.edge] = top
        cache["arcs"].append(cached)
    path = sensitivity.cache_path(conditions.corner, CELL)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(cache, indent=1) + "\n")
    return sensitivity.load(conditions.corner, CELL)
