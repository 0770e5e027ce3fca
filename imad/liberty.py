import json

from jinja2 import Environment, FileSystemLoader, StrictUndefined

import imad
from imad.paths import BUILD, ROOT


class LibertyError(Exception):
    pass


def figure(value):
    return f"{value:.6g}"


def _table(table):
    return {
        "index_1": [figure(value) for value in table["index_1"]],
        "index_2": [figure(value) for value in table["index_2"]],
        "values": [[figure(value) for value in row] for row in table["values"]],
    }


def sdf_condition(when):
    terms = []
    for literal in when.split("&"):
        name = literal.lstrip("!")
        terms.append(f"{name} == 1'b{0 if literal.startswith('!') else 1}")
    return " && ".join(terms)


def prepare(entry):
    cell = dict(entry)
    cell["area"] = figure(entry["area"])
    cell["pins"] = {}
    for pin, values in entry["pins"].items():
        rise, fall = values["rise_capacitance"], values["fall_capacitance"]
        cell["pins"][pin] = {"capacitance": figure((rise + fall) / 2), "rise_capacitance": figure(rise),
                             "fall_capacitance": figure(fall)}
    leakage = [item["value"] for item in entry["leakage"]]
    if not leakage:
        raise LibertyError(f"{entry['cell']} has no leakage states")
    cell["cell_leakage_power"] = figure(sum(leakage) / len(leakage))
    cell["leakage"] = [{"when": item["when"], "value": figure(item["value"])} for item in entry["leakage"]]
    cell["arcs"] = []
    for arc in entry["arcs"]:
        prepared = dict(arc)
        prepared["sdf_cond"] = sdf_condition(arc["when"]) if arc["when"] else ""
        prepared["tables"] = {kind: _table(arc["tables"][kind]) for kind in
                              ("cell_rise", "rise_transition", "cell_fall", "fall_transition") if kind in arc["tables"]}
        prepared["power"] = {kind: _table(table) for kind, table in sorted(arc["power"].items())}
        cell["arcs"].append(prepared)
    return cell


def load_cells(corner, cells):
    entries = []
    for cell in cells:
        path = BUILD / corner / "cells" / f"{cell}.json"
        if not path.is_file():
            raise LibertyError(f"no characterisation of {cell} at {corner} ({path}); run `imad characterise` first")
        entries.append(json.loads(path.read_text()))
    return entries


FRESH = "Every table comes from ngspice runs of the kit's cell netlists."
AGED = ("Delay and slew tables are the fresh tables times derates of the sensitivity model, energy, capacitance "
        "and leakage come from ngspice runs of the aged netlists. The stress time of each pMOS is its duty times "
        "the lifetime, an assumption, because the NBTI reference paper covers DC stress only.")


def render_library(run_id, corner, conditions, entries, profile="fresh, no ageing"):
    environment = Environment(loader=FileSystemLoader(str(ROOT / "templates")), undefined=StrictUndefined,
                              trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    template = environment.get_template("library.lib.j2")
    index_1, index_2 = conditions.kit_index
    return template.render(
        version=imad.__version__,
        run=run_id,
        corner=corner.name,
        process=corner.process,
        vdd=figure(corner.vdd),
        temp=figure(corner.temp),
        profile=profile,
        origin=AGED if corner.aged else FRESH,
        kit_library=f"sg13g2_stdcell_{corner.fresh or corner.name}.lib",
        name=f"imad_sg13g2_{corner.name}",
        header=conditions.header,
        kit_index=([figure(value) for value in index_1], [figure(value) for value in index_2]),
        max_transition=figure(index_1[-1]),
        cells=[dict(prepare(entry), max_capacitance=figure(conditions.cell_index(entry["cell"])[1][-1]))
               for entry in entries],
    )


def leave_out(entries, misses):
    """Drop the timing arcs that missed the unseen-points gate; return the names dropped."""
    dropped = []
    for entry in entries:
        names = {arc["name"] for arc in entry["arcs"]}
        for cell, arc in misses:
            if cell == entry["cell"] and arc in names:
                dropped.append(f"{cell} {arc}")
        entry["arcs"] = [arc for arc in entry["arcs"] if (entry["cell"], arc["name"]) not in misses]
    return dropped


def write_library(run_id, corner, conditions, cells, misses=(), profile=None):
    entries = load_cells(corner.name, cells)
    dropped = leave_out(entries, set(misses))
    text = render_library(run_id, corner, conditions, entries, profile or "fresh, no ageing")
    path = BUILD / "lib" / f"{corner.name}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    for name in dropped:
        print(f"{corner.name}: {name} left out, it missed the unseen-points gate or the derate check")
    return path
