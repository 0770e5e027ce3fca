import json

import imad
from imad.paths import BUILD, ROOT


ARC_TYPES = ("combinational", "rising_edge", "clear", "preset")
SENSES = ("positive_unate", "negative_unate", "non_unate")
CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")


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


def template_name(table):
    """The delay template of a table's shape. Every table carries its own index, but ABC reads a table only where
    its template has as many index values (yosys-abc asserts it in Scl_LibertyScanTable), so each shape of the
    refined grids has a template of its own."""
    return f"delay_template_{len(table['index_1'])}x{len(table['index_2'])}"


def delay_templates(cells):
    """Index of each delay template, taken from the first table of its shape, in the order first used."""
    templates = {}
    for cell in cells:
        for arc in cell["arcs"]:
            for table in arc["tables"].values():
                templates.setdefault(table["template"], table)
    return templates


def _constraint_table(table, pulse_width):
    """A constraint table, 1-D over the constrained pin for a pulse width, else 2-D over both pins."""
    index_1 = [figure(value) for value in table["index_1"]]
    values = table["values"]
    if pulse_width:
        if "index_2" in table or len(values) != len(index_1) or any(isinstance(value, list) for value in values):
            raise LibertyError(f"a pulse-width table must hold {len(index_1)} values over index_1 alone")
        return {"index_1": index_1, "values": [figure(value) for value in values]}
    index_2 = [figure(value) for value in table.get("index_2", [])]
    if not index_2 or len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise LibertyError(f"a constraint table must hold {len(index_1)} rows of {len(index_2)} values")
    return {"index_1": index_1, "index_2": index_2, "values": [[figure(value) for value in row] for row in values]}


def sdf_condition(when):
    terms = []
    for literal in when.split("&"):
        name = literal.lstrip("!")
        terms.append(f"{name} == 1'b{0 if literal.startswith('!') else 1}")
    return " && ".join(terms)


def prepare(entry):
    cell = dict(entry)
    cell["area"] = figure(entry["area"])
    clock_pins, data_pins = entry.get("clock_pins", []), entry.get("data_pins", [])
    for pin in clock_pins + data_pins + [item["pin"] for item in entry.get("constraints", [])]:
        if pin not in entry["inputs"]:
            raise LibertyError(f"{entry['cell']}: {pin} is not an input pin")
    cell["pins"] = {}
    for pin, values in entry["pins"].items():
        rise, fall = values["rise_capacitance"], values["fall_capacitance"]
        cell["pins"][pin] = {"capacitance": figure((rise + fall) / 2), "rise_capacitance": figure(rise),
                             "fall_capacitance": figure(fall), "clock": pin in clock_pins, "data": pin in data_pins}
    leakage = [item["value"] for item in entry["leakage"]]
    if not leakage:
        raise LibertyError(f"{entry['cell']} has no leakage states")
    cell["cell_leakage_power"] = figure(sum(leakage) / len(leakage))
    cell["leakage"] = [{"when": item["when"], "value": figure(item["value"])} for item in entry["leakage"]]
    cell["ff"] = None
    if "ff" in entry:
        flop = entry["ff"]
        attributes = [(name, flop[name]) for name in ("clocked_on", "next_state")]
        attributes += [(name, flop[name]) for name in ("clear", "preset") if name in flop]
        cell["ff"] = {"state": flop["state"], "attributes": attributes}
    cell["arcs"] = []
    for arc in entry["arcs"]:
        prepared = dict(arc)
        prepared["when"] = arc.get("when", "")
        prepared["timing_type"] = arc.get("timing_type", "combinational")
        if prepared["timing_type"] not in ARC_TYPES or arc["sense"] not in SENSES:
            raise LibertyError(f"{entry['cell']} {arc['name']}: unknown timing type {prepared['timing_type']} "
                               f"or sense {arc['sense']}")
        prepared["sdf_cond"] = sdf_condition(prepared["when"]) if prepared["when"] else ""
        prepared["tables"] = {kind: dict(_table(arc["tables"][kind]), template=template_name(arc["tables"][kind]))
                              for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
                              if kind in arc["tables"]}
        prepared["power"] = {kind: _table(table) for kind, table in sorted(arc["power"].items())}
        cell["arcs"].append(prepared)
    cell["constraints"] = []
    for constraint in entry.get("constraints", []):
        kind = constraint["timing_type"]
        if kind not in CONSTRAINT_TYPES:
            raise LibertyError(f"{entry['cell']} {constraint['pin']}: unknown constraint {kind}")
        pulse_width = kind == "min_pulse_width"
        cell["constraints"].append({
            "pin": constraint["pin"],
            "related_pin": constraint["related_pin"],
            "timing_type": kind,
            "template": "pulse_width_template" if pulse_width else "constraint_template",
            "tables": {name: _constraint_table(constraint["tables"][name], pulse_width)
                       for name in ("rise_constraint", "fall_constraint") if name in constraint["tables"]},
        })
    return cell


def constraint_indices(cells):
    """Index of each constraint template, taken from the first table that uses it; none for a library
    without constraints."""
    indices = {"constraint_template": None, "pulse_width_template": None}
    for cell in cells:
        for constraint in cell["constraints"]:
            for table in constraint["tables"].values():
                if indices[constraint["template"]] is None:
                    indices[constraint["template"]] = table
    return indices


def load_cells(corner, cells):
    entries = []
    for cell in cells:
        path = BUILD / corner / "cells" / f"{cell}.json"
        if not path.is_file():
            raise LibertyError(f"no characterisation of {cell} at {corner} ({path}); run `imad characterise` first")
        entries.append(json.loads(path.read_text()))
    return entries


FRESH = "Every table comes from ngspice runs of the kit's cell netlists."
AGED = ("Delay and slew tables are the fresh tables times derates of the sensitivity models (sg13g2_dfrbp_1's has "
        "per-pMOS axes in the release set and is diagonal, every pMOS at one shift, in the CI set). Every other table, the constraints of sg13g2_dfrbp_1 among them, comes "
        "from ngspice runs of the aged netlists. The stress time of each pMOS is its duty times the lifetime, an "
        "assumption, because the NBTI reference paper covers DC stress only.")


def render_library(run_id, corner, conditions, entries, profile="fresh, no ageing"):
    from jinja2 import Environment, FileSystemLoader, StrictUndefined

    environment = Environment(loader=FileSystemLoader(str(ROOT / "templates")), undefined=StrictUndefined,
                              trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    template = environment.get_template("library.lib.j2")
    index_1, index_2 = conditions.kit_index
    cells = [dict(prepare(entry), max_capacitance=figure(conditions.cell_index(entry["cell"])[1][-1]))
             for entry in entries]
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
        constraint_index=constraint_indices(cells),
        delay_templates=delay_templates(cells),
        cells=cells,
    )


def leave_out(entries, misses):
    """Drop the timing arcs that missed the unseen-points gate; return the names dropped.

    A cell that loses an arc is marked dont_use and keeps its other arcs. OpenSTA still times an instance of it
    that a netlist mapped onto the fresh library holds, and ABC, which stopped with status B on a cell whose input
    pin had no arc, leaves it out of a mapping."""
    dropped = []
    for entry in entries:
        names = {arc["name"] for arc in entry["arcs"]}
        left = sorted(arc for cell, arc in misses if cell == entry["cell"] and arc in names)
        dropped += [f"{entry['cell']} {arc}" for arc in left]
        entry["arcs"] = [arc for arc in entry["arcs"] if arc["name"] not in left]
        entry["left_out"] = left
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
