import json

import pytest

from imad import sensitivity
from imad.sensitivity import ArcModel, SensitivityError, curve, pair_weight
from imad.table import bilinear

S_MAX = 0.23
UNIFORM = [share * S_MAX for share in sensitivity.LEVELS]
LONE = [share * S_MAX for share in sensitivity.AXIS_LEVELS]

# A MADE-UP CELL OF THE MODEL'S FORM
# Every coefficient is bilinear in slew and load, so the aged table at any shift vector is bilinear over the
# whole table and OpenSTA's interpolation reproduces the truth off the grid. Each axis is a quadratic through
# zero and the joint term a cubic in the mean kept shift times the pair weight, so the model holds it exactly.
# XP3 moves nothing, as a screened pMOS.
INDEX_1, INDEX_2 = [0.1, 0.3, 0.5, 1.2, 2.0], [0.001, 0.02, 0.05, 0.2, 0.3]
SUB_1, SUB_2 = [0.1, 0.5, 2.0], [0.001, 0.05, 0.3]
KEPT = ["XP0", "XP1", "XP2"]
DEVICES = KEPT + ["XP3"]


def fresh(x, y):
    return 0.2 + 0.4 * x + 3 * y + 0.7 * x * y


def axis(name, x, y, shift):
    gain, bend = {"XP0": (1 + 0.3 * x + 2 * y + 0.1 * x * y, -1.5),
                  "XP1": (-(0.5 + 0.2 * x + y + 0.05 * x * y), 0.4),
                  "XP2": (0.4 + 0.1 * x + 0.3 * y - 0.2 * x * y, 2.0)}[name]
    return gain * (shift + bend * shift ** 2)


def joint(x, y, kept_shifts):
    mean = sum(kept_shifts) / len(kept_shifts)
    return pair_weight(kept_shifts) * (0.6 - 0.1 * x + 0.8 * y + 0.3 * x * y) * (mean ** 2 - 2.0 * mean ** 3)


def truth(x, y, shifts):
    kept_shifts = [shifts[name] for name in KEPT]
    return fresh(x, y) + sum(axis(name, x, y, shifts[name]) for name in KEPT) + joint(x, y, kept_shifts)


def made_up_entry(kept=KEPT):
    def table(shifts):
        return [[truth(x, y, shifts) for y in INDEX_2] for x in INDEX_1]

    levels = [table(dict.fromkeys(DEVICES, 0.0))] + [table(dict.fromkeys(DEVICES, m)) for m in UNIFORM]
    axes = {name: [table({other: (m if other == name else 0.0) for other in DEVICES}) for m in LONE]
            for name in kept}
    model = {"levels": levels, "axes": axes}
    return {"index_1": INDEX_1, "index_2": INDEX_2, "sub_1": SUB_1, "sub_2": SUB_2, "devices": DEVICES,
            "kept": list(kept), "screened": {"delay": ["XP3"], "slew": ["XP3"]}, "output_edge": "rise",
            "delay": model, "slew": model}


@pytest.fixture(scope="module")
def model():
    return ArcModel(made_up_entry(), S_MAX)


def test_corners_of_the_made_up_table_all_differ(model):
    table = model.table("delay", {"XP0": 0.05, "XP1": 0.2, "XP2": 0.17, "XP3": 0.1})
    corners = [table[0][0], table[0][-1], table[-1][0], table[-1][-1]]
    assert len({round(value, 9) for value in corners}) == 4


@pytest.mark.parametrize("shifts", [
    {"XP0": 0.05, "XP1": 0.2, "XP2": 0.17, "XP3": 0.1},  # off the levels on every axis
    {"XP0": 0.2, "XP1": 0.19, "XP2": 0.21, "XP3": 0.0},  # in the last interval of every axis
    {"XP0": 0.0, "XP1": 0.0, "XP2": 0.209, "XP3": 0.0},  # one pMOS of a series stack alone
    {"XP0": 0.0, "XP1": S_MAX, "XP2": 0.1, "XP3": 0.23},  # one at 0, one at s_max
    {"XP0": S_MAX, "XP1": 0.0, "XP2": 0.1, "XP3": 0.0},  # and the reverse
    {"XP0": 0.0, "XP1": 0.0, "XP2": 0.0, "XP3": 0.0},
])
@pytest.mark.parametrize("x, y", [(1.7, 0.27), (0.2, 0.011), (2.0, 0.3)])
def test_three_axes_with_a_joint_term_are_reproduced_off_the_grid(model, shifts, x, y):
    # (1.7, 0.27) lies in the last interval of both axes, (0.2, 0.011) in the first
    table = model.table("delay", shifts)
    assert bilinear(INDEX_1, INDEX_2, table, x, y) == pytest.approx(truth(x, y, shifts), abs=1e-12)


def test_the_joint_term_is_needed(model):
    shifts = {"XP0": 0.2, "XP1": 0.15, "XP2": 0.1, "XP3": 0.0}
    separate = fresh(2.0, 0.3) + sum(axis(name, 2.0, 0.3, shifts[name]) for name in KEPT)
    predicted = model.table("delay", shifts)[-1][-1]
    assert abs(predicted - separate) > 1e-4
    assert predicted == pytest.approx(truth(2.0, 0.3, shifts), abs=1e-12)


@pytest.mark.parametrize("m", [0.03, 0.1, 0.1991, S_MAX])
def test_the_diagonal_is_the_uniform_cubic(model, m):
    levels = model.entry["delay"]["levels"]
    table = model.table("delay", dict.fromkeys(DEVICES, m))
    for i in range(len(INDEX_1)):
        for j in range(len(INDEX_2)):
            uniform = curve([level[i][j] for level in levels], [0.0] + UNIFORM, m)
            assert table[i][j] == pytest.approx(uniform, abs=1e-12)


def test_contributions_add_up_to_the_aged_value(model):
    shifts = {"XP0": 0.2, "XP1": 0.05, "XP2": 0.1, "XP3": 0.1}
    parts = model.contributions("delay", shifts, 1.7, 0.27)
    assert set(parts) == {"XP0", "XP1", "XP2", "joint"}
    assert parts["XP1"] < 0 < parts["XP0"]  # XP1 speeds the made-up figure
    assert fresh(1.7, 0.27) + sum(parts.values()) == pytest.approx(truth(1.7, 0.27, shifts), abs=1e-12)


def test_one_kept_pmos_follows_the_uniform_cubic():
    entry = made_up_entry()
    entry["kept"] = ["XP0"]
    for kind in ("delay", "slew"):
        entry[kind] = {"levels": entry[kind]["levels"], "axes": {}}
    model = ArcModel(entry, S_MAX)
    levels = entry["delay"]["levels"]
    shifts = {"XP0": 0.17, "XP1": 0.0, "XP2": 0.23, "XP3": 0.0}
    assert model.table("delay", shifts)[2][3] == pytest.approx(
        curve([level[2][3] for level in levels], [0.0] + UNIFORM, 0.17), abs=1e-12)


# DOMAIN
@pytest.mark.parametrize("name, shift", [("XP0", S_MAX + 1e-4), ("XP2", -1e-4), ("XP3", S_MAX + 1e-4)])
def test_a_shift_just_outside_the_domain_is_refused(model, name, shift):
    # a screened pMOS is checked as well
    shifts = dict.fromkeys(DEVICES, 0.1)
    shifts[name] = shift
    with pytest.raises(SensitivityError, match=f"shift {shift * 1e3:.2f} mV of {name} lies outside 0 to 230 mV"):
        model.table("delay", shifts)


def test_a_shift_just_inside_the_domain_is_answered(model):
    shifts = {"XP0": S_MAX - 1e-4, "XP1": 1e-4, "XP2": 0.0, "XP3": S_MAX}
    assert model.table("slew", shifts)[1][1] == pytest.approx(truth(INDEX_1[1], INDEX_2[1], shifts), abs=1e-12)


def test_a_missing_shift_is_refused(model):
    with pytest.raises(SensitivityError, match="no shift for XP3"):
        model.table("delay", {"XP0": 0.1, "XP1": 0.1, "XP2": 0.1})


# PAIR WEIGHT
def test_pair_weight():
    assert pair_weight([0.1, 0.1, 0.1]) == pytest.approx(1.0)
    assert pair_weight([0.0, 0.0, 0.2]) == 0.0
    assert pair_weight([0.0, 0.0]) == 0.0
    assert pair_weight([0.2]) == 0.0
    assert pair_weight([0.1, 0.3]) == pytest.approx(0.03 / 0.04)
    assert pair_weight([0.3, 0.1]) == pytest.approx(0.03 / 0.04)
    assert 0 < pair_weight([0.0, 0.2, 0.2]) < 1


def test_curve_passes_through_its_levels():
    values, shifts = [1.0, 1.5, 1.8, 2.6], [0.0] + UNIFORM
    for value, shift in zip(values, shifts):
        assert curve(values, shifts, shift) == pytest.approx(value)
    with pytest.raises(SensitivityError):
        curve([1.0, 2.0], [0.0], 0.1)


# SCREENING
def test_screening_just_past_the_share_limit_in_both_orders():
    # 1 % of the summed absolute movements, at one of the points
    points = [{"XP0": 0.1, "XP1": 0.00102}, {"XP0": 0.1, "XP1": 0.0}]
    assert sensitivity.screen(points, 1000) == (["XP0", "XP1"], [])
    assert sensitivity.screen([{"XP1": 0.00102, "XP0": 0.1}], 1000) == (["XP1", "XP0"], [])
    assert sensitivity.screen([{"XP0": 0.1, "XP1": 0.00100}], 1000) == (["XP0"], ["XP1"])
    assert sensitivity.screen([{"XP1": -0.00100, "XP0": 0.1}], 1000) == (["XP0"], ["XP1"])


def test_screening_weighs_absolute_movements():
    # opposing pMOS that cancel are each kept
    assert sensitivity.screen([{"XP0": 0.01, "XP1": -0.01, "XP2": 0.0003}], 1000) == (["XP0", "XP1"], ["XP2"])


def test_screening_just_past_half_a_picosecond():
    assert sensitivity.screen([{"XP0": 0.00051, "XP1": 0.0003}], 1000) == (["XP0"], ["XP1"])
    assert sensitivity.screen([{"XP0": 0.00049, "XP1": 0.0003, "XP2": 0.0002}], 1000)[1] != []


def test_screening_keeps_the_largest_where_nothing_passes_in_both_orders():
    points = [{"XP0": 0.0001, "XP1": -0.0003}, {"XP0": 0.0001, "XP1": 0.0}]
    assert sensitivity.screen(points, 1000) == (["XP1"], ["XP0"])
    points = [{"XP1": 0.0001, "XP0": -0.0003}, {"XP1": 0.0001, "XP0": 0.0}]
    assert sensitivity.screen(points, 1000) == (["XP0"], ["XP1"])


def test_screening_without_points_fails():
    with pytest.raises(SensitivityError, match="no sub-grid point"):
        sensitivity.screen([], 1000)


# CACHE
def write_cache(folder, name, edge):
    cache = {"version": sensitivity.VERSION, "s_max": S_MAX, "levels": list(sensitivity.LEVELS),
             "axis_levels": list(sensitivity.AXIS_LEVELS),
             "arcs": [{"name": "A->Y", "pin": "A", "output": "Y", "edges": {"rise": edge}}]}
    path = folder / name
    path.write_text(json.dumps(cache))
    return path


def test_cache_reads_back(tmp_path):
    _, models = sensitivity.load("slow_1p08V_125C", "sg13g2_inv_1", write_cache(tmp_path, "good.json",
                                                                                 made_up_entry()))
    assert models[("A->Y", "rise")].kept == KEPT
    assert models[("A->Y", "rise")].screened() == ["XP3"]


def test_missing_or_garbled_sensitivity_file(tmp_path):
    with pytest.raises(SensitivityError, match="no sensitivity file"):
        sensitivity.load("slow_1p08V_125C", "sg13g2_inv_1", tmp_path / "absent.json")
    (tmp_path / "garbled.json").write_text("{not json")
    with pytest.raises(SensitivityError, match="garbled sensitivity file"):
        sensitivity.load("slow_1p08V_125C", "sg13g2_inv_1", tmp_path / "garbled.json")

    old = json.loads(write_cache(tmp_path, "old.json", made_up_entry()).read_text())
    old["version"] = 2
    (tmp_path / "old.json").write_text(json.dumps(old))
    with pytest.raises(SensitivityError, match="version 2 of the sensitivity file"):
        sensitivity.load("slow_1p08V_125C", "sg13g2_inv_1", tmp_path / "old.json")

    lacking = made_up_entry()
    lacking["delay"] = {"levels": lacking["delay"]["levels"], "axes": {"XP0": lacking["delay"]["axes"]["XP0"][:1]}}
    with pytest.raises(SensitivityError, match="lacks lone levels"):
        sensitivity.load("slow_1p08V_125C", "sg13g2_inv_1", write_cache(tmp_path, "lacking.json", lacking))

    none = made_up_entry()
    none["slew"] = {"levels": none["slew"]["levels"], "axes": {}}
    with pytest.raises(SensitivityError, match="keeps .* but has no lone levels"):
        sensitivity.load("slow_1p08V_125C", "sg13g2_inv_1", write_cache(tmp_path, "none.json", none))

    cut = made_up_entry()
    cut["delay"] = {"levels": [table[:-1] for table in cut["delay"]["levels"]], "axes": cut["delay"]["axes"]}
    with pytest.raises(SensitivityError, match="wrong shape"):
        sensitivity.load("slow_1p08V_125C", "sg13g2_inv_1", write_cache(tmp_path, "cut.json", cut))

    stranger = made_up_entry()
    stranger["kept"] = ["XP0", "XP7"]
    with pytest.raises(SensitivityError, match="keeps"):
        sensitivity.load("slow_1p08V_125C", "sg13g2_inv_1", write_cache(tmp_path, "stranger.json", stranger))


def test_lone_levels_of_another_set_are_refused():
    entry = made_up_entry()
    entry["kept"] = ["XP0", "XP1"]
    with pytest.raises(SensitivityError, match="lone levels of"):
        ArcModel(entry, S_MAX).table("delay", dict.fromkeys(DEVICES, 0.1))


# SIDE STATES
def two_state_entry(offsets):
    """The made-up figure in two side states whose delays and slews differ by offsets that change sign across the
    table, the slew's the other way round from the delay's, so each state is the larger somewhere in each."""
    first = made_up_entry()
    states = [first, made_up_entry()]
    for state, offset in zip(states, offsets):
        for kind, sign in (("delay", 1), ("slew", -1)):
            model = state[kind]

            def moved(table):
                return [[value + sign * offset(i, j) for j, value in enumerate(row)] for i, row in enumerate(table)]

            state[kind] = {"levels": [moved(table) for table in model["levels"]],
                           "axes": {name: [moved(table) for table in tables] for name, tables in model["axes"].items()}}
    first["side_state"], states[1]["side_state"] = [["A1", 0], ["S", 0]], [["A1", 1], ["S", 0]]
    first["others"] = [states[1]]
    return first


def test_each_figure_takes_its_largest_side_state_at_each_point_in_both_orders():
    shifts = {"XP0": 0.1, "XP1": 0.2, "XP2": 0.05, "XP3": 0.0}

    def zero(i, j):
        return 0.0

    def later(i, j):
        return 0.01 * (i - 2)  # positive from the fourth slew on, zero at the third

    for offsets in ((zero, later), (later, zero)):
        model = ArcModel(two_state_entry(offsets), S_MAX)
        for kind, sign in (("delay", 1), ("slew", -1)):
            table = model.table(kind, shifts)
            for i in range(len(INDEX_1)):
                for j in range(len(INDEX_2)):
                    expected = truth(INDEX_1[i], INDEX_2[j], shifts) + max(sign * offset(i, j) for offset in offsets)
                    assert table[i][j] == pytest.approx(expected, abs=1e-12)
        # at the last slew the later state has the larger delay and the smaller slew
        larger = model.others[0] if offsets[1] is later else model
        smaller = model if larger is model.others[0] else model.others[0]
        assert model.largest_at("delay", shifts, INDEX_1[-1], 0.1) is larger
        assert model.largest_at("slew", shifts, INDEX_1[-1], 0.1) is smaller
    # a tie keeps the first state
    tied = ArcModel(two_state_entry((zero, zero)), S_MAX)
    assert tied.largest_at("delay", shifts, 0.5, 0.05) is tied


def test_a_window_holds_the_whole_grid_values_of_its_cell():
    # an answer reads only the four grid points around its query; they must be those of the whole tables
    def later(i, j):
        return 0.01 * (i - 2)

    whole = ArcModel(two_state_entry((lambda i, j: 0.0, later)), S_MAX)
    for shifts in ({"XP0": 0.1, "XP1": 0.2, "XP2": 0.05, "XP3": 0.0}, {"XP0": 0.2, "XP1": 0.0, "XP2": 0.1, "XP3": 0.1}):
        for kind in ("delay", "slew"):
            table, derate = whole.table(kind, shifts), whole.derate(kind, shifts)
            for i in range(len(INDEX_1) - 1):
                for j in range(len(INDEX_2) - 1):
                    local = whole.window(i, j)
                    assert local.table(kind, shifts) == [row[j:j + 2] for row in table[i:i + 2]]
                    assert local.derate(kind, shifts) == [row[j:j + 2] for row in derate[i:i + 2]]
                    x, y = (INDEX_1[i] + INDEX_1[i + 1]) / 2, (INDEX_2[j] + INDEX_2[j + 1]) / 2
                    chosen = local.largest_at(kind, shifts, x, y)
                    assert chosen.side_state == whole.largest_at(kind, shifts, x, y).side_state
                    assert chosen.contributions(kind, shifts, x, y) == \
                        whole.states[local.states.index(chosen)].contributions(kind, shifts, x, y)


def test_legal_states_are_the_stored_states_in_their_order_and_must_be_every_legal_one(kit):
    # the mux data arcs are tabled in both legal side states, the one of their energy first, per edge; a
    # conditional arc has its own state only
    low, high = [["A1", 0], ["S", 0]], [["A1", 1], ["S", 0]]
    side = {"rise": [low, high], "fall": [high, low]}
    entries = {"sg13g2_mux2_1": {"cell": "sg13g2_mux2_1", "arcs": [
        {"name": "A0->X", "side_state": side},
        {"name": "S->X[A0&!A1]", "side_state": {edge: [[["A0", 1], ["A1", 0]]] for edge in ("rise", "fall")}}]}}
    states = sensitivity.legal_states(kit, entries)
    assert states[("sg13g2_mux2_1", "A0->X", "rise")] == [(("A1", 0), ("S", 0)), (("A1", 1), ("S", 0))]
    assert states[("sg13g2_mux2_1", "A0->X", "fall")] == [(("A1", 1), ("S", 0)), (("A1", 0), ("S", 0))]
    assert states[("sg13g2_mux2_1", "S->X[A0&!A1]", "rise")] == [(("A0", 1), ("A1", 0))]
    # tables of one state alone, as characterised before every legal state was tabled, are refused
    entries["sg13g2_mux2_1"]["arcs"][0]["side_state"] = {"rise": [low], "fall": [high]}
    with pytest.raises(SensitivityError, match="A0->X rise"):
        sensitivity.legal_states(kit, entries)


# DIAGONAL MODEL (the flip-flop's)
DIAGONAL_SHIFTS = [0.0] + [share * S_MAX for share in sensitivity.FLOP_LEVELS]


def diagonal_truth(x, y, m):
    """Quadratic in the one shift m, with a gain bilinear in slew and load."""
    return fresh(x, y) + (0.8 + 0.2 * x - 0.5 * y + 0.3 * x * y) * (m + 1.5 * m ** 2)


def diagonal_entry():
    """Every pMOS kept, the uniform levels at half of s_max and at s_max, no lone levels."""
    model = {"levels": [[[diagonal_truth(x, y, m) for y in INDEX_2] for x in INDEX_1] for m in DIAGONAL_SHIFTS],
             "axes": {}}
    return {"index_1": INDEX_1, "index_2": INDEX_2, "sub_1": [], "sub_2": [], "devices": DEVICES,
            "kept": list(DEVICES), "screened": {"delay": [], "slew": []}, "output_edge": "rise", "diagonal": True,
            "delay": model, "slew": model}


def diagonal_model():
    return ArcModel(diagonal_entry(), S_MAX, sensitivity.FLOP_LEVELS)


@pytest.mark.parametrize("m", [0.0, 0.05, 0.1991, S_MAX])
@pytest.mark.parametrize("x, y", [(1.7, 0.27), (0.2, 0.011)])
def test_a_diagonal_model_is_the_uniform_quadratic_off_the_grid(m, x, y):
    # on the diagonal the made-up truth is a quadratic in the shift, which the levels at halves hold exactly
    model = diagonal_model()
    shifts = dict.fromkeys(DEVICES, m)
    table = model.table("delay", shifts)
    assert bilinear(INDEX_1, INDEX_2, table, x, y) == pytest.approx(diagonal_truth(x, y, m), rel=1e-9)
    assert model.contributions("delay", shifts, x, y) == {
        sensitivity.DIAGONAL: pytest.approx(diagonal_truth(x, y, m) - fresh(x, y), abs=1e-12)}


def test_a_diagonal_model_refuses_unequal_shifts_just_past_the_limit_in_both_orders():
    model = diagonal_model()
    model.table("delay", dict(dict.fromkeys(DEVICES, 0.1), XP2=0.1 + 0.9 * sensitivity.EQUAL_SHIFTS))
    for low, high in (("XP0", "XP3"), ("XP3", "XP0")):
        shifts = dict.fromkeys(DEVICES, 0.1 + 0.5 * sensitivity.EQUAL_SHIFTS)
        shifts.update({low: 0.1, high: 0.1 + 1.1 * sensitivity.EQUAL_SHIFTS})
        with pytest.raises(SensitivityError, match=f"differ by 0.0011 uV: {low} 100.000 mV, {high} 100.000 mV"):
            model.table("delay", shifts)


def write_diagonal_cache(folder, name, edge):
    cache = {"version": sensitivity.VERSION, "s_max": S_MAX, "levels": list(sensitivity.FLOP_LEVELS),
             "axis_levels": list(sensitivity.AXIS_LEVELS), "diagonal": True,
             "arcs": [{"name": "CLK->Q", "pin": "CLK", "output": "Q", "edges": {"rise": edge}}]}
    path = folder / name
    path.write_text(json.dumps(cache))
    return path


def test_a_diagonal_cache_reads_back_and_a_mixed_or_screening_one_is_refused(tmp_path):
    _, models = sensitivity.load("slow_1p08V_125C", "sg13g2_dfrbp_1",
                                 write_diagonal_cache(tmp_path, "diagonal.json", diagonal_entry()))
    model = models[("CLK->Q", "rise")]
    assert model.diagonal and model.screened() == [] and model.shares == sensitivity.FLOP_LEVELS

    screening = diagonal_entry()
    screening["kept"] = KEPT
    with pytest.raises(SensitivityError, match="is diagonal but has lone levels or screens a pMOS"):
        sensitivity.load("slow_1p08V_125C", "sg13g2_dfrbp_1",
                         write_diagonal_cache(tmp_path, "screening.json", screening))

    mixed = diagonal_entry()
    other = diagonal_entry()
    del other["diagonal"]
    mixed["others"] = [other]
    with pytest.raises(SensitivityError, match="mixes diagonal and axis side states"):
        sensitivity.load("slow_1p08V_125C", "sg13g2_dfrbp_1", write_diagonal_cache(tmp_path, "mixed.json", mixed))

    # a diagonal entry in a file of the axis model's levels, and the other way round, are refused
    with pytest.raises(SensitivityError, match="wrong number of levels|diagonal where the file is not"):
        sensitivity.load("slow_1p08V_125C", "sg13g2_dfrbp_1", write_cache(tmp_path, "axis.json", diagonal_entry()))
    with pytest.raises(SensitivityError, match=r"a diagonal file has uniform levels \[0.5, 1.0\], not"):
        path = write_diagonal_cache(tmp_path, "thirds.json", diagonal_entry())
        text = path.read_text().replace(str(list(sensitivity.FLOP_LEVELS)), str(list(sensitivity.LEVELS)))
        path.write_text(text)
        sensitivity.load("slow_1p08V_125C", "sg13g2_dfrbp_1", path)
    # uniform levels of neither model, and lone levels that differ, are refused
    for old, new, message in ((str(list(sensitivity.FLOP_LEVELS)), "[0.5, 0.9]", "are neither"),
                              ('"axis_levels": [', '"axis_levels": [0.5, ', "lone levels .* are not")):
        path = write_diagonal_cache(tmp_path, "levels.json", diagonal_entry())
        path.write_text(path.read_text().replace(old, new, 1))
        with pytest.raises(SensitivityError, match=message):
            sensitivity.load("slow_1p08V_125C", "sg13g2_dfrbp_1", path)


def test_one_shift_tells_a_vector_on_the_diagonal_from_one_just_off_it_in_both_orders():
    assert sensitivity.one_shift({"XP0": 0.1, "XP1": 0.1 + 0.9 * sensitivity.EQUAL_SHIFTS})
    assert not sensitivity.one_shift({"XP0": 0.1, "XP1": 0.1 + 1.1 * sensitivity.EQUAL_SHIFTS})
    assert not sensitivity.one_shift({"XP0": 0.1 + 1.1 * sensitivity.EQUAL_SHIFTS, "XP1": 0.1})


# BUILD OF AN ARC OF TWO SIDE STATES (sg13g2_mux2_1 A0->X), on made-up runs
KIT_1 = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
KIT_2 = [0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108]
GRID_1 = [KIT_1[0], KIT_1[3], KIT_1[4], KIT_1[6]]
GRID_2 = [KIT_2[0], KIT_2[3], KIT_2[5], KIT_2[6]]
MUX_WEIGHTS = {"XP1": 0.2, "XP2": 0.1}  # each pMOS alone at s_max moves every figure by this share
MUX_JOINT = 0.05


def mux_fresh(kind, state, i, j):
    """Fresh values of one side state: the state of the larger delay changes along the slew axis, and the state
    of the larger slew is the other one."""
    base = 0.30 if kind == "delay" else 0.10
    sense = 1 if kind == "delay" else -1
    return base + 0.05 * i + 0.02 * j + 0.003 * i * j + sense * 0.01 * (state - 0.5) * (i - 1.5)


def mux_gain(tag):
    if tag.startswith("level"):
        share = sensitivity.LEVELS[int(tag[-1]) - 1]
        return sum(MUX_WEIGHTS.values()) * share + MUX_JOINT * share ** 2
    _, name, share = tag.split("_")
    return MUX_WEIGHTS[name] * float(share)


def mux_entry():
    low, high = [["A1", 0], ["S", 0]], [["A1", 1], ["S", 0]]
    arc = {"name": "A0->X", "pin": "A0", "output": "X", "sense": "positive_unate", "when": "",
           "side_state": {"rise": [low, high], "fall": [high, low]}, "state_tables": {}, "tables": {}}
    for edge in ("rise", "fall"):
        own = [{name: {"index_1": GRID_1, "index_2": GRID_2,
                       "values": [[mux_fresh(kind, state, i, j) for j in range(4)] for i in range(4)]}
                for kind, name in (("delay", f"cell_{edge}"), ("slew", f"{edge}_transition"))}
               for state in range(2)]
        arc["state_tables"][edge] = own
        for name in own[0]:
            arc["tables"][name] = {"index_1": GRID_1, "index_2": GRID_2, "values": [
                [max(state[name]["values"][i][j] for state in own) for j in range(4)] for i in range(4)]}
    return {"cell": "sg13g2_mux2_1", "arcs": [arc]}


def test_an_arc_of_two_side_states_starts_each_from_its_own_fresh_table_and_derates_over_the_written_one(
        monkeypatch, tmp_path, kit, flop_conditions):
    monkeypatch.setattr(sensitivity, "BUILD", tmp_path)
    monkeypatch.setattr(type(flop_conditions), "cell_index", lambda self, cell: (KIT_1, KIT_2))
    asked = []

    def fake_run(run, conditions, requests, label):
        records = {}
        for item, tag, shifts, points in requests:
            asked.append(tag)
            key = (item["cell"], item["stored"]["name"], item["edge"], item["number"], tag)
            for point_id, x, y in points:
                i, j = GRID_1.index(x), GRID_2.index(y)
                records.setdefault(key, {})[point_id] = {
                    kind: mux_fresh(kind, item["number"], i, j) * (1 + mux_gain(tag)) * 1e-9
                    for kind in ("delay", "slew")}
        return records

    monkeypatch.setattr(sensitivity, "_run", fake_run)

    class Run:
        id = "test"

    Run.kit = kit
    entry = mux_entry()
    [(cache, models)] = sensitivity.build(Run(), flop_conditions, {"sg13g2_mux2_1": entry}, S_MAX,
                                          {"sg13g2_mux2_1": list(MUX_WEIGHTS)}).values()
    # the fresh run holds both states, so no fresh level is run again
    assert "level0" not in asked
    stored = entry["arcs"][0]
    for edge in ("rise", "fall"):
        cached = cache["arcs"][0]["edges"][edge]
        for kind, name in (("delay", f"cell_{edge}"), ("slew", f"{edge}_transition")):
            own = [state[name]["values"] for state in stored["state_tables"][edge]]
            assert cached[kind]["levels"][0] == own[0] and cached["others"][0][kind]["levels"][0] == own[1]
            assert cached[kind]["written"] == stored["tables"][name]["values"]
            model = models[("A0->X", edge)]
            fresh = dict.fromkeys(MUX_WEIGHTS, 0.0)
            assert all(value == pytest.approx(1.0) for row in model.derate(kind, fresh) for value in row)
            # at s_max the written table times the derate is the larger of the two states' own uniform levels
            derate = model.derate(kind, dict.fromkeys(MUX_WEIGHTS, S_MAX))
            for i in range(4):
                for j in range(4):
                    aged = stored["tables"][name]["values"][i][j] * derate[i][j]
                    assert aged == pytest.approx(max(table[i][j] for table in own) * (1 + mux_gain("level3")))
