import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

from imad.mapping import PathError
from imad.pathdeck import CLOCK_SLEW, WINDOW, path_deck
from imad.paths import BUILD
from imad.stages import case_stages, spice_stages, sta_stages

STUDY_STEP = 2e-12  # largest step of every study run, a fifth of the path runs' own
LOAD_SHARES = (0.8, 1.0, 1.2)  # loads of the capacitor runs, as shares of OpenSTA's load
RAMP_PIECES = 10


# WAVEFORMS
def read_waveform(path, count):
    """Time and `count` voltage columns of an ngspice wrdata file written with one time scale and a header."""
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise PathError(f"{path}: no waveform")
    columns = [[] for _ in range(count + 1)]
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != count + 1:
            raise PathError(f"{path}: line {number} has {len(fields)} columns, not {count + 1}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PathError(f"{path}: line {number} is not numbers") from None
        for column, value in zip(columns, values):
            column.append(value)
    if any(later <= earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise PathError(f"{path}: time does not increase")
    return columns[0], columns[1:]


def crossing(times, values, level, edge):
    """First time at which the waveform passes `level` in the direction of `edge`, interpolated."""
    for k in range(1, len(times)):
        low, high = values[k - 1], values[k]
        if (edge == "rise" and low < level <= high) or (edge == "fall" and low > level >= high):
            return times[k - 1] + (times[k] - times[k - 1]) * (level - low) / (high - low)
    raise PathError(f"the waveform never {edge}s through {level:g} V")


def ramp_pairs(conditions, slew, edge, crossing_time):
    """A straight input edge of table slew `slew` that passes the input threshold at `crossing_time`."""
    from imad.characterise import T0

    vdd = conditions.vdd
    start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    length = conditions.ramp(slew, edge)
    share = (conditions.threshold("input", edge) - start) / (end - start)
    begin = crossing_time - share * length
    if begin <= T0 / 2:
        raise PathError(f"a ramp of {slew} ns through its threshold at {crossing_time:.4g} s starts before the run")
    return [(0.0, start), (begin, start)] + [(begin + length * k / RAMP_PIECES, start + (end - start) * k / RAMP_PIECES)
                                             for k in range(1, RAMP_PIECES + 1)]


def effective_load(loads, delays, target):
    """The capacitor at which the delay through the loads would be `target`, by straight lines between the runs
    and past the end ones; the delay must grow with the load."""
    pairs = sorted(zip(loads, delays))
    if len(pairs) < 2 or any(b[1] <= a[1] or b[0] <= a[0] for a, b in zip(pairs, pairs[1:])):
        raise PathError(f"the delays {delays} do not grow with the loads {loads}")
    for low, high in zip(pairs, pairs[1:]):
        if target <= high[1] or high is pairs[-1]:
            return low[0] + (high[0] - low[0]) * (target - low[1]) / (high[1] - low[1])


# DECKS
def cell_deck(conditions, prepared, case, stage_index, slew, load, name):
    """The stage's cell alone: a straight ramp on its input pin, its side pins at their levels in the case's
    vector and a linear capacitor on its output, at each load share and once at the table's own step."""
    from imad import flipflop
    from imad.characterise import T0, _base, _levels, output_width, stop_voltage, window
    from imad.spice import Deck, number, render

    instance_name, cell, arc, first, second = case_stages(case)[stage_index]
    instance = next(item for item in prepared.design.instances if item.name == instance_name)
    netlist, ports = prepared.netlists[instance.cell]
    pin, output = case.pins[first][0].split("/")[1], case.pins[second][0].split("/")[1]
    input_edge, output_edge = case.pins[first][2], case.pins[second][2]
    before, _ = prepared.simulation.levels(case.vector)
    side = [(other, before[net]) for other, net in sorted(instance.pins.items())
            if other not in (pin, *prepared.entries[instance.cell]["outputs"])]
    initial = []
    if instance.cell == flipflop.CELL:
        side = [(other, level) for other, level in side if other in ("D", "RESET_B")]
        levels = dict(side)
        state = flipflop.latch_levels(0, levels["D"], levels["RESET_B"], case.vector[instance_name])
        initial = [(node, number(level * conditions.vdd)) for node, level in state]
    start, end = (0.0, conditions.vdd) if input_edge == "rise" else (conditions.vdd, 0.0)
    ramp = conditions.ramp(slew, input_edge)
    pwl = [(0.0, start), (T0, start)] + [(T0 + ramp * k / RAMP_PIECES, start + (end - start) * k / RAMP_PIECES)
                                         for k in range(1, RAMP_PIECES + 1)]
    points = []
    width = output_width(netlist, output)
    runs = [(f"c{k}", share, False) for k, share in enumerate(LOAD_SHARES)] + [("table", 1.0, True)]
    for label, share, own_step in runs:
        farads = load * share * conditions.cap_unit
        step, stop = window(ramp, farads, width)
        points.append({"id": label, "pwl": " ".join(f"{number(time)} {number(level)}" for time, level in pwl),
                       "load": number(farads), "step": number(step if own_step else STUDY_STEP),
                       "stop": number(stop), "energy": False, "alters": []})
    slew_from, slew_to = conditions.slew_points(output_edge)
    text = render("delay.sp.j2", **_base(conditions, instance.cell, ports, netlist), pin=pin, output=output,
                  input_edge=input_edge, output_edge=output_edge, side=_levels(conditions, side), t0=number(T0),
                  input_threshold=number(conditions.threshold("input", input_edge)),
                  output_threshold=number(conditions.threshold("output", output_edge)),
                  slew_from=number(slew_from), slew_to=number(slew_to),
                  stop_level=number(stop_voltage(conditions, output_edge)), initial=initial, before=number(T0 / 2),
                  points=points)
    return Deck(name, text, [point["id"] for point in points], len(points), {"case": case.name, "label": name})


# ONE LIBRARY
@dataclass
class Study:
    library: str
    case: str
    pins: str
    sta: float
    spice: float
    rows: list


def study_library(run, corner, row):
    """The three placements of every stage of one compared case, `row` of the paths report."""
    from imad import flipflop, jobs
    from imad.characterise import T0
    from imad.table import bilinear
    from imad.timed import parse_sta, prepare, run_sta, spice_arrival

    prepared = prepare(run, corner)
    conditions = prepared.conditions
    case = next((item for item in prepared.cases.get(row["path"], ()) if item.name == row["case"]), None)
    pins = " ".join(f"{pin}{'^' if edge == 'rise' else 'v'}" for pin, _, edge in case.pins) if case else None
    if case is None or pins != row["pins"] or case.vector != row["vector"]:
        raise PathError(f"{corner.name} {row['case']}: the mapping no longer has the case of the paths report")
    folder = run.folder / "stages" / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    report, _ = run_sta(prepared.library, prepared.folder / "mapped.v", [case], folder)
    arrival = parse_sta(report, [case])[case.name]
    stages = sta_stages(report, [case])[case.name]
    unit = conditions.time_unit

    def deck(label, drive=None, waveform=None):
        return path_deck(conditions, prepared.design, case, prepared.netlists, prepared.simulation, flipflop.CELL,
                         flipflop.latch_levels, drive=drive, waveform=waveform, step=STUDY_STEP, label=label)

    # the path itself at the study step, with every stage net's waveform
    waveform = folder / f"{case.name}.dat"
    reference = jobs.run_decks([deck("reference", waveform=waveform)], run, f"{corner.name} stage study path")[0]
    record = reference.records[case.name]
    path_stages = spice_stages(record, case, unit)
    spice = spice_arrival(record, case, conditions.vdd, unit)
    times, columns = read_waveform(waveform, len(case.pins[1:-1:2]))
    clock_time = T0 + conditions.ramp(CLOCK_SLEW, "rise") * conditions.threshold("input", "rise") / conditions.vdd

    decks, plans = [], []
    for index, (instance, cell, arc, first, second) in enumerate(case_stages(case)):
        pin = case.pins[first][0].split("/")[1]
        edge = case.pins[first][2]
        at = clock_time + (record[f"t{index - 1}"] if index else 0.0)
        if index:
            values = columns[index - 1]
            lower, upper = sorted(conditions.slew_points(edge))
            real = conditions.slew_value(abs(crossing(times, values, upper, edge) -
                                             crossing(times, values, lower, edge)))
            shape = list(zip(times, values)) + [(times[-1] + WINDOW, values[-1])]
        else:
            real = CLOCK_SLEW
            shape = ramp_pairs(conditions, CLOCK_SLEW, "rise", at)
        slew, load = stages[index]["slew"], stages[index]["load"]
        plans.append({"stage": index, "real_slew": real})
        decks.append(cell_deck(conditions, prepared, case, index, slew, load, f"cell_{corner.name}_{index}"))
        for label, pairs in (("ramp", ramp_pairs(conditions, slew, edge, at)),
                             ("real_ramp", ramp_pairs(conditions, real, edge, at)), ("waveform", shape)):
            decks.append(deck(f"{label}_{index}", drive=(instance, pin, edge, pairs)))
    results = {result.tags["label"]: result.records
               for result in jobs.run_decks(decks, run, f"{corner.name} stage study")}

    rows = []
    for plan, stage, measured in zip(plans, stages, path_stages):
        index = plan["stage"]
        cells = results[f"cell_{corner.name}_{index}"]
        arcs = [arc for arc in prepared.entries[stage["cell"]]["arcs"] if arc["name"] == stage["arc"]]
        if len(arcs) != 1:
            raise PathError(f"{corner.name} {stage['cell']}: {len(arcs)} arcs named {stage['arc']}")
        table = arcs[0]["tables"][f"cell_{stage['output_edge']}"]
        driven = {label: (results[f"{label}_{index}"][case.name][f"t{index}"]
                          - results[f"{label}_{index}"][case.name]["driven"]) / unit
                  for label in ("ramp", "real_ramp", "waveform")}
        loads = [stage["load"] * share for share in LOAD_SHARES]
        delays = [cells[f"c{k}"]["delay"] / unit for k in range(len(LOAD_SHARES))]
        rows.append(dict(stage, path=measured, table=bilinear(table["index_1"], table["index_2"], table["values"],
                                                              stage["slew"], stage["load"]),
                         alone=delays[LOAD_SHARES.index(1.0)], alone_table_step=cells["table"]["delay"] / unit,
                         effective_load=effective_load(loads, delays, driven["ramp"]), real_slew=plan["real_slew"],
                         **driven))
    return Study(corner.name, case.name, row["pins"], arrival, spice, rows)


# REPORT
def components(row, scale):
    """Stage error against the study's path run, placed in ps: the table, the pin capacitance, the ramp's slew
    and its shape, and what is left."""
    return {"table": (row["sta"] - row["alone"]) * scale, "load": (row["alone"] - row["ramp"]) * scale,
            "slew": (row["ramp"] - row["real_ramp"]) * scale, "shape": (row["real_ramp"] - row["waveform"]) * scale,
            "rest": (row["waveform"] - row["path"]) * scale}


def report_lines(run_id, paths_run, studies, time_unit):
    scale = time_unit / 1e-12
    lines = ["# Stages of the worst timed paths", "",
             f"Generated by imad/stagestudy.py in run {run_id} from the paths report of run {paths_run}.", ""]
    for study in studies:
        lines += [f"## {study.library} {study.case}", "", f"{study.pins}: OpenSTA {study.sta:.5f} ns, ngspice "
                  f"{study.spice:.5f} ns at a {STUDY_STEP / 1e-12:g} ps step.", "",
                  "| stage | cell | arc | slew (ns) | real slew (ns) | load (fF) | effective (fF) | OpenSTA | table | "
                  "alone | alone, table step | ramp | real slew ramp | waveform | path |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for row in study.rows:
            lines.append(f"| {row['instance']} | {row['cell']} | {row['arc']} | {row['slew']:.4f} | "
                         f"{row['real_slew']:.4f} | {row['load'] * 1e3:.2f} | {row['effective_load'] * 1e3:.2f} | "
                         + " | ".join(f"{row[key] * scale:.1f}" for key in ("sta", "table", "alone", "alone_table_step",
                                                                            "ramp", "real_ramp", "waveform", "path"))
                         + " |")
        lines += ["", "| stage | error (ps) | table | pin capacitance | ramp slew | ramp shape | rest |",
                  "|---|---|---|---|---|---|---|"]
        for row in study.rows:
            parts = components(row, scale)
            lines.append(f"| {row['instance']} {row['arc']} | {(row['sta'] - row['path']) * scale:+.1f} | "
                         + " | ".join(f"{parts[key]:+.1f}" for key in ("table", "load", "slew", "shape", "rest"))
                         + " |")
        lines.append("")
    return lines


def chosen_rows(paths, corners, named=()):
    """The worst compared case of each library, or the cases named as library/case."""
    from imad.timed import worst

    compared = [row for row in paths["rows"] if row["status"] == "compared"]
    if named:
        rows = []
        for name in named:
            found = [row for row in compared if f"{row['library']}/{row['case']}" == name]
            if not found:
                raise PathError(f"the paths report of run {paths['run']} has no compared case {name}")
            rows.append(found[0])
        return rows
    rows = []
    for corner in corners:
        own = [row for row in compared if row["library"] == corner.name]
        if not own:
            raise PathError(f"the paths report of run {paths['run']} has no compared case of {corner.name}")
        rows.append(worst(own))
    return rows


def study(run, corners, paths, named=()):
    from imad.corners import corner as find_corner

    studies = [study_library(run, find_corner(row["library"]), row) for row in chosen_rows(paths, corners, named)]
    units = {paths["times"][item.library]["time_unit"] for item in studies}
    if len(units) != 1:
        raise PathError(f"the libraries' time units differ: {sorted(units)}")
    lines = report_lines(run.id, paths["run"], studies, units.pop())
    path = BUILD / "reports" / "stages.md"
    path.write_text("\n".join(lines) + "\n")
    (BUILD / "reports" / "stages.json").write_text(json.dumps(
        {"run": run.id, "paths_run": paths["run"], "studies": [vars(item) for item in studies]}, indent=1) + "\n")
    return path


def main(argv=None):
    from imad import corners as corner_table
    from imad.run import Run
    from imad.spice import SpiceError

    parser = argparse.ArgumentParser(prog="python -m imad.stagestudy",
                                     description="place each stage error of the worst timed path of each library")
    parser.add_argument("--set", default="release", choices=["ci", "release"])
    parser.add_argument("--corner", action="append", help="one corner's library (default: those of --set)")
    parser.add_argument("--case", action="append", help="a compared case as library/case instead of the worst")
    parser.add_argument("--paths", default=str(BUILD / "reports" / "paths.json"), help="the paths report to read")
    arguments = parser.parse_args(argv)
    try:
        chosen = [corner_table.corner(name) for name in arguments.corner] if arguments.corner else \
            corner_table.corner_set(arguments.set)
        source = Path(arguments.paths)
        if not source.is_file():
            raise PathError(f"no {source}; run `imad paths` first")
        run = Run(f"stagestudy --set {arguments.set}" + "".join(f" --case {name}" for name in arguments.case or ()),
                  [corner.name for corner in chosen], [])
        print(f"wrote {study(run, chosen, json.loads(source.read_text()), arguments.case or ())}", flush=True)
        run.close()
    except (PathError, SpiceError, corner_table.CornerError) as error:
        print(f"imad stagestudy: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
