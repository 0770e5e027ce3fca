from imad import jobs
from imad.flopbench import (CELL, CONSTRAINT_LOAD, PINS, PUSHOUT, SETTLED, START_HIGH, START_QUIET, START_RAMP,
                            START_RISE, START_SETTLE, START_TOLERANCE, TABLES, ConstraintError, entries, latch_levels,
                            proof_entry)
from imad.characterise import MOST_STEP, T0
from imad.spice import Deck, number, render

BOUND = 2e-12  # the specification's bound on setup and hold, held by every table
SWEEP_STEP = 2e-12  # spacing of the trials about the written value
SWEEP_SIDE = 2  # trials either side of the written value
RELAXED_GAP = 1.5e-9  # the relaxed trial's edges lie this far apart beyond their half ramps
TAIL = 3e-9  # simulated time after the last input ramp
TIME_STEP = 5e-12  # largest time step, half that of the bisection


# WAVEFORMS
def cycle(table, vdd):
    """Vertices of the running clock cycle that every trial starts with, and the time that it ends. The cycle
    writes again the output level that the latches hold, with RESET_B high, then D and RESET_B take their
    levels."""
    clock, data, reset_b, q = table.initial
    stored = q if reset_b else 0
    rise, fall = START_RISE, START_RISE + START_HIGH
    change = (fall if clock == 0 else rise) + START_SETTLE

    def step(time, start, end):
        return [(time - START_RAMP / 2, start * vdd), (time + START_RAMP / 2, end * vdd)]

    clock_vertices = [(0.0, 0.0)] + step(rise, 0, 1) + (step(fall, 1, 0) if clock == 0 else [])
    data_vertices = [(0.0, stored * vdd)] + (step(change, stored, data) if data != stored else [])
    reset_vertices = [(0.0, vdd)] + (step(change, 1, 0) if reset_b == 0 else [])
    return {"CLK": clock_vertices, "D": data_vertices, "RESET_B": reset_vertices}, change + START_QUIET


def ramp_vertices(crossing, ramp, rest, vdd):
    return [(crossing - ramp / 2, rest * vdd), (crossing + ramp / 2, (1 - rest) * vdd)]


def pulse_vertices(crossing, ramp, width, rest, vdd):
    """A pulse away from `rest` whose threshold crossings are `width` apart; one narrower than its ramp is a
    triangle that turns back before the far rail."""
    share = min(1.0, 0.5 + width / (2 * ramp))
    peak = rest + (1 - 2 * rest) * share
    begin = crossing - ramp / 2
    top = begin + share * ramp
    back = crossing + width - ramp / 2 + (1 - share) * ramp
    vertices = [(begin, rest * vdd), (top, peak * vdd)]
    if back > top:
        vertices.append((back, peak * vdd))
    return vertices + [(max(back, top) + share * ramp, rest * vdd)]


def trial(conditions, table, trial_id, offset, constrained, related):
    """Sources of one trial: the clock cycle, then the table's edges. `offset` is how far the constrained
    crossing leads (setup, recovery) or trails (hold, removal) the related one, or the pulse width."""
    vdd = conditions.vdd
    sources, start = cycle(table, vdd)
    levels = dict(zip(PINS, table.initial[:3]))
    constrained_ramp = conditions.ramp(constrained, "rise")
    if table.pulse:
        first = start + T0 + constrained_ramp / 2
        edges = {table.pin: pulse_vertices(first, constrained_ramp, offset, levels[table.pin], vdd)}
    else:
        related_ramp = conditions.ramp(related, "rise")
        leads = table.timing_type in ("setup_rising", "recovery_rising")
        gap = offset if leads else -offset
        earliest = min(-related_ramp / 2, -gap - constrained_ramp / 2)
        related_time = start + T0 - earliest
        edges = {table.related: ramp_vertices(related_time, related_ramp, levels[table.related], vdd),
                 table.pin: ramp_vertices(related_time - gap, constrained_ramp, levels[table.pin], vdd)}
    last = start
    for pin, vertices in edges.items():
        sources[pin] = [vertex for vertex in sources[pin] if vertex[0] < start] + vertices
        last = max(last, vertices[-1][0])
    end = last + TAIL
    return {"id": trial_id, "start": number(start), "end": number(end), "stop": number(end + 2 * TIME_STEP),
            "sources": {pin: " ".join(f"{number(at)} {number(level)}" for at, level in vertices)
                        for pin, vertices in sources.items()}}


def relaxed_offset(conditions, table, constrained, related):
    if table.pulse:
        return conditions.ramp(constrained, "rise") + RELAXED_GAP
    return (conditions.ramp(constrained, "rise") + conditions.ramp(related, "rise")) / 2 + RELAXED_GAP


# DECKS
def sweep_deck(conditions, netlist, ports, table, entry, constrained, related, written, label):
    offsets = [written + k * SWEEP_STEP for k in range(-SWEEP_SIDE, SWEEP_SIDE + 1)]
    trials = [trial(conditions, table, f"o{k}", offset, constrained, related) for k, offset in enumerate(offsets)]
    if table.moves:
        trials.append(trial(conditions, table, "relaxed", relaxed_offset(conditions, table, constrained, related),
                            constrained, related))
    pin, edge = table.reference
    output_edge = "rise" if table.expected else "fall"
    stored = table.initial[3] if table.initial[2] else 0
    text = render("constraint_sweep.sp.j2", cell=CELL, corner=conditions.corner, table=table.name, entry=entry,
                  section=conditions.section, netlist=str(netlist), temp=number(conditions.temp),
                  vdd=number(conditions.vdd), pins=PINS, ports=" ".join(ports), output="Q",
                  load=number(CONSTRAINT_LOAD * conditions.cap_unit), trials=trials, step=number(MOST_STEP), most_step=number(TIME_STEP),
                  initial=[(node, number(level * conditions.vdd))
                           for node, level in latch_levels(0, stored, 1, stored)],
                  moves=table.moves, reference_pin=pin,
                  settled=(f"final > {number((1 - SETTLED) * conditions.vdd)}" if table.expected
                           else f"final < {number(SETTLED * conditions.vdd)}"), reference_edge=edge, output_edge=output_edge,
                  input_threshold=number(conditions.threshold("input", edge)),
                  output_threshold=number(conditions.threshold("output", output_edge)))
    name = f"sweep_{label}t{TABLES.index(table)}_{entry}"
    return Deck(name, text, [item["id"] for item in trials], len(trials),
                {"cell": CELL, "kind": "sweep", "table": table.name, "entry": entry, "offsets": offsets,
                 "written": written})


# JUDGEMENT
def figures(table, records, offsets, vdd):
    """(offset, figure) of every trial: positive fails, negative passes. A moving output gives its delay over
    the relaxed delay less the pushout limit, a kept one its highest level less the settled limit."""
    stored = table.initial[3] if table.initial[2] else 0
    missing = [name for name in [f"o{k}" for k in range(len(offsets))] + ["relaxed"] * table.moves
               if name not in records]
    if missing:
        raise ConstraintError(f"{table.name}: no record of the trials {', '.join(missing)}")
    if table.moves and records["relaxed"]["delay"] <= 0:
        raise ConstraintError(f"{table.name}: the relaxed trial did not reach its rail")
    result = []
    for k, offset in enumerate(offsets):
        record = records[f"o{k}"]
        if abs(record["start"] - stored * vdd) > START_TOLERANCE * vdd:
            raise ConstraintError(f"{table.name}: output at {record['start']:.4f} V after the clock cycle, not "
                                  f"within {START_TOLERANCE:.1%} of {stored * vdd:g} V")
        if not table.moves:
            result.append((offset, max(record["high"], record["final"]) / vdd - SETTLED))
            continue
        settled = record["final"] > (1 - SETTLED) * vdd if table.expected else record["final"] < SETTLED * vdd
        result.append((offset, record["delay"] / records["relaxed"]["delay"] - PUSHOUT if settled else float("inf")))
    return result


def boundary(points):
    """Offset where the figure last turns from failing to passing, linear between the two trials about it."""
    points = sorted(points)
    if points[-1][1] >= 0:
        raise ConstraintError(f"the trial {points[-1][0] * 1e12:.1f} ps, the top of the sweep, fails")
    if points[0][1] < 0:
        raise ConstraintError(f"the trial {points[0][0] * 1e12:.1f} ps, the bottom of the sweep, passes")
    k = max(index for index, (_, figure) in enumerate(points) if figure >= 0)
    (low, failing), (high, passing) = points[k], points[k + 1]
    if failing == float("inf"):
        return high
    return low + (high - low) * failing / (failing - passing)


def row(table, entry, constrained, related, written, points):
    """One table's verdict; a sweep that does not hold the boundary is a miss with its reason."""
    found = {"table": table.name, "entry": entry, "constrained_ns": constrained, "related_ns": related,
             "written_ps": round(written * 1e12, 2),
             "figures": [[round(offset * 1e12, 2), round(figure, 5)] for offset, figure in points]}
    try:
        swept = boundary(points)
    except ConstraintError as error:
        return dict(found, swept_ps=None, difference_ps=None, holds=False, reason=str(error))
    difference = written - swept
    return dict(found, swept_ps=round(swept * 1e12, 2), difference_ps=round(difference * 1e12, 2),
                holds=abs(difference) <= BOUND * (1 + 1e-9), reason="")


def sweep(run, conditions, netlist, ports, values, label="", chosen=None):
    """The second simulation of every table at its proof entry, or at the (table, entry) pairs `chosen`:
    a sweep of trials through the written value, each run after a clock cycle with no .ic, and the pushout
    boundary interpolated between them."""
    chosen = chosen or [(table, proof_entry(table)) for table in TABLES]
    decks = []
    for table, entry in chosen:
        [(_, constrained, related)] = [item for item in entries(table) if item[0] == entry]
        decks.append(sweep_deck(conditions, netlist, ports, table, entry, constrained, related,
                                values[table.name][entry], label))
    rows = []
    for result in jobs.run_decks(decks, run, f"{conditions.corner} {label}constraint sweep"):
        table = next(item for item in TABLES if item.name == result.tags["table"])
        [(_, constrained, related)] = [item for item in entries(table) if item[0] == result.tags["entry"]]
        points = figures(table, result.records, result.tags["offsets"], conditions.vdd)
        rows.append(row(table, result.tags["entry"], constrained, related, result.tags["written"], points))
    return sorted(rows, key=lambda item: (item["table"], item["entry"]))


def check_sweep(rows):
    missed = [f"{item['table']} {item['entry']} written {item['written_ps']:.1f} ps, "
              + (item["reason"] or f"swept {item['swept_ps']:.1f} ps") for item in rows if not item["holds"]]
    if missed:
        raise ConstraintError(f"the second simulation differs by more than {BOUND * 1e12:g} ps: {'; '.join(missed)}")
