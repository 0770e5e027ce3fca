import json

import pytest

from imad import layoutstudy
from imad.layoutstudy import LAYOUTS, Layout, StudyError

SCALE_PS = 1000.0  # library time unit ns
LOADS = [1.0, 2.0, 4.0, 8.0]
FULL, THREE_LOADS, OUTPUT_WHOLE, LINEAR = LAYOUTS


# REBUILT TABLES
def test_a_row_rebuilt_from_its_ends_is_linear_in_load_inside_and_in_the_last_interval():
    row = [1.0, 3.0, 4.0, 10.0]
    assert layoutstudy.in_load(row, LOADS, [0, 3]) == pytest.approx([1.0, 1 + 9 / 7, 1 + 27 / 7, 10.0])
    # a middle column measured: the last interval runs from it to the last load
    assert layoutstudy.in_load(row, LOADS, [0, 1, 3]) == pytest.approx([1.0, 3.0, 3 + 7 * 2 / 6, 10.0])


@pytest.mark.parametrize("measured", [[0], [1, 3], [0, 2], []])
def test_columns_that_do_not_span_the_loads_are_refused(measured):
    with pytest.raises(StudyError, match="do not span"):
        layoutstudy.in_load([1.0, 2.0, 3.0, 4.0], LOADS, measured)


def table(values_by_row):
    return [list(row) for row in values_by_row]


FRESH = table([[1.0, 1.1, 1.3, 1.6], [2.0, 2.2, 2.5, 2.9]])
# movements alone at 2 s_max/3 and s_max, bent in load and unequal in both rows
MOVES = [table([[0.02, 0.05, 0.07, 0.12], [0.03, 0.04, 0.09, 0.15]]),
         table([[0.04, 0.08, 0.10, 0.20], [0.05, 0.07, 0.15, 0.24]])]
TABLES = [[[fresh + move for fresh, move in zip(fresh_row, move_row)] for fresh_row, move_row in zip(FRESH, moves)]
          for moves in MOVES]


def test_linear_layout_puts_the_lower_level_on_the_line_through_s_max():
    low, high = layoutstudy.rebuilt(FRESH, TABLES, LOADS, LINEAR, "XP2")
    assert high == TABLES[1]
    assert low[1][2] == pytest.approx(FRESH[1][2] + 0.15 * 2 / 3)


def test_output_pmos_keep_every_load_and_the_others_are_rebuilt_from_the_ends():
    assert layoutstudy.rebuilt(FRESH, TABLES, LOADS, OUTPUT_WHOLE, "XP14") == TABLES
    rebuilt = layoutstudy.rebuilt(FRESH, TABLES, LOADS, OUTPUT_WHOLE, "XP8")
    assert rebuilt[1][0][1] == pytest.approx(FRESH[0][1] + 0.04 + (0.20 - 0.04) / 7)
    assert rebuilt[1][0][3] == pytest.approx(TABLES[1][0][3])


# WORST
def cache(axes_by_name, diagonal=False):
    entry = {"side_state": [["D", 1], ["RESET_B", 1]], "kept": list(axes_by_name),
             "delay": {"levels": [FRESH, FRESH, FRESH], "axes": axes_by_name},
             "slew": {"levels": [FRESH, FRESH, FRESH], "axes": axes_by_name}}
    top = dict(entry, output_edge="rise", index_1=[0.1, 1.0], index_2=LOADS, sub_1=[0.1, 1.0], sub_2=[1.0, 8.0],
               others=[])
    return {"run": "test", "s_max": 0.23, "diagonal": diagonal,
            "arcs": [{"name": "CLK->Q", "edges": {"rise": top}}]}


def bent(scale):
    return [[[fresh + move * scale for fresh, move in zip(fresh_row, move_row)]
             for fresh_row, move_row in zip(FRESH, moves)] for moves in MOVES]


@pytest.mark.parametrize("order", [("XP8", "XP9"), ("XP9", "XP8")])
def test_the_worst_lone_value_is_the_axis_that_bends_most_in_either_order(order):
    axes = {"XP8": bent(1.0), "XP9": bent(3.0)}
    worst = layoutstudy.lone_errors(cache({name: axes[name] for name in order}), THREE_LOADS, SCALE_PS)
    assert worst["pmos"] == "XP9"
    # of four loads the middle is the third, so only the second is rebuilt: XP9 at s_max in the first row there,
    # measured 1.1 + 0.24, rebuilt a third of the way from the first load (1.0 + 0.12) to the third (1.3 + 0.30)
    rebuilt = 1.12 + (1.60 - 1.12) / 3
    assert worst["ratio"] == pytest.approx(abs(rebuilt - 1.34) / (0.05 * 1.34))


def test_the_full_layout_rebuilds_every_lone_value_exactly():
    assert layoutstudy.lone_errors(cache({"XP8": bent(1.0)}), FULL, SCALE_PS)["ratio"] == 0


def test_a_file_with_no_lone_level_fails():
    with pytest.raises(StudyError, match="no lone level"):
        layoutstudy.lone_errors(cache({}), FULL, SCALE_PS)


def test_lone_runs_leave_out_the_sub_grid_points_of_s_max():
    two = cache({"XP8": bent(1.0), "XP14": bent(1.0)})
    # 2 slews, 4 loads; the sub-grid is 2 slews at the first and last load
    assert layoutstudy.lone_runs(two, FULL) == 2 * (2 * 4 + 2 * 4 - 2 * 2)
    assert layoutstudy.lone_runs(two, LINEAR) == 2 * (2 * 4 - 2 * 2)
    assert layoutstudy.lone_runs(two, OUTPUT_WHOLE) == (2 * 4 + 2 * 4 - 2 * 2) + (2 * 2 + 2 * 2 - 2 * 2)
    three = Layout("three", ("first", "middle", "last"))
    assert layoutstudy.lone_runs(two, three) == 2 * (2 * 3 + 2 * 3 - 2 * 2)


# INPUTS
def test_a_missing_or_diagonal_input_fails(tmp_path):
    with pytest.raises(StudyError, match="no file"):
        layoutstudy.study(tmp_path / "none.json", tmp_path / "none.csv", tmp_path / "none.json", SCALE_PS)
    path = tmp_path / "diagonal.json"
    path.write_text(json.dumps(cache({}, diagonal=True)))
    with pytest.raises(StudyError, match="diagonal model"):
        layoutstudy.study(path, tmp_path / "none.csv", path, SCALE_PS)
    path.write_text("{garbled")
    with pytest.raises(StudyError, match="garbled input"):
        layoutstudy.study(path, tmp_path / "none.csv", path, SCALE_PS)


def test_unseen_rows_missing_empty_or_garbled_fail(tmp_path):
    with pytest.raises(StudyError, match="no unseen points file"):
        layoutstudy.read_rows(tmp_path / "none.csv")
    path = tmp_path / "rows.csv"
    path.write_text("cell,arc\nsg13g2_inv_1,A->Y\n")
    with pytest.raises(StudyError, match="holds no point of sg13g2_dfrbp_1"):
        layoutstudy.read_rows(path)
    row = {"cell": "sg13g2_dfrbp_1", "arc": "CLK->Q", "edge": "rise", "kind": "delay", "direct": "x", "slew": "1",
           "load": "0.01", "shifts_mV": "XP0=1"}
    with pytest.raises(StudyError, match="garbled unseen row"):
        layoutstudy.unseen_worst({}, 0.23, {}, [row], SCALE_PS)
    with pytest.raises(StudyError, match="is not NAME=mV"):
        layoutstudy.shifts_of("XP0=1;XP1", "row 1")
