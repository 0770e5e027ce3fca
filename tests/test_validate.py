import pytest

from imad.pending import compare_misses
from imad.table import TableError, bilinear
from imad.validate import (ValidationError, derate_pass, derate_point, error_pct, error_ratio, miss_key, predicted,
                           read_misses, worst)


def test_error_ratio_just_past_each_bound():
    # 5 % of 100 ps is 5 ps, above 2 ps
    assert error_ratio(0.10501, 0.100, 1000) > 1
    assert error_ratio(0.10499, 0.100, 1000) < 1
    # 5 % of 20 ps is 1 ps, so 2 ps decides
    assert error_ratio(0.02201, 0.020, 1000) > 1
    assert error_ratio(0.02199, 0.020, 1000) < 1
    assert error_ratio(0.01799, 0.020, 1000) > 1


def test_error_pct_keeps_the_sign_of_the_miss_for_a_negative_direct_value():
    # a prediction above the direct value is a positive error, whether the delay is positive or negative
    assert error_pct(0.105, 0.100) == pytest.approx(5.0)
    assert error_pct(-0.095, -0.100) == pytest.approx(5.0)
    assert error_pct(-0.105, -0.100) == pytest.approx(-5.0)


def test_worst_pick_in_both_orders():
    low, high = {"ratio": 0.3, "point": "a"}, {"ratio": 0.9, "point": "b"}
    assert worst([low, high])["point"] == "b"
    assert worst([high, low])["point"] == "b"
    with pytest.raises(ValidationError):
        worst([])


# PREDICTION AT AN UNSEEN POINT
INDEX_1, INDEX_2 = [0.1, 0.5, 2.0], [0.001, 0.05, 0.3]
FRESH = {"index_1": INDEX_1, "index_2": INDEX_2,
         "values": [[0.02, 0.09, 0.40], [0.05, 0.12, 0.45], [0.21, 0.30, 0.66]]}
DERATE = [[1.10, 1.15, 1.30], [1.05, 1.20, 1.25], [0.60, 1.40, 1.12]]


@pytest.mark.parametrize("x, y, i, j", [
    (0.3, 0.02, 0, 0),     # off the grid in both axes, first interval
    (1.25, 0.175, 1, 1),   # last interval of both axes
])
def test_prediction_interpolates_the_aged_table(x, y, i, j):
    aged = [[value * factor for value, factor in zip(row, factors)] for row, factors in zip(FRESH["values"], DERATE)]
    assert len({aged[a][b] for a in (i, i + 1) for b in (j, j + 1)}) == 4
    u = (x - INDEX_1[i]) / (INDEX_1[i + 1] - INDEX_1[i])
    v = (y - INDEX_2[j]) / (INDEX_2[j + 1] - INDEX_2[j])
    expected = ((1 - u) * (1 - v) * aged[i][j] + u * (1 - v) * aged[i + 1][j]
                + (1 - u) * v * aged[i][j + 1] + u * v * aged[i + 1][j + 1])
    assert predicted(FRESH, DERATE, x, y) == pytest.approx(expected, rel=1e-12)
    # the product of separate interpolations is another number, which OpenSTA never reads
    separate = bilinear(INDEX_1, INDEX_2, FRESH["values"], x, y) * bilinear(INDEX_1, INDEX_2, DERATE, x, y)
    assert abs(separate - expected) > 1e-3 * abs(expected)


def test_prediction_outside_the_table_raises():
    with pytest.raises(TableError, match="outside"):
        predicted(FRESH, DERATE, 2.1, 0.02)


# DERATE CHECK
def test_derate_check_passes_negative_values_in_both_orders():
    assert derate_pass(-0.0428, -0.0428)
    assert derate_pass(-0.0436, -0.0428) and derate_pass(-0.0420, -0.0428)
    assert not derate_pass(-0.0438, -0.0428) and not derate_pass(-0.0418, -0.0428)
    assert not derate_pass(-0.0428, -0.0438 * 1.1) and not derate_pass(0.0428, -0.0428)


@pytest.mark.parametrize("excess, passes", [(1.01, False), (0.99, True)])
def test_derate_check_just_past_two_percent(excess, passes):
    for direct in (0.150, -0.150):
        assert derate_pass(direct + 0.02 * abs(direct) * excess, direct) is passes
        assert derate_pass(direct - 0.02 * abs(direct) * excess, direct) is passes


def tables(rise, fall):
    return {"cell_rise": {"values": rise}, "cell_fall": {"values": fall}}


def test_derate_point_weighs_the_difference_by_the_fresh_delay():
    # at (0, 0) the fresh fall delay nearly crosses zero and the derates differ most; a swap there moves the
    # aged delay by far less than at (1, 1), where the derates differ less but the delays are large
    fresh = tables([[0.10, 0.20], [0.30, 1.90]], [[0.0005, 0.15], [0.25, 1.60]])
    derates = {"cell_rise": [[1.10, 1.20], [1.25, 1.30]], "cell_fall": [[-0.04, 1.15], [1.20, 1.20]]}
    assert derate_point(fresh, derates) == (1, 1)


def test_derate_point_in_both_orders():
    fresh = tables([[1.0, 1.0], [1.0, 1.0]], [[1.0, 1.0], [1.0, 1.0]])
    derates = {"cell_rise": [[1.1, 1.2], [1.3, 1.9]], "cell_fall": [[1.0, 1.1], [1.2, 1.0]]}
    assert derate_point(fresh, derates) == (1, 1)
    derates = {"cell_rise": [[1.9, 1.2], [1.3, 1.1]], "cell_fall": [[1.0, 1.1], [1.2, 1.0]]}
    assert derate_point(fresh, derates) == (0, 0)


def test_derate_point_of_a_one_edge_arc_in_both_orders():
    # a reset arc has cell_fall alone: its point is where the derate moves the fresh delay most, here the
    # smaller derate on the larger delay
    fresh = {"cell_fall": {"values": [[0.2, 0.5], [1.0, 2.0]]}}
    assert derate_point(fresh, {"cell_fall": [[1.5, 1.2], [1.1, 1.12]], "fall_transition": [[1.0] * 2] * 2}) == (1, 1)
    assert derate_point(fresh, {"cell_fall": [[1.5, 1.2], [1.3, 1.12]], "fall_transition": [[1.0] * 2] * 2}) == (1, 0)
    # a derate below one moves the delay as much as one above
    assert derate_point(fresh, {"cell_fall": [[1.0, 1.0], [1.0, 0.8]], "fall_transition": [[1.0] * 2] * 2}) == (1, 1)
    with pytest.raises(ValidationError, match="empty"):
        derate_point({"cell_fall": {"values": []}}, {"cell_fall": []})


def test_derate_point_of_empty_tables_raises():
    with pytest.raises(ValidationError, match="empty"):
        derate_point(tables([], []), {"cell_rise": [], "cell_fall": []})


MISS = {"corner": "slow_1p08V_125C_worst10y", "cell": "sg13g2_nand3_1", "arc": "A->Y", "edge": "rise",
        "kind": "delay"}


def test_misses_against_the_list():
    key = miss_key(MISS)
    listed = [(key, "worst 6.1 %")]
    assert compare_misses(listed, {key: "6.1 %"}, {"slow_1p08V_125C_worst10y"}) == ([], [])
    problems, _ = compare_misses([], {key: "6.1 %"}, {"slow_1p08V_125C_worst10y"})
    assert "is not listed" in problems[0]
    problems, _ = compare_misses(listed, {}, {"slow_1p08V_125C_worst10y"})
    assert "no longer misses" in problems[0]


def test_listed_miss_of_a_corner_not_built_is_not_run():
    key = miss_key(dict(MISS, corner="fast_1p32V_m40C_worst10y"))
    problems, not_run = compare_misses([(key, "worst 7 %")], {}, {"slow_1p08V_125C_worst10y"})
    assert problems == [] and not_run == [key]


def test_missing_or_garbled_misses_file(tmp_path):
    with pytest.raises(ValidationError, match="no misses file"):
        read_misses(tmp_path / "absent.csv")
    (tmp_path / "garbled.csv").write_text("corner,cell\nslow,inv\n")
    with pytest.raises(ValidationError, match="unreadable"):
        read_misses(tmp_path / "garbled.csv")


def test_another_draw_is_scored_in_a_folder_of_its_own(tmp_path):
    from imad.paths import BUILD
    from imad.validate import POINTS, score_folder

    assert score_folder(POINTS) is None
    assert score_folder(POINTS.parent / ".." / "cases" / POINTS.name) is None
    assert score_folder(tmp_path / "seed5150.csv") == BUILD / "reports" / "score_seed5150"
    assert score_folder(tmp_path / "seed5150.csv") != BUILD / "reports"


def test_point_shifts_given_or_from_the_stress(kit):
    from imad import nbti
    from imad.unseen import Point
    from imad.validate import point_shifts

    parameters, oxide = nbti.Parameters(), kit.pmos_oxide("ss")
    given = Point("sg13g2_buf_8", "A->X", "fall", 0.5, 0.05, shifts={"XP1": 0.215, "XP0": 0.0})
    assert point_shifts(parameters, oxide, given, ["XP1", "XP0"]) == {"XP1": 0.215, "XP0": 0.0}
    stressed = Point("sg13g2_buf_8", "A->X", "fall", 0.5, 0.05, 1.32, 90, 10, duties={"XP1": 0.5, "XP0": 0.0})
    shifts = point_shifts(parameters, oxide, stressed, ["XP1", "XP0"])
    assert shifts["XP0"] == 0.0
    assert shifts["XP1"] == pytest.approx(nbti.threshold_shift(parameters, nbti.Stress(1.32, 90, 10, 0.5), oxide))
    with pytest.raises(ValidationError, match="unseen point names \\['XP0', 'XP1'\\], the cell has"):
        point_shifts(parameters, oxide, given, ["XP1", "XP0", "XP2"])


def test_largest_over_side_states_in_both_orders():
    from imad.validate import largest

    one, two = (("A1", 0), ("S", 0)), (("A1", 1), ("S", 0))
    # the delay and the slew each take their own largest state
    runs = [(one, {"delay": 0.50187, "slew": 0.1432}), (two, {"delay": 0.50188, "slew": 0.1262})]
    assert largest(runs, "delay") == (two, 0.50188)
    assert largest(runs, "slew") == (one, 0.1432)
    assert largest(runs[::-1], "delay") == (two, 0.50188)
    assert largest(runs[::-1], "slew") == (one, 0.1432)
    # a tie keeps the first listed
    assert largest([(two, {"delay": 0.5}), (one, {"delay": 0.5})], "delay")[0] == two
    with pytest.raises(ValidationError, match="no side state"):
        largest([], "delay")
