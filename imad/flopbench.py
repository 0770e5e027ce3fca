import math
import re
from dataclasses import dataclass

from imad import jobs
from imad.characterise import T0, CharacteriseError
from imad.spice import Deck, number, render

CELL = "sg13g2_dfrbp_1"
CONSTRAINT_INDEX = (0.0186, 0.51636, 1.263, 2.5074)  # the kit's 4x4 constraint index, both pins, ns
RESOLUTION = 1e-12  # a bisection ends once its bracket is this narrow, half the bound of 2 ps
PUSHOUT = 1.10  # a trial fails once the clock-to-output delay exceeds its relaxed value by 10 %
START_TOLERANCE = 0.005  # share of VDD within which the output must start at its rail
SETTLED = 0.1  # share of VDD within which a kept or disturbed output counts as at its rail
SHORTEST_PULSE = 1e-12
PROOF_ENTRY = (1, 2)  # entry of every table whose bound is proved by a second simulation
CONSTRAINT_LOAD = 0.001  # pF on Q during constraint trials, the first load of the cell's delay index
VERTICES = 10  # straight pieces of each ramp
TRIAL_STEP = 10e-12  # at the 20 ps of the delay benches, the boundary of a shallow entry moved by up to 2 ps
LEAST_DECK_TRIALS = 8  # a constraint deck holds at least this many trials where its latch state has them

# LATCH NODES
# Storage nodes of the kit's sg13g2_dfrbp_1 netlist: net5 (Q) and net2 hold the slave latch, net4 and net6
# the master. A delay bench sets them by .ic; a constraint bench starts where a clock cycle left them.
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
    """PWL text of every input of one trial; a pin that does not move is a one-vertex PWL at its level, so that
    one deck can hold several tables."""
    levels = dict(zip(PINS, table.initial[:3]))
    result = {}
    for pin in PINS:
        rest = levels[pin] * vdd
        if pin not in moving(table):
            result[pin] = f"0 {number(rest)}"
            continue
        time, ramp = times[pin]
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
    sources = waveforms(table, times, offset, conditions.vdd)
    pin, edge = table.reference
    output_edge = "rise" if table.expected else "fall"
    return {"id": point_id, "sources": sources, "step": number(TRIAL_STEP), "stop": number(end + 2 * TRIAL_STEP),
            "before": number(T0 / 2), "late": number(end if late is None else late), "end": number(end),
            "reference": number(reference), "relaxed": relaxed_delay is None and table.moves,
            "reference_pin": pin, "reference_edge": edge,
            "input_threshold": number(conditions.threshold("input", edge)),
            "output_threshold": number(conditions.threshold("output", output_edge)), "output_edge": output_edge}


def trial_deck(conditions, initial, netlist, ports, points, label, tags):
    """One deck of trials that start from the same state, each trial altering all three inputs. `initial` holds
    the .ic voltage of every node of the start state."""
    vdd = conditions.vdd
    text = render(
        "constraint.sp.j2",
        cell=CELL, corner=conditions.corner, section=conditions.section, netlist=str(netlist),
        temp=number(conditions.temp), vdd=number(vdd), ports=" ".join(ports), pins=PINS, output="Q",
        load=number(CONSTRAINT_LOAD * conditions.cap_unit), initial=initial, points=points)
    name = re.sub(r"[^\w]", "_", f"constraint_{label}")
    return Deck(name, text, [point["id"] for point in points], len(points), dict(tags))


def grouped_decks(conditions, netlist, ports, trials, starts, label, tags):
    """Decks of (table, point) trials that start from one state, each of at most a (2 x workers)th of the
    step's trials, so that the workers end a step together."""
    size = max(LEAST_DECK_TRIALS, math.ceil(len(trials) / (2 * jobs.workers())))
    groups = {}
    for table, point in trials:
        groups.setdefault(table.initial, []).append(point)
    decks = []
    for initial, points in groups.items():
        if initial not in starts:
            raise ConstraintError(f"no start state for the inputs and output {initial}")
        state = "".join(str(level) for level in initial)
        for first in range(0, len(points), size):
            decks.append(trial_deck(conditions, starts[initial], netlist, ports, points[first:first + size],
                                    f"{state}_{label}_{first}", tags))
    return decks


# START STATE
# A trial starts from the node voltages that one clock cycle leaves, copied into .ic, not from a DC solution.
# The stack node net9 between XN5 and XN6 floats while CLK is low: a DC solution puts it at its leakage level
# (+0.05 V at slow_1p08V_125C with D low) where a clock cycle leaves it near -0.17 V. With the finer step and
# bisection below, this moved hold at slow_1p08V_125C by up to 28 ps (release runs 20261221T122021Z and
# 20261221T160708Z). The latches hold the output level before the cycle, which writes it again.
START_RAMP = 0.1e-9  # whole ramp of every edge of the start cycle
START_RISE = 0.5e-9  # CLK threshold crossing of the start cycle's rising edge
START_HIGH = 2e-9  # CLK high time of the start cycle
START_SETTLE = 1e-9  # from the last clock edge of the start cycle to the move of D
START_QUIET = 2e-9  # from the move of D to the end of the start cycle


def start_timeline(initial):
    """Threshold crossings of the start cycle, which ends in the inputs and output of `initial`. The flip-flop
    runs through one clock cycle with D at the output level and RESET_B high, then D and RESET_B move to their
    own levels."""
    clock, data, reset_b, q = initial
    clock_edges = [(START_RISE, 1)] + ([(START_RISE + START_HIGH, 0)] if clock == 0 else [])
    change = clock_edges[-1][0] + START_SETTLE
    level = q if reset_b else 0
    return {"CLK": (0, clock_edges), "D": (level, [(change, data)] if data != level else []),
            "RESET_B": (1, [(change, 0)] if reset_b == 0 else [])}, change + START_QUIET


def start_vertices(start_level, edges, vdd):
    vertices = [(0.0, start_level * vdd)]
    for time, level in edges:
        vertices += [(time - START_RAMP / 2, (1 - level) * vdd), (time + START_RAMP / 2, level * vdd)]
    return vertices


def internal_nodes(netlist_text):
    """Every node of the subcircuit that is not one of its ports, in order of first use."""
    nodes, ports = [], []
    for line in netlist_text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
            continue
        if words[0][0] in "XxMm":
            terminals = [word for word in words[1:] if "=" not in word][:-1]
            nodes += [node for node in terminals if node not in ports and node not in nodes]
    if not ports or not nodes:
        raise ConstraintError(f"{CELL}: no subcircuit with internal nodes in the netlist")
    return nodes


def start_decks(conditions, netlist, ports, tables, tags):
    """One deck for each start state of `tables`, from the latch levels of the cycle's first state."""
    vdd = conditions.vdd
    nodes = internal_nodes(netlist.read_text())
    decks = []
    for initial in dict.fromkeys(table.initial for table in tables):
        timeline, end = start_timeline(initial)
        stored = initial[3] if initial[2] else 0
        sources = {pin: " ".join(f"{number(at)} {number(value)}" for at, value in start_vertices(level, edges, vdd))
                   for pin, (level, edges) in timeline.items()}
        point = {"id": "s" + "".join(str(level) for level in initial), "sources": sources, "at": number(end),
                 "stop": number(end + 2 * TRIAL_STEP), "step": number(TRIAL_STEP)}
        text = render("constraint_start.sp.j2", cell=CELL, corner=conditions.corner, section=conditions.section,
                      netlist=str(netlist), temp=number(conditions.temp), vdd=number(vdd), ports=" ".join(ports),
                      pins=PINS, output="Q", load=number(CONSTRAINT_LOAD * conditions.cap_unit),
                      initial=[(f"xdut.{node}", number(level * vdd))
                               for node, level in latch_levels(0, stored, 1, stored)],
                      nodes=nodes, outputs=("Q", "Q_N"), point=point)
        decks.append(Deck(f"constraint_start_{point['id'][1:]}", text, [point["id"]], 1,
                          dict(tags, initial=initial)))
    return decks


def start_states(run, conditions, netlist, ports, tables, label=""):
    """The .ic voltages of every start state that `tables` need, each checked against its output level."""
    nodes = internal_nodes(netlist.read_text())
    starts = {}
    for result in jobs.run_decks(start_decks(conditions, netlist, ports, tables, {"cell": CELL, "kind": "start"}),
                                 run, f"{conditions.corner} {label}constraint start states"):
        starts[result.tags["initial"]] = start_levels(result.tags["initial"], result.records, nodes, conditions.vdd)
    return starts


def start_levels(initial, records, nodes, vdd):
    """.ic pairs of one start state from its record; Q must have ended at the state's level."""
    [record] = records.values()
    missing = [name for name in nodes + ["Q", "Q_N"] if name.lower() not in record]
    if missing:
        raise ConstraintError(f"start state {initial}: no voltage of {', '.join(missing)}")
    q = initial[3] if initial[2] else 0
    if abs(record["q"] - q * vdd) > START_TOLERANCE * vdd:
        raise ConstraintError(f"start state {initial}: Q at {record['q']:.4f} V after the start cycle, not "
                              f"within {START_TOLERANCE:.1%} of {q * vdd:g} V")
    return ([(f"xdut.{node}", number(record[node.lower()])) for node in nodes]
            + [(name, number(record[name.lower()])) for name in ("Q", "Q_N")])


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

