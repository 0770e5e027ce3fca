import json

import pytest

from imad import sensitivity
from imad.sensitivity import ArcModel, SensitivityError, uniform_curve

S_MAX = 0.23
SHIFTS = [0.0] + [share * S_MAX for share in sensitivity.LEVELS]


def curve(shift, x=1.0, y=1.0):
    # a delay that is cubic in the shift, so the four levels hold it exactly
    return (100 + 10 * x + 3 * y) * (1 + 2.0 * shift - 1.5 * shift ** 2 + 0.7 * shift ** 3)


def one_group(shares, screened=(), sign=None):
    return {"groups": [{"devices": list(shares), "sign": sign, "shares": shares}], "screened": list(screened),
            "opposing_share": 0.0, "alone": [], "joint": []}


def entry(model, index_1=(0.1, 0.5, 2.0), index_2=(0.001, 0.05, 0.3)):
    levels = [[[curve(shift, x, y) for y in index_2] for x in index_1] for shift in SHIFTS]
    model = dict(model, levels=levels)
    return {"index_1": list(index_1), "index_2": list(index_2), "sub_1": [0.1, 0.5, 2.0],
            "sub_2": [0.001, 0.05, 0.3], "lattice_1": list(index_1), "lattice_2": list(index_2),
            "delay": model, "slew": model}


def flat_shares(value):
    return [[value] * 3 for _ in range(3)]


def test_uniform_curve_through_its_levels():
    values = [curve(shift) for shift in SHIFTS]
    for shift in (0.0, 0.05, 0.1, 0.199, 0.23):
        assert uniform_curve(values, SHIFTS, shift) == pytest.approx(curve(shift), rel=1e-12)


def test_one_dominant_device_follows_the_uniform_curve():
    model = ArcModel(entry(one_group({"XP0": flat_shares(1.0)}, screened=["XP1"])), S_MAX)
    for shift in (0.013, 0.1, 0.2):
        table = model.table("delay", {"XP0": shift, "XP1": 0.23})
        assert table[2][1] == pytest.approx(curve(shift, 2.0, 0.05), rel=1e-12)


def test_effective_shift_weights_the_devices():
    model = ArcModel(entry(one_group({"XP0": flat_shares(0.75), "XP1": flat_shares(0.25)})), S_MAX)
    table = model.table("delay", {"XP0": 0.2, "XP1": 0.04})
    assert table[0][0] == pytest.approx(curve(0.75 * 0.2 + 0.25 * 0.04, 0.1, 0.001), rel=1e-12)
    assert model.derate("delay", {"XP0": 0.0, "XP1": 0.0})[1][1] == pytest.approx(1.0)


def test_shares_interpolate_off_the_sub_grid():
    # shares of XP0 differ at every corner of the sub-grid; XP1 takes the rest
    corners = [[0.9, 0.8, 0.6], [0.7, 0.5, 0.4], [0.3, 0.2, 0.1]]
    rest = [[1 - value for value in row] for row in corners]
    model = ArcModel(entry(one_group({"XP0": corners, "XP1": rest})), S_MAX)
    # between the first two slews and loads: u = 0.5, v = 0.5
    assert model.weights("delay", 0.3, 0.0255)["XP0"] == pytest.approx((0.9 + 0.8 + 0.7 + 0.5) / 4)
    # last interval of both axes: u = (1.5 - 0.5) / 1.5, v = (0.2 - 0.05) / 0.25
    u, v = 1.0 / 1.5, 0.6
    expected = (1 - u) * (1 - v) * 0.5 + u * (1 - v) * 0.2 + (1 - u) * v * 0.4 + u * v * 0.1
    assert model.weights("delay", 1.5, 0.2)["XP0"] == pytest.approx(expected)


def test_shift_outside_the_fitted_range_is_refused():
    model = ArcModel(entry(one_group({"XP0": flat_shares(1.0)})), S_MAX)
    model.table("delay", {"XP0": S_MAX})
    with pytest.raises(SensitivityError, match="outside"):
        model.table("delay", {"XP0": S_MAX + 0.001})
    with pytest.raises(SensitivityError, match="outside"):
        model.table("delay", {"XP0": -0.001})
    with pytest.raises(SensitivityError, match="no shift"):
        ArcModel(entry(one_group({"XP0": flat_shares(0.5), "XP1": flat_shares(0.5)})), S_MAX).table(
            "delay", {"XP0": 0.1})


def test_effective_shift_just_past_s_max_is_refused():
    # one group with signed shares, as a figure of opposing share up to 10 % keeps
    model = ArcModel(entry(one_group({"XP0": flat_shares(1.1), "XP1": flat_shares(-0.1)})), S_MAX)
    model.table("delay", {"XP0": 0.2090, "XP1": 0.0})  # 229.9 mV
    with pytest.raises(SensitivityError, match="effective shift 230.1 mV"):
        model.table("delay", {"XP0": 0.2092, "XP1": 0.0})
    with pytest.raises(SensitivityError, match="effective shift -0.1 mV"):
        model.table("delay", {"XP0": 0.0090, "XP1": 0.1})


# SCREENING AND FLATNESS
def test_screening_in_both_orders():
    points = [{"XP0": 0.995, "XP1": 0.005}, {"XP0": 0.98, "XP1": 0.02}]
    assert sensitivity.screen(points) == (["XP0", "XP1"], [])
    assert sensitivity.screen(points[:1]) == (["XP0"], ["XP1"])
    assert sensitivity.screen([{"XP1": 0.005, "XP0": 0.995}]) == (["XP0"], ["XP1"])
    assert sensitivity.screen([{"XP0": 0.011, "XP1": 0.989}]) == (["XP0", "XP1"], [])
    with pytest.raises(SensitivityError):
        sensitivity.screen([])


def test_screening_weighs_absolute_derivatives():
    # XP2 holds 13 % of the signed sum but 0.78 % of the absolute sum, and an opposing device under 1 % is
    # dropped although it would be alone in its group (C2 of the design review)
    assert sensitivity.screen([{"XP0": 1.0, "XP1": -0.9, "XP2": 0.015}]) == (["XP0", "XP1"], ["XP2"])
    assert sensitivity.screen([{"XP0": 1.0, "XP1": -0.0098}]) == (["XP0"], ["XP1"])
    assert sensitivity.screen([{"XP0": 1.0, "XP1": -0.0102}]) == (["XP0", "XP1"], [])


def test_flat_figures_take_equal_shares():
    derivatives = {"XP0": 0.001, "XP1": -0.0003}  # 1e-3 ns/V
    assert sensitivity.flat(derivatives, S_MAX, 0.5, 1000)
    assert sensitivity.shares(derivatives, True) == {"XP0": 0.5, "XP1": 0.5}
    assert not sensitivity.flat({"XP0": 0.1}, S_MAX, 0.5, 1000)
    with pytest.raises(SensitivityError):
        sensitivity.shares({"XP0": 0.1, "XP1": -0.1})


def test_flatness_just_past_each_limit():
    # 0.5 ps: 230 mV times 2.18 ns/V... in ns: 0.5e-3 ns / 0.23 V = 2.1739e-3 ns/V
    assert sensitivity.flat({"XP0": 2.17e-3}, S_MAX, 0.01, 1000)
    assert not sensitivity.flat({"XP0": 2.18e-3}, S_MAX, 0.01, 1000)
    # 0.5 % of a 10 ns edge is 50 ps
    assert sensitivity.flat({"XP0": 0.2170}, S_MAX, 10.0, 1000)
    assert not sensitivity.flat({"XP0": 0.2180}, S_MAX, 10.0, 1000)


def test_opposing_devices_are_not_a_flat_figure():
    # +0.05 and -0.05 ns/V: 200 mV on XP0 alone moves a 100 ps edge by 10 ps (item 5 of the repairs issue)
    derivatives = {"XP0": 0.05, "XP1": -0.05}
    assert not sensitivity.flat(derivatives, S_MAX, 0.1, 1000)
    assert not sensitivity.flat({"XP1": -0.05, "XP0": 0.05}, S_MAX, 0.1, 1000)


def test_opposing_share():
    points = [{"XP0": 1.3, "XP1": -0.3}, {"XP0": 1.1, "XP1": -0.1}]
    assert sensitivity.opposing_share(points, [False, False]) == pytest.approx(0.3)
    assert sensitivity.opposing_share(points, [True, False]) == pytest.approx(0.1)
    assert sensitivity.opposing_share(points[::-1], [False, True]) == pytest.approx(0.1)
    assert sensitivity.opposing_share([{"XP0": 0.5, "XP1": -0.5}], [False]) == float("inf")


# GROUPS
def test_opposing_devices_form_two_groups():
    # the item 5 case of the repairs issue: shares of 3.37 and -2.37
    points = [{"XP0": 3.37, "XP1": -2.37}] * 9
    classes = sensitivity.classify(points, [False] * 9)
    assert [(group["devices"], group["sign"]) for group in classes["groups"]] == [(["XP0"], 1), (["XP1"], -1)]
    classes = sensitivity.classify([{"XP1": 3.37, "XP0": -2.37}] * 9, [False] * 9)
    assert [(group["devices"], group["sign"]) for group in classes["groups"]] == [(["XP1"], 1), (["XP0"], -1)]


def test_opposing_share_just_past_ten_percent():
    one = sensitivity.classify([{"XP0": 1.0, "XP1": -0.0908}] * 9, [False] * 9)  # 9.99 % of the sum
    assert [group["sign"] for group in one["groups"]] == [None]
    two = sensitivity.classify([{"XP0": 1.0, "XP1": -0.0910}] * 9, [False] * 9)  # 10.01 %
    assert [group["sign"] for group in two["groups"]] == [1, -1]
    two = sensitivity.classify([{"XP1": -0.0910, "XP0": 1.0}] * 9, [False] * 9)
    assert [group["devices"] for group in two["groups"]] == [["XP0"], ["XP1"]]


def test_a_device_of_both_signs_is_a_group_of_its_own():
    # XP0 slows at three points and speeds at the rest; XP2 is read only where it holds 1 % or more
    points = [{"XP0": 0.5, "XP1": 1.0, "XP2": 0.2}] * 3 + [{"XP0": -0.5, "XP1": 1.0, "XP2": 0.2}] * 5 + [
        {"XP0": -0.5, "XP1": 1.0, "XP2": -0.001}]
    classes = sensitivity.classify(points, [False] * 9)
    assert [(group["devices"], group["sign"]) for group in classes["groups"]] == [(["XP1", "XP2"], 1), (["XP0"], 0)]
    shares = sensitivity.group_shares(classes["groups"][0], points, [False] * 9)
    assert shares["XP1"][0] == pytest.approx(1 / 1.2) and shares["XP2"][8] == 0.0
    assert sensitivity.group_shares(classes["groups"][1], points, [False] * 9)["XP0"] == [1.0] * 9


def test_a_fourth_group_folds_the_least_device_of_both_signs():
    # XP0 slows, XP1 speeds, XP2 and XP3 change sign; XP2 moves the figure less and joins its summed sign
    rows = [{"XP0": 1.0, "XP1": -0.8, "XP2": 0.3, "XP3": 0.6}] * 5 + [{"XP0": 1.0, "XP1": -0.8, "XP2": -0.2,
                                                                      "XP3": -0.5}] * 4
    classes = sensitivity.classify(rows, [False] * 9)
    assert [(group["devices"], group["sign"]) for group in classes["groups"]] == [
        (["XP0", "XP2"], 1), (["XP1"], -1), (["XP3"], 0)]
    assert classes["folded"] == ["XP2"]
    # the other order of the magnitudes: XP3 is now the lesser, and its summed sign is negative
    rows = [{"XP0": 1.0, "XP1": -0.8, "XP2": 0.6, "XP3": 0.1}] * 5 + [{"XP0": 1.0, "XP1": -0.8, "XP2": -0.5,
                                                                      "XP3": -0.2}] * 4
    classes = sensitivity.classify(rows, [False] * 9)
    assert [(group["devices"], group["sign"]) for group in classes["groups"]] == [
        (["XP0"], 1), (["XP1", "XP3"], -1), (["XP2"], 0)]
    assert classes["folded"] == ["XP3"]
    assert sensitivity.describe_groups(classes) == "(XP0)+ (XP1, XP3)- (XP2)+-, XP3 of both signs folded"


def test_three_groups_fold_nothing():
    rows = [{"XP0": 1.0, "XP1": -0.8, "XP2": 0.3}] * 5 + [{"XP0": 1.0, "XP1": -0.8, "XP2": -0.2}] * 4
    classes = sensitivity.classify(rows, [False] * 9)
    assert len(classes["groups"]) == 3 and classes["folded"] == []


def test_signs_at_flat_points_are_not_read():
    points = [{"XP0": 1.0, "XP1": -0.5}] * 2 + [{"XP0": -1.0, "XP1": -0.5}] * 7
    flat_points = [False] * 2 + [True] * 7
    classes = sensitivity.classify(points, flat_points)
    assert [(group["devices"], group["sign"]) for group in classes["groups"]] == [(["XP0"], 1), (["XP1"], -1)]
    with pytest.raises(SensitivityError):
        sensitivity.classify(points, flat_points[:8])


# TWO AND THREE GROUP SURFACES
# A made-up figure of the model's own form, whose tables interpolate exactly where the model interpolates:
# movements bilinear in slew and load, and off-diagonal terms bilinear times the pair's movement. Its every
# coefficient differs at every corner, so a swapped axis, edge or group shows.
INDEX_1, INDEX_2 = [0.1, 0.3, 0.5, 1.2, 2.0], [0.001, 0.02, 0.05, 0.2, 0.3]
SUB_1, SUB_2 = [0.1, 0.5, 2.0], [0.001, 0.05, 0.3]
LATTICE_1, LATTICE_2 = [0.1, 0.5, 1.2, 2.0], [0.001, 0.05, 0.3]


def gains(x, y):
    return [1 + 0.3 * x + 2 * y + 0.1 * x * y, -(0.5 + 0.2 * x + y + 0.05 * x * y), 0.4 + 0.1 * x + 0.3 * y]


def alone_curve(group, shift):
    return [2 * shift - 1.5 * shift ** 2 + 0.7 * shift ** 3, 1.2 * shift + 0.4 * shift ** 2 - 0.3 * shift ** 3,
            0.8 * shift + 0.2 * shift ** 3][group]


def weight(shifts):
    # one on the diagonal, zero on every axis
    total = sum(shifts)
    product = 1.0
    for shift in shifts:
        product *= shift
    return len(shifts) ** len(shifts) * product / total ** len(shifts) if total else 0.0


def truth(x, y, shifts):
    """Delay of a made-up cell for group shifts (a, b) or (a, b, c)."""
    fresh = 1.0 + 0.4 * x + 3 * y + 0.7 * x * y * y
    value = fresh + sum(gains(x, y)[g] * alone_curve(g, shift) for g, shift in enumerate(shifts))
    count = len(shifts)
    for p in range(count):
        for q in range(p + 1, count):
            a, b = shifts[p], shifts[q]
            scale = abs(gains(x, y)[p] * alone_curve(p, S_MAX)) + abs(gains(x, y)[q] * alone_curve(q, S_MAX))
            tilt = (0.3 + 0.2 * x - 0.5 * y + 0.1 * p) * scale
            m = (a + b) / 2
            # on the diagonal any cubic through zero for two groups (the uniform levels give it at every point),
            # a movement-scaled one for three (the pair levels give it on the sub-grid only)
            height = (0.5 + x * y + 0.2 * q) if count == 2 else tilt
            value += weight((a, b)) * height * (m + 0.3 * m * m - 0.2 * m ** 3)
            value += a * b * (tilt * (a - b) + 0.5 * tilt * (a - b) ** 2)
    if count == 3:
        m = sum(shifts) / 3
        value += weight(shifts) * (1.5 + x - y) * (0.1 * m + m ** 3)
    return value


def surface_entry(count):
    levels = [[[truth(x, y, [m] * count) for y in INDEX_2] for x in INDEX_1] for m in SHIFTS]
    high, low = S_MAX, S_MAX / 3

    def alone(g):
        return [[[truth(x, y, [m if k == g else 0.0 for k in range(count)]) for y in LATTICE_2] for x in LATTICE_1]
                for m in SHIFTS[1:]]

    def joint(p, q):
        tables = []
        for a, b in ((high, low), (low, high)):
            shifts = [0.0] * count
            shifts[p], shifts[q] = a, b
            tables.append([[truth(x, y, shifts) for y in SUB_2] for x in SUB_1])
        return tables

    def pair(p, q):
        tables = []
        for m in SHIFTS[1:]:
            shifts = [0.0] * count
            shifts[p] = shifts[q] = m
            tables.append([[truth(x, y, shifts) for y in SUB_2] for x in SUB_1])
        return tables

    pairs = [(p, q) for p in range(count) for q in range(p + 1, count)]
    groups = [{"devices": ["XP0", "XP3"], "sign": 1, "shares": {"XP0": flat_shares(0.25), "XP3": flat_shares(0.75)}},
              {"devices": ["XP1"], "sign": -1, "shares": {"XP1": flat_shares(1.0)}},
              {"devices": ["XP2"], "sign": 0, "shares": {"XP2": flat_shares(1.0)}}][:count]
    model = {"levels": levels, "groups": groups, "screened": [], "opposing_share": 1.0,
             "alone": [alone(g) for g in range(count)], "joint": [joint(p, q) for p, q in pairs]}
    if count == 3:
        model["pair_levels"] = [pair(p, q) for p, q in pairs]
    return {"index_1": INDEX_1, "index_2": INDEX_2, "sub_1": SUB_1, "sub_2": SUB_2, "lattice_1": LATTICE_1,
            "lattice_2": LATTICE_2, "delay": model, "slew": model}


@pytest.mark.parametrize("shifts", [{"XP0": 0.200, "XP3": 0.200, "XP1": 0.020, "XP2": 0.1},
                                    {"XP0": 0.020, "XP3": 0.020, "XP1": 0.200, "XP2": 0.1},
                                    {"XP0": 0.230, "XP3": 0.010, "XP1": 0.137, "XP2": 0.0},
                                    {"XP0": 0.0, "XP3": 0.0, "XP1": 0.0, "XP2": 0.0}])
@pytest.mark.parametrize("count", [2, 3])
def test_group_surface_holds_a_figure_of_its_form(shifts, count):
    # (200, 20) and (20, 200) mV on opposing groups, which one effective shift could not model
    model = ArcModel(surface_entry(count), S_MAX)
    table = model.table("delay", shifts)
    a = 0.25 * shifts["XP0"] + 0.75 * shifts["XP3"]
    group_shifts = [a, shifts["XP1"], shifts["XP2"]][:count]
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            # 0.3 and 0.02 lie off the lattice in slew and load, 1.2 ns and 0.2 pF in the sub-grid's last intervals
            assert table[i][j] == pytest.approx(truth(x, y, group_shifts), rel=1e-9, abs=1e-12), (x, y)


def test_group_surface_differs_from_the_sum_of_groups():
    # the cross terms matter: leaving them out misses the made-up figure
    model = ArcModel(surface_entry(2), S_MAX)
    shifts = {"XP0": 0.2, "XP3": 0.2, "XP1": 0.07}
    table = model.table("delay", shifts)
    x, y = INDEX_1[3], INDEX_2[3]
    separate = truth(x, y, [0.2, 0]) + truth(x, y, [0, 0.07]) - truth(x, y, [0, 0])
    assert abs(table[3][3] - separate) > 1e-3
    assert table[3][3] == pytest.approx(truth(x, y, [0.2, 0.07]), rel=1e-9)


@pytest.mark.parametrize("count", [2, 3])
def test_group_surface_is_the_uniform_cubic_on_the_diagonal(count):
    # a uniform shift vector, as a profile of one duty gives, must be the cubic through the uniform levels
    # whatever the groups do alone; signoff compares the aged library of such a vector with ngspice
    entry_ = surface_entry(count)
    model = ArcModel(entry_, S_MAX)
    for shift in (0.03, 0.1, 0.1991):
        table = model.table("delay", dict.fromkeys(["XP0", "XP3", "XP1", "XP2"], shift))
        for i, j in ((0, 0), (1, 3), (4, 4)):
            levels = [level[i][j] for level in entry_["delay"]["levels"]]
            assert table[i][j] == pytest.approx(uniform_curve(levels, SHIFTS, shift), rel=1e-12)


def test_more_than_three_groups_is_refused():
    entry_ = surface_entry(2)
    entry_["delay"] = dict(entry_["delay"], groups=entry_["delay"]["groups"] * 2)
    with pytest.raises(SensitivityError, match="4 groups"):
        ArcModel(entry_, S_MAX).table("delay", {"XP0": 0.1, "XP3": 0.1, "XP1": 0.1})


# REFINED VALUES OF THE GROUP LATTICE
def test_group_lattice_takes_refined_values_just_past_the_bound():
    index = [0.001, 0.05, 0.1, 0.2, 0.3]
    kit = [0.001, 0.1, 0.3]
    fresh = [[1.0, 1.0, 1.0]]  # one slew row, three kit loads, in ns
    # 2 % of 1 ns is 20 ps: a change of 20.1 ps across the first interval takes 0.05, 19.9 ps does not
    assert sensitivity.added_values(index, kit, [[[0.0, 0.0201, 0.0201]]], fresh, 2, 1000) == [0.05]
    assert sensitivity.added_values(index, kit, [[[0.0, 0.0199, 0.0199]]], fresh, 2, 1000) == []
    # either order of the ends, and the last interval
    assert sensitivity.added_values(index, kit, [[[0.0201, 0.0, 0.0201]]], fresh, 2, 1000) == [0.05, 0.2]
    # 1 ps where 2 % is less: a fresh value of 10 ps
    small = [[0.010, 0.010, 0.010]]
    assert sensitivity.added_values(index, kit, [[[0.0, 0.00101, 0.00101]]], small, 2, 1000) == [0.05]
    assert sensitivity.added_values(index, kit, [[[0.0, 0.00099, 0.00099]]], small, 2, 1000) == []
    # along slew: tables of one load column
    column = [[1.0], [1.0], [1.0]]
    assert sensitivity.added_values(index, kit, [[[0.0], [0.0], [0.0201]]], column, 1, 1000) == [0.2]


# CACHE
def test_missing_or_garbled_sensitivity_file(tmp_path):
    with pytest.raises(SensitivityError, match="no sensitivity file"):
        sensitivity.load("slow_1p08V_125C", "sg13g2_inv_1", tmp_path / "absent.json")
    (tmp_path / "garbled.json").write_text("{not json")
    with pytest.raises(SensitivityError, match="garbled"):
        sensitivity.load("slow_1p08V_125C", "sg13g2_inv_1", tmp_path / "garbled.json")
    base = {"version": sensitivity.VERSION, "s_max": S_MAX, "floor": 0.0005, "levels": list(sensitivity.LEVELS)}
    cut = dict(base, arcs=[{"name": "A->Y", "edges": {"rise": {"delay": {"levels": []}}}}])
    (tmp_path / "cut.json").write_text(json.dumps(cut))
    with pytest.raises(SensitivityError):
        sensitivity.load("slow_1p08V_125C", "sg13g2_inv_1", tmp_path / "cut.json")
    old = dict(cut, version=1)
    (tmp_path / "old.json").write_text(json.dumps(old))
    with pytest.raises(SensitivityError, match="version 1"):
        sensitivity.load("slow_1p08V_125C", "sg13g2_inv_1", tmp_path / "old.json")
    two = surface_entry(2)
    two["delay"] = dict(two["delay"], alone=two["delay"]["alone"][:1])
    lacking = dict(base, arcs=[{"name": "A->Y", "edges": {"rise": two}}])
    (tmp_path / "lacking.json").write_text(json.dumps(lacking))
    with pytest.raises(SensitivityError, match="lacks group levels"):
        sensitivity.load("slow_1p08V_125C", "sg13g2_inv_1", tmp_path / "lacking.json")


def test_lower_levels_follow_s_max_off_the_kit_lattice():
    kit_1, kit_2 = [0.1, 0.5, 2.0], [0.001, 0.05, 0.3]
    lattice_1, lattice_2 = [0.1, 0.3, 0.5, 1.2, 2.0], [0.001, 0.02, 0.05, 0.2, 0.3]

    def fresh(x, y):
        return 1 + x + 2 * y

    def movement(x, y):
        return 0.05 + 0.02 * x + 0.3 * y + 0.01 * x * y  # at s_max, every corner different

    def ratio(share, x, y):
        return share * (1 + 0.1 * x - 0.2 * y + 0.05 * x * y)  # bilinear, so interpolation holds it

    fresh_table = [[fresh(x, y) for y in lattice_2] for x in lattice_1]
    top = [[fresh(x, y) + movement(x, y) for y in lattice_2] for x in lattice_1]
    kit_levels = [[[fresh(x, y) + movement(x, y) * ratio(share, x, y) for y in kit_2] for x in kit_1]
                  for share in sensitivity.LEVELS[:2]]
    lower = sensitivity.lower_levels(lattice_1, lattice_2, kit_1, kit_2, fresh_table, top, kit_levels, 1e-4)
    for k, share in enumerate(sensitivity.LEVELS[:2]):
        for i, x in enumerate(lattice_1):
            for j, y in enumerate(lattice_2):
                # 0.3 ns and 0.02 pF off the kit lattice in both axes, 1.2 ns and 0.2 pF in its last intervals
                expected = fresh(x, y) + movement(x, y) * ratio(share, x, y)
                assert lower[k][i][j] == pytest.approx(expected, rel=1e-12), (k, x, y)


def test_lower_levels_take_the_share_where_s_max_does_not_move():
    kit = [0.1, 1.0]
    fresh_table = [[1.0, 1.0, 1.0], [1.0, 1.0, 1.0], [1.0, 1.0, 1.0]]
    top = [[1.0 + 0.99e-4, 1.1, 1.2], [1.1, 1.1, 1.2], [1.2, 1.2, 1.3]]  # under the floor at the first kit point
    kit_levels = [[[1.5, 1.07], [1.07, 1.1]], [[1.5, 1.14], [1.14, 1.2]]]
    lower = sensitivity.lower_levels([0.1, 0.55, 1.0], [0.1, 0.55, 1.0], kit, kit, fresh_table, top, kit_levels, 1e-4)
    # first level at (0.55, 0.55), the middle of both axes: ratios 1/3 (the share, at the first kit point), 0.07/0.2, 0.07/0.2 and 0.1/0.3
    assert lower[0][1][1] == pytest.approx(1.0 + 0.1 * (1 / 3 + 0.35 + 0.35 + 1 / 3) / 4)
    # with the first kit point read as a ratio (0.5 / 0.99e-4) instead, the level would be far off
    assert lower[0][1][1] < 1.1
    assert lower[0][0][0] == 1.5 and lower[1][2][2] == 1.2


# Derivatives (ns/V) and fresh values (ns) at the 3x3 sub-grid, copied from the sensitivity files of run
# 20261220T080205Z at slow_1p08V_125C, so the classification of real figures is pinned (G9 of the design review).
CACHED = {
    "sg13g2_nand3_1 A falling, rise_transition": (
        {"XP0": [[0.1114, 1.738, 7.734], [0.00167, 1.738, 7.735], [0.3639, 0.05873, 7.485]],
         "XP1": [[-0.00067, -0.000675, -0.00075], [-0.000575, -0.000675, -0.00075], [-0.0024, -0.0004, -0.00075]],
         "XP2": [[-0.00067, -0.000675, -0.00075], [-0.000575, -0.000675, -0.00075], [-0.0024, -0.0004, -0.00075]]},
        [[0.02773, 0.4218, 1.8745], [0.08921, 0.4222, 1.8745], [0.3393, 0.8965, 1.9628]],
        [(["XP0"], 1), (["XP1", "XP2"], -1)], 2.2115),
    "sg13g2_a21oi_2 A1 falling, rise_transition": (
        {"XP2": [[0.06482, 2.357, 10.74], [0.02721, 2.356, 10.74], [-0.2187, 1.986, 10.74]],
         "XP1": [[-7e-05, -0.00025, -0.00025], [-0.00093, 0.0, -0.00025], [-0.00625, -0.0005, -0.00025]],
         "XP0": [[0.05456, 1.321, 5.944], [-0.0119, 1.321, 5.945], [-0.05152, 0.5443, 5.944]]},
        [[0.03128, 0.8302, 3.7513], [0.06321, 0.8303, 3.7513], [0.2971, 1.0859, 3.7541]],
        [(["XP1"], -1), (["XP2"], 0), (["XP0"], 0)], 0.8924),
    "sg13g2_buf_8 A rising, cell_rise": (
        {"XP1": [[0.07237, 1.342, 5.933], [0.1054, 1.355, 5.949], [0.3657, 1.44, 6.04]],
         "XP0": [[-0.0002675, -0.00035, -0.0005], [-0.002975, -0.0029, -0.003], [-0.4981, -0.4421, -0.4512]]},
        [[0.06645, 0.3552, 1.3697], [0.1837, 0.4779, 1.4924], [0.4614, 0.8197, 1.8292]],
        [(["XP1"], 1), (["XP0"], -1)], 2.7617),
}


@pytest.mark.parametrize("figure", sorted(CACHED))
def test_groups_of_cached_figures(figure):
    derivatives, fresh, groups, opposing = CACHED[figure]
    by_point = [{name: table[a][b] for name, table in derivatives.items()} for a in range(3) for b in range(3)]
    flat_points = [sensitivity.flat(point, S_MAX, fresh[a][b], 1000)
                   for point, (a, b) in zip(by_point, [(a, b) for a in range(3) for b in range(3)])]
    classes = sensitivity.classify(by_point, flat_points)
    assert [(group["devices"], group["sign"]) for group in classes["groups"]] == groups
    assert classes["opposing_share"] == pytest.approx(opposing, rel=1e-3)


def test_unsure_points_where_the_ratio_cannot_be_interpolated():
    kit = [0.1, 1.0]
    lattice = [0.1, 0.55, 1.0]
    fresh = [[1.0] * 3 for _ in range(3)]
    top = [[1.2, 1.2, 1.2], [1.2, 1.2, 1.2], [1.2, 1.2, 1.2]]  # 0.2 ns at s_max everywhere

    def levels(first, second):
        # ratios at the kit corners (0.1, 0.1), (0.1, 1), (1, 0.1), (1, 1) for the first lower level
        ratios = [[first, second], [second, second]]
        return [[[1.0 + 0.2 * value for value in row] for row in ratios], [[1.14, 1.14], [1.14, 1.14]]]

    # a spread of 0.05 times 0.2 ns is 10 ps, under 2 % of the 1 ns fresh value (20 ps): nothing to run
    assert sensitivity.unsure_points(lattice, lattice, kit, kit, fresh, top, levels(0.30, 0.35), 1e-4, 1000) == []
    # a spread of 0.101 is 20.2 ps, in either order: the refined points next to the odd kit corner are run
    around = [(0, 1), (1, 0), (1, 1)]
    assert sensitivity.unsure_points(lattice, lattice, kit, kit, fresh, top, levels(0.30, 0.401), 1e-4, 1000) == around
    assert sensitivity.unsure_points(lattice, lattice, kit, kit, fresh, top, levels(0.401, 0.30), 1e-4, 1000) == around
    # 0.099 is 19.8 ps
    assert sensitivity.unsure_points(lattice, lattice, kit, kit, fresh, top, levels(0.30, 0.399), 1e-4, 1000) == []


def test_unsure_points_where_s_max_does_not_move():
    # a group whose movement at s_max changes sign: under the floor at (1, 1), so its neighbours are run
    kit, lattice = [0.1, 1.0], [0.1, 0.55, 1.0]
    fresh = [[1.0] * 3 for _ in range(3)]
    top = [[1.2, 1.1, 1.0 + 0.2], [1.1, 1.05, 1.0], [1.2, 1.0, 1.0 + 0.5e-4]]
    kit_levels = [[[1.07, 1.07], [1.07, 1.0]], [[1.14, 1.14], [1.14, 1.0]]]
    unsure = sensitivity.unsure_points(lattice, lattice, kit, kit, fresh, top, kit_levels, 1e-4, 1000)
    assert unsure == [(1, 1), (1, 2), (2, 1)]
    # the values run there replace the ratio
    lower = sensitivity.lower_levels(lattice, lattice, kit, kit, fresh, top, kit_levels, 1e-4,
                                     {(1, 2): [0.98, 0.97]})
    assert lower[0][1][2] == 0.98 and lower[1][1][2] == 0.97


def test_garbled_lower_level_inputs_fail():
    with pytest.raises(ValueError):
        sensitivity.unsure_points([0.1, 0.5], [0.1, 0.5], [0.1, 0.7], [0.1, 0.5], [[1, 1], [1, 1]],
                                  [[1, 1], [1, 1]], [[[1, 1], [1, 1]]] * 2, 1e-4, 1000)
