import json
import math
from pathlib import Path

from imad import corners, logic, nbti, sensitivity
from imad.age import aged_table
from imad.corners import corner as find_corner
from imad.paths import BUILD
from imad.profile import read_profile, stress_temperature
from imad.table import bilinear, interval
from imad.validate import ValidationError, read_misses

ASSUMPTIONS = [
    "The stress time of each pMOS is its duty times the lifetime. This is our assumption, because the NBTI "
    "reference paper treats DC stress only.",
    "Eq. 12 gives a higher oxide field than the kit's PSP model, so the shifts are upper estimates.",
    "Delay and slew are interpolated bilinearly in the written tables, as OpenSTA does.",
]


QUERY_LIMIT = 0.020  # s of CPU for one answer from the cache
COMMAND_TIMEOUT = 120.0  # s for the whole timed command


class DelayError(Exception):
    pass


def finite(option, value):
    if value is not None and not math.isfinite(value):
        raise DelayError(f"{option} {value} is not a finite number")
    return value


def read_cell(corner_name, cell, folder=None, built=None):
    built = corners.cells("built") if built is None else built
    if cell not in built:
        raise DelayError(f"{cell!r} is not a built cell; the built cells are {', '.join(built)}")
    path = Path(folder or BUILD / corner_name / "cells") / f"{cell}.json"
    if not path.is_file():
        raise DelayError(f"no characterisation of {cell} at {corner_name} ({path}); run `imad run` first")
    return json.loads(path.read_text())


def find_arc(entry, arc_name, when=None):
    """One arc by its name (S->X[!A0&A1]), or by its pins (S->X) and `when` where several arcs join them."""
    matches = [arc for arc in entry["arcs"] if (arc["name"] == arc_name or f"{arc['pin']}->{arc['output']}" == arc_name)
               and (when is None or arc["when"] == when)]
    if not matches:
        known = ", ".join(sorted({f"{arc['pin']}->{arc['output']}" + (f" when {arc['when']}" if arc["when"] else "")
                                  for arc in entry["arcs"]}))
        raise DelayError(f"{entry['cell']} has no arc {arc_name}{f' when {when}' if when else ''}; it has {known}")
    if len(matches) > 1:
        choices = ", ".join(f"'{arc['when']}'" for arc in matches)
        raise DelayError(f"{entry['cell']} {arc_name} has several arcs; give --when as one of {choices}")
    return matches[0]


def check_index(name, value, index):
    if not index[0] <= value <= index[-1]:
        listed = ", ".join(f"{item:g}" for item in index)
        raise DelayError(f"{name} {value:g} lies outside the written index ({listed}), where OpenSTA would "
                         "extrapolate and nothing was simulated")


def shifts_of(kit, process, cell, stress, duties):
    """Shift and NBTI figures of every pMOS of the cell; duties holds the instances given their own duty."""
    instances = nbti.pmos_instances(kit, cell)
    unknown = sorted(set(duties) - set(instances))
    if unknown:
        raise DelayError(f"{cell} has no pMOS {', '.join(unknown)}; its pMOS are {', '.join(instances)}")
    parameters = nbti.Parameters()
    oxide = kit.pmos_oxide(process)
    devices, by_duty = {}, {}
    for instance in instances:
        duty = duties.get(instance, stress.duty)
        # pMOS of one duty share their figures, and the 17 of the flip-flop mostly have one
        if duty not in by_duty:
            own = nbti.Stress(stress.voltage, stress.temperature, stress.years, duty)
            by_duty[duty] = nbti.model_figures(parameters, own, oxide)
        figures = by_duty[duty]
        devices[instance] = {"duty": duty, "shift_mV": figures["shift_mV"], "field_MV_cm": figures["field_MV_cm"],
                             "tau_s": figures["tau_s"], "beta": figures["beta"],
                             "saturated_mV": figures["saturated_mV"]}
    return devices


def answer(kit, corner_name, cell, arc_name, output_edge, slew, load, stress, duties, when=None,
           cells_folder=None, cache_path=None):
    """Fresh and aged delay and slew of one arc at one slew and load for a stress, from the cached model."""
    whole = corners.read()
    known = corners.corners(whole)
    corner = find_corner(corner_name, known)
    if corner.aged:
        raise DelayError(f"{corner_name} is an aged corner; name the fresh corner whose sensitivities are cached")
    if output_edge not in ("rise", "fall"):
        raise DelayError(f"output edge {output_edge!r} is not rise or fall")
    entry = read_cell(corner_name, cell, cells_folder, corners.cells("built", whole))
    arc = find_arc(entry, arc_name, when)
    try:
        cache, models = sensitivity.load(corner_name, cell, cache_path)
    except sensitivity.SensitivityError as error:
        raise DelayError(str(error)) from None
    cached = next(item for item in cache["arcs"] if item["name"] == arc["name"])
    input_edge = next(edge for edge, item in cached["edges"].items() if item["output_edge"] == output_edge)
    model = models[(arc["name"], input_edge)]

    devices = shifts_of(kit, corner.process, cell, stress, duties)
    shifts = {name: device["shift_mV"] / 1e3 for name, device in devices.items()}
    if model.diagonal and not sensitivity.one_shift(shifts):
        given = ", ".join(f"{name}={duty:g}" for name, duty in sorted(duties.items()) if duty != stress.duty)
        raise DelayError(f"{cell}: the cached model is diagonal (the CI set's) and answers one duty for every pMOS "
                         f"({stress.duty:g} here), not {given}; the release set's model, built by `imad run --set "
                         "release`, answers any duty of each pMOS")
    result = {"corner": corner_name, "cell": cell, "arc": arc["name"], "when": arc["when"],
              "output_edge": output_edge, "slew_ns": slew, "load_pF": load,
              "stress": {"voltage": stress.voltage, "temperature_C": stress.temperature, "years": stress.years},
              "devices": devices, "s_max_mV": model.s_max * 1e3, "assumptions": ASSUMPTIONS}
    refused = [row for row in listed_misses(corner_name, known) if (row["cell"], row["arc"], row["edge"]) ==
               (cell, arc["name"], output_edge)]
    if refused:
        errors = "; ".join(f"{row['kind']} {row['worst_pct']} %" for row in refused)
        raise DelayError(f"{cell} {arc['name']} output {output_edge} is left out of the aged library, because its "
                         f"model misses the unseen points ({errors}); see signoff/pending")
    for kind, table_name in (("delay", f"cell_{output_edge}"), ("slew", f"{output_edge}_transition")):
        fresh = arc["tables"][table_name]
        check_index("slew", slew, fresh["index_1"])
        check_index("load", load, fresh["index_2"])
        if (fresh["index_1"], fresh["index_2"]) != (model.index_1, model.index_2):
            raise DelayError(f"{cell} {arc['name']} {table_name}: the cached model's index differs from the "
                             "written table's; run `imad age` again")

        # the four grid points around the query, which are all that the interpolation reads
        i, _ = interval(fresh["index_1"], slew)
        j, _ = interval(fresh["index_2"], load)
        around = {"index_1": fresh["index_1"][i:i + 2], "index_2": fresh["index_2"][j:j + 2],
                  "values": [row[j:j + 2] for row in fresh["values"][i:i + 2]]}
        local = model.window(i, j)
        try:
            derate = local.derate(kind, shifts)
            state = local.largest_at(kind, shifts, slew, load)
            parts = state.contributions(kind, shifts, slew, load)
        except sensitivity.SensitivityError as error:
            raise DelayError(f"{cell} {arc['name']} {table_name}: {error}") from None
        aged = aged_table(around, derate)
        fresh_value = bilinear(fresh["index_1"], fresh["index_2"], fresh["values"], slew, load)
        aged_value = bilinear(aged["index_1"], aged["index_2"], aged["values"], slew, load)
        result[kind] = {"table": table_name, "fresh_ns": fresh_value, "aged_ns": aged_value,
                        "derate": aged_value / fresh_value, "side_state": logic.condition(state.side_state),
                        "kept": state.kept, "screened": state.screened(), "movements_ns": parts}
    return result


def listed_misses(fresh_corner, known=None):
    """Misses of the last validation at the aged corners built on this fresh corner."""
    try:
        rows = read_misses()
    except ValidationError as error:
        raise DelayError(str(error)) from None
    known = corners.corners() if known is None else known
    aged = {entry.name for entry in known.values() if entry.aged and entry.fresh == fresh_corner}
    return [row for row in rows if row["corner"] in aged]


def text_lines(result):
    stress = result["stress"]
    lines = [f"{result['cell']} {result['arc']}{' when ' + result['when'] if result['when'] else ''}, output "
             f"{result['output_edge']}, {result['slew_ns']:g} ns and {result['load_pF']:g} pF at {result['corner']}",
             f"stress {stress['voltage']:g} V, {stress['temperature_C']:g} C, {stress['years']:g} years",
             "",
             f"{'pMOS':<8}{'duty':>6}{'shift (mV)':>12}{'Eox (MV/cm)':>13}{'tau (s)':>11}{'beta':>8}"
             f"{'dVmax (mV)':>12}"]
    for name, device in result["devices"].items():
        lines.append(f"{name:<8}{device['duty']:>6g}{device['shift_mV']:>12.2f}{device['field_MV_cm']:>13.3f}"
                     f"{device['tau_s']:>11.3g}{device['beta']:>8.4f}{device['saturated_mV']:>12.2f}")
    lines += ["", f"{'':<18}{'fresh (ns)':>12}{'aged (ns)':>12}{'derate':>9}"]
    for kind in ("delay", "slew"):
        figure = result[kind]
        lines.append(f"{figure['table']:<18}{figure['fresh_ns']:>12.5f}{figure['aged_ns']:>12.5f}"
                     f"{figure['derate']:>9.4f}")
    lines.append("")
    for kind in ("delay", "slew"):
        figure = result[kind]
        movements = "; ".join(f"{name} {value * 1e3:+.2f} ps" for name, value in figure["movements_ns"].items())
        screened = f", screened {', '.join(figure['screened'])}" if figure["screened"] else ""
        state = f" in side state {figure['side_state']}" if figure["side_state"] else ""
        lines.append(f"{figure['table']} movements{state}: {movements}{screened}")
    lines += [""] + [f"- {statement}" for statement in result["assumptions"]]
    return lines


def timed_query(kit, corner_name, cell, profile_name):
    """CPU time of one answer from the cache: the cell's first arc, rising output, off the grid in its last
    interval of both axes, at the profile's stress."""
    import time

    corner = find_corner(corner_name)
    profile = read_profile(profile_name)
    temperature = stress_temperature(nbti.Parameters(), profile, kit.pmos_oxide(corner.process))
    duties = {instance: duty for name, instance, duty in profile.duties if name == cell}
    arc = read_cell(corner_name, cell)["arcs"][0]
    table = arc["tables"]["cell_rise"]
    slew = (table["index_1"][-2] + table["index_1"][-1]) / 2 * 0.9
    load = (table["index_2"][-2] + table["index_2"][-1]) / 2 * 0.9
    started = time.process_time()
    result = answer(kit, corner_name, cell, arc["name"], "rise", slew, load,
                    nbti.Stress(profile.voltage, temperature, profile.years, profile.duty), duties,
                    arc["when"] or None)
    return {"cell": cell, "arc": arc["name"], "slew_ns": slew, "load_pF": load,
            "seconds": time.process_time() - started, "aged_ns": result["delay"]["aged_ns"]}


def check_query(seconds):
    """A query time from `imad benchmark` within QUERY_LIMIT; anything that is not a CPU time fails."""
    if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) or not math.isfinite(seconds) \
            or seconds < 0:
        raise DelayError(f"the query time {seconds!r} is not a CPU time in seconds")
    if seconds > QUERY_LIMIT:
        raise DelayError(f"one query took {seconds * 1e3:.2f} ms of CPU, past the limit of {QUERY_LIMIT * 1e3:g} ms")
    return seconds


def query_command(corner_name, profile_name, query):
    """`imad delay` at the timed query's point and stress, with its answer as JSON."""
    import sys

    from imad.paths import ROOT

    return [sys.executable, "-m", "imad", "delay", "--corner", corner_name, "--cell", query["cell"],
            "--arc", query["arc"], "--edge", "rise", "--slew", repr(query["slew_ns"]),
            "--load", repr(query["load_pF"]), "--profile", str(ROOT / "profiles" / f"{profile_name}.toml"), "--json"]


def timed_command(argv, aged_ns, timeout=COMMAND_TIMEOUT):
    """Wall and CPU seconds of one whole command, start-up included. The command must answer the timed query's
    aged delay, so that a failed or different run is never timed."""
    import resource
    import subprocess
    import time

    shown = " ".join(argv[1:])
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.perf_counter()
    try:
        finished = subprocess.run(argv, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise DelayError(f"`{shown}` took more than {timeout:g} s") from None
    wall = time.perf_counter() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if finished.returncode:
        raise DelayError(f"`{shown}` failed with exit code {finished.returncode}: "
                         f"{finished.stderr.strip()[-500:]}")
    try:
        printed = json.loads(finished.stdout)["delay"]["aged_ns"]
    except (ValueError, KeyError, TypeError):
        raise DelayError(f"`{shown}` printed no answer: {finished.stdout.strip()[:200]!r}") from None
    if printed != aged_ns:
        raise DelayError(f"`{shown}` answered {printed!r} ns, and the timed query {aged_ns!r} ns")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return {"argv": argv[1:], "wall_s": wall, "cpu_s": cpu}


# DIRECT RUN
def direct(run, corner_name, cell, result, cells_folder=None):
    """Aged ngspice runs of the answered point with the answer's shifts, in every side state the arc's model holds;
    the largest delay and slew are judged against the unseen bound."""
    from imad import flipflop, jobs
    from imad.characterise import corner_conditions
    from imad.logic import Arc
    from imad.netlist import netlist_text
    from imad.validate import check_starts, error_ratio, largest, point_decks, side_states_of

    kit = run.kit
    conditions = corner_conditions(kit, find_corner(corner_name))
    entry = read_cell(corner_name, cell, cells_folder)
    stored = find_arc(entry, result["arc"], result["when"] or None)
    arc = Arc(stored["pin"], stored["output"], stored["sense"], stored["when"], ())
    shifts = {name: device["shift_mV"] / 1e3 for name, device in result["devices"].items()}
    text, ports = netlist_text(kit, cell, shifts)
    folder = run.folder / "delay"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell}.sp"
    netlist.write_text(text)
    # every legal side state of an arc without a condition runs, and the largest delay and slew are the direct
    # values; a reset arc of the flip-flop runs in the side states that its table takes the larger of
    if cell == flipflop.CELL:
        edge = result["output_edge"]
    else:
        edge = next(edge for edge in ("rise", "fall") if arc.output_edge(edge) == result["output_edge"])
    states = side_states_of(kit, {cell: entry})[(cell, stored["name"], edge)]
    decks = []
    for number, state in enumerate(states):
        decks += point_decks(conditions, cell, ports, netlist, arc, state, edge,
                             [("direct", result["slew_ns"], result["load_pF"])],
                             {"label": f"direct_s{number}_", "state": state})
    outcomes = jobs.run_decks(decks, run, f"{corner_name} imad delay direct run")
    check_starts(outcomes, conditions)
    runs = [(outcome.tags["state"], outcome.records["direct"]) for outcome in outcomes]
    record = {kind: largest(runs, kind)[1] for kind in ("delay", "slew")}
    scale_ps = conditions.time_unit / 1e-12
    values = {"delay": record["delay"] / conditions.time_unit, "slew": conditions.slew_value(record["slew"])}
    rows = {}
    for kind, measured in values.items():
        predicted = result[kind]["aged_ns"]
        rows[kind] = {"direct_ns": measured, "error_pct": 100 * (predicted - measured) / abs(measured),
                      "error_ps": (predicted - measured) * scale_ps,
                      "ratio": error_ratio(predicted, measured, scale_ps)}
    return rows
