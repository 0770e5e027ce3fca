import os
import subprocess
import sys
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from imad import flipflop, logic, nbti
from imad.corners import cells as corner_cells
from imad.paths import DATA, ROOT
from imad.unseen import Point, UnseenError, check_between, check_inside, read_box, read_points

CASES = Path(__file__).parent / "cases"
POINTS = CASES / "unseen_points.csv"
GENERATOR = CASES / "make_unseen_points.py"
CELLS = corner_cells("aged")  # every aged cell is validated at unseen points
HEADER = "cell,arc,input_edge,slew_ns,load_pF,voltage,temperature_C,years,duties,shifts_mV"
GOOD = {
    "cell": "sg13g2_nand3_1", "arc": "A->Y", "input_edge": "rise", "slew_ns": "0.05", "load_pF": "0.02",
    "voltage": "1.25", "temperature_C": "80", "years": "3", "duties": "XP0=0.5;XP1=0.25;XP2=1", "shifts_mV": "",
}
SHIFT_ROW = {"voltage": "", "temperature_C": "", "years": "", "duties": "", "shifts_mV": "XP0=0;XP1=229.9;XP2=12.5"}


@pytest.fixture(scope="module")
def grid():
    return tomllib.loads((DATA / "grids" / "slow_1p08V_125C.toml").read_text())


def write(folder, rows, header=HEADER):
    path = folder / "points.csv"
    lines = ["# case", header] + [",".join({**GOOD, **row}.values()) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def point(slew, load):
    return Point("sg13g2_inv_1", "A->Y", "rise", slew, load, 1.25, 80, 3, duties={"XP0": 0.5})


# COMMITTED LIST
def test_committed_points_cover_every_arc_and_edge(kit, grid):
    points = read_points(POINTS)
    expected = {}
    for cell in CELLS:
        for arc in logic.arcs(logic.read_function(kit.verilog, kit.udp_verilog, cell)):
            for edge in ("rise", "fall"):
                expected[(cell, arc.name, edge)] = 6
    # the flip-flop's arc edges by output edge, six on the diagonal and six over the whole domain
    for edge in flipflop.ARC_EDGES:
        expected[(flipflop.CELL, edge.name, edge.edge)] = 12
    assert Counter((item.cell, item.arc, item.input_edge) for item in points) == expected
    for item in points:
        index = grid[item.cell][item.arc]
        check_between(item, index["index_1"], index["index_2"])
        assert sorted(item.instances) == sorted(nbti.pmos_instances(kit, item.cell))


def test_committed_points_cover_the_whole_shift_domain(kit):
    # half stresses and half shift vectors, duties of 0 and 1 among the stresses, and on every arc edge of a cell
    # with two or more pMOS one vector with a pMOS at 0 and another above 0.8 s_max
    s_max = nbti.s_max("slow_1p08V_125C", kit)
    points = read_points(POINTS)
    stresses = [item for item in points if item.shifts is None]
    assert len(stresses) * 2 == len(points)
    duties = [duty for item in stresses for duty in item.duties.values()]
    assert 0.0 in duties and 1.0 in duties and any(0 < duty < 1 for duty in duties)
    for item in points:
        if item.shifts is not None:
            assert all(0 <= shift <= s_max for shift in item.shifts.values())
    for key in {(item.cell, item.arc, item.input_edge) for item in points}:
        members = [item for item in points if (item.cell, item.arc, item.input_edge) == key]
        if len(members[0].instances) < 2:
            continue
        assert any(item.shifts and min(item.shifts.values()) == 0.0 and max(item.shifts.values()) > 0.8 * s_max
                   for item in members), key


def test_flip_flop_has_six_points_on_the_diagonal_for_each_arc_edge(kit):
    # the flip-flop's diagonal model (the CI set's) answers one duty for every pMOS; six points of each arc edge
    # hold every pMOS at one duty or shift: a stress at duty 1, one between 0 and 1, and a shift vector above
    # 0.8 s_max; the other six lie off the diagonal
    s_max = nbti.s_max("slow_1p08V_125C", kit)
    every = [item for item in read_points(POINTS) if item.cell == flipflop.CELL]
    points = [item for item in every if len(set((item.duties if item.shifts is None else item.shifts).values())) == 1]
    assert len(points) == 6 * len(flipflop.ARC_EDGES) and len(every) == 2 * len(points)
    for item in points:
        values = item.duties if item.shifts is None else item.shifts
        assert len(set(values.values())) == 1, item
    for edge in flipflop.ARC_EDGES:
        members = [item for item in points if (item.arc, item.input_edge) == (edge.name, edge.edge)]
        assert any(item.shifts and min(item.shifts.values()) > 0.8 * s_max for item in members), edge
    duties = {next(iter(item.duties.values())) for item in points if item.shifts is None}
    assert 1.0 in duties and any(0 < duty < 1 for duty in duties)


def test_every_arc_edge_reaches_the_last_interval_of_each_axis(grid):
    points = read_points(POINTS)
    for key in {(item.cell, item.arc, item.input_edge) for item in points}:
        index = grid[key[0]][key[1]]
        members = [item for item in points if (item.cell, item.arc, item.input_edge) == key]
        for given in (lambda item: item.shifts is None, lambda item: item.shifts is not None):
            assert any(item.slew > index["index_1"][-2] for item in members if given(item)), key
            assert any(item.load > index["index_2"][-2] for item in members if given(item)), key


def test_fixed_cases_read_and_lie_inside_the_tables(kit, grid):
    fixed = read_points(CASES / "unseen_fixed.csv")
    assert fixed
    for item in fixed:
        index = grid[item.cell][item.arc]
        check_inside(item, index["index_1"], index["index_2"])
        assert sorted(item.instances) == sorted(nbti.pmos_instances(kit, item.cell))


def test_check_inside():
    check_inside(point(0.5, 0.1), [0.1, 0.5, 1.0], [0.1, 1.0])
    with pytest.raises(UnseenError, match="slew 1.001 lies outside the table 0.1 to 1"):
        check_inside(point(1.001, 0.5), [0.1, 0.5, 1.0], [0.1, 1.0])
    with pytest.raises(UnseenError, match="load 0.0999 lies outside"):
        check_inside(point(0.5, 0.0999), [0.1, 0.5, 1.0], [0.1, 1.0])


def test_generator_repeats_the_committed_list(tmp_path):
    first = POINTS.read_text().splitlines()[0]
    assert first.startswith("# Generated by tests/cases/make_unseen_points.py --seed ")
    seed = first.split("--seed ")[1].split(";")[0]
    out = tmp_path / "again.csv"
    # the generator imports imad from this tree, not from wherever the package was installed from
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    subprocess.run([sys.executable, str(GENERATOR), "--seed", seed, "--out", str(out)], cwd=ROOT, check=True,
                   env=environment)
    assert out.read_text() == POINTS.read_text()


# LIMITS OF THE BOX
def test_points_on_the_box_limits_read(tmp_path):
    low = {"voltage": "1.08", "temperature_C": "25", "years": "0.1", "duties": "XP0=0;XP1=0;XP2=0"}
    high = {"voltage": "1.32", "temperature_C": "125", "years": "10", "duties": "XP0=1;XP1=1;XP2=1"}
    points = read_points(write(tmp_path, [low, high]))
    assert [item.voltage for item in points] == [1.08, 1.32]
    assert points[0].duties == {"XP0": 0.0, "XP1": 0.0, "XP2": 0.0}
    assert points[1].duties == {"XP0": 1.0, "XP1": 1.0, "XP2": 1.0}


def test_shift_vectors_read_in_volts(tmp_path):
    [item] = read_points(write(tmp_path, [SHIFT_ROW]))
    assert item.shifts == pytest.approx({"XP0": 0.0, "XP1": 0.2299, "XP2": 0.0125})
    assert item.voltage is None and item.duties is None and item.instances == ["XP0", "XP1", "XP2"]


@pytest.mark.parametrize("column, value, message", [
    ("voltage", "1.0799", "voltage 1.0799 lies outside 1.08 to 1.32"),
    ("voltage", "1.3201", "voltage 1.3201 lies outside"),
    ("temperature_C", "24.9", "temperature_C 24.9 lies outside 25 to 125"),
    ("temperature_C", "125.1", "temperature_C 125.1 lies outside"),
    ("years", "0.0999", "years 0.0999 lies outside 0.1 to 10"),
    ("years", "10.01", "years 10.01 lies outside"),
    ("duties", "XP0=-0.0001;XP1=0.5;XP2=0.5", "duty of XP0 -0.0001 lies outside 0 to 1"),
    ("duties", "XP0=0.5;XP1=1.0001;XP2=0.5", "duty of XP1 1.0001 lies outside"),
    ("duties", "XP0=0.5;XP1", "duty entry 'XP1' is not INSTANCE=DUTY"),
    ("duties", "XP0=0.5;XP0=0.6", "instance XP0 has two duties"),
    ("input_edge", "both", "input_edge is 'both', not rise or fall"),
    ("slew_ns", "0.O5", "slew_ns is '0.O5', not a number"),
    ("load_pF", "", "load_pF is '', not a number"),
    ("years", "nan", "years is 'nan', not a finite number"),
    ("slew_ns", "-0.05", "slew and load must be positive"),
    ("shifts_mV", "XP0=0;XP1=12", "a point with shifts_mV leaves voltage, temperature_C, years, duties empty"),
    ("voltage", "", "voltage is '', not a number"),
])
def test_bad_point_fails_naming_its_line(tmp_path, column, value, message):
    # the stress columns of the good row are given, so a shift vector beside them is refused
    path = write(tmp_path, [{}, {column: value}])
    with pytest.raises(UnseenError, match=f"line 4: {message}"):
        read_points(path)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("", "is empty"),
    ("# Generated by nothing\n", "is empty"),
    (HEADER + "\n", "has a header but no points"),
    (HEADER.replace(",years", "") + "\n", "line 1: the header lacks the columns years"),
    (HEADER + "\nsg13g2_inv_1,A->Y,rise,0.05\n", "line 2: 4 fields where the header has 10"),
])
def test_bad_file_fails(tmp_path, text, message):
    path = tmp_path / "points.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(UnseenError, match=message):
        read_points(path)


def test_box_comes_from_validation_file(tmp_path):
    assert read_box() == {"duty": (0.0, 1.0), "voltage": (1.08, 1.32), "temperature_C": (25, 125),
                          "years": (0.1, 10)}
    with pytest.raises(UnseenError, match="cannot read"):
        read_box(tmp_path / "absent.toml")
    garbled = tmp_path / "validation.toml"
    garbled.write_text("[box]\nduty = [0.0, 1.0]\nvoltage = [1.08, 1.32]\ntemperature_C = [25]\n")
    with pytest.raises(UnseenError, match="missing or unreadable box limit"):
        read_box(garbled)


# BETWEEN GRID VALUES
def test_check_between(grid):
    index_1, index_2 = grid["sg13g2_inv_1"]["A->Y"]["index_1"], grid["sg13g2_inv_1"]["A->Y"]["index_2"]
    check_between(point(0.05, 0.02), index_1, index_2)
    check_between(point(index_1[3] * 1.000001, index_2[-1] * 0.999999), index_1, index_2)
    cases = [
        (point(index_1[3], 0.02), f"slew {index_1[3]:g} lies on the grid value {index_1[3]:g}"),
        (point(0.05, index_2[4]), f"load {index_2[4]:g} lies on the grid value"),
        (point(index_1[0] * 0.999999, 0.02), "slew .* lies outside the table 0.0186 to 2.5074"),
        (point(index_1[-1] * 1.000001, 0.02), "slew .* lies outside the table"),
        (point(0.05, index_2[0] * 0.999999), "load .* lies outside the table 0.001 to 0.3"),
        (point(0.05, index_2[-1] * 1.000001), "load .* lies outside the table"),
    ]
    for bad, message in cases:
        with pytest.raises(UnseenError, match=f"sg13g2_inv_1 A->Y rise: {message}"):
            check_between(bad, index_1, index_2)


def test_check_between_margin_and_garbled_index():
    check_between(point(0.5 * 1.0000001, 0.5), [0.1, 0.5, 1.0], [0.1, 1.0])
    with pytest.raises(UnseenError, match="on the grid value 0.5"):
        check_between(point(0.5 * 1.0000001, 0.5), [0.1, 0.5, 1.0], [0.1, 1.0], margin=1e-6)
    with pytest.raises(UnseenError, match="not an increasing list"):
        check_between(point(0.5, 0.5), [0.1, 1.0, 0.7], [0.1, 1.0])
    with pytest.raises(UnseenError, match="not an increasing list"):
        check_between(point(0.5, 0.5), [0.1, 1.0], [])


@pytest.mark.parametrize("value, message", [
    ("XP0=0;XP1=-0.1;XP2=5", "shift of XP1 -0.1 mV is negative"),
    ("XP0=0;XP1", "shift entry 'XP1' is not INSTANCE=MV"),
    ("XP0=0;XP0=1", "instance XP0 has two shifts"),
    ("XP0=0;XP1=1e9x", "shift of XP1 is '1e9x', not a number"),
])
def test_bad_shift_vector_fails_naming_its_line(tmp_path, value, message):
    path = write(tmp_path, [SHIFT_ROW, dict(SHIFT_ROW, shifts_mV=value)])
    with pytest.raises(UnseenError, match=f"line 4: {message}"):
        read_points(path)


def test_fixed_flip_flop_rows_hold_the_four_profiles_on_every_arc_edge():
    # clock devices at 0.5, data and latch devices at 0.1 or 0.9, reset devices at 0 or 1, at two stresses and
    # two points each
    clock, reset = {"XP2", "XP3", "XP4", "XP6", "XP9", "XP11"}, {"XP0", "XP7", "XP13"}
    rows = [item for item in read_points(CASES / "unseen_fixed.csv") if item.cell == flipflop.CELL]
    profiles = Counter()
    for item in rows:
        assert {item.duties[name] for name in clock} == {0.5}
        data = {item.duties[name] for name in set(item.duties) - clock - reset}
        levels = {item.duties[name] for name in reset}
        assert len(data) == 1 and len(levels) == 1
        profiles[(item.arc, item.input_edge, data.pop(), levels.pop())] += 1
    assert profiles == {(edge.name, edge.edge, data, level): 4 for edge in flipflop.ARC_EDGES
                        for data in (0.1, 0.9) for level in (0, 1)}
