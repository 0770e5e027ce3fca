from pathlib import Path

import pytest

from imad import timed
from imad.mapping import Design, Instance, PathError, check_cells, check_log, compile_function, condition_levels
from imad.pathreport import aged_ratios
from imad.timed import Case, Simulation, Stage, TimedPath, choose_paths, judge, parse_sta, spice_arrival, worst

CASES = Path(__file__).parent / "cases" / "paths"
FLOP = "sg13g2_dfrbp_1"


# LOGIC FUNCTIONS
@pytest.mark.parametrize("text, truth", [
    ("(A^B)", lambda a, b, c: a ^ b),
    ("!((A&B)|C)", lambda a, b, c: 1 - ((a & b) | c)),
    ("((A&!C)|(B&C))", lambda a, b, c: b if c else a),
    ("!(A&B&C)", lambda a, b, c: 1 - (a & b & c)),
])
def test_functions_follow_their_truth_tables(text, truth):
    function = compile_function(text)
    for a in (0, 1):
        for b in (0, 1):
            for c in (0, 1):
                assert function({"A": a, "B": b, "C": c}, 1) == truth(a, b, c), (a, b, c)


@pytest.mark.parametrize("text", ["A&&B", "A+B", "(A&B", "A B", ""])
def test_a_garbled_function_fails(text):
    with pytest.raises(PathError):
        compile_function(text)({"A": 1, "B": 0}, 1)


def test_condition_levels_and_a_garbled_condition():
    assert condition_levels("A0&!A1") == {"A0": 1, "A1": 0}
    with pytest.raises(PathError, match="conjunction"):
        condition_levels("A0|A1")


# LOGS
def test_a_log_with_a_warning_or_an_error_fails():
    check_log("4. Executing ABC pass.\nABC: + &nf\nEnd of script.\n", "yosys")
    for line in ("Warning: ABC: merged SCL conversion failed", "ABC: Warning: The network is combinational.",
                 "ERROR: ABC failed with status B", "Error: cannot read liberty"):
        with pytest.raises(PathError, match="1 warning or error lines"):
            check_log(f"start\n{line}\nend\n", "yosys")


# MAPPING CHECK
def small_design():
    """Launch registers a and b and a register s of input x feed a nand2 into register c: c <= !(a & b)."""
    flops = [Instance(name, FLOP, {"CLK": "clk", "RESET_B": "rst_n", "D": d, "Q": q})
             for name, d, q in (("fa", "x", "a"), ("fb", "a", "b"), ("fc", "n", "c"))]
    gate = Instance("g", "sg13g2_nand2_1", {"A": "a", "B": "b", "Y": "n"})
    design = Design(["clk", "rst_n", "x"], [], flops + [gate])
    design.flops = flops
    return design


ENTRIES = {"sg13g2_nand2_1": {"outputs": ["Y"], "functions": {"Y": "!(A&B)"}, "arcs": [
    {"name": "A->Y", "pin": "A", "output": "Y", "sense": "negative_unate", "when": "",
     "side_state": {"rise": [[["B", 1]]], "fall": [[["B", 1]]]}},
    {"name": "B->Y", "pin": "B", "output": "Y", "sense": "negative_unate", "when": "",
     "side_state": {"rise": [[["A", 1]]], "fall": [[["A", 1]]]}}]}}


def test_a_mapping_must_use_every_cell_and_no_other():
    design = small_design()
    check_cells(design, [FLOP, "sg13g2_nand2_1"], "lib")
    with pytest.raises(PathError, match="leaves sg13g2_inv_1 unused"):
        check_cells(design, [FLOP, "sg13g2_nand2_1", "sg13g2_inv_1"], "lib")
    with pytest.raises(PathError, match="uses sg13g2_nand2_1, which it does not hold"):
        check_cells(design, [FLOP], "lib")
    design.instances.append(Instance("h", "$_AND_", {}))
    with pytest.raises(PathError, match="generic cells"):
        check_cells(design, [FLOP, "sg13g2_nand2_1"], "lib")


# PATHS AND VECTORS
def test_paths_cases_and_vectors_of_a_small_design():
    design = small_design()
    paths = timed.enumerate_paths(design, ENTRIES, FLOP)
    assert [(path.launch, [stage.pin for stage in path.stages], path.capture) for path in paths] == [
        ("fa", [], "fb"), ("fa", ["A"], "fc"), ("fb", ["B"], "fc")]
    simulation = Simulation(design, ENTRIES, FLOP)
    through_a = timed.cases_of(paths[1], design)
    rise = through_a[0]
    assert [(pin, edge) for pin, _, edge in rise.pins] == [
        ("fa/CLK", "rise"), ("fa/Q", "rise"), ("g/A", "rise"), ("g/Y", "fall"), ("fc/D", "fall")]
    assert rise.sides == {"b": 1}
    # a rises from 0 while b holds 1: b's D is a, which is 0 before the edge, so b falls and the case is
    # unreachable; through b, a must hold 1 while b rises, which needs x = 1 and a = 1 before the edge
    assert simulation.search(rise) is None
    through_b = timed.cases_of(paths[2], design)[0]
    vector = simulation.search(through_b)
    assert vector == {"fa": 1, "fb": 0, "fc": 1, "x": 1}
    before, after = simulation.levels(vector)
    assert (before["b"], after["b"], before["n"], after["n"]) == (0, 1, 1, 0)


def test_the_vector_of_fewest_toggling_registers_is_taken():
    # through b both states of c pass (c is only captured); c toggles where its D differs from it, so the vector
    # keeps c at the level its D already has
    design = small_design()
    simulation = Simulation(design, ENTRIES, FLOP)
    case = timed.cases_of(timed.enumerate_paths(design, ENTRIES, FLOP)[2], design)[0]
    vector = simulation.search(case)
    before, _ = simulation.levels(vector)
    assert vector["fc"] == before["n"]


def test_too_many_state_bits_and_inputs_fail():
    design = small_design()
    design.inputs += [f"extra{k}" for k in range(timed.MOST_BITS)]
    with pytest.raises(PathError, match="at most 15"):
        Simulation(design, ENTRIES, FLOP)


def stage(cell, arc, when=""):
    return Stage("u", cell, "A", "Y", arc, "negative_unate", when, ())


def test_paths_are_chosen_to_pass_every_cell_and_conditional_arc_in_both_orders():
    xor_a = TimedPath("p0", "f", "Q", (stage("xor", "A->X[B]", "B"),), "g")
    xor_b = TimedPath("p1", "f", "Q", (stage("xor", "A->X[!B]", "!B"),), "g")
    inv = TimedPath("p2", "f", "Q", (stage("inv", "A->Y"),), "g")
    both = TimedPath("p3", "f", "Q", (stage("inv", "A->Y"), stage("xor", "A->X[B]", "B")), "g")
    reachable = {path.name: [Case(path, "rise", [], {}, [], vector={"f": 1})] for path in (xor_a, xor_b, inv, both)}
    for order in ([xor_a, xor_b, inv, both], [both, inv, xor_b, xor_a]):
        chosen, uncovered = choose_paths(order, reachable, least=2)
        assert not uncovered and both in chosen and xor_b in chosen and len(chosen) == 2
    # at least `least` paths are chosen while any is left
    chosen, _ = choose_paths([xor_a, xor_b, inv, both], reachable, least=4)
    assert len(chosen) == 4
    # a path with no reachable case is never chosen
    reachable["p1"][0].vector = None
    chosen, uncovered = choose_paths([xor_a, xor_b, inv, both], reachable, least=2)
    assert xor_b not in chosen and not uncovered


# OPENSTA REPORTS
def report_cases():
    def case(name, launch_edge, pins):
        path = TimedPath(name.split("_")[0], "_29_", "Q", (), "_26_")
        return Case(path, launch_edge, [(pin, None, edge) for pin, edge in pins], {}, [])

    fall = case("p9_fall", "fall", [("_29_/CLK", "rise"), ("_29_/Q", "fall"), ("_21_/B1", "fall"),
                                     ("_21_/Y", "rise"), ("_26_/D", "rise")])
    rise = case("p9_rise", "rise", [("_29_/CLK", "rise"), ("_29_/Q", "rise"), ("_21_/B1", "rise"),
                                    ("_21_/Y", "fall"), ("_26_/D", "fall")])
    return fall, rise


def test_an_opensta_report_gives_each_arrival():
    text = (CASES / "sta_report.txt").read_text()
    fall, rise = report_cases()
    assert parse_sta(text, [fall, rise]) == {"p9_fall": 0.404773, "p9_rise": pytest.approx(0.435, abs=0.001)}


def test_a_path_that_opensta_does_not_find_is_untimed():
    fall, _ = report_cases()
    assert parse_sta("imad case p9_fall\nNo paths found.\nimad end p9_fall\n", [fall]) == {"p9_fall": None}


def test_a_missing_or_garbled_opensta_report_fails():
    text = (CASES / "sta_report.txt").read_text()
    fall, rise = report_cases()
    with pytest.raises(PathError, match="no section for p9_rise"):
        parse_sta(text.split("imad case p9_rise")[0], [fall, rise])
    with pytest.raises(PathError, match="no data arrival time"):
        parse_sta(text.replace("data arrival time", "data arrival"), [fall, rise])
    # a report through other edges than the case's is an error, never a pass
    swapped = text.replace("v _21_/B1", "^ _21_/B1", 1)
    with pytest.raises(PathError, match="OpenSTA timed p9_fall through"):
        parse_sta(swapped, [fall, rise])


# NGSPICE RECORDS
def test_a_missing_ngspice_measurement_fails():
    fall, _ = report_cases()
    record = {"arrival": 4.0e-10, "s0": 1.08, "s1": 1.08, "s2": 0.0, "s3": 0.0}
    assert spice_arrival(record, fall, 1.08, 1e-9) == pytest.approx(0.4)
    with pytest.raises(PathError, match="no arrival"):
        spice_arrival({key: value for key, value in record.items() if key != "arrival"}, fall, 1.08, 1e-9)
    with pytest.raises(PathError, match="no start level of _21_/B1"):
        spice_arrival({key: value for key, value in record.items() if key != "s1"}, fall, 1.08, 1e-9)


def test_a_path_net_off_its_start_level_fails():
    fall, _ = report_cases()
    record = {"arrival": 4.0e-10, "s0": 1.08, "s1": 1.08 * 0.94, "s2": 0.0, "s3": 0.0}
    with pytest.raises(PathError, match="_21_/B1 starts at"):
        spice_arrival(record, fall, 1.08, 1e-9)
    record["s1"] = 1.08 * 0.96
    spice_arrival(record, fall, 1.08, 1e-9)


# JUDGEMENT
def row(path, error, status="compared"):
    return {"library": "lib", "path": path, "case": f"{path}_rise", "status": status, "sta": 1.0 + error / 100,
            "spice": 1.0, "error_pct": error}


def test_a_path_just_past_ten_percent_fails_and_one_just_inside_passes():
    rows = [row(f"p{k}", 1.0) for k in range(6)]
    assert judge(rows)[1] == []
    assert judge(rows[:5] + [row("p5", 10.01)])[1][0].startswith("lib p5_rise")
    assert judge(rows[:5] + [row("p5", -10.01)])[1]
    assert judge(rows[:5] + [row("p5", 9.99)])[1] == []


def test_fewer_than_six_compared_paths_fail_untimed_and_unreachable_not_counted():
    rows = [row(f"p{k}", 1.0) for k in range(5)] + [row("p5", 0.0, "untimed"), row("p6", 0.0, "unreachable")]
    compared, failures = judge(rows)
    assert len(compared) == 5 and failures == ["5 compared paths, fewer than 6"]


def test_worst_path_error_in_both_orders():
    small, large = row("p0", 2.0), row("p1", -7.0)
    assert worst([small, large]) is large and worst([large, small]) is large
    with pytest.raises(PathError):
        worst([])


# A LEFT-OUT ARC
def tiny_library(with_arc):
    """A made-up library of an inverter and a flip-flop, its values our own; without the inverter's arc when
    with_arc is False."""
    table = 'index_1 ("0.01, 1"); index_2 ("0.001, 0.1"); values ("0.1, 0.2", "0.3, 0.4");'
    constraint = 'index_1 ("0.01, 1"); index_2 ("0.01, 1"); values ("0.05, 0.06", "0.07, 0.08");'
    arc = (f'timing () {{ related_pin : "A"; timing_sense : negative_unate; cell_rise (t) {{ {table} }} '
           f'rise_transition (t) {{ {table} }} cell_fall (t) {{ {table} }} fall_transition (t) {{ {table} }} }}'
           if with_arc else "")
    return f"""library (tiny) {{
  delay_model : table_lookup; time_unit : "1ns"; voltage_unit : "1V"; current_unit : "1mA";
  capacitive_load_unit (1, pf); pulling_resistance_unit : "1kohm"; leakage_power_unit : "1nW";
  nom_voltage : 1.2; nom_temperature : 25; nom_process : 1;
  lu_table_template (t) {{ variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1"); index_2 ("0.001, 0.1"); }}
  lu_table_template (c) {{ variable_1 : constrained_pin_transition; variable_2 : related_pin_transition;
    index_1 ("0.01, 1"); index_2 ("0.01, 1"); }}
  cell (inv) {{ area : 1; pin (A) {{ direction : input; capacitance : 0.002; }}
    pin (Y) {{ direction : output; function : "!A"; {arc} }} }}
  cell (dff) {{ area : 5; ff (IQ, IQN) {{ clocked_on : "CLK"; next_state : "D"; }}
    pin (CLK) {{ direction : input; clock : true; capacitance : 0.002; }}
    pin (D) {{ direction : input; capacitance : 0.002;
      timing () {{ related_pin : "CLK"; timing_type : setup_rising; rise_constraint (c) {{ {constraint} }}
        fall_constraint (c) {{ {constraint} }} }} }}
    pin (Q) {{ direction : output; function : "IQ";
      timing () {{ related_pin : "CLK"; timing_type : rising_edge; cell_rise (t) {{ {table} }}
        rise_transition (t) {{ {table} }} cell_fall (t) {{ {table} }} fall_transition (t) {{ {table} }} }} }} }}
}}
"""


TINY_NETLIST = """module paths (clk, rst_n, d, q);
  input clk; input rst_n; input d; output q;
  wire a; wire n;
  dff f0 (.CLK(clk), .D(d), .Q(a));
  inv u0 (.A(a), .Y(n));
  dff f1 (.CLK(clk), .D(n), .Q(q));
endmodule
"""


def test_a_path_through_a_left_out_arc_comes_back_untimed(tmp_path, monkeypatch):
    path = TimedPath("p0", "f0", "Q", (Stage("u0", "inv", "A", "Y", "A->Y", "negative_unate", "", ()),), "f1")
    case = Case(path, "rise", [("f0/CLK", None, "rise"), ("f0/Q", None, "rise"), ("u0/A", None, "rise"),
                               ("u0/Y", None, "fall"), ("f1/D", None, "fall")], {}, [])
    (tmp_path / "paths.v").write_text(TINY_NETLIST)
    arrivals = {}
    for with_arc in (True, False):
        library = tmp_path / f"tiny_{with_arc}.lib"
        library.write_text(tiny_library(with_arc))
        folder = tmp_path / str(with_arc)
        folder.mkdir()
        text, _ = timed.run_sta(library, tmp_path / "paths.v", [case], folder)
        arrivals[with_arc] = parse_sta(text, [case])["p0_rise"]
    # the expected arrival from the made-up tables: each is 0.1 + 0.2 u + 0.1 v in the shares u of slew from
    # 0.01 to 1 ns and v of load from 0.001 to 0.1 pF (all four corners differ). CLK->Q at the clock's 0.0966 ns
    # into u0/A's 0.002 pF gives 0.118505 ns, which is also the inverter's input slew (its transition table is
    # the same); the inverter into f1/D's 0.002 pF adds 0.122930 ns
    share = (0.002 - 0.001) / 0.099

    def table(slew):
        return 0.1 + 0.2 * (slew - 0.01) / 0.99 + 0.1 * share

    clock_to_q = table(timed.CLOCK_SLEW)
    assert arrivals[True] == pytest.approx(clock_to_q + table(clock_to_q), abs=2e-6)
    assert arrivals[False] is None


def test_a_cell_or_conditional_arc_that_no_compared_path_passes_is_named():
    xor = {"outputs": ["X"], "arcs": [{"name": "A->X[B]", "when": "B"}, {"name": "A->X[!B]", "when": "!B"}]}
    entries = {"xor": xor, "inv": {"outputs": ["Y"], "arcs": [{"name": "A->Y", "when": ""}]}, FLOP: {"arcs": []}}
    through_b = TimedPath("p0", "f", "Q", (stage("xor", "A->X[B]", "B"),), "g")
    through_not_b = TimedPath("p1", "f", "Q", (stage("xor", "A->X[!B]", "!B"), stage("inv", "A->Y")), "g")
    rows = [{"path": "p0", "status": "compared"}, {"path": "p1", "status": "untimed"}]
    assert timed.uncovered(rows, [through_b, through_not_b], entries, FLOP) == ["inv", "xor A->X[!B]"]
    rows[1]["status"] = "compared"
    assert timed.uncovered(rows, [through_b, through_not_b], entries, FLOP) == []


def test_aged_over_fresh_ratios_match_cases_by_signature_not_instance_names():
    from imad.corners import corner

    def compared(library, case, signature, sta, spice):
        return {"library": library, "case": case, "signature": signature, "status": "compared", "pins": case,
                "sta": sta, "spice": spice}

    fresh, aged = "slow_1p08V_125C", "slow_1p08V_125C_worst10y"
    rows = [compared(fresh, "p6_rise", "mux/S^ S->X[A0&!A1]", 0.5, 0.4),
            compared(aged, "p6_rise", "mux/S^ S->X[A0&!A1]", 0.8, 0.6),
            # two cases of one signature in the fresh library are not matched
            compared(fresh, "p1", "inv/A^", 0.3, 0.3), compared(fresh, "p2", "inv/A^", 0.31, 0.3),
            compared(aged, "p1", "inv/A^", 0.4, 0.4)]
    ratios = aged_ratios(rows, [corner(fresh), corner(aged)])
    assert [(row["case"], row["sta"], row["spice"]) for row in ratios] == [
        ("p6_rise", pytest.approx(1.6), pytest.approx(1.5))]
