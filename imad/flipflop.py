import math
import re
from dataclasses import dataclass

from imad import jobs
from imad.characterise import (MOST_STEP, T0, CharacteriseError, _base, as_table, capacitance_deck, corner_points,
                               edge_decks, energy_table, lattice, merged, pin_capacitance, power_points, slowest,
                               write_netlist)
from imad.spice import Deck, number, render
from imad.table import bilinear

CELL = "sg13g2_dfrbp_1"
CONSTRAINT_INDEX = (0.0186, 0.51636, 1.263, 2.5074)  # the kit's 4x4 constraint index, both pins, ns
RESOLUTION = 2e-12  # a bisection ends once its bracket is this narrow
PUSHOUT = 1.10  # a trial fails once the clock-to-output delay exceeds its relaxed value by 10 %
START_TOLERANCE = 0.005  # share of VDD within which the output must start at its rail
SETTLED = 0.1  # share of VDD within which a kept or disturbed output counts as at its rail
MOST_STEPS = 30  # halvings of one bracket
AGED_HALF_WIDTH = 40e-12  # an aged corner entry starts this far either side of its fresh value
MOST_WIDENINGS = 6  # times an end that does not hold moves out, by twice the half width and then doubling
SHORTEST_PULSE = 1e-12
PROOF_ENTRY = (1, 2)  # entry of every table whose bound is proved by a second simulation
CONSTRAINT_LOAD = 0.001  # pF on Q during constraint trials, the first load of the cell's delay index
VERTICES = 10  # straight pieces of each ramp
TRIAL_STEP = MOST_STEP
LEAST_DECK_TRIALS = 8  # a constraint deck holds at least this many trials where its latch state has them

# LATCH NODES
# Storage nodes of the kit's sg13g2_dfrbp_1 netlist: net5 (Q) and net2 hold the slave latch, net4 and net6
# the master. A bench sets them by .ic, so it needs no earlier clock edge to reach its starting state.
LATCH_NODES = ("net5", "net2", "net4", "net6")


class ConstraintError(Exception):
    pass


def latch_levels(clock, data, reset_b, q):
    """.ic levels (0 or 1) of the latch nodes for a consistent state of inputs and output."""
    q = q if reset_b else 0
    master = (data & reset_b) if clock == 0 else q
    return (("net5", q), ("net2", 1 - q), ("net4", master), ("net6", 1 - master))


def check_latch_nodes(netlist_text):
    nodes = set(re.findall(r"\b(net\d+)\b", netlist_text))
    missing = [node for node in LATCH_NODES if node not in nodes]
    if missing:
        raise CharacteriseError(f"{CELL}: the netlist has no latch node {', '.join(missing)}")


# CONSTRAINT TABLES
@dataclass(frozen=True)
class Table:
    """One constraint table: which pin moves, against which edge, and what the output must do."""
    timing_type: str
    table: str  # rise_constraint or fall_constraint
    pin: str  # constrained pin
    related: str  # related pin
    initial: tuple  # CLK, D, RESET_B and Q before the first edge
    reference: tuple  # pin and edge from which the output is timed
    expected: int  # output level after the reference edge
    moves: bool  # the output changes; a removal trial must keep it
    variant: str = ""  # one of several benches of one Liberty table, which takes the largest of them

    @property
    def name(self):
        return f"{self.pin} {self.timing_type} {self.table}" + (f" {self.variant}" if self.variant else "")

    @property
    def liberty(self):
        return (self.pin, self.related, self.timing_type, self.table)

    @property
    def pulse(self):
        return self.timing_type == "min_pulse_width"


TABLES = (
    Table("setup_rising", "rise_constraint", "D", "CLK", (0, 0, 1, 0), ("CLK", "rise"), 1, True),
    Table("setup_rising", "fall_constraint", "D", "CLK", (0, 1, 1, 1), ("CLK", "rise"), 0, True),
    Table("hold_rising", "rise_constraint", "D", "CLK", (0, 0, 1, 1), ("CLK", "rise"), 0, True),
    Table("hold_rising", "fall_constraint", "D", "CLK", (0, 1, 1, 0), ("CLK", "rise"), 1, True),
    Table("recovery_rising", "rise_constraint", "RESET_B", "CLK", (0, 1, 0, 0), ("CLK", "rise"), 1, True),
    Table("removal_rising", "rise_constraint", "RESET_B", "CLK", (0, 1, 0, 0), ("CLK", "rise"), 0, False),
    Table("min_pulse_width", "rise_constraint", "CLK", "CLK", (0, 1, 1, 0), ("CLK", "rise"), 1, True),
    # a low CLK pulse and a low RESET_B pulse are limited by either level of the other input, by slew
    Table("min_pulse_width", "fall_constraint", "CLK", "CLK", (1, 1, 1, 0), ("CLK", "rise"), 1, True, "D high"),
    Table("min_pulse_width", "fall_constraint", "CLK", "CLK", (1, 0, 1, 1), ("CLK", "rise"), 0, True, "D low"),
    Table("min_pulse_width", "fall_constraint", "RESET_B", "RESET_B", (0, 1, 1, 1), ("RESET_B", "fall"), 0, True,
          "CLK low"),
    Table("min_pulse_width", "fall_constraint", "RESET_B", "RESET_B", (1, 1, 1, 1), ("RESET_B", "fall"), 0, True,
          "CLK high"),
)
PINS = ("CLK", "D", "RESET_B")


def entries(table):
    """(entry id, constrained slew, related slew) of every table entry; a pulse width has one axis."""
    if table.pulse:
        return [(f"e{i}", slew, slew) for i, slew in enumerate(CONSTRAINT_INDEX)]
    return [(f"e{i}_{j}", constrained, related) for i, constrained in enumerate(CONSTRAINT_INDEX)
            for j, related in enumerate(CONSTRAINT_INDEX)]


def proof_entry(table):
    return f"e{PROOF_ENTRY[0]}" if table.pulse else f"e{PROOF_ENTRY[0]}_{PROOF_ENTRY[1]}"


# WAVEFORMS
def edge_vertices(time, ramp, start, end):
    """Vertices of one straight edge whose threshold is crossed at `time`, after a first vertex at 0."""
    vertices = [(0.0, start)]
    for k in range(VERTICES + 1):
        share = k / VERTICES
        vertices.append((time - ramp / 2 + ramp * share, start + (end - start) * share))
    return vertices


def pulse_vertices(time, ramp, width, rest, away):
    """A pulse from `rest` towards `away` and back, `width` between its threshold crossings, the first at
    `time`. A pulse narrower than its ramp turns back before the far rail, as a real one does, so the width can
    go below the ramp."""
    share = min(1.0, 0.5 + width / (2 * ramp))
    first = time - ramp / 2
    turn = first + ramp * share + max(1e-15, width - ramp)
    vertices = [(0.0, rest)]
    for k in range(VERTICES + 1):
        vertices.append((first + ramp * share * k / VERTICES, rest + (away - rest) * share * k / VERTICES))
    for k in range(VERTICES + 1):
        vertices.append((turn + ramp * share * k / VERTICES, rest + (away - rest) * share * (1 - k / VERTICES)))
    return vertices


def moving(table):
    return [pin for pin in PINS if pin in (table.pin, table.related)]


def waveforms(table, times, offset, vdd):
    """PWL text of every moving input of one trial."""
    levels = dict(zip(PINS, table.initial[:3]))
    result = {}
    for pin in moving(table):
        time, ramp = times[pin]
        rest = levels[pin] * vdd
        if table.pulse:
            vertices = pulse_vertices(time, ramp, offset, rest, vdd - rest)
        else:
            vertices = edge_vertices(time, ramp, rest, vdd - rest)
        result[pin] = " ".join(f"{number(at)} {number(level)}" for at, level in vertices)
    return result


def timing(conditions, table, offset, constrained_slew, related_slew):
    """Threshold times of the edges for one trial, shifted so that the first ramp starts at T0, and the time of
    the reference edge and of the last ramp's end. `offset` is the bisected figure: how far the constrained
    edge leads the related edge (setup, recovery), trails it (hold, removal), or the pulse width."""
    constrained_ramp = conditions.ramp(constrained_slew, "rise")
    related_ramp = conditions.ramp(related_slew, "rise")
    if table.pulse:
        times = {table.pin: (0.0, constrained_ramp)}
        end = max(offset, constrained_ramp) + constrained_ramp
        first = -constrained_ramp / 2
        reference = offset if table.initial[0] == 1 and table.pin == "CLK" else 0.0
        last = end - constrained_ramp / 2
    else:
        sign = -1 if table.timing_type in ("setup_rising", "recovery_rising") else 1
        times = {table.related: (0.0, related_ramp), table.pin: (sign * offset, constrained_ramp)}
        first = min(time - ramp / 2 for time, ramp in times.values())
        last = max(time + ramp / 2 for time, ramp in times.values())
        reference = 0.0
    shift = T0 - first
    return ({pin: (time + shift, ramp) for pin, (time, ramp) in times.items()}, reference + shift, last + shift)


def trial_point(conditions, table, point_id, offset, constrained_slew, related_slew, relaxed_delay):
    """One trial at `offset`; relaxed_delay=None makes it the relaxed trial, which measures the delay."""
    times, reference, last = timing(conditions, table, offset, constrained_slew, related_slew)
    crossing = max(time for time, _ in times.values()) + (offset if table.pulse else 0.0)
    if relaxed_delay is None:
        late = None
        end = last + 2e-9
    else:
        # the output must have answered the last input crossing and every ramp must have ended
        late = reference + PUSHOUT * relaxed_delay
        end = max(late, last, crossing + relaxed_delay) + 0.2e-9
    vdd = conditions.vdd
    sources = waveforms(table, times, offset, vdd)
    # a pin that does not move holds its level, as a one-vertex PWL so that one deck can hold several tables
    sources.update({pin: f"0 {number(level * vdd)}" for pin, level in zip(PINS, table.initial[:3])
                    if pin not in sources})
    pin, edge = table.reference
    output_edge = "rise" if table.expected else "fall"
    return {"id": point_id, "sources": sources, "step": number(TRIAL_STEP), "stop": number(end + 2 * TRIAL_STEP),
            "before": number(T0 / 2), "late": number(end if late is None else late), "end": number(end),
            "reference": number(reference), "relaxed": relaxed_delay is None and table.moves,
            "reference_pin": pin, "reference_edge": edge,
            "input_threshold": number(conditions.threshold("input", edge)),
            "output_threshold": number(conditions.threshold("output", output_edge)), "output_edge": output_edge}


def latch_state(table):
    """The .ic levels of a table's benches; tables of one state share a deck."""
    return latch_levels(*table.initial)


def trial_deck(conditions, state, netlist, ports, points, label, tags):
    """One deck of trials whose benches start from the same latch state, each trial altering all three inputs."""
    vdd = conditions.vdd
    text = render(
        "constraint.sp.j2",
        cell=CELL, corner=conditions.corner, section=conditions.section, netlist=str(netlist),
        temp=number(conditions.temp), vdd=number(vdd), ports=" ".join(ports), pins=PINS, output="Q",
        load=number(CONSTRAINT_LOAD * conditions.cap_unit),
        initial=[(node, number(level * vdd)) for node, level in state], points=points)
    name = re.sub(r"[^\w]", "_", f"constraint_{'_'.join(str(level) for _, level in state)}_{label}")
    return Deck(name, text, [point["id"] for point in points], len(points), dict(tags))


def grouped_decks(conditions, netlist, ports, trials, label, tags):
    """Decks of (table, point) trials that start from one latch state, each of at most a (2 x workers)th of the
    step's trials, so that the workers end a step together."""
    size = max(LEAST_DECK_TRIALS, math.ceil(len(trials) / (2 * jobs.workers())))
    groups = {}
    for table, point in trials:
        groups.setdefault(latch_state(table), []).append(point)
    decks = []
    for state, points in groups.items():
        for first in range(0, len(points), size):
            decks.append(trial_deck(conditions, state, netlist, ports, points[first:first + size],
                                    f"{label}_{first}", tags))
    return decks


# JUDGEMENT
def judge(table, record, vdd, relaxed):
    """Pass or fail of one trial. The output must start at its rail, or the bench itself is wrong."""
    start_level = table.initial[3] * vdd
    if abs(record["start"] - start_level) > START_TOLERANCE * vdd:
        raise ConstraintError(f"{table.name}: output at {record['start']:.4f} V before the first edge, not "
                              f"within {START_TOLERANCE:.1%} of {start_level:g} V")
    if not table.moves:
        return record["high"] < SETTLED * vdd and record["final"] < SETTLED * vdd
    if table.expected:
        settled = record["final"] > (1 - SETTLED) * vdd
        in_time = relaxed or record["late"] > vdd / 2
    else:
        settled = record["final"] < SETTLED * vdd
        in_time = relaxed or record["late"] < vdd / 2
    return settled and in_time


@dataclass
class Bracket:
    """Failing and passing offsets of one entry, and the relaxed delay that times its trials."""
    table: Table
    entry: str
    constrained: float
    related: float
    low: float  # fails once low_known
    high: float  # passes once high_known
    far: float  # offset of the relaxed trial
    widen: float  # first widening of an end that does not hold; each further one doubles
    relaxed: float = None  # clock-to-output delay with the constraint far met, s
    widenings: int = 0
    steps: int = 0
    low_known: bool = False
    high_known: bool = False
    trials: int = 0

    @property
    def done(self):
        return self.low_known and self.high_known and self.high - self.low <= RESOLUTION * (1 + 1e-9)

    @property
    def name(self):
        return f"{self.table.name} {self.entry}"


def far_offsets(conditions, table, constrained, related):
    """Failing and passing offsets from the slews alone: far enough that no ramp of one edge overlaps a change
    of the other, or for a pulse, twice its two ramps and 2 ns."""
    ramps = conditions.ramp(constrained, "rise") + conditions.ramp(related, "rise")
    if table.pulse:
        return SHORTEST_PULSE, 2 * ramps + 2e-9
    return -ramps - 0.5e-9, ramps + 1e-9


def fresh_anchor(conditions, table, entry, constrained, related):
    low, high = far_offsets(conditions, table, constrained, related)
    return Bracket(table, entry, constrained, related, low, high, high, AGED_HALF_WIDTH)


def predicted(conditions, table, entry, constrained, related, centre, half_width, relaxed):
    """A bracket about a predicted value, timed by a relaxed delay found at the same related slew."""
    far = far_offsets(conditions, table, constrained, related)[1]
    low = centre - half_width
    if table.pulse:
        low = max(low, SHORTEST_PULSE)
    return Bracket(table, entry, constrained, related, low, centre + half_width, far, 2 * half_width,
                   relaxed=relaxed)


def next_offset(bracket):
    """(offset, relaxed) of the next trial of one entry, or None once it is done: the relaxed trial, both ends,
    then the midpoint."""
    if bracket.relaxed is None and bracket.table.moves:
        return bracket.far, True
    if not bracket.high_known:
        return bracket.high, False
    if not bracket.low_known:
        return bracket.low, False
    if bracket.done:
        return None
    return (bracket.low + bracket.high) / 2, False


def _widen(bracket, side):
    bracket.widenings += 1
    if bracket.widenings > MOST_WIDENINGS:
        raise ConstraintError(f"{bracket.name}: {'both ends fail' if side == 'high' else 'both ends pass'} after "
                              f"{MOST_WIDENINGS} widenings")
    step = bracket.widen * 2 ** (bracket.widenings - 1)
    if side == "high":
        bracket.low, bracket.low_known = bracket.high, True
        bracket.high += step
        return
    if bracket.table.pulse and bracket.low <= SHORTEST_PULSE:
        raise ConstraintError(f"{bracket.name}: a {SHORTEST_PULSE * 1e12:g} ps pulse passes")
    bracket.high = bracket.low
    bracket.low -= step
    if bracket.table.pulse:
        bracket.low = max(bracket.low, SHORTEST_PULSE)


def update(bracket, offset, relaxed_trial, passed, record):
    """Take one trial's verdict into the bracket. An end that does not hold widens the bracket by a count."""
    bracket.trials += 1
    if relaxed_trial:
        if not passed:
            raise ConstraintError(f"{bracket.name}: the relaxed trial at {offset * 1e12:.1f} ps failed")
        bracket.relaxed = record["delay"]
        if bracket.far == bracket.high:
            bracket.high_known = True
        return
    if not bracket.high_known:
        if passed:
            bracket.high_known = True
        else:
            _widen(bracket, "high")
        return
    if not bracket.low_known:
        if passed:
            _widen(bracket, "low")
        else:
            bracket.low_known = True
        return
    bracket.steps += 1
    if bracket.steps > MOST_STEPS:
        raise ConstraintError(f"{bracket.name}: not within {RESOLUTION * 1e12:g} ps after {MOST_STEPS} halvings")
    if passed:
        bracket.high = offset
    else:
        bracket.low = offset


def run_trials(run, conditions, netlist, ports, brackets, label, step):
    """One trial of every open bracket, the trials of one latch state in shared decks; True while any is open."""
    pending, trials = {}, []
    for bracket in brackets:
        chosen = next_offset(bracket)
        if chosen is None:
            continue
        offset, relaxed_trial = chosen
        point_id = f"t{TABLES.index(bracket.table)}_{bracket.entry}_s{step}"
        pending[point_id] = (bracket, offset, relaxed_trial)
        trials.append((bracket.table, trial_point(conditions, bracket.table, point_id, offset, bracket.constrained,
                                                  bracket.related, None if relaxed_trial else bracket.relaxed)))
    if not trials:
        return False
    decks = grouped_decks(conditions, netlist, ports, trials, f"{label}{step}", {"cell": CELL, "kind": "constraint"})
    for result in jobs.run_decks(decks, run, f"{conditions.corner} {label}constraints"):
        for point_id, record in result.records.items():
            bracket, offset, relaxed_trial = pending[point_id]
            update(bracket, offset, relaxed_trial, judge(bracket.table, record, conditions.vdd, relaxed_trial),
                   record)
    return True


# TABLE SOLVING
def anchors(table):
    """The corner entries of a table, solved first; the others start about a prediction from them."""
    last = len(CONSTRAINT_INDEX) - 1
    if table.pulse:
        return {"e0", f"e{last}"}
    return {f"e{i}_{j}" for i in (0, last) for j in (0, last)}


def interpolate(table, values, constrained, related):
    """Value at one entry from the four corner entries (the two ends of a pulse width), bilinear in the square
    roots of the slews. At slow_1p08V_125C the setup of D rising at 0.0186 ns against the four clock slews
    (207, 105, 47 and -14 ps) lies within 13 ps of a line in the root of the slew and 58 ps off a line in the
    slew."""
    first, last = math.sqrt(CONSTRAINT_INDEX[0]), math.sqrt(CONSTRAINT_INDEX[-1])
    n = len(CONSTRAINT_INDEX) - 1
    if table.pulse:
        share = (math.sqrt(constrained) - first) / (last - first)
        return values["e0"] * (1 - share) + values[f"e{n}"] * share
    return bilinear([first, last], [first, last], [[values["e0_0"], values[f"e0_{n}"]],
                                                    [values[f"e{n}_0"], values[f"e{n}_{n}"]]],
                    math.sqrt(constrained), math.sqrt(related))


PREDICTED_HALF_WIDTH = 16e-12  # half width of a bracket about a predicted value


def solve(run, conditions, netlist, ports, fresh=None, label="", tables=TABLES):
    """Every entry of every table by bisection. Without `fresh` the corner entries start from the slews;
    with the fresh values of the same tables they start AGED_HALF_WIDTH either side of them. The other entries
    start PREDICTED_HALF_WIDTH about the corner entries' bilinear prediction (of the change from fresh)."""
    brackets, later = [], {}
    for table in tables:
        later[table] = []
        for entry, constrained, related in entries(table):
            if entry not in anchors(table):
                later[table].append((entry, constrained, related))
                continue
            if fresh is None:
                brackets.append(fresh_anchor(conditions, table, entry, constrained, related))
            else:
                value = fresh[table.name][entry]
                far = far_offsets(conditions, table, constrained, related)[1]
                low = max(value - AGED_HALF_WIDTH, SHORTEST_PULSE) if table.pulse else value - AGED_HALF_WIDTH
                brackets.append(Bracket(table, entry, constrained, related, low, value + AGED_HALF_WIDTH, far,
                                        2 * AGED_HALF_WIDTH))
    step = 0
    while True:
        for table, waiting in later.items():
            own = [bracket for bracket in brackets if bracket.table == table]
            if not waiting or not all(bracket.done for bracket in own):
                continue
            solved = {bracket.entry: bracket.high for bracket in own}
            relaxed = {bracket.related: bracket.relaxed for bracket in own}
            for entry, constrained, related in waiting:
                if fresh is None:
                    centre = interpolate(table, solved, constrained, related)
                else:
                    change = {name: value - fresh[table.name][name] for name, value in solved.items()}
                    centre = fresh[table.name][entry] + interpolate(table, change, constrained, related)
                brackets.append(predicted(conditions, table, entry, constrained, related, centre,
                                          PREDICTED_HALF_WIDTH, relaxed.get(related)))
            later[table] = []
        if not run_trials(run, conditions, netlist, ports, brackets, label, step):
            break
        step += 1
        if step > 2 * (MOST_STEPS + MOST_WIDENINGS) + 8:
            raise ConstraintError(f"{conditions.corner}: the bisection did not end within its step count")
    values = {}
    for bracket in brackets:
        values.setdefault(bracket.table.name, {})[bracket.entry] = bracket.high
    return values, brackets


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


def delay_tables(conditions, records, index_1, index_2, output_edge):
    """cell_<edge> and <edge>_transition of one output edge, in Liberty's units."""
    table = as_table(records, index_1, index_2, "slew", 1)
    table["values"] = [[conditions.slew_value(value) for value in row] for row in table["values"]]
    return {f"cell_{output_edge}": as_table(records, index_1, index_2, "delay", 1 / conditions.time_unit),
            f"{output_edge}_transition": table}


# MODEL
def level_netlists(kit, corner_name, shifts_by_tag):
    """A netlist of the flip-flop for each uniform level, every pMOS at the level's shift."""
    from imad.netlist import netlist_text
    from imad.paths import BUILD

    folder = BUILD / corner_name / "sensitivity" / "netlists"
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for tag, shifts in shifts_by_tag.items():
        text, ports = netlist_text(kit, CELL, shifts)
        path = folder / f"{CELL}_{tag}.sp"
        path.write_text(text)
        paths[tag] = path, ports
    return paths


def model_levels(run, conditions, fresh_entry, grid, s_max, pmos):
    """The flip-flop's diagonal sensitivity file: delay and slew of every arc edge and side state on its grid
    with every pMOS at s_max/2 and s_max, beside the fresh tables of each state. It answers shift vectors whose
    pMOS share one shift."""
    import json

    from imad import sensitivity

    shares = sensitivity.DIAGONAL_LEVELS
    netlists = level_netlists(run.kit, conditions.corner,
                              {f"level{number}": dict.fromkeys(pmos, share * s_max)
                               for number, share in enumerate(shares, 1)})
    sides = sides_of(fresh_entry)
    decks = []
    for tag, (path, ports) in netlists.items():
        for edge in ARC_EDGES:
            index_1, index_2 = grid.index(CELL, edge.name)
            for number_, side in enumerate(sides[edge_key(edge)]):
                decks += edge_decks_of(conditions, path, ports, edge, side, lattice(index_1, index_2),
                                       {"kind": "level", "tag": tag, "state": number_,
                                        "label": f"{tag}_t{number_}_"})
    grouped = {}
    for result in jobs.run_decks(decks, run, f"{conditions.corner} {CELL} uniform levels"):
        key = (result.tags["arc"], result.tags["edge"], result.tags["state"], result.tags["tag"])
        grouped.setdefault(key, []).append(result)
    stored = {arc["name"]: arc for arc in fresh_entry["arcs"]}
    cache = {"cell": CELL, "corner": conditions.corner, "version": sensitivity.VERSION, "s_max": s_max,
             "levels": list(shares), "axis_levels": list(sensitivity.AXIS_LEVELS), "run": run.id, "diagonal": True,
             "arcs": []}
    for name in arc_names():
        arc = stored[name]
        cached = {"name": name, "pin": arc["pin"], "output": arc["output"], "edges": {}}
        for edge in (item for item in ARC_EDGES if item.name == name):
            index_1, index_2 = grid.index(CELL, edge.name)
            states = []
            for number_, side in enumerate(sides[edge_key(edge)]):
                fresh = arc["state_tables"][edge.edge][number_]
                levels = []
                for tag in netlists:
                    records = merged(grouped[(name, edge.edge, number_, tag)])
                    for point_id, record in records.items():
                        check_start(edge, record, conditions.vdd, f"{tag} {point_id}")
                    levels.append(delay_tables(conditions, records, index_1, index_2, edge.edge))
                state = {"side_state": [list(pair) for pair in side], "diagonal": True, "kept": list(pmos),
                         "screened": {"delay": [], "slew": []}}
                for kind, table_name in (("delay", f"cell_{edge.edge}"), ("slew", f"{edge.edge}_transition")):
                    state[kind] = {"levels": [fresh[table_name]["values"]]
                                   + [level[table_name]["values"] for level in levels], "axes": {}}
                states.append(state)
            top = dict(states[0], output_edge=edge.edge, index_1=index_1, index_2=index_2, sub_1=[], sub_2=[],
                       devices=list(pmos), others=states[1:])
            # the derate divides by the table that the library writes, the larger of the side states
            for kind, table_name in (("delay", f"cell_{edge.edge}"), ("slew", f"{edge.edge}_transition")):
                top[kind] = dict(top[kind], written=arc["tables"][table_name]["values"])
            cached["edges"][edge.edge] = top
        cache["arcs"].append(cached)
    path = sensitivity.cache_path(conditions.corner, CELL)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(cache, indent=1) + "\n")
    return sensitivity.load(conditions.corner, CELL)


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


# PROOF
def proof_trials(run, conditions, netlist, ports, brackets, label):
    """A second simulation RESOLUTION either side of the written value of one entry of every table: the side
    above must pass and the side below fail."""
    rows, trials, pending = [], [], {}
    for table in [table for table in TABLES if any(bracket.table == table for bracket in brackets)]:
        [bracket] = [item for item in brackets if item.table == table and item.entry == proof_entry(table)]
        for side, offset in (("above", bracket.high + RESOLUTION), ("below", bracket.high - RESOLUTION)):
            if table.pulse and offset < SHORTEST_PULSE:
                raise ConstraintError(f"{bracket.name}: no pulse {RESOLUTION * 1e12:g} ps below the value")
            point_id = f"t{TABLES.index(table)}_{bracket.entry}_{side}"
            pending[point_id] = (bracket, side, offset)
            trials.append((table, trial_point(conditions, table, point_id, offset, bracket.constrained,
                                              bracket.related, bracket.relaxed)))
    decks = grouped_decks(conditions, netlist, ports, trials, f"{label}proof", {"cell": CELL, "kind": "proof"})
    for result in jobs.run_decks(decks, run, f"{conditions.corner} {label}constraint proof"):
        for point_id, record in result.records.items():
            bracket, side, offset = pending[point_id]
            passed = judge(bracket.table, record, conditions.vdd, False)
            rows.append({"table": bracket.table.name, "entry": bracket.entry, "constrained_ns": bracket.constrained,
                         "related_ns": bracket.related, "value_ps": round(bracket.high * 1e12, 2), "side": side,
                         "offset_ps": round(offset * 1e12, 2), "passed": passed,
                         "holds": passed == (side == "above")})
    return sorted(rows, key=lambda row: (row["table"], row["side"]))


def check_proof(rows):
    failed = [f"{row['table']} {row['entry']} {row['side']} ({row['offset_ps']} ps "
              f"{'passed' if row['passed'] else 'failed'})" for row in rows if not row["holds"]]
    if failed:
        raise ConstraintError(f"the {RESOLUTION * 1e12:g} ps bound does not hold: {', '.join(failed)}")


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

    values, brackets = solve(run, conditions, netlist, ports, fresh_values, label)
    proof = proof_trials(run, conditions, netlist, ports, brackets, label)
    check_proof(proof)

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
    from imad.grid import ArcGrid, KitGrid, aged_netlists, check_final, dump_lattices, refine, report_lines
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
        return slowest_records([{point_id: record} for record in records])[point_id]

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
             f"Generated by imad/flipflop.py in run {run_id}. Each value is the passing end of a bisection to "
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
              f"One entry of every table is run again {RESOLUTION * 1e12:g} ps above (must pass) and below (must "
              "fail) its written value.", "",
              "| netlist | table | entry | value (ps) | side | offset (ps) | verdict |", "|---|---|---|---|---|---|---|"]
    for name, entry in (("fresh", fresh_entry), ("aged", aged_entry)):
        for row in entry["proof"]:
            lines.append(f"| {name} | {row['table']} | {row['entry']} | {row['value_ps']:.2f} | {row['side']} | "
                         f"{row['offset_ps']:.2f} | {'pass' if row['passed'] else 'fail'} |")
    return lines
