import json
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from imad import jobs, logic
from imad.kit import cell_index
from imad.netlist import NMOS, PMOS
from imad.netlist import value as spice_value
from imad.paths import BUILD, DATA
from imad.spice import Deck, number, render

T0 = 50e-12  # quiet time before the input edge
# Largest time step of a delay or energy transient. With the step set by a slow input ramp alone (about 100 ps),
# the 20 to 80 % slew of sg13g2_buf_8 at 1.65 ns and 0.2 to 0.26 pF scattered by up to 50 ps about a smooth curve;
# with 20 ps it is smooth and within 1.4 ps of a 5 ps step.
MOST_STEP = 20e-12
# The input ramp of a delay or energy deck has a vertex at every tenth of its length, where ngspice places a
# breakpoint, so a fast ramp is resolved without a step of a twentieth of the ramp over the whole window. That
# step ran a 19 ns sg13g2_mux2_1 window at 1.55 ps; with the vertices the deck took a third of its CPU. Over four
# decks, delays and slews stayed within 0.76 of the larger of 1 % and 0.5 ps of a run at a quarter of the old
# step, against 0.78 with the old step (B9 of the design review).
RAMP_VERTICES = 10
POINTS_PER_DECK = 25

UNIT_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class CharacteriseError(Exception):
    pass


def unit_scale(value, base):
    """Scale of a Liberty unit in SI: '1ns' or [1, 'pf'] with base 's' or 'f'."""
    if isinstance(value, list):
        amount, unit = float(value[0]), str(value[1]).lower()
    else:
        match = re.fullmatch(r"\s*([\d.]+)\s*([a-zA-Z]+)\s*", str(value))
        if not match:
            raise CharacteriseError(f"unreadable Liberty unit {value!r}")
        amount, unit = float(match.group(1)), match.group(2).lower()
    if not unit.endswith(base.lower()):
        raise CharacteriseError(f"unit {value!r} is not in {base}")
    prefix = unit[: -len(base)]
    if prefix not in UNIT_PREFIX:
        raise CharacteriseError(f"unknown prefix in unit {value!r}")
    return amount * UNIT_PREFIX[prefix]


@dataclass
class Conditions:
    """One corner's supply, temperature, models and the kit's measurement conventions."""
    corner: str
    section: str
    vdd: float
    temp: float
    header: dict
    kit_index: tuple  # the kit's delay table template
    liberty: Path = None  # the kit's Liberty of the corner, for each cell's own index

    @property
    def time_unit(self):
        return unit_scale(self.header["time_unit"], "s")

    @property
    def cap_unit(self):
        return unit_scale(self.header["capacitive_load_unit"], "f")

    @property
    def energy_unit(self):
        """Liberty's energy unit: the capacitance unit times the voltage unit squared."""
        return self.cap_unit * unit_scale(self.header["voltage_unit"], "v") ** 2

    @property
    def leakage_unit(self):
        return unit_scale(self.header["leakage_power_unit"], "w")

    def cell_index(self, cell):
        """The kit's 7x7 delay index of one cell; only the index is read, never a table value."""
        if self.liberty is None:
            raise CharacteriseError(f"{self.corner}: no kit Liberty to read the index of {cell} from")
        return cell_index(self.liberty, cell)

    def threshold(self, kind, edge):
        return self.vdd * float(self.header[f"{kind}_threshold_pct_{edge}"]) / 100

    def slew_points(self, edge):
        lower = self.vdd * float(self.header[f"slew_lower_threshold_pct_{edge}"]) / 100
        upper = self.vdd * float(self.header[f"slew_upper_threshold_pct_{edge}"]) / 100
        return (lower, upper) if edge == "rise" else (upper, lower)

    def ramp(self, slew, edge):
        """Whole ramp time in seconds of a straight input edge with the table slew `slew`."""
        lower = float(self.header[f"slew_lower_threshold_pct_{edge}"])
        upper = float(self.header[f"slew_upper_threshold_pct_{edge}"])
        derate = float(self.header["slew_derate_from_library"])
        return slew * self.time_unit * derate / ((upper - lower) / 100)

    def slew_value(self, seconds):
        return seconds / float(self.header["slew_derate_from_library"]) / self.time_unit


REFERENCE_WIDTH = 0.74e-6  # the nMOS of sg13g2_inv_1, for which 5 ns/pF of output edge holds


def output_width(netlist, output):
    """Smaller of the summed pMOS and nMOS widths on the output node, in m, which sets how fast it moves."""
    widths = {PMOS: 0.0, NMOS: 0.0}
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in widths:
            continue
        parameters = dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field)
        if output in (fields[1], fields[3]):
            if "w" not in parameters:
                raise CharacteriseError(f"{netlist}: {fields[0]} has no width")
            widths[fields[5]] += spice_value(parameters["w"]) * spice_value(parameters.get("m", "1"))
    if not all(widths.values()):
        raise CharacteriseError(f"{netlist}: output {output} has no pMOS or no nMOS on it")
    return min(widths.values())


def window(ramp, load, width=REFERENCE_WIDTH):
    """Step and stop time of a transient: the step follows the expected output edge, which is faster for a wider
    output stage, and the stop follows the input ramp and that edge; the ramp itself is resolved by its vertices.
    The stop keeps twice the margin, because the output width does not see a series stack: aged sg13g2_a21oi_2
    (2.24 um) at 0.6 pF had settled only to 0.977 of VDD at a stop scaled by the full width ratio. sg13g2_buf_8 at
    2.4 pF stops at 37 ns instead of 145 ns."""
    strength = min(1.0, REFERENCE_WIDTH / width)
    output_edge = 20e-12 + 5e-9 * load / 1e-12 * strength
    step = max(min(output_edge / 10, MOST_STEP), 0.1e-12)
    stop = T0 + ramp + 1e-9 + 60e-9 * load / 1e-12 * min(1.0, 2 * strength)
    return step, stop


def stop_voltage(conditions, output_edge):
    """Output voltage at which a delay transient may end, once its input has also passed its threshold: halfway
    from the last threshold that the delay and slew measure to the rail. A transient that ends there has the same
    time points up to it, so its delay and slew are the same as over the whole window; only a point that also
    measures energy runs to the settled end.
    Stopping there cut a 25-point sg13g2_mux2_1 deck from 14.4 s to 4.1 s of CPU with equal results."""
    levels = [conditions.threshold("output", output_edge)] + list(conditions.slew_points(output_edge))
    if output_edge == "rise":
        return (max(levels) + conditions.vdd) / 2
    return min(levels) / 2


def opposite(edge):
    return "fall" if edge == "rise" else "rise"


def corner_conditions(kit, corner):
    """Conditions of a corner; an aged corner takes its fresh corner's models, supply and kit header."""
    from imad.corners import corner as find_corner

    base = find_corner(corner.fresh) if corner.aged else corner
    return Conditions(corner.name, kit.process_section(base.process), base.vdd, base.temp,
                      kit.liberty_header(base.name), kit.timing_index(base.name), kit.require(kit.liberty(base.name)))


def write_netlist(kit, cell):
    text, ports = kit.subcircuit(cell)
    path = BUILD / "netlists" / f"{cell}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {cell} as in the kit's {kit.cell_spice.name}\n" + text)
    return path, ports


# DECKS
def _base(conditions, cell, ports, netlist):
    return {
        "cell": cell,
        "corner": conditions.corner,
        "section": conditions.section,
        "netlist": str(netlist),
        "temp": number(conditions.temp),
        "vdd": number(conditions.vdd),
        "ports": " ".join(ports),
    }


def _levels(conditions, state):
    return [(name, number(level * conditions.vdd)) for name, level in state]


def edge_decks(template, conditions, cell, ports, netlist, arc, state, input_edge, grid_points, tags, energy=(),
               initial=(), alters=None):
    """Decks of one arc edge over (slew, load) points, in chunks; a delay deck also measures the supply charge
    at the point ids in `energy`, whose transient is the same as an energy deck's. `initial` holds the .ic
    levels of a flip-flop's latch nodes, and the deck then reports the output level before the edge. `alters`
    gives a point the DC values of sources in the netlist (its NBTI gate sources) before its transient."""
    output_edge = arc.output_edge(input_edge)
    start, end = (0.0, conditions.vdd) if input_edge == "rise" else (conditions.vdd, 0.0)
    slew_from, slew_to = conditions.slew_points(output_edge)
    stop_level = stop_voltage(conditions, output_edge)
    levels = [start + (end - start) * k / RAMP_VERTICES for k in range(1, RAMP_VERTICES + 1)]
    width = output_width(netlist, arc.output)
    points = []
    for point_id, slew, load in grid_points:
        ramp = conditions.ramp(slew, input_edge)
        farads = load * conditions.cap_unit
        step, stop = window(ramp, farads, width)
        end_time = stop - 2 * step
        # the tail average of the supply current stands for leakage, because a single sample rings
        tail = end_time - (end_time - T0) / 4
        pwl = [(0.0, start), (T0, start)] + [(T0 + ramp * k / RAMP_VERTICES, level)
                                             for k, level in enumerate(levels, 1)]
        points.append({"id": point_id, "pwl": " ".join(f"{number(time)} {number(level)}" for time, level in pwl),
                       "ramp": number(ramp), "load": number(farads), "step": number(step),
                       "stop": number(stop), "end": number(end_time), "tail": number(tail),
                       "window": number(end_time - T0), "energy": point_id in energy,
                       "alters": (alters or {}).get(point_id, [])})
    decks = []
    for first in range(0, len(points), POINTS_PER_DECK):
        chunk = points[first:first + POINTS_PER_DECK]
        text = render(
            template,
            **_base(conditions, cell, ports, netlist),
            pin=arc.pin,
            output=arc.output,
            input_edge=input_edge,
            output_edge=output_edge,
            side=_levels(conditions, state),
            t0=number(T0),
            input_threshold=number(conditions.threshold("input", input_edge)),
            output_threshold=number(conditions.threshold("output", output_edge)),
            slew_from=number(slew_from),
            slew_to=number(slew_to),
            stop_level=number(stop_level),
            initial=list(initial),
            before=number(T0 / 2),
            points=chunk,
        )
        # the arc's name holds its condition, so the two conditional arcs of one pin keep decks of their own
        name = f"{template.split('.')[0]}_{cell}_{arc.name}_{input_edge}_{tags.get('label', '')}{first}"
        decks.append(Deck(re.sub(r"[^\w]", "_", name), text, [point["id"] for point in chunk], len(chunk),
                          dict(tags, input_edge=input_edge, output_edge=output_edge)))
    return decks


# SIDE STATES
def slowest(delays):
    """The side state with the largest summed delay; the first listed wins a tie."""
    if not delays:
        raise CharacteriseError("no side state to choose from")
    best = None
    for state, values in delays.items():
        if not values:
            raise CharacteriseError(f"side state {state} has no delays")
        total = sum(values)
        if best is None or total > best[1]:
            best = (state, total)
    return best[0]


def corner_points(index_1, index_2):
    return [(f"c{i}{j}", x, y) for i, x in enumerate((index_1[0], index_1[-1]))
            for j, y in enumerate((index_2[0], index_2[-1]))]


def corner_ids(index_1, index_2):
    """Lattice ids of the grid's four corners."""
    return [f"p{i}_{j}" for i in (0, len(index_1) - 1) for j in (0, len(index_2) - 1)]


def larger_records(by_state):
    """Pointwise the larger delay and the larger slew over the runs of every side state, each on its own; the other
    figures of a point (energy among them) are the first state's."""
    if not by_state:
        raise CharacteriseError("no side state was run")
    points = set(by_state[0])
    if any(set(records) != points for records in by_state):
        raise CharacteriseError("the side states were not run at the same points")
    return {point: dict(by_state[0][point], delay=max(records[point]["delay"] for records in by_state),
                        slew=max(records[point]["slew"] for records in by_state))
            for point in by_state[0]}


def ordered_states(arc, by_state, index_1, index_2):
    """The arc's legal side states with the one of the largest summed delay at the grid's four corners first,
    then the others in their legal order. The first is the state of the arc's energy, of its input's pin
    capacitance and of a timed path's vector."""
    corners = corner_ids(index_1, index_2)
    delays = {state: [records[point]["delay"] for point in corners] for state, records in zip(arc.states, by_state)}
    first = slowest(delays)
    return [first] + [state for state in arc.states if state != first]


# GRID
class Grid:
    def __init__(self, corner, path=None):
        self.path = Path(path) if path else DATA / "grids" / f"{corner}.toml"
        if not self.path.is_file():
            raise CharacteriseError(f"no grid file {self.path}; run `imad grid --corner {corner}` first")
        self.table = tomllib.loads(self.path.read_text())

    def index(self, cell, arc):
        try:
            entry = self.table[cell][arc]
        except KeyError:
            raise CharacteriseError(f"{self.path} has no grid for {cell} {arc}") from None
        return list(entry["index_1"]), list(entry["index_2"])



def lattice(index_1, index_2):
    return [(f"p{i}_{j}", x, y) for i, x in enumerate(index_1) for j, y in enumerate(index_2)]


def power_points(index_1, index_2, power_1, power_2):
    """{delay point id: power point id} for every point of the power index, which the delay grid must hold:
    the grid grows from the kit's index by insertion, so the energy is measured in the delay transients."""
    def position(index, value):
        for number_, item in enumerate(index):
            if abs(item - value) <= 1e-9 * max(1.0, abs(value)):
                return number_
        raise CharacteriseError(f"power index value {value:g} is not on the delay grid {index}")

    return {f"p{position(index_1, x)}_{position(index_2, y)}": f"p{a}_{b}"
            for a, x in enumerate(power_1) for b, y in enumerate(power_2)}


def as_table(records, index_1, index_2, key, scale):
    values = []
    for i in range(len(index_1)):
        row = []
        for j in range(len(index_2)):
            record = records.get(f"p{i}_{j}")
            if record is None:
                raise CharacteriseError(f"point p{i}_{j} has no result")
            row.append(record[key] * scale)
        values.append(row)
    return {"index_1": index_1, "index_2": index_2, "values": values}


def merged(results):
    records = {}
    for result in results:
        records.update(result.records)
    return records


# ENERGY
def internal_energy(conditions, record, load, output_edge):
    """Supply energy of one transition less leakage, and less the load's CV^2 on a rising output, in J."""
    level = record["settled"] / conditions.vdd
    if (output_edge == "rise" and level < 0.98) or (output_edge == "fall" and level > 0.02):
        raise CharacteriseError(f"output at {level:.3f} of VDD at the end of the energy window")
    supplied = -record["charge"] - (-record["final"]) * record["window"]
    energy = conditions.vdd * supplied
    if output_edge == "rise":
        energy -= load * conditions.vdd ** 2
    return energy


def pin_capacitance(conditions, result):
    """Charge over swing of a rising and a falling input, less the DC input current, in Liberty's unit."""
    return {f"{edge}_capacitance": abs(record["charge"] - record["final"] * result.tags["window"])
            / conditions.vdd / conditions.cap_unit
            for edge, record in result.records.items()}


def leakage_power(conditions, record):
    return record["power"] / conditions.leakage_unit


def energy_table(conditions, records, index_1, index_2, output_edge):
    """Internal energy over slew and load, in Liberty's energy unit."""
    values = []
    for i in range(len(index_1)):
        row = []
        for j, load in enumerate(index_2):
            energy = internal_energy(conditions, records[f"p{i}_{j}"], load * conditions.cap_unit, output_edge)
            row.append(energy / conditions.energy_unit)
        values.append(row)
    return {"index_1": index_1, "index_2": index_2, "values": values}


# CHARACTERISATION
def characterise(run, conditions, cell_names, grid, netlists=None, side=None, delays=True):
    """Tables, capacitance, leakage and energy of the cells. Every arc edge runs in each of its legal side states,
    and its delay and slew tables hold the larger delay and the larger slew over them at each point, because
    OpenSTA applies the table of an arc with no `when` in every legal state (sg13g2_mux2_1 A0->X and A1->X).
    `netlists` replaces the kit's netlists, and `side` the side states of a fresh run; delays=False leaves the
    delay and slew tables to the sensitivity model and runs the energy in the first side state alone."""
    kit = run.kit
    cells = {}
    for cell in cell_names:
        function = logic.read_function(kit.require(kit.verilog), kit.require(kit.udp_verilog), cell)
        netlist, ports = netlists[cell] if netlists else write_netlist(kit, cell)
        cells[cell] = (function, ports, netlist)

    # delay, slew and energy
    decks = []
    for cell, (function, ports, netlist) in cells.items():
        power_1, power_2 = conditions.cell_index(cell)
        for arc in logic.arcs(function):
            index_1, index_2 = grid.index(cell, arc.name)
            for edge in ("rise", "fall"):
                if delays:
                    for number_, state in enumerate(arc.states):
                        tags = {"cell": cell, "arc": arc.name, "kind": "delay", "state": number_,
                                "label": f"s{number_}_"}
                        decks += edge_decks("delay.sp.j2", conditions, cell, ports, netlist, arc, state, edge,
                                            lattice(index_1, index_2), tags,
                                            energy=set(power_points(index_1, index_2, power_1, power_2)))
                else:
                    tags = {"cell": cell, "arc": arc.name, "kind": "energy", "label": "e"}
                    decks += edge_decks("energy.sp.j2", conditions, cell, ports, netlist, arc,
                                        side[(cell, arc.name, edge)][0], edge, lattice(power_1, power_2), tags)
    decks += leakage_decks(conditions, cells)
    results = jobs.run_decks(decks, run, f"{conditions.corner} tables")

    grouped = {}
    for result in results:
        tags = result.tags
        grouped.setdefault((tags["cell"], tags["kind"], tags.get("arc"), tags.get("input_edge"), tags.get("pin"),
                            tags.get("state")), []).append(result)

    # the side states of every arc edge, the first of the largest summed delay at the grid's corners
    by_state = {}
    if delays:
        side = {}
        for cell, (function, ports, netlist) in cells.items():
            for arc in logic.arcs(function):
                index_1, index_2 = grid.index(cell, arc.name)
                for edge in ("rise", "fall"):
                    runs = [merged(grouped[(cell, "delay", arc.name, edge, None, number_)])
                            for number_ in range(len(arc.states))]
                    by_state[(cell, arc.name, edge)] = dict(zip(arc.states, runs))
                    side[(cell, arc.name, edge)] = ordered_states(arc, runs, index_1, index_2)
    results = jobs.run_decks(capacitance_decks(conditions, cells, side), run, f"{conditions.corner} pins")
    for result in results:
        grouped.setdefault((result.tags["cell"], "capacitance", None, None, result.tags["pin"], None),
                           []).append(result)

    libraries = {}
    for cell, (function, ports, netlist) in cells.items():
        entry = {
            "cell": cell,
            "area": kit.area(cell),
            "inputs": function.inputs,
            "outputs": function.outputs,
            "functions": function.expressions,
            "pins": {},
            "leakage": [],
            "arcs": [],
        }
        for pin in function.inputs:
            [result] = grouped[(cell, "capacitance", None, None, pin, None)]
            entry["pins"][pin] = pin_capacitance(conditions, result)
        leakage = merged(grouped[(cell, "leakage", None, None, None, None)])
        for number_, state in enumerate(logic.states(function)):
            entry["leakage"].append({"when": logic.condition(state),
                                     "value": leakage_power(conditions, leakage[f"s{number_}"])})
        power_1, power_2 = conditions.cell_index(cell)
        for arc in logic.arcs(function):
            index_1, index_2 = grid.index(cell, arc.name)
            tables, power, states, own = {}, {}, {}, {}  # states: side levels by input edge, first state first
            for edge in ("rise", "fall"):
                output_edge = arc.output_edge(edge)
                order = side[(cell, arc.name, edge)]
                if delays:
                    runs = [by_state[(cell, arc.name, edge)][state] for state in order]
                    tables.update(delay_tables(conditions, larger_records(runs), index_1, index_2, output_edge))
                    if len(runs) > 1:
                        # each side state's own tables, which the sensitivity model starts from
                        own[edge] = [delay_tables(conditions, records, index_1, index_2, output_edge)
                                     for records in runs]
                    records = {power_id: runs[0][point_id] for point_id, power_id
                               in power_points(index_1, index_2, power_1, power_2).items()}
                else:
                    records = merged(grouped[(cell, "energy", arc.name, edge, None, None)])
                power[f"{output_edge}_power"] = energy_table(conditions, records, power_1, power_2, output_edge)
                states[edge] = [[list(pair) for pair in state] for state in order]
            entry["arcs"].append({
                "pin": arc.pin,
                "output": arc.output,
                "name": arc.name,
                "sense": arc.sense,
                "when": arc.when,
                "side_state": states,
                "tables": tables,
                "power": power,
            })
            if own:
                entry["arcs"][-1]["state_tables"] = own
        libraries[cell] = entry

    folder = BUILD / conditions.corner / "cells"
    folder.mkdir(parents=True, exist_ok=True)
    for cell, entry in libraries.items():
        (folder / f"{cell}.json").write_text(json.dumps(entry, indent=1) + "\n")
    return libraries


def side_states(entry):
    """The side states of every arc and input edge, as stored in a characterised cell: the first is the state of
    its energy and pin capacitance, and its delay and slew tables are the larger over all of them."""
    return {(entry["cell"], arc["name"], edge): [tuple((name, int(level)) for name, level in state)
                                                 for state in states]
            for arc in entry["arcs"] for edge, states in arc["side_state"].items()}


def delay_tables(conditions, records, index_1, index_2, output_edge):
    """cell_<edge> and <edge>_transition of one output edge, in Liberty's units."""
    table = as_table(records, index_1, index_2, "slew", 1)
    table["values"] = [[conditions.slew_value(value) for value in row] for row in table["values"]]
    return {f"cell_{output_edge}": as_table(records, index_1, index_2, "delay", 1 / conditions.time_unit),
            f"{output_edge}_transition": table}


def capacitance_decks(conditions, cells, side):
    """Charge into each input over a full swing, rising and falling, with its arc's side state."""
    decks = []
    for cell, (function, ports, netlist) in cells.items():
        arcs = logic.arcs(function)
        for pin in function.inputs:
            own = [arc for arc in arcs if arc.pin == pin]
            if own:
                state = side[(cell, own[0].name, "rise")][0]
            else:
                state = tuple((name, 0) for name in function.inputs if name != pin)
            decks.append(capacitance_deck(conditions, cell, ports, netlist, pin, state, function.outputs))
    return decks


def capacitance_deck(conditions, cell, ports, netlist, pin, state, outputs, initial=()):
    """Charge into one input over a rising and a falling swing on the first slew and load of the cell's index;
    `initial` holds the .ic levels of a flip-flop's latch nodes."""
    index_1, index_2 = conditions.cell_index(cell)
    ramp = conditions.ramp(index_1[0], "rise")
    load = index_2[0] * conditions.cap_unit
    step, stop = window(ramp, load)
    step = min(step, ramp / 20)  # this ramp has no inner vertices, so the step resolves it
    points = [{"id": "rise", "start": "0", "end": number(conditions.vdd)},
              {"id": "fall", "start": number(conditions.vdd), "end": "0"}]
    text = render("capacitance.sp.j2", **_base(conditions, cell, ports, netlist), pin=pin,
                  side=_levels(conditions, state), outputs=outputs, load=number(load), initial=list(initial),
                  t0=number(T0), t1=number(T0 + ramp), step=number(step), stop=number(stop),
                  end_time=number(stop - 2 * step), tail=number(stop - 2 * step - (stop - 2 * step - T0) / 4),
                  points=points)
    return Deck(f"capacitance_{cell}_{pin}", text, ["rise", "fall"], 2,
                {"cell": cell, "kind": "capacitance", "pin": pin, "window": stop - 2 * step - T0})


def leakage_decks(conditions, cells):
    decks = []
    for cell, (function, ports, netlist) in cells.items():
        points = [{"id": f"s{number_}", "state": _levels(conditions, state)}
                  for number_, state in enumerate(logic.states(function))]
        text = render("leakage.sp.j2", **_base(conditions, cell, ports, netlist), inputs=function.inputs,
                      points=points)
        decks.append(Deck(f"leakage_{cell}", text, [point["id"] for point in points], 0,
                          {"cell": cell, "kind": "leakage"}))
    return decks
