import pytest

from imad.characterise import CharacteriseError, Conditions, slowest, unit_scale, internal_energy

HEADER = {
    "time_unit": "1ns", "capacitive_load_unit": [1, "pf"], "leakage_power_unit": "1pW",
    "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
    "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
    "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
    "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80,
    "slew_derate_from_library": 1,
}
FAST = (("A", 0), ("B", 1))
SLOW = (("A", 1), ("B", 0))


def conditions(**changes):
    return Conditions("slow_1p08V_125C", "mos_ss", 1.08, 125, {**HEADER, **changes}, ([0.0186], [0.001]))


def test_slowest_state_in_both_orders():
    assert slowest({FAST: [1.0, 2.0], SLOW: [1.5, 2.0]}) == SLOW
    assert slowest({SLOW: [1.5, 2.0], FAST: [1.0, 2.0]}) == SLOW


def test_slowest_state_tie_keeps_the_first():
    assert slowest({FAST: [1.0, 2.0], SLOW: [2.0, 1.0]}) == FAST


def test_slowest_state_without_delays_fails():
    with pytest.raises(CharacteriseError):
        slowest({})
    with pytest.raises(CharacteriseError):
        slowest({FAST: []})


def test_units():
    assert unit_scale("1ns", "s") == 1e-9
    assert unit_scale([1, "pf"], "f") == 1e-12
    assert unit_scale("1pW", "w") == 1e-12
    with pytest.raises(CharacteriseError):
        unit_scale("one ns", "s")
    with pytest.raises(CharacteriseError):
        unit_scale("1kg", "s")


def test_ramp_follows_thresholds_and_derate():
    assert conditions().ramp(0.3, "rise") == pytest.approx(0.5e-9)
    assert conditions(slew_derate_from_library=0.5).ramp(0.3, "fall") == pytest.approx(0.25e-9)
    assert conditions(slew_derate_from_library=0.5).slew_value(0.15e-9) == pytest.approx(0.3)


def test_slew_points_by_edge():
    low, high = 0.2 * 1.08, 0.8 * 1.08
    assert conditions().slew_points("rise") == pytest.approx((low, high))
    assert conditions().slew_points("fall") == pytest.approx((high, low))


def test_energy_of_an_unsettled_output_fails():
    record = {"charge": -1e-14, "final": 0.0, "settled": 0.5 * 1.08, "window": 1e-9}
    with pytest.raises(CharacteriseError, match="energy window"):
        internal_energy(conditions(), record, 1e-15, "rise")
