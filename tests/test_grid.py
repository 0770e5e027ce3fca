import pytest

from imad.grid import MOST_INSERTED, misses, midpoints, next_split, worst_intervals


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
