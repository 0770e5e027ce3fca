from pathlib import Path

import pytest

from imad import logic, sidecheck
from imad.characterise import CharacteriseError, Conditions
from imad.sidecheck import SidePoint

CELLS = Path(__file__).parent / "cases" / "verilog" / "cells.v"
HEADER = {"time_unit": "1ns", "slew_derate_from_library": 1}
CONDITIONS = Conditions("typ_1p20V_25C", "mos_tt", 1.2, 25, HEADER, ((0.0186,), (0.001,)))
LOW, HIGH = (("A1", 0), ("S", 0)), (("A1", 1), ("S", 0))
# a table whose four corners all differ, in ns
TABLE = {"index_1": [0.1, 0.5, 1.0], "index_2": [0.001, 0.01, 0.1],
         "values": [[0.10, 0.12, 0.20], [0.14, 0.17, 0.26], [0.19, 0.23, 0.33]]}


def write(tmp_path, lines):
    path = tmp_path / "points.csv"
    path.write_text("\n".join(["# comment", ",".join(sidecheck.COLUMNS)] + lines) + "\n")
    return path


def record(delay_ns, slew_ns):
    return {"delay": delay_ns * 1e-9, "slew": slew_ns * 1e-9}


def test_the_unconditional_arcs_of_a_mux_and_none_of_an_and_or_invert():
    mux = [arc.name for arc in sidecheck.unconditional(logic.read_function(CELLS, CELLS, "case_mux"))]
    assert mux == ["A0->X", "A1->X"]
    # every arc of the and-or-invert has one side state or a condition
    assert sidecheck.unconditional(logic.read_function(CELLS, CELLS, "case_aoi_cond")) == []


def test_points_are_read(tmp_path):
    path = write(tmp_path, ["typ_1p20V_25C,case_mux,A0->X,rise,0.3,0.02,drawn",
                            "typ_1p20V_25C,case_mux,A1->X,fall,0.5,0.01,fixed"])
    first, second = sidecheck.read_points(path)
    assert first == SidePoint("typ_1p20V_25C", "case_mux", "A0->X", "rise", 0.3, 0.02, "drawn")
    assert second.source == "fixed" and second.input_edge == "fall"


@pytest.mark.parametrize("line", [
    "typ_1p20V_25C,case_mux,A0->X,rise,fast,0.02,drawn",  # not a number
    "typ_1p20V_25C,case_mux,A0->X,rise,nan,0.02,drawn",  # not finite
    "typ_1p20V_25C,case_mux,A0->X,rise,0.3,-0.02,drawn",  # negative load
    "typ_1p20V_25C,case_mux,A0->X,up,0.3,0.02,drawn",  # no such edge
    "typ_1p20V_25C,case_mux,A0->X,rise,0.3,0.02,guessed",  # no such source
    "typ_1p20V_25C,case_mux,A0->X,rise,0.3,0.02",  # a field short
    ",case_mux,A0->X,rise,0.3,0.02,drawn",  # no corner
])
def test_a_garbled_row_fails(tmp_path, line):
    with pytest.raises(CharacteriseError):
        sidecheck.read_points(write(tmp_path, [line]))


def test_a_missing_empty_or_headless_file_fails(tmp_path):
    with pytest.raises(CharacteriseError):
        sidecheck.read_points(tmp_path / "none.csv")
    (tmp_path / "empty.csv").write_text("# nothing\n")
    with pytest.raises(CharacteriseError):
        sidecheck.read_points(tmp_path / "empty.csv")
    with pytest.raises(CharacteriseError):
        sidecheck.read_points(write(tmp_path, []))
    (tmp_path / "header.csv").write_text("corner,cell,arc,edge,slew_ns,load_pF,source\n")
    with pytest.raises(CharacteriseError):
        sidecheck.read_points(tmp_path / "header.csv")


def test_a_drawn_point_on_a_grid_value_or_outside_fails_and_a_fixed_row_may_sit_on_one():
    index_1, index_2 = TABLE["index_1"], TABLE["index_2"]
    on_grid = SidePoint("c", "case_mux", "A0->X", "rise", 0.5, 0.02, "drawn")
    with pytest.raises(CharacteriseError, match="grid value"):
        sidecheck.place(on_grid, index_1, index_2)
    sidecheck.place(SidePoint("c", "case_mux", "A0->X", "rise", 0.5 * (1 + 2e-6), 0.02, "drawn"), index_1, index_2)
    sidecheck.place(SidePoint("c", "case_mux", "A0->X", "rise", 0.5, 0.01, "fixed"), index_1, index_2)
    with pytest.raises(CharacteriseError, match="outside"):
        sidecheck.place(SidePoint("c", "case_mux", "A0->X", "rise", 0.5, 0.1001, "fixed"), index_1, index_2)


def test_the_larger_delay_and_the_larger_slew_are_taken_over_the_states_in_both_orders():
    # off the grid in both axes and in the last interval: 0.75 ns and 0.055 pF
    point = SidePoint("typ_1p20V_25C", "case_mux", "A0->X", "rise", 0.75, 0.055, "drawn")
    written = 0.25 * (0.17 + 0.26 + 0.23 + 0.33)
    tables = {"delay": TABLE, "slew": TABLE}
    # the state of the larger delay has the smaller slew
    slow, sharp = (LOW, record(written, 0.5 * written)), (HIGH, record(0.9 * written, written))
    for runs in ([slow, sharp], [sharp, slow]):
        delay, slew = sidecheck.judge(point, tables, runs, CONDITIONS)
        assert delay["table"] == pytest.approx(written)
        assert delay["direct"] == pytest.approx(written) and delay["side_state"] == "!A1&!S"
        assert slew["direct"] == pytest.approx(written) and slew["side_state"] == "A1&!S"
        assert delay["ratio"] == pytest.approx(0.0, abs=1e-9) and delay["states_run"] == 2


def test_a_row_just_past_the_bound_misses_and_one_just_inside_passes():
    point = SidePoint("typ_1p20V_25C", "case_mux", "A0->X", "rise", 1.0, 0.1, "corner")
    tables = {"delay": TABLE, "slew": TABLE}
    # the table holds 0.33 ns at this corner; 5 % of the direct value is the bound above 40 ps
    past = sidecheck.judge(point, tables, [(LOW, record(0.33 / 0.949, 0.33)), (HIGH, record(0.1, 0.1))], CONDITIONS)
    inside = sidecheck.judge(point, tables, [(LOW, record(0.33 / 0.951, 0.33)), (HIGH, record(0.1, 0.1))],
                             CONDITIONS)
    assert past[0]["ratio"] > 1 and sidecheck.misses(past) == [past[0]]
    assert inside[0]["ratio"] < 1 and sidecheck.misses(inside) == []
    # at a small delay the bound is 2 ps
    small = {"index_1": [1.0, 2.0], "index_2": [0.1, 0.2], "values": [[0.010, 0.011], [0.012, 0.013]]}
    [delay, _] = sidecheck.judge(point, {"delay": small, "slew": small},
                                 [(LOW, record(0.010 + 2.1e-3, 0.01))], CONDITIONS)
    assert delay["error_ps"] == pytest.approx(-2.1) and delay["ratio"] > 1


def test_the_summary_keeps_the_worst_row_in_both_orders():
    point = SidePoint("typ_1p20V_25C", "case_mux", "A0->X", "rise", 1.0, 0.1, "corner")
    tables = {"delay": TABLE, "slew": TABLE}
    near = sidecheck.judge(point, tables, [(LOW, record(0.33, 0.33))], CONDITIONS)
    far = sidecheck.judge(point, tables, [(LOW, record(0.36, 0.34))], CONDITIONS)
    for rows in (near + far, far + near):
        lines = sidecheck.summary_lines(rows)
        assert len(lines) == 2 and "-8.33 %" in lines[0] and lines[0].endswith("MISS")
        assert "-2.94 %" in lines[1] and not lines[1].endswith("MISS")


def test_an_arc_edge_without_drawn_points_fails():
    function = logic.read_function(CELLS, CELLS, "case_mux")
    entry = {"cell": "case_mux", "arcs": [{"name": name, "tables": {"cell_rise": TABLE}}
                                          for name in ("A0->X", "A1->X")]}
    listed = [SidePoint("c", "case_mux", name, edge, 0.3, 0.02, "drawn") for name in ("A0->X", "A1->X")
              for edge in ("rise", "fall")]
    picked = sidecheck.points_of("c", function, entry, listed)
    # four grid corners and one drawn point on each of the four arc edges
    assert len(picked) == 20
    assert sorted({point.source for _, point in picked}) == ["corner", "drawn"]
    with pytest.raises(CharacteriseError, match="A1->X fall"):
        sidecheck.points_of("c", function, entry, listed[:-1])


def test_the_committed_points_read_and_cover_every_unconditional_arc_edge_at_the_built_fresh_corners(kit):
    from imad import corners

    points = sidecheck.read_points()
    for corner in corners.corner_set("release"):
        if corner.aged:
            continue
        for cell in corners.cells("built"):
            if cell in corners.cells("sequential"):
                continue
            for arc in sidecheck.unconditional(logic.read_function(kit.verilog, kit.udp_verilog, cell)):
                for edge in ("rise", "fall"):
                    assert any((point.corner, point.cell, point.arc, point.input_edge, point.source)
                               == (corner.name, cell, arc.name, edge, "drawn") for point in points)
