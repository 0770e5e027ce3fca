import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from imad import kit as kit_module
from imad.characterise import Conditions
from imad.corners import corner
from imad.liberty import LibertyError, render_library, sdf_condition

CASE = Path(__file__).parent / "cases" / "sg13g2_inv_1.json"
FLOP_CASE = Path(__file__).parent / "cases" / "sg13g2_dfrbp_1.json"


@pytest.fixture(scope="module")
def render(kit):
    slow = corner("slow_1p08V_125C")
    conditions = Conditions(slow.name, "mos_ss", slow.vdd, slow.temp, kit.liberty_header(slow.name),
                            kit.timing_index(slow.name), kit.liberty(slow.name))
    return lambda entries: render_library("RUN-ID", slow, conditions, entries)


@pytest.fixture(scope="module")
def library(render):
    return render([json.loads(CASE.read_text())])


def test_first_comment_names_generator_and_run(library):
    first = library.splitlines()[0]
    assert first.startswith("/*") and "imad" in first and "RUN-ID" in first


def test_every_table_has_its_index(library):
    tables = re.findall(r"(\w+) \((?:delay_template_\d+x\d+|energy_template)\) \{\n\s*index_1 \(\"[^\"]+\"\);\n"
                        r"\s*index_2 \(\"[^\"]+\"\);", library)
    assert sorted(tables) == sorted(["cell_rise", "rise_transition", "cell_fall", "fall_transition",
                                     "rise_power", "fall_power"])


def test_written_header_equals_the_kit(kit, library):
    parsed = parse_liberty(library)
    kit_text = kit.liberty("slow_1p08V_125C").read_text()
    for name in kit_module.HEADER_ATTRIBUTES:
        if name == "capacitive_load_unit":
            assert re.search(r"capacitive_load_unit \(1,pf\);", library)
            continue
        expected = re.search(rf"^\s*{name}\s*:\s*\"?([^\";]+)\"?\s*;", kit_text, re.M).group(1)
        written = str(parsed[name]).strip('"')
        try:
            assert float(written) == float(expected), name
        except ValueError:
            assert written == expected, name


def test_tables_and_figures_survive_a_read_back(library):
    cell = parse_liberty(library).get_groups("cell")[0]
    pin = cell.get_groups("pin", "A")[0]
    assert float(pin["capacitance"]) == pytest.approx(0.00365)
    assert float(cell["cell_leakage_power"]) == pytest.approx(60.0)
    timing = cell.get_groups("pin", "Y")[0].get_groups("timing")[0]
    values = timing.get_groups("cell_fall")[0].get_array("values")
    assert values[1][1] == pytest.approx(0.018 * 3.3)


def test_sdf_condition():
    assert sdf_condition("A0&!A1") == "A0 == 1'b1 && A1 == 1'b0"


def xor_entry():
    """A made-up sg13g2_xor2_1 whose four conditional arcs carry constant tables of their own value, so a
    timed path shows which arc OpenSTA took."""
    base = json.loads(CASE.read_text())
    arc = base["arcs"][0]
    entry = {key: base[key] for key in ("area", "leakage")}
    entry.update(cell="sg13g2_xor2_1", inputs=["A", "B"], outputs=["X"], functions={"X": "(A^B)"},
                 pins={"A": base["pins"]["A"], "B": base["pins"]["A"]}, arcs=[])
    delays = {("A", "!B"): 0.11, ("A", "B"): 0.12, ("B", "!A"): 0.13, ("B", "A"): 0.14}
    for (pin, when), value in delays.items():
        tables = {name: dict(table, values=[[value + (0.005 if name.startswith("cell_fall") else 0.0)] * len(row)
                                            for row in table["values"]])
                  for name, table in arc["tables"].items()}
        entry["arcs"].append(dict(arc, pin=pin, output="X", name=f"{pin}->X[{when}]", when=when, tables=tables,
                                  sense="negative_unate" if not when.startswith("!") else "positive_unate"))
    return entry


def test_opensta_reaches_every_conditional_arc_by_pins_and_edges(kit, tmp_path):
    """No default arc is written beside the conditional ones: with no case analysis OpenSTA times a path
    through each of them, chosen by the input and output edge."""
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not installed")
    slow = corner("slow_1p08V_125C")
    conditions = Conditions(slow.name, "mos_ss", slow.vdd, slow.temp, kit.liberty_header(slow.name),
                            kit.timing_index(slow.name), kit.liberty(slow.name))
    (tmp_path / "xor.lib").write_text(render_library("RUN-ID", slow, conditions, [xor_entry()]))
    (tmp_path / "top.v").write_text("module top (a, b, x);\n  input a, b;\n  output x;\n"
                                    "  sg13g2_xor2_1 u (.A(a), .B(b), .X(x));\nendmodule\n")
    checks = [("A", "rise", "rise"), ("A", "rise", "fall"), ("B", "fall", "fall"), ("B", "fall", "rise")]
    lines = ["read_liberty xor.lib", "read_verilog top.v", "link_design top", "set_input_delay 0 [all_inputs]",
             "set_output_delay 0 [all_outputs]"]
    for pin, from_edge, to_edge in checks:
        lines.append(f"report_checks -unconstrained -{from_edge}_from [get_ports {pin.lower()}] "
                     f"-{to_edge}_to [get_ports x] -format end -digits 3")
    (tmp_path / "paths.tcl").write_text("\n".join(lines) + "\n")
    process = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "paths.tcl"], cwd=tmp_path,
                             capture_output=True, text=True, timeout=60)
    delays = [float(value) for value in re.findall(r"^x \(output\)\s+INF\s+([\d.]+)", process.stdout, re.M)]
    # A rising: B=0 passes it (0.11), B=1 inverts it (0.12 plus 0.005 on the falling output); B falling:
    # A=0 passes it (0.13 plus 0.005), A=1 inverts it (0.14)
    assert delays == [0.11, 0.125, 0.135, 0.14], process.stdout


# FLIP-FLOP

@pytest.fixture(scope="module")
def flop_library(render):
    """The hand-made sg13g2_dfrbp_1 case holds made-up numbers, no ngspice result. Every table corner in it
    has a value of its own, so a swapped table, edge or axis shows up on read-back."""
    return render([json.loads(CASE.read_text()), json.loads(FLOP_CASE.read_text())])


def flop_cell(library):
    return parse_liberty(library).get_groups("cell", "sg13g2_dfrbp_1")[0]


def cell_text(library, cell):
    return re.search(rf"^  cell \({cell}\) {{\n.*?^  }}\n", library, re.M | re.S).group(0)


def test_flip_flop_state_and_pins(flop_library):
    cell = flop_cell(flop_library)
    [flop] = cell.get_groups("ff")
    assert flop.args == ["IQ", "IQN"]
    assert {name: str(flop[name]).strip('"') for name in ("clocked_on", "next_state", "clear")} == {
        "clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}
    assert cell.get_groups("pin", "CLK")[0]["clock"] == "true"
    assert cell.get_groups("pin", "D")[0]["nextstate_type"] == "data"
    assert "clock" not in cell.get_groups("pin", "D")[0]
    assert str(cell.get_groups("pin", "Q")[0]["function"]).strip('"') == "IQ"
    assert len(cell.get_groups("leakage_power")) == 12


def test_flip_flop_timing_types_and_their_tables(flop_library):
    cell = flop_cell(flop_library)
    found = {}
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            tables = sorted(group.group_name for group in timing.groups)
            found[(pin.args[0], str(timing["related_pin"]).strip('"'), timing["timing_type"])] = tables
    delays = ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    assert found == {
        ("CLK", "CLK", "min_pulse_width"): ["fall_constraint", "rise_constraint"],
        ("D", "CLK", "setup_rising"): ["fall_constraint", "rise_constraint"],
        ("D", "CLK", "hold_rising"): ["fall_constraint", "rise_constraint"],
        ("RESET_B", "CLK", "recovery_rising"): ["rise_constraint"],
        ("RESET_B", "CLK", "removal_rising"): ["rise_constraint"],
        ("RESET_B", "RESET_B", "min_pulse_width"): ["fall_constraint"],
        ("Q", "CLK", "rising_edge"): delays,
        ("Q", "RESET_B", "clear"): ["cell_fall", "fall_transition"],
        ("Q_N", "CLK", "rising_edge"): delays,
        ("Q_N", "RESET_B", "preset"): ["cell_rise", "rise_transition"],
    }
    output = cell.get_groups("pin", "Q")[0]
    assert {timing["timing_type"]: timing["timing_sense"] for timing in output.get_groups("timing")} == {
        "rising_edge": "non_unate", "clear": "positive_unate"}
    powers = [sorted(group.group_name for group in power.groups) for power in output.get_groups("internal_power")]
    assert powers == [["fall_power", "rise_power"], ["fall_power"]]


def test_constraint_tables_survive_a_read_back(flop_library):
    cell = flop_cell(flop_library)
    entry = json.loads(FLOP_CASE.read_text())
    for constraint in entry["constraints"]:
        [timing] = [timing for timing in cell.get_groups("pin", constraint["pin"])[0].get_groups("timing")
                    if timing["timing_type"] == constraint["timing_type"]]
        for kind, table in constraint["tables"].items():
            [group] = timing.get_groups(kind)
            assert group.get_array("index_1").tolist() == [table["index_1"]]
            if constraint["timing_type"] == "min_pulse_width":
                assert group.args == ["pulse_width_template"] and "index_2" not in group
                assert group.get_array("values").tolist() == [table["values"]]
            else:
                assert group.args == ["constraint_template"]
                assert group.get_array("index_2").tolist() == [table["index_2"]]
                assert group.get_array("values").tolist() == table["values"]

    # hold of D after the clock edge
    [hold] = [timing for timing in cell.get_groups("pin", "D")[0].get_groups("timing")
              if timing["timing_type"] == "hold_rising"]
    values = hold.get_groups("rise_constraint")[0].get_array("values")
    assert values[0][0] == pytest.approx(-0.0572) and (values < 0).all()


def test_constraint_templates(flop_library, library):
    templates = {group.args[0]: group for group in parse_liberty(flop_library).get_groups("lu_table_template")}
    index = [0.0186, 0.51636, 1.263, 2.5074]
    constraint, pulse_width = templates["constraint_template"], templates["pulse_width_template"]
    assert (constraint["variable_1"], constraint["variable_2"]) == ("constrained_pin_transition",
                                                                      "related_pin_transition")
    assert constraint.get_array("index_1").tolist() == [index] == constraint.get_array("index_2").tolist()
    assert pulse_width["variable_1"] == "constrained_pin_transition" and "variable_2" not in pulse_width
    assert pulse_width.get_array("index_1").tolist() == [index]
    assert "constraint_template" not in library and "pulse_width_template" not in library


def test_misshapen_constraint_tables_are_refused(render):
    entry = json.loads(FLOP_CASE.read_text())
    [pulse_width] = [item for item in entry["constraints"] if item["pin"] == "RESET_B"
                     and item["timing_type"] == "min_pulse_width"]
    pulse_width["tables"]["fall_constraint"]["values"] = [[0.2, 0.3, 0.4, 0.5]]
    with pytest.raises(LibertyError, match="pulse-width table"):
        render([entry])
    entry = json.loads(FLOP_CASE.read_text())
    del entry["constraints"][0]["tables"]["rise_constraint"]["index_2"]
    with pytest.raises(LibertyError, match="constraint table"):
        render([entry])


def test_combinational_cell_is_unchanged_beside_a_flip_flop(flop_library, library):
    assert cell_text(flop_library, "sg13g2_inv_1") == cell_text(library, "sg13g2_inv_1")


def test_opensta_and_yosys_read_the_flip_flop_library(flop_library, tmp_path):
    for tool in ("sta", "yosys"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    (tmp_path / "flop.lib").write_text(flop_library)
    (tmp_path / "read.tcl").write_text("read_liberty flop.lib\n"
                                       "puts [get_full_name [get_lib_cells */sg13g2_dfrbp_1]]\n")
    process = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "read.tcl"], cwd=tmp_path,
                             capture_output=True, text=True, timeout=60)
    output = process.stdout + process.stderr
    assert process.returncode == 0, output
    assert not [line for line in output.splitlines() if "Warning" in line or "Error" in line], output
    assert process.stdout.split() == ["imad_sg13g2_slow_1p08V_125C/sg13g2_dfrbp_1"], output
    process = subprocess.run(["yosys", "-p", "read_liberty -lib flop.lib"], cwd=tmp_path, capture_output=True,
                             text=True, timeout=60)
    assert process.returncode == 0, process.stdout + process.stderr


def test_each_delay_table_names_a_template_of_its_own_shape(library):
    # ABC reads a table only where its template has as many index values; a 2x2 table names delay_template_2x2
    templates = dict(re.findall(r"lu_table_template \((delay_template_\w+)\) \{\n.*\n.*\n\s*index_1 \(\"([^\"]+)\"\);",
                                library))
    used = re.findall(r"(?:cell|rise|fall)_\w+ \((delay_template_\w+)\) \{\n\s*index_1 \(\"([^\"]+)\"\);\n"
                      r"\s*index_2 \(\"([^\"]+)\"\);", library)
    assert used and set(templates) == {name for name, _, _ in used}
    for name, index_1, index_2 in used:
        assert name == f"delay_template_{len(index_1.split(','))}x{len(index_2.split(','))}"
        assert len(templates[name].split(",")) == len(index_1.split(","))


# AN ARC LEFT OUT
def test_a_cell_that_loses_an_arc_is_marked_dont_use(render, tmp_path):
    from imad.liberty import leave_out
    from imad.mapping import dont_use_cells

    inverter = json.loads(CASE.read_text())
    kept = json.loads(CASE.read_text())
    kept["cell"] = "sg13g2_inv_2"
    dropped = leave_out([inverter, kept], {("sg13g2_inv_1", "A->Y"), ("sg13g2_inv_1", "B->Y")})
    assert dropped == ["sg13g2_inv_1 A->Y"]
    assert inverter["arcs"] == [] and inverter["left_out"] == ["A->Y"]
    assert len(kept["arcs"]) == 1 and kept["left_out"] == []
    text = render([inverter, kept])
    assert "dont_use" not in cell_text(text, "sg13g2_inv_2")
    assert "    dont_use : true;\n" in cell_text(text, "sg13g2_inv_1")
    path = tmp_path / "left.lib"
    path.write_text(text)
    assert dont_use_cells(path) == ["sg13g2_inv_1"]
    (tmp_path / "read.tcl").write_text("read_liberty left.lib\nputs [llength [get_lib_cells */*]]\n")
    process = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "read.tcl"], cwd=tmp_path,
                             capture_output=True, text=True, timeout=60)
    output = process.stdout + process.stderr
    assert process.returncode == 0 and not re.search(r"Warning|Error", output), output
    assert process.stdout.split() == ["2"], output


def test_dont_use_is_read_only_at_the_head_of_a_cell(tmp_path):
    from imad.mapping import dont_use_cells

    path = tmp_path / "cells.lib"
    path.write_text("library (x) {\n  cell (a) {\n    dont_use : true;\n    area : 1;\n  }\n"
                    "  cell (b) {\n    area : 1;\n    pin (A) { dont_use : true; }\n  }\n"
                    "  cell (c) {\n    /* A->Y left out */\n    dont_use : true;\n  }\n}\n")
    assert dont_use_cells(path) == ["a", "c"]
    path.write_text("library (x) {\n  cell (a) {\n    dont_use : false;\n  }\n}\n")
    assert dont_use_cells(path) == []
