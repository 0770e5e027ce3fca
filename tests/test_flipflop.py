import math

import pytest
from conftest import FLOP_VDD

from imad import bisection, flipflop as ff, flopbench as bench
from imad.characterise import T0

VDD = FLOP_VDD
SETUP = bench.TABLES[0]
HOLD = bench.TABLES[2]
REMOVAL = next(table for table in bench.TABLES if table.timing_type == "removal_rising")
CLOCK_HIGH = next(table for table in bench.TABLES if table.pulse and table.pin == "CLK" and table.initial[0] == 0)
CLOCK_LOW = next(table for table in bench.TABLES if table.pulse and table.pin == "CLK" and table.initial[0] == 1)
RESET_PULSES = [table for table in bench.TABLES if table.pulse and table.pin == "RESET_B"]


@pytest.fixture
def conditions(flop_conditions):
    return flop_conditions


def record(table, late, final, high=None, start=None):
    start = table.initial[3] * VDD if start is None else start
    return {"start": start, "late": late, "final": final, "high": VDD if high is None else high, "low": 0.0}


# LATCH STATE
def test_reset_clears_the_latches():
    assert dict(bench.latch_levels(0, 1, 0, 1)) == {"net5": 0, "net2": 1, "net4": 0, "net6": 1}


def test_open_master_follows_data_and_closed_master_holds_q():
    assert dict(bench.latch_levels(0, 1, 1, 0))["net4"] == 1
    assert dict(bench.latch_levels(1, 1, 1, 0))["net4"] == 0


def test_netlist_without_a_latch_node_is_refused():
    with pytest.raises(ff.CharacteriseError, match="net6"):
        bench.check_latch_nodes("XN1 net5 net2 net4 VSS sg13_lv_nmos\n")


# JUDGEMENT
def test_output_just_past_half_supply_at_the_pushout_limit_passes():
    assert bench.judge(SETUP, record(SETUP, VDD / 2 + 1e-3, 0.95 * VDD), VDD, False)


def test_output_just_short_of_half_supply_at_the_pushout_limit_fails():
    assert not bench.judge(SETUP, record(SETUP, VDD / 2 - 1e-3, 0.95 * VDD), VDD, False)


def test_falling_output_is_judged_the_other_way():
    assert bench.judge(HOLD, record(HOLD, VDD / 2 - 1e-3, 0.05 * VDD), VDD, False)
    assert not bench.judge(HOLD, record(HOLD, VDD / 2 + 1e-3, 0.05 * VDD), VDD, False)


def test_output_that_does_not_settle_fails():
    assert bench.judge(SETUP, record(SETUP, VDD, 0.9 * VDD + 1e-3), VDD, False)
    assert not bench.judge(SETUP, record(SETUP, VDD, 0.9 * VDD - 1e-3), VDD, False)


def test_relaxed_trial_is_judged_on_the_settled_output_alone():
    assert bench.judge(SETUP, record(SETUP, 0.0, 0.95 * VDD), VDD, True)


def test_removal_fails_once_the_output_leaves_its_rail():
    assert bench.judge(REMOVAL, record(REMOVAL, 0.0, 0.0, high=0.1 * VDD - 1e-3), VDD, False)
    assert not bench.judge(REMOVAL, record(REMOVAL, 0.0, 0.0, high=0.1 * VDD + 1e-3), VDD, False)


def test_bench_that_does_not_start_at_its_rail_is_an_error():
    with pytest.raises(bench.ConstraintError, match="before the first edge"):
        bench.judge(SETUP, record(SETUP, VDD, VDD, start=0.006 * VDD), VDD, False)


def test_record_without_a_measurement_fails():
    with pytest.raises(KeyError):
        bench.judge(SETUP, {"start": 0.0, "final": VDD, "high": VDD, "low": 0.0}, VDD, False)


# TRIAL TIMING
def test_late_time_is_ten_percent_past_the_relaxed_delay(conditions):
    point = bench.trial_point(conditions, SETUP, "p", 200e-12, 0.0186, 0.51636, 400e-12)
    assert float(point["late"]) - float(point["reference"]) == pytest.approx(1.10 * 400e-12)


def test_setup_offset_puts_data_before_the_clock(conditions):
    times, reference, _ = bench.timing(conditions, SETUP, 150e-12, 0.51636, 0.0186)
    assert times["CLK"][0] - times["D"][0] == pytest.approx(150e-12)
    assert reference == pytest.approx(times["CLK"][0])
    assert min(time - ramp / 2 for time, ramp in times.values()) == pytest.approx(T0)


def test_hold_offset_puts_data_after_the_clock(conditions):
    times, _, _ = bench.timing(conditions, HOLD, 150e-12, 0.0186, 0.51636)
    assert times["D"][0] - times["CLK"][0] == pytest.approx(150e-12)


def test_low_clock_pulse_is_timed_from_its_rising_edge(conditions):
    times, reference, last = bench.timing(conditions, CLOCK_LOW, 300e-12, 0.0186, 0.0186)
    ramp = conditions.ramp(0.0186, "rise")
    assert reference - times["CLK"][0] == pytest.approx(300e-12)
    assert last - reference == pytest.approx(ramp / 2)
    times, reference, _ = bench.timing(conditions, CLOCK_HIGH, 300e-12, 0.0186, 0.0186)
    assert reference == pytest.approx(times["CLK"][0])


def crossings(vertices, level):
    times = []
    for (t0, v0), (t1, v1) in zip(vertices, vertices[1:]):
        if v0 < level <= v1 or v0 > level >= v1:
            times.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return times


def test_pulse_narrower_than_its_ramp_turns_back_early():
    vertices = bench.pulse_vertices(1e-9, 400e-12, 100e-12, 0.0, VDD)
    assert max(level for _, level in vertices) == pytest.approx((0.5 + 100 / 800) * VDD)
    first, second = crossings(vertices, VDD / 2)
    assert (first, second - first) == (pytest.approx(1e-9), pytest.approx(100e-12))
    assert all(b[0] > a[0] for a, b in zip(vertices, vertices[1:]))


def test_pulse_wider_than_its_ramp_reaches_the_far_rail_and_falls_back():
    vertices = bench.pulse_vertices(1e-9, 400e-12, 700e-12, VDD, 0.0)
    assert min(level for _, level in vertices) == pytest.approx(0.0)
    first, second = crossings(vertices, VDD / 2)
    assert second - first == pytest.approx(700e-12)


def test_edge_crosses_its_threshold_at_its_time():
    vertices = bench.edge_vertices(2e-9, 1e-9, VDD, 0.0)
    assert crossings(vertices, VDD / 2) == [pytest.approx(2e-9)]
    assert vertices[1] == (pytest.approx(1.5e-9), VDD) and vertices[-1] == (pytest.approx(2.5e-9), 0.0)


# BRACKETS
def anchor(high=1e-9, low=-1e-9):
    return bisection.Bracket(SETUP, "e0_0", 0.0186, 0.0186, low, high, high, 80e-12)


def test_relaxed_trial_that_fails_is_an_error():
    with pytest.raises(bench.ConstraintError, match="relaxed"):
        bisection.update(anchor(), 1e-9, True, False, {"delay": 3e-10})


def test_fresh_relaxed_trial_is_the_passing_end():
    bracket = anchor()
    bisection.update(bracket, 1e-9, True, True, {"delay": 3e-10})
    assert bracket.high_known and bracket.relaxed == 3e-10
    assert bisection.next_offset(bracket) == (-1e-9, False)


def test_bracket_with_two_failing_ends_widens_then_is_an_error():
    bracket = bisection.Bracket(SETUP, "e1_1", 0.5, 0.5, 100e-12, 132e-12, 1e-9, 32e-12, relaxed=3e-10)
    for count in range(bisection.MOST_WIDENINGS):
        offset, _ = bisection.next_offset(bracket)
        bisection.update(bracket, offset, False, False, {})
    assert bracket.high == pytest.approx(132e-12 + 32e-12 * (2 ** bisection.MOST_WIDENINGS - 1))
    with pytest.raises(bench.ConstraintError, match="both ends fail"):
        bisection.update(bracket, bracket.high, False, False, {})


def test_bracket_with_two_passing_ends_moves_down():
    bracket = bisection.Bracket(SETUP, "e1_1", 0.5, 0.5, 100e-12, 132e-12, 1e-9, 32e-12, relaxed=3e-10)
    bisection.update(bracket, 132e-12, False, True, {})
    bisection.update(bracket, 100e-12, False, True, {})
    assert (bracket.low, bracket.high) == (pytest.approx(68e-12), pytest.approx(100e-12))
    assert not bracket.low_known


def test_pulse_that_passes_at_its_shortest_is_an_error():
    table = CLOCK_HIGH
    bracket = bisection.Bracket(table, "e0", 0.0186, 0.0186, bench.SHORTEST_PULSE, 40e-12, 1e-9, 32e-12, relaxed=3e-10)
    bisection.update(bracket, 40e-12, False, True, {})
    with pytest.raises(bench.ConstraintError, match="pulse passes"):
        bisection.update(bracket, bench.SHORTEST_PULSE, False, True, {})


def test_halving_ends_within_the_resolution_and_writes_the_passing_side():
    bracket = anchor(high=100e-12, low=0.0)
    bracket.relaxed, bracket.high_known, bracket.low_known = 3e-10, True, True
    boundary = 37.3e-12
    while (chosen := bisection.next_offset(bracket)) is not None:
        offset, _ = chosen
        bisection.update(bracket, offset, False, offset >= boundary, {})
    assert bracket.high >= boundary > bracket.low
    assert bracket.high - bracket.low <= bench.RESOLUTION


def test_halving_past_its_count_is_an_error():
    bracket = anchor(high=1.0, low=0.0)
    bracket.relaxed, bracket.high_known, bracket.low_known = 3e-10, True, True
    with pytest.raises(bench.ConstraintError, match="halvings"):
        for _ in range(bisection.MOST_STEPS + 1):
            offset, _ = bisection.next_offset(bracket)
            bisection.update(bracket, offset, False, True, {})


# PREDICTION
def test_prediction_off_the_corners_in_both_axes():
    values = {"e0_0": 100.0, "e0_3": 40.0, "e3_0": 700.0, "e3_3": 500.0}
    first, last = math.sqrt(bench.CONSTRAINT_INDEX[0]), math.sqrt(bench.CONSTRAINT_INDEX[-1])
    x, y = (first + 0.25 * (last - first)) ** 2, (first + 0.75 * (last - first)) ** 2
    expected = 0.75 * 0.25 * 100 + 0.75 * 0.75 * 40 + 0.25 * 0.25 * 700 + 0.25 * 0.75 * 500
    assert bisection.interpolate(SETUP, values, x, y) == pytest.approx(expected)


def test_prediction_of_a_pulse_width_is_linear_in_its_slew():
    first, last = math.sqrt(bench.CONSTRAINT_INDEX[0]), math.sqrt(bench.CONSTRAINT_INDEX[-1])
    slew = (first + 0.6 * (last - first)) ** 2
    assert bisection.interpolate(CLOCK_HIGH, {"e0": 200.0, "e3": 900.0}, slew, slew) == pytest.approx(620.0)


# PROOF AND TABLES
def test_proof_that_does_not_hold_is_an_error():
    rows = [{"table": "D setup", "entry": "e1_2", "side": "above", "offset_ps": 120.0, "passed": True, "holds": True},
            {"table": "D setup", "entry": "e1_2", "side": "below", "offset_ps": 116.0, "passed": True, "holds": False}]
    with pytest.raises(bench.ConstraintError, match="below"):
        bisection.check_proof(rows)
    bisection.check_proof(rows[:1])


def test_constraint_tables_put_the_constrained_slew_on_the_first_axis():
    values = {table.name: ({f"e{i}": (i + 1) * 1e-10 for i in range(4)} if table.pulse else
                           {f"e{i}_{j}": (10 * i + j) * 1e-12 for i in range(4) for j in range(4)})
              for table in bench.TABLES}
    groups = {(group["pin"], group["timing_type"]): group for group in ff.constraint_groups(values, 1e-9)}
    setup = groups[("D", "setup_rising")]["tables"]["rise_constraint"]["values"]
    assert setup[3][1] == pytest.approx(0.031) and setup[1][3] == pytest.approx(0.013)
    assert groups[("RESET_B", "min_pulse_width")]["tables"]["fall_constraint"]["values"][2] == pytest.approx(0.3)


# REPORT
def values(scale=1.0, bump=None):
    result = {table.name: {entry: 1e-10 * scale for entry, _, _ in bench.entries(table)} for table in bench.TABLES}
    for name, entry, change in bump or ():
        result[name][entry] += change
    return result


def test_largest_change_is_found_in_both_orders():
    name = SETUP.name
    first = ff.largest_changes(values(), values(bump=[(name, "e0_1", 5e-12), (name, "e2_2", -9e-12)]))
    second = ff.largest_changes(values(), values(bump=[(name, "e0_1", -9e-12), (name, "e2_2", 5e-12)]))
    assert (first["setup"]["entry"], first["setup"]["change_ps"]) == ("e2_2", pytest.approx(-9.0))
    assert (second["setup"]["entry"], second["setup"]["change_ps"]) == ("e0_1", pytest.approx(-9.0))


def test_missing_aged_entry_fails():
    aged = values()
    del aged[HOLD.name]["e3_3"]
    with pytest.raises(bench.ConstraintError, match="e3_3"):
        ff.largest_changes(values(), aged)


# SIDE STATES
def test_larger_delay_and_larger_slew_are_taken_in_both_orders():
    low_clock = {"p0_0": {"delay": 3.1e-10, "slew": 5.8e-11, "charge": 1.0}}
    high_clock = {"p0_0": {"delay": 3.0e-10, "slew": 6.1e-11, "charge": 2.0}}
    for order in ([low_clock, high_clock], [high_clock, low_clock]):
        record = ff.slowest_records(order)["p0_0"]
        assert (record["delay"], record["slew"], record["charge"]) == (3.1e-10, 6.1e-11, 1.0)


def test_side_states_run_at_different_points_fail():
    with pytest.raises(ff.CharacteriseError, match="same points"):
        ff.slowest_records([{"p0_0": {"delay": 1.0, "slew": 1.0}}, {"p0_1": {"delay": 1.0, "slew": 1.0}}])


def test_a_table_of_two_benches_writes_the_larger_in_both_orders():
    first, second = RESET_PULSES
    for low, high in ((first, second), (second, first)):
        solved = values()
        solved[high.name]["e2"] = 9e-10
        solved[low.name]["e2"] = 4e-10
        groups = {(group["pin"], group["timing_type"]): group for group in ff.constraint_groups(solved, 1e-9)}
        written = groups[("RESET_B", "min_pulse_width")]["tables"]["fall_constraint"]["values"]
        assert written[2] == pytest.approx(0.9) and written[0] == pytest.approx(0.1)


def test_reset_pulse_is_run_with_the_clock_at_either_level():
    assert sorted(table.initial[0] for table in RESET_PULSES) == [0, 1]
    assert len({table.name for table in bench.TABLES}) == len(bench.TABLES)


def test_trial_ends_after_the_output_answered_the_last_crossing(conditions):
    point = bench.trial_point(conditions, HOLD, "p", 300e-12, 0.0186, 0.0186, 400e-12)
    times, _, _ = bench.timing(conditions, HOLD, 300e-12, 0.0186, 0.0186)
    assert float(point["end"]) == pytest.approx(times["D"][0] + 400e-12 + 0.2e-9)
    assert float(point["stop"]) > float(point["end"])


# START STATE
def crossings_of(pairs, vdd):
    """(time, level after) of every change of a start cycle source."""
    return [(round((pairs[k][0] + pairs[k + 1][0]) / 2, 15), round(pairs[k + 1][1] / vdd))
            for k in range(1, len(pairs) - 1, 2)]


def test_start_cycle_ends_in_each_state_of_the_tables():
    for table in bench.TABLES:
        timeline, end = bench.start_timeline(table.initial)
        for pin, level in zip(bench.PINS, table.initial[:3]):
            start, edges = timeline[pin]
            last = edges[-1][1] if edges else start
            assert last == level, (table.name, pin)
            assert all(time + bench.START_QUIET <= end + 1e-15 for time, _ in edges)


def test_start_cycle_writes_the_output_level_before_data_moves():
    timeline, _ = bench.start_timeline(HOLD.initial)  # CLK low, D low, Q high
    assert timeline["D"] == (1, [(bench.START_RISE + bench.START_HIGH + bench.START_SETTLE, 0)])
    assert timeline["CLK"] == (0, [(bench.START_RISE, 1), (bench.START_RISE + bench.START_HIGH, 0)])


def test_reset_is_asserted_after_a_running_cycle():
    timeline, _ = bench.start_timeline(REMOVAL.initial)  # RESET_B low, D high, Q low
    assert timeline["RESET_B"][0] == 1 and timeline["RESET_B"][1][0][1] == 0
    assert timeline["D"][0] == 0


def test_start_vertices_cross_their_threshold_at_the_edge_time():
    vertices = bench.start_vertices(0, [(1e-9, 1), (3e-9, 0)], VDD)
    assert crossings_of(vertices, VDD) == [(1e-9, 1), (3e-9, 0)]


NETLIST = """* a latch
.subckt latch Q D CLK VDD VSS
XP1 mid D VDD VDD sg13_lv_pmos w=1u l=0.13u
XN1 mid CLK store VSS sg13_lv_nmos w=1u l=0.13u
XN2 Q store VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
"""


def test_internal_nodes_are_every_node_but_the_ports():
    assert bench.internal_nodes(NETLIST) == ["mid", "store"]


def test_netlist_without_a_subcircuit_is_refused():
    with pytest.raises(bench.ConstraintError, match="no subcircuit"):
        bench.internal_nodes("XP1 a b c d sg13_lv_pmos\n")


def start_record(q, missing=None):
    record = {"mid": 0.5, "store": -0.17, "q": q, "q_n": VDD - q}
    record.pop(missing, None)
    return {"s": record}


def test_start_state_gives_every_node_its_voltage():
    levels = dict(bench.start_levels((0, 0, 1, 1), start_record(VDD), ["mid", "store"], VDD))
    assert levels == {"xdut.mid": "0.5", "xdut.store": "-0.17", "Q": "1.08", "Q_N": "0"}


def test_start_state_with_a_node_missing_fails():
    with pytest.raises(bench.ConstraintError, match="no voltage of store"):
        bench.start_levels((0, 0, 1, 1), start_record(VDD, "store"), ["mid", "store"], VDD)


def test_start_state_whose_output_is_off_its_level_fails():
    with pytest.raises(bench.ConstraintError, match="after the start cycle"):
        bench.start_levels((0, 0, 1, 1), start_record(VDD * 0.99), ["mid", "store"], VDD)
    with pytest.raises(bench.ConstraintError, match="after the start cycle"):
        bench.start_levels((0, 1, 0, 1), start_record(VDD * 0.01), ["mid", "store"], VDD)  # reset holds Q low


def test_trials_without_their_start_state_are_refused(conditions):
    point = bench.trial_point(conditions, SETUP, "p", 100e-12, 0.0186, 0.0186, None)
    with pytest.raises(bench.ConstraintError, match="no start state"):
        bench.grouped_decks(conditions, "cell.sp", ["Q"], [(SETUP, point)], {}, "x", {})
