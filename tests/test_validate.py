import pytest

from imad.pending import compare_misses
from imad.validate import ValidationError, derate_point, error_ratio, miss_key, read_misses, worst


def test_error_ratio_just_past_each_bound():
    # 5 % of 100 ps is 5 ps, above 2 ps
    assert error_ratio(0.10501, 0.100, 1000) > 1
    assert error_ratio(0.10499, 0.100, 1000) < 1
    # 5 % of 20 ps is 1 ps, so 2 ps decides
    assert error_ratio(0.02201, 0.020, 1000) > 1
    assert error_ratio(0.02199, 0.020, 1000) < 1
    assert error_ratio(0.01799, 0.020, 1000) > 1


def test_worst_pick_in_both_orders():
    low, high = {"ratio": 0.3, "point": "a"}, {"ratio": 0.9, "point": "b"}
    assert worst([low, high])["point"] == "b"
    assert worst([high, low])["point"] == "b"
    with pytest.raises(ValidationError):
        worst([])


def test_derate_point_in_both_orders():
    arc = {"derates": {"cell_rise": [[1.1, 1.2], [1.3, 1.9]], "cell_fall": [[1.0, 1.1], [1.2, 1.0]]}}
    assert derate_point(arc) == (1, 1)
    arc = {"derates": {"cell_rise": [[1.9, 1.2], [1.3, 1.1]], "cell_fall": [[1.0, 1.1], [1.2, 1.0]]}}
    assert derate_point(arc) == (0, 0)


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
