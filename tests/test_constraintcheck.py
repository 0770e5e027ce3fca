import pytest
from conftest import FLOP_VDD

from imad import constraintcheck as check, flopbench as bench

VDD = FLOP_VDD
SETUP = bench.TABLES[0]
HOLD = bench.TABLES[2]
REMOVAL = next(table for table in bench.TABLES if table.timing_type == "removal_rising")
CLOCK_LOW = next(table for table in bench.TABLES if table.pulse and table.pin == "CLK" and table.initial[0] == 1)


@pytest.fixture
def conditions(flop_conditions):
    return flop_conditions


def vertices(text):
    numbers = [float(word) for word in text.split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def crossing_times(text, direction):
    """Times at which a PWL crosses half supply going up (1) or down (-1)."""
    times = []
    pairs = vertices(text)
    for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
        if (v0 - VDD / 2) * (v1 - VDD / 2) < 0 and (v1 - v0) * direction > 0:
            times.append(t0 + (t1 - t0) * (VDD / 2 - v0) / (v1 - v0))
    return times


# WAVEFORMS
def test_setup_trial_puts_data_ahead_of_the_clock_after_the_cycle(conditions):
    trial = check.trial(conditions, SETUP, "t", 300e-12, 0.51636, 1.263)
    start = float(trial["start"])
    [clock] = [time for time in crossing_times(trial["sources"]["CLK"], 1) if time > start]
    [data] = [time for time in crossing_times(trial["sources"]["D"], 1) if time > start]
    assert clock - data == pytest.approx(300e-12, abs=1e-15)
    assert vertices(trial["sources"]["D"])[-1][0] > start and vertices(trial["sources"]["D"])[0][1] == 0


def test_hold_trial_puts_data_after_the_clock(conditions):
    trial = check.trial(conditions, HOLD, "t", 80e-12, 0.0186, 2.5074)
    start = float(trial["start"])
    [clock] = [time for time in crossing_times(trial["sources"]["CLK"], 1) if time > start]
    [data] = [time for time in crossing_times(trial["sources"]["D"], 1) if time > start]
    assert data - clock == pytest.approx(80e-12, abs=1e-15)
    # the cycle wrote Q high with D high, then D fell
    assert crossing_times(trial["sources"]["D"], -1)[0] < start


def test_narrow_low_clock_pulse_is_a_triangle_of_the_right_width(conditions):
    trial = check.trial(conditions, CLOCK_LOW, "t", 340e-12, 0.51636, 0.51636)
    start = float(trial["start"])
    [fall] = [time for time in crossing_times(trial["sources"]["CLK"], -1) if time > start]
    [rise] = [time for time in crossing_times(trial["sources"]["CLK"], 1) if time > start]
    assert rise - fall == pytest.approx(340e-12, abs=1e-15)
    lowest = min(level for time, level in vertices(trial["sources"]["CLK"]) if time > start)
    ramp = conditions.ramp(0.51636, "rise")
    assert lowest == pytest.approx(VDD * (0.5 - 340e-12 / (2 * ramp)), rel=1e-6)


def test_wide_pulse_reaches_the_far_rail(conditions):
    trial = check.trial(conditions, CLOCK_LOW, "t", 3e-9, 0.0186, 0.0186)
    start = float(trial["start"])
    assert min(level for time, level in vertices(trial["sources"]["CLK"]) if time > start) == 0


# JUDGEMENT
def test_boundary_is_interpolated_between_the_trials_about_it():
    points = [(0.0, 0.02), (2e-12, 0.01), (4e-12, -0.01), (6e-12, -0.03)]
    assert check.boundary(points) == pytest.approx(3e-12)
    assert check.boundary(list(reversed(points))) == pytest.approx(3e-12)


def test_boundary_takes_the_last_turn_to_passing():
    points = [(0.0, 0.02), (2e-12, -0.01), (4e-12, 0.01), (6e-12, -0.01)]
    assert check.boundary(points) == pytest.approx(5e-12)


def test_sweep_whose_top_fails_or_whose_bottom_passes_is_a_miss():
    with pytest.raises(bench.ConstraintError, match="top of the sweep"):
        check.boundary([(0.0, 0.02), (2e-12, 0.01)])
    with pytest.raises(bench.ConstraintError, match="bottom of the sweep"):
        check.boundary([(0.0, -0.01), (2e-12, -0.02)])


def test_unsettled_trial_puts_the_boundary_at_the_next_passing_trial():
    assert check.boundary([(0.0, float("inf")), (2e-12, -0.01)]) == 2e-12


def row(written, swept):
    return check.row(SETUP, "e1_2", 0.51636, 1.263, written, [(swept - 1e-12, 0.01), (swept + 1e-12, -0.01)])


def test_difference_just_within_the_bound_holds_and_just_past_it_misses():
    assert row(102e-12, 100.01e-12)["holds"]
    assert row(98e-12, 99.99e-12)["holds"]
    assert not row(102.02e-12, 100e-12)["holds"]
    assert not row(97.98e-12, 100e-12)["holds"]


def test_check_names_every_miss():
    rows = [row(102.5e-12, 100e-12), row(100e-12, 100e-12),
            check.row(HOLD, "e1_2", 0.51636, 1.263, 0.0, [(0.0, -0.01), (2e-12, -0.02)])]
    with pytest.raises(bench.ConstraintError, match=r"e1_2 written 102.5 ps, swept 100.0 ps.*bottom of the sweep"):
        check.check_sweep(rows)
    check.check_sweep([rows[1]])


def records(delays, relaxed=500e-12, final=VDD, start=0.0):
    found = {f"o{k}": {"start": start, "final": final, "high": VDD, "delay": delay} for k, delay in enumerate(delays)}
    found["relaxed"] = {"start": start, "final": final, "high": VDD, "delay": relaxed}
    return found


def test_figure_is_the_delay_over_the_relaxed_delay_less_the_pushout():
    points = check.figures(SETUP, records([560e-12, 550e-12, 540e-12]), [0.0, 2e-12, 4e-12], VDD)
    assert [round(figure, 6) for _, figure in points] == [0.02, 0.0, -0.02]


def test_output_that_does_not_settle_fails_the_trial():
    points = check.figures(SETUP, records([500e-12], final=VDD * 0.85), [0.0], VDD)
    assert points[0][1] == float("inf")


def test_kept_output_is_judged_on_its_highest_level():
    found = {"o0": {"start": 0.0, "final": 0.0, "high": 0.11 * VDD}, "o1": {"start": 0.0, "final": 0.0,
                                                                          "high": 0.09 * VDD}}
    points = check.figures(REMOVAL, found, [0.0, 2e-12], VDD)
    assert points[0][1] > 0 > points[1][1]


def test_missing_trial_or_output_off_its_start_level_fails():
    with pytest.raises(bench.ConstraintError, match="relaxed"):
        found = records([500e-12])
        del found["relaxed"]
        check.figures(SETUP, found, [0.0], VDD)
    with pytest.raises(bench.ConstraintError, match="after the clock cycle"):
        check.figures(SETUP, records([500e-12], start=0.01 * VDD), [0.0], VDD)


def test_relaxed_trial_that_does_not_reach_its_rail_fails():
    with pytest.raises(bench.ConstraintError, match="relaxed trial"):
        check.figures(SETUP, records([500e-12], relaxed=-1), [0.0], VDD)


def test_trial_with_no_output_edge_fails_on_its_final_level():
    found = check.figures(HOLD, {"o0": {"start": VDD, "final": VDD, "high": VDD, "delay": -1},
                                 "o1": {"start": VDD, "final": 0.0, "high": VDD, "delay": 520e-12},
                                 "relaxed": {"start": VDD, "final": 0.0, "high": VDD, "delay": 500e-12}},
                          [0.0, 2e-12], VDD)
    assert found[0][1] == float("inf") and found[1][1] == pytest.approx(-0.06)
