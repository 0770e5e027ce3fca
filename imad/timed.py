import json
import os
import re
import subprocess
import time
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from imad.mapping import (MOST_SECONDS, TOP, Design, PathError, check_log, compile_function, condition_levels,
                          dont_use_cells, library_cells, map_design)
from imad.pathdeck import CLOCK, CLOCK_SLEW, RESET, path_deck, spice_arrival
from imad.pathreport import aged_ratios, signature, write_report
from imad.paths import BUILD, ROOT
from imad.stages import sections, spice_stages, stage_rows, sta_stages

BOUND_PCT = 10.0  # each path's OpenSTA arrival against ngspice's
LEAST_PATHS = 6  # compared paths a library needs
MOST_BITS = 15  # state bits and inputs of the exhaustive vector search


# PATHS
@dataclass(frozen=True)
class Stage:
    instance: str
    cell: str
    pin: str
    output: str
    arc: str  # the arc's name, e.g. S->X[!A0&A1]
    sense: str
    when: str
    side_state: tuple  # ((input edge, ((pin, level), ...)), ...): the first side state that the arc's tables hold


@dataclass(frozen=True)
class TimedPath:
    name: str
    launch: str  # instance
    launch_output: str  # Q or Q_N
    stages: tuple
    capture: str

    @property
    def cells(self):
        return [stage.cell for stage in self.stages]


def stage_arcs(entries, cell, pin, output):
    arcs = [arc for arc in entries[cell]["arcs"] if arc["pin"] == pin and arc["output"] == output]
    if not arcs:
        raise PathError(f"{cell} has no arc from {pin} to {output}")
    return arcs


def enumerate_paths(design, entries, flop_cell):
    """Every register-to-register path of the design, one for each choice of conditional arc on it."""
    sinks = {}
    for instance in design.instances:
        for pin, net in instance.pins.items():
            if instance.cell == flop_cell and pin != "D":
                continue
            if instance.cell != flop_cell and pin in entries[instance.cell]["outputs"]:
                continue
            sinks.setdefault(net, []).append((instance, pin))
    found = []

    def walk(net, stages, launch, launch_output, seen):
        for instance, pin in sinks.get(net, []):
            if instance.cell == flop_cell:
                found.append((launch, launch_output, tuple(stages), instance.name))
                continue
            if instance.name in seen:
                raise PathError(f"a combinational loop through {instance.name}")
            for output in entries[instance.cell]["outputs"]:
                walk(instance.pins[output], stages + [(instance, pin, output)], launch, launch_output,
                     seen | {instance.name})

    for flop in design.flops:
        for output in ("Q", "Q_N"):
            if output in flop.pins:
                walk(flop.pins[output], [], flop.name, output, frozenset())
    paths = []
    for launch, launch_output, stages, capture in found:
        choices = [stage_arcs(entries, instance.cell, pin, output) for instance, pin, output in stages]
        for arcs in product(*choices):
            built = tuple(Stage(instance.name, instance.cell, pin, output, arc["name"], arc["sense"], arc["when"],
                                tuple((edge, tuple(tuple(pair) for pair in states[0]))
                                      for edge, states in sorted(arc.get("side_state", {}).items())))
                          for (instance, pin, output), arc in zip(stages, arcs))
            name = "p" + str(len(paths))
            paths.append(TimedPath(name, launch, launch_output, built, capture))
    return paths


# CASES
@dataclass
class Case:
    """One edge combination of a path: the edge of every pin on it and the levels its side pins must hold."""
    path: TimedPath
    launch_edge: str  # edge of the launch register's output
    pins: list  # (instance/pin, net, edge), CLK first, D last
    sides: dict  # net: level, held before and after the clock edge
    constants: list  # (instance/pin, level) of the conditional arcs' side pins, for OpenSTA's case analysis
    vector: dict = None  # state bit or input: level before the clock edge
    reason: str = ""

    @property
    def name(self):
        return f"{self.path.name}_{self.launch_edge}"


def opposite(edge):
    return "fall" if edge == "rise" else "rise"


def cases_of(path, design):
    by_name = {instance.name: instance for instance in design.instances}
    result = []
    for launch_edge in ("rise", "fall"):
        launch = by_name[path.launch]
        pins = [(f"{path.launch}/CLK", launch.pins["CLK"], "rise"),
                (f"{path.launch}/{path.launch_output}", launch.pins[path.launch_output], launch_edge)]
        sides, constants, edge = {}, [], launch_edge
        for stage in path.stages:
            instance = by_name[stage.instance]
            pins.append((f"{stage.instance}/{stage.pin}", instance.pins[stage.pin], edge))
            if stage.when:
                levels = condition_levels(stage.when)
                constants += [(f"{stage.instance}/{pin}", level) for pin, level in levels.items()]
            else:
                levels = dict(dict(stage.side_state).get(edge, ()))
            for pin, level in levels.items():
                net = instance.pins[pin]
                if sides.get(net, level) != level:
                    raise PathError(f"{path.name}: {net} must be both 0 and 1")
                sides[net] = level
            if stage.sense == "negative_unate":
                edge = opposite(edge)
            elif stage.sense != "positive_unate":
                raise PathError(f"{path.name}: {stage.cell} {stage.arc} is {stage.sense}, so its edge is undefined")
            pins.append((f"{stage.instance}/{stage.output}", instance.pins[stage.output], edge))
        capture = by_name[path.capture]
        pins.append((f"{path.capture}/D", capture.pins["D"], edge))
        result.append(Case(path, launch_edge, pins, sides, constants))
    return result


# VECTOR SEARCH
def topological(design, entries, flop_cell):
    """Combinational instances in an order where every input is known before it is used."""
    known = set(design.inputs) | {flop.pins[pin] for flop in design.flops for pin in ("Q", "Q_N") if pin in flop.pins}
    waiting = [instance for instance in design.instances if instance.cell != flop_cell]
    order = []
    while waiting:
        ready = [instance for instance in waiting
                 if all(net in known for pin, net in instance.pins.items()
                        if pin not in entries[instance.cell]["outputs"])]
        if not ready:
            raise PathError(f"{', '.join(instance.name for instance in waiting)} never have all inputs known")
        for instance in ready:
            order.append(instance)
            known |= {instance.pins[output] for output in entries[instance.cell]["outputs"]}
        waiting = [instance for instance in waiting if instance not in ready]
    return order


class Simulation:
    """Every net before and after one clock edge, over all states of the registers and inputs at once: each net
    is an int whose bit k is its level in state k."""

    def __init__(self, design, entries, flop_cell):
        self.design = design
        self.variables = [flop.name for flop in design.flops] + [net for net in design.inputs
                                                                   if net not in (CLOCK, RESET)]
        if len(self.variables) > MOST_BITS:
            raise PathError(f"the design has {len(self.variables)} state bits and inputs; the exhaustive search "
                            f"takes at most {MOST_BITS}")
        self.count = 1 << len(self.variables)
        self.mask = (1 << self.count) - 1
        self.order = topological(design, entries, flop_cell)
        self.functions = {cell: {output: compile_function(text) for output, text in entries[cell]["functions"].items()}
                          for cell in {instance.cell for instance in self.order}}
        self.outputs = {cell: entries[cell]["outputs"] for cell in self.functions}
        patterns = {name: self._pattern(k) for k, name in enumerate(self.variables)}
        state = {flop.name: patterns[flop.name] for flop in design.flops}
        inputs = {net: patterns[net] for net in design.inputs if net not in (CLOCK, RESET)}
        self.before = self._evaluate(state, inputs)
        self.nets = {net for instance in design.instances for net in instance.pins.values()}
        self.next_state = {flop.name: self.before[flop.pins["D"]] for flop in design.flops}
        self.after = self._evaluate(self.next_state, inputs)
        self.state = state

    def _pattern(self, k):
        block = (1 << (1 << k)) - 1  # 2^k ones
        period = 1 << (k + 1)
        word = 0
        for start in range(1 << k, self.count, period):
            word |= block << start
        return word

    def _evaluate(self, state, inputs):
        values = dict(inputs)
        values[RESET] = self.mask
        values[CLOCK] = 0
        for flop in self.design.flops:
            values[flop.pins["Q"]] = state[flop.name]
            if "Q_N" in flop.pins:
                values[flop.pins["Q_N"]] = ~state[flop.name] & self.mask
        for instance in self.order:
            pins = {pin: values[net] for pin, net in instance.pins.items() if pin not in self.outputs[instance.cell]}
            for output in self.outputs[instance.cell]:
                values[instance.pins[output]] = self.functions[instance.cell][output](pins, self.mask)
        return values

    def level(self, word, level):
        return word if level else ~word & self.mask

    def search(self, case):
        """The state of fewest toggling registers in which every path net moves as the case says and every side
        net holds its level; None where no state does."""
        allowed = self.mask
        for _, net, edge in case.pins[1:]:
            start = 0 if edge == "rise" else 1
            allowed &= self.level(self.before[net], start) & self.level(self.after[net], 1 - start)
        for net, level in case.sides.items():
            allowed &= self.level(self.before[net], level) & self.level(self.after[net], level)
        if not allowed:
            return None
        toggles = [self.state[name] ^ self.next_state[name] for name in self.state]
        best = None
        bits = allowed
        while bits:
            low = bits & -bits
            index = low.bit_length() - 1
            count = sum((word >> index) & 1 for word in toggles)
            if best is None or count < best[0]:
                best = (count, index)
            bits ^= low
        index = best[1]
        return {name: (index >> k) & 1 for k, name in enumerate(self.variables)}

    def levels(self, vector):
        """Every net's level before and after the edge in the state of a vector."""
        index = sum(level << k for k, (name, level) in enumerate((name, vector[name]) for name in self.variables))
        return ({net: (word >> index) & 1 for net, word in self.before.items()},
                {net: (word >> index) & 1 for net, word in self.after.items()})


def choose_paths(paths, cases, least=LEAST_PATHS):
    """Paths of at least one reachable case that together pass every cell and every conditional arc that a
    reachable path passes: each next one adds the most not yet passed, the first listed wins a tie, and paths
    are added until `least` are chosen or none is left."""
    reachable = [path for path in paths if any(case.vector for case in cases[path.name])]

    def covers(path):
        return {("cell", stage.cell) for stage in path.stages} | {("arc", stage.cell, stage.arc)
                                                                  for stage in path.stages if stage.when}

    wanted = set().union(*(covers(path) for path in reachable)) if reachable else set()
    chosen, passed = [], set()
    while reachable and (passed != wanted or len(chosen) < least):
        left = [path for path in reachable if path not in chosen]
        if not left:
            break
        best = max(left, key=lambda path: len(covers(path) - passed))  # max keeps the first of equal counts
        chosen.append(best)
        passed |= covers(best)
    return chosen, wanted - passed


# OPENSTA
STA_SCRIPT = ROOT / "sta" / "paths.tcl"


def tcl_cases(cases):
    lines = ["set cases {"]
    for case in cases:
        throughs = " ".join(f"{pin} {edge}" for pin, _, edge in case.pins[1:-1])
        constants = " ".join(f"{pin} {level}" for pin, level in case.constants)
        lines.append(f"  {{{case.name} {case.pins[0][0]} {{{throughs}}} {case.pins[-1][0]} {{{constants}}}}}")
    lines.append("}")
    return "\n".join(lines) + "\n"


def run_sta(library, netlist, cases, folder):
    """OpenSTA's report of every case, and its CPU seconds."""
    folder = Path(folder)
    setup = folder / "sta_cases.tcl"
    setup.write_text(f"set library {library}\nset netlist {netlist}\nset top {TOP}\nset clock_port {CLOCK}\n"
                     f"set clock_slew {CLOCK_SLEW}\n" + tcl_cases(cases) + f"source {STA_SCRIPT}\n")
    before = os.times()
    try:
        process = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(setup)], capture_output=True,
                                 text=True, timeout=MOST_SECONDS)
    except FileNotFoundError:
        raise PathError("sta (OpenSTA) is not installed") from None
    except subprocess.TimeoutExpired:
        raise PathError(f"sta did not finish within {MOST_SECONDS} s") from None
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    (folder / "sta.log").write_text(process.stdout + process.stderr)
    if process.returncode != 0:
        raise PathError(f"sta exited with {process.returncode}: {(process.stderr or process.stdout)[-400:]}")
    check_log(process.stdout + process.stderr, "sta")
    return process.stdout, cpu


_PIN_LINE = re.compile(r"^\s*(?:-?[\d.]+\s+)*(-?[\d.]+)\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$")
_ARRIVAL = re.compile(r"^\s*(-?[\d.]+)\s+data arrival time\s*$")


def parse_sta(text, cases):
    """Arrival at the capture pin of every case, in library time units, or None where OpenSTA found no path.
    A case without its section, an arrival that is missing or a path by other pins or edges is an error."""
    found = sections(text)
    results = {}
    for case in cases:
        if case.name not in found:
            raise PathError(f"OpenSTA report has no section for {case.name}")
        lines = found[case.name]
        if any("No paths found" in line for line in lines):
            results[case.name] = None
            continue
        pins = []
        arrival = None
        for line in lines:
            matched = _PIN_LINE.match(line)
            if matched:
                pins.append((matched.group(3), "rise" if matched.group(2) == "^" else "fall", float(matched.group(1))))
                continue
            matched = _ARRIVAL.match(line)
            if matched and arrival is None:
                arrival = float(matched.group(1))
        if arrival is None:
            raise PathError(f"OpenSTA report of {case.name} has no data arrival time")
        # the data path ends at the capture pin; the required-time half lists the capture clock pin after it
        expected = [(pin, edge) for pin, _, edge in case.pins]
        timed = [(pin, edge) for pin, edge, _ in pins][:len(expected)]
        if timed != expected:
            raise PathError(f"OpenSTA timed {case.name} through {timed}, not {expected}")
        if abs(pins[len(expected) - 1][2] - arrival) > 1e-9:
            raise PathError(f"OpenSTA report of {case.name}: arrival {arrival} is not the capture pin's time")
        results[case.name] = arrival
    return results


# COMPARISON
def error_pct(sta, spice):
    return 100 * (sta - spice) / abs(spice)


def worst(rows):
    """The compared row of largest absolute error; the first listed wins a tie."""
    if not rows:
        raise PathError("no compared path")
    best = rows[0]
    for row in rows[1:]:
        if abs(row["error_pct"]) > abs(best["error_pct"]):
            best = row
    return best


def judge(rows, least=LEAST_PATHS, bound=BOUND_PCT):
    """Misses past the bound, and the count of compared paths; fewer than `least` compared paths fail."""
    compared = sorted({row["path"] for row in rows if row["status"] == "compared"})
    misses = [row for row in rows if row["status"] == "compared" and abs(row["error_pct"]) > bound]
    failures = [f"{row['library']} {row['case']}: OpenSTA {row['sta']:.5f} against ngspice {row['spice']:.5f} "
                f"({row['error_pct']:+.2f} %, past {bound:g} %)" for row in misses]
    if len(compared) < least:
        failures.append(f"{len(compared)} compared paths, fewer than {least}")
    return compared, failures


# ONE LIBRARY
@dataclass
class Library:
    """One written library with its mapped design, paths, vectors and the netlists that ngspice runs."""
    corner: object
    library: Path
    folder: Path
    design: Design
    entries: dict
    paths: list
    cases: dict  # path name: its cases
    chosen: list
    simulation: Simulation
    conditions: object
    netlists: dict  # cell: (netlist, ports)
    unused: list  # cells marked dont_use

    @property
    def timed(self):
        return [case for path in self.chosen for case in self.cases[path.name] if case.vector]


def prepare(run, corner):
    """Map designs/paths onto one written library, enumerate its paths, search their vectors and choose them."""
    from imad import flipflop
    from imad.age import read_entries
    from imad.characterise import corner_conditions
    from imad.characterise import write_netlist as fresh_netlist

    kit = run.kit
    library = BUILD / "lib" / f"{corner.name}.lib"
    if not library.is_file():
        raise PathError(f"no library {library}; run `imad run` first")
    cells = library_cells(library)
    # a cell marked dont_use has an arc left out; ABC leaves it out of the mapping, and no path need pass it
    unused = dont_use_cells(library)
    usable = [cell for cell in cells if cell not in unused]
    folder = BUILD / "paths" / corner.name
    design = map_design(library, folder, usable, flipflop.CELL)
    entries = read_entries(corner.name, cells)
    paths = enumerate_paths(design, entries, flipflop.CELL)
    simulation = Simulation(design, entries, flipflop.CELL)
    cases = {path.name: cases_of(path, design) for path in paths}
    for members in cases.values():
        for case in members:
            case.vector = simulation.search(case)
            if case.vector is None:
                case.reason = "no state of the registers and inputs holds every side pin while the path moves"
    chosen, _ = choose_paths(paths, cases)

    netlists = {}
    for cell in cells:
        path, ports = fresh_netlist(kit, cell)
        if corner.aged:
            path = BUILD / corner.name / "netlists" / f"{cell}.sp"
            if not path.is_file():
                raise PathError(f"no aged netlist {path}; run `imad age` first")
        netlists[cell] = (path, ports)
    return Library(corner, library, folder, design, {cell: entries[cell] for cell in cells}, paths, cases, chosen,
                   simulation, corner_conditions(kit, corner), netlists, unused)


def time_library(run, corner):
    """Compare OpenSTA with ngspice on every chosen path of one written library."""
    from imad import flipflop, jobs

    prepared = prepare(run, corner)
    design, paths, cases, chosen, simulation, conditions, netlists, unused, timed = (
        prepared.design, prepared.paths, prepared.cases, prepared.chosen, prepared.simulation, prepared.conditions,
        prepared.netlists, prepared.unused, prepared.timed)
    entries = prepared.entries
    usable = [cell for cell in entries if cell not in unused]
    folder = prepared.folder

    started = time.time()
    report, sta_cpu = run_sta(prepared.library, folder / "mapped.v", timed, folder)
    sta_wall = time.time() - started
    arrivals = parse_sta(report, timed)
    stages = sta_stages(report, timed)

    decks = [path_deck(conditions, design, case, netlists, simulation, flipflop.CELL, flipflop.latch_levels)
             for case in timed if arrivals[case.name] is not None]
    started = time.time()
    results = jobs.run_decks(decks, run, f"{corner.name} timed paths")
    spice_wall = time.time() - started
    records = {result.tags["case"]: result.records[result.tags["case"]] for result in results}
    spice_cpu = sum(result.cpu_seconds for result in results)

    rows = []
    for path in paths:
        for case in cases[path.name]:
            row = {"library": corner.name, "path": path.name, "case": case.name, "launch_edge": case.launch_edge,
                   "pins": " ".join(f"{pin}{'^' if edge == 'rise' else 'v'}" for pin, _, edge in case.pins),
                   "cells": " ".join(path.cells), "arcs": " ".join(stage.arc for stage in path.stages),
                   "signature": signature(case, design), "chosen": path in chosen, "vector": case.vector}
            if case.vector is None:
                row.update(status="unreachable", reason=case.reason)
            elif path not in chosen:
                row.update(status="not chosen")
            elif arrivals[case.name] is None:
                row.update(status="untimed", reason="OpenSTA found no path by these pins and edges: an arc on it "
                                                    "is left out of the library")
            else:
                record = records[case.name]
                spice = spice_arrival(record, case, conditions.vdd, conditions.time_unit)
                row.update(status="compared", sta=arrivals[case.name], spice=spice,
                           error_pct=error_pct(arrivals[case.name], spice),
                           stages=stage_rows(stages[case.name], spice_stages(record, case, conditions.time_unit),
                                             arrivals[case.name], spice, conditions.time_unit,
                                             f"{corner.name} {case.name}"))
            rows.append(row)
    times = {"sta_cpu": sta_cpu, "sta_wall": sta_wall, "spice_cpu": spice_cpu, "spice_wall": spice_wall,
             "spice_runs": len(decks), "time_unit": conditions.time_unit}
    times["uncovered"] = uncovered(rows, paths, {cell: entries[cell] for cell in usable}, flipflop.CELL)
    times["dont_use"] = unused
    return rows, times


def uncovered(rows, paths, entries, flop_cell):
    """Combinational cells and conditional arcs of the library that no compared path passes."""
    compared = {row["path"] for row in rows if row["status"] == "compared"}
    passed = set()
    for path in paths:
        if path.name in compared:
            passed |= {stage.cell for stage in path.stages}
            passed |= {(stage.cell, stage.arc) for stage in path.stages if stage.when}
    wanted = [cell for cell in entries if cell != flop_cell]
    wanted += [(cell, arc["name"]) for cell in wanted for arc in entries[cell]["arcs"] if arc["when"]]
    return [item if isinstance(item, str) else f"{item[0]} {item[1]}" for item in wanted if item not in passed]


# ALL LIBRARIES
def time_libraries(run, corners):
    """Every library of the corners, the aged-over-fresh ratio of each path compared at an aged corner and its
    fresh corner, and the report; raises after the report where a library misses."""
    rows, times, failures = [], {}, []
    for corner in corners:
        own, times[corner.name] = time_library(run, corner)
        compared, missed = judge(own)
        failures += [f"{corner.name}: {text}" for text in missed]
        if times[corner.name]["uncovered"]:
            failures.append(f"{corner.name}: no compared path passes {', '.join(times[corner.name]['uncovered'])}")
        rows += own
        print(f"{corner.name}: {len(compared)} compared paths, "
              f"{sum(row['status'] == 'compared' for row in own)} edge cases, "
              f"{sum(row['status'] == 'untimed' for row in own)} untimed, "
              f"{sum(row['status'] == 'unreachable' for row in own)} unreachable"
              + (f"; worst {worst([row for row in own if row['status'] == 'compared'])['error_pct']:+.2f} %"
                 if compared else "")
              + (f"; dont_use, so not mapped: {', '.join(times[corner.name]['dont_use'])}"
                 if times[corner.name]["dont_use"] else ""), flush=True)
    ratios = aged_ratios(rows, corners)
    path = write_report(run.id, rows, ratios, times)
    (BUILD / "reports" / "paths.json").write_text(json.dumps({"run": run.id, "rows": rows, "ratios": ratios,
                                                               "times": times}, indent=1) + "\n")
    print(f"wrote {path}", flush=True)
    if failures:
        raise PathError("timed paths missed:\n  " + "\n  ".join(failures))
    return rows, ratios, times
