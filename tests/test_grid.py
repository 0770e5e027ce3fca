import pytest

from imad.grid import (MOST_BEYOND, MOST_INSERTED, ArcGrid, GridError, beyond_split, check_final, choose_split, larger,
                       midpoints, misses, next_split, worst_intervals)


def fine_table(function, index_1, index_2):
    fine_1, fine_2 = midpoints(index_1), midpoints(index_2)
    return {"index_1": fine_1, "index_2": fine_2, "values": [[function(x, y) for y in fine_2] for x in fine_1]}


def test_midpoints():
    assert midpoints([1.0, 2.0, 4.0]) == [1.0, 1.5, 2.0, 3.0, 4.0]


def test_bilinear_surface_has_no_miss():
    table = fine_table(lambda x, y: 2 + 3 * x + 5 * y + 7 * x * y, [0.1, 0.2, 0.5], [1.0, 3.0, 7.0])
    assert max(misses(table, 1e-3).values()) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("excess, split", [(1.01, True), (0.99, False)])
def test_relative_bound(excess, split):
    # delay 1 + c (x - 1)^2 on [1, 3]: the midpoint at 2 lies at 1.0, the chord gives 1 + c
    target = 0.02 * excess
    c = target / (1 - target)  # miss c over value 1 is 2 % times excess
    table = fine_table(lambda x, y: 1 + c * (x - 1) ** 2, [1.0, 3.0], [1.0, 2.0])
    ratios = misses(table, 1e-6)
    worst_1, worst_2 = worst_intervals(ratios, 1, 1)
    assert worst_1[0] == pytest.approx(excess, rel=1e-6)
    assert (next_split(worst_1, 0) == 0) is split
    assert next_split(worst_2, 0) is None


@pytest.mark.parametrize("miss, split", [(1.01e-3, True), (0.99e-3, False)])
def test_absolute_bound(miss, split):
    # values near 10 ps (0.010 ns): 2 % is 0.2 ps, so the 1 ps bound decides
    def delay(x, y):
        return 0.010 + (miss if x == 2.0 else 0.0)
    ratios = misses(fine_table(delay, [1.0, 3.0], [1.0, 2.0]), 1e-3)
    worst_1, _ = worst_intervals(ratios, 1, 1)
    assert (next_split(worst_1, 0) == 0) is split


def test_worst_interval_in_both_orders():
    assert next_split([1.5, 3.0, 0.5], 0) == 1
    assert next_split([3.0, 1.5, 0.5], 0) == 0
    assert next_split([0.5, 1.5, 3.0], 0) == 2


def test_insertions_stop_at_the_limit():
    assert next_split([5.0, 5.0], MOST_INSERTED - 1) == 0
    assert next_split([5.0, 5.0], MOST_INSERTED) is None


def test_garbled_lattice_raises():
    table = fine_table(lambda x, y: x + y, [1.0, 3.0], [1.0, 2.0])
    table["values"] = table["values"][:2]
    with pytest.raises(Exception):
        misses(table, 1e-3)


# FRESH AND AGED TABLES
def test_worse_table_decides_and_is_charged_in_both_orders():
    worst = {"fresh": [1.5, 0.5], "aged": [0.5, 3.0]}
    assert choose_split(worst, {"fresh": 0, "aged": 0}) == ("aged", 1)
    worst = {"fresh": [0.5, 3.0], "aged": [1.5, 0.5]}
    assert choose_split(worst, {"fresh": 0, "aged": 0}) == ("fresh", 1)
    assert choose_split({"fresh": [2.0], "aged": [2.0]}, {"fresh": 0, "aged": 0}) == ("fresh", 0)


def test_aged_table_has_its_own_insertions():
    worst = {"fresh": [4.0, 0.5], "aged": [0.5, 3.0]}
    assert choose_split(worst, {"fresh": MOST_INSERTED, "aged": 0}) == ("aged", 1)
    assert choose_split(worst, {"fresh": MOST_INSERTED, "aged": MOST_INSERTED}) is None
    assert choose_split({"fresh": [0.9], "aged": [0.99]}, {"fresh": 0, "aged": 0}) is None


def test_limit_miss_gains_points_past_the_counts_in_both_orders():
    assert beyond_split({"fresh": [0.5, 0.9], "aged": [1.2, 0.8]}, 0) == ("aged", 0)
    assert beyond_split({"fresh": [0.9, 1.3], "aged": [1.2, 0.8]}, 0) == ("fresh", 1)
    assert beyond_split({"fresh": [0.9, 0.99], "aged": [0.5, 1.0]}, 0) is None
    assert beyond_split({"fresh": [0.5], "aged": [1.2]}, MOST_BEYOND - 1) == ("aged", 0)
    assert beyond_split({"fresh": [0.5], "aged": [1.2]}, MOST_BEYOND) is None


def test_limit_miss_is_split_once_the_counts_are_spent():
    c = 0.06 / 0.94  # a 6 % midpoint miss on the slew axis
    grid = arc_grid(lambda x, y: 1 + c * (x - 1) ** 2)
    grid.inserted = {netlist: [MOST_INSERTED, MOST_INSERTED] for netlist in grid.inserted}
    grid.step(1e9, 1e9, 1e-3, 2e-3)
    assert not grid.done and grid.index_1 == [1.0, 2.0, 3.0] and grid.beyond == [1, 0]


def test_centre_counts_past_the_limit_for_the_axis_that_misses_more():
    ratios = {(1, 0): 0.9, (0, 1): 0.8, (1, 1): 1.2, (1, 2): 0.9, (2, 1): 0.8}
    assert worst_intervals(ratios, 1, 1) == ([0.9], [0.8])
    assert worst_intervals(ratios, 1, 1, centres=True) == ([1.2], [0.8])
    ratios = {(1, 0): 0.8, (0, 1): 0.9, (1, 1): 1.2, (1, 2): 0.8, (2, 1): 0.9}
    assert worst_intervals(ratios, 1, 1, centres=True) == ([0.8], [1.2])


class Inverting:
    name = "A->Y"

    def output_edge(self, edge):
        return "fall" if edge == "rise" else "rise"


def arc_grid(delay):
    """An ArcGrid on a 2x2 index whose every lattice point holds delay(x, y) in ns and a 50 ps slew."""
    grid = ArcGrid("sg13g2_inv_1", Inverting(), {}, ([1.0, 3.0], [1.0, 2.0]))
    for netlist in grid.cache:
        for edge in ("rise", "fall"):
            grid.cache[netlist][edge] = {(x, y): {"delay": delay(x, y) * 1e-9, "slew": 50e-12}
                                         for x, y in grid.lattice()}
    return grid


@pytest.mark.parametrize("excess, fails", [(1.01, True), (0.99, False)])
def test_final_miss_just_past_the_limit_is_an_error(excess, fails):
    # 1 + c (x - 1)^2: the midpoint lies at 1 ns and the chord at 1 + c ns, 5 % of it times excess
    target = 0.05 * excess
    c = target / (1 - target)
    grid = arc_grid(lambda x, y: 1 + c * (x - 1) ** 2)
    grid.inserted = {netlist: [MOST_INSERTED, MOST_INSERTED] for netlist in grid.inserted}
    grid.beyond = [MOST_BEYOND, MOST_BEYOND]
    grid.step(1e9, 1e9, 1e-3, 2e-3)
    assert grid.done
    if fails:
        with pytest.raises(GridError, match="no grid is written"):
            check_final("slow_1p08V_125C", [grid])
    else:
        check_final("slow_1p08V_125C", [grid])


def test_missing_lattice_point_raises():
    grid = arc_grid(lambda x, y: 1.0)
    del grid.cache["aged"]["fall"][(2.0, 1.5)]
    with pytest.raises(GridError, match="aged fall: no result"):
        grid.step(1e9, 1e9, 1e-3, 2e-3)


def test_a_midpoint_takes_the_larger_delay_and_the_larger_slew_over_its_side_states_in_both_orders():
    slow, sharp = {"delay": 2.0, "slew": 1.0}, {"delay": 1.5, "slew": 3.0}
    for records in ([slow, sharp], [sharp, slow]):
        assert larger("q0", "rise", records) == {"delay": 2.0, "slew": 3.0}
    with pytest.raises(GridError):
        larger("q0", "rise", [])
