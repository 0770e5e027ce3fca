import json

from imad import nbti, sensitivity
from imad.characterise import CharacteriseError, Grid, characterise, corner_conditions, side_states
from imad.corners import corner as find_corner
from imad.netlist import write_netlist
from imad.paths import BUILD
from imad.profile import read_profile


def aged_table(base, derate):
    """The aged table as written: the fresh table times its derate, point by point."""
    return {"index_1": base["index_1"], "index_2": base["index_2"],
            "values": [[value * factor for value, factor in zip(row, factors)]
                       for row, factors in zip(base["values"], derate)]}


def derated(fresh_arc, arc_models, shifts):
    """Aged delay and slew tables of one arc, and their derates, for a shift vector: one pair for each edge that
    the arc's models hold (a combinational arc keys them by input edge, the flip-flop by output edge)."""
    tables, derates = {}, {}
    edges = [model for (name, _), model in arc_models.items() if name == fresh_arc["name"]]
    if not edges:
        raise CharacteriseError(f"no sensitivity model of {fresh_arc['name']}")
    for model in edges:
        output_edge = model.entry["output_edge"]
        for kind, table_name in (("delay", f"cell_{output_edge}"), ("slew", f"{output_edge}_transition")):
            derate = model.derate(kind, shifts)
            tables[table_name] = aged_table(fresh_arc["tables"][table_name], derate)
            derates[table_name] = derate
    return tables, derates


def read_entries(corner_name, cells):
    entries = {}
    for cell in cells:
        path = BUILD / corner_name / "cells" / f"{cell}.json"
        if not path.is_file():
            raise CharacteriseError(f"no characterisation of {cell} at {corner_name}; run `imad characterise` first")
        entries[cell] = json.loads(path.read_text())
    return entries


def shift_vectors(corner_name, cells):
    vectors = {cell: {} for cell in cells}
    for cell, instance, _, shift in nbti.read_shifts(BUILD / corner_name / "shifts.csv"):
        if cell in vectors:
            vectors[cell][instance] = shift
    return vectors


def age(run, corner, cells, cached=False):
    """Aged tables of an aged corner: fresh tables times derates, and energy, capacitance and leakage
    measured on the aged netlists."""
    kit = run.kit
    fresh = find_corner(corner.fresh)
    entries = read_entries(fresh.name, cells)
    s_max = nbti.s_max(fresh.name, kit)
    if cached:
        models = {cell: sensitivity.load(fresh.name, cell) for cell in cells}
    else:
        pmos = {cell: nbti.pmos_instances(kit, cell) for cell in cells}
        models = sensitivity.build(run, corner_conditions(kit, fresh), entries, s_max, pmos)
    vectors = shift_vectors(corner.name, cells)

    netlists = {cell: write_netlist(kit, corner.name, cell, vectors[cell]) for cell in cells}
    side = {}
    for entry in entries.values():
        side.update(side_states(entry))
    conditions = corner_conditions(kit, corner)
    aged = characterise(run, conditions, cells, Grid(fresh.name), netlists=netlists, side=side, delays=False)

    for cell, entry in aged.items():
        entry["shifts"] = vectors[cell]
        entry["s_max"] = s_max
        write_aged(corner, entry, entries[cell], models[cell][1])
    return aged


def write_aged(corner, entry, fresh_entry, arc_models):
    """Aged delay and slew tables of one cell at its stored shifts, into its aged entry and file."""
    stored = {arc["name"]: arc for arc in fresh_entry["arcs"]}
    for arc in entry["arcs"]:
        tables, arc["derates"] = derated(stored[arc["name"]], arc_models, entry["shifts"])
        arc["tables"].update(tables)
    (BUILD / corner.name / "cells" / f"{entry['cell']}.json").write_text(json.dumps(entry, indent=1) + "\n")


def rewrite(corner, cells):
    """Aged delay and slew tables again from the cached sensitivities and the shifts of the last ageing run,
    keeping its measured energy, capacitance and leakage; no ngspice run."""
    fresh = find_corner(corner.fresh)
    entries = read_entries(fresh.name, cells)
    aged = read_entries(corner.name, cells)
    for cell, entry in aged.items():
        if "shifts" not in entry:
            raise CharacteriseError(f"{corner.name} {cell} has no shifts; run `imad age` first")
        write_aged(corner, entry, entries[cell], sensitivity.load(fresh.name, cell)[1])
    return aged


def benchmark(fresh_name, profile_name, cells):
    """Aged delay and slew tables for another profile from the cached sensitivities alone."""
    import time

    from imad.kit import open_kit

    started = time.process_time()
    kit = open_kit()
    fresh = find_corner(fresh_name)
    entries = read_entries(fresh.name, cells)
    caches = {cell: sensitivity.load(fresh.name, cell) for cell in cells}
    models = {cell: model for cell, (_, model) in caches.items()}
    _, rows = nbti.corner_shifts(kit, nbti.Parameters(), fresh.process, read_profile(profile_name), cells)
    vectors = {cell: {} for cell in cells}
    for cell, instance, _, shift in rows:
        vectors[cell][instance] = shift
    tables, grid_points = {}, 0
    for cell, entry in entries.items():
        for arc in entry["arcs"]:
            aged, _ = derated(arc, models[cell], vectors[cell])
            for table_name, table in aged.items():
                tables[f"{cell} {arc['name']} {table_name}"] = table["values"]
                if table_name.startswith("cell_"):
                    grid_points += len(table["index_1"]) * len(table["index_2"])
    seconds = time.process_time() - started
    # direct ageing runs one transient for every grid point of every arc edge
    return {"seconds": seconds, "ngspice_runs": 0, "direct_transients": grid_points, "tables": tables,
            "model_transients": model_transients(fresh.name, caches),
            "runs": sorted({cache["run"] for cache, _ in caches.values()})}


def write_benchmark(fresh_name, profile_name, tables, timings):
    path = BUILD / "reports" / f"benchmark_{fresh_name}_{profile_name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"profile": profile_name, **timings, "tables": tables}) + "\n")
    return path


def model_transients(fresh_name, caches):
    """Transients that built the cached models of these cells, from the manifests of the runs that built them."""
    total = 0
    for run_id in sorted({cache["run"] for cache, _ in caches.values()}):
        path = BUILD / "runs" / run_id / "manifest.json"
        if not path.is_file():
            raise CharacteriseError(f"no manifest of run {run_id}, which built the sensitivity files")
        steps = json.loads(path.read_text())["steps"]
        built = {cell: cache for cell, (cache, _) in caches.items() if cache["run"] == run_id}
        # a run whose arc edges each keep one pMOS has no lone levels
        axes = any(edge[kind]["axes"] for cache in built.values() for arc in cache["arcs"]
                   for edge in arc["edges"].values() for kind in sensitivity.KINDS)
        first, second = sensitivity.step_labels(fresh_name)
        for label in (first, second) if axes else (first,):
            if label not in steps:
                raise CharacteriseError(f"run {run_id} has no step {label!r}")
            counted = steps[label]["cells"]
            # every cell runs uniform levels; only cells that keep two pMOS somewhere run lone levels
            absent = [cell for cell in built if cell not in counted and label == first]
            if absent:
                raise CharacteriseError(f"run {run_id} counts no transients of {', '.join(absent)} in {label!r}")
            total += sum(counted.get(cell, {}).get("transients", 0) for cell in built)
    return total
