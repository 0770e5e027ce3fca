from pathlib import Path

import pytest

from imad import logic
from imad.logic import LogicError

CELLS = Path(__file__).parent / "cases" / "verilog" / "cells.v"
FLIPFLOPS = Path(__file__).parent / "cases" / "verilog" / "flipflops.v"


def read(cell):
    return logic.read_function(CELLS, CELLS, cell)


def test_gates_and_their_function():
    function = read("case_aoi")
    assert function.expressions == {"Y": "!((A1&A2)|B1)"}
    assert function.evaluate({"A1": 1, "A2": 1, "B1": 0}) == {"Y": 0}
    assert function.evaluate({"A1": 1, "A2": 0, "B1": 0}) == {"Y": 1}


def test_arcs_of_an_and_or_invert():
    arcs = {arc.name: arc for arc in logic.arcs(read("case_aoi"))}
    assert set(arcs) == {"A1->Y", "A2->Y", "B1->Y"}
    assert arcs["A1->Y"].states == ((("A2", 1), ("B1", 0)),)
    assert len(arcs["B1->Y"].states) == 3
    assert all(arc.sense == "negative_unate" and not arc.when for arc in arcs.values())


def test_conditional_paths_of_the_verilog_split_an_arc():
    # every legal side state of B1 has a path condition, so B1 gets a conditional arc for each
    arcs = {arc.name: arc for arc in logic.arcs(read("case_aoi_cond"))}
    assert set(arcs) == {"A1->Y", "A2->Y", "B1->Y[!A1&!A2]", "B1->Y[!A1&A2]", "B1->Y[A1&!A2]"}
    assert arcs["B1->Y[!A1&A2]"].states == ((("A1", 0), ("A2", 1)),)
    assert all(arc.sense == "negative_unate" for arc in arcs.values())
    assert not arcs["A1->Y"].when and arcs["B1->Y[A1&!A2]"].when == "A1&!A2"


def test_unparsed_or_unsensitising_conditions_fail():
    with pytest.raises(LogicError, match="unparsed specify condition"):
        read("case_aoi_unparsed")
    # A1 = A2 = 1 holds Y low, so no B1 edge reaches it, and two sensitising states lack a condition
    with pytest.raises(LogicError, match="do not match the side states"):
        logic.arcs(read("case_aoi_short"))


def test_mux_select_splits_by_data_state():
    function = read("case_mux")
    assert function.evaluate({"A0": 0, "A1": 1, "S": 1}) == {"X": 1}
    arcs = {arc.name: arc for arc in logic.arcs(function)}
    assert arcs["S->X[A0&!A1]"].sense == "negative_unate"
    assert arcs["S->X[!A0&A1]"].sense == "positive_unate"
    assert arcs["A0->X"].sense == "positive_unate" and len(arcs["A0->X"].states) == 2
    assert arcs["S->X[!A0&A1]"].output_edge("rise") == "rise"
    assert arcs["S->X[A0&!A1]"].output_edge("rise") == "fall"


def test_kit_cells(kit):
    nand3 = logic.read_function(kit.verilog, kit.udp_verilog, "sg13g2_nand3_1")
    assert nand3.expressions == {"Y": "!(A&B&C)"}
    xor = logic.read_function(kit.verilog, kit.udp_verilog, "sg13g2_xor2_1")
    assert {arc.name for arc in logic.arcs(xor)} == {"A->X[B]", "A->X[!B]", "B->X[A]", "B->X[!A]"}
    a21oi = logic.read_function(kit.verilog, kit.udp_verilog, "sg13g2_a21oi_2")
    assert {arc.name for arc in logic.arcs(a21oi)} == {"A1->Y", "A2->Y", "B1->Y[!A1&!A2]", "B1->Y[!A1&A2]",
                                                      "B1->Y[A1&!A2]"}
    mux = logic.read_function(kit.verilog, kit.udp_verilog, "sg13g2_mux2_1")
    assert {arc.name for arc in logic.arcs(mux)} == {"A0->X", "A1->X", "S->X[A0&!A1]", "S->X[!A0&A1]"}


def test_sequential_cell_is_refused():
    with pytest.raises(LogicError, match="unsupported primitive"):
        read("case_latch_cell")


def test_missing_module_is_refused():
    with pytest.raises(LogicError, match="no module"):
        read("case_absent")


def test_kit_flip_flop(kit):
    flop = logic.read_sequential(kit.verilog, kit.udp_verilog, "sg13g2_dfrbp_1")
    assert flop.inputs == ["CLK", "D", "RESET_B"] and flop.outputs == ["Q", "Q_N"]
    assert flop.state == ("IQ", "IQN")
    assert (flop.clocked_on, flop.next_state, flop.clear) == ("CLK", "D", "!RESET_B")
    assert flop.functions == {"Q": "IQ", "Q_N": "IQN"}
    with pytest.raises(LogicError, match="unsupported primitive ihp_dff_r"):
        logic.read_function(kit.verilog, kit.udp_verilog, "sg13g2_dfrbp_1")


def test_flip_flop_leakage_states(kit):
    # a low RESET_B clears the flip-flop, so it holds Q high in none of its 4 input states
    flop = logic.read_sequential(kit.verilog, kit.udp_verilog, "sg13g2_dfrbp_1")
    states = logic.sequential_states(flop)
    assert len(states) == 12
    assert len({when for when, _ in states}) == 12
    assert all(set(levels) == {"CLK", "D", "RESET_B", "Q"} for _, levels in states)
    assert not any(levels["RESET_B"] == 0 and levels["Q"] == 1 for _, levels in states)
    assert ("!CLK&D&RESET_B&Q&!Q_N", {"CLK": 0, "D": 1, "RESET_B": 1, "Q": 1}) in states
    assert ("CLK&!D&!RESET_B&!Q&Q_N", {"CLK": 1, "D": 0, "RESET_B": 0, "Q": 0}) in states


@pytest.mark.parametrize("cell, message", [
    ("case_dff_unclosed", "0 ihp_dff_r instances"),
    ("case_dff_missing", "0 ihp_dff_r instances"),
    ("case_dff_short", "5 connections"),
    ("case_dff_undriven_reset", "net int_fwire_r is not driven"),
])
def test_garbled_flip_flops_are_refused(kit, cell, message):
    with pytest.raises(LogicError, match=message):
        logic.read_sequential(FLIPFLOPS, kit.udp_verilog, cell)


def test_udp_library_without_the_flip_flop_is_refused(kit):
    with pytest.raises(LogicError, match="no primitive ihp_dff_r"):
        logic.read_sequential(kit.verilog, CELLS, "sg13g2_dfrbp_1")
