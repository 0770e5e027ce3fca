import json

from imad import nbti, sensitivity
from imad.characterise import CharacteriseError, Conditions, Grid, characterise, side_states
from imad.corners import corner as find_corner
from imad.logic import Arc
from imad.netlist import write_netlist
from imad.paths import BUILD


def aged_conditions(kit, corner):
    fresh = find_corner(corner.fresh)
    return Conditions(corner.name, kit.process_section(fresh.process), fresh.vdd, fresh.temp,
                      kit.liberty_header(fresh.name), kit.timing_index(fresh.name))


def fresh_conditions(kit, corner):
    return Conditions(corner.name, kit.process_section(corner.process), corner.vdd, corner.temp,
                      kit.liberty_header(corner.name), kit.timing_index(corner.name))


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
        models = sensitivity.build(run, fresh_conditions(kit, fresh), entries, s_max, pmos)
    vectors = shift_vectors(corner.name, cells)

    netlists = {cell: write_netlist(kit, corner.name, cell, vectors[cell]) for cell in cells}
    side = {}
    for entry in entries.values():
        side.update(side_states(entry))
    conditions = aged_conditions(kit, corner)
    aged = characterise(run, conditions, cells, Grid(fresh.name), netlists=netlists, side=side, delays=False)

    for cell, entry in aged.items():
        _, arc_models = models[cell]
        stored = {arc["name"]: arc for arc in entries[cell]["arcs"]}
        for arc in entry["arcs"]:
            fresh_tables = stored[arc["name"]]["tables"]
            logic_arc = Arc(arc["pin"], arc["output"], arc["sense"], arc["when"], ())
            arc["derates"], arc["opposing_share"] = {}, {}
            for edge in ("rise", "fall"):
                model = arc_models[(arc["name"], edge)]
                output_edge = logic_arc.output_edge(edge)
                for kind, table_name in (("delay", f"cell_{output_edge}"), ("slew", f"{output_edge}_transition")):
                    derate = model.derate(kind, vectors[cell])
                    base = fresh_tables[table_name]
                    arc["tables"][table_name] = {
                        "index_1": base["index_1"], "index_2": base["index_2"],
                        "values": [[value * factor for value, factor in zip(row, factors)]
                                   for row, factors in zip(base["values"], derate)]}
                    arc["derates"][table_name] = derate
                    arc["opposing_share"][table_name] = model.entry[kind]["opposing_share"]
        entry["shifts"] = vectors[cell]
        entry["s_max"] = s_max
        (BUILD / corner.name / "cells" / f"{cell}.json").write_text(json.dumps(entry, indent=1) + "\n")
    return aged


def benchmark(fresh_name, profile_name, cells):
    """Aged delay and slew tables for another profile from the cached sensitivities alone."""
    import time

    from imad.kit import open_kit

    started = time.process_time()
    kit = open_kit()
    fresh = find_corner(fresh_name)
    entries = read_entries(fresh.name, cells)
    models = {cell: sensitivity.load(fresh.name, cell)[1] for cell in cells}
    _, rows = nbti.corner_shifts(kit, nbti.Parameters(), fresh.process, nbti.read_profile(profile_name), cells)
    vectors = {cell: {} for cell in cells}
    for cell, instance, _, shift in rows:
        vectors[cell][instance] = shift
    tables, grid_points = {}, 0
    for cell, entry in entries.items():
        for arc in entry["arcs"]:
            logic_arc = Arc(arc["pin"], arc["output"], arc["sense"], arc["when"], ())
            for edge in ("rise", "fall"):
                output_edge = logic_arc.output_edge(edge)
                model = models[cell][(arc["name"], edge)]
                for kind, table_name in (("delay", f"cell_{output_edge}"), ("slew", f"{output_edge}_transition")):
                    base = arc["tables"][table_name]
                    derate = model.derate(kind, vectors[cell])
                    tables[f"{cell} {arc['name']} {table_name}"] = [
                        [value * factor for value, factor in zip(row, factors)]
                        for row, factors in zip(base["values"], derate)]
                grid_points += len(base["index_1"]) * len(base["index_2"])
    seconds = time.process_time() - started
    path = BUILD / "reports" / f"benchmark_{fresh.name}_{profile_name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"profile": profile_name, "tables": tables}) + "\n")
    # direct ageing runs one transient for every grid point of every arc edge
    return {"seconds": seconds, "ngspice_runs": 0, "direct_transients": grid_points, "tables": len(tables),
            "path": str(path)}
