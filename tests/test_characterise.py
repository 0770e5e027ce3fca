import pytest

from imad.characterise import (CharacteriseError, Conditions, internal_energy, larger_records, ordered_states,
                               power_points, slowest, unit_scale)
from imad.logic import Arc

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


def test_larger_delay_and_larger_slew_each_over_the_states_in_both_orders():
    # the state of the larger delay has the smaller slew; the energy and the rest stay the first state's
    slow = {"p0_0": {"delay": 2.0, "slew": 1.0, "charge": -1.0}, "p0_1": {"delay": 3.0, "slew": 5.0, "charge": -2.0}}
    sharp = {"p0_0": {"delay": 1.5, "slew": 4.0, "charge": -3.0}, "p0_1": {"delay": 3.5, "slew": 4.5, "charge": -4.0}}
    for first, second in ((slow, sharp), (sharp, slow)):
        records = larger_records([first, second])
        assert records["p0_0"]["delay"] == 2.0 and records["p0_0"]["slew"] == 4.0
        assert records["p0_1"]["delay"] == 3.5 and records["p0_1"]["slew"] == 5.0
        assert records["p0_0"]["charge"] == first["p0_0"]["charge"]


def test_larger_records_of_no_state_or_of_states_run_at_different_points_fail():
    with pytest.raises(CharacteriseError):
        larger_records([])
    with pytest.raises(CharacteriseError):
        larger_records([{"p0_0": {"delay": 1.0, "slew": 1.0}}, {"p0_1": {"delay": 1.0, "slew": 1.0}}])


def test_the_state_of_the_larger_summed_corner_delay_comes_first_in_both_orders():
    index_1, index_2 = [0.1, 0.5, 1.0], [0.001, 0.01]
    corners = ["p0_0", "p0_1", "p2_0", "p2_1"]

    def runs(values, middle):
        records = {point: {"delay": value} for point, value in zip(corners, values)}
        records["p1_0"] = {"delay": middle}  # off the corners, so it does not count
        return records

    slow, fast = runs([1.0, 2.0, 3.0, 4.5], 0.0), runs([1.5, 2.0, 3.0, 3.5], 9.0)
    for states in ((SLOW, FAST), (FAST, SLOW)):
        arc = Arc("A", "Y", "positive_unate", "", states)
        by_state = [slow if state == SLOW else fast for state in states]
        assert ordered_states(arc, by_state, index_1, index_2) == [SLOW, FAST]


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


def test_time_step_follows_the_output_edge_and_cap_not_the_ramp():
    from imad.characterise import MOST_STEP, window

    # a 1 fF output edge is taken as 25 ps, at the fastest ramp (31 ps) and at a slow one alike
    assert window(0.0186e-9 / 0.6, 1e-15)[0] == pytest.approx(2.5e-12)
    assert window(0.3e-9, 1e-15)[0] == pytest.approx(2.5e-12)
    # 0.3 pF: a 1.52 ns edge, so the cap sets it, even under a 31 ps ramp
    assert window(0.0186e-9 / 0.6, 0.3e-12)[0] == MOST_STEP
    assert window(2.5074e-9 / 0.6, 0.3e-12)[0] == MOST_STEP
    assert window(2.5074e-9 / 0.6, 2.4e-12)[1] > window(2.5074e-9 / 0.6, 0.3e-12)[1]


def test_wider_output_stage_takes_a_finer_step(tmp_path):
    from imad.characterise import REFERENCE_WIDTH, output_width, window

    netlist = tmp_path / "buffer.sp"
    netlist.write_text(".subckt buffer X A VDD VSS\n"
                       "XN0 net1 A_XN0 VSS VSS sg13_lv_nmos w=2.22u l=130.00n ng=3 m=1\n"
                       "XN1 X net1 VSS VSS sg13_lv_nmos w=5.92u l=130.00n ng=8 m=1\n"
                       "XP1 X net1_XP1 VDD VDD sg13_lv_pmos w=4.48u l=130.00n ng=4 m=2\n"
                       "VNBTI_XP1 net1_XP1 net1 DC 0.1\n.ends\n")
    assert output_width(netlist, "X") == pytest.approx(5.92e-6)
    ramp, load = 2.5074e-9 / 0.6, 30e-15
    assert window(ramp, load, 5.92e-6)[0] < window(ramp, load, REFERENCE_WIDTH)[0]
    assert window(ramp, load, 0.5e-6)[0] == window(ramp, load, REFERENCE_WIDTH)[0]
    # the stop follows the stage too, with twice the margin: 60 ns/pF at the reference width, a quarter of it
    # for 5.92 um, and all of it up to twice the reference width
    from imad.characterise import T0
    assert window(ramp, 2.4e-12)[1] == pytest.approx(T0 + ramp + 1e-9 + 144e-9)
    assert window(ramp, 2.4e-12, 5.92e-6)[1] == pytest.approx(T0 + ramp + 1e-9 + 144e-9 * 2 * 0.74 / 5.92)
    assert window(ramp, 2.4e-12, 1.47e-6)[1] == pytest.approx(T0 + ramp + 1e-9 + 144e-9)
    netlist.write_text(".subckt half X A VDD VSS\nXN1 X A VSS VSS sg13_lv_nmos w=1u l=130n\n.ends\n")
    with pytest.raises(CharacteriseError, match="no pMOS or no nMOS"):
        output_width(netlist, "X")


def test_power_points_map_the_power_index_into_the_delay_grid():
    # the grid gained 0.5 on the first axis and 3 on the second; the power index keeps the kit's values
    mapping = power_points([0.1, 0.5, 1.0], [1.0, 2.0, 3.0, 4.0], [0.1, 1.0], [1.0, 2.0, 4.0])
    assert mapping == {"p0_0": "p0_0", "p0_1": "p0_1", "p0_3": "p0_2", "p2_0": "p1_0", "p2_1": "p1_1",
                       "p2_3": "p1_2"}


def test_power_index_value_off_the_delay_grid_fails():
    with pytest.raises(CharacteriseError, match="not on the delay grid"):
        power_points([0.1, 1.0], [1.0, 4.0], [0.1, 1.0], [1.0, 2.0])


def test_a_point_sets_its_own_gate_sources_before_its_transient(tmp_path):
    # the unseen points of one arc edge share a deck, each altering the NBTI sources to its own shifts; a point
    # without alters renders no alter line, so every other deck stays as it was
    from imad.characterise import edge_decks
    from imad.logic import Arc

    netlist = tmp_path / "inv.sp"
    netlist.write_text(".subckt inv Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=130n\n"
                       "XP0 Y A_XP0 VDD VDD sg13_lv_pmos w=1.12u l=130n\nVNBTI_XP0 A_XP0 A DC 0\n.ends\n")
    arc = Arc("A", "Y", "negative_unate", "", ())
    [deck] = edge_decks("delay.sp.j2", conditions(), "inv", ["Y", "A", "VDD", "VSS"], netlist, arc, (), "rise",
                        [("u0", 0.1, 0.01), ("u1", 0.2, 0.02)], {}, alters={"u1": [("v.xdut.vnbti_xp0", "0.15")]})
    first, second = deck.text.split("echo point u0")
    assert "alter v.xdut.vnbti_xp0" not in first
    assert second.index("alter v.xdut.vnbti_xp0 dc = 0.15") < second.index("tran ")
