import math
from dataclasses import dataclass

from imad import jobs
from imad.flopbench import (CELL, CONSTRAINT_INDEX, RESOLUTION, SHORTEST_PULSE, TABLES, ConstraintError, Table,
                            entries, grouped_decks, judge, proof_entry, trial_point)
from imad.table import bilinear

MOST_STEPS = 30  # halvings of one bracket
AGED_HALF_WIDTH = 40e-12  # an aged corner entry starts this far either side of its fresh value
MOST_WIDENINGS = 6  # times an end that does not hold moves out, by twice the half width and then doubling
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


def run_trials(run, conditions, netlist, ports, starts, brackets, label, step):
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
    decks = grouped_decks(conditions, netlist, ports, trials, starts, f"{label}{step}",
                          {"cell": CELL, "kind": "constraint"})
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


def solve(run, conditions, netlist, ports, starts, fresh=None, label="", tables=TABLES):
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
        if not run_trials(run, conditions, netlist, ports, starts, brackets, label, step):
            break
        step += 1
        if step > 2 * (MOST_STEPS + MOST_WIDENINGS) + 8:
            raise ConstraintError(f"{conditions.corner}: the bisection did not end within its step count")
    values = {}
    for bracket in brackets:
        values.setdefault(bracket.table.name, {})[bracket.entry] = bracket.high
    return values, brackets



# PROOF
def proof_trials(run, conditions, netlist, ports, starts, brackets, label):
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
    decks = grouped_decks(conditions, netlist, ports, trials, starts, f"{label}proof",
                          {"cell": CELL, "kind": "proof"})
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


