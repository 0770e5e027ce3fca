from dataclasses import dataclass

from imad import constraintcheck, jobs
from imad.bisection import check_proof, proof_trials, solve
from imad.characterise import (CharacteriseError, _base, capacitance_deck, corner_points, delay_tables,
                               edge_decks, energy_table, lattice, merged, pin_capacitance, power_points, slowest,
                               write_netlist)
from imad.flopbench import (CELL, CONSTRAINT_INDEX, PINS, RESOLUTION, SETTLED, START_TOLERANCE, TABLES,
                            ConstraintError, check_latch_nodes, entries, latch_levels, start_states)
from imad.spice import Deck, number, render


# ARCS
@dataclass(frozen=True)
class FlopEdge:
    """One output edge of a clock or reset arc, in the shape that the delay decks take."""
    pin: str
    output: str
    timing_type: str  # rising_edge, clear or preset
    sense: str
    edge: str  # output edge
    data: int = 0  # D while the clock rises

    @property
    def name(self):
        return f"{self.pin}->{self.output}"

    @property
    def input_edge(self):
        return "rise" if self.pin == "CLK" else "fall"

    def output_edge(self, input_edge):
        return self.edge

    @property
    def before(self):
        """Q before the edge: the opposite of D for a clock edge, high for a reset."""
        return 1 - self.data if self.pin == "CLK" else 1

    def start(self, vdd):
        level = self.before if self.output == "Q" else 1 - self.before
        return level * vdd


ARC_EDGES = (
    FlopEdge("CLK", "Q", "rising_edge", "non_unate", "rise", 1),
    FlopEdge("CLK", "Q", "rising_edge", "non_unate", "fall", 0),
    FlopEdge("CLK", "Q_N", "rising_edge", "non_unate", "rise", 0),
    FlopEdge("CLK", "Q_N", "rising_edge", "non_unate", "fall", 1),
    FlopEdge("RESET_B", "Q", "clear", "positive_unate", "fall"),
    FlopEdge("RESET_B", "Q_N", "preset", "negative_unate", "rise"),
)


def flop_edge(arc_name, output_edge):
    """The clock or reset arc edge of this name and output edge."""
    for edge in ARC_EDGES:
        if (edge.name, edge.edge) == (arc_name, output_edge):
            return edge
    raise CharacteriseError(f"{CELL} has no arc {arc_name} with output edge {output_edge}")


def arc_names():
    names = []
    for edge in ARC_EDGES:
        if edge.name not in names:
            names.append(edge.name)
    return names


def legal_sides(edge):
    """Side levels that the edge allows: D and RESET_B are fixed for a clock edge; a reset takes any CLK and D."""
    if edge.pin == "CLK":
        return [(("D", edge.data), ("RESET_B", 1))]
    return [(("CLK", clock), ("D", data)) for clock in (0, 1) for data in (0, 1)]


def initial_levels(edge, side, vdd):
    levels = dict(side)
    state = latch_levels(levels.get("CLK", 0), levels.get("D", 0), 1, edge.before)
    return [(node, number(level * vdd)) for node, level in state]


def edge_key(edge):
    return (edge.name, edge.edge)


def edge_decks_of(conditions, netlist, ports, edge, side, grid_points, tags, energy=(), alters=None):
    tags = dict(tags, cell=CELL, arc=edge.name, edge=edge.edge, label=f"{tags.get('label', '')}{edge.edge}_")
    return edge_decks("delay.sp.j2", conditions, CELL, ports, netlist, edge, side, edge.input_edge, grid_points,
                      tags, energy=energy, initial=initial_levels(edge, side, conditions.vdd), alters=alters)


def check_start(edge, record, vdd, where):
    if abs(record["start"] - edge.start(vdd)) > START_TOLERANCE * vdd:
        raise CharacteriseError(f"{CELL} {edge.name} {edge.edge} {where}: output at {record['start']:.4f} V before "
                                f"the edge, not within {START_TOLERANCE:.1%} of {edge.start(vdd):g} V")


def choose_sides(run, conditions, netlist, ports, grid, label=""):
    """The side states that every arc edge is tabled in. A clock edge has one. A reset edge keeps both CLK
    levels, each with the D of the larger summed delay at the grid's corners, and its table is the larger of
    the two at each point: at slow_1p08V_125C RESET_B to Q_N is 8 ps slower with CLK low at 18.6 ps and 1 fF,
    and 182 ps slower with CLK high at 2.5074 ns. D moved it by at most 0.6 ps at those corners."""
    chosen, decks = {}, []
    for edge in ARC_EDGES:
        sides = legal_sides(edge)
        if len(sides) == 1:
            chosen[edge_key(edge)] = tuple(sides)
            continue
        index_1, index_2 = grid.index(CELL, edge.name)
        for number_, side in enumerate(sides):
            decks += edge_decks_of(conditions, netlist, ports, edge, side, corner_points(index_1, index_2),
                                   {"state": side, "label": f"{label}s{number_}_"})
    delays = {}
    for result in jobs.run_decks(decks, run, f"{conditions.corner} {CELL} side states"):
        edge = next(item for item in ARC_EDGES if edge_key(item) == (result.tags["arc"], result.tags["edge"]))
        for point_id, record in result.records.items():
            check_start(edge, record, conditions.vdd, point_id)
        delays.setdefault(edge_key(edge), {}).setdefault(result.tags["state"], []).extend(
            record["delay"] for record in result.records.values())
    for key, by_state in delays.items():
        chosen[key] = tuple(slowest({side: values for side, values in by_state.items() if dict(side)["CLK"] == clock})
                            for clock in (0, 1))
    return chosen


def slowest_records(by_side):
    """Pointwise the larger delay and the larger slew over the side states; energy goes with the delay."""
    points = set.intersection(*(set(records) for records in by_side))
    if any(set(records) != points for records in by_side):
        raise CharacteriseError(f"{CELL}: the side states were not run at the same points")
    result = {}
    for point in points:
        records = [records[point] for records in by_side]
        first = max(records, key=lambda record: record["delay"])
        result[point] = dict(first, slew=max(record["slew"] for record in records))
    return result


def arc_tables(run, conditions, netlist, ports, grid, sides, label="", delays=True):
    """Delay, slew and internal energy of every arc edge on its grid, and the tables by arc; each side state's
    own delay and slew go under state_tables, for the sensitivity model. delays=False runs the points of the
    power index alone and leaves the delay and slew tables to the model."""
    power_1, power_2 = conditions.cell_index(CELL)
    decks = []
    for edge in ARC_EDGES:
        index_1, index_2 = grid.index(CELL, edge.name)
        energy = power_points(index_1, index_2, power_1, power_2)
        points = [point for point in lattice(index_1, index_2) if delays or point[0] in energy]
        for number_, side in enumerate(sides[edge_key(edge)]):
            decks += edge_decks_of(conditions, netlist, ports, edge, side, points,
                                   {"kind": "delay", "label": f"{label}t{number_}_", "state": side},
                                   energy=set(energy))
    grouped = {}
    for result in jobs.run_decks(decks, run, f"{conditions.corner} {CELL} {label}arcs"):
        grouped.setdefault((result.tags["arc"], result.tags["edge"]), {}).setdefault(result.tags["state"],
                                                                                     []).append(result)
    arcs = {}
    for edge in ARC_EDGES:
        by_side = []
        for side in sides[edge_key(edge)]:
            records = merged(grouped[edge_key(edge)][side])
            for point_id, record in records.items():
                check_start(edge, record, conditions.vdd, point_id)
            by_side.append(records)
        records = slowest_records(by_side)
        index_1, index_2 = grid.index(CELL, edge.name)
        arc = arcs.setdefault(edge.name, {"pin": edge.pin, "output": edge.output, "name": edge.name,
                                          "timing_type": edge.timing_type, "sense": edge.sense, "when": "",
                                          "side_state": {}, "tables": {}, "state_tables": {}, "power": {}})
        if delays:
            arc["tables"].update(delay_tables(conditions, records, index_1, index_2, edge.edge))
            arc["state_tables"][edge.edge] = [delay_tables(conditions, own, index_1, index_2, edge.edge)
                                              for own in by_side]
        power = {power_id: records[point_id]
                 for point_id, power_id in power_points(index_1, index_2, power_1, power_2).items()}
        arc["power"][f"{edge.edge}_power"] = energy_table(conditions, power, power_1, power_2, edge.edge)
        arc["side_state"][edge.edge] = [[list(pair) for pair in side] for side in sides[edge_key(edge)]]
    return [arcs[name] for name in arc_names()]


# PINS AND LEAKAGE
CAPACITANCE_SIDES = {"CLK": (("D", 0), ("RESET_B", 1)), "D": (("CLK", 1), ("RESET_B", 1)),
                     "RESET_B": (("CLK", 0), ("D", 0))}


def capacitance_decks(conditions, netlist, ports):
    """Charge into each input over a full swing with Q low and held: D moves with the master closed."""
    decks = []
    for pin, side in CAPACITANCE_SIDES.items():
        levels = dict(side)
        state = latch_levels(levels.get("CLK", 0), levels.get("D", 0), levels.get("RESET_B", 1), 0)
        decks.append(capacitance_deck(conditions, CELL, ports, netlist, pin, side, ["Q", "Q_N"],
                                      [(node, number(level * conditions.vdd)) for node, level in state]))
    return decks


def leakage_decks(conditions, netlist, ports, states):
    """One deck for each input and stored state, the operating point guided to the state by .nodeset."""
    decks = []
    for number_, (when, levels) in enumerate(states):
        state = latch_levels(levels["CLK"], levels["D"], levels["RESET_B"], levels["Q"])
        text = render("flop_leakage.sp.j2", **_base(conditions, CELL, ports, netlist), when=when, output="Q",
                      state=[(pin, number(levels[pin] * conditions.vdd)) for pin in PINS],
                      initial=[(node, number(level * conditions.vdd)) for node, level in state], id=f"s{number_}")
        decks.append(Deck(f"leakage_{CELL}_s{number_}", text, [f"s{number_}"], 0,
                          {"cell": CELL, "kind": "leakage", "when": when, "stored": levels["Q"]}))
    return decks


def leakage_value(conditions, result):
    [record] = result.records.values()
    expected = result.tags["stored"] * conditions.vdd
    if abs(record["stored"] - expected) > SETTLED * conditions.vdd:
        raise CharacteriseError(f"{CELL} leakage state {result.tags['when']}: Q settled at {record['stored']:.3f} V, "
                                "not in the state named")
    return record["power"] / conditions.leakage_unit

# CELL
def written_values(values):
    """Seconds of every Liberty table by entry: the largest over the benches of that table."""
    written = {}
    for table in TABLES:
        own = written.setdefault(table.liberty, {})
        for entry, value in values[table.name].items():
            own[entry] = max(own.get(entry, value), value)
    return written


def constraint_groups(values, time_unit):
    """Liberty constraint groups from solved values, a group per pin, timing type and related pin."""
    groups = {}
    index = list(CONSTRAINT_INDEX)
    for (pin, related, timing_type, name), solved in written_values(values).items():
        group = groups.setdefault((pin, related, timing_type), {"pin": pin, "related_pin": related,
                                                                "timing_type": timing_type, "tables": {}})
        if timing_type == "min_pulse_width":
            group["tables"][name] = {"index_1": index,
                                     "values": [solved[f"e{i}"] / time_unit for i in range(len(index))]}
        else:
            group["tables"][name] = {
                "index_1": index, "index_2": index,
                "values": [[solved[f"e{i}_{j}"] / time_unit for j in range(len(index))] for i in range(len(index))]}
    return list(groups.values())


def characterise_flop(run, conditions, grid, netlist, ports, sides=None, fresh_values=None, label="",
                      delays=True):
    """Arcs, constraints, capacitance, leakage and energy of the flip-flop on one netlist; `sides` and
    `fresh_values` come from the fresh corner when the netlist is aged, and delays=False leaves the delay and
    slew tables to the sensitivity model."""
    from imad import logic
    kit = run.kit
    check_latch_nodes(netlist.read_text())
    sequential = logic.read_sequential(kit.require(kit.verilog), kit.require(kit.udp_verilog), CELL)
    if sides is None:
        sides = choose_sides(run, conditions, netlist, ports, grid, label)
    arcs = arc_tables(run, conditions, netlist, ports, grid, sides, label, delays)

    starts = start_states(run, conditions, netlist, ports, TABLES, label)
    values, brackets = solve(run, conditions, netlist, ports, starts, fresh_values, label)
    proof = proof_trials(run, conditions, netlist, ports, starts, brackets, label)
    check_proof(proof)
    second = constraintcheck.sweep(run, conditions, netlist, ports, values, label)
    for row in second:
        print(f"{conditions.corner} {label}second simulation {row['table']} {row['entry']}: written "
              f"{row['written_ps']:.2f} ps, swept {row['swept_ps']} ps", flush=True)
    constraintcheck.check_sweep(second)

    states = logic.sequential_states(sequential)
    results = jobs.run_decks(capacitance_decks(conditions, netlist, ports)
                             + leakage_decks(conditions, netlist, ports, states),
                             run, f"{conditions.corner} {CELL} {label}pins and leakage")
    pins, leakage = {}, []
    for result in results:
        if result.tags["kind"] == "capacitance":
            pins[result.tags["pin"]] = pin_capacitance(conditions, result)
        else:
            leakage.append({"when": result.tags["when"], "value": leakage_value(conditions, result)})
    entry = {
        "cell": CELL,
        "area": kit.area(CELL),
        "inputs": list(sequential.inputs),
        "outputs": list(sequential.outputs),
        "functions": dict(sequential.functions),
        "ff": {"state": list(sequential.state), "clocked_on": sequential.clocked_on,
               "next_state": sequential.next_state, "clear": sequential.clear},
        "clock_pins": [sequential.clocked_on],
        "data_pins": ["D"],
        "pins": {pin: pins[pin] for pin in sequential.inputs},
        "leakage": sorted(leakage, key=lambda item: item["when"]),
        "arcs": arcs,
        "constraints": constraint_groups(values, conditions.time_unit),
        "constraint_values_s": values,
        "constraint_trials": {bracket.name: bracket.trials for bracket in brackets},
        "proof": proof,
        "second_simulation": second,
    }
    return entry


# GRID
class EdgeArc:
    """A clock or reset arc as the grid refinement sees it: its cache is keyed by output edge."""

    def __init__(self, name):
        self.name = name
        self.edges = [edge for edge in ARC_EDGES if edge.name == name]

    def output_edge(self, key):
        return key


def refine_grid(run, conditions):
    """The delay index of every arc of the flip-flop, refined as `imad grid` refines a combinational arc: on
    the fresh netlist and with every pMOS at s_max, in the side states of the fresh netlist."""
    from imad.grid import (ArcGrid, KitGrid, aged_netlists, check_final, dump_lattices, larger, refine,
                           report_lines)
    from imad.paths import BUILD

    kit = run.kit
    netlist, ports = write_netlist(kit, CELL)
    check_latch_nodes(netlist.read_text())
    s_max, aged = aged_netlists(run, conditions.corner, [CELL])
    sides = choose_sides(run, conditions, netlist, ports, KitGrid(conditions), "grid_")
    grids = []
    for name in arc_names():
        arc = EdgeArc(name)
        grid = ArcGrid(CELL, arc, None, conditions.cell_index(CELL))
        grid.cache = {netlist_name: {edge.edge: {} for edge in arc.edges} for netlist_name in ("fresh", "aged")}
        grids.append(grid)

    def point_decks(grid, netlist_name, path, key, points, label):
        edge = next(item for item in grid.arc.edges if item.edge == key)
        decks = []
        for state, side in enumerate(sides[edge_key(edge)]):
            decks += edge_decks_of(conditions, path, ports, edge, side, points, {"label": f"{label}t{state}_"})
        return decks

    def combine(point_id, key, records):
        edge = next(item for item in ARC_EDGES if item.edge == key)
        for record in records:
            check_start(edge, record, conditions.vdd, point_id)
        return larger(point_id, key, records)

    refine(run, conditions, grids, {CELL: {"fresh": netlist, "aged": aged[CELL][0]}}, point_decks, combine,
           f"{CELL} ")
    print("\n".join(report_lines(grids)), flush=True)
    dump_lattices(BUILD / conditions.corner / "grid" / f"lattices_{CELL}.json", grids)
    check_final(conditions.corner, grids)
    return s_max, grids


def sides_of(entry):
    """Side states of every arc edge, as stored in a characterised flip-flop."""
    return {(arc["name"], edge): tuple(tuple((name, int(level)) for name, level in side) for side in sides)
            for arc in entry["arcs"] for edge, sides in arc["side_state"].items()}


def write_entry(corner_name, entry):
    import json

    from imad.paths import BUILD

    folder = BUILD / corner_name / "cells"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{CELL}.json").write_text(json.dumps(entry, indent=1) + "\n")


# REPORT
KINDS = {"setup_rising": "setup", "hold_rising": "hold", "recovery_rising": "recovery", "removal_rising": "removal",
         "min_pulse_width": "pulse width"}


def largest_changes(fresh, aged):
    """Largest aged-over-fresh change in ps of each constraint kind, with its table and entry; the first
    entry wins a tie."""
    largest = {}
    for table in TABLES:
        kind = KINDS[table.timing_type]
        for entry, constrained, related in entries(table):
            if entry not in fresh.get(table.name, {}) or entry not in aged.get(table.name, {}):
                raise ConstraintError(f"{table.name} {entry} is missing from the fresh or the aged values")
            change = (aged[table.name][entry] - fresh[table.name][entry]) * 1e12
            if kind not in largest or abs(change) > abs(largest[kind]["change_ps"]):
                largest[kind] = {"table": table.name, "entry": entry, "constrained_ns": constrained,
                                 "related_ns": related, "fresh_ps": fresh[table.name][entry] * 1e12,
                                 "aged_ps": aged[table.name][entry] * 1e12, "change_ps": change}
    return largest


def report_lines(run_id, corner_name, fresh_entry, aged_entry):
    """Every constraint table fresh against aged, in ps, and the largest change of each kind."""
    fresh, aged = fresh_entry["constraint_values_s"], aged_entry["constraint_values_s"]
    lines = [f"# {CELL} constraints, fresh and aged", "",
             f"Generated by imad/flipflop.py from run {run_id}. Each value is the passing end of a bisection to "
             f"{RESOLUTION * 1e12:g} ps on the kit's netlist (fresh) and on the netlist of {corner_name} (aged); "
             "every entry is in ps as fresh / aged.", "",
             "| kind | largest change (ps) | table | constrained slew (ns) | related slew (ns) | fresh (ps) | aged (ps) |",
             "|---|---|---|---|---|---|---|"]
    for kind, row in largest_changes(fresh, aged).items():
        lines.append(f"| {kind} | {row['change_ps']:+.1f} | {row['table']} | {row['constrained_ns']:g} | "
                     f"{row['related_ns']:g} | {row['fresh_ps']:.1f} | {row['aged_ps']:.1f} |")
    for table in TABLES:
        lines += ["", f"## {table.name}", ""]
        if table.pulse:
            lines += ["| slew (ns) | " + " | ".join(f"{slew:g}" for slew in CONSTRAINT_INDEX) + " |",
                      "|---" * (len(CONSTRAINT_INDEX) + 1) + "|",
                      "| fresh / aged | " + " | ".join(
                          f"{fresh[table.name][f'e{i}'] * 1e12:.1f} / {aged[table.name][f'e{i}'] * 1e12:.1f}"
                          for i in range(len(CONSTRAINT_INDEX))) + " |"]
            continue
        lines += ["| constrained \\ related (ns) | " + " | ".join(f"{slew:g}" for slew in CONSTRAINT_INDEX) + " |",
                  "|---" * (len(CONSTRAINT_INDEX) + 1) + "|"]
        for i, slew in enumerate(CONSTRAINT_INDEX):
            lines.append(f"| {slew:g} | " + " | ".join(
                f"{fresh[table.name][f'e{i}_{j}'] * 1e12:.1f} / {aged[table.name][f'e{i}_{j}'] * 1e12:.1f}"
                for j in range(len(CONSTRAINT_INDEX))) + " |")
    lines += ["", "## Second simulations", "",
              f"One entry of every table is run again on the bisection's bench {RESOLUTION * 1e12:g} ps above (must "
              "pass) and below (must fail) its written value.", "",
              "| netlist | table | entry | value (ps) | side | offset (ps) | verdict |", "|---|---|---|---|---|---|---|"]
    for name, entry in (("fresh", fresh_entry), ("aged", aged_entry)):
        for row in entry["proof"]:
            lines.append(f"| {name} | {row['table']} | {row['entry']} | {row['value_ps']:.2f} | {row['side']} | "
                         f"{row['offset_ps']:.2f} | {'pass' if row['passed'] else 'fail'} |")
    lines += ["", "The same entry is then swept on a bench of its own (imad/constraintcheck.py): no .ic, a "
              "running clock cycle ahead of every trial, trials "
              f"{constraintcheck.SWEEP_STEP * 1e12:g} ps apart about the written value, and the boundary "
              "interpolated where the output turns late by 10 % (or, for removal, leaves its rail by 10 % of the "
              f"supply). It fails past {constraintcheck.BOUND * 1e12:g} ps.", "",
              "| netlist | table | entry | written (ps) | swept (ps) | written - swept (ps) |", "|---|---|---|---|---|---|"]
    for name, entry in (("fresh", fresh_entry), ("aged", aged_entry)):
        for row in entry["second_simulation"]:
            lines.append(f"| {name} | {row['table']} | {row['entry']} | {row['written_ps']:.2f} | "
                         f"{row['swept_ps']:.2f} | {row['difference_ps']:+.2f} |")
    return lines


def change_lines(before_run, before, after_run, after):
    """The change of every written constraint from one run to another, by netlist, and its largest of each
    kind; `before` and `after` map fresh and aged to their constraint values."""
    lines = ["", f"## Change from run {before_run} to run {after_run}", "",
             "Each row is the entry of each netlist and kind whose written value moved most between the two runs.",
             "",
             "| netlist | kind | largest change (ps) | table | constrained slew (ns) | related slew (ns) | "
             f"{before_run} (ps) | {after_run} (ps) |", "|---|---|---|---|---|---|---|---|"]
    for name in ("fresh", "aged"):
        for kind, row in largest_changes(before[name], after[name]).items():
            lines.append(f"| {name} | {kind} | {row['change_ps']:+.1f} | {row['table']} | {row['constrained_ns']:g} | "
                         f"{row['related_ns']:g} | {row['fresh_ps']:.1f} | {row['aged_ps']:.1f} |")
    return lines
