import json

import pytest

from imad import sensitivity
from imad.sensitivity import ArcModel, SensitivityError, uniform_curve

S_MAX = 0.23
SHIFTS = [0.0] + [share * S_MAX for share in sensitivity.LEVELS]


def curve(shift, x=1.0, y=1.0):
    # a delay that is cubic in the shift, so the four levels hold it exactly
    return (100 + 10 * x + 3 * y) * (1 + 2.0 * shift - 1.5 * shift ** 2 + 0.7 * shift ** 3)


def entry(shares, screened=(), index_1=(0.1, 0.5, 2.0), index_2=(0.001, 0.05, 0.3)):
    levels = [[[curve(shift, x, y) for y in index_2] for x in index_1] for shift in SHIFTS]
    model = {"levels": levels, "shares": shares, "screened": list(screened), "opposing_share": 0.0}
    return {"index_1": list(index_1), "index_2": list(index_2), "sub_1": [0.1, 0.5, 2.0],
            "sub_2": [0.001, 0.05, 0.3], "delay": model, "slew": model}


def flat_shares(value):
    return [[value] * 3 for _ in range(3)]


def test_uniform_curve_through_its_levels():
    values = [curve(shift) for shift in SHIFTS]
    for shift in (0.0, 0.05, 0.1, 0.199, 0.23):
        assert uniform_curve(values, SHIFTS, shift) == pytest.approx(curve(shift), rel=1e-12)


def test_one_dominant_device_follows_the_uniform_curve():
    model = ArcModel(entry({"XP0": flat_shares(1.0), "XP1": flat_shares(0.0)}, screened=["XP1"]), S_MAX)
    for shift in (0.013, 0.1, 0.2):
        table = model.table("delay", {"XP0": shift, "XP1": 0.23})
        assert table[2][1] == pytest.approx(curve(shift, 2.0, 0.05), rel=1e-12)


def test_effective_shift_weights_the_devices():
    model = ArcModel(entry({"XP0": flat_shares(0.75), "XP1": flat_shares(0.25)}), S_MAX)
    table = model.table("delay", {"XP0": 0.2, "XP1": 0.04})
    assert table[0][0] == pytest.approx(curve(0.75 * 0.2 + 0.25 * 0.04, 0.1, 0.001), rel=1e-12)
    assert model.derate("delay", {"XP0": 0.0, "XP1": 0.0})[1][1] == pytest.approx(1.0)


def test_shares_interpolate_off_the_sub_grid():
    # shares of XP0 differ at every corner of the sub-grid; XP1 takes the rest
    corners = [[0.9, 0.8, 0.6], [0.7, 0.5, 0.4], [0.3, 0.2, 0.1]]
    rest = [[1 - value for value in row] for row in corners]
    model = ArcModel(entry({"XP0": corners, "XP1": rest}), S_MAX)
    # between the first two slews and loads: u = 0.5, v = 0.5
    assert model.weights("delay", 0.3, 0.0255)["XP0"] == pytest.approx((0.9 + 0.8 + 0.7 + 0.5) / 4)
    # last interval of both axes: u = (1.5 - 0.5) / 1.5, v = (0.2 - 0.05) / 0.25
    u, v = 1.0 / 1.5, 0.6
    expected = (1 - u) * (1 - v) * 0.5 + u * (1 - v) * 0.2 + (1 - u) * v * 0.4 + u * v * 0.1
    assert model.weights("delay", 1.5, 0.2)["XP0"] == pytest.approx(expected)


def test_shift_outside_the_fitted_range_is_refused():
    model = ArcModel(entry({"XP0": flat_shares(1.0)}), S_MAX)
    model.table("delay", {"XP0": S_MAX})
    with pytest.raises(SensitivityError, match="outside"):
        model.table("delay", {"XP0": S_MAX + 0.001})
    with pytest.raises(SensitivityError, match="outside"):
        model.table("delay", {"XP0": -0.001})
    with pytest.raises(SensitivityError, match="no shift"):
        ArcModel(entry({"XP0": flat_shares(0.5), "XP1": flat_shares(0.5)}), S_MAX).table("delay", {"XP0": 0.1})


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
    # dropped although it would be alone in its group
    assert sensitivity.screen([{"XP0": 1.0, "XP1": -0.9, "XP2": 0.015}]) == (["XP0", "XP1"], ["XP2"])
    assert sensitivity.screen([{"XP0": 1.0, "XP1": -0.0098}]) == (["XP0"], ["XP1"])
    assert sensitivity.screen([{"XP0": 1.0, "XP1": -0.0102}]) == (["XP0", "XP1"], [])


def test_flat_edges_take_equal_shares():
    derivatives = {"XP0": 0.001, "XP1": -0.0003}  # ps/mV in ns per V: 1e-3 ns/V
    assert sensitivity.flat(derivatives, S_MAX, 0.5, 1000)
    assert sensitivity.shares(derivatives, True) == {"XP0": 0.5, "XP1": 0.5}
    assert not sensitivity.flat({"XP0": 0.1}, S_MAX, 0.5, 1000)
    with pytest.raises(SensitivityError):
        sensitivity.shares({"XP0": 0.1, "XP1": -0.1})


def test_opposing_share():
    points = [{"XP0": 1.3, "XP1": -0.3}, {"XP0": 1.1, "XP1": -0.1}]
    assert sensitivity.opposing_share(points, [False, False]) == pytest.approx(0.3)
    assert sensitivity.opposing_share(points, [True, False]) == pytest.approx(0.1)


def test_missing_or_garbled_sensitivity_file(tmp_path):
    with pytest.raises(SensitivityError, match="no sensitivity file"):
        sensitivity.load("slow_1p08V_125C", "sg13g2_inv_1", tmp_path / "absent.json")
    (tmp_path / "garbled.json").write_text("{not json")
    with pytest.raises(SensitivityError, match="garbled"):
        sensitivity.load("slow_1p08V_125C", "sg13g2_inv_1", tmp_path / "garbled.json")
    cut = {"s_max": S_MAX, "levels": list(sensitivity.LEVELS),
           "arcs": [{"name": "A->Y", "edges": {"rise": {"delay": {"levels": []}}}}]}
    (tmp_path / "cut.json").write_text(json.dumps(cut))
    with pytest.raises(SensitivityError):
        sensitivity.load("slow_1p08V_125C", "sg13g2_inv_1", tmp_path / "cut.json")


# OPPOSING DEVICES
# The flat-edge case fails until the group model lands; it stands in signoff/pending as imad:sensitivity:groups.
GROUPS = "one effective shift across opposing pMOS, listed as imad:sensitivity:groups"


@pytest.mark.parametrize("shifts", [{"XP0": 0.200, "XP1": 0.020}, {"XP0": 0.020, "XP1": 0.200}])
def test_effective_shift_outside_the_levels_is_refused(shifts):
    # shares of 3.37 and -2.37 give 627 mV and -407 mV, outside the 0 to 230 mV that the levels cover
    model = ArcModel(entry({"XP0": flat_shares(3.37), "XP1": flat_shares(-2.37)}), S_MAX)
    with pytest.raises(SensitivityError, match="outside"):
        model.table("delay", shifts)


@pytest.mark.xfail(strict=True, reason=GROUPS)
def test_opposing_devices_are_not_a_flat_edge():
    # +0.05 and -0.05 ns/V: 200 mV on XP0 alone moves a 100 ps edge by 10 ps
    derivatives = {"XP0": 0.05, "XP1": -0.05}
    assert not sensitivity.flat(derivatives, S_MAX, 0.1, 1000)


def test_effective_shift_just_past_s_max_is_refused():
    model = ArcModel(entry({"XP0": flat_shares(1.1), "XP1": flat_shares(-0.1)}), S_MAX)
    model.table("delay", {"XP0": 0.2090, "XP1": 0.0})  # 229.9 mV
    with pytest.raises(SensitivityError, match="effective shift 230.1 mV lies outside"):
        model.table("delay", {"XP0": 0.2092, "XP1": 0.0})
    with pytest.raises(SensitivityError, match="effective shift -0.1 mV"):
        model.table("delay", {"XP0": 0.0090, "XP1": 0.1})
